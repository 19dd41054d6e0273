.subckt cp_inv a y VDD VSS
xmp y a VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xmn y a VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends cp_inv

.subckt cp_nand a b y VDD VSS wn=0.6u wp=0.6u
xpa y a VDD VDD sg13_lv_pmos w={wp} l=0.13u
xpb y b VDD VDD sg13_lv_pmos w={wp} l=0.13u
xna y a n1 VSS sg13_lv_nmos w={wn} l=0.13u
xnb n1 b VSS VSS sg13_lv_nmos w={wn} l=0.13u
.ends cp_nand

* on steers into out, off into the dump; both are high while they cross
.subckt cp_steer a holdb on off VDD VSS
xgate a holdb nb VDD VSS cp_nand
xinv nb n VDD VSS cp_inv
* cross-coupled, fast rise and slow fall, so that a switch opens only once the other is on
xon nb off on VDD VSS cp_nand wn=0.3u wp=1.2u
xoff n on off VDD VSS cp_nand wn=0.3u wp=1.2u
.ends cp_steer

* one unit steered from com into out or the dump, nmos on both sides
.subckt cp_pair com on off out dump VSS
xon com on out VSS sg13_lv_nmos w=1.6u l=0.13u $ 1 um saturates under icp at ss with vctl at 0.4 V; each further um adds -0.006 UI of offset at ff
xoff com off dump VSS sg13_lv_nmos w=1.6u l=0.13u
.ends cp_pair

* up source of icp, always on
.subckt cp_upsource pbias pcas out VDD
* 10 um2 for 0.7 mV sigma vt
xsource d pbias VDD VDD sg13_lv_pmos w=5u l=2u
xcascode out pcas d VDD sg13_lv_pmos w=4u l=0.5u $ 0.5 um keeps its gain
.ends cp_upsource

* y is the replica's feedback node and yfb its amplifier input, dump and dumpfb the same for the follower
.subckt cp VDD VSS up1 up2 dn hold icp vctl y yfb dump dumpfb
* switch drivers
xholdinv hold holdb VDD VSS cp_inv
xup1steer up1 holdb up1on up1off VDD VSS cp_steer
xup2steer up2 holdb up2on up2off VDD VSS cp_steer
xdnsteer1 dn holdb dnon1 dnoff1 VDD VSS cp_steer
xdnsteer2 dn holdb dnon2 dnoff2 VDD VSS cp_steer

* pump reference from icp
xnicp icp icp VSS VSS sg13_lv_nmos w=8u l=2u $ 2 um long, stays saturated at ss with icp at 0.22 to 0.39 V
xnmirror pcas icp VSS VSS sg13_lv_nmos w=8u l=2u $ equal to the diode, one icp into the up reference
xpref pbias pcas pbias VDD cp_upsource
xrcas pbias pcas VSS rppd w=1u l=38u $ 10 kOhm sets the cascode bias, keeps the reference out of triode at ss
* gate bypass
xpbiascap VDD pbias VDD VDD sg13_lv_pmos w=10u l=10u $ 100 um2 gate holds pbias through the kicks of the cascodes

* up branches
xup1 pbias pcas up1com VDD cp_upsource
xup1pair up1com up1on up1off vctl dump VSS cp_pair
xup2 pbias pcas up2com VDD cp_upsource
xup2pair up2com up2on up2off vctl dump VSS cp_pair

* dn replica: two up units into a dn device whose switch side is held at vctl
xrep1 pbias pcas x VDD cp_upsource
xrep2 pbias pcas x VDD cp_upsource
xncas x va y VSS sg13_lv_nmos w=20u l=1u $ wide for a small gate-source drop at low vctl
xnrepsw1 y VDD repdrain VSS sg13_lv_nmos w=1.6u l=0.13u $ copies of the two dn switches, always on
xnrepsw2 y VDD repdrain VSS sg13_lv_nmos w=1.6u l=0.13u
* 20 um2 for 0.9 mV sigma vt
xnrep repdrain x VSS VSS sg13_lv_nmos w=5u l=4u
xxcap VSS x VSS VSS sg13_lv_nmos w=20u l=10u $ 200 um2 gate holds the dn bias while dn switches

* dn branch of twice icp, two unit pairs
xndn dncom x VSS VSS sg13_lv_nmos w=5u l=4u
xdnpair1 dncom dnon1 dnoff1 vctl dump VSS cp_pair
xdnpair2 dncom dnon2 dnoff2 vctl dump VSS cp_pair

* dump follower on a bias of its own, so that it holds the dump before icp has started
xfref fbias fbias VDD VDD sg13_lv_pmos w=2u l=2u
xrfbias fbias VSS VSS rppd w=0.5u l=400u $ 200 kOhm, 2 to 5 uA over corners
xftail ftail fbias VDD VDD sg13_lv_pmos w=8u l=2u $ four times the reference, the dn sink loads the dump with 10 to 50 uS
xfin1 f1 vctl ftail VDD sg13_lv_pmos w=8u l=1u $ pmos input works at vctl down to 0.2 V
xfin2 dump dumpfb ftail VDD sg13_lv_pmos w=8u l=1u
xfload1 f1 f1 VSS VSS sg13_lv_nmos w=2u l=2u
xfload2 dump f1 VSS VSS sg13_lv_nmos w=2u l=2u
* 3 pF holds the dump's own triwave to about 20 mV and sets the follower's dominant pole
xdumpcap dump VSS cap_cmim w=44u l=44u

* replica amplifier, y follows vctl
xptail tail pbias VDD VDD sg13_lv_pmos w=2.5u l=2u $ half an up source, about 5 uA
xpin1 o1 vctl tail VDD sg13_lv_pmos w=10u l=2u $ 20 um2 for a replica error of a few mV, pmos input works at vctl down to 0.2 V
xpin2 va yfb tail VDD sg13_lv_pmos w=10u l=2u
xnload1 o1 o1 VSS VSS sg13_lv_nmos w=2u l=4u $ long mirror for output resistance and gain
xnload2 va o1 VSS VSS sg13_lv_nmos w=2u l=4u
xccomp va VSS cap_cmim w=18u l=18u $ 0.5 pF dominant pole, 78 degrees at 11.6 MHz at tt
.ends cp
