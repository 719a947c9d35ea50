LIFT model bench: random offsets of the comparator's preamplifier, from repeated instances

* every instance draws its own mismatch from the kit's mismatch sections, which the bench selects in place of
* the corner's nominal ones

vsupply vdd 0 {vdd}
.csparam rail={vdd}
vinp inp_src 0 {vdd/2}
rinp inp_src inp 1k
vinm inm_src 0 {vdd/2}
rinm inm_src inm 1k
vhigh high 0 {vdd}
vlow low 0 0

iref0 vdd iref0 {iref}
xbias0 vdd 0 iref0 ib_dac0 ib_q1_0 ib_q2_0 ib_out0 ib_in0 ib_cmp0 lift_bias
* ib_dac sinks the DAC's reference, which sits about 0.5 V under vdd
rdump0 vdd ib_dac0 150k
rdump_q10 ib_q1_0 0 100k
rdump_q20 ib_q2_0 0 100k
rdump_out0 ib_out0 0 100k
rdump_in0 ib_in0 0 100k
xcmp0 vdd 0 inp inm low high ib_cmp0 outp0 lift_comparator

iref1 vdd iref1 {iref}
xbias1 vdd 0 iref1 ib_dac1 ib_q1_1 ib_q2_1 ib_out1 ib_in1 ib_cmp1 lift_bias
rdump1 vdd ib_dac1 150k
rdump_q11 ib_q1_1 0 100k
rdump_q21 ib_q2_1 0 100k
rdump_out1 ib_out1 0 100k
rdump_in1 ib_in1 0 100k
xcmp1 vdd 0 inp inm low high ib_cmp1 outp1 lift_comparator

iref2 vdd iref2 {iref}
xbias2 vdd 0 iref2 ib_dac2 ib_q1_2 ib_q2_2 ib_out2 ib_in2 ib_cmp2 lift_bias
rdump2 vdd ib_dac2 150k
rdump_q12 ib_q1_2 0 100k
rdump_q22 ib_q2_2 0 100k
rdump_out2 ib_out2 0 100k
rdump_in2 ib_in2 0 100k
xcmp2 vdd 0 inp inm low high ib_cmp2 outp2 lift_comparator

iref3 vdd iref3 {iref}
xbias3 vdd 0 iref3 ib_dac3 ib_q1_3 ib_q2_3 ib_out3 ib_in3 ib_cmp3 lift_bias
rdump3 vdd ib_dac3 150k
rdump_q13 ib_q1_3 0 100k
rdump_q23 ib_q2_3 0 100k
rdump_out3 ib_out3 0 100k
rdump_in3 ib_in3 0 100k
xcmp3 vdd 0 inp inm low high ib_cmp3 outp3 lift_comparator

iref4 vdd iref4 {iref}
xbias4 vdd 0 iref4 ib_dac4 ib_q1_4 ib_q2_4 ib_out4 ib_in4 ib_cmp4 lift_bias
rdump4 vdd ib_dac4 150k
rdump_q14 ib_q1_4 0 100k
rdump_q24 ib_q2_4 0 100k
rdump_out4 ib_out4 0 100k
rdump_in4 ib_in4 0 100k
xcmp4 vdd 0 inp inm low high ib_cmp4 outp4 lift_comparator

iref5 vdd iref5 {iref}
xbias5 vdd 0 iref5 ib_dac5 ib_q1_5 ib_q2_5 ib_out5 ib_in5 ib_cmp5 lift_bias
rdump5 vdd ib_dac5 150k
rdump_q15 ib_q1_5 0 100k
rdump_q25 ib_q2_5 0 100k
rdump_out5 ib_out5 0 100k
rdump_in5 ib_in5 0 100k
xcmp5 vdd 0 inp inm low high ib_cmp5 outp5 lift_comparator

iref6 vdd iref6 {iref}
xbias6 vdd 0 iref6 ib_dac6 ib_q1_6 ib_q2_6 ib_out6 ib_in6 ib_cmp6 lift_bias
rdump6 vdd ib_dac6 150k
rdump_q16 ib_q1_6 0 100k
rdump_q26 ib_q2_6 0 100k
rdump_out6 ib_out6 0 100k
rdump_in6 ib_in6 0 100k
xcmp6 vdd 0 inp inm low high ib_cmp6 outp6 lift_comparator

iref7 vdd iref7 {iref}
xbias7 vdd 0 iref7 ib_dac7 ib_q1_7 ib_q2_7 ib_out7 ib_in7 ib_cmp7 lift_bias
rdump7 vdd ib_dac7 150k
rdump_q17 ib_q1_7 0 100k
rdump_q27 ib_q2_7 0 100k
rdump_out7 ib_out7 0 100k
rdump_in7 ib_in7 0 100k
xcmp7 vdd 0 inp inm low high ib_cmp7 outp7 lift_comparator

.control
set num_threads=1
save inp xcmp0.ap xcmp0.am xcmp1.ap xcmp1.am xcmp2.ap xcmp2.am xcmp3.ap xcmp3.am xcmp4.ap xcmp4.am xcmp5.ap xcmp5.am xcmp6.ap xcmp6.am xcmp7.ap xcmp7.am
* the preamplifiers' outputs against inp, 20 mV each way, with the latch held in reset
let bottom = rail/2 - 0.02
let top = rail/2 + 0.02
set bottom = $&bottom
set top = $&top
dc vinp $bottom $top 0.0005
wrdata model_mm_pre.txt v(inp) v(xcmp0.ap) v(xcmp0.am) v(xcmp1.ap) v(xcmp1.am) v(xcmp2.ap) v(xcmp2.am) v(xcmp3.ap) v(xcmp3.am) v(xcmp4.ap) v(xcmp4.am) v(xcmp5.ap) v(xcmp5.am) v(xcmp6.ap) v(xcmp6.am) v(xcmp7.ap) v(xcmp7.am)
.endc
.end
