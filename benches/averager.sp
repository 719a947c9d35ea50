* lift_averager: ripple at the strobe instants and settling after the settle phase

.param half_step=0.1
.param cm={vdd/2}

vdd vdd 0 {vdd}
vss vss 0 0

* vout stand-in: held at its mean while settle is high, then a 1 MHz square
* wave that starts in the middle of a low half period, as the tone does
vsig sig_mean 0 {cm}
vstep sig sig_mean pwl(0 0 2u 0 2.001u {-half_step} 2.25u {-half_step} 2.251u {half_step}
+ 2.75u {half_step} 2.751u {-half_step} 3.25u {-half_step} r=2.25u)
rsrc sig in 1k

* settle through a kit buffer, as from the logic
vsettle settle_src 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
rsettle settle_src settle_drv 1k
xbuf settle settle_drv vdd vss sg13g2_buf_2

xavg vdd vss in settle out lift_averager

* comparator preamplifier as the load, powered and idle
iref_half bias_ref 0 {iref/2}
xmref bias_ref bias_ref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
xmout ibias bias_ref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
xcmp vdd vss in out clk_low vdd ibias decision lift_comparator
vclk clk_low 0 0

.save v(in) v(out) v(settle) v(sig_mean)
.tran 2n 8.5u

.control
set num_threads=1
run

meas tran settle_end_v find v(out) at=1.99u
let cm = mean(v(sig_mean))
let settle_end_error_mv = (settle_end_v - cm) * 1000
print settle_end_error_mv

* In the locked loop the strobe sits where vout crosses its mean, which for
* the square wave is the middle of an edge. The preamplifier's gate load
* feeds a little of the input through to out in phase with it, so out is
* read as the average of 5 ns before and after the edge.
let worst_ripple = 0
let worst_settle = 0
let k = 0
repeat 4
  let t_strobe = 6.25e-6 + k * 0.5e-6
  let t_from = t_strobe - 0.5e-6
  let t_to = t_strobe + 0.5e-6
  let t_before = t_strobe - 5e-9
  let t_after = t_strobe + 6e-9
  meas tran v_before find v(out) at=$&t_before
  meas tran v_after find v(out) at=$&t_after
  let v_at = (v_before + v_after) / 2
  meas tran v_mean avg v(out) from=$&t_from to=$&t_to
  let ripple = abs(v_at - v_mean)
  let error = abs(v_mean - cm)
  if ripple > worst_ripple
    let worst_ripple = ripple
  end
  if error > worst_settle
    let worst_settle = error
  end
  let k = k + 1
end
let ripple_strobe_mv = worst_ripple * 1000
let settle_error_mv = worst_settle * 1000
print ripple_strobe_mv
print settle_error_mv

meas tran out_max max v(out) from=7.25u to=8.25u
meas tran out_min min v(out) from=7.25u to=8.25u
let ripple_pp_mv = (out_max - out_min) * 1000
print ripple_pp_mv
.endc

.end
