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

* state level from eight unit replicas at 0.76 iref each, as lift_input makes it; eight in parallel
* give about 5 kOhm, which with 1 kOhm of rppd and 1.3 pF puts a 20 MHz pole ahead of u, the lag
* of lift_input; the current source stands for lift_input's replica bias
irep vdd vsr {8*0.76*iref}
xrep vsr vsr vss vss sg13_lv_nmos w=1u l=4u ng=1 m=8
vin uin vsr dc 0 ac 1
xrsrc uin u vss rppd w=1e-6 l=3.85e-6 m=1 b=0
xcpole u vss cap_cmim w=29.8e-6 l=29.8e-6 m=1

xbq vddq vss u i0a i0b ib_q1 ib_q2 ib_out vmid vss v1 v2 vout lift_biquad

* next stages: 1 pF pin, averager input section, comparator gate
cload vout vss 1p
xravg vout avg1 vss rhigh w=0.5e-6 l=294e-6 m=1 b=0
xcavg avg1 vss cap_cmim w=36.5e-6 l=36.5e-6 m=1
xcmp cmpd vout cmps vss sg13_lv_nmos w=6u l=2u ng=1 m=1
vcmpd cmpd 0 {vdd}
icmp cmps vss 1u

.save v(uin) v(vsr) v(u) v(v1) v(v2) v(vout) v(vmid) v(xbq.xout.vrep) i(vcore)
.control
set num_threads=1
op
wrdata bq_op.txt i(vcore) v(u) v(v1) v(v2) v(vout) v(vmid) v(xbq.xout.vrep)
ac dec 40 10k 100meg
wrdata bq_ac.txt v(vout) v(v2) v(u) v(uin) v(vsr)

* both ends of the dac range, I0(0) and I0(127)
alterparam i0scale=0.16
reset
op
wrdata bq_op_low.txt i(vcore) v(u) v(v1) v(v2) v(vout) v(vmid) v(xbq.xout.vrep)
ac dec 40 10k 100meg
wrdata bq_ac_low.txt v(vout) v(v2) v(u) v(uin) v(vsr)

alterparam i0scale=3.34
reset
op
wrdata bq_op_high.txt i(vcore) v(u) v(v1) v(v2) v(vout) v(vmid) v(xbq.xout.vrep)
ac dec 40 10k 100meg
wrdata bq_ac_high.txt v(vout) v(v2) v(u) v(uin) v(vsr)
.endc
.end
