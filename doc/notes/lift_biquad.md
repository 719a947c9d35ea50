# lift_biquad

lift_biquad is the Q = 1 square-root-domain biquad. It implements equation 19 of the reference paper "1V Square-Root Domain Low-Pass Filter using Translinear Loop Technology in Biomedical Engineering" (Section 2). Node v1 gets sqrt(I0 IU) - sqrt(I0 I2) from geomean cell 1 (vp = u, vn = v2) and node v2 gets sqrt(I0 I1) - sqrt(I0 I2) from geomean cell 2 (vp = v1, vn = v2). C1 and C2 are 2.0 pF cap_cmim (36.5 um square). lift_output maps v2 to vout with vfb tied to vout. At DC, v1 = v2 = u.

Each capacitor is connected to its node through an rppd resistor of about 8 kOhm (W = 1 um, L = 30 um). It puts a zero near 10 MHz into each integrator, whose lead at 1 MHz cancels the lag of the averagers, lift_output and lift_input. Without it f3db_ratio was 1.46 at typ. Wire loads of 10 to 20 fF are placed on the nets between instances.

## Ports

| Port | Function |
|---|---|
| vdd, vss | supply |
| u | input at the state level, from lift_input |
| i0a, i0b | I0 for cell 1 and cell 2, sourced by lift_dac |
| ib_q1, ib_q2, ib_out | 2.5 uA bias inputs of cell 1, cell 2 and lift_output |
| vmid | VDD/2 reference |
| v1, v2 | state nodes |
| vout | output |

## Bench figures

These are schematic figures from benches/biquad.sp. u is driven from a unit replica at 0.76 iref through 1 kOhm, with 7.8 pF at u, which gives the 20 MHz pole that stands for the lag of lift_input (about 3 degrees at 1 MHz). The response is taken from the source ahead of that pole. I0 comes from pmos mirror outputs with 0.3 pF each at 0.76 iref (3.8 uA at typ). vmid comes from an rppd divider. vout carries 1 pF, the averager's first section and a comparator gate. f0 is the frequency of 90 degrees lag of vout against the source. f0_low and f0_high are at I0 = 0.16 iref and 3.34 iref (0.80 uA and 16.7 uA at typ). The supply current is that of lift_biquad alone, I0 not included.

| Figure | typ | slow | fast |
|---|---|---|---|
| biquad_supply_ua | 132.2 | 113.6 | 148.3 |
| f0_mhz | 0.956 | 0.903 | 1.005 |
| f3db_ratio | 1.267 | 1.244 | 1.331 |
| peaking_db | 0.77 | 0.70 | 0.82 |
| dc_gain_db (u to v2) | -0.164 | -0.168 | -0.582 |
| f0_low_mhz | 0.458 | 0.402 | 0.777 |
| f0_high_mhz | 0.527 | 2.298 | 0.666 |
| vrep (V) | 0.515 | 0.530 | 0.507 |
| vout error (mV) | -0.17 | -0.31 | 0.68 |

## Open items

- f0_high misses 1.3 MHz at typ and fast. At I0 = 3.34 iref the operating point settles with v1 near 0.18 V and v2 above u. VX is then about 0.35 V above the state level, and when v1 is far below VT the averagers of cell 2 saturate, so cell 2 gives no output current at a state far from v1 = v2. A .nodeset of v1 and v2 near the state level did not move the solver off that state. A start-up check of the transient from power-up at the highest codes is needed as well.
- f0_low is 0.777 MHz at fast, above the 0.75 MHz limit.
- f3db_ratio is 1.331 at fast, at the upper limit.
- The DC gain of u to v2 is -0.16 dB at typ and slow and -0.58 dB at fast, against 0.1 dB. It follows the output offset of cell 1 (-326 nA at fast in benches/geomean.sp).
