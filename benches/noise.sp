LIFT output noise to 1 MHz at the code nearest 1 MHz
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
vdone done_l 0 0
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
* code nearest 1 MHz by AC, bit by bit from the MSB, then the nearer of two neighbours
* A response with no 90 degree point in the sweep counts as f0 too high, so that bit is cleared.
op
let vddv = v(vdd)
set vddvar = $&vddv
set codevar = 0
foreach bit 64 32 16 8 4 2 1
  let trial = $codevar + $bit
  let l6 = $vddvar*(floor(trial/64)%2)
  let l5 = $vddvar*(floor(trial/32)%2)
  let l4 = $vddvar*(floor(trial/16)%2)
  let l3 = $vddvar*(floor(trial/8)%2)
  let l2 = $vddvar*(floor(trial/4)%2)
  let l1 = $vddvar*(floor(trial/2)%2)
  let l0 = $vddvar*(trial%2)
  alter vc6 dc = $&l6
  alter vc5 dc = $&l5
  alter vc4 dc = $&l4
  alter vc3 dc = $&l3
  alter vc2 dc = $&l2
  alter vc1 dc = $&l1
  alter vc0 dc = $&l0
  set trialvar = $&trial
  ac dec 20 30k 30meg
  let f0_trial = 1e9
  meas ac f0_trial when vp(vout)=-1.5707963 fall=1
  if f0_trial <= 1e6
    set codevar = $trialvar
  end
end
let trial = $codevar
let l6 = $vddvar*(floor(trial/64)%2)
let l5 = $vddvar*(floor(trial/32)%2)
let l4 = $vddvar*(floor(trial/16)%2)
let l3 = $vddvar*(floor(trial/8)%2)
let l2 = $vddvar*(floor(trial/4)%2)
let l1 = $vddvar*(floor(trial/2)%2)
let l0 = $vddvar*(trial%2)
alter vc6 dc = $&l6
alter vc5 dc = $&l5
alter vc4 dc = $&l4
alter vc3 dc = $&l3
alter vc2 dc = $&l2
alter vc1 dc = $&l1
alter vc0 dc = $&l0
ac dec 20 30k 30meg
let f0_low = 1e9
meas ac f0_low when vp(vout)=-1.5707963 fall=1
let miss_low = abs(f0_low - 1e6)
set misslowvar = $&miss_low
if $codevar < 127
  let trial = $codevar + 1
  let l6 = $vddvar*(floor(trial/64)%2)
  let l5 = $vddvar*(floor(trial/32)%2)
  let l4 = $vddvar*(floor(trial/16)%2)
  let l3 = $vddvar*(floor(trial/8)%2)
  let l2 = $vddvar*(floor(trial/4)%2)
  let l1 = $vddvar*(floor(trial/2)%2)
  let l0 = $vddvar*(trial%2)
  alter vc6 dc = $&l6
  alter vc5 dc = $&l5
  alter vc4 dc = $&l4
  alter vc3 dc = $&l3
  alter vc2 dc = $&l2
  alter vc1 dc = $&l1
  alter vc0 dc = $&l0
  set trialvar = $&trial
  ac dec 20 30k 30meg
  let f0_high = 1e9
  meas ac f0_high when vp(vout)=-1.5707963 fall=1
  if abs(f0_high - 1e6) < $misslowvar
    set codevar = $trialvar
  end
end
let trial = $codevar
let l6 = $vddvar*(floor(trial/64)%2)
let l5 = $vddvar*(floor(trial/32)%2)
let l4 = $vddvar*(floor(trial/16)%2)
let l3 = $vddvar*(floor(trial/8)%2)
let l2 = $vddvar*(floor(trial/4)%2)
let l1 = $vddvar*(floor(trial/2)%2)
let l0 = $vddvar*(trial%2)
alter vc6 dc = $&l6
alter vc5 dc = $&l5
alter vc4 dc = $&l4
alter vc3 dc = $&l3
alter vc2 dc = $&l2
alter vc1 dc = $&l1
alter vc0 dc = $&l0
echo "code_ac = $codevar"
noise v(vout) vsrc dec 20 1k 1meg
let noise_uvrms = onoise_total*1e6
print noise_uvrms
.endc
.end
