.subckt pd_inv a y VDD VSS wn=0.3u wp=0.6u
xmp y a VDD VDD sg13_lv_pmos w={wp} l=0.13u
xmn y a VSS VSS sg13_lv_nmos w={wn} l=0.13u
.ends pd_inv

.subckt pd_tgate a b on onb VDD VSS
xmn a on b VSS sg13_lv_nmos w=0.3u l=0.13u
xmp a onb b VDD sg13_lv_pmos w=0.6u l=0.13u
.ends pd_tgate

* transparent while c is high
.subckt pd_latch d q c cb VDD VSS
xpass d s c cb VDD VSS pd_tgate
xout s q VDD VSS pd_inv
xfbinv q back VDD VSS pd_inv wn=0.15u wp=0.3u
xfb back s cb c VDD VSS pd_tgate
.ends pd_latch

* rising edge of c
.subckt pd_dff d q c cb VDD VSS
xmaster d mb cb c VDD VSS pd_latch
xslave mb q c cb VDD VSS pd_latch
.ends pd_dff

.subckt pd_xor a b y VDD VSS
xinva a ab VDD VSS pd_inv
xinvb b bb VDD VSS pd_inv
xpa1 p1 a VDD VDD sg13_lv_pmos w=1.2u l=0.13u
xpa2 y bb p1 VDD sg13_lv_pmos w=1.2u l=0.13u
xpb1 p2 b VDD VDD sg13_lv_pmos w=1.2u l=0.13u
xpb2 y ab p2 VDD sg13_lv_pmos w=1.2u l=0.13u
xna1 y a n1 VSS sg13_lv_nmos w=0.6u l=0.13u
xna2 n1 b VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xnb1 y bb n2 VSS sg13_lv_nmos w=0.6u l=0.13u
xnb2 n2 ab VSS VSS sg13_lv_nmos w=0.6u l=0.13u
.ends pd_xor

.subckt pd_nand a b y VDD VSS
xpa y a VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xpb y b VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xna y a n1 VSS sg13_lv_nmos w=0.6u l=0.13u
xnb n1 b VSS VSS sg13_lv_nmos w=0.6u l=0.13u
.ends pd_nand

* one pump command, gated low by hold
.subckt pd_command a b holdb y VDD VSS
xxor a b x VDD VSS pd_xor
xgate x holdb yb VDD VSS pd_nand
xdrive yb y VDD VSS pd_inv wn=0.6u wp=1.2u
.ends pd_command

.subckt pd VDD VSS din ck ckb hold up1 up2 dn rclk rdata
xholdinv hold holdb VDD VSS pd_inv

* retiming chain
xff1 din q1 ck ckb VDD VSS pd_dff
xff2 q1 q2 ckb ck VDD VSS pd_dff
xff3 q2 q3 ck ckb VDD VSS pd_dff

* din delayed by the clock-to-q of ff1
* an inverter like the master's output, then a slave latch held transparent
xdlyinv din dinb VDD VSS pd_inv
xdlylatch dinb dind VDD VSS VDD VSS pd_latch

* equal loads on q1, q2, q3
xq1load q1 q1dummy VDD VSS pd_inv
xq3load q3 q3dummy VDD VSS pd_inv
xq3tg q3 q3tg ck ckb VDD VSS pd_tgate
xq3xor q3 q3xdummy VDD VSS pd_inv wn=0.9u wp=1.8u $ stands for the second command input on q1 and q2, else ff3 is 40 ps fast

* triwave commands
xup1 dind q1 holdb up1 VDD VSS pd_command
xdn q1 q2 holdb dn VDD VSS pd_command
xup2 q2 q3 holdb up2 VDD VSS pd_command

* outputs for the framer
xrdata1 q2 rdatab VDD VSS pd_inv
xrdata2 rdatab rdata VDD VSS pd_inv wn=1.2u wp=2.4u
xrclk1 ck rclkb VDD VSS pd_inv
xrclk2 rclkb rclk VDD VSS pd_inv wn=1.2u wp=2.4u

* ckb gets the same load as ck
xckbload1 ckb ckbdummy VDD VSS pd_inv
xckbload2 ckbdummy ckbdummy2 VDD VSS pd_inv wn=1.2u wp=2.4u
.ends pd
