# lift_biquad

lift_biquad is the Q = 1 square-root-domain biquad. It implements equation 19 of the reference paper "1V Square-Root Domain Low-Pass Filter using Translinear Loop Technology in Biomedical Engineering" (Section 2). Node v1 gets sqrt(I0 IU) - sqrt(I0 I2) from geomean cell 1 (vp = u, vn = v2) and node v2 gets sqrt(I0 I1) - sqrt(I0 I2) from geomean cell 2 (vp = v1, vn = v2). C1 and C2 are 2.0 pF cap_cmim (36.5 um square). lift_output maps v2 to vout with vfb tied to vout. At DC, v1 = v2 = u.

Each capacitor is connected to its node through an rppd resistor of about 8.5 kOhm (W = 1 um, L = 32.5 um). It puts a zero near 10 MHz into each integrator, whose lead at 1 MHz cancels the lag of the averagers, lift_output and lift_input. Without it f3db_ratio was 1.46 at typ. Wire loads of 10 to 20 fF are placed on the nets between instances.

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

These are schematic figures from benches/biquad.sp. u is driven from a unit replica at 0.76 iref through 1 kOhm, with 7.8 pF at u, which gives the 20 MHz pole that stands for the lag of lift_input (about 3 degrees at 1 MHz). The response is taken from the source ahead of that pole. I0 comes from pmos mirror outputs with 0.3 pF each at 0.76 iref (3.8 uA at typ). vmid comes from an rppd divider. vout carries 1 pF, the averager's first section and a comparator gate. f0 is the frequency of 90 degrees lag of vout against the source. f0_low and f0_high are at I0 = 0.16 iref and 3.34 iref (0.80 uA and 16.7 uA at typ), where the operating point of v1 and v2 against u is printed as well. The supply current is that of lift_biquad alone, I0 not included.

| Figure | typ | slow | fast |
|---|---|---|---|
| biquad_supply_ua | 132.2 | 113.6 | 148.3 |
| f0_mhz | 0.960 | 0.907 | 1.008 |
| f3db_ratio | 1.252 | 1.226 | 1.316 |
| peaking_db | 0.73 | 0.66 | 0.78 |
| dc_gain_db (u to v2) | -0.164 | -0.168 | -0.582 |
| f0_low_mhz | 0.458 | 0.402 | 0.776 |
| f0_high_mhz | 0.527 | 2.325 | 0.667 |
| v1 - u at I0 = 0.16 iref (mV) | -0.17 | -0.08 | -0.39 |
| v2 - u at I0 = 0.16 iref (mV) | -9.4 | -4.8 | -25.3 |
| v1 - u at I0 = 3.34 iref (mV) | -343 | -0.10 | -259 |
| v2 - u at I0 = 3.34 iref (mV) | 90.8 | -4.5 | 98.7 |
| vrep (V) | 0.515 | 0.530 | 0.507 |
| vout error (mV) | -0.17 | -0.31 | 0.68 |

## Design failures met

- Lead resistors. With L = 30 um (about 8 kOhm) f3db_ratio was 1.331 at fast, over the 1.33 limit, and 1.244 at slow. L = 32.5 um moves every corner down by 0.015 to 0.018 and leaves 0.014 to 0.016 of margin to both limits. L = 33 um gave 1.248, 1.223 and 1.313.

## Open items

- f0_high misses 1.3 MHz at typ and fast. At I0 = 3.34 iref the operating point settles with v1 343 mV (typ) and 259 mV (fast) below u and v2 above it. The cause is in the main averagers of lift_geomean, which stick when VX is more than about 0.3 V above VY, so the cell output is not monotonic in vp (see lift_geomean). A .nodeset of v1 and v2 near the state level did not move the solver off that state, so the bench no longer sets one. The transient from power-up at the highest codes and at I0 = 8.8 uA has not been run.
- v2 sits 25 mV below u at I0 = 0.16 iref and at I0 = 0.76 iref at fast, which is the -0.58 dB DC gain below.
- f0_low is 0.776 MHz at fast, above the 0.75 MHz limit. The gain of each cell at this code is 2.4 times sqrt(beta I0) at fast, from the averager mirror and the Mfx return (see lift_geomean).
- The DC gain of u to v2 is -0.16 dB at typ and slow and -0.58 dB at fast, against 0.1 dB. It follows the output offset of cell 1 (-326 nA at fast in benches/geomean.sp).
