LIFT model bench: the channel under the calibration tone at one code, done low
.include $ROOT/spice/lift_top.spice

* the code comes from the bench, as .param code

vsupply vdd 0 {vdd}
iref vdd iref {iref}
vsrc src 0 dc {vdd/2}
rsrc src vin 1k
cload vout 0 1p

* cal high; settle high for the operating point, so that the mean starts at tap_mid, then the tone from
* 0.25 us with a rising edge there and every 1 us
vcal cal_l 0 {vdd}
vsettle settle_l 0 pulse({vdd} 0 0.2u 1n 1n 10u 20u)
vtone tone_l 0 pulse(0 {vdd} 0.25u 1n 1n 0.499u 1u)
vstrobe strobe_l 0 0
vdone done_l 0 0
vc6 c6_l 0 {vdd*(floor(code/64)-2*floor(code/128))}
vc5 c5_l 0 {vdd*(floor(code/32)-2*floor(code/64))}
vc4 c4_l 0 {vdd*(floor(code/16)-2*floor(code/32))}
vc3 c3_l 0 {vdd*(floor(code/8)-2*floor(code/16))}
vc2 c2_l 0 {vdd*(floor(code/4)-2*floor(code/8))}
vc1 c1_l 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc0 c0_l 0 {vdd*(code-2*floor(code/2))}
xch vdd 0 vin vout iref cal_l settle_l tone_l strobe_l done_l c6_l c5_l c4_l c3_l c2_l c1_l c0_l cmp_l
+ done code6 code5 code4 code3 code2 code1 code0 lift_channel

.control
set num_threads=1
save vout xch.mean
tran 1n 5.25u 0 2n
wrdata model_tone.txt v(vout) v(xch.mean)
.endc
.end
