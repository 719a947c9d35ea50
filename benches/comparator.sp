* lift_comparator: offset, decision time, kickback on the mean and idle current

.param cm={vdd/2}

vdd vdd 0 {vdd}
vss vss 0 0
vdd_cmp vdd_c 0 {vdd}

* vout stand-in with its 1 pF pin load: a slow ramp across the mean, then steps of 1 mV each way
vmean mean_src 0 {cm}
vramp inp_src mean_src pwl(0 0 2.5u -4m 42.5u 4m 42.6u -1m 43.5u -1m 43.501u 1m
+ 44u 1m 44.001u -1m 46u -1m)
rinp inp_src inp 1k
cpin inp 0 1p

* the mean from the real averager, settled while settle is high
rmean mean_src avg_in 1k
xavg vdd vss avg_in settle inm lift_averager

* reference copy that is never strobed, for the kickback on the mean
rmean_ref mean_src avg_in_ref 1k
xavg_ref vdd vss avg_in_ref settle inm_ref lift_averager
xcmp_ref vdd vss inp inm_ref clk_idle en ibias_ref idle lift_comparator
vclk_idle clk_idle 0 0

* logic inputs through kit buffers
vsettle settle_src 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
rsettle settle_src settle_drv 1k
xbuf_settle settle settle_drv vdd vss sg13g2_buf_2
ven en_src 0 pwl(0 0 0.2u 0 0.201u {vdd} 45u {vdd} 45.001u 0)
ren en_src en_drv 1k
xbuf_en en en_drv vdd vss sg13g2_buf_2
vstrobe strobe_src 0 pulse(0 {vdd} 2.25u 1n 1n 249n 500n 85)
rstrobe strobe_src strobe_drv 1k
xbuf_strobe strobe strobe_drv vdd vss sg13g2_buf_2

* bias current as from lift_bias, a pmos mirror fed with iref/2
iref_half bias_ref 0 {iref/2}
xmref bias_ref bias_ref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
xmout ibias bias_ref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
xmout_ref ibias_ref bias_ref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1

xcmp vdd_c vss inp inm strobe en ibias outp lift_comparator
xload outp_buf outp vdd vss sg13g2_buf_2

.save v(vdd_c) v(inp) v(inm) v(inm_ref) v(strobe) v(outp) i(vdd_cmp)
.tran 1n 48u

.control
set num_threads=1
run

let vhalf = mean(v(vdd_c)) / 2

* offset: inp minus inm where the ramp first flips the decision
meas tran t_flip when v(outp)=$&vhalf rise=1 from=2.5u to=42.5u
meas tran inp_flip find v(inp) when v(outp)=$&vhalf rise=1 from=2.5u to=42.5u
meas tran inm_flip find v(inm) when v(outp)=$&vhalf rise=1 from=2.5u to=42.5u
let offset_mv = (inp_flip - inm_flip) * 1000
print offset_mv

* decision time for 1 mV, rising and falling, from the strobe edge
meas tran t_rise_strobe when v(strobe)=$&vhalf rise=1 from=43.7u to=44u
meas tran t_rise_out when v(outp)=$&vhalf rise=1 from=43.7u to=44u
meas tran t_fall_strobe when v(strobe)=$&vhalf rise=1 from=44.2u to=44.5u
meas tran t_fall_out when v(outp)=$&vhalf fall=1 from=44.2u to=44.5u
let decision_rise_ns = (t_rise_out - t_rise_strobe) * 1e9
let decision_fall_ns = (t_fall_out - t_fall_strobe) * 1e9
let decision_ns = decision_rise_ns
if decision_fall_ns > decision_ns
  let decision_ns = decision_fall_ns
end
print decision_rise_ns decision_fall_ns decision_ns

* kickback: the strobed mean against the idle copy, from each strobe edge
* to the decision limit of 20 ns
let shift = abs(v(inm) - v(inm_ref))
let worst_shift = 0
let k = 0
repeat 84
  let t_from = 2.25e-6 + k * 0.5e-6 - 2e-9
  let t_to = t_from + 22e-9
  meas tran shift_window max shift from=$&t_from to=$&t_to
  if shift_window > worst_shift
    let worst_shift = shift_window
  end
  let k = k + 1
end
let mean_shift_mv = worst_shift * 1000
print mean_shift_mv

meas tran idd_on avg i(vdd_cmp) from=10u to=12u
meas tran idd_off avg i(vdd_cmp) from=46u to=48u
let idd_on_ua = -idd_on * 1e6
let idd_off_ua = -idd_off * 1e6
print idd_on_ua idd_off_ua
.endc

.end
