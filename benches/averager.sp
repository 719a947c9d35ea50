* lift_averager: ripple at the strobe instants and settling after the settle phase

.param half_step=0.1
.param cm={vdd/2}
* v2 near the output stage's replica level, so that vout sits within 20 mV of VDD/2
.param v2dc=0.52

vdd vdd 0 {vdd}
vss vss 0 0
vmid vmid 0 {cm}

* vout from the real output stage: v2 held while settle is high, then a 1 MHz square
* wave that starts in the middle of a low half period, as the tone does
vsig v2_mean 0 {v2dc}
vstep v2_src v2_mean pwl(0 0 2u 0 2.001u {-half_step} 2.25u {-half_step} 2.251u {half_step}
+ 2.75u {half_step} 2.751u {-half_step} 3.25u {-half_step} r=2.25u)
rv2 v2_src v2 1k
xout vdd vss v2 vmid ib_out in in lift_output
cpin in 0 1p

* settle through a kit buffer, as from the logic
vsettle settle_src 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
rsettle settle_src settle_drv 1k
xbuf settle settle_drv vdd vss sg13g2_buf_2

xavg vdd vss in settle out lift_averager

* bias currents as from lift_bias, and the comparator as the load, powered and idle
iref_half bias_ref 0 {iref/2}
xmref bias_ref bias_ref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
xmout ibias bias_ref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
xmout_o ib_out bias_ref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
xcmp vdd vss in out clk_low vdd ibias decision lift_comparator
vclk clk_low 0 0

.control
set num_threads=1
save v(in) v(out)
tran 2n 8.5u
wrdata avg_wave.txt v(in) v(out)
.endc

.end
