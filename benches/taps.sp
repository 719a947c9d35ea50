lift_taps with cal pulsed, loaded by lift_input

.options method=gear reltol=1e-4

Vdd vdd 0 {vdd}
Vtaps vdd_taps 0 {vdd}
Iref vdd iref {iref}
Rref vdd iref 100meg
Xbias vdd 0 iref ib_dac ib_q1 ib_q2 ib_out ib_in ib_cmp lift_bias
Xdut vdd_taps 0 cal tap_hi tap_mid tap_lo vmid lift_taps

* cal 2 to 8 us, settle 2 to 4 us, then a 1 MHz tone
.param tr=2n
Vscal scal 0 pwl(0 0 2u 0 {2u+tr} {vdd} 8u {vdd} {8u+tr} 0)
Vsset sset 0 pwl(0 0 2u 0 {2u+tr} {vdd} 4u {vdd} {4u+tr} 0)
Vstone stone 0 pulse(0 {vdd} 4u {tr} {tr} 0.5u 1u)
Rcal scal acal 1k
Rset sset aset 1k
Rtone stone atone 1k
Xbcal cal acal vdd 0 sg13g2_buf_2
Xbset settle aset vdd 0 sg13g2_buf_2
Xbtone tone atone vdd 0 sg13g2_buf_2

* the taps' load is the input stage's mux
Vin vin_src 0 {vdd/2}
Rin vin_src vin 1k
Xin vdd 0 vin tap_hi tap_mid tap_lo vmid cal settle tone ib_in u vcm lift_input
XLu1 vdd u 0 0 sg13_lv_nmos w=1u l=2u
XLu2 vdd u 0 0 sg13_lv_nmos w=1u l=2u
XLu3 vdd u 0 0 sg13_lv_nmos w=1u l=2u
XLu4 vdd u 0 0 sg13_lv_nmos w=1u l=2u
CLu u 0 40f

* other bias outputs into their receivers
Rdac vdd ib_dac 150k
XRq1 ib_q1 ib_q1 0 0 sg13_lv_nmos w=2u l=2u
XRq2 ib_q2 ib_q2 0 0 sg13_lv_nmos w=2u l=2u
XRout ib_out ib_out 0 0 sg13_lv_nmos w=2u l=2u
XRcmp ib_cmp ib_cmp 0 0 sg13_lv_nmos w=2u l=2u

.control
set num_threads=1
save tap_hi tap_mid tap_lo vmid i(vtaps) @n.xdut.xmn_foot.nsg13_lv_nmos[ids]
tran 2n 10u
wrdata taps_wave.txt v(tap_hi) v(tap_mid) v(tap_lo) v(vmid) i(vtaps) @n.xdut.xmn_foot.nsg13_lv_nmos[ids]
.endc
.end
