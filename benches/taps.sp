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
Xin vdd 0 vin tap_hi tap_mid tap_lo vmid cal settle tone ib_in u lift_input
XLu1 vdd u 0 0 sg13_lv_nmos w=1u l=2u
XLu2 vdd u 0 0 sg13_lv_nmos w=1u l=2u
XLu3 vdd u 0 0 sg13_lv_nmos w=1u l=2u
XLu4 vdd u 0 0 sg13_lv_nmos w=1u l=2u
CLu u 0 40f

* other bias outputs into their receivers
XRdac ib_dac ib_dac 0 0 sg13_lv_nmos w=2u l=2u
XRq1 ib_q1 ib_q1 0 0 sg13_lv_nmos w=2u l=2u
XRq2 ib_q2 ib_q2 0 0 sg13_lv_nmos w=2u l=2u
XRout ib_out ib_out 0 0 sg13_lv_nmos w=2u l=2u
XRcmp ib_cmp ib_cmp 0 0 sg13_lv_nmos w=2u l=2u

.control
set num_threads=1
save tap_hi tap_mid tap_lo vmid i(vtaps) @n.xdut.xmn_foot.nsg13_lv_nmos[ids]
tran 2n 10u

meas tran vhi avg v(tap_hi) from=3.5u to=4u
meas tran vmidtap avg v(tap_mid) from=3.5u to=4u
meas tran vlo avg v(tap_lo) from=3.5u to=4u
meas tran vref avg v(vmid) from=3.5u to=4u
meas tran ioff avg i(vtaps) from=1u to=2u
meas tran ion avg i(vtaps) from=3.5u to=4u
meas tran ifoot avg @n.xdut.xmn_foot.nsg13_lv_nmos[ids] from=1u to=2u
meas tran ioff_late avg i(vtaps) from=9.5u to=10u

* settling after cal rises, each tap to 1 mV
let ehi = abs(v(tap_hi) - vhi)
let emid = abs(v(tap_mid) - vmidtap)
let elo = abs(v(tap_lo) - vlo)
meas tran thi when ehi=1m fall=last from=2u to=4u
meas tran tmid when emid=1m fall=last from=2u to=4u
meas tran tlo when elo=1m fall=last from=2u to=4u

* tap movement at the tone edges
meas tran hi_min min v(tap_hi) from=6u to=8u
meas tran lo_max max v(tap_lo) from=6u to=8u

let tap_hi_v = vhi
let tap_mid_v = vmidtap
let tap_lo_v = vlo
let vmid_v = vref
let tap_spacing_mv = 1000*(vhi - vlo)/2
let tap_mid_error_mv = 1000*(vmidtap - vref)
let settle_us = (vecmax(thi) > vecmax(tmid) ? vecmax(thi) : vecmax(tmid))
let settle_us = (settle_us > tlo ? settle_us : tlo)
let settle_us = (settle_us - 2u)*1e6
let taps_on_ua = -ion*1e6
let supply_cal_low_ua = -ioff*1e6
let tap_chain_off_na = ifoot*1e9
let vmid_divider_ua = (-ioff - ifoot)*1e6
let tap_hi_dip_mv = 1000*(vhi - hi_min)
let tap_lo_kick_mv = 1000*(lo_max - vlo)
echo "tap_hi_v = $&tap_hi_v"
echo "tap_mid_v = $&tap_mid_v"
echo "tap_lo_v = $&tap_lo_v"
echo "vmid_v = $&vmid_v"
echo "tap_spacing_mv = $&tap_spacing_mv"
echo "tap_mid_error_mv = $&tap_mid_error_mv"
echo "settle_us = $&settle_us"
echo "taps_on_ua = $&taps_on_ua"
echo "supply_cal_low_ua = $&supply_cal_low_ua"
echo "tap_chain_off_na = $&tap_chain_off_na"
echo "vmid_divider_ua = $&vmid_divider_ua"
echo "tap_hi_dip_mv = $&tap_hi_dip_mv"
echo "tap_lo_kick_mv = $&tap_lo_kick_mv"
.endc
.end
