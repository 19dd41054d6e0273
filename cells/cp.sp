.subckt cp_inv a y VDD VSS
xmp y a VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xmn y a VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends cp_inv

.subckt cp_nand a b y VDD VSS
xpa y a VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xpb y b VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xna y a n1 VSS sg13_lv_nmos w=0.6u l=0.13u
xnb n1 b VSS VSS sg13_lv_nmos w=0.6u l=0.13u
.ends cp_nand

* up source of icp, switched at its source
.subckt cp_upsource on_b pbias pcas out VDD
xswitch s on_b VDD VDD sg13_lv_pmos w=1u l=0.13u $ small, its channel charge delays up turn-on
* 10 um2 for 0.7 mV sigma vt
xsource d pbias s VDD sg13_lv_pmos w=5u l=2u
* short cascode keeps the charge on node d small, 0.5 um keeps its gain
xcascode out pcas d VDD sg13_lv_pmos w=4u l=0.5u
.ends cp_upsource

* y is the replica's feedback node and yfb its amplifier input, joined by the parent
.subckt cp VDD VSS up1 up2 dn hold icp vctl y yfb
* switch drivers
xholdinv hold holdb VDD VSS cp_inv
xup1gate up1 holdb up1sw_b VDD VSS cp_nand
xup2gate up2 holdb up2sw_b VDD VSS cp_nand
xdngate dn holdb dnsw_b VDD VSS cp_nand
xdninv dnsw_b dnsw VDD VSS cp_inv

* pump reference from icp
xnicp icp icp VSS VSS sg13_lv_nmos w=8u l=2u $ 2 um long, stays saturated at ss with icp at 0.22 to 0.39 V
xnmirror pcas icp VSS VSS sg13_lv_nmos w=8u l=2u $ equal to the diode, one icp into the up reference
xpref VSS pbias pcas pbias VDD cp_upsource
xrcas pbias pcas VSS rppd w=1u l=38u $ 10 kOhm sets the cascode bias, keeps the reference out of triode at ss
* gate bypass
xpbiascap VDD pbias VDD VDD sg13_lv_pmos w=10u l=10u $ 100 um2 gate holds pbias through switch kicks

* up branches
xup1 up1sw_b pbias pcas vctl VDD cp_upsource
xup2 up2sw_b pbias pcas vctl VDD cp_upsource

* dn replica: two up units into a dn device whose drain is held at vctl
xrep1 VSS pbias pcas x VDD cp_upsource
xrep2 VSS pbias pcas x VDD cp_upsource
xncas x va y VSS sg13_lv_nmos w=20u l=1u $ wide for a small gate-source drop at low vctl
* 20 um2 for 0.9 mV sigma vt
xnrep y x repsrc VSS sg13_lv_nmos w=5u l=4u
xnrepsw repsrc VDD VSS VSS sg13_lv_nmos w=2u l=0.2u $ copy of the dn switch, always on
xxcap VSS x VSS VSS sg13_lv_nmos w=20u l=10u $ 200 um2 gate holds the dn bias while dn switches

* dn branch of twice icp
xndn vctl x dnsrc VSS sg13_lv_nmos w=5u l=4u
xndnsw dnsrc dnsw VSS VSS sg13_lv_nmos w=2u l=0.2u $ switch at the source, sized with the 25 fF to balance the up charge
* 25 fF brings the dn switching charge up to that of two up events
xdnsrccap dnsrc VSS cap_cmim w=4.1u l=4.1u

* replica amplifier, y follows vctl
xptail tail pbias VDD VDD sg13_lv_pmos w=2.5u l=2u $ half an up source, about 5 uA
xpin1 o1 vctl tail VDD sg13_lv_pmos w=10u l=2u $ 20 um2 for a replica error of a few mV, pmos input works at vctl down to 0.2 V
xpin2 va yfb tail VDD sg13_lv_pmos w=10u l=2u
xnload1 o1 o1 VSS VSS sg13_lv_nmos w=2u l=4u $ long mirror for output resistance and gain
xnload2 va o1 VSS VSS sg13_lv_nmos w=2u l=4u
xccomp va VSS cap_cmim w=18u l=18u $ 0.5 pF dominant pole, 78 degrees at 11.6 MHz at tt
.ends cp
