.subckt clkconv VDD VSS inp inn ib out

* bias
xbias ib ib VDD VDD sg13_lv_pmos w=2u l=0.5u $ diode for the 5 uA line, every tail is a whole multiple

* input stage
* The loads are resistors, so the stage stays linear through the crossing and its zero
* crossing depends only on the pair and the resistor match, not on the bias current.
xtail common ib VDD VDD sg13_lv_pmos w=16u l=0.5u ng=8 $ 40 uA, eight times the bias
xin1 minus inp common common sg13_lv_pmos w=12u l=0.5u ng=4 $ 6 um2 for 1.3 mV pair offset
xin2 plus inn common common sg13_lv_pmos w=12u l=0.5u ng=4
xload1 minus VSS VSS rppd w=1u l=48u $ 12.5 kOhm, 0.25 V at the crossing keeps the pair saturated
xload2 plus VSS VSS rppd w=1u l=48u

* differential to single ended
xtail2 common2 ib VDD VDD sg13_lv_pmos w=8u l=0.5u ng=4 $ 20 uA
xin3 mirror minus common2 common2 sg13_lv_pmos w=4u l=0.5u $ 2 um2, offset divided by the first gain
xin4 sense plus common2 common2 sg13_lv_pmos w=4u l=0.5u
xmirror1 mirror mirror VSS VSS sg13_lv_nmos w=2u l=1u $ 2 um2, strong inversion within the 0.75 V of common2
xmirror2 sense mirror VSS VSS sg13_lv_nmos w=2u l=1u

* transimpedance stage
* The feedback resistor holds sense near the inverter's own threshold, so the 5T output
* does not slew and the edge time does not follow the bias current of either converter.
xtin swing sense VSS VSS sg13_lv_nmos w=1u l=0.26u $ 0.26 um for gain, the threshold current is this stage's idle draw
xtip swing sense VDD VDD sg13_lv_pmos w=2u l=0.26u
xfeedback swing sense VSS rppd w=1u l=115u $ 30 kOhm, the 20 uA swing of the 5T reaches the rails

* output
xbufn buffer swing VSS VSS sg13_lv_nmos w=1u l=0.13u
xbufp buffer swing VDD VDD sg13_lv_pmos w=2u l=0.13u
xdrn out buffer VSS VSS sg13_lv_nmos w=4u l=0.13u $ strong last stage, the 5 fF load difference between ck and ckb costs about 5 ps
xdrp out buffer VDD VDD sg13_lv_pmos w=8u l=0.13u
.ends clkconv
