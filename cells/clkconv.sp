.subckt clkconv VDD VSS inp inn ib out

* bias
xbias ib ib VDD VDD sg13_lv_pmos w=8u l=1u ng=2
xtail cs ib VDD VDD sg13_lv_pmos w=16u l=1u ng=4 $ 10 uA

* input pair
xin1 mirror1 inn cs cs sg13_lv_pmos w=12u l=0.5u ng=3 $ 6 um2 for 1.3 mV pair offset at one sigma
xin2 mirror2 inp cs cs sg13_lv_pmos w=12u l=0.5u ng=3

* mirrors, gain of two into the output node
xdn1 mirror1 mirror1 VSS VSS sg13_lv_nmos w=4u l=1u ng=2
xdn2 mirror2 mirror2 VSS VSS sg13_lv_nmos w=4u l=1u ng=2
xmn3 fold mirror1 VSS VSS sg13_lv_nmos w=8u l=1u ng=4
xmn4 swing mirror2 VSS VSS sg13_lv_nmos w=8u l=1u ng=4
xdp fold fold VDD VDD sg13_lv_pmos w=16u l=1u ng=4
xmp4 swing fold VDD VDD sg13_lv_pmos w=16u l=1u ng=4

* buffer
xn1 mid swing VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xp1 mid swing VDD VDD sg13_lv_pmos w=1u l=0.13u
xn2 out mid VSS VSS sg13_lv_nmos w=2u l=0.13u $ 0.1 ns edges into about 45 fF
xp2 out mid VDD VDD sg13_lv_pmos w=4u l=0.13u
.ends clkconv
