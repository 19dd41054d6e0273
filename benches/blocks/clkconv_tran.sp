clkconv pair on a ring-like input, delay, duty, skew, current and input capacitance
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param supply=1.2
.include cells/clkconv.sp

* converters measured apart
vck vddck 0 {supply}
vckb vddckb 0 {supply}
vbias vddbias 0 {supply}

* ring outputs, 0.02 to 0.33 V with 2.2 ns ramps at 155.52 MHz (0.28 V/ns differential)
vp sourcep 0 pulse(0.02 0.33 1n 2.2n 2.2n 1.015n 6.43n)
vn sourcen 0 pulse(0.33 0.02 1n 2.2n 2.2n 1.015n 6.43n)
xrp sourcep ringp 0 rppd w=1u l=3.85u
xrn sourcen ringn 0 rppd w=1u l=3.85u

* 5 uA bias sinks
iref vddbias biasref 5u
xref biasref biasref 0 0 sg13_lv_nmos w=4u l=2u ng=2
xsink1 ibck biasref 0 0 sg13_lv_nmos w=4u l=2u ng=2
xsink2 ibckb biasref 0 0 sg13_lv_nmos w=4u l=2u ng=2

xck vddck 0 ringp ringn ibck ck clkconv
xckb vddckb 0 ringn ringp ibckb ckb clkconv

* two flip-flops and rclk on ck, one flip-flop and a dummy on ckb
xlck ck 0 cap_cmim w=3.2u l=3.2u
xlckb ckb 0 cap_cmim w=2.6u l=2.6u

.option method=gear reltol=1e-4

.control
save v(ringp) v(ringn) v(ck) v(ckb) i(vck) i(vckb) i(vp)
tran 5p 60n 0 10p
meas tran cross1 when v(ringp)=v(ringn) rise=7
meas tran crossf when v(ringp)=v(ringn) fall=7
meas tran rise1 when v(ck)=0.6 rise=1 td=cross1
meas tran fall1 when v(ck)=0.6 fall=1 td=crossf
meas tran riseb when v(ckb)=0.6 rise=1 td=crossf
meas tran rise2 when v(ck)=0.6 rise=1 td=rise1
let period = rise2-rise1
let delayrise = rise1-cross1
let delayfall = fall1-crossf
let duty = 100*(fall1-rise1)/period
let skew = riseb-rise1-period/2
meas tran ick avg i(vck) from=rise1 to=rise2
meas tran ickb avg i(vckb) from=rise1 to=rise2

* ringp carries one input of each converter
meas tran edge0 when v(ringp)=0.03 rise=7
meas tran edge1 when v(ringp)=0.32 rise=7
meas tran charge integ i(vp) from=edge0 to=edge1
let capacitance = -charge/(0.29*2)
echo "delay rise $&delayrise s fall $&delayfall s duty $&duty % skew $&skew s period $&period s"
echo "supply current ck $&ick A ckb $&ickb A, input capacitance $&capacitance F per converter input"
.endc
.end
