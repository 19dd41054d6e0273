pd and cp into lf, net pump charge against data phase
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2
.include cells/pd.sp
.include cells/cp.sp
.include cells/lf.sp

.param ui=6.430e-9
.param phase=0
.param vc=0.3
.param holdon=0
.param e=50p

vddpd vddpd 0 {vdd}
vddcp vddcp 0 {vdd}
vddcps vddcps 0 {vdd}
vdd vdd 0 {vdd}

* clocks and data through 1 kOhm, 100 ps edges
* pattern 01011010 repeats, ck rises (0.5 + phase) ui after each data edge
vck ckdrive 0 pulse(0 {vdd} 0 100p 100p {ui/2-100p} {ui})
vckb ckbdrive 0 pulse({vdd} 0 0 100p 100p {ui/2-100p} {ui})
rck ckdrive ck 1k
rckb ckbdrive ckb 1k
vdin dindrive 0 pwl(0 0 {ui-e} 0 {ui+e} {vdd} {2*ui-e} {vdd} {2*ui+e} 0 {3*ui-e} 0 {3*ui+e} {vdd}
+ {5*ui-e} {vdd} {5*ui+e} 0 {6*ui-e} 0 {6*ui+e} {vdd} {7*ui-e} {vdd} {7*ui+e} 0 {8*ui} 0) r=0 td={(0.5-phase)*ui}
rdin dindrive din 1k
vhold holddrive 0 {holdon*vdd}
rhold holddrive hold 1k

xpd vddpd 0 din ck ckb hold up1 up2 dn rclk rdata pd
crclk rclk 0 50f
crdata rdata 0 50f

* vco_core stands in as icp = vctl/30k
bicp vdd icp i=v(vctl)/30k
xcp vddcp 0 up1 up2 dn hold icp pump cpy cpy cp
vpump vctl pump 0

* vctl held near vc
xlf vctl 0 lf
cbig vctl 0 10n
vset set 0 {vc}
rset set vctl 1k
.ic v(vctl)={vc} v(xlf.mid)={vc}

* second pump with one branch on at a time, for branch currents and dump charge
vstep1 step1 0 pulse(0 {vdd} 5n 100p 100p 20n 200n)
vstepd stepd 0 pulse(0 {vdd} 50n 100p 100p 20n 200n)
vstep2 step2 0 pulse(0 {vdd} 95n 100p 100p 20n 200n)
rstep1 step1 sup1 1k
rstep2 step2 sup2 1k
rstepd stepd sdn 1k
bicps vdd icps i=v(vctl)/30k
xcps vddcps 0 sup1 sup2 sdn 0 icps spump cpsy cpsy cp
vspump set spump 0

.control
save v(vctl) i(vpump) i(vspump) i(vddpd) i(vddcp)
let u = 6.430e-9
let t0 = 2*8*u
let t1 = 3*8*u
echo offset is the phase of zero net charge, in ui, positive when ck samples late

foreach v 0.2 0.3 0.4
  alterparam vc = $v

  alterparam phase = -0.05
  reset
  tran 100p 155n
  meas tran qlate integ i(vpump) from=$&t0 to=$&t1
  set qa = "$&qlate"

  * one branch at a time in the second pump, 20 ns each
  meas tran iu1 avg i(vspump) from=20n to=25n
  meas tran idn avg i(vspump) from=65n to=70n
  meas tran iu2 avg i(vspump) from=110n to=115n
  meas tran qu1 integ i(vspump) from=25.15n to=35n
  meas tran qdn integ i(vspump) from=70.15n to=80n
  meas tran qu2 integ i(vspump) from=115.15n to=125n
  let iup1 = -iu1
  let iup2 = -iu2
  let idown = idn
  let mismatch = (iup1 + iup2 - idown)/idown
  let dumpup1 = -qu1
  let dumpup2 = -qu2
  let dumpdown = qdn
  let dumpnet = dumpup1 + dumpup2 - dumpdown
  echo vctl $v
  print iup1 iup2 idown mismatch
  print dumpup1 dumpup2 dumpdown dumpnet

  alterparam phase = 0.05
  reset
  tran 100p 155n
  meas tran qearly integ i(vpump) from=$&t0 to=$&t1
  meas tran ipd avg i(vddpd) from=$&t0 to=$&t1
  meas tran icp avg i(vddcp) from=$&t0 to=$&t1

  * six data edges per pattern
  let qminus = -$qa/6
  let qplus = -qearly/6
  let slope = (qplus - qminus)/0.1
  let offset = -(qplus + qminus)/2/slope
  let pdsupply = -ipd
  let cpsupply = -icp
  print qminus qplus slope offset
  print pdsupply cpsupply
end

echo hold high at vctl 0.3
alterparam vc = 0.3
alterparam phase = 0
alterparam holdon = 1
reset
tran 100p 155n
meas tran ileak avg i(vpump) from=$&t0 to=$&t1
meas tran ipdhold avg i(vddpd) from=$&t0 to=$&t1
meas tran icphold avg i(vddcp) from=$&t0 to=$&t1
let leak = -ileak
let pdsupply = -ipdhold
let cpsupply = -icphold
print leak pdsupply cpsupply
rusage totcputime
.endc
.end
