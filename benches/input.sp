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
Vstone stone 0 pulse(0 {vdd} 4u {tr} {tr} 0.5u 1u)
Rcal scal acal 1k
Rset sset aset 1k
Rtone stone atone 1k
Xbcal cal acal vdd 0 sg13g2_buf_2
Xbset settle aset vdd 0 sg13g2_buf_2
Xbtone tone atone vdd 0 sg13g2_buf_2

Xdut vdd_in 0 vin tap_hi tap_mid tap_lo vmid cal settle tone ib_in u lift_input

* geomean p-input gates
XLu1 vdd u 0 0 sg13_lv_nmos w=1u l=4u
XLu2 vdd u 0 0 sg13_lv_nmos w=1u l=4u
XLu3 vdd u 0 0 sg13_lv_nmos w=1u l=4u
XLu4 vdd u 0 0 sg13_lv_nmos w=1u l=4u
CLu u 0 40f

* other bias outputs into their receivers
XRdac ib_dac ib_dac 0 0 sg13_lv_nmos w=2u l=2u
XRq1 ib_q1 ib_q1 0 0 sg13_lv_nmos w=2u l=2u
XRq2 ib_q2 ib_q2 0 0 sg13_lv_nmos w=2u l=2u
XRout ib_out ib_out 0 0 sg13_lv_nmos w=2u l=2u
XRcmp ib_cmp ib_cmp 0 0 sg13_lv_nmos w=2u l=2u

.control
set num_threads=1
save u vin vmid xdut.vrep i(vinp)

* dc: vin path, cal low
op
let u_minus_vrep_mv = 1000*(v(u) - v(xdut.vrep) - (v(vin) - v(vmid)))
let vrep_v = v(xdut.vrep)
echo "vrep_v = $&vrep_v"
echo "u_minus_vrep_mv = $&u_minus_vrep_mv"
let lo = v(vmid) - 0.05
let hi = v(vmid) + 0.0501
dc Vin $&lo $&hi 0.005
let e = 1000*((v(u) - v(xdut.vrep)) - (v(vin) - v(vmid)))
let u_error_max_mv = vecmax(abs(e))
let n = length(e) - 1
let gain = (v(u)[n] - v(u)[0])/(v(vin)[n] - v(vin)[0])
echo "u_error_max_mv = $&u_error_max_mv"
echo "gain = $&gain"

* ac: lag of u behind vin at 1 MHz
ac dec 20 10k 100meg
let ph = 180/pi*cph(v(u))
meas ac lag_1mhz find ph at=1meg
meas ac gain_1mhz_db find vdb(u) at=1meg
let lag_1mhz_deg = -lag_1mhz
echo "lag_1mhz_deg = $&lag_1mhz_deg"

* transient: every mux state
tran 1n 8u
let d = 1000*(v(u) - v(xdut.vrep) - (v(vin) - v(vmid)))
let dt = 1000*(v(u) - v(xdut.vrep))
meas tran sel_vin avg dt from=1.5u to=2u
meas tran sel_mid avg dt from=3.5u to=4u
meas tran sel_hi avg dt from=6.3u to=6.5u
meas tran sel_lo avg dt from=6.8u to=7u
meas tran iin avg i(vinp) from=1.5u to=2u
let es = abs(dt - sel_lo)
meas tran t_settle when es=2 fall=last from=6.5u to=7u
let u_settle_ns = (t_settle - 6.5u)*1e9
let sel_vin_mv = sel_vin
let sel_mid_mv = sel_mid
let sel_hi_mv = sel_hi
let sel_lo_mv = sel_lo
let input_supply_ua = -iin*1e6
echo "sel_vin_mv = $&sel_vin_mv"
echo "sel_mid_mv = $&sel_mid_mv"
echo "sel_hi_mv = $&sel_hi_mv"
echo "sel_lo_mv = $&sel_lo_mv"
echo "u_settle_ns = $&u_settle_ns"
echo "input_supply_ua = $&input_supply_ua"
.endc
.end
