LIFT mismatch sample, the comparator alone with its own bias and averager

vsupply vdd 0 {vdd}
* inp ramps 0.5 mV a strobe against a fixed mean, through 1 kOhm and the 1 pF that vout carries, so the
* latch's kick settles between strobes
xbiasc vdd 0 irefc ib_dac_c ib_q1_c ib_q2_c ib_out_c ib_in_c ib_cmp_c lift_bias
irefc vdd irefc {iref}
* ib_dac sinks the DAC's reference, which sits about 0.5 V under vdd
rdump1 vdd ib_dac_c 150k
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

* a strobe edge stopped sample 9 with 'timestep too small' at the default reltol, as in model_comparator
.options reltol=1e-4

.control
set num_threads=1
save vdd inp inm stb outp
tran 5n 12u
wrdata mm_wave.txt v(inp) v(inm) v(stb) v(outp) v(vdd)
.endc
.end
