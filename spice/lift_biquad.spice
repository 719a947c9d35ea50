* state equations: equation 19 of the reference paper "1V Square-Root Domain Low-Pass Filter
* using Translinear Loop Technology in Biomedical Engineering", Section 2, with Q = 1
.subckt lift_biquad vdd vss u i0a i0b ib_q1 ib_q2 ib_out vmid settle v1 v2 vout

* node 1 gets sqrt(I0 IU) - sqrt(I0 I2)
xcell1 vdd vss i0a u v2 ib_q1 v1 lift_geomean

* node 2 gets sqrt(I0 I1) - sqrt(I0 I2)
xcell2 vdd vss i0b v1 v2 ib_q2 v2 lift_geomean

* state capacitors, 2.0 pF each
* The series resistor puts a zero near 10 MHz (about 8 kOhm) into each integrator. Its lead at 1 MHz cancels the
* lag of the averagers, lift_output and lift_input, which would otherwise raise the apparent Q. It is rhigh,
* the material of the averagers' degeneration, so that the lead tracks the lag over temperature.
xrl1 v1 c1 vss rhigh w=1e-6 l=5.6e-6 m=1 b=0
xrl2 v2 c2 vss rhigh w=1e-6 l=5.6e-6 m=1 b=0
xc1 c1 vss cap_cmim w=36.5e-6 l=36.5e-6 m=1
xc2 c2 vss cap_cmim w=36.5e-6 l=36.5e-6 m=1

* state preset during the settle phase
* From power-up the biquad can stall with v1 at the rail and v2 near 0 V, where cell 2's averagers
* are out of range and its output current is almost zero, so both states are tied to u while settle is high.
* W=2u L=0.13u: a few kOhm at the state level, against 2 pF settled well within the 2 us phase
xsw1 v1 settle u vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xsw2 v2 settle u vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1

xout vdd vss v2 vmid ib_out vout vout lift_output

* wire loads
cw_v1 v1 vss 15f
cw_v2 v2 vss 20f
cw_u u vss 10f
cw_i0a i0a vss 10f
cw_i0b i0b vss 10f
cw_vout vout vss 10f
cw_settle settle vss 5f
.ends lift_biquad
