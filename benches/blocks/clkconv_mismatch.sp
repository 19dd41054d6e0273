clkconv pair alone, ck-to-ckb skew over ten mismatch samples
.lib cornerMOSlv.lib mos_tt_mismatch
.lib cornerRES.lib res_typ_mismatch
.lib cornerCAP.lib cap_typ
.temp 27
.param supply=1.2
.include cells/clkconv.sp

vck vddck 0 {supply}
vckb vddckb 0 {supply}
vbias vddbias 0 {supply}

* ring outputs without mismatch, 0.02 to 0.33 V with 2.2 ns ramps at 155.52 MHz
vp sourcep 0 pulse(0.02 0.33 1n 2.2n 2.2n 1.015n 6.43n)
vn sourcen 0 pulse(0.33 0.02 1n 2.2n 2.2n 1.015n 6.43n)
xrp sourcep ringp 0 rppd w=1u l=3.85u
xrn sourcen ringn 0 rppd w=1u l=3.85u

* 5 uA bias sinks, their mismatch included
iref vddbias biasref 5u
xref biasref biasref 0 0 sg13_lv_nmos w=4u l=2u ng=2
xsink1 ibck biasref 0 0 sg13_lv_nmos w=4u l=2u ng=2
xsink2 ibckb biasref 0 0 sg13_lv_nmos w=4u l=2u ng=2

xck vddck 0 ringp ringn ibck ck clkconv
xckb vddckb 0 ringn ringp ibckb ckb clkconv
xlck ck 0 cap_cmim w=3.2u l=3.2u
xlckb ckb 0 cap_cmim w=2.6u l=2.6u

.option method=gear reltol=1e-4

.control
let samples = 10
let skews = vector(samples)
let seed = 1
dowhile seed <= samples
  setseed $&seed
  mc_source
  save v(ck) v(ckb) v(ringp) v(ringn)
  tran 5p 26n 0 10p
  meas tran cross1 when v(ringp)=v(ringn) rise=3
  meas tran rise1 when v(ck)=0.6 rise=1 td=cross1
  meas tran riseb when v(ckb)=0.6 rise=1 td=rise1
  meas tran fall1 when v(ck)=0.6 fall=1 td=rise1
  let skew = riseb - rise1 - 3.215e-9
  let delay = rise1 - cross1
  let duty = 100*(fall1 - rise1)/6.43e-9
  let skews[seed-1] = skew
  echo "seed $&seed skew $&skew s delay $&delay s duty $&duty %"
  destroy all
  let seed = seed + 1
end
let mean = mean(skews)
let sigma = sqrt(mean((skews-mean)^2)*samples/(samples-1))
echo "skew mean $&mean s sigma $&sigma s"
.endc
.end
