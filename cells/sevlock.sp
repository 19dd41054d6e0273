* sevlock top level, leaf blocks joined with estimated wire loads
.subckt sevlock VDD VSS VBG DIN LOS_FORCE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RCLK RDATA LOS

* holdover path first, in the order of vco_subset, so that both draw the same mismatch
xvco VDD VSS vctl vsw ib_vco ringp ringn icp visense visense clreplica clreplica vco_core
xck VDD VSS ringp ringn ib_cc1 ck clkconv
xckb VDD VSS ringn ringp ib_cc2 ckb clkconv
xref VDD VSS VBG TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 hold vctl vsw vth ib_vco ib_cc1 ib_cc2 ib_los vpor biasx biasx ref
xlf vctl VSS lf
xpd VDD VSS DIN ck ckb hold up1 up2 dn RCLK RDATA pd
xcp VDD VSS up1 up2 dn hold icp vctl cpy cpy cp
xlos VDD VSS DIN LOS_FORCE vth ib_los hold LOS vpor los

* wire loads, 0.1 fF/um over the estimated route lengths
cw_vctl vctl VSS 30f
cw_vsw vsw VSS 15f
cw_vth vth VSS 15f
cw_ibvco ib_vco VSS 15f
cw_ibcc1 ib_cc1 VSS 10f
cw_ibcc2 ib_cc2 VSS 10f
cw_iblos ib_los VSS 15f
cw_vpor vpor VSS 15f
cw_icp icp VSS 10f
cw_ringp ringp VSS 5f
cw_ringn ringn VSS 5f
cw_ck ck VSS 8f
cw_ckb ckb VSS 8f
cw_up1 up1 VSS 5f
cw_up2 up2 VSS 5f
cw_dn dn VSS 5f
cw_hold hold VSS 30f
cw_din DIN VSS 10f
cw_rclk RCLK VSS 20f
cw_rdata RDATA VSS 20f
cw_los LOS VSS 20f
.ends sevlock
