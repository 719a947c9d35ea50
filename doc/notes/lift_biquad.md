# lift_biquad

lift_biquad is the Q = 1 square-root-domain biquad. It implements equation 19 of the reference paper "1V Square-Root Domain Low-Pass Filter using Translinear Loop Technology in Biomedical Engineering" (Section 2). Node v1 gets sqrt(I0 IU) - sqrt(I0 I2) from geomean cell 1 (vp = u, vn = v2) and node v2 gets sqrt(I0 I1) - sqrt(I0 I2) from geomean cell 2 (vp = v1, vn = v2). C1 and C2 are 2.0 pF cap_cmim (36.5 um square). lift_output maps v2 to vout with vfb tied to vout. Wire loads of 10 to 20 fF are placed on the nets between instances. At DC, v1 = v2 = u is the only solution for a positive I0, because each cell's output is monotonic in vp - vn.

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

These are schematic figures from benches/biquad.sp. u is driven through 1 kOhm from a buffered unit replica at 1.5 iref. I0 = 0.4 iref comes from pmos mirror outputs with 0.3 pF each. vmid comes from an rppd divider. vout carries 1 pF, the averager's first section and a comparator gate. f0 is the frequency of 90 degrees lag of vout against u. f0_low and f0_high are at I0 = 0.08 iref and 1.66 iref (0.40 uA and 8.3 uA at typ).

| Figure | typ | slow | fast |
|---|---|---|---|
| f0_mhz | 1.013 | 0.875 | 1.141 |
| f3db_ratio | 1.370 | 1.393 | 1.388 |
| peaking_db | 1.27 | 1.40 | 0.96 |
| dc_gain_db (u to v2) | -0.245 | -0.255 | -1.166 |
| f0_low_mhz | 0.481 | 0.333 | 0.679 |
| f0_high_mhz | 1.809 | 1.718 | 1.796 |
| u (V) | 0.532 | 0.561 | 0.512 |
| v1 (V) | 0.532 | 0.561 | 0.511 |
| v2 (V) | 0.527 | 0.557 | 0.485 |
| vmid (V) | 0.600 | 0.540 | 0.660 |
| vrep (V) | 0.536 | 0.552 | 0.530 |
| vout (V) | 0.580 | 0.533 | 0.607 |
| vout error (mV) | -16.8 | -16.3 | -35.0 |

The biquad draws about 232 uA at typ (two cells at 102 uA and lift_output at 28 uA, from the cur deck), against a 150 uA budget.

## Open items

- f3db_ratio is 1.37 to 1.39, above 1.33. The averager poles and the output stage add lag at 1 MHz that raises the apparent Q.
- The DC gain of u to v2 is -0.25 dB at typ and -1.17 dB at fast, against 0.1 dB. It follows from the systematic output offset of the cells (80 nA at typ and 388 nA at fast in benches/geomean.sp) and from the mismatch between the na and nb output paths.
- vout DC is 17 to 35 mV off the target (see lift_output).
- The f0 limits at the lowest and highest I0 are met at all three corners.
