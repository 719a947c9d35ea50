LIFT mismatch sample, untrimmed offsets at the sample's own calibrated code
.include $ROOT/spice/lift_top.spice

vsupply vdd 0 {vdd}
iref vdd iref {iref}
vsrc src 0 dc {vdd/2} ac 1
rsrc src vin 1k
cload vout 0 1p
vcal cal_l 0 0
vsettle settle_l 0 0
vtone tone_l 0 0
vstrobe strobe_l 0 0
vdone done_l 0 {vdd}
* the code nearest 1 MHz comes from the search that runs this deck, as .param code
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
save vout vdd vin
op
wrdata mm_op.txt v(vdd) v(vin) v(vout)
ac dec 40 10k 30meg
wrdata code_ac.txt v(vout)
.endc
.end
