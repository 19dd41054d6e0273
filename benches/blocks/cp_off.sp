cp branch currents into vctl with every command low, against vctl
.lib cornerMOSlv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.temp 85
.param vdd=1.32
.include cells/cp.sp

vdd vdd 0 {vdd}
vhold hold 0 0
vholdb holdb 0 {vdd}
vcmd cmd 0 0
iicp vdd icp 11.9u
xcp vdd 0 cmd cmd cmd hold icp vctl y y cp
vset vctl 0 0.267

* copies of one up branch and of the dn branch on the cell's own bias and idle nodes, each into vctl through its own meter
xupsteer cmd holdb upon upoff vdd 0 cp_steer
xup upoff upon xcp.pbias xcp.pcas xcp.up1idle upout vdd cp_upsource
vupout upout vctl 0
xdnsteer cmd holdb dnon dnoff vdd 0 cp_steer_bbm
xdn xcp.x dnon dnoff dnout dumpcopy 0 cp_sink
* the copy dumps into a copy of the dump level, so that it does not load the cell's follower
edump dumpcopy 0 xcp.dump 0 1
vdnout vctl dnout 0

.options reltol=1e-4
.control
dc vset 0.2 0.4 0.01
let up_off_na = i(vupout)*1e9
let dn_off_na = i(vdnout)*1e9
let pump_off_na = i(vset)*1e9
let dump = v(xcp.dump)
print up_off_na dn_off_na pump_off_na dump
.endc
.end
