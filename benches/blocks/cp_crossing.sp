cp steering pairs, summed current of each pair while its switches cross
.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.temp 0
.param vdd=1.08
.include cells/cp.sp

.param vc=0.4
.param e=50p

vdd vdd 0 {vdd}
vholdb holdb 0 {vdd}

* the pump biases the copies, its own commands low
bicp vdd icp i=v(vctl)/30k
xcp vdd 0 0 0 0 0 icp vctl y y dump dump cp
vset vctl 0 {vc}

* commands through the detector's output inverter, 2 ns pulses
vcmd cmdb 0 pulse({vdd} 0 10n {e} {e} 2n 10n)
xcmd cmdb cmd vdd 0 cp_inv

* one up unit and the dn pairs on copies of the cell's devices, each beside a copy whose source is
* off, so that the difference of the two is the conducted current without the gate coupling
xupsource xcp.pbias xcp.pcas upcom vdd cp_upsource
xupsteer cmd holdb upon upoff vdd 0 cp_steer
xuppair upcom upon upoff upout upout 0 cp_pair
vupout upout vctl 0
xupsourcez vdd xcp.pcas upcomz vdd cp_upsource
xupsteerz cmd holdb uponz upoffz vdd 0 cp_steer
xuppairz upcomz uponz upoffz upoutz upoutz 0 cp_pair
vupoutz upoutz vctl 0
xdnsink dncom xcp.x 0 0 sg13_lv_nmos w=5u l=4u
xdnsteer1 cmd holdb dnon1 dnoff1 vdd 0 cp_steer
xdnpair1 dncom dnon1 dnoff1 dnout dnout 0 cp_pair
xdnsteer2 cmd holdb dnon2 dnoff2 vdd 0 cp_steer
xdnpair2 dncom dnon2 dnoff2 dnout dnout 0 cp_pair
vdnout dnout vctl 0
xdnsinkz dncomz 0 0 0 sg13_lv_nmos w=5u l=4u
xdnsteerz1 cmd holdb dnonz1 dnoffz1 vdd 0 cp_steer
xdnpairz1 dncomz dnonz1 dnoffz1 dnoutz dnoutz 0 cp_pair
xdnsteerz2 cmd holdb dnonz2 dnoffz2 vdd 0 cp_steer
xdnpairz2 dncomz dnonz2 dnoffz2 dnoutz dnoutz 0 cp_pair
vdnoutz dnoutz vctl 0

.options method=gear maxord=2 reltol=1e-4
.control
tran 2p 25n 0 5p
let upsum = i(vupout)-i(vupoutz)
let dnsum = -(i(vdnout)-i(vdnoutz))
meas tran iup avg upsum from=5n to=9n
meas tran idn avg dnsum from=5n to=9n
meas tran upon_min min upsum from=19.5n to=21n
meas tran upoff_min min upsum from=21.5n to=23n
meas tran dnon_min min dnsum from=19.5n to=21n
meas tran dnoff_min min dnsum from=21.5n to=23n
meas tran upon_max max upsum from=19.5n to=21n
meas tran upoff_max max upsum from=21.5n to=23n
meas tran dnon_max max dnsum from=19.5n to=21n
meas tran dnoff_max max dnsum from=21.5n to=23n
let up_on = upon_min/iup
let up_off = upoff_min/iup
let dn_on = dnon_min/idn
let dn_off = dnoff_min/idn
let up_on_peak = upon_max/iup
let up_off_peak = upoff_max/iup
let dn_on_peak = dnon_max/idn
let dn_off_peak = dnoff_max/idn
print iup idn up_on up_off dn_on dn_off
print up_on_peak up_off_peak dn_on_peak dn_off_peak

* common nodes while the pairs cross
meas tran upcom_min min v(upcom) from=19.5n to=23n
meas tran upcom_max max v(upcom) from=19.5n to=23n
meas tran dncom_min min v(dncom) from=19.5n to=23n
meas tran dncom_max max v(dncom) from=19.5n to=23n
meas tran dump avg v(dump) from=5n to=9n
.endc
.end
