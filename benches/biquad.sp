lift_biquad small-signal response, dc levels and supply current

.include $ROOT/spice/lift_biquad.spice
.param i0scale=0.76

vsup vdd 0 {vdd}
vcore vddq 0 {vdd}
vgnd vss 0 0

* bias stand-in for lift_bias: half of iref into each ib port
iref irefn vss {iref}
xbref irefn irefn vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
xbref2 irefn irefn vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
xbq1 ib_q1 irefn vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
xbq2 ib_q2 irefn vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
xbout ib_out irefn vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1

* dac stand-in: pmos mirror outputs at I0 = i0scale x iref
ii0 i0n vss {i0scale*iref}
xi0d i0n i0n vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
xi0a i0a i0n vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
xi0b i0b i0n vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
cdac_a i0a vss 0.3p
cdac_b i0b vss 0.3p

* vmid divider as in lift_taps
xrm1 vdd vmid vss rppd w=0.5e-6 l=192e-6 m=1 b=0
xrm2 vmid vss vss rppd w=0.5e-6 l=192e-6 m=1 b=0
cmid vmid vss 2p

* state level from a unit replica at I_rep = 0.76 iref, as lift_input makes it
* 1 kOhm and 7.8 pF (with the u load) put a 20 MHz pole ahead of u, the lag of lift_input
irep vdd vsr {0.76*iref}
xrep vsr vsr vss vss sg13_lv_nmos w=1u l=4u ng=1 m=1
esrc us 0 vsr 0 1
vin uin us dc 0 ac 1
rsrc uin u 1k
cpole u vss 7.8p

xbq vddq vss u i0a i0b ib_q1 ib_q2 ib_out vmid vss v1 v2 vout lift_biquad

* next stages: 1 pF pin, averager input section, comparator gate
cload vout vss 1p
xravg vout avg1 vss rhigh w=0.5e-6 l=294e-6 m=1 b=0
xcavg avg1 vss cap_cmim w=36.5e-6 l=36.5e-6 m=1
xcmp cmpd vout cmps vss sg13_lv_nmos w=6u l=2u ng=1 m=1
vcmpd cmpd 0 {vdd}
icmp cmps vss 1u

.save v(uin) v(u) v(v1) v(v2) v(vout) v(vmid) v(xbq.xout.vrep) i(vcore)
.control
set num_threads=1
op
let vrep = v(xbq.xout.vrep)
let vout_error_mv = 1000*(v(vout) - v(vmid) - v(v2) + vrep)
let biquad_supply_ua = -1e6*i(vcore)
echo "biquad_supply_ua = $&biquad_supply_ua"
echo "v1_dc = $&v(v1)"
echo "v2_dc = $&v(v2)"
echo "vout_dc = $&v(vout)"
echo "vmid_dc = $&v(vmid)"
echo "u_dc = $&v(u)"
echo "vrep_dc = $&vrep"
echo "vout_error_mv = $&vout_error_mv"

ac dec 40 10k 100meg
let hout = v(vout)/v(uin)
let mag = db(hout)
let ph = 180/pi*cph(hout)
let hv2 = db(v(v2)/v(u))
meas ac dc_gain_db find hv2 at=10k
meas ac dc_out_db find mag at=10k
meas ac f0 when ph=-90
meas ac peak max mag
let f3 = dc_out_db - 3
meas ac f3db when mag=f3 fall=last
let f0_mhz = f0/1e6
let f3db_ratio = f3db/f0
let peaking_db = peak - dc_out_db
echo "f0_mhz = $&f0_mhz"
echo "f3db_ratio = $&f3db_ratio"
echo "peaking_db = $&peaking_db"

alterparam i0scale=0.16
reset
op
let v1_low_mv = 1000*(v(v1) - v(u))
let v2_low_mv = 1000*(v(v2) - v(u))
echo "v1_low_mv = $&v1_low_mv"
echo "v2_low_mv = $&v2_low_mv"
ac dec 40 10k 100meg
let ph = 180/pi*cph(v(vout)/v(uin))
meas ac f0lo when ph=-90
let f0_low_mhz = f0lo/1e6
echo "f0_low_mhz = $&f0_low_mhz"

alterparam i0scale=3.34
reset
op
let v1_high_mv = 1000*(v(v1) - v(u))
let v2_high_mv = 1000*(v(v2) - v(u))
echo "v1_high_mv = $&v1_high_mv"
echo "v2_high_mv = $&v2_high_mv"
ac dec 40 10k 100meg
let ph = 180/pi*cph(v(vout)/v(uin))
meas ac f0hi when ph=-90
let f0_high_mhz = f0hi/1e6
echo "f0_high_mhz = $&f0_high_mhz"
.endc
.end
