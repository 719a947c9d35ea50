* lift_control in d_cosim with kit buffers at every crossing

vdd vdd 0 {vdd}
vss vss 0 0

* bench clock, enable and a cmp pattern, through 1 kOhm into kit buffers
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 124n 250n)
rclk clk_src clk_drv 1k
xbuf_clk clk clk_drv vdd vss sg13g2_buf_2
ven en_src 0 pwl(0 0 1u 0 1.001u {vdd})
ren en_src en_drv 1k
xbuf_en en en_drv vdd vss sg13g2_buf_2
vcmp cmp_src 0 pulse(0 {vdd} 3.3u 1n 1n 2.9u 6.1u)
rcmp cmp_src cmp_drv 1k
xbuf_cmp cmp cmp_drv vdd vss sg13g2_buf_2

* into the logic
abridge_in [cmp en clk] [d_cmp d_en d_clk] to_logic
.model to_logic adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=10p fall_delay=10p

* vlnggen maps in[2:0] and out[11:0] most significant bit first
alogic [d_cmp d_en d_clk] [d_cal d_settle d_tone d_strobe d_code6 d_code5 d_code4 d_code3
+ d_code2 d_code1 d_code0 d_done] lift_logic
.model lift_logic d_cosim simulation="$ROOT/build/cosim/lift_control.so" delay=10p

* out of the logic, each pin buffered and loaded with a kit gate
abridge_out [d_cal d_settle d_tone d_strobe d_code6 d_code5 d_code4 d_code3 d_code2 d_code1
+ d_code0 d_done] [cal_l settle_l tone_l strobe_l code6_l code5_l code4_l code3_l code2_l
+ code1_l code0_l done_l] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

xbuf_cal cal cal_l vdd vss sg13g2_buf_2
xbuf_settle settle settle_l vdd vss sg13g2_buf_2
xbuf_tone tone tone_l vdd vss sg13g2_buf_2
xbuf_strobe strobe strobe_l vdd vss sg13g2_buf_2
xbuf_code6 code6 code6_l vdd vss sg13g2_buf_2
xbuf_code5 code5 code5_l vdd vss sg13g2_buf_2
xbuf_code4 code4 code4_l vdd vss sg13g2_buf_2
xbuf_code3 code3 code3_l vdd vss sg13g2_buf_2
xbuf_code2 code2 code2_l vdd vss sg13g2_buf_2
xbuf_code1 code1 code1_l vdd vss sg13g2_buf_2
xbuf_code0 code0 code0_l vdd vss sg13g2_buf_2
xbuf_done done done_l vdd vss sg13g2_buf_2

xload_cal cal_load cal vdd vss sg13g2_inv_1
xload_settle settle_load settle vdd vss sg13g2_inv_1
xload_tone tone_load tone vdd vss sg13g2_inv_1
xload_strobe strobe_load strobe vdd vss sg13g2_inv_1
xload_code6 code6_load code6 vdd vss sg13g2_inv_1
xload_code5 code5_load code5 vdd vss sg13g2_inv_1
xload_code4 code4_load code4 vdd vss sg13g2_inv_1
xload_code3 code3_load code3 vdd vss sg13g2_inv_1
xload_code2 code2_load code2 vdd vss sg13g2_inv_1
xload_code1 code1_load code1 vdd vss sg13g2_inv_1
xload_code0 code0_load code0 vdd vss sg13g2_inv_1
xload_done done_load done vdd vss sg13g2_inv_1

.save v(en) v(cal) v(settle) v(tone) v(strobe) v(done) v(code6) v(code5) v(code4) v(code3)
+ v(code2) v(code1) v(code0)
.tran 1n 40u

.control
set num_threads=1
run
wrdata cs_wave.txt v(en) v(done) v(tone) v(strobe) v(code6) v(code5) v(code4) v(code3) v(code2)
+ v(code1) v(code0)
.endc

.end
