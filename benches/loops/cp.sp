* the replica path of cp, repeated here so that the amplifier's feedback input can be opened
vdd VDD 0 {vdd}
vctl vctl 0 0.3
iicp VDD icp 10u
xnicp icp icp 0 0 sg13_lv_nmos w=8u l=2u
xnmirror pcas icp 0 0 sg13_lv_nmos w=8u l=2u
xpref 0 pbias pcas pbias VDD cp_upsource
xrcas pbias pcas 0 rppd w=1u l=38u
xpbiascap VDD pbias VDD VDD sg13_lv_pmos w=10u l=10u
xrep1 0 pbias pcas x VDD cp_upsource
xrep2 0 pbias pcas x VDD cp_upsource
xncas x va y 0 sg13_lv_nmos w=20u l=1u
xnrep y x repsrc 0 sg13_lv_nmos w=5u l=4u
xnrepsw repsrc VDD 0 0 sg13_lv_nmos w=2u l=0.2u
xxcap 0 x 0 0 sg13_lv_nmos w=20u l=10u
xndn vctl x dnsrc 0 sg13_lv_nmos w=5u l=4u
xndnsw dnsrc 0 0 0 sg13_lv_nmos w=2u l=0.2u
xptail tail pbias VDD VDD sg13_lv_pmos w=2.5u l=2u
xpin1 o1 vctl tail VDD sg13_lv_pmos w=10u l=2u
xpin2 va opn_rep tail VDD sg13_lv_pmos w=10u l=2u
xnload1 o1 o1 0 0 sg13_lv_nmos w=2u l=4u
xnload2 va o1 0 0 sg13_lv_nmos w=2u l=4u
xccomp va 0 cap_cmim w=18u l=18u

* loop opening: dc closed through the inductor, ac driven through the capacitor
lrep y opn_rep 1
crep opn_rep inj_rep 1
vinj_rep inj_rep 0 dc 0 ac 0
