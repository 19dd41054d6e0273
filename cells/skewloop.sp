* ckminus and ckplus are the first-stage load nodes of xck, ckbminus and ckbplus those of xckb
.subckt skewloop VDD VSS sense senseb hold ib ckminus ckplus ckbminus ckbplus trim

* bias
xbias ib ib VDD VDD sg13_lv_pmos w=4u l=2u $ diode for the 5 uA line from ref
xpn nbias ib VDD VDD sg13_lv_pmos w=4u l=2u
xnbias nbias nbias VSS VSS sg13_lv_nmos w=8u l=1u $ near weak inversion, so its wide copies saturate within 0.1 V

* reset while both sense lines are high
* pd holds both lines high while the supply is invalid or the clocks are stopped. The reset
* ends about 50 ns after they start to toggle, once the ring's own start-up has passed, and
* the slow pull-down ignores the few tens of ps in which both are high at a sense edge.
xbusyna busymid sense VSS VSS sg13_lv_nmos w=0.15u l=24u $ weak, so that both lines at VDD/2 leave the reset off
xbusynb busy senseb busymid VSS sg13_lv_nmos w=0.15u l=24u
xbusysource busysource ib VDD VDD sg13_lv_pmos w=0.8u l=2u $ 1 uA from ref, so that the release delay holds over corners
xbusypa busy sense busysource VDD sg13_lv_pmos w=0.3u l=0.13u
xbusypb busy senseb busysource VDD sg13_lv_pmos w=0.3u l=0.13u
xbusycap busy VSS cap_cmim w=6u l=6u $ 55 fF, the release delay with the 1 uA
xresetinvp reset busy VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xresetinvn reset busy VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xresetp resetb reset VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xresetn resetb reset VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* mode control
xholdp holdb hold VDD VDD sg13_lv_pmos w=1u l=0.13u
xholdn holdb hold VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* averages
* One filter serves both modes, so that its ripple and its charge do not move the null at a
* mode change. Each section has four times the impedance of the one before, and the last
* one's capacitor is the input gate.
xpole0p sense average VSS rppd w=0.5u l=9.6u $ 5 kOhm, 4 ns with its capacitor
xpole0n senseb averageb VSS rppd w=0.5u l=9.6u
xcpole0p average VSS cap_cmim w=23u l=23u $ 0.8 pF
xcpole0n averageb VSS cap_cmim w=23u l=23u
xpole1p average filter VSS rppd w=0.5u l=39u $ 20 kOhm, 4 ns with its capacitor
xpole1n averageb filterb VSS rppd w=0.5u l=39u
xcpole1p filter VSS cap_cmim w=11.5u l=11.5u $ 0.2 pF
xcpole1n filterb VSS cap_cmim w=11.5u l=11.5u
xpole2p filter input VSS rppd w=0.5u l=77u $ 40 kOhm, about 3 ns into the input gate
xpole2n filterb inputb VSS rppd w=0.5u l=77u

* integrator
* A symmetric OTA whose output current alone is split between the modes, so that its bias
* and its input offset stay as they are when hold changes. trim falls when the width is long.
xinp drainp input common VSS sg13_lv_nmos w=4u l=4u $ 16 um2 for about 0.7 mV of offset
xinn drainn inputb common VSS sg13_lv_nmos w=4u l=4u
xtail common nbias VSS VSS sg13_lv_nmos w=6.4u l=1u $ 4 uA, so that the six-copy diode nodes stay near 10 ns
xloadp drainp drainp VDD VDD sg13_lv_pmos w=1u l=2u
xloadn drainn drainn VDD VDD sg13_lv_pmos w=1u l=2u
xcopyp mirror drainp VDD VDD sg13_lv_pmos w=1u l=2u
xmirror mirror mirror mirrorsource VSS sg13_lv_nmos w=0.5u l=3u
xmirrorres mirrorsource VSS VSS rppd w=0.5u l=29u $ 15 kOhm, 30 mV that swamps the copies' threshold mismatch

* output, one fifth to trim and four fifths to spill
* While hold is low spill goes to trimref, which sits near trim at the null, so the loop gain
* falls fivefold and spill carries almost no current at the change.
xcopya trim drainn VDD VDD sg13_lv_pmos w=1u l=2u
xoutputa trim mirror outputa VSS sg13_lv_nmos w=0.5u l=3u
xoutputresa outputa VSS VSS rppd w=0.5u l=29u
xcopyb spill drainn VDD VDD sg13_lv_pmos w=1u l=2u m=4
xoutputb spill mirror outputb VSS sg13_lv_nmos w=0.5u l=3u m=4
xoutputresb outputb VSS VSS rppd w=0.5u l=7.2u $ 3.75 kOhm, the four units' 15 kOhm
xspilltn spill hold trim VSS sg13_lv_nmos w=4u l=0.13u $ wide, since near 0.75 V at 1.08 V the NMOS half barely conducts
xspilltp spill holdb trim VDD sg13_lv_pmos w=8u l=0.13u
xspillsn spill holdb trimref VSS sg13_lv_nmos w=4u l=0.13u
xspillsp spill hold trimref VDD sg13_lv_pmos w=8u l=0.13u
xcint trim VSS cap_cmim w=40.8u l=40.8u $ 2.5 pF, which keeps the fast mode at 45 degrees or more with the ss gain

* reset
* The inputs are shorted as well, so that the OTA puts no current into trimref while the
* ring starts and trim is released where trimref sits.
xshortn input reset inputb VSS sg13_lv_nmos w=2u l=0.13u
xshortp input resetb inputb VDD sg13_lv_pmos w=4u l=0.13u
xresettn trim reset trimref VSS sg13_lv_nmos w=1u l=0.13u
xresettp trim resetb trimref VDD sg13_lv_pmos w=2u l=0.13u

* references
* pairref is a trim pair device at its balance point, with its tail drain near 0.12 V.
* trimref is the same device with 38 mV more, which is about where trim settles at tt, ss
* and ff, so the reset starts the loop near its null.
xppair pairref ib VDD VDD sg13_lv_pmos w=5.6u l=2u $ 7 uA, half a trim tail
xpairref pairref pairref pairsource VSS sg13_lv_nmos w=1u l=3u $ same as a trim pair device
xpairres pairsource VSS VSS rppd w=0.5u l=33u $ 17 kOhm
xpref trimref ib VDD VDD sg13_lv_pmos w=5.6u l=2u
xrefpair trimref trimref refsource VSS sg13_lv_nmos w=1u l=3u
xrefres refsource VSS VSS rppd w=0.5u l=43u $ 22.4 kOhm

* threshold trim of both converters, in opposite directions
* The four 7 uA sources return the pairs' common-mode sink, so each load node sits at its
* own level with the pair balanced and keeps about 0.16 V with the whole tail on it.
xtrimp ckminus trim tailck VSS sg13_lv_nmos w=1u l=3u $ long, about 0.5 mV of first-stage offset a mV of trim, which sets the loop gain
xtrimn ckplus pairref tailck VSS sg13_lv_nmos w=1u l=3u
xtailck tailck nbias VSS VSS sg13_lv_nmos w=22.4u l=1u $ 14 uA, beyond 220 ps of width each side of the null at ss and ff
xtrimbp ckbminus pairref tailckb VSS sg13_lv_nmos w=1u l=3u
xtrimbn ckbplus trim tailckb VSS sg13_lv_nmos w=1u l=3u
xtailckb tailckb nbias VSS VSS sg13_lv_nmos w=22.4u l=1u
xreturnm ckminus ib VDD VDD sg13_lv_pmos w=5.6u l=2u $ 7 uA, half the tail
xreturnp ckplus ib VDD VDD sg13_lv_pmos w=5.6u l=2u
xreturnbm ckbminus ib VDD VDD sg13_lv_pmos w=5.6u l=2u
xreturnbp ckbplus ib VDD VDD sg13_lv_pmos w=5.6u l=2u
.ends skewloop
