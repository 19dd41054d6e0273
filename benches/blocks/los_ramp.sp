los ramp: supply crossing the valid level at 1.2 V/ms with prbs7 present
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vsupply=1.2 vbandgap=0.600
.option method=gear

.include cells/ref.sp
.include cells/los.sp

* 0.90 V to 0.955 V in 5 us, then 1.2 mV/us through the detector threshold
vdd VDD 0 pwl(0 0.90 5u 0.955 30u 0.985)

vbgsrc bgsrc 0 {vbandgap}
rbg bgsrc vbg 1k

* reference taps and bias, with a 30 kOhm resistor standing for the trim string on vbg
xref VDD 0 vbg vsw vth vpor ib_vco ib_cc1 ib_cc2 ibias biasx biasx ref_bias
xrtrim vbg 0 0 rppd w=1u l=116.5u
vmib ib_los ibias 0
xpvco ib_vco ib_vco VDD VDD sg13_lv_pmos w=4u l=2u
xpcc1 ib_cc1 ib_cc1 VDD VDD sg13_lv_pmos w=4u l=2u
xpcc2 ib_cc2 ib_cc2 VDD VDD sg13_lv_pmos w=4u l=2u
xgsw 0 vsw 0 0 sg13_lv_nmos w=4u l=1u

xlos VDD 0 din force vth ib_los hold los vpor los

* prbs7 (x^7 + x^6 + 1, seed all ones) at 6.43 ns with 100 ps edges, repeated,
* from a driver on the same supply
vprbs prbs 0 pwl(
+ 0.0000n 1 0.1000n 0 38.5802n 0 38.6802n 1 45.0103n 1 45.1103n 0
+ 77.1605n 0 77.2605n 1 90.0206n 1 90.1206n 0 115.7407n 0 115.8407n 1
+ 122.1708n 1 122.2708n 0 128.6008n 0 128.7008n 1 135.0309n 1 135.1309n 0
+ 154.3210n 0 154.4210n 1 180.0412n 1 180.1412n 0 192.9012n 0 193.0012n 1
+ 199.3313n 1 199.4313n 0 218.6214n 0 218.7214n 1 225.0514n 1 225.1514n 0
+ 231.4815n 0 231.5815n 1 244.3416n 1 244.4416n 0 257.2016n 0 257.3016n 1
+ 276.4918n 1 276.5918n 0 282.9218n 0 283.0218n 1 289.3519n 1 289.4519n 0
+ 295.7819n 0 295.8819n 1 302.2119n 1 302.3119n 0 315.0720n 0 315.1720n 1
+ 347.2222n 1 347.3222n 0 353.6523n 0 353.7523n 1 360.0823n 1 360.1823n 0
+ 385.8025n 0 385.9025n 1 405.0926n 1 405.1926n 0 424.3827n 0 424.4827n 1
+ 430.8128n 1 430.9128n 0 443.6728n 0 443.7728n 1 450.1029n 1 450.2029n 0
+ 462.9630n 0 463.0630n 1 475.8230n 1 475.9230n 0 482.2531n 0 482.3531n 1
+ 495.1132n 1 495.2132n 0 501.5432n 0 501.6432n 1 507.9733n 1 508.0733n 0
+ 514.4033n 0 514.5033n 1 527.2634n 1 527.3634n 0 533.6934n 0 533.7934n 1
+ 559.4136n 1 559.5136n 0 565.8436n 0 565.9436n 1 578.7037n 1 578.8037n 0
+ 597.9938n 0 598.0938n 1 610.8539n 1 610.9539n 0 617.2840n 0 617.3840n 1
+ 623.7140n 1 623.8140n 0 636.5741n 0 636.6741n 1 643.0041n 1 643.1041n 0
+ 649.4342n 0 649.5342n 1 668.7243n 1 668.8243n 0 675.1543n 0 675.2543n 1
+ 694.4444n 1 694.5444n 0 707.3045n 0 707.4045n 1 720.1646n 1 720.2646n 0
+ 733.0247n 0 733.1247n 1 739.4547n 1 739.5547n 0 745.8848n 0 745.9848n 1
+ 752.3148n 1 752.4148n 0 758.7449n 0 758.8449n 1 765.1749n 1 765.2749n 0
+ 771.6049n 0 771.7049n 1 816.6152n 1
+ ) r=0
bdin dsrc 0 v = v(prbs)*v(VDD)
rdin dsrc din 1k
rforce 0 force 1k

* pin loads: phase detector input, pump, gating and selector on hold, los pad driver
xcdin din 0 cap_cmim w=2.6u l=2.6u
xchold hold 0 cap_cmim w=5.2u l=5.2u
xclos los 0 cap_cmim w=2.6u l=2.6u

.save v(VDD) v(hold) v(los) v(xlos.validb) v(xlos.por) i(vmib)

.control
tran 2n 26u
let n = length(time)
let t = time[1,n-1]
let half = v(VDD)/2
let hh = v(hold) gt half
let holddown = (hh[0,n-2] - hh[1,n-1]) gt 0.5
let vl = v(xlos.validb) lt half
let validup = (vl[1,n-1] - vl[0,n-2]) gt 0.5
let tvalid = vecmax(t*validup)
let vvalid = vecmax(v(VDD)[1,n-1]*validup)
let valids = mean(validup)*length(t)
let trelease = vecmax(t*holddown)
let releases = mean(holddown)*length(t)
let after_valid = trelease - tvalid
echo "supply valid at $&tvalid ($&vvalid V), valid edges $&valids"
echo "hold released at $&trelease, releases $&releases"
echo "hold after valid $&after_valid"
let tend = trelease - 2n
let margin = v(hold) - half
meas tran hold_margin min margin from=0.1u to=$&tend
.endc
.end
