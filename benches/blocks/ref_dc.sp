ref dc: trim taps at vctl, reference taps and bias currents
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vsupply=1.2 vbandgap=0.600

.include cells/ref.sp

vdd VDD 0 {vsupply}
vbgsrc bgsrc 0 {vbandgap}
rbg bgsrc vbg 1k

* code and hold inputs
vt0 c0 0 0
vt1 c1 0 0
vt2 c2 0 0
vt3 c3 0 0
vt4 c4 0 0
vhold h 0 {vsupply}
rt0 c0 trim0 1k
rt1 c1 trim1 1k
rt2 c2 trim2 1k
rt3 c3 trim3 1k
rt4 c4 trim4 1k
rh h hold 1k

x1 VDD 0 vbg trim4 trim3 trim2 trim1 trim0 hold vctl vsw vth ib_vco ib_cc1 ib_cc2 ib_los vpor biasx biasx ref

* loop filter
xrlf vctl lfmid 0 rppd w=2u l=55.4u
xc1 lfmid 0 cap_cmim w=141.4u l=141.4u
xc2 vctl 0 cap_cmim w=36.5u l=36.5u

* bias consumers
vmvco VDD svco 0
vmcc1 VDD scc1 0
vmcc2 VDD scc2 0
vmlos VDD slos 0
xpvco ib_vco ib_vco svco svco sg13_lv_pmos w=4u l=2u
xpcc1 ib_cc1 ib_cc1 scc1 scc1 sg13_lv_pmos w=4u l=2u
xpcc2 ib_cc2 ib_cc2 scc2 scc2 sg13_lv_pmos w=4u l=2u
xplos ib_los ib_los slos slos sg13_lv_pmos w=4u l=2u

* reference tap loads, the gates that use them
xgsw 0 vsw 0 0 sg13_lv_nmos w=4u l=1u
xgth 0 vth 0 0 sg13_lv_nmos w=4u l=1u
xgpor 0 vpor 0 0 sg13_lv_nmos w=4u l=1u

.control
op
setplot const
let vdd = op1.v(VDD)
let previous = 0
let rmin = 2
let rmax = 0
let code = 0
while code < 32
  alter vt0 dc = (code % 2)*vdd
  alter vt1 dc = (floor(code/2) % 2)*vdd
  alter vt2 dc = (floor(code/4) % 2)*vdd
  alter vt3 dc = (floor(code/8) % 2)*vdd
  alter vt4 dc = (floor(code/16) % 2)*vdd
  op
  let value = v(vctl)
  if code > 0
    let ratio = value/previous
    let const.rmin = ratio*(ratio lt rmin) + rmin*(ratio ge rmin)
    let const.rmax = ratio*(ratio gt rmax) + rmax*(ratio le rmax)
    echo "tap $&code $&value step $&ratio"
  else
    echo "tap $&code $&value"
  end
  let const.previous = value
  let const.code = code + 1
end
echo "step_min $&rmin step_max $&rmax"

alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 0
op
let pin = v(vbg)
let sw = v(vsw)
let th = v(vth)
let por = v(vpor)
let bias = v(x1.xbias.vbias)
let force = v(x1.xbias.x)
let dvco = vdd - v(ib_vco)
let dlos = vdd - v(ib_los)
let i1 = i(vmvco)
let i2 = i(vmcc1)
let i3 = i(vmcc2)
let i4 = i(vmlos)
echo "vbg_pin $&pin vsw $&sw vth $&th vpor $&por"
echo "vbias $&bias forced $&force"
echo "ib_vco $&i1 ib_cc1 $&i2 ib_cc2 $&i3 ib_los $&i4"
echo "pin_drop_vco $&dvco pin_drop_los $&dlos"

tran 1n 300n
meas tran idd avg i(vdd) from=100n to=300n
meas tran ibg avg i(vbgsrc) from=100n to=300n
.endc
.end
