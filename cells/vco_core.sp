* delay cell
.subckt vco_stage VDD VSS inp inn outp outn vp vbn vcl cs side=5.5u $ 45 fF, the drawn ring adds about 25 fF of wiring to every node
xtail cs vp VDD VDD sg13_lv_pmos w=40u l=1u ng=10 $ twice the v-to-i device, 60 uA
xpair1 outn inp cs cs sg13_lv_pmos w=8u l=0.13u ng=2 $ steers fully within 0.2 V, small gate load on the previous stage
xpair2 outp inn cs cs sg13_lv_pmos w=8u l=0.13u ng=2
xsink1 outn vbn VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2 $ half the tail, so both edges slew at I/2C
xsink2 outp vbn VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2
xclamp1 outn outn vcl VSS sg13_lv_nmos w=26u l=0.5u ng=4 $ weak inversion for a sharp knee, wide enough to leave vcl above VSS at ss cold
xclamp2 outp outp vcl VSS sg13_lv_nmos w=26u l=0.5u ng=4
xload1 outn VSS cap_cmim w=side l=side
xload2 outp VSS cap_cmim w=side l=side
.ends vco_stage

* symmetrical ota, inn inverting
.subckt vco_amp VDD VSS inp inn out vbp fingers=4
xtail cs vbp VDD VDD sg13_lv_pmos w={4u*fingers} l=1u ng=fingers
xin1 mirror1 inn cs cs sg13_lv_pmos w=20u l=0.5u ng=4 $ low threshold, inputs sit at 0.2 to 0.4 V
xin2 mirror2 inp cs cs sg13_lv_pmos w=20u l=0.5u ng=4
xdn1 mirror1 mirror1 VSS VSS sg13_lv_nmos w=4u l=1u
xdn2 mirror2 mirror2 VSS VSS sg13_lv_nmos w=4u l=1u
xmn3 fold mirror1 VSS VSS sg13_lv_nmos w=4u l=1u
xmn4 out mirror2 VSS VSS sg13_lv_nmos w=4u l=1u
xdp fold fold VDD VDD sg13_lv_pmos w=8u l=1u ng=2
xmp4 out fold VDD VDD sg13_lv_pmos w=8u l=1u ng=2
.ends vco_amp

* sense and replica are the loops' feedback nodes, vifb and clampfb their op-amp inputs,
* joined by the parent so that a bench can open either loop
.subckt vco_core VDD VSS vctl vsw ib ringp ringn icp sense vifb replica clampfb

* bias
xib ib ib VDD VDD sg13_lv_pmos w=8u l=1u ng=2

* ring
xs1 VDD VSS ringn ringp p1 n1 vp vbn vcl cs1 vco_stage
xs2 VDD VSS p1 n1 p2 n2 vp vbn vcl cs2 vco_stage
xs3 VDD VSS p2 n2 p3 n3 vp vbn vcl cs3 vco_stage
xs4 VDD VSS p3 n3 ringp ringn vp vbn vcl cs4 vco_stage side=4.2u $ smaller mim, the converter gates and the wiring make up the rest

* v-to-i through a crossing replica
* The sense device stands for one pair device with its gate at VSS, so the copies of xvi
* work at about the drain voltage that the op-amp regulates.
xvi csvi vp VDD VDD sg13_lv_pmos w=20u l=1u ng=5 $ half a stage tail
xcross sense VSS csvi csvi sg13_lv_pmos w=2u l=0.13u
xrvi sense VSS VSS rppd w=2u l=77u $ 10 kOhm, 30 uA at vctl = 0.3 V, so that 155.52 MHz sits near mid-trim with vsw at 0.40 V
xampvi VDD VSS vifb vctl vp ib vco_amp

* sink bias
xbnt bnt vp VDD VDD sg13_lv_pmos w=10u l=1u ng=2 $ a quarter tail
xbnc vbn VSS bnt bnt sg13_lv_pmos w=2u l=0.13u
xbnd vbn vbn VSS VSS sg13_lv_nmos w=2u l=0.5u $ half a sink
xcbn vbn VSS cap_cmim w=20u l=20u

* clamp replica
* The replica clamp carries exactly the current of a clamped ring output, so the op-amp
* sets vcl to put the clamped level at vsw. A smaller replica current raises the level by
* a multiple of kT/q and gives the ring a negative temperature coefficient.
xrt csrep vp VDD VDD sg13_lv_pmos w=20u l=1u ng=5 $ half a tail, the clamp current
xrc replica VSS csrep csrep sg13_lv_pmos w=2u l=0.13u
xrd replica replica vcl VSS sg13_lv_nmos w=26u l=0.5u ng=4 $ same as a ring clamp
xampsw VDD VSS clampfb vsw gcl ib vco_amp fingers=2
xdrv vcl gcl VSS VSS sg13_lv_nmos w=16u l=0.5u ng=4 $ sinks 150 uA in triode with vcl at 45 mV at ss cold, leaving the op-amp output off its rail
xccl vcl VSS cap_cmim w=30u l=30u $ 1.35 pF holds vcl while the clamps hand over
xcgcl gcl vcl cap_cmim w=36.5u l=36.5u $ 2 pF puts the running loop's crossover under 6 MHz at ff; across xdrv it keeps the vcl pole at gm/C of xdrv, since a running ring leaves vcl high impedance

* pump reference
xicp icp vp VDD VDD sg13_lv_pmos w=8u l=1u ng=2 $ 0.4 of the sense current

.ends vco_core
