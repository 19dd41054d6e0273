.subckt ref_inv in out VDD VSS
xmp out in VDD VDD sg13_lv_pmos w=1u l=0.13u
xmn out in VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends ref_inv

* taps lie at 0.24 to 0.40 V, where a pmos would never conduct, so the mux is nmos only
.subckt ref_pass a b en VSS
xmn a en b VSS sg13_lv_nmos w=4u l=0.13u ; six in series stay near 1 kOhm each at ss
.ends ref_pass

* rppd length for a resistance r at width w (260 ohm/sq, 35 ohm um at each end)
.func ref_rppd_length(r, w) {(r - 70e-6/w)*(w + 12n)/260}

.subckt ref_trim VDD VSS vbg trim4 trim3 trim2 trim1 trim0 hold vctl

* trim tap fractions of vbg, code 0 lowest
.param rtrim=30k
.param f0=0.40602 f1=0.41246 f2=0.41901 f3=0.42566
.param f4=0.43242 f5=0.43928 f6=0.44625 f7=0.45334
.param f8=0.46053 f9=0.46784 f10=0.47527 f11=0.48281
.param f12=0.49047 f13=0.49826 f14=0.50616 f15=0.51420
.param f16=0.52236 f17=0.53065 f18=0.53907 f19=0.54763
.param f20=0.55632 f21=0.56515 f22=0.57412 f23=0.58323
.param f24=0.59249 f25=0.60189 f26=0.61145 f27=0.62115
.param f28=0.63101 f29=0.64102 f30=0.65120 f31=0.66153

* trim string
* segments are 8 um wide so that the end resistance, whose temperature coefficient is
* -950 ppm/K, stays under 5% of each segment and the tap ratios hold over temperature
xrbottom t0 VSS VSS rppd w=1u l={ref_rppd_length(f0*rtrim, 1u)}
xrs0 t1 t0 VSS rppd w=8u l={ref_rppd_length((f1-f0)*rtrim, 8u)}
xrs1 t2 t1 VSS rppd w=8u l={ref_rppd_length((f2-f1)*rtrim, 8u)}
xrs2 t3 t2 VSS rppd w=8u l={ref_rppd_length((f3-f2)*rtrim, 8u)}
xrs3 t4 t3 VSS rppd w=8u l={ref_rppd_length((f4-f3)*rtrim, 8u)}
xrs4 t5 t4 VSS rppd w=8u l={ref_rppd_length((f5-f4)*rtrim, 8u)}
xrs5 t6 t5 VSS rppd w=8u l={ref_rppd_length((f6-f5)*rtrim, 8u)}
xrs6 t7 t6 VSS rppd w=8u l={ref_rppd_length((f7-f6)*rtrim, 8u)}
xrs7 t8 t7 VSS rppd w=8u l={ref_rppd_length((f8-f7)*rtrim, 8u)}
xrs8 t9 t8 VSS rppd w=8u l={ref_rppd_length((f9-f8)*rtrim, 8u)}
xrs9 t10 t9 VSS rppd w=8u l={ref_rppd_length((f10-f9)*rtrim, 8u)}
xrs10 t11 t10 VSS rppd w=8u l={ref_rppd_length((f11-f10)*rtrim, 8u)}
xrs11 t12 t11 VSS rppd w=8u l={ref_rppd_length((f12-f11)*rtrim, 8u)}
xrs12 t13 t12 VSS rppd w=8u l={ref_rppd_length((f13-f12)*rtrim, 8u)}
xrs13 t14 t13 VSS rppd w=8u l={ref_rppd_length((f14-f13)*rtrim, 8u)}
xrs14 t15 t14 VSS rppd w=8u l={ref_rppd_length((f15-f14)*rtrim, 8u)}
xrs15 t16 t15 VSS rppd w=8u l={ref_rppd_length((f16-f15)*rtrim, 8u)}
xrs16 t17 t16 VSS rppd w=8u l={ref_rppd_length((f17-f16)*rtrim, 8u)}
xrs17 t18 t17 VSS rppd w=8u l={ref_rppd_length((f18-f17)*rtrim, 8u)}
xrs18 t19 t18 VSS rppd w=8u l={ref_rppd_length((f19-f18)*rtrim, 8u)}
xrs19 t20 t19 VSS rppd w=8u l={ref_rppd_length((f20-f19)*rtrim, 8u)}
xrs20 t21 t20 VSS rppd w=8u l={ref_rppd_length((f21-f20)*rtrim, 8u)}
xrs21 t22 t21 VSS rppd w=8u l={ref_rppd_length((f22-f21)*rtrim, 8u)}
xrs22 t23 t22 VSS rppd w=8u l={ref_rppd_length((f23-f22)*rtrim, 8u)}
xrs23 t24 t23 VSS rppd w=8u l={ref_rppd_length((f24-f23)*rtrim, 8u)}
xrs24 t25 t24 VSS rppd w=8u l={ref_rppd_length((f25-f24)*rtrim, 8u)}
xrs25 t26 t25 VSS rppd w=8u l={ref_rppd_length((f26-f25)*rtrim, 8u)}
xrs26 t27 t26 VSS rppd w=8u l={ref_rppd_length((f27-f26)*rtrim, 8u)}
xrs27 t28 t27 VSS rppd w=8u l={ref_rppd_length((f28-f27)*rtrim, 8u)}
xrs28 t29 t28 VSS rppd w=8u l={ref_rppd_length((f29-f28)*rtrim, 8u)}
xrs29 t30 t29 VSS rppd w=8u l={ref_rppd_length((f30-f29)*rtrim, 8u)}
xrs30 t31 t30 VSS rppd w=8u l={ref_rppd_length((f31-f30)*rtrim, 8u)}
xrtop vbg t31 VSS rppd w=1u l={ref_rppd_length((1-f31)*rtrim, 1u)}

* code and hold complements
xi0 trim0 trimb0 VDD VSS ref_inv
xi1 trim1 trimb1 VDD VSS ref_inv
xi2 trim2 trimb2 VDD VSS ref_inv
xi3 trim3 trimb3 VDD VSS ref_inv
xi4 trim4 trimb4 VDD VSS ref_inv
xih hold holdb VDD VSS ref_inv

* tap mux
* level 1, trim0
xg1_0 t0 m1_0 trimb0 VSS ref_pass
xg1_1 t1 m1_0 trim0 VSS ref_pass
xg1_2 t2 m1_1 trimb0 VSS ref_pass
xg1_3 t3 m1_1 trim0 VSS ref_pass
xg1_4 t4 m1_2 trimb0 VSS ref_pass
xg1_5 t5 m1_2 trim0 VSS ref_pass
xg1_6 t6 m1_3 trimb0 VSS ref_pass
xg1_7 t7 m1_3 trim0 VSS ref_pass
xg1_8 t8 m1_4 trimb0 VSS ref_pass
xg1_9 t9 m1_4 trim0 VSS ref_pass
xg1_10 t10 m1_5 trimb0 VSS ref_pass
xg1_11 t11 m1_5 trim0 VSS ref_pass
xg1_12 t12 m1_6 trimb0 VSS ref_pass
xg1_13 t13 m1_6 trim0 VSS ref_pass
xg1_14 t14 m1_7 trimb0 VSS ref_pass
xg1_15 t15 m1_7 trim0 VSS ref_pass
xg1_16 t16 m1_8 trimb0 VSS ref_pass
xg1_17 t17 m1_8 trim0 VSS ref_pass
xg1_18 t18 m1_9 trimb0 VSS ref_pass
xg1_19 t19 m1_9 trim0 VSS ref_pass
xg1_20 t20 m1_10 trimb0 VSS ref_pass
xg1_21 t21 m1_10 trim0 VSS ref_pass
xg1_22 t22 m1_11 trimb0 VSS ref_pass
xg1_23 t23 m1_11 trim0 VSS ref_pass
xg1_24 t24 m1_12 trimb0 VSS ref_pass
xg1_25 t25 m1_12 trim0 VSS ref_pass
xg1_26 t26 m1_13 trimb0 VSS ref_pass
xg1_27 t27 m1_13 trim0 VSS ref_pass
xg1_28 t28 m1_14 trimb0 VSS ref_pass
xg1_29 t29 m1_14 trim0 VSS ref_pass
xg1_30 t30 m1_15 trimb0 VSS ref_pass
xg1_31 t31 m1_15 trim0 VSS ref_pass
* level 2, trim1
xg2_0 m1_0 m2_0 trimb1 VSS ref_pass
xg2_1 m1_1 m2_0 trim1 VSS ref_pass
xg2_2 m1_2 m2_1 trimb1 VSS ref_pass
xg2_3 m1_3 m2_1 trim1 VSS ref_pass
xg2_4 m1_4 m2_2 trimb1 VSS ref_pass
xg2_5 m1_5 m2_2 trim1 VSS ref_pass
xg2_6 m1_6 m2_3 trimb1 VSS ref_pass
xg2_7 m1_7 m2_3 trim1 VSS ref_pass
xg2_8 m1_8 m2_4 trimb1 VSS ref_pass
xg2_9 m1_9 m2_4 trim1 VSS ref_pass
xg2_10 m1_10 m2_5 trimb1 VSS ref_pass
xg2_11 m1_11 m2_5 trim1 VSS ref_pass
xg2_12 m1_12 m2_6 trimb1 VSS ref_pass
xg2_13 m1_13 m2_6 trim1 VSS ref_pass
xg2_14 m1_14 m2_7 trimb1 VSS ref_pass
xg2_15 m1_15 m2_7 trim1 VSS ref_pass
* level 3, trim2
xg3_0 m2_0 m3_0 trimb2 VSS ref_pass
xg3_1 m2_1 m3_0 trim2 VSS ref_pass
xg3_2 m2_2 m3_1 trimb2 VSS ref_pass
xg3_3 m2_3 m3_1 trim2 VSS ref_pass
xg3_4 m2_4 m3_2 trimb2 VSS ref_pass
xg3_5 m2_5 m3_2 trim2 VSS ref_pass
xg3_6 m2_6 m3_3 trimb2 VSS ref_pass
xg3_7 m2_7 m3_3 trim2 VSS ref_pass
* level 4, trim3
xg4_0 m3_0 m4_0 trimb3 VSS ref_pass
xg4_1 m3_1 m4_0 trim3 VSS ref_pass
xg4_2 m3_2 m4_1 trimb3 VSS ref_pass
xg4_3 m3_3 m4_1 trim3 VSS ref_pass
* level 5, trim4
xg5_0 m4_0 tap trimb4 VSS ref_pass
xg5_1 m4_1 tap trim4 VSS ref_pass

* selector
xsn tap hold vctl VSS sg13_lv_nmos w=8u l=0.13u ; forcing time constant 0.62 us at ss
xsp tap holdb vctl VDD sg13_lv_pmos w=1u l=0.13u

.ends ref_trim

.subckt ref_bias VDD VSS vbg vsw vth vpor ib_vco ib_cc1 ib_cc2 ib_los x xfb

* reference string fractions of vbg
.param rrefs=60k fsw=0.7000 fth=0.5145 fbias=0.4375 fpor=0.3940
.param rbias=50k

* reference string
xrr4 vbg vsw VSS rppd w=1u l={ref_rppd_length((1-fsw)*rrefs, 1u)}
xrr3 vsw vth VSS rppd w=1u l={ref_rppd_length((fsw-fth)*rrefs, 1u)}
xrr2 vth vbias VSS rppd w=1u l={ref_rppd_length((fth-fbias)*rrefs, 1u)}
xrr1 vbias vpor VSS rppd w=1u l={ref_rppd_length((fbias-fpor)*rrefs, 1u)}
xrr0 vpor VSS VSS rppd w=1u l={ref_rppd_length(fpor*rrefs, 1u)}
xcsw vsw VSS cap_cmim w=36.5u l=36.5u ; 2 pF against replica kickback
xcth vth VSS cap_cmim w=25.8u l=25.8u
xcbias vbias VSS cap_cmim w=25.8u l=25.8u
xcpor vpor VSS cap_cmim w=25.8u l=25.8u

* bias op-amp
xrtail VDD tail VSS rppd w=0.5u l={ref_rppd_length(150k, 0.5u)} ; about 3 uA, no start-up state
xma ampd vbias tail VDD sg13_lv_pmos w=8u l=2u
xmb ampo xfb tail VDD sg13_lv_pmos w=8u l=2u
xmna ampd ampd VSS VSS sg13_lv_nmos w=2u l=4u
xmnb ampo ampd VSS VSS sg13_lv_nmos w=2u l=4u
xcc ampo VSS cap_cmim w=25.8u l=25.8u ; 1 pF dominant pole

* bias current vbias/rbias
xm0 pd ampo x VSS sg13_lv_nmos w=20u l=1u ; weak inversion keeps ampo low enough for xmb
xrb x VSS VSS rppd w=1u l={ref_rppd_length(rbias, 1u)}
xmp0 pd pd VDD VDD sg13_lv_pmos w=8u l=4u
xmp1 nd pd VDD VDD sg13_lv_pmos w=8u l=4u
xmn1 nd nd VSS VSS sg13_lv_nmos w=4u l=8u ; strong inversion, long nmos in weak inversion loses 3%/100 mV of drain

* bias outputs
xmvco ib_vco nd VSS VSS sg13_lv_nmos w=4u l=8u
xmcc1 ib_cc1 nd VSS VSS sg13_lv_nmos w=4u l=8u
xmcc2 ib_cc2 nd VSS VSS sg13_lv_nmos w=4u l=8u
xmlos ib_los nd VSS VSS sg13_lv_nmos w=4u l=8u

.ends ref_bias

* biasx is the bias loop's feedback node and biasfb its op-amp input, joined by the parent
.subckt ref VDD VSS vbg trim4 trim3 trim2 trim1 trim0 hold vctl vsw vth ib_vco ib_cc1 ib_cc2 ib_los vpor biasx biasfb
xtrim VDD VSS vbg trim4 trim3 trim2 trim1 trim0 hold vctl ref_trim
xbias VDD VSS vbg vsw vth vpor ib_vco ib_cc1 ib_cc2 ib_los biasx biasfb ref_bias
.ends ref
