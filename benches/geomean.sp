lift_geomean transconductance against sqrt(beta I0) over the dac range

.param i0scale=0.76

vsup vdd 0 {vdd}
vcell vddc 0 {vdd}
vgnd vss 0 0

* bias stand-in for lift_bias
iref irefn vss {iref}
xbref irefn irefn vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
xbref2 irefn irefn vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
xbout ib irefn vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1

* dac stand-in, I0 = i0scale x iref
ii0 i0n vss {i0scale*iref}
xi0d i0n i0n vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
xi0o i0o i0n vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
vix i0o ix 0
cdac ix vss 0.3p

* state level from a unit replica at I_rep = 0.76 iref, driven through 100 ohm
irep vdd vsr {0.76*iref}
xrep vsr vsr vss vss sg13_lv_nmos w=1u l=4u ng=1 m=1
est vsb 0 vsr 0 1
rst vsb vn 100
vd vpb vsb 0
rsp vpb vp 100

* output held at the state level, as the capacitor node sits at dc
vo iout vsb 0

xg vddc vss ix vp vn ib iout lift_geomean

* unit device for beta: sqrt(I) against vgs
vbd bd 0 0.6
vbg bg 0 0.5
xbeta bd bg vss vss sg13_lv_nmos w=1u l=4u ng=1 m=1

.save i(vcell) i(vix) i(vo) i(vbd) v(vp) v(vn) v(ix) v(xg.vx)
.control
set num_threads=1
op
wrdata gm_op.txt i(vcell) v(ix) v(xg.vx)

* unit device for beta
dc vbg 0.2 1.0 0.005
wrdata gm_beta.txt i(vbd)

* transfer at the middle of the range, then at both ends of the dac range, I0(0) and I0(127)
op
wrdata gm_i0_mid.txt i(vix)
dc vd -0.2 0.2 0.005
wrdata gm_mid.txt i(vo) v(vp) v(vn)

alterparam i0scale=0.16
reset
op
wrdata gm_i0_low.txt i(vix)
dc vd -0.2 0.2 0.005
wrdata gm_low.txt i(vo) v(vp) v(vn)

alterparam i0scale=3.34
reset
op
wrdata gm_i0_high.txt i(vix)
dc vd -0.2 0.2 0.005
wrdata gm_high.txt i(vo) v(vp) v(vn)
.endc
.end
