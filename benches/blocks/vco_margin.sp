vco_core tail headroom at the crossing state, slow corner
.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.temp 0
.param supply=1.08 control=0.4 swing=0.35
.include cells/vco_core.sp

* the ring's operating point is the crossing state, every gate at the balance voltage
vdd VDD 0 {supply}
vctl vctl 0 {control}
vsw vsw 0 {swing}
iref VDD biasref 5u
xref biasref biasref 0 0 sg13_lv_nmos w=4u l=2u ng=2
xsink ib biasref 0 0 sg13_lv_nmos w=4u l=2u ng=2
xpump icp icp 0 0 sg13_lv_nmos w=2u l=1u
xcore VDD 0 vctl vsw ib ringp ringn icp vco_core

.control
op
let vsd = v(VDD) - v(xcore.xs1.cs)
let vdsat = abs(@n.xcore.xs1.xtail.nsg13_lv_pmos[vdss])
let margin = vsd - vdsat
let replica = v(VDD) - v(xcore.csvi)
echo "crossing $&v(ringp) V, tail vsd $&vsd V, vdsat $&vdsat V, margin $&margin V, replica tail vsd $&replica V"
let clamp = v(xcore.vcl)
echo "clamp source $&clamp V"
print @n.xcore.xs1.xtail.nsg13_lv_pmos[ids] @n.xcore.xvi.nsg13_lv_pmos[ids] v(xcore.vp) v(xcore.vbn) v(xcore.replica) v(xcore.gcl)
.endc
.end
