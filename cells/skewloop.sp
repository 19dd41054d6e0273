* ckminus and ckplus are the first-stage load nodes of xck, ckbminus and ckbplus those of xckb
.subckt skewloop VDD VSS sense senseb hold validb ib ckminus ckplus ckbminus ckbplus trim

* bias
xbias ib ib VDD VDD sg13_lv_pmos w=4u l=2u $ diode for the 5 uA line from ref
xpn nbias ib VDD VDD sg13_lv_pmos w=4u l=2u
xnbias nbias nbias VSS VSS sg13_lv_nmos w=8u l=1u $ near weak inversion, so its wide copies saturate within 0.1 V
xpref trimref ib VDD VDD sg13_lv_pmos w=5u l=2u $ 6.25 uA, half the trim tail

* mode and reset controls
xholdp holdb hold VDD VDD sg13_lv_pmos w=1u l=0.13u
xholdn holdb hold VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xvalidp valid validb VDD VDD sg13_lv_pmos w=1u l=0.13u
xvalidn valid validb VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* averages, 200 ns
* The integrator sees the two averages, never the rail-to-rail sense lines, else it would
* null where its sourced and sunk currents balance rather than at equal widths.
xslowp sense average VSS rppd w=0.5u l=787u $ 400 kOhm
xslown senseb averageb VSS rppd w=0.5u l=787u
xcavgp average VSS cap_cmim w=18.3u l=18.3u $ 0.5 pF
xcavgn averageb VSS cap_cmim w=18.3u l=18.3u

* fast average while hold is high, 6 ns
* The switches sit on the sense lines, which are at a rail, because at VDD/2 and 1.08 V
* neither half of a gate would conduct well. Their charge on release is common mode.
xswpn sense hold fastp VSS sg13_lv_nmos w=2u l=0.13u
xswpp sense holdb fastp VDD sg13_lv_pmos w=4u l=0.13u
xswnn senseb hold fastn VSS sg13_lv_nmos w=2u l=0.13u
xswnp senseb holdb fastn VDD sg13_lv_pmos w=4u l=0.13u
xfastp fastp average VSS rppd w=0.5u l=23.4u $ 12 kOhm
xfastn fastn averageb VSS rppd w=0.5u l=23.4u

* integrator
* The nmos pair works at VDD/2 down to 1.08 V because long devices have a low threshold.
* trim falls when the ck-to-ckb width is long.
xinp mirror averageb common VSS sg13_lv_nmos w=16u l=10u $ 160 um2 for 0.3 mV of offset each
xinn trim average common VSS sg13_lv_nmos w=16u l=10u
xloadp mirror mirror VDD VDD sg13_lv_pmos w=8u l=4u $ 32 um2, strong inversion, its offset divided by about 3
xloadn trim mirror VDD VDD sg13_lv_pmos w=8u l=4u
xtailslow common nbias VSS VSS sg13_lv_nmos w=1u l=8u $ about 80 nA, slow mode crossover near 250 kHz
xtailfast fastsource nbias VSS VSS sg13_lv_nmos w=4.3u l=1u $ 2.7 uA more while hold is high, 8 uA left the fast loop in a limit cycle at ss
xtailsw common hold fastsource VSS sg13_lv_nmos w=4u l=0.13u
xcint trim VSS cap_cmim w=25.8u l=25.8u $ 1 pF

* mid-range reset while the supply is invalid
xresetn trim validb trimref VSS sg13_lv_nmos w=1u l=0.13u
xresetp trim valid trimref VDD sg13_lv_pmos w=2u l=0.13u

* trim reference, one half of a trim pair at its balance point
xrefpair trimref trimref refsource VSS sg13_lv_nmos w=8u l=1u $ same as a trim pair device
xrefres refsource VSS VSS rppd w=1u l=62u $ 16 kOhm, 0.1 V of tail drain at balance

* threshold trim of xck
* Sinking from the load nodes never starves the second stage, and the pair steers a fixed
* tail, so the common-mode sink stays 6.25 uA on each node over the whole range.
xtrimp ckminus trim tailck VSS sg13_lv_nmos w=8u l=1u $ weak inversion, full steering within about 0.1 V
xtrimn ckplus trimref tailck VSS sg13_lv_nmos w=8u l=1u
xtailck tailck nbias VSS VSS sg13_lv_nmos w=20u l=1u $ 12.5 uA, about 240 ps each way at ss

* the same structure on xckb, balanced, so that both converters carry equal loads
xbalp ckbminus trimref tailckb VSS sg13_lv_nmos w=8u l=1u
xbaln ckbplus trimref tailckb VSS sg13_lv_nmos w=8u l=1u
xtailckb tailckb nbias VSS VSS sg13_lv_nmos w=20u l=1u

.ends skewloop
