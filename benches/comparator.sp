* lift_comparator: offset, decision time, preamplifier delay, kickback on the mean and idle current

.param cm={vdd/2}
* v2 near the output stage's replica level, so that vout sits within 20 mV of VDD/2
.param v2dc=0.52

vdd vdd 0 {vdd}
vss vss 0 0
vdd_cmp vdd_c 0 {vdd}
vmid vmid 0 {cm}

* bias currents as from lift_bias, pmos mirrors fed with iref/2
iref_half bias_ref 0 {iref/2}
xmref bias_ref bias_ref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
xmcmp ibias bias_ref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
xmcmp_ref ibias_ref bias_ref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
xmout_p ib_out_p bias_ref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
xmout_m ib_out_m bias_ref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1

* vout from the real output stage with its 1 pF pin load
* v2 schedule: a slow ramp across the mean (offset), 1 mV steps each way (decision time),
* strobes stopped, then ramps of 1 mV/ns each way, the slope of vout at its mean crossing (delay)
vv2p v2p_src 0 pwl(0 {v2dc-4m} 2.5u {v2dc-4m} 42.5u {v2dc+4m} 42.6u {v2dc-1m} 43.5u {v2dc-1m}
+ 43.501u {v2dc+1m} 44u {v2dc+1m} 44.001u {v2dc-1m} 46u {v2dc-1m} 46.5u {v2dc-100m}
+ 47u {v2dc-100m} 47.2u {v2dc+100m} 48u {v2dc+100m} 48.2u {v2dc-100m} 49u {v2dc-100m})
rv2p v2p_src v2p 1k
xout_p vdd vss v2p vmid ib_out_p inp inp lift_output
cpin inp 0 1p

* the mean from the real averager behind a matched output stage held at the ramp's centre
vv2m v2m_src 0 {v2dc}
rv2m v2m_src v2m 1k
xout_m vdd vss v2m vmid ib_out_m vout_m vout_m lift_output
cpin_m vout_m 0 1p
xavg vdd vss vout_m settle inm lift_averager

* reference copy that is never strobed, for the kickback on the mean
xavg_ref vdd vss vout_m settle inm_ref lift_averager
xcmp_ref vdd vss inp inm_ref clk_idle en ibias_ref idle lift_comparator
vclk_idle clk_idle 0 0

* logic inputs through kit buffers
vsettle settle_src 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
rsettle settle_src settle_drv 1k
xbuf_settle settle settle_drv vdd vss sg13g2_buf_2
ven en_src 0 pwl(0 0 0.2u 0 0.201u {vdd} 49.5u {vdd} 49.501u 0)
ren en_src en_drv 1k
xbuf_en en en_drv vdd vss sg13g2_buf_2
vstrobe strobe_src 0 pulse(0 {vdd} 2.25u 1n 1n 249n 500n 85)
rstrobe strobe_src strobe_drv 1k
xbuf_strobe strobe strobe_drv vdd vss sg13g2_buf_2

xcmp vdd_c vss inp inm strobe en ibias outp lift_comparator
xload outp_buf outp vdd vss sg13g2_buf_2

.control
set num_threads=1
save v(vdd_c) v(inp) v(inm) v(inm_ref) v(strobe) v(outp) v(xcmp.ap) v(xcmp.am) vdd_cmp#branch
tran 1n 52u
let idd = -i(vdd_cmp)
wrdata cmp_wave.txt v(vdd_c) v(inp) v(inm) v(inm_ref) v(strobe) v(outp) v(xcmp.ap) v(xcmp.am) idd
.endc

.end
