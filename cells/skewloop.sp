* ckminus and ckplus are the first-stage load nodes of xck, ckbminus and ckbplus those of xckb
.subckt skewloop VDD VSS sense senseb hold ib ckminus ckplus ckbminus ckbplus trim

* bias
xbias ib ib VDD VDD sg13_lv_pmos w=4u l=2u $ diode for the 5 uA line from ref
xpn nbias ib VDD VDD sg13_lv_pmos w=4u l=2u
xnbias nbias nbias VSS VSS sg13_lv_nmos w=8u l=1u $ near weak inversion, so its wide copies saturate within 0.1 V
xpref trimref ib VDD VDD sg13_lv_pmos w=2.5u l=2u $ 3.1 uA, half a trim tail

* reset while both sense lines are low
* pd holds both low while the supply is invalid or the clocks are stopped. The slow pull-up
* ignores the few tens of ps in which both are low at a sense edge.
xidlepa idlemid sense VDD VDD sg13_lv_pmos w=0.15u l=2u $ weak, about 15 ns to set the reset
xidlepb idle senseb idlemid VDD sg13_lv_pmos w=0.15u l=2u
xidlena idle sense VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xidlenb idle senseb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xidlecap idle VSS cap_cmim w=3u l=3u $ 14 fF
xresetinvp resetb idle VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xresetinvn resetb idle VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xresetp reset resetb VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xresetn reset resetb VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* mode control
xholdp holdb hold VDD VDD sg13_lv_pmos w=1u l=0.13u
xholdn holdb hold VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* averages, three poles near 6 ns
* The filter is the same in both modes, so its ripple and its charge never shift the null
* at a mode change. Three poles keep the 155 MHz ripple at the integrator small. Each
* section has four times the impedance of the one before, since an equal ladder has a
* dominant pole five times slower than its sections.
xpole0p sense average VSS rppd w=0.5u l=39u $ 20 kOhm
xpole0n senseb averageb VSS rppd w=0.5u l=39u
xcpole0p average VSS cap_cmim w=14.6u l=14.6u $ 0.32 pF
xcpole0n averageb VSS cap_cmim w=14.6u l=14.6u
xpole1p average filter VSS rppd w=0.5u l=154u $ 80 kOhm
xpole1n averageb filterb VSS rppd w=0.5u l=154u
xcpole1p filter VSS cap_cmim w=7.3u l=7.3u $ 80 fF
xcpole1n filterb VSS cap_cmim w=7.3u l=7.3u
xpole2p filter input VSS rppd w=0.5u l=96u $ 50 kOhm into the input gate alone
xpole2n filterb inputb VSS rppd w=0.5u l=96u

* integrator, symmetric OTA
* Both pair loads are diodes and their copies meet at trim, so the output balances where trim
* equals mirror, and mirror sits where a trim pair is balanced. trim falls when the ck-to-ckb
* width is long.
xinp drainp input common VSS sg13_lv_nmos w=4u l=4u $ 16 um2, 0.7 mV of offset, its gate is the last pole's capacitor
xinn drainn inputb common VSS sg13_lv_nmos w=4u l=4u
xtail common nbias VSS VSS sg13_lv_nmos w=3.2u l=1u $ 2 uA, the same in both modes
xloadp drainp drainp VDD VDD sg13_lv_pmos w=1u l=2u $ 2 um2, so that ten copies leave the diode's pole near 80 Mrad/s
xloadn drainn drainn VDD VDD sg13_lv_pmos w=1u l=2u
xcopyp mirror drainp VDD VDD sg13_lv_pmos w=1u l=2u
xmirror mirror mirror mirrorsource VSS sg13_lv_nmos w=0.5u l=3u $ the current density of a balanced trim pair device
xmirrorres mirrorsource VSS VSS rppd w=0.5u l=192u $ 100 kOhm, 0.1 V as the trim tail's drain

* output, one tenth to trim and nine tenths to spill
* Only the output is switched between modes. While hold is low spill goes to trimref instead
* of trim, which cuts the loop gain tenfold and leaves the bias, the filter and the
* input-referred offset as they were. Near the null spill carries almost no current.
xcopya trim drainn VDD VDD sg13_lv_pmos w=1u l=2u
xoutputa trim mirror outputa VSS sg13_lv_nmos w=0.5u l=3u
xoutputresa outputa VSS VSS rppd w=0.5u l=192u
xcopyb spill drainn VDD VDD sg13_lv_pmos w=1u l=2u m=9 $ one draw for the nine, since only the tenth sets the slow-mode offset
xoutputb spill mirror outputb VSS sg13_lv_nmos w=0.5u l=3u m=9
xoutputresb outputb VSS VSS rppd w=0.5u l=21.3u $ 11 kOhm, the nine units' 100 kOhm
xspilltn spill hold trim VSS sg13_lv_nmos w=4u l=0.13u $ wide, since near 0.45 V at 1.08 V either half barely conducts and spill carries up to 9 uA
xspilltp spill holdb trim VDD sg13_lv_pmos w=8u l=0.13u
xspillsn spill holdb trimref VSS sg13_lv_nmos w=4u l=0.13u
xspillsp spill hold trimref VDD sg13_lv_pmos w=8u l=0.13u
xcint trim VSS cap_cmim w=25.8u l=25.8u $ 1 pF

* mid-range reset
xresettn trim reset trimref VSS sg13_lv_nmos w=1u l=0.13u
xresettp trim resetb trimref VDD sg13_lv_pmos w=2u l=0.13u
xresetmn mirror reset trimref VSS sg13_lv_nmos w=1u l=0.13u $ the OTA is off while the averages are low
xresetmp mirror resetb trimref VDD sg13_lv_pmos w=2u l=0.13u

* trim reference for the reset, one half of a trim pair at its balance point
xrefpair trimref trimref refsource VSS sg13_lv_nmos w=1u l=2u $ same as a trim pair device
xrefres refsource VSS VSS rppd w=0.5u l=62u $ 32 kOhm, 0.1 V of tail drain at balance

* threshold trim of both converters, in opposite directions
* Sinking from the load nodes never starves the second stage, and each pair steers a fixed
* tail, so the common-mode sink stays 3.1 uA on each node over the whole range. Each converter
* carries half of the width change, so neither pair runs out of drain headroom.
xtrimp ckminus trim tailck VSS sg13_lv_nmos w=1u l=2u $ strong inversion, about 0.5 ps/mV, since an 8u/1u pair gave 33 ps/mV and made the loop ring
xtrimn ckplus mirror tailck VSS sg13_lv_nmos w=1u l=2u
xtailck tailck nbias VSS VSS sg13_lv_nmos w=10u l=1u $ 6.25 uA, about -130 to +190 ps of width at ss
xtrimbp ckbminus mirror tailckb VSS sg13_lv_nmos w=1u l=2u
xtrimbn ckbplus trim tailckb VSS sg13_lv_nmos w=1u l=2u
xtailckb tailckb nbias VSS VSS sg13_lv_nmos w=10u l=1u
.ends skewloop
