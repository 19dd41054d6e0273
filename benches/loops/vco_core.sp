* the body of vco_core, repeated here so that both feedback inputs can be opened
vdd VDD 0 {vdd}
vctl vctl 0 0.3
vsw vsw 0 0.40
iref VDD biasref 5u
xref biasref biasref 0 0 sg13_lv_nmos w=4u l=2u ng=2
xsink ib biasref 0 0 sg13_lv_nmos w=4u l=2u ng=2
xpump icp icp 0 0 sg13_lv_nmos w=2u l=1u
xib ib ib VDD VDD sg13_lv_pmos w=8u l=1u ng=2
xs1 VDD 0 ringn ringp p1 n1 vp vbn vcl vco_stage
xs2 VDD 0 p1 n1 p2 n2 vp vbn vcl vco_stage
xs3 VDD 0 p2 n2 p3 n3 vp vbn vcl vco_stage
xs4 VDD 0 p3 n3 ringp ringn vp vbn vcl vco_stage side=5.85u
xvi csvi vp VDD VDD sg13_lv_pmos w=20u l=1u ng=5
xcross sense 0 csvi csvi sg13_lv_pmos w=2u l=0.13u
xrvi sense 0 0 rppd w=2u l=77u
xampvi VDD 0 opn_vi vctl vp ib vco_amp
xbnt bnt vp VDD VDD sg13_lv_pmos w=10u l=1u ng=2
xbnc vbn 0 bnt bnt sg13_lv_pmos w=2u l=0.13u
xbnd vbn vbn 0 0 sg13_lv_nmos w=2u l=0.5u
xcbn vbn 0 cap_cmim w=20u l=20u
xrt csrep vp VDD VDD sg13_lv_pmos w=20u l=1u ng=5
xrc replica 0 csrep csrep sg13_lv_pmos w=2u l=0.13u
xrd replica replica vcl 0 sg13_lv_nmos w=26u l=0.5u ng=4
xampsw VDD 0 opn_clamp vsw gcl ib vco_amp fingers=2
xdrv vcl gcl 0 0 sg13_lv_nmos w=8u l=0.5u ng=2
xccl vcl 0 cap_cmim w=30u l=30u
xcgcl gcl 0 cap_cmim w=15u l=15u
xicp icp vp VDD VDD sg13_lv_pmos w=8u l=1u ng=2

* The ring's operating point is the crossing state, where no output is clamped. Half the
* outputs are clamped while it runs, so four clamp-sized diodes at vsw stand in for them.
xheld1 vsw vsw vcl 0 sg13_lv_nmos w=26u l=0.5u ng=4
xheld2 vsw vsw vcl 0 sg13_lv_nmos w=26u l=0.5u ng=4
xheld3 vsw vsw vcl 0 sg13_lv_nmos w=26u l=0.5u ng=4
xheld4 vsw vsw vcl 0 sg13_lv_nmos w=26u l=0.5u ng=4

* loop openings: dc closed through the inductors, ac driven through the capacitors
lvi sense opn_vi 1
cvi opn_vi inj_vi 1
vinj_vi inj_vi 0 dc 0 ac 0
lsw replica opn_clamp 1
csw opn_clamp inj_clamp 1
vinj_clamp inj_clamp 0 dc 0 ac 0

