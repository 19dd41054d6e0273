.subckt los_inv in out VDD VSS wp=1u wn=0.5u l=0.13u
xmp out in VDD VDD sg13_lv_pmos w={wp} l={l}
xmn out in VSS VSS sg13_lv_nmos w={wn} l={l}
.ends los_inv

* out = a xor b, as not(a b + an bn)
.subckt los_xor a an b bn out VDD VSS
xp1 mid a VDD VDD sg13_lv_pmos w=1u l=0.13u
xp2 mid b VDD VDD sg13_lv_pmos w=1u l=0.13u
xp3 out an mid VDD sg13_lv_pmos w=1u l=0.13u
xp4 out bn mid VDD sg13_lv_pmos w=1u l=0.13u
xn1 out a s1 VSS sg13_lv_nmos w=0.5u l=0.13u
xn2 s1 b VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xn3 out an s2 VSS sg13_lv_nmos w=0.5u l=0.13u
xn4 s2 bn VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends los_xor

.subckt los_nand2 a b out VDD VSS
xp1 out a VDD VDD sg13_lv_pmos w=1u l=0.13u
xp2 out b VDD VDD sg13_lv_pmos w=1u l=0.13u
xn1 out a mid VSS sg13_lv_nmos w=1u l=0.13u
xn2 mid b VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends los_nand2

.subckt los_nor3 a b c out VDD VSS
xp1 m1 a VDD VDD sg13_lv_pmos w=3u l=0.13u
xp2 m2 b m1 VDD sg13_lv_pmos w=3u l=0.13u
xp3 out c m2 VDD sg13_lv_pmos w=3u l=0.13u
xn1 out a VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xn2 out b VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xn3 out c VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends los_nor3

* inverting schmitt trigger for the slow timer ramp
.subckt los_schmitt in out VDD VSS
xp1 pm in VDD VDD sg13_lv_pmos w=1u l=0.5u
xp2 out in pm VDD sg13_lv_pmos w=1u l=0.5u
xp3 VSS out pm VDD sg13_lv_pmos w=0.5u l=0.13u
xn1 nm in VSS VSS sg13_lv_nmos w=0.5u l=0.5u
xn2 out in nm VSS sg13_lv_nmos w=0.5u l=0.5u
xn3 VDD out nm VSS sg13_lv_nmos w=0.5u l=0.13u
.ends los_schmitt

.subckt los VDD VSS din los_force vth ib hold los vpor

* bias
xpib ib ib VDD VDD sg13_lv_pmos w=8u l=4u ; pin 0.54 to 0.62 V below VDD
xpchg clos ib VDD VDD sg13_lv_pmos w=4u l=4u ; half of ib, with vth sets 20 bits
xpcmp ctail ib VDD VDD sg13_lv_pmos w=4u l=4u ; half of ib for the comparator tail, long for matching
xpdet dtail ib VDD VDD sg13_lv_pmos w=4u l=4u ; half of ib for the supply detector tail
xpt1 pt ib VDD VDD sg13_lv_pmos w=0.5u l=4u ; narrow for the small timer current
xpt2 por ib pt VDD sg13_lv_pmos w=0.5u l=4u ; stacked pair for about ib/32

* transition pulse
xb1 din dinb VDD VSS los_inv
xb2 dinb data VDD VSS los_inv
xd1 data d1 VDD VSS los_inv wp=0.3u wn=0.15u l=0.9u ; four stages for 1.5 ns
xd2 d1 d2 VDD VSS los_inv wp=0.3u wn=0.15u l=0.9u
xd3 d2 d3 VDD VSS los_inv wp=0.3u wn=0.15u l=0.9u
xd4 d3 delayed VDD VSS los_inv wp=0.3u wn=0.15u l=0.9u
xd5 delayed delayedb VDD VSS los_inv
xx data dinb delayed delayedb edge VDD VSS los_xor
xe1 edge edgeb VDD VSS los_inv
xe2 edgeb pulse VDD VSS los_inv wp=1.5u wn=0.75u

* integrator
xcl clos VSS cap_cmim w=25.8u l=25.8u ; 1 pF
xnd clos pulse VSS VSS sg13_lv_nmos w=4u l=0.13u ; empties a full clos within the pulse

* comparator, hysteresis by widening the vth side while los is high
xca cd clos ctail VDD sg13_lv_pmos w=4u l=1u ; pmos input, clos and vth sit near 0.3 V
xcb co vth ctail VDD sg13_lv_pmos w=4u l=1u
xch ch vth ctail VDD sg13_lv_pmos w=0.8u l=1u ; 20% wider, about 10 mV
xcs co losb ch VDD sg13_lv_pmos w=0.5u l=0.13u
xna cd cd VSS VSS sg13_lv_nmos w=1u l=1u
xnb co cd VSS VSS sg13_lv_nmos w=1u l=1u
xnc losb co VSS VSS sg13_lv_nmos w=1u l=0.5u
xpc losb ib VDD VDD sg13_lv_pmos w=4u l=4u ; drawn only while los is high
xo1 losb los VDD VSS los_inv wp=2u wn=1u

* supply detector
xrd1 VDD vdiv VSS rppd w=0.5u l=604.7u ; 400 kOhm total, valid above about 0.97 V
xrd2 vdiv VSS VSS rppd w=0.5u l=182.5u ; lower leg of the supply divider, ratio with xrd1 sets the valid level
xcd vdiv VSS cap_cmim w=25.8u l=25.8u ; 1 pF filters supply ripple out of the detector
xda dd vdiv dtail VDD sg13_lv_pmos w=4u l=1u ; pmos input, vdiv and vpor sit near 0.23 V
xdb dco vpor dtail VDD sg13_lv_pmos w=4u l=1u
xdh dh vpor dtail VDD sg13_lv_pmos w=0.3u l=1u ; 8% wider, about 25 mV of VDD
xds dco validb dh VDD sg13_lv_pmos w=0.5u l=0.13u
xdna dd dd VSS VSS sg13_lv_nmos w=1u l=1u
xdnb dco dd VSS VSS sg13_lv_nmos w=1u l=1u
xns dlow dco VSS VSS sg13_lv_nmos w=1u l=0.5u
xps dlow ib VDD VDD sg13_lv_pmos w=1u l=4u
xv1 dlow supply VDD VSS los_inv

* bias check, low while ib carries less than the pull-down takes
xpbk bias ib VDD VDD sg13_lv_pmos w=4u l=4u ; copy of ib against the 1 uA pull-down, high once the bias runs
xnbk bias VDD VSS VSS sg13_lv_nmos w=0.15u l=20u ; about 1 uA, 40% of the mirror
xva supply bias validb VDD VSS los_nand2

* power-on timer
xcp por VSS cap_cmim w=44.7u l=44.7u ; 3 pF, at least 6 us at 0.96 V in the fast corner
xnr por validb VSS VSS sg13_lv_nmos w=1u l=0.5u ; empties the timer while the supply is not valid
xst por starting VDD VSS los_schmitt

* hold
xh los_force los starting holdn VDD VSS los_nor3
xh2 holdn hold VDD VSS los_inv wp=4u wn=2u

.ends los
