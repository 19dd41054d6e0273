* the bias op-amp of ref_bias, repeated here so that its feedback input can be opened
vdd VDD 0 {vdd}
vbias vbias 0 0.25
xrtail VDD tail 0 rppd w=0.5u l={ref_rppd_length(150k, 0.5u)}
xma ampd vbias tail VDD sg13_lv_pmos w=8u l=2u
xmb ampo opn_bias tail VDD sg13_lv_pmos w=8u l=2u
xmna ampd ampd 0 0 sg13_lv_nmos w=2u l=4u
xmnb ampo ampd 0 0 sg13_lv_nmos w=2u l=4u
xcc ampo 0 cap_cmim w=25.8u l=25.8u
xm0 pd ampo x 0 sg13_lv_nmos w=20u l=1u
xrb x 0 0 rppd w=1u l={ref_rppd_length(50k, 1u)}
xmp0 pd pd VDD VDD sg13_lv_pmos w=8u l=4u
xmp1 nd pd VDD VDD sg13_lv_pmos w=8u l=4u
xmn1 nd nd 0 0 sg13_lv_nmos w=4u l=8u

* loop opening: dc closed through the inductor, ac driven through the capacitor
lbias x opn_bias 1
cbias opn_bias inj_bias 1
vinj_bias inj_bias 0 dc 0 ac 0
