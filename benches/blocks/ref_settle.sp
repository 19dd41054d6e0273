ref settle: selector forcing the loop filter from 0 V and after a code change
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vsupply=1.2 vbandgap=0.600
.option method=gear reltol=1e-4

.include cells/ref.sp

vdd VDD 0 {vsupply}
vbgsrc bgsrc 0 {vbandgap}
rbg bgsrc vbg 1k

* code 31 until 7 us, then code 0, then code 16 from 14 us
* hold rises at 0.2 us with the filter empty
vt0 c0 0 pwl(0 {vsupply} 7u {vsupply} 7.0001u 0)
vt1 c1 0 pwl(0 {vsupply} 7u {vsupply} 7.0001u 0)
vt2 c2 0 pwl(0 {vsupply} 7u {vsupply} 7.0001u 0)
vt3 c3 0 pwl(0 {vsupply} 7u {vsupply} 7.0001u 0)
vt4 c4 0 pwl(0 {vsupply} 7u {vsupply} 7.0001u 0 14u 0 14.0001u {vsupply})
vhold h 0 pwl(0 0 0.2u 0 0.2001u {vsupply})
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
.ic v(vctl)=0 v(lfmid)=0

* bias consumers
xpvco ib_vco ib_vco VDD VDD sg13_lv_pmos w=4u l=2u
xpcc1 ib_cc1 ib_cc1 VDD VDD sg13_lv_pmos w=4u l=2u
xpcc2 ib_cc2 ib_cc2 VDD VDD sg13_lv_pmos w=4u l=2u
xplos ib_los ib_los VDD VDD sg13_lv_pmos w=4u l=2u
xgsw 0 vsw 0 0 sg13_lv_nmos w=4u l=1u
xgth 0 vth 0 0 sg13_lv_nmos w=4u l=1u
xgpor 0 vpor 0 0 sg13_lv_nmos w=4u l=1u

.save v(vctl) v(lfmid) v(vsw) v(vbg) v(hold)
.control
tran 10n 21u

* forcing from empty, code 31
meas tran v31 find v(lfmid) at=6.99u
let target = 0.632*v31
meas tran t63 when v(lfmid)=$&target rise=1
let target = 0.9975*v31
meas tran t6 when v(lfmid)=$&target rise=1
let tau = t63 - 0.2u
let settle = t6 - 0.2u
meas tran vsw_min min v(vsw) from=0.2u to=7u
meas tran vsw_end find v(vsw) at=6.99u
echo "forcing tau $&tau settle_0.25% $&settle"

* code 31 to 0
meas tran v0 find v(lfmid) at=13.99u
let target = v0 + 0.0025*(v31 - v0)
meas tran tdown when v(lfmid)=$&target fall=1
let settle = tdown - 7u
echo "code 31 to 0 settle_0.25% $&settle"

* code 0 to 16
meas tran v16 find v(lfmid) at=20.99u
let target = v16 - 0.0025*(v16 - v0)
meas tran tup when v(lfmid)=$&target rise=1 td=14u
let settle = tup - 14u
echo "code 0 to 16 settle_0.25% $&settle"
.endc
.end
