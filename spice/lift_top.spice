* lift_channel: every analog block of one channel with the kit cells at its logic crossings
* lift_top: lift_channel with lift_control in d_cosim
.include $ROOT/spice/lift_biquad.spice

.subckt lift_channel vdd vss vin vout iref
+ cal_l settle_l tone_l strobe_l done_l c6_l c5_l c4_l c3_l c2_l c1_l c0_l cmp_l
+ done code6 code5 code4 code3 code2 code1 code0

* logic to analog
xbcal cal cal_l vdd vss sg13g2_buf_2
xbset settle settle_l vdd vss sg13g2_buf_2
xbtone tone tone_l vdd vss sg13g2_buf_2
xbstb strobe strobe_l vdd vss sg13g2_buf_2
xbdone done done_l vdd vss sg13g2_buf_2
xbc6 code6 c6_l vdd vss sg13g2_buf_2
xbc5 code5 c5_l vdd vss sg13g2_buf_2
xbc4 code4 c4_l vdd vss sg13g2_buf_2
xbc3 code3 c3_l vdd vss sg13g2_buf_2
xbc2 code2 c2_l vdd vss sg13g2_buf_2
xbc1 code1 c1_l vdd vss sg13g2_buf_2
xbc0 code0 c0_l vdd vss sg13g2_buf_2

* analog to logic
xbcmp cmp_l cmp vdd vss sg13g2_buf_2

xbias vdd vss iref ib_dac ib_q1 ib_q2 ib_out ib_in ib_cmp lift_bias
xdac vdd vss ib_dac code6 code5 code4 code3 code2 code1 code0 done i0a i0b lift_dac
xtaps vdd vss cal tap_hi tap_mid tap_lo vmid lift_taps
xinput vdd vss vin tap_hi tap_mid tap_lo vmid cal settle tone ib_in u vcm lift_input
* lift_output adds back the level that lift_input takes off: vmid while cal is high, vin's own dc after it
xcore vdd vss u i0a i0b ib_q1 ib_q2 ib_out vcm settle v1 v2 vout lift_biquad
xavg vdd vss vout settle mean lift_averager
xcmp vdd vss vout mean strobe cal ib_cmp cmp lift_comparator

* estimated wire loads between blocks
cw_u u vss 15f
cw_i0a i0a vss 10f
cw_i0b i0b vss 10f
cw_vmid vmid vss 20f
cw_vcm vcm vss 15f
cw_vout vout vss 15f
cw_mean mean vss 10f
cw_taphi tap_hi vss 10f
cw_tapmid tap_mid vss 10f
cw_taplo tap_lo vss 10f
cw_cal cal vss 15f
cw_strobe strobe vss 5f
cw_cmp cmp vss 5f
.ends lift_channel

.subckt lift_top vdd vss vin vout iref clk en done code6 code5 code4 code3 code2 code1 code0

* analog to logic
xbclk clk_a clk vdd vss sg13g2_buf_2
xben en_a en vdd vss sg13g2_buf_2
aclk [clk_a en_a cmp_l] [clk_d en_d cmp_d] to_logic
.model to_logic adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=10p fall_delay=10p)

* lift_control, one input and one output vector, most significant bit first
alogic [cmp_d en_d clk_d] [cal_d settle_d tone_d strobe_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d done_d] control
.model control d_cosim(simulation="$ROOT/build/cosim/lift_control.so" delay=10p)

* logic to analog
ato [cal_d settle_d tone_d strobe_d done_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d]
+ [cal_l settle_l tone_l strobe_l done_l c6_l c5_l c4_l c3_l c2_l c1_l c0_l] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)

xch vdd vss vin vout iref cal_l settle_l tone_l strobe_l done_l c6_l c5_l c4_l c3_l c2_l c1_l c0_l cmp_l
+ done code6 code5 code4 code3 code2 code1 code0 lift_channel
.ends lift_top
