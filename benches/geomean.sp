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
let cell_ua = -1e6*i(vcell)
let ix_v = v(ix)
let vx_v = v(xg.vx)
echo "cell_supply_ua = $&cell_ua"
echo "ix_v = $&ix_v"
echo "vx_v = $&vx_v"

dc vbg 0.2 1.0 0.005
let root = sqrt(-i(vbd))
let slope = deriv(root)
meas dc sqrt_beta find slope at=0.6
let beta_ua = 1e6*sqrt_beta^2
echo "beta_ua_v2 = $&beta_ua"
set sbeta = $&sqrt_beta

* slope and linearity at the middle of the range
op
let i0_mid = i(vix)
set i0 = $&i0_mid
dc vd -0.2 0.2 0.005
let io = i(vo)
let gm = deriv(io)
let gref = $sbeta*sqrt($i0)
let ratio = gm/gref
meas dc gm_ratio find ratio at=0
meas dc gm_min_ratio_mid min ratio
meas dc io_offset find io at=0
let err = abs(io - io[40] - gm[40]*(v(vp)-v(vn)))/(gm[40]*0.2)
meas dc linearity_error max err
let offset_na = io_offset*1e9
let linearity_error_pct = 100*linearity_error
echo "gm_ratio = $&gm_ratio"
echo "linearity_error_pct = $&linearity_error_pct"
echo "offset_na = $&offset_na"

* both ends of the dac range, I0(0) and I0(127)
alterparam i0scale=0.16
reset
op
let i0_low = i(vix)
set i0 = $&i0_low
dc vd -0.2 0.2 0.005
let ratio = deriv(i(vo))/($sbeta*sqrt($i0))
meas dc gm_ratio_low find ratio at=0
meas dc gm_min_ratio_low min ratio

alterparam i0scale=3.34
reset
op
let i0_high = i(vix)
set i0 = $&i0_high
dc vd -0.2 0.2 0.005
let ratio = deriv(i(vo))/($sbeta*sqrt($i0))
meas dc gm_ratio_high find ratio at=0
meas dc gm_min_ratio_high min ratio
.endc
.end
