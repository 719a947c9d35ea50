LIFT tuning range, vin to vout at fixed codes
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
vc6 c6_l 0 0
vc5 c5_l 0 0
vc4 c4_l 0 0
vc3 c3_l 0 0
vc2 c2_l 0 0
vc1 c1_l 0 0
vc0 c0_l 0 0
xch vdd 0 vin vout iref cal_l settle_l tone_l strobe_l done_l c6_l c5_l c4_l c3_l c2_l c1_l c0_l cmp_l
+ done code6 code5 code4 code3 code2 code1 code0 lift_channel

.control
set num_threads=1
save vout vdd
op
let vddv = v(vdd)
set vddvar = $&vddv
foreach code 0 16 32 48 64 80 96 112 127
  let c = $code
  let l6 = $vddvar*(floor(c/64)%2)
  let l5 = $vddvar*(floor(c/32)%2)
  let l4 = $vddvar*(floor(c/16)%2)
  let l3 = $vddvar*(floor(c/8)%2)
  let l2 = $vddvar*(floor(c/4)%2)
  let l1 = $vddvar*(floor(c/2)%2)
  let l0 = $vddvar*(c%2)
  alter vc6 dc = $&l6
  alter vc5 dc = $&l5
  alter vc4 dc = $&l4
  alter vc3 dc = $&l3
  alter vc2 dc = $&l2
  alter vc1 dc = $&l1
  alter vc0 dc = $&l0
  ac dec 40 10k 30meg
  wrdata ac_code_{$code}.txt v(vout)
end
.endc
.end
