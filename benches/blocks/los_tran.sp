los tran: prbs7, data stuck high, return, stuck low, return
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vsupply=1.2 vbandgap=0.600
.option method=gear

.include cells/ref.sp
.include cells/los.sp

vdd VDD 0 {vsupply}
vbgsrc bgsrc 0 {vbandgap}
rbg bgsrc vbg 1k

* reference taps and bias, with a 30 kOhm resistor standing for the trim string on vbg
xref VDD 0 vbg vsw vth vpor ib_vco ib_cc1 ib_cc2 ib_los ref_bias
xrtrim vbg 0 0 rppd w=1u l=116.5u
xpvco ib_vco ib_vco VDD VDD sg13_lv_pmos w=4u l=2u
xpcc1 ib_cc1 ib_cc1 VDD VDD sg13_lv_pmos w=4u l=2u
xpcc2 ib_cc2 ib_cc2 VDD VDD sg13_lv_pmos w=4u l=2u
xgsw 0 vsw 0 0 sg13_lv_nmos w=4u l=1u

vddlos VDDL 0 {vsupply}
xlos VDDL 0 din force vth ib_los hold los vpor los

* prbs7 (x^7 + x^6 + 1, seed all ones) at 6.43 ns with 100 ps edges:
* stops high at 1498.2 ns, returns at 2096.2 ns, stops low at 2597.7 ns, returns at 3195.7 ns
vdin dsrc 0 pwl(
+ 0.0000n 0 38.5802n 0 38.6802n {vsupply} 45.0103n {vsupply} 45.1103n 0 77.1605n 0
+ 77.2605n {vsupply} 90.0206n {vsupply} 90.1206n 0 115.7407n 0 115.8407n {vsupply} 122.1708n {vsupply}
+ 122.2708n 0 128.6008n 0 128.7008n {vsupply} 135.0309n {vsupply} 135.1309n 0 154.3210n 0
+ 154.4210n {vsupply} 180.0412n {vsupply} 180.1412n 0 192.9012n 0 193.0012n {vsupply} 199.3313n {vsupply}
+ 199.4313n 0 218.6214n 0 218.7214n {vsupply} 225.0514n {vsupply} 225.1514n 0 231.4815n 0
+ 231.5815n {vsupply} 244.3416n {vsupply} 244.4416n 0 257.2016n 0 257.3016n {vsupply} 276.4918n {vsupply}
+ 276.5918n 0 282.9218n 0 283.0218n {vsupply} 289.3519n {vsupply} 289.4519n 0 295.7819n 0
+ 295.8819n {vsupply} 302.2119n {vsupply} 302.3119n 0 315.0720n 0 315.1720n {vsupply} 347.2222n {vsupply}
+ 347.3222n 0 353.6523n 0 353.7523n {vsupply} 360.0823n {vsupply} 360.1823n 0 385.8025n 0
+ 385.9025n {vsupply} 405.0926n {vsupply} 405.1926n 0 424.3827n 0 424.4827n {vsupply} 430.8128n {vsupply}
+ 430.9128n 0 443.6728n 0 443.7728n {vsupply} 450.1029n {vsupply} 450.2029n 0 462.9630n 0
+ 463.0630n {vsupply} 475.8230n {vsupply} 475.9230n 0 482.2531n 0 482.3531n {vsupply} 495.1132n {vsupply}
+ 495.2132n 0 501.5432n 0 501.6432n {vsupply} 507.9733n {vsupply} 508.0733n 0 514.4033n 0
+ 514.5033n {vsupply} 527.2634n {vsupply} 527.3634n 0 533.6934n 0 533.7934n {vsupply} 559.4136n {vsupply}
+ 559.5136n 0 565.8436n 0 565.9436n {vsupply} 578.7037n {vsupply} 578.8037n 0 597.9938n 0
+ 598.0938n {vsupply} 610.8539n {vsupply} 610.9539n 0 617.2840n 0 617.3840n {vsupply} 623.7140n {vsupply}
+ 623.8140n 0 636.5741n 0 636.6741n {vsupply} 643.0041n {vsupply} 643.1041n 0 649.4342n 0
+ 649.5342n {vsupply} 668.7243n {vsupply} 668.8243n 0 675.1543n 0 675.2543n {vsupply} 694.4444n {vsupply}
+ 694.5444n 0 707.3045n 0 707.4045n {vsupply} 720.1646n {vsupply} 720.2646n 0 733.0247n 0
+ 733.1247n {vsupply} 739.4547n {vsupply} 739.5547n 0 745.8848n 0 745.9848n {vsupply} 752.3148n {vsupply}
+ 752.4148n 0 758.7449n 0 758.8449n {vsupply} 765.1749n {vsupply} 765.2749n 0 771.6049n 0
+ 771.7049n {vsupply} 816.6152n {vsupply} 816.7152n 0 855.1955n 0 855.2955n {vsupply} 861.6255n {vsupply}
+ 861.7255n 0 893.7757n 0 893.8757n {vsupply} 906.6358n {vsupply} 906.7358n 0 932.3560n 0
+ 932.4560n {vsupply} 938.7860n {vsupply} 938.8860n 0 945.2160n 0 945.3160n {vsupply} 951.6461n {vsupply}
+ 951.7461n 0 970.9362n 0 971.0362n {vsupply} 996.6564n {vsupply} 996.7564n 0 1009.5165n 0
+ 1009.6165n {vsupply} 1015.9465n {vsupply} 1016.0465n 0 1035.2366n 0 1035.3366n {vsupply} 1041.6667n {vsupply}
+ 1041.7667n 0 1048.0967n 0 1048.1967n {vsupply} 1060.9568n {vsupply} 1061.0568n 0 1073.8169n 0
+ 1073.9169n {vsupply} 1093.1070n {vsupply} 1093.2070n 0 1099.5370n 0 1099.6370n {vsupply} 1105.9671n {vsupply}
+ 1106.0671n 0 1112.3971n 0 1112.4971n {vsupply} 1118.8272n {vsupply} 1118.9272n 0 1131.6872n 0
+ 1131.7872n {vsupply} 1163.8374n {vsupply} 1163.9374n 0 1170.2675n 0 1170.3675n {vsupply} 1176.6975n {vsupply}
+ 1176.7975n 0 1202.4177n 0 1202.5177n {vsupply} 1221.7078n {vsupply} 1221.8078n 0 1240.9979n 0
+ 1241.0979n {vsupply} 1247.4280n {vsupply} 1247.5280n 0 1260.2881n 0 1260.3881n {vsupply} 1266.7181n {vsupply}
+ 1266.8181n 0 1279.5782n 0 1279.6782n {vsupply} 1292.4383n {vsupply} 1292.5383n 0 1298.8683n 0
+ 1298.9683n {vsupply} 1311.7284n {vsupply} 1311.8284n 0 1318.1584n 0 1318.2584n {vsupply} 1324.5885n {vsupply}
+ 1324.6885n 0 1331.0185n 0 1331.1185n {vsupply} 1343.8786n {vsupply} 1343.9786n 0 1350.3086n 0
+ 1350.4086n {vsupply} 1376.0288n {vsupply} 1376.1288n 0 1382.4588n 0 1382.5588n {vsupply} 1395.3189n {vsupply}
+ 1395.4189n 0 1414.6091n 0 1414.7091n {vsupply} 1427.4691n {vsupply} 1427.5691n 0 1433.8992n 0
+ 1433.9992n {vsupply} 1440.3292n {vsupply} 1440.4292n 0 1453.1893n 0 1453.2893n {vsupply} 1459.6193n {vsupply}
+ 1459.7193n 0 1466.0494n 0 1466.1494n {vsupply} 1485.3395n {vsupply} 1485.4395n 0 1491.7695n 0
+ 1491.8695n {vsupply} 2109.0535n {vsupply} 2109.1535n 0 2121.9136n 0 2122.0136n {vsupply} 2134.7737n {vsupply}
+ 2134.8737n 0 2147.6337n 0 2147.7337n {vsupply} 2154.0638n {vsupply} 2154.1638n 0 2160.4938n 0
+ 2160.5938n {vsupply} 2166.9239n {vsupply} 2167.0239n 0 2173.3539n 0 2173.4539n {vsupply} 2179.7840n {vsupply}
+ 2179.8840n 0 2186.2140n 0 2186.3140n {vsupply} 2231.2243n {vsupply} 2231.3243n 0 2269.8045n 0
+ 2269.9045n {vsupply} 2276.2346n {vsupply} 2276.3346n 0 2308.3848n 0 2308.4848n {vsupply} 2321.2449n {vsupply}
+ 2321.3449n 0 2346.9650n 0 2347.0650n {vsupply} 2353.3951n {vsupply} 2353.4951n 0 2359.8251n 0
+ 2359.9251n {vsupply} 2366.2551n {vsupply} 2366.3551n 0 2385.5453n 0 2385.6453n {vsupply} 2411.2654n {vsupply}
+ 2411.3654n 0 2424.1255n 0 2424.2255n {vsupply} 2430.5556n {vsupply} 2430.6556n 0 2449.8457n 0
+ 2449.9457n {vsupply} 2456.2757n {vsupply} 2456.3757n 0 2462.7058n 0 2462.8058n {vsupply} 2475.5658n {vsupply}
+ 2475.6658n 0 2488.4259n 0 2488.5259n {vsupply} 2507.7160n {vsupply} 2507.8160n 0 2514.1461n 0
+ 2514.2461n {vsupply} 2520.5761n {vsupply} 2520.6761n 0 2527.0062n 0 2527.1062n {vsupply} 2533.4362n {vsupply}
+ 2533.5362n 0 2546.2963n 0 2546.3963n {vsupply} 2578.4465n {vsupply} 2578.5465n 0 2584.8765n 0
+ 2584.9765n {vsupply} 2591.3066n {vsupply} 2591.4066n 0 3215.0206n 0 3215.1206n {vsupply} 3234.3107n {vsupply}
+ 3234.4107n 0 3253.6008n 0 3253.7008n {vsupply} 3260.0309n {vsupply} 3260.1309n 0 3272.8909n 0
+ 3272.9909n {vsupply} 3279.3210n {vsupply} 3279.4210n 0 3292.1811n 0 3292.2811n {vsupply} 3305.0412n {vsupply}
+ 3305.1412n 0 3311.4712n 0 3311.5712n {vsupply} 3324.3313n {vsupply} 3324.4313n 0 3330.7613n 0
+ 3330.8613n {vsupply} 3337.1914n {vsupply} 3337.2914n 0 3343.6214n 0 3343.7214n {vsupply} 3356.4815n {vsupply}
+ 3356.5815n 0 3362.9115n 0 3363.0115n {vsupply} 3388.6317n {vsupply} 3388.7317n 0 3395.0617n 0
+ 3395.1617n {vsupply} 3407.9218n {vsupply} 3408.0218n 0 3427.2119n 0 3427.3119n {vsupply} 3440.0720n {vsupply}
+ 3440.1720n 0 3446.5021n 0 3446.6021n {vsupply} 3452.9321n {vsupply} 3453.0321n 0 3465.7922n 0
+ 3465.8922n {vsupply} 3472.2222n {vsupply} 3472.3222n 0 3478.6523n 0 3478.7523n {vsupply} 3497.9424n {vsupply}
+ 3498.0424n 0 3504.3724n 0 3504.4724n {vsupply} 3523.6626n {vsupply} 3523.7626n 0 3536.5226n 0
+ 3536.6226n {vsupply} 3549.3827n {vsupply} 3549.4827n 0 3562.2428n 0 3562.3428n {vsupply} 3568.6728n {vsupply}
+ 3568.7728n 0 3575.1029n 0 3575.2029n {vsupply} 3581.5329n {vsupply} 3581.6329n 0 3587.9630n 0
+ 3588.0630n {vsupply} 3594.3930n {vsupply} 3594.4930n 0
+ )
rdin dsrc din 1k
* los_force pulse during the last prbs segment
vforce fsrc 0 pwl(0 0 3400n 0 3400.1n {vsupply} 3450n {vsupply} 3450.1n 0)
rforce fsrc force 1k

* pin loads: phase detector input, pump, gating and selector on hold, los pad driver
xcdin din 0 cap_cmim w=2.6u l=2.6u
xchold hold 0 cap_cmim w=5.2u l=5.2u
xclos los 0 cap_cmim w=2.6u l=2.6u

.save v(VDD) v(din) v(los) v(hold) v(force) v(xlos.clos) i(vddlos) v(vth)

.control
tran 1n 3600n
let vdd = v(VDD)[0]
let thr = vdd/2
let bit = 6.430041n
let n = length(time)
let t = time[1,n-1]
let lh = v(los) gt thr
let losup = (lh[1,n-1] - lh[0,n-2]) gt 0.5
let losdown = (lh[0,n-2] - lh[1,n-1]) gt 0.5
let dh = v(din) gt thr
let dinedge = abs(dh[1,n-1] - dh[0,n-2]) gt 0.5

* first release from the static operating point
let release0 = vecmin(t + 1*(losdown lt 0.5))
let false0 = mean(losup*(t gt release0)*(t lt 1498.2n))*length(t)

* stuck high
let last1 = vecmax(t*dinedge*(t lt 1500n))
let assert1 = vecmin(t + 1*((losup*(t gt last1)) lt 0.5))
let bits1 = (assert1 - last1)/bit
let count1 = mean(losup*(t gt 1498.2n)*(t lt 2096n))*length(t)
let return1 = vecmin(t + 1*((dinedge*(t gt 2096n)) lt 0.5))
let hl = v(hold) gt thr
let holddown = (hl[0,n-2] - hl[1,n-1]) gt 0.5
let hold1 = vecmin(t + 1*((holddown*(t gt return1)) lt 0.5))
let release1 = hold1 - return1
let false1 = mean(losup*(t gt hold1)*(t lt 2597.7n))*length(t)

* stuck low
let last2 = vecmax(t*dinedge*(t lt 2600n))
let assert2 = vecmin(t + 1*((losup*(t gt last2)) lt 0.5))
let bits2 = (assert2 - last2)/bit
let count2 = mean(losup*(t gt 2597.7n)*(t lt 3195n))*length(t)
let return2 = vecmin(t + 1*((dinedge*(t gt 3195n)) lt 0.5))
let hold2 = vecmin(t + 1*((holddown*(t gt return2)) lt 0.5))
let release2 = hold2 - return2
let false2 = mean(losup*(t gt hold2))*length(t)

* los_force
meas tran force_on trig v(force) val=$&thr rise=1 targ v(hold) val=$&thr rise=1 td=3300n
meas tran force_off trig v(force) val=$&thr fall=1 targ v(hold) val=$&thr fall=1 td=3300n

meas tran clos_prbs max v(xlos.clos) from=100n to=1490n
meas tran idd_los avg i(vddlos) from=100n to=1490n
meas tran idd_los_stuck avg i(vddlos) from=1800n to=2090n
meas tran vth_prbs avg v(vth) from=100n to=1490n
echo "initial release $&release0 false $&false0"
echo "stuck high last_edge $&last1 assert $&assert1 bits $&bits1 assertions $&count1"
echo "return high release $&release1 false $&false1"
echo "stuck low last_edge $&last2 assert $&assert2 bits $&bits2 assertions $&count2"
echo "return low release $&release2 false $&false2"
.endc
.end
