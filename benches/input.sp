lift_input with the bias and the taps

.options method=gear reltol=1e-4

Vdd vdd 0 {vdd}
Vinp vdd_in 0 {vdd}
Iref vdd iref {iref}
Rref vdd iref 100meg
Xbias vdd 0 iref ib_dac ib_q1 ib_q2 ib_out ib_in ib_cmp lift_bias
Xtaps vdd 0 cal tap_hi tap_mid tap_lo vmid lift_taps

* vin sits 30 mV above mid-rail in the transient
Vin vin_src 0 dc {vdd/2} ac 1 pwl(0 {vdd/2+0.03} 1 {vdd/2+0.03})
Rin vin_src vin 1k

* cal 2 to 8 us, settle 2 to 4 us, then a 1 MHz tone
.param tr=2n
Vscal scal 0 pwl(0 0 2u 0 {2u+tr} {vdd} 8u {vdd} {8u+tr} 0)
Vsset sset 0 pwl(0 0 2u 0 {2u+tr} {vdd} 4u {vdd} {4u+tr} 0)
* four tone periods, then quiet, so that the power-up copy runs on with long steps
Vstone stone 0 pwl(0 0 4u 0 {4u+tr} {vdd} {4.5u+tr} {vdd} {4.5u+2*tr} 0 5u 0 {5u+tr} {vdd} {5.5u+tr} {vdd} {5.5u+2*tr} 0 6u 0 {6u+tr} {vdd} {6.5u+tr} {vdd} {6.5u+2*tr} 0 7u 0 {7u+tr} {vdd} {7.5u+tr} {vdd} {7.5u+2*tr} 0)
Rcal scal acal 1k
Rset sset aset 1k
Rtone stone atone 1k
Xbcal cal acal vdd 0 sg13g2_buf_2
Xbset settle aset vdd 0 sg13g2_buf_2
Xbtone tone atone vdd 0 sg13g2_buf_2

Xdut vdd_in 0 vin tap_hi tap_mid tap_lo vmid cal settle tone ib_in u vcm lift_input

* geomean p-input gates
XLu1 vdd u 0 0 sg13_lv_nmos w=1u l=4u
XLu2 vdd u 0 0 sg13_lv_nmos w=1u l=4u
XLu3 vdd u 0 0 sg13_lv_nmos w=1u l=4u
XLu4 vdd u 0 0 sg13_lv_nmos w=1u l=4u
CLu u 0 40f
* lift_output's reference gate and the wire
CLvcm vcm 0 150f

* other bias outputs into their receivers
Rdac vdd ib_dac 150k
XRq1 ib_q1 ib_q1 0 0 sg13_lv_nmos w=2u l=2u
XRq2 ib_q2 ib_q2 0 0 sg13_lv_nmos w=2u l=2u
XRout ib_out ib_out 0 0 sg13_lv_nmos w=2u l=2u
XRcmp ib_cmp ib_cmp 0 0 sg13_lv_nmos w=2u l=2u

* a second copy from power-up: supply and vin ramped over 1 us, cal high from 2.5 to 34.5 us as the control
* holds it, so vin's filtered dc is read where calibration ends
Vdd_pu vdd_pu 0 pwl(0 0 1u {vdd})
Iref_pu vdd_pu iref_pu pwl(0 0 1u {iref})
Xbias_pu vdd_pu 0 iref_pu ibp_dac ibp_q1 ibp_q2 ibp_out ibp_in ibp_cmp lift_bias
Xtaps_pu vdd_pu 0 cal_pu tapp_hi tapp_mid tapp_lo vmid_pu lift_taps
Vin_pu vinp_src 0 pwl(0 0 1u {vdd/2+0.03})
Rin_pu vinp_src vin_pu 1k
Vscal_pu scal_pu 0 pwl(0 0 2.5u 0 {2.5u+tr} {vdd} 34.5u {vdd} {34.5u+tr} 0)
Vsset_pu sset_pu 0 pwl(0 0 2.5u 0 {2.5u+tr} {vdd} 4.5u {vdd} {4.5u+tr} 0)
Rcal_pu scal_pu acal_pu 1k
Rset_pu sset_pu aset_pu 1k
Xbcal_pu cal_pu acal_pu vdd_pu 0 sg13g2_buf_2
Xbset_pu settle_pu aset_pu vdd_pu 0 sg13g2_buf_2
Xpu vdd_pu 0 vin_pu tapp_hi tapp_mid tapp_lo vmid_pu cal_pu settle_pu 0 ibp_in u_pu vcm_pu lift_input
XLp1 vdd_pu u_pu 0 0 sg13_lv_nmos w=1u l=4u
XLp2 vdd_pu u_pu 0 0 sg13_lv_nmos w=1u l=4u
XLp3 vdd_pu u_pu 0 0 sg13_lv_nmos w=1u l=4u
XLp4 vdd_pu u_pu 0 0 sg13_lv_nmos w=1u l=4u
CLp u_pu 0 40f
XRp_dac ibp_dac ibp_dac 0 0 sg13_lv_nmos w=2u l=2u
XRp_q1 ibp_q1 ibp_q1 0 0 sg13_lv_nmos w=2u l=2u
XRp_q2 ibp_q2 ibp_q2 0 0 sg13_lv_nmos w=2u l=2u
XRp_out ibp_out ibp_out 0 0 sg13_lv_nmos w=2u l=2u
XRp_cmp ibp_cmp ibp_cmp 0 0 sg13_lv_nmos w=2u l=2u

.control
set num_threads=1
save u vin vin_src vmid vcm xdut.vrep i(vinp) vin_pu xpu.vlp u_pu xpu.vrep

* dc: vin path, cal low
op
wrdata in_op.txt v(u) v(xdut.vrep) v(vin) v(vmid) v(vcm)
let lo = v(vmid) - 0.05
let hi = v(vmid) + 0.0501
dc Vin $&lo $&hi 0.005
wrdata in_dc.txt v(u) v(xdut.vrep) v(vin) v(vmid) v(vcm)

* ac: the high-pass that vin's own dc leaves at u, and the lag of u behind vin at 1 MHz
ac dec 20 10 100meg
wrdata in_ac.txt v(u) v(vin_src)

* transient: every mux state, and the copy from power-up to the end of its calibration
tran 1n 36u 0 10n
wrdata in_wave.txt v(u) v(xdut.vrep) v(vin) v(vmid) i(vinp)
wrdata in_powerup.txt v(vin_pu) v(xpu.vlp) v(u_pu) v(xpu.vrep)
.endc
.end
