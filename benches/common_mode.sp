LIFT input common-mode range, vin's dc moved by shift from VDD/2 at the code nearest 1 MHz
.include $ROOT/spice/lift_top.spice
.options reltol=1e-4

vsupply vdd 0 {vdd}
iref vdd iref {iref}
* shift and code come from the run that calls this deck, as .param
vsrc src 0 dc {vdd/2+shift} ac 1 sin({vdd/2+shift} 0.05 100k)
rsrc src vin 1k
cload vout 0 1p
vcal cal_l 0 0
vsettle settle_l 0 0
vtone tone_l 0 0
vstrobe strobe_l 0 0
vdone done_l 0 {vdd}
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
save vout vin vdd
op
wrdata cm_op.txt v(vin) v(vout)
ac dec 40 10k 30meg
wrdata cm_ac.txt v(vout)
tran 5n 30u
wrdata cm_wave.txt v(vout)
.endc
.end
