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

* code sequence: 0, 64, 127, 32, then 32 with done, and done low again at 26.5 us
.param tr=2n
Vs6 s6 0 pwl(0 0 3u 0 {3u+tr} {vdd} 6u {vdd} {6u+tr} {vdd} 9u {vdd} {9u+tr} 0)
Vs5 s5 0 pwl(0 0 6u 0 {6u+tr} {vdd} 9u {vdd} {9u+tr} {vdd})
Vs4 s4 0 pwl(0 0 6u 0 {6u+tr} {vdd} 9u {vdd} {9u+tr} 0)
Vs3 s3 0 pwl(0 0 6u 0 {6u+tr} {vdd} 9u {vdd} {9u+tr} 0)
Vs2 s2 0 pwl(0 0 6u 0 {6u+tr} {vdd} 9u {vdd} {9u+tr} 0)
Vs1 s1 0 pwl(0 0 6u 0 {6u+tr} {vdd} 9u {vdd} {9u+tr} 0)
Vs0 s0 0 pwl(0 0 6u 0 {6u+tr} {vdd} 9u {vdd} {9u+tr} 0)
Vsd sd 0 pwl(0 0 12u 0 {12u+tr} {vdd} 26.5u {vdd} {26.5u+tr} 0)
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
save i(va) i(vb) i(vdac) i(vbias) i(vir) xa done ib_dac g1 g2
tran 2n 50u
let ia = i(va)
let ib = i(vb)
let idac = -i(vdac)
let ibias = -i(vbias)
let iref_in = i(vir)
wrdata dac_wave.txt ia ib idac ibias iref_in v(xa) v(done) v(ib_dac)

* beta of the unit state device from -20 to 85 C
dc temp -20 85 5
wrdata dac_beta.txt v(g1) v(g2)
.endc
.end
