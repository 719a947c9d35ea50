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

* the comparator of this sample, judged alone: inp ramps slowly against a fixed mean
xbiasc vdd 0 irefc ib_dac_c ib_q1_c ib_q2_c ib_out_c ib_in_c ib_cmp_c lift_bias
irefc vdd irefc {iref}
rdump1 ib_dac_c 0 100k
rdump2 ib_q1_c 0 100k
rdump3 ib_q2_c 0 100k
rdump4 ib_out_c 0 100k
rdump5 ib_in_c 0 100k
vramp ramp 0 pwl(0 {vdd/2-0.008} 8u {vdd/2+0.008})
rramp ramp inp 10k
vmean meanref 0 {vdd/2}
xavgc vdd 0 meanref 0 inm lift_averager
vstb stb_src 0 pulse(0 {vdd} 250n 1n 1n 124n 250n)
xbstb stb stb_src vdd 0 sg13g2_buf_2
xcmpc vdd 0 inp inm stb vdd ib_cmp_c outp lift_comparator

.control
set num_threads=1
save vout vdd vin inp inm outp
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
ac dec 40 10k 30meg
wrdata mm_ac.txt v(vout)
let f0_code = 1e9
meas ac f0_code when vp(vout)=-1.5707963 fall=1
let f0_code_mhz = f0_code/1e6
echo "f0_code_mhz = $&f0_code_mhz"
tran 5n 8u
wrdata mm_wave.txt v(vin) v(vout) v(inp) v(inm) v(outp) v(vdd)
.endc
.end
