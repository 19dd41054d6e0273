pd and cp at a stiff vctl, charge of each pulse against the gaps before and after it
.lib cornerMOSlv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.temp 85
.param vdd=1.32
.include cells/pd.sp
.include cells/cp.sp

.param ui=6.430e-9
.param t0=30n
.param e=40p
.param vc=0.25

vdd vdd 0 {vdd}

* clean clocks at the bit rate, ck rises half a ui after each data edge
vck ckdrive 0 pulse(0 {vdd} {t0-3.5*ui} 80p 80p {ui/2-80p} {ui})
vckb ckbdrive 0 pulse({vdd} 0 {t0-3.5*ui} 80p 80p {ui/2-80p} {ui})
xck1 ckdrive ckn vdd 0 pd_inv wn=2u wp=4u
xck2 ckn ck vdd 0 pd_inv wn=2u wp=4u
xckb1 ckbdrive ckbn vdd 0 pd_inv wn=2u wp=4u
xckb2 ckbn ckb vdd 0 pd_inv wn=2u wp=4u

* gaps of 3,3,3,1,1,1,1,7,7,1,7,1,7,2,2,5,1,5,1,3,3,1 ui between transitions
vdin dindrive 0 pwl(0 0 {t0+0*ui-e} 0 {t0+0*ui+e} {vdd} {t0+3*ui-e} {vdd} {t0+3*ui+e} 0 {t0+6*ui-e}
+ 0 {t0+6*ui+e} {vdd} {t0+9*ui-e} {vdd} {t0+9*ui+e} 0 {t0+10*ui-e} 0 {t0+10*ui+e} {vdd} {t0+11*ui-e}
+ {vdd} {t0+11*ui+e} 0 {t0+12*ui-e} 0 {t0+12*ui+e} {vdd} {t0+13*ui-e} {vdd} {t0+13*ui+e} 0
+ {t0+20*ui-e} 0 {t0+20*ui+e} {vdd} {t0+27*ui-e} {vdd} {t0+27*ui+e} 0 {t0+28*ui-e} 0 {t0+28*ui+e}
+ {vdd} {t0+35*ui-e} {vdd} {t0+35*ui+e} 0 {t0+36*ui-e} 0 {t0+36*ui+e} {vdd} {t0+43*ui-e} {vdd}
+ {t0+43*ui+e} 0 {t0+45*ui-e} 0 {t0+45*ui+e} {vdd} {t0+47*ui-e} {vdd} {t0+47*ui+e} 0 {t0+52*ui-e} 0
+ {t0+52*ui+e} {vdd} {t0+53*ui-e} {vdd} {t0+53*ui+e} 0 {t0+58*ui-e} 0 {t0+58*ui+e} {vdd}
+ {t0+59*ui-e} {vdd} {t0+59*ui+e} 0 {t0+62*ui-e} 0 {t0+62*ui+e} {vdd} {t0+65*ui-e} {vdd}
+ {t0+65*ui+e} 0 {t0+66*ui-e} 0 {t0+66*ui+e} {vdd})
rdin dindrive din 500

* hold until the flip-flops have been clocked
vhold hold 0 pwl(0 {vdd} {t0-2n} {vdd} {t0-1.9n} 0)

xpd vdd 0 din ck ckb hold up1 up2 dn rclk rdata pd
crclk rclk 0 20f
crdata rdata 0 20f

* one pump for each command alone
iicpu1 vdd icpu1 11.9u
xcpu1 vdd 0 up1 0 0 hold icpu1 pumpu1 yu1 yu1 cp
vpumpu1 pumpu1 vctl 0
iicpu2 vdd icpu2 11.9u
xcpu2 vdd 0 0 up2 0 hold icpu2 pumpu2 yu2 yu2 cp
vpumpu2 pumpu2 vctl 0
iicpdn vdd icpdn 11.9u
xcpdn vdd 0 0 0 dn hold icpdn pumpdn ydn ydn cp
vpumpdn vctl pumpdn 0

* vctl held stiff
vset set 0 {vc}
rset set vctl 10

.options method=gear maxord=2 reltol=1e-4
.control
save i(vpumpu1) i(vpumpu2) i(vpumpdn)
tran 20p 473.67n 0 20p
let u = 6.430e-9
let t0 = 30e-9
compose edges values 0 3 6 9 10 11 12 13 20 27 28 35 36 43 45 47 52 53 58 59 62 65 66

* each command's window runs from a quarter ui before it to the same point of the next transition
echo charge of each pulse in fC, after the gap before it and ahead of the gap after it
let up1_least = 1e3
let up1_most = -1e3
let net_least = 1e3
let net_most = -1e3
let k = 1
while k < 22
  let a = t0+(edges[k]-0.25)*u
  let b = t0+(edges[k+1]-0.25)*u
  meas tran qu1 integ i(vpumpu1) from=$&a to=$&b
  let a = t0+(edges[k]+0.25)*u
  let b = t0+(edges[k+1]+0.25)*u
  meas tran qdn integ i(vpumpdn) from=$&a to=$&b
  let a = t0+(edges[k]+0.75)*u
  let b = t0+(edges[k+1]+0.75)*u
  meas tran qu2 integ i(vpumpu2) from=$&a to=$&b
  let before = edges[k]-edges[k-1]
  let after = edges[k+1]-edges[k]
  let up1 = qu1*1e15
  let up2 = qu2*1e15
  let dn = qdn*1e15
  let net = up1+up2-dn
  print before after up1 dn up2 net
  if up1 < up1_least
    let up1_least = up1
  end
  if up1 > up1_most
    let up1_most = up1
  end
  if net < net_least
    let net_least = net
  end
  if net > net_most
    let net_most = net
  end
  let k = k+1
end
let up1_spread = up1_most-up1_least
print up1_least up1_most up1_spread net_least net_most
rusage totcputime
.endc
.end
