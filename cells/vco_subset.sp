* blocks that set the holdover frequency and the clock skew, loaded as in sevlock, hold driven from outside
.subckt vco_subset VDD VSS VBG TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 hold ck ckb validb

* same instances in the same order as sevlock, so that a mismatch sample draws alike
xvco VDD VSS vctl vsw ib_vco ringp ringn icp visense visense clreplica clreplica vco_core
xck VDD VSS ringp ringn ib_cc1 ck ckminus ckplus clkconv
xckb VDD VSS ringn ringp ib_cc2 ckb ckbminus ckbplus clkconv
xref VDD VSS VBG TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 hold vctl vsw vth ib_vco ib_cc1 ib_cc2 ib_los vpor biasx biasx ib_skew ref
xlf vctl VSS lf

* the pump and los bias diodes stand in for the blocks left out
xicpload icp icp VSS VSS sg13_lv_nmos w=4u l=1u
xlosbias ib_los ib_los VDD VDD sg13_lv_pmos w=2u l=2u

* the detector loads ck and ckb and carries the skew sense, validb stands for the supply detector
xpd VDD VSS VSS ck ckb hold up1 up2 dn rclk rdata validb sense senseb pd
xskew VDD VSS sense senseb hold ib_skew ckminus ckplus ckbminus ckbplus trim skewloop

* wire loads as in sevlock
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
cw_hold hold VSS 30f
cw_validb validb VSS 15f
cw_rclk rclk VSS 20f
cw_rdata rdata VSS 20f
cw_ibskew ib_skew VSS 15f
cw_sense sense VSS 10f
cw_senseb senseb VSS 10f
cw_ckminus ckminus VSS 5f
cw_ckplus ckplus VSS 5f
cw_ckbminus ckbminus VSS 5f
cw_ckbplus ckbplus VSS 5f
.ends vco_subset
