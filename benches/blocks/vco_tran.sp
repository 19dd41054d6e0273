vco_core with both clock converters, start-up from noise and steady oscillation
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param supply=1.2 control=0.3 swing=0.40
.include cells/vco_core.sp
.include cells/clkconv.sp

* supplies, core and converters measured apart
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

* charge pump reference diode
xpump icp icp 0 0 sg13_lv_nmos w=2u l=1u

xcore vddcore 0 vctl vsw ib ringp ringn icp visense visense clreplica clreplica vco_core
xck vddconv 0 ringp ringn ibck ck clkconv
xckb vddconv 0 ringn ringp ibckb ckb clkconv

* pd clock inputs and the rclk buffer
xlck1 lck1 ck 0 0 sg13_lv_nmos w=0.5u l=0.13u
xlck2 lck1 ck vddconv vddconv sg13_lv_pmos w=1u l=0.13u
xlck3 ck 0 cap_cmim w=5.4u l=5.4u
xlckb1 lckb1 ckb 0 0 sg13_lv_nmos w=0.5u l=0.13u
xlckb2 lckb1 ckb vddconv vddconv sg13_lv_pmos w=1u l=0.13u
xlckb3 ckb 0 cap_cmim w=5.4u l=5.4u

* start-up noise: a seeded gaussian current into ringp, scaled from the .noise run below
inoise 0 ringp dc 0 ac 1
vunit unit 0 dc 0 trrandom(2 100p 0 1 0)
vscale scale 0 dc 0
bkick 0 ringp i=v(scale)*v(unit)

.option method=gear reltol=1e-4

.control
set rndseed=7
op
noise v(ringp) inoise lin 2 150meg 160meg
setplot noise1
let density = inoise_spectrum[0]
echo "ringp input noise density $&density A/rtHz at 150 MHz"
* white noise held for 100 ps steps has a 5 GHz bandwidth
let kick = density*sqrt(5e9)
echo "start-up noise current $&kick A rms"
alter vscale dc = kick
setplot const
save v(ringp) v(ringn) v(ck) v(ckb) i(vcore) i(vconv) v(xcore.vcl)
tran 20p 250n 0 50p
meas tran tstart when v(ck)=0.6 rise=1
meas tran rise1 when v(ck)=0.6 rise=1 td=150n
meas tran rise11 when v(ck)=0.6 rise=11 td=150n
meas tran fall1 when v(ck)=0.6 fall=1 td=rise1
meas tran riseb1 when v(ckb)=0.6 rise=1 td=rise1
let period = (rise11-rise1)/10
let frequency = 1/period
let duty = 100*(fall1-rise1)/period
let skew = riseb1-rise1-period/2
meas tran ringhigh max v(ringp) from=150n to=250n
meas tran ringlow min v(ringp) from=150n to=250n
meas tran clamp avg v(xcore.vcl) from=150n to=250n
meas tran crossing when v(ringp)=v(ringn) rise=1 td=rise1
let slopep = deriv(v(ringp)-v(ringn))
meas tran slope find slopep at=crossing
meas tran icore avg i(vcore) from=150n to=250n
meas tran iconv avg i(vconv) from=150n to=250n
echo "frequency $&frequency Hz duty $&duty % ck-to-ckb skew $&skew s swing $&ringlow to $&ringhigh V vcl $&clamp V slope $&slope V/s core $&icore A converters $&iconv A"
rusage
.endc
.end
