LIFT model bench: random offsets of the cells, the mean and the DAC's outputs, from repeated instances

* every instance draws its own mismatch from the kit's mismatch sections, which the bench selects in place of
* the corner's nominal ones; v2's rest level comes from the channel run as .param state

vsupply vdd 0 {vdd}
vstate state_src 0 {state}
rstate state_src state 1k
vlow low 0 0
vcode6 c6 0 {vdd}
vavg avg_src 0 {vdd/2}
ravg avg_src avg_in 1k

* copy 0
iref0 vdd iref0 {iref}
xbias0 vdd 0 iref0 ib_dac0 ib_q1_0 ib_q2_0 ib_out0 ib_in0 ib_cmp0 lift_bias
rdump_out0 ib_out0 0 100k
rdump_in0 ib_in0 0 100k
rdump_cmp0 ib_cmp0 0 100k
xdac0 vdd 0 ib_dac0 c6 low low low low low low low i0a_dac0 i0b_dac0 lift_dac
vsa0 i0a_dac0 i0a0 0
vsb0 i0b_dac0 i0b0 0
xcella0 vdd 0 i0a0 state state ib_q1_0 outa0 lift_geomean
xcellb0 vdd 0 i0b0 state state ib_q2_0 outb0 lift_geomean
voa0 state outa0 0
vob0 state outb0 0
xavg0 vdd 0 avg_in low mean0 lift_averager

* copy 1
iref1 vdd iref1 {iref}
xbias1 vdd 0 iref1 ib_dac1 ib_q1_1 ib_q2_1 ib_out1 ib_in1 ib_cmp1 lift_bias
rdump_out1 ib_out1 0 100k
rdump_in1 ib_in1 0 100k
rdump_cmp1 ib_cmp1 0 100k
xdac1 vdd 0 ib_dac1 c6 low low low low low low low i0a_dac1 i0b_dac1 lift_dac
vsa1 i0a_dac1 i0a1 0
vsb1 i0b_dac1 i0b1 0
xcella1 vdd 0 i0a1 state state ib_q1_1 outa1 lift_geomean
xcellb1 vdd 0 i0b1 state state ib_q2_1 outb1 lift_geomean
voa1 state outa1 0
vob1 state outb1 0
xavg1 vdd 0 avg_in low mean1 lift_averager

* copy 2
iref2 vdd iref2 {iref}
xbias2 vdd 0 iref2 ib_dac2 ib_q1_2 ib_q2_2 ib_out2 ib_in2 ib_cmp2 lift_bias
rdump_out2 ib_out2 0 100k
rdump_in2 ib_in2 0 100k
rdump_cmp2 ib_cmp2 0 100k
xdac2 vdd 0 ib_dac2 c6 low low low low low low low i0a_dac2 i0b_dac2 lift_dac
vsa2 i0a_dac2 i0a2 0
vsb2 i0b_dac2 i0b2 0
xcella2 vdd 0 i0a2 state state ib_q1_2 outa2 lift_geomean
xcellb2 vdd 0 i0b2 state state ib_q2_2 outb2 lift_geomean
voa2 state outa2 0
vob2 state outb2 0
xavg2 vdd 0 avg_in low mean2 lift_averager

* copy 3
iref3 vdd iref3 {iref}
xbias3 vdd 0 iref3 ib_dac3 ib_q1_3 ib_q2_3 ib_out3 ib_in3 ib_cmp3 lift_bias
rdump_out3 ib_out3 0 100k
rdump_in3 ib_in3 0 100k
rdump_cmp3 ib_cmp3 0 100k
xdac3 vdd 0 ib_dac3 c6 low low low low low low low i0a_dac3 i0b_dac3 lift_dac
vsa3 i0a_dac3 i0a3 0
vsb3 i0b_dac3 i0b3 0
xcella3 vdd 0 i0a3 state state ib_q1_3 outa3 lift_geomean
xcellb3 vdd 0 i0b3 state state ib_q2_3 outb3 lift_geomean
voa3 state outa3 0
vob3 state outb3 0
xavg3 vdd 0 avg_in low mean3 lift_averager

* copy 4
iref4 vdd iref4 {iref}
xbias4 vdd 0 iref4 ib_dac4 ib_q1_4 ib_q2_4 ib_out4 ib_in4 ib_cmp4 lift_bias
rdump_out4 ib_out4 0 100k
rdump_in4 ib_in4 0 100k
rdump_cmp4 ib_cmp4 0 100k
xdac4 vdd 0 ib_dac4 c6 low low low low low low low i0a_dac4 i0b_dac4 lift_dac
vsa4 i0a_dac4 i0a4 0
vsb4 i0b_dac4 i0b4 0
xcella4 vdd 0 i0a4 state state ib_q1_4 outa4 lift_geomean
xcellb4 vdd 0 i0b4 state state ib_q2_4 outb4 lift_geomean
voa4 state outa4 0
vob4 state outb4 0
xavg4 vdd 0 avg_in low mean4 lift_averager

* copy 5
iref5 vdd iref5 {iref}
xbias5 vdd 0 iref5 ib_dac5 ib_q1_5 ib_q2_5 ib_out5 ib_in5 ib_cmp5 lift_bias
rdump_out5 ib_out5 0 100k
rdump_in5 ib_in5 0 100k
rdump_cmp5 ib_cmp5 0 100k
xdac5 vdd 0 ib_dac5 c6 low low low low low low low i0a_dac5 i0b_dac5 lift_dac
vsa5 i0a_dac5 i0a5 0
vsb5 i0b_dac5 i0b5 0
xcella5 vdd 0 i0a5 state state ib_q1_5 outa5 lift_geomean
xcellb5 vdd 0 i0b5 state state ib_q2_5 outb5 lift_geomean
voa5 state outa5 0
vob5 state outb5 0
xavg5 vdd 0 avg_in low mean5 lift_averager

* copy 6
iref6 vdd iref6 {iref}
xbias6 vdd 0 iref6 ib_dac6 ib_q1_6 ib_q2_6 ib_out6 ib_in6 ib_cmp6 lift_bias
rdump_out6 ib_out6 0 100k
rdump_in6 ib_in6 0 100k
rdump_cmp6 ib_cmp6 0 100k
xdac6 vdd 0 ib_dac6 c6 low low low low low low low i0a_dac6 i0b_dac6 lift_dac
vsa6 i0a_dac6 i0a6 0
vsb6 i0b_dac6 i0b6 0
xcella6 vdd 0 i0a6 state state ib_q1_6 outa6 lift_geomean
xcellb6 vdd 0 i0b6 state state ib_q2_6 outb6 lift_geomean
voa6 state outa6 0
vob6 state outb6 0
xavg6 vdd 0 avg_in low mean6 lift_averager

* copy 7
iref7 vdd iref7 {iref}
xbias7 vdd 0 iref7 ib_dac7 ib_q1_7 ib_q2_7 ib_out7 ib_in7 ib_cmp7 lift_bias
rdump_out7 ib_out7 0 100k
rdump_in7 ib_in7 0 100k
rdump_cmp7 ib_cmp7 0 100k
xdac7 vdd 0 ib_dac7 c6 low low low low low low low i0a_dac7 i0b_dac7 lift_dac
vsa7 i0a_dac7 i0a7 0
vsb7 i0b_dac7 i0b7 0
xcella7 vdd 0 i0a7 state state ib_q1_7 outa7 lift_geomean
xcellb7 vdd 0 i0b7 state state ib_q2_7 outb7 lift_geomean
voa7 state outa7 0
vob7 state outb7 0
xavg7 vdd 0 avg_in low mean7 lift_averager

.control
set num_threads=1
save avg_in i(vsa0) i(vsb0) i(voa0) i(vob0) mean0 i(vsa1) i(vsb1) i(voa1) i(vob1) mean1 i(vsa2) i(vsb2) i(voa2) i(vob2) mean2 i(vsa3) i(vsb3) i(voa3) i(vob3) mean3 i(vsa4) i(vsb4) i(voa4) i(vob4) mean4 i(vsa5) i(vsb5) i(voa5) i(vob5) mean5 i(vsa6) i(vsb6) i(voa6) i(vob6) mean6 i(vsa7) i(vsb7) i(voa7) i(vob7) mean7
op
wrdata model_mm_op.txt v(avg_in) i(vsa0) i(vsb0) i(voa0) i(vob0) v(mean0) i(vsa1) i(vsb1) i(voa1) i(vob1) v(mean1) i(vsa2) i(vsb2) i(voa2) i(vob2) v(mean2) i(vsa3) i(vsb3) i(voa3) i(vob3) v(mean3) i(vsa4) i(vsb4) i(voa4) i(vob4) v(mean4) i(vsa5) i(vsb5) i(voa5) i(vob5) v(mean5) i(vsa6) i(vsb6) i(voa6) i(vob6) v(mean6) i(vsa7) i(vsb7) i(voa7) i(vob7) v(mean7)
.endc
.end
