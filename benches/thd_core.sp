LIFT biquad core alone, THD at 100 mVpp and 100 kHz
.param i0scale=0.76
.options reltol=1e-4

vsup vdd 0 {vdd}
vgnd vss 0 0

* reference mirror: half of iref into each ib port, as lift_bias gives them
iref irefn vss {iref}
xbref irefn irefn vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
xbref2 irefn irefn vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
xbq1 ib_q1 irefn vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
xbq2 ib_q2 irefn vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
xbout ib_out irefn vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
xbcmp ibc irefn vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1

* I0 of the code nearest 1 MHz, from pmos mirrors as the DAC's outputs
ii0 i0n vss {i0scale*iref}
xi0d i0n i0n vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
xi0a i0a i0n vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
xi0b i0b i0n vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1

* vmid divider as in lift_taps
xrm1 vdd vmid vss rppd w=0.5e-6 l=192e-6 m=1 b=0
xrm2 vmid vss vss rppd w=0.5e-6 l=192e-6 m=1 b=0
xcmid vmid vss cap_cmim w=36.5e-6 l=36.5e-6 m=1

* state level from a unit-device replica at 0.76 iref, as lift_input sets it
* The tone rides on the replica's diode; the replica and 1 kOhm of rppd are the source impedance.
xirep vsr i0n vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
xrep vsr vsr vss vss sg13_lv_nmos w=1u l=4u ng=1 m=1
vtone uin vsr dc 0 sin(0 0.05 100k)
xrsrc uin u vss rppd w=1e-6 l=3.85e-6 m=1 b=0

xbq vdd vss u i0a i0b ib_q1 ib_q2 ib_out vmid vss v1 v2 vout lift_biquad

* next stages: 1 pF pin, the averager's first section, a comparator input gate on its tail
cload vout vss 1p
xravg vout avg1 vss rhigh w=0.5e-6 l=294e-6 m=1 b=0
xcavg avg1 vss cap_cmim w=36.5e-6 l=36.5e-6 m=1
xcmp vdd vout cmps vss sg13_lv_nmos w=6u l=2u ng=1 m=1
xcmpt cmps ibc vss vss sg13_lv_nmos w=2u l=8u ng=1 m=1
xcmpd ibc ibc vss vss sg13_lv_nmos w=2u l=8u ng=1 m=1

.control
set num_threads=1
save vout
tran 5n 30u
wrdata thd_wave.txt v(vout)
.endc
.end
