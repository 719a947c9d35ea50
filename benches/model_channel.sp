LIFT model bench: the DAC's I0 into the core over the codes, and vin to vout by AC at codes 0, 32, 64 and 127
.include $ROOT/spice/lift_top.spice

.param code=0
.param done=0

vsupply vdd 0 {vdd}
.csparam rail={vdd}
iref vdd iref {iref}
vsrc src 0 dc {vdd/2} ac 1
rsrc src vin 1k
cload vout 0 1p

* logic levels through the kit buffers, as in lift_channel
vcal cal_l 0 0
vsettle settle_l 0 0
vtone tone_l 0 0
vdone done_l 0 {vdd*done}
vc6 c6_l 0 {vdd*(floor(code/64)-2*floor(code/128))}
vc5 c5_l 0 {vdd*(floor(code/32)-2*floor(code/64))}
vc4 c4_l 0 {vdd*(floor(code/16)-2*floor(code/32))}
vc3 c3_l 0 {vdd*(floor(code/8)-2*floor(code/16))}
vc2 c2_l 0 {vdd*(floor(code/4)-2*floor(code/8))}
vc1 c1_l 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc0 c0_l 0 {vdd*(code-2*floor(code/2))}
xbcal cal cal_l vdd 0 sg13g2_buf_2
xbset settle settle_l vdd 0 sg13g2_buf_2
xbtone tone tone_l vdd 0 sg13g2_buf_2
xbdone done_b done_l vdd 0 sg13g2_buf_2
xbc6 code6 c6_l vdd 0 sg13g2_buf_2
xbc5 code5 c5_l vdd 0 sg13g2_buf_2
xbc4 code4 c4_l vdd 0 sg13g2_buf_2
xbc3 code3 c3_l vdd 0 sg13g2_buf_2
xbc2 code2 c2_l vdd 0 sg13g2_buf_2
xbc1 code1 c1_l vdd 0 sg13g2_buf_2
xbc0 code0 c0_l vdd 0 sg13g2_buf_2

* the blocks of lift_channel, with I0 read at the core's pins
xbias vdd 0 iref ib_dac ib_q1 ib_q2 ib_out ib_in ib_cmp lift_bias
xdac vdd 0 ib_dac code6 code5 code4 code3 code2 code1 code0 done_b i0a_dac i0b_dac lift_dac
vsense_a i0a_dac i0a 0
vsense_b i0b_dac i0b 0
xtaps vdd 0 cal tap_hi tap_mid tap_lo vmid lift_taps
xinput vdd 0 vin tap_hi tap_mid tap_lo vmid cal settle tone ib_in u vcm lift_input
xcore vdd 0 u i0a i0b ib_q1 ib_q2 ib_out vcm settle v1 v2 vout lift_biquad
xavg vdd 0 vout settle mean lift_averager
xcmp vdd 0 vout mean strobe cal ib_cmp cmp lift_comparator
vstrobe strobe 0 0
cw_u u 0 15f
cw_i0a i0a 0 10f
cw_i0b i0b 0 10f
cw_vmid vmid 0 20f
cw_vout vout 0 15f
cw_mean mean 0 10f
cw_taphi tap_hi 0 10f
cw_tapmid tap_mid 0 10f
cw_taplo tap_lo 0 10f

.control
set num_threads=1
save i(vsense_a) i(vsense_b) u v1 v2 vout vmid vdd
set supply = $&rail

* I0 at three codes, done low then high; every operating point is one row of model_i0.txt. The sources
* are altered in place, because a reset costs as much as the operating point itself.
set appendwrite
foreach level 0 1
  let high = $supply*$level
  alter vdone dc = $&high
  foreach value 0 64 127
    let rest = $value
    foreach source vc0 vc1 vc2 vc3 vc4 vc5 vc6
      let bit = rest - 2*floor(rest/2)
      let rest = floor(rest/2)
      let high = $supply*bit
      alter $source dc = $&high
    end
    op
    wrdata model_i0.txt i(vsense_a) i(vsense_b) v(u) v(v1) v(v2) v(vout) v(vmid)
  end
end

* the extraction's move of f0 at three codes with done high, one AC a row of model_ac_codes.txt
foreach value 0 32 127
  let rest = $value
  foreach source vc0 vc1 vc2 vc3 vc4 vc5 vc6
    let bit = rest - 2*floor(rest/2)
    let rest = floor(rest/2)
    let high = $supply*bit
    alter $source dc = $&high
  end
  ac dec 40 100k 5meg
  wrdata model_ac_codes.txt v(vout)
end
unset appendwrite

* the transistors' f0 at code 64 with done high
let high = $supply
alter vc6 dc = $&high
foreach source vc0 vc1 vc2 vc3 vc4 vc5
  alter $source dc = 0
end
ac dec 40 10k 30meg
wrdata model_ac_64.txt v(vout)
.endc
.end
