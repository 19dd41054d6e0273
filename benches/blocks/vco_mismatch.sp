vco_core with both clock converters, ck-to-ckb skew of one mismatch sample
.lib cornerMOSlv.lib mos_tt_mismatch
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.option seed=1
.param supply=1.2 control=0.3 swing=0.35
.include cells/vco_core.sp
.include cells/clkconv.sp

vcore vddcore 0 {supply}
vconv vddconv 0 {supply}

* control and swing references through their source impedance
vctl vctlsource 0 {control}
xrctl vctlsource vctl 0 rppd w=2u l=7.7u
xcctl vctl 0 cap_cmim w=36.5u l=36.5u
vsw vswsource 0 {swing}
xrsw vswsource vsw 0 rppd w=1u l=38.5u

* 5 uA bias sinks
iref vddcore biasref 5u
xref biasref biasref 0 0 sg13_lv_nmos w=4u l=2u ng=2
xsink1 ib biasref 0 0 sg13_lv_nmos w=4u l=2u ng=2
xsink2 ibck biasref 0 0 sg13_lv_nmos w=4u l=2u ng=2
xsink3 ibckb biasref 0 0 sg13_lv_nmos w=4u l=2u ng=2
xpump icp icp 0 0 sg13_lv_nmos w=2u l=1u

xcore vddcore 0 vctl vsw ib ringp ringn icp vco_core
xck vddconv 0 ringp ringn ibck ck clkconv
xckb vddconv 0 ringn ringp ibckb ckb clkconv

* pd clock inputs
xlck1 lck1 ck 0 0 sg13_lv_nmos w=0.5u l=0.13u
xlck2 lck1 ck vddconv vddconv sg13_lv_pmos w=1u l=0.13u
xlck3 ck 0 cap_cmim w=5.4u l=5.4u
xlckb1 lckb1 ckb 0 0 sg13_lv_nmos w=0.5u l=0.13u
xlckb2 lckb1 ckb vddconv vddconv sg13_lv_pmos w=1u l=0.13u
xlckb3 ckb 0 cap_cmim w=5.4u l=5.4u

* a skew sample needs no start-up, so the ring starts from a forced state
.ic v(ringp)=0.3 v(ringn)=0 v(xcore.p1)=0.3 v(xcore.n1)=0 v(xcore.p2)=0 v(xcore.n2)=0.3 v(xcore.p3)=0.3 v(xcore.n3)=0

.option method=gear reltol=1e-4

.control
save v(ck) v(ckb)
tran 20p 110n 0 50p
meas tran rise1 when v(ck)=0.6 rise=1 td=50n
meas tran rise9 when v(ck)=0.6 rise=9 td=50n
meas tran riseb1 when v(ckb)=0.6 rise=1 td=rise1
meas tran riseb8 when v(ckb)=0.6 rise=8 td=rise1
let period = (rise9-rise1)/8
let skew = (riseb1+riseb8)/2 - (rise1+period*3.5) - period/2
let frequency = 1/period
echo "frequency $&frequency Hz ck-to-ckb skew $&skew s"
.endc
.end
