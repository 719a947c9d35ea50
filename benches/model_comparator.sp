LIFT model bench: the comparator's offset and its preamplifier's delay, from the real output stage and averager

* v2 at its rest level comes from the channel run that calls this deck, as .param state

vsupply vdd 0 {vdd}
iref vdd iref {iref}
iref_m vdd iref_m {iref}
xbias vdd 0 iref ib_dac ib_q1 ib_q2 ib_out ib_in ib_cmp lift_bias
xbias_m vdd 0 iref_m ib_dac_m ib_q1_m ib_q2_m ib_out_m ib_in_m ib_cmp_m lift_bias
* ib_dac sinks the DAC's reference, which sits about 0.5 V under vdd
rdump1 vdd ib_dac 150k
rdump2 ib_q1 0 100k
rdump3 ib_q2 0 100k
rdump4 ib_in 0 100k
rdump5 vdd ib_dac_m 150k
rdump6 ib_q1_m 0 100k
rdump7 ib_q2_m 0 100k
rdump8 ib_in_m 0 100k
* wire load on the DAC's bias pin, the size that the channel gives its other nets
* With the comparator pair off balance (the planted fault) the bare ib_dac node stopped the run at
* fast_cold with 'timestep too small', and 10 fF on that net lets it run.
cw_dac ib_dac 0 10f
cw_dac_m ib_dac_m 0 10f
rdump9 ib_cmp_m 0 100k
vmid vmid_src 0 {vdd/2}
rmid vmid_src vmid 10k
cmid vmid 0 2p

* vout from the real output stage with its 1 pF pin load: a ramp of 32 mV over 48 strobes, 0.125 mV a strobe
* within 2 mV of the centre and 1.75 mV a strobe outside, then with the strobes stopped, ramps of 1 mV/ns each
* way, the slope of vout at its mean crossing
vv2p v2p_src 0 pwl(0 {state-16m} 2.5u {state-16m} 4.5u {state-2m} 12.5u {state+2m} 14.5u {state+16m}
+ 15u {state+16m} 15.5u {state-100m} 16u {state-100m} 16.2u {state+100m} 16.7u {state+100m} 16.9u {state-100m}
+ 17.5u {state-100m})
rv2p v2p_src v2p 1k
xout_p vdd 0 v2p vmid ib_out inp inp lift_output
cpin inp 0 1p

* the mean from the real averager behind a matched output stage held at the ramp's centre
vv2m v2m_src 0 {state}
rv2m v2m_src v2m 1k
xout_m vdd 0 v2m vmid ib_out_m vout_m vout_m lift_output
cpin_m vout_m 0 1p
xavg vdd 0 vout_m settle inm lift_averager

* logic inputs through kit buffers; a strobe every 250 ns, held high for half of it as in the loop
vsettle settle_src 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
rsettle settle_src settle_drv 1k
xbuf_settle settle settle_drv vdd 0 sg13g2_buf_2
ven en_src 0 pwl(0 0 0.2u 0 0.201u {vdd})
ren en_src en_drv 1k
xbuf_en en en_drv vdd 0 sg13g2_buf_2
vstrobe strobe_src 0 pulse(0 {vdd} 2.375u 1n 1n 124n 250n 49)
rstrobe strobe_src strobe_drv 1k
xbuf_strobe strobe strobe_drv vdd 0 sg13g2_buf_2

xcmp vdd 0 inp inm strobe en ib_cmp outp lift_comparator
xload outp_buf outp vdd 0 sg13g2_buf_2

* the strobe edges near the end of the ramp stopped the run with 'timestep too small' at the default reltol
.options reltol=1e-4

.control
set num_threads=1
save v(vdd) v(inp) v(inm) v(strobe) v(outp) v(xcmp.ap) v(xcmp.am)
tran 2n 17.5u
wrdata model_cmp.txt v(vdd) v(inp) v(inm) v(strobe) v(outp) v(xcmp.ap) v(xcmp.am)
.endc
.end
