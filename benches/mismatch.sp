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

* the comparator of this sample, judged alone: inp ramps 0.5 mV a strobe against a fixed mean, through
* 1 kOhm and the 1 pF that vout carries, so the latch's kick settles between strobes
xbiasc vdd 0 irefc ib_dac_c ib_q1_c ib_q2_c ib_out_c ib_in_c ib_cmp_c lift_bias
irefc vdd irefc {iref}
rdump1 ib_dac_c 0 100k
rdump2 ib_q1_c 0 100k
rdump3 ib_q2_c 0 100k
rdump4 ib_out_c 0 100k
rdump5 ib_in_c 0 100k
vramp ramp 0 pwl(0 {vdd/2-0.012} 12u {vdd/2+0.012})
rramp ramp inp 1k
cinp inp 0 1p
vmean meanref 0 {vdd/2}
xavgc vdd 0 meanref 0 inm lift_averager
vstb stb_src 0 pulse(0 {vdd} 250n 1n 1n 124n 250n)
xbstb stb stb_src vdd 0 sg13g2_buf_2
xcmpc vdd 0 inp inm stb vdd ib_cmp_c outp lift_comparator

.csparam final={final}
.control
set num_threads=1
save vout vdd vin inp inm stb outp
op
ac dec 40 10k 30meg
wrdata code_ac.txt v(vout)
if final > 0.5
  tran 5n 12u
  wrdata mm_wave.txt v(vin) v(vout) v(inp) v(inm) v(stb) v(outp) v(vdd)
end
.endc
.end
