pd pulse widths against data phase, and hold gating
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2
.include cells/pd.sp

.param ui=6.430e-9
.param phase=0
.param holdon=0

vdd vdd 0 {vdd}
vddpd vddpd 0 {vdd}

* clocks and data through 1 kOhm, 100 ps edges
* ck rises at multiples of ui, data moves (0.5 + phase) ui before that
vck ckdrive 0 pulse(0 {vdd} 0 100p 100p {ui/2-100p} {ui})
vckb ckbdrive 0 pulse({vdd} 0 0 100p 100p {ui/2-100p} {ui})
rck ckdrive ck 1k
rckb ckbdrive ckb 1k
vdin dindrive 0 pulse(0 {vdd} {(0.5-phase)*ui} 100p 100p {2*ui-100p} {4*ui})
rdin dindrive din 1k
vhold holddrive 0 {holdon*vdd}
rhold holddrive hold 1k

xpd vddpd 0 din ck ckb hold up1 up2 dn rclk rdata pd

* cp switch-driver inputs and the framer
cup1 up1 0 3f
cup2 up2 0 3f
cdn dn 0 3f
crclk rclk 0 50f
crdata rdata 0 50f

.control
save v(up1) v(up2) v(dn) i(vddpd)
let u = 6.430e-9
echo phase is ck rising after the din edge, less 0.5 ui, and widths are in ui
foreach ph -0.4 -0.2 0 0.2 0.4
  alterparam phase = $ph
  reset
  tran 50p 90n
  let h = 0.5*vecmax(v(vdd))

  * rising din at 8.5 ui, falling at 10.5 ui, plus the phase shift
  let tr = (8.45 - $ph)*u
  let tf = (10.45 - $ph)*u
  meas tran wup1r trig v(up1) val=$&h td=$&tr rise=1 targ v(up1) val=$&h td=$&tr fall=1
  meas tran wdnr trig v(dn) val=$&h td=$&tr rise=1 targ v(dn) val=$&h td=$&tr fall=1
  let tr2 = tr + 0.3*u
  let tf2 = tf + 0.3*u
  meas tran wup2r trig v(up2) val=$&h td=$&tr2 rise=1 targ v(up2) val=$&h td=$&tr2 fall=1
  meas tran wup1f trig v(up1) val=$&h td=$&tf rise=1 targ v(up1) val=$&h td=$&tf fall=1
  meas tran wdnf trig v(dn) val=$&h td=$&tf rise=1 targ v(dn) val=$&h td=$&tf fall=1
  meas tran wup2f trig v(up2) val=$&h td=$&tf2 rise=1 targ v(up2) val=$&h td=$&tf2 fall=1
  meas tran ipd avg i(vddpd) from=51.44n to=77.16n
  let net = (wup1r + wup2r - 2*wdnr + wup1f + wup2f - 2*wdnf)/(2*u)
  let supply = -ipd
  echo phase $ph
  print wup1r/u wdnr/u wup2r/u
  print wup1f/u wdnf/u wup2f/u
  print net supply
end

echo hold high
alterparam phase = 0
alterparam holdon = 1
reset
tran 50p 90n
meas tran maxup1 max v(up1) from=10n to=90n
meas tran maxup2 max v(up2) from=10n to=90n
meas tran maxdn max v(dn) from=10n to=90n
meas tran ipdhold avg i(vddpd) from=51.44n to=77.16n
let supply = -ipdhold
print supply
.endc
.end
