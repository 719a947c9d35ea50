lift_dac driven by lift_bias, codes through kit buffers

.options method=gear reltol=1e-4

Vdd vdd 0 {vdd}
Vdac vdd_dac 0 {vdd}
Vbias vdd_bias 0 {vdd}
Iref vdd iref_src {iref}
Rref vdd iref_src 100meg
Vir iref_src iref 0
Xbias vdd_bias 0 iref ib_dac ib_q1 ib_q2 ib_out ib_in ib_cmp lift_bias
Xdut vdd_dac 0 ib_dac code6 code5 code4 code3 code2 code1 code0 done i0a i0b lift_dac

* code sequence: 0, 64, 127, 32, then 32 with done
* the done step is read 14 us later because pref settles through the gates of
* some 600 array units (time constant near 1.3 us)
.param tr=2n
Vs6 s6 0 pwl(0 0 3u 0 {3u+tr} {vdd} 6u {vdd} {6u+tr} {vdd} 9u {vdd} {9u+tr} 0)
Vs5 s5 0 pwl(0 0 6u 0 {6u+tr} {vdd} 9u {vdd} {9u+tr} {vdd})
Vs4 s4 0 pwl(0 0 6u 0 {6u+tr} {vdd} 9u {vdd} {9u+tr} 0)
Vs3 s3 0 pwl(0 0 6u 0 {6u+tr} {vdd} 9u {vdd} {9u+tr} 0)
Vs2 s2 0 pwl(0 0 6u 0 {6u+tr} {vdd} 9u {vdd} {9u+tr} 0)
Vs1 s1 0 pwl(0 0 6u 0 {6u+tr} {vdd} 9u {vdd} {9u+tr} 0)
Vs0 s0 0 pwl(0 0 6u 0 {6u+tr} {vdd} 9u {vdd} {9u+tr} 0)
Vsd sd 0 pwl(0 0 12u 0 {12u+tr} {vdd})
R6 s6 a6 1k
R5 s5 a5 1k
R4 s4 a4 1k
R3 s3 a3 1k
R2 s2 a2 1k
R1 s1 a1 1k
R0 s0 a0 1k
Rd sd ad 1k
Xb6 code6 a6 vdd 0 sg13g2_buf_2
Xb5 code5 a5 vdd 0 sg13g2_buf_2
Xb4 code4 a4 vdd 0 sg13g2_buf_2
Xb3 code3 a3 vdd 0 sg13g2_buf_2
Xb2 code2 a2 vdd 0 sg13g2_buf_2
Xb1 code1 a1 vdd 0 sg13g2_buf_2
Xb0 code0 a0 vdd 0 sg13g2_buf_2
Xbd done ad vdd 0 sg13g2_buf_2

* geomean x inputs: diodes at 0.22 to 0.45 V, at or above the real flipped follower
Va i0a xa 0
Vb i0b xb 0
XXa xa xa 0 0 sg13_lv_nmos w=4u l=1u
XXb xb xb 0 0 sg13_lv_nmos w=4u l=1u

* other bias outputs into their receivers
XRq1 ib_q1 ib_q1 0 0 sg13_lv_nmos w=2u l=2u
XRq2 ib_q2 ib_q2 0 0 sg13_lv_nmos w=2u l=2u
XRout ib_out ib_out 0 0 sg13_lv_nmos w=2u l=2u
XRin ib_in ib_in 0 0 sg13_lv_nmos w=2u l=2u
XRcmp ib_cmp ib_cmp 0 0 sg13_lv_nmos w=2u l=2u

* unit state device for beta over temperature
Ib1 vdd g1 2u
Ib2 vdd g2 8u
XU1 g1 g1 0 0 sg13_lv_nmos w=1u l=4u
XU2 g2 g2 0 0 sg13_lv_nmos w=1u l=4u

.control
set num_threads=1
save i(va) i(vb) i(vdac) i(vbias) i(vir) xa g1 g2
tran 2n 26u

meas tran ia0 avg i(va) from=2.5u to=3u
meas tran ia64 avg i(va) from=5.5u to=6u
meas tran ib64 avg i(vb) from=5.5u to=6u
meas tran ia127 avg i(va) from=8.5u to=9u
meas tran ib127 avg i(vb) from=8.5u to=9u
meas tran ia32 avg i(va) from=11.5u to=12u
meas tran ia32d avg i(va) from=25.5u to=26u
meas tran idac avg i(vdac) from=25.5u to=26u
meas tran ibias avg i(vbias) from=25.5u to=26u
meas tran vx127 avg v(xa) from=8.5u to=9u
meas tran iref_now avg i(vir) from=25u to=26u

* settling of the 0 to 64 step to half an lsb
let lsb = (ia127 - ia0)/127
let err = abs(i(va) - ia64)/lsb
meas tran t_last when err=0.5 fall=last from=3u to=6u
let settle_ns = (t_last - 3u)*1e9

let i0_code0_ua = ia0*1e6
let i0_code64_ua = ia64*1e6
let i0_code127_ua = ia127*1e6
let i0_code32_ua = ia32*1e6
let i0_done_ua = ia32d*1e6
let ilsb_ua = lsb*1e6
let done_step_lsb = (ia32d - ia32)/lsb
let done_ratio_pct = 100*(ia32d/(ia32 + lsb/2) - 1)
let mismatch_ab_pct = 100*(ia127 - ib127)/ib127
let mismatch_ab64_pct = 100*(ia64 - ib64)/ib64
let dac_supply_ua = -idac*1e6
let bias_supply_ua = -ibias*1e6
let vx_code127_v = vx127
echo "i0_code0_ua = $&i0_code0_ua"
echo "i0_code64_ua = $&i0_code64_ua"
echo "i0_code127_ua = $&i0_code127_ua"
echo "i0_code32_ua = $&i0_code32_ua"
echo "i0_done_ua = $&i0_done_ua"
echo "ilsb_ua = $&ilsb_ua"
echo "done_step_lsb = $&done_step_lsb"
echo "done_ratio_pct = $&done_ratio_pct"
echo "mismatch_ab_pct = $&mismatch_ab_pct"
echo "mismatch_ab64_pct = $&mismatch_ab64_pct"
echo "settle_ns = $&settle_ns"
echo "dac_supply_ua = $&dac_supply_ua"
echo "bias_supply_ua = $&bias_supply_ua"
echo "vx_code127_v = $&vx_code127_v"

* beta of the unit device from -20 to 85 C, then f0 at the range ends
* with iref and the capacitor at their far ends (+-10 %)
let i0_low = ia0*5.5u/iref_now
let i0_high = ia127*4.5u/iref_now
dc temp -20 85 5
let beta = ((sqrt(8u) - sqrt(2u))/(v(g2) - v(g1)))^2
let beta_max_ua = vecmax(beta)*1e6
let beta_min_ua = vecmin(beta)*1e6
let f0_code0_max_mhz = sqrt(vecmax(beta)*tran1.i0_low)/(2*pi*1.8p)/1e6
let f0_code127_min_mhz = sqrt(vecmin(beta)*tran1.i0_high)/(2*pi*2.2p)/1e6
echo "beta_max_ua = $&beta_max_ua"
echo "beta_min_ua = $&beta_min_ua"
echo "f0_code0_max_mhz = $&f0_code0_max_mhz"
echo "f0_code127_min_mhz = $&f0_code127_min_mhz"
.endc
.end
