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

.subckt cp_nor a b y VDD VSS wn=0.6u wp=1.2u
xpa p1 a VDD VDD sg13_lv_pmos w={wp} l=0.13u
xpb y b p1 VDD sg13_lv_pmos w={wp} l=0.13u
xna y a VSS VSS sg13_lv_nmos w={wn} l=0.13u
xnb y b VSS VSS sg13_lv_nmos w={wn} l=0.13u
.ends cp_nor

* on is high while a runs and hold is low, off is its complement, and both are high while they cross
.subckt cp_steer a holdb on off VDD VSS
xgate a holdb nb VDD VSS cp_nand
xinv nb n VDD VSS cp_inv
* cross-coupled, fast rise and slow fall
xon nb off on VDD VSS cp_nand wn=0.3u wp=1.2u
xoff n on off VDD VSS cp_nand wn=0.3u wp=1.2u
.ends cp_steer

* as cp_steer, but both are low while they cross
.subckt cp_steer_bbm a holdb on off VDD VSS
xgate a holdb nb VDD VSS cp_nand
xinv nb n VDD VSS cp_inv
xon nb off on VDD VSS cp_nor
xoff n on off VDD VSS cp_nor
.ends cp_steer_bbm

* up source of icp switched at its source, whose node is held at idle through rest_b while run_b is high
.subckt cp_upsource run_b rest_b pbias pcas idle out VDD
xswitch s run_b VDD VDD sg13_lv_pmos w=2u l=0.13u $ about 10 mV at icp, next to the source's 0.2 V
xrest s rest_b idle VDD sg13_lv_pmos w=1u l=0.13u $ carries no dc current, only the node's charge
* 10 um2 for 0.7 mV sigma vt
xsource d pbias s VDD sg13_lv_pmos w=5u l=2u
xcascode out pcas d VDD sg13_lv_pmos w=4u l=0.5u $ 0.5 um keeps its gain
.ends cp_upsource

* dn sink of twice icp, steered at its drain into out or the dump
.subckt cp_sink bias on off out dump VSS
* 2% wider than its replica, which centres the switching charge of both branches over corners
xsink com bias VSS VSS sg13_lv_nmos w=5.1u l=4u
xon com on out VSS sg13_lv_nmos w=3.2u l=0.13u $ twice the earlier 1.6 um unit switch, for 2 icp
xoff com off dump VSS sg13_lv_nmos w=3.2u l=0.13u
.ends cp_sink

* level of an idle up source node, a diode copy of the source device at icp, so that it sits at pbias
.subckt cp_idle idle icp VDD VSS
xdiode idle idle VDD VDD sg13_lv_pmos w=5u l=2u $ same as a source device, so idle sits at pbias
xsink idle icp VSS VSS sg13_lv_nmos w=8u l=2u $ one icp, as xnmirror
xcap VDD idle VDD VDD sg13_lv_pmos w=10u l=10u $ 1.5 pF, the switch-off charges still lift it up to 0.1 V above pbias
.ends cp_idle

* y is the replica's feedback node and yfb its amplifier input, joined by the parent
.subckt cp VDD VSS up1 up2 dn hold icp vctl y yfb
* switch drivers
xholdinv hold holdb VDD VSS cp_inv
xup1steer up1 holdb up1on up1off VDD VSS cp_steer
xup2steer up2 holdb up2on up2off VDD VSS cp_steer
xdnsteer dn holdb dnon dnoff VDD VSS cp_steer_bbm

* pump reference from icp
xnicp icp icp VSS VSS sg13_lv_nmos w=8u l=2u $ 2 um long, stays saturated at ss with icp at 0.22 to 0.39 V
xnmirror pcas icp VSS VSS sg13_lv_nmos w=8u l=2u $ equal to the diode, one icp into the up reference
xpref VSS VDD pbias pcas VDD pbias VDD cp_upsource
xrcas pbias pcas VSS rppd w=1u l=38u $ 10 kOhm sets the cascode bias, keeps the reference out of triode at ss
* gate bypass
xpbiascap VDD pbias VDD VDD sg13_lv_pmos w=10u l=10u $ 100 um2 gate holds pbias through the kicks of the switches

* up branches, each source node held at its own idle level while off
xup1 up1off up1on pbias pcas up1idle vctl VDD cp_upsource
xup1idle up1idle icp VDD VSS cp_idle
xup2 up2off up2on pbias pcas up2idle vctl VDD cp_upsource
xup2idle up2idle icp VDD VSS cp_idle
* Each source device's channel charge appears on pbias as its switch closes, about 8 mV on 1.5 pF, and
* took 4% off the up current at tt. A copy switched in antiphase into VSS keeps that charge constant.
xup1twin up1on up1off pbias pcas up1idle VSS VDD cp_upsource
xup2twin up2on up2off pbias pcas up2idle VSS VDD cp_upsource

* dn replica: two up units into a dn device whose switch side is held at vctl
xrep1 VSS VDD pbias pcas VDD x VDD cp_upsource
xrep2 VSS VDD pbias pcas VDD x VDD cp_upsource
xncas x va y VSS sg13_lv_nmos w=20u l=1u $ wide for a small gate-source drop at low vctl
xnrepsw y VDD repdrain VSS sg13_lv_nmos w=3.2u l=0.13u $ copy of the dn switch into vctl, always on
* 20 um2 for 0.9 mV sigma vt
xnrep repdrain x VSS VSS sg13_lv_nmos w=5u l=4u
xxcap VSS x VSS VSS sg13_lv_nmos w=20u l=10u $ 200 um2 gate holds the dn bias while dn switches

* dn branch of twice icp, always on, steered at its drain
xdn x dnon dnoff vctl dump VSS cp_sink

* dump level icp times 20 kOhm, near the locked vctl at every corner because icp is itself vctl over the rppd of vco_core
xdumpsource VSS VDD pbias pcas VDD dumpgate VDD cp_upsource
xdumpdiode dumpgate dumpgate dumpref VSS sg13_lv_nmos w=4u l=1u $ lifts the follower gate one vgs above the rppd drop, so the dump sits near icp times 20 kOhm
xrdump dumpref VSS VSS rppd w=2u l=154u $ twice the V-to-I resistor of vco_core
xdumpfollow VDD dumpgate dump VSS sg13_lv_nmos w=10u l=1u $ 2.5 times the diode, equal density at 2.5 icp
xdumpbleed dump x VSS VSS sg13_lv_nmos w=1.25u l=4u $ icp/2 keeps the follower on while dn runs
* No capacitor on the dump, because the follower charges one while dn runs into vctl, and the level at the
* next dn edge then depends on the data.

* replica amplifier, y follows vctl
xptail tail pbias VDD VDD sg13_lv_pmos w=2.5u l=2u $ half an up source, about 5 uA
xpin1 o1 vctl tail VDD sg13_lv_pmos w=10u l=2u $ 20 um2 for a replica error of a few mV, pmos input works at vctl down to 0.2 V
xpin2 va yfb tail VDD sg13_lv_pmos w=10u l=2u
xnload1 o1 o1 VSS VSS sg13_lv_nmos w=2u l=4u $ long mirror for output resistance and gain
xnload2 va o1 VSS VSS sg13_lv_nmos w=2u l=4u
xccomp va VSS cap_cmim w=18u l=18u $ 0.5 pF dominant pole, 78 degrees at 11.6 MHz at tt
.ends cp
