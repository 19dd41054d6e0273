vco_core with both clock converters, ck-to-ckb skew over ten mismatch samples
.lib cornerMOSlv.lib mos_tt_mismatch
.lib cornerRES.lib res_typ_mismatch
.lib cornerCAP.lib cap_typ
.temp 27
.param supply=1.2 control=0.3 swing=0.40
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

* 5 uA bias sinks, one per consumer as in ref
iref vddcore biasref 5u
xref biasref biasref 0 0 sg13_lv_nmos w=4u l=2u ng=2
xsink1 ib biasref 0 0 sg13_lv_nmos w=4u l=2u ng=2
xsink2 ibck biasref 0 0 sg13_lv_nmos w=4u l=2u ng=2
xsink3 ibckb biasref 0 0 sg13_lv_nmos w=4u l=2u ng=2
xpump icp icp 0 0 sg13_lv_nmos w=2u l=1u

xcore vddcore 0 vctl vsw ib ringp ringn icp visense visense clreplica clreplica vco_core
xck vddconv 0 ringp ringn ibck ck clkconv
xckb vddconv 0 ringn ringp ibckb ckb clkconv

* clock loads, two flip-flops and rclk on ck, one flip-flop and a dummy on ckb
xlck ck 0 cap_cmim w=3.2u l=3.2u
xlckb ckb 0 cap_cmim w=2.6u l=2.6u

* a skew sample needs no start-up, so the ring starts from a forced state
.ic v(ringp)=0.3 v(ringn)=0 v(xcore.p1)=0.3 v(xcore.n1)=0 v(xcore.p2)=0 v(xcore.n2)=0.3 v(xcore.p3)=0.3 v(xcore.n3)=0

.option method=gear reltol=1e-4

.control
let samples = 10
let skews = vector(samples)
let ringskews = vector(samples)
let seed = 1
dowhile seed <= samples
  setseed $&seed
  mc_source
  save v(ck) v(ckb) v(ringp) v(ringn)
  tran 20p 125n 0 50p
  meas tran rise1 when v(ck)=0.6 rise=1 td=50n
  meas tran rise9 when v(ck)=0.6 rise=9 td=50n
  meas tran riseb1 when v(ckb)=0.6 rise=1 td=rise1
  meas tran riseb8 when v(ckb)=0.6 rise=8 td=rise1
  meas tran cross1 when v(ringp)=v(ringn) rise=1 td=50n
  meas tran cross9 when v(ringp)=v(ringn) rise=9 td=50n
  meas tran crossb1 when v(ringp)=v(ringn) fall=1 td=cross1
  meas tran crossb8 when v(ringp)=v(ringn) fall=8 td=cross1
  let period = (rise9-rise1)/8
  let skew = (riseb1+riseb8)/2 - (rise1+period*3.5) - period/2
  let ringperiod = (cross9-cross1)/8
  let ringskew = (crossb1+crossb8)/2 - (cross1+ringperiod*3.5) - ringperiod/2
  let delay = rise1 - cross1
  let frequency = 1/period
  let skews[seed-1] = skew
  let ringskews[seed-1] = ringskew
  echo "seed $&seed frequency $&frequency Hz ck-to-ckb skew $&skew s ring crossing skew $&ringskew s ck delay $&delay s"
  destroy all
  let seed = seed + 1
end
let mean = mean(skews)
let sigma = sqrt(mean((skews-mean)^2)*samples/(samples-1))
let ringmean = mean(ringskews)
let ringsigma = sqrt(mean((ringskews-ringmean)^2)*samples/(samples-1))
echo "skew mean $&mean s sigma $&sigma s, ring crossing skew mean $&ringmean s sigma $&ringsigma s"
.endc
.end
