pd and cp at a stiff vctl, pump charge per transition in dense and isolated data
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
.param vc=0.267

vdd vdd 0 {vdd}

* clean clocks at the bit rate, ck rises half a ui after each data edge
vck ckdrive 0 pulse(0 {vdd} {t0-3.5*ui} 80p 80p {ui/2-80p} {ui})
vckb ckbdrive 0 pulse({vdd} 0 {t0-3.5*ui} 80p 80p {ui/2-80p} {ui})
xck1 ckdrive ckn vdd 0 pd_inv wn=2u wp=4u
xck2 ckn ck vdd 0 pd_inv wn=2u wp=4u
xckb1 ckbdrive ckbn vdd 0 pd_inv wn=2u wp=4u
xckb2 ckbn ckb vdd 0 pd_inv wn=2u wp=4u

* 16 dense transitions, then one every 8 ui from t0 + 32 ui
vdin dindrive 0 pwl(0 0 {t0+0*ui-e} 0 {t0+0*ui+e} {vdd} {t0+1*ui-e} {vdd} {t0+1*ui+e} 0 {t0+2*ui-e}
+ 0 {t0+2*ui+e} {vdd} {t0+3*ui-e} {vdd} {t0+3*ui+e} 0 {t0+4*ui-e} 0 {t0+4*ui+e} {vdd} {t0+5*ui-e}
+ {vdd} {t0+5*ui+e} 0 {t0+6*ui-e} 0 {t0+6*ui+e} {vdd} {t0+7*ui-e} {vdd} {t0+7*ui+e} 0 {t0+8*ui-e} 0
+ {t0+8*ui+e} {vdd} {t0+9*ui-e} {vdd} {t0+9*ui+e} 0 {t0+10*ui-e} 0 {t0+10*ui+e} {vdd} {t0+11*ui-e}
+ {vdd} {t0+11*ui+e} 0 {t0+12*ui-e} 0 {t0+12*ui+e} {vdd} {t0+13*ui-e} {vdd} {t0+13*ui+e} 0
+ {t0+14*ui-e} 0 {t0+14*ui+e} {vdd} {t0+15*ui-e} {vdd} {t0+15*ui+e} 0 {t0+32*ui-e} 0 {t0+32*ui+e}
+ {vdd} {t0+40*ui-e} {vdd} {t0+40*ui+e} 0 {t0+48*ui-e} 0 {t0+48*ui+e} {vdd} {t0+56*ui-e} {vdd}
+ {t0+56*ui+e} 0 {t0+64*ui-e} 0 {t0+64*ui+e} {vdd} {t0+72*ui-e} {vdd} {t0+72*ui+e} 0 {t0+80*ui-e} 0
+ {t0+80*ui+e} {vdd} {t0+88*ui-e} {vdd} {t0+88*ui+e} 0 {t0+96*ui-e} 0 {t0+96*ui+e} {vdd}
+ {t0+104*ui-e} {vdd} {t0+104*ui+e} 0 {t0+112*ui-e} 0 {t0+112*ui+e} {vdd} {t0+120*ui-e} {vdd}
+ {t0+120*ui+e} 0)
rdin dindrive din 500

* hold until the flip-flops have been clocked
vhold hold 0 pwl(0 {vdd} {t0-2n} {vdd} {t0-1.9n} 0)

xpd vdd 0 din ck ckb hold up1 up2 dn rclk rdata pd
crclk rclk 0 20f
crdata rdata 0 20f

* whole pump, and one pump for each command alone
iicp vdd icp 11.9u
xcp vdd 0 up1 up2 dn hold icp pump y y cp
vpump pump vctl 0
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
save i(vpump) i(vpumpu1) i(vpumpu2) i(vpumpdn) v(up1) v(up2) v(dn)
tran 20p 905n 0 20p
let u = 6.430e-9
let t0 = 30e-9

* dense, periodic from the eighth transition
let a = t0+8*u
let b = t0+16*u
meas tran qd integ i(vpump) from=$&a to=$&b
meas tran qdu1 integ i(vpumpu1) from=$&a to=$&b
meas tran qdu2 integ i(vpumpu2) from=$&a to=$&b
meas tran qddn integ i(vpumpdn) from=$&a to=$&b

* isolated, eleven transitions with 8 ui each for their tails
let a = t0+39.9*u
let b = t0+127.9*u
meas tran qi integ i(vpump) from=$&a to=$&b
meas tran qiu1 integ i(vpumpu1) from=$&a to=$&b
meas tran qiu2 integ i(vpumpu2) from=$&a to=$&b
meas tran qidn integ i(vpumpdn) from=$&a to=$&b

* charge after the point where a dense pattern starts the next pulse
let a = t0+81*u
let b = t0+87.9*u
meas tran tailu1 integ i(vpumpu1) from=$&a to=$&b
let a = t0+81.5*u
meas tran taildn integ i(vpumpdn) from=$&a to=$&b
let a = t0+82*u
let b = t0+88.9*u
meas tran tailu2 integ i(vpumpu2) from=$&a to=$&b

echo charge per transition in fC, positive for up
let dense = qd/8*1e15
let isolated = qi/11*1e15
let pattern = dense-isolated
let pattern_ui = pattern/(11.9e-6*u*1e15)
print dense isolated pattern pattern_ui
let up1_dense = qdu1/8*1e15
let up1_isolated = qiu1/11*1e15
let up2_dense = qdu2/8*1e15
let up2_isolated = qiu2/11*1e15
let dn_dense = qddn/8*1e15
let dn_isolated = qidn/11*1e15
print up1_dense up1_isolated up2_dense up2_isolated dn_dense dn_isolated
let up1_tail = tailu1*1e15
let up2_tail = tailu2*1e15
let dn_tail = taildn*1e15
print up1_tail up2_tail dn_tail
rusage totcputime
.endc
.end
