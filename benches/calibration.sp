LIFT calibration from power-up, then AC at the settled code
.include $ROOT/spice/lift_top.spice

* the channel with its logic: supply, reference and clock from power-up
vsupply vdd_src 0 pwl(0 0 1u {vdd})
rsupply vdd_src vdd 1
iref vdd iref pwl(0 0 1u {iref})
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 124n 250n)
rclk clk_src clk 1k
ven en_src 0 pwl(0 0 2u 0 2.001u {vdd})
ren en_src en 1k
vsrc src 0 pwl(0 0 1u {vdd/2})
rsrc src vin 1k
cload vout 0 1p
xtop vdd 0 vin vout iref clk en done code6 code5 code4 code3 code2 code1 code0 lift_top

* a second channel, unpowered during the transient, for AC at fixed codes
vsupply2 vdd2 0 dc 0
iref2 vdd2 iref2 {iref}
vsrc2 src2 0 dc {vdd/2} ac 1
rsrc2 src2 vin2 1k
cload2 vout2 0 1p
vcal2 cal2 0 0
vsettle2 settle2 0 0
vtone2 tone2 0 0
vstrobe2 strobe2 0 0
vdone2 done2 0 0
vc6 c6_2 0 0
vc5 c5_2 0 0
vc4 c4_2 0 0
vc3 c3_2 0 0
vc2 c2_2 0 0
vc1 c1_2 0 0
vc0 c0_2 0 0
xac vdd2 0 vin2 vout2 iref2 cal2 settle2 tone2 strobe2 done2 c6_2 c5_2 c4_2 c3_2 c2_2 c1_2 c0_2 cmp2
+ done_ac k6 k5 k4 k3 k2 k1 k0 lift_channel

.control
set num_threads=1
save vdd en done code6 code5 code4 code3 code2 code1 code0 vout vsupply#branch
+ xtop.xch.mean xtop.xch.tone xtop.xch.strobe xtop.xch.cmp xtop.xch.cal vout2
tran 2n 42u
let isupply = -i(vsupply)
wrdata cal_wave.txt v(en) v(done) v(vdd) isupply v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
wrdata cal_plot.txt v(vout) v(xtop.xch.mean) v(xtop.xch.tone) v(xtop.xch.strobe) v(xtop.xch.cmp) v(xtop.xch.cal)

let last = length(time) - 1
let vddv = v(vdd)[last]
let code = 0
if v(code6)[last] > vddv/2
  let code = code + 64
end
if v(code5)[last] > vddv/2
  let code = code + 32
end
if v(code4)[last] > vddv/2
  let code = code + 16
end
if v(code3)[last] > vddv/2
  let code = code + 8
end
if v(code2)[last] > vddv/2
  let code = code + 4
end
if v(code1)[last] > vddv/2
  let code = code + 2
end
if v(code0)[last] > vddv/2
  let code = code + 1
end

* the loop's code with done high, then codes around it with done low
set vddvar = $&vddv
set codevar = $&code
alter vsupply2 dc = $vddvar
foreach delta -4 -3 -2 -1 0 1 2 3
  let trial = $codevar + $delta
  if $delta < -3
    let trial = $codevar
    alter vdone2 dc = $vddvar
  else
    alter vdone2 dc = 0
  end
  if trial >= 0 & trial <= 127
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
    set trialname = $&trial
    ac dec 40 10k 30meg
    if $delta < -3
      wrdata ac_cal.txt v(vout2)
    else
      wrdata ac_code_{$trialname}.txt v(vout2)
    end
  end
end
.endc
.end
