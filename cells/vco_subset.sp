* blocks that set the holdover frequency, loaded as in sevlock, hold driven from outside
.subckt vco_subset VDD VSS VBG TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 hold ck ckb

* same instances in the same order as sevlock, so that a mismatch sample draws alike
xvco VDD VSS vctl vsw ib_vco ringp ringn icp visense visense clreplica clreplica vco_core
xck VDD VSS ringp ringn ib_cc1 ck clkconv
xckb VDD VSS ringn ringp ib_cc2 ckb clkconv
xref VDD VSS VBG TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 hold vctl vsw vth ib_vco ib_cc1 ib_cc2 ib_los vpor biasx biasx ref
xlf vctl VSS lf

* pd clock inputs and the pump and los bias diodes stand in for the blocks left out
cck ck VSS 15f
cckb ckb VSS 10f
xicpload icp icp VSS VSS sg13_lv_nmos w=4u l=1u
xlosbias ib_los ib_los VDD VDD sg13_lv_pmos w=2u l=2u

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
.ends vco_subset
