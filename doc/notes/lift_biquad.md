# lift_biquad

lift_biquad is the Q = 1 square-root-domain biquad. It implements equation 19 of the reference paper "1V Square-Root Domain Low-Pass Filter using Translinear Loop Technology in Biomedical Engineering" (Section 2). Node v1 gets sqrt(I0 IU) - sqrt(I0 I2) from geomean cell 1 (vp = u, vn = v2) and node v2 gets sqrt(I0 I1) - sqrt(I0 I2) from geomean cell 2 (vp = v1, vn = v2). C1 and C2 are 2.0 pF cap_cmim (36.5 um square). lift_output maps v2 to vout with vfb tied to vout. At DC, v1 = v2 = u.

Each capacitor is connected to its node through an rhigh resistor of about 7.6 kOhm (W = 1 um, L = 5.6 um). It puts a zero near 10 MHz into each integrator, whose lead at 1 MHz cancels the lag of the averagers, lift_output and lift_input. Without it f3db_ratio was 1.46 at typ. The resistor is rhigh because the lag it cancels comes mostly from the averagers, whose degeneration is rhigh (-2300 ppm/K). With an rppd lead (+170 ppm/K) the lead did not follow that lag, and f3db_ratio of the calibrated channel was 1.356 at slow. Wire loads of 10 to 20 fF are placed on the nets between instances.

## Ports

| Port | Function |
|---|---|
| vdd, vss | supply |
| u | input at the state level, from lift_input |
| i0a, i0b | I0 for cell 1 and cell 2, sourced by lift_dac |
| ib_q1, ib_q2, ib_out | 2.5 uA bias inputs of cell 1, cell 2 and lift_output |
| vmid | VDD/2 reference |
| settle | ties v1 and v2 to u while high |
| v1, v2 | state nodes |
| vout | output |

## Bench figures

These are schematic figures from benches/biquad.sp. u is driven from a unit replica at 0.76 iref through 1 kOhm, with 7.8 pF at u, which gives the 20 MHz pole that stands for the lag of lift_input (about 3 degrees at 1 MHz). The response is taken from the source ahead of that pole. I0 comes from pmos mirror outputs with 0.3 pF each at 0.76 iref (3.8 uA at typ). vmid comes from an rppd divider and settle is held low. vout carries 1 pF, the averager's first section and a comparator gate. f0 is the frequency of 90 degrees lag of vout against the source. f0_low and f0_high are at I0 = 0.16 iref and 3.34 iref (0.80 uA and 16.7 uA at typ), where the operating point of v1 and v2 against u is printed as well. The supply current is that of lift_biquad alone, I0 not included.

| Figure | typ | slow | fast |
|---|---|---|---|
| biquad_supply_ua | 129.2 | 110.4 | 144.7 |
| f0_mhz | 0.896 | 0.825 | 0.959 |
| f3db_ratio | 1.271 | 1.293 | 1.240 |
| peaking_db | 0.78 | 0.84 | 0.60 |
| dc_gain_db (u to v2) | -0.179 | -0.203 | -0.668 |
| f0_low_mhz | 0.417 | 0.354 | 0.468 |
| f0_high_mhz | 1.582 | 1.512 | 1.527 |
| v1 - u at I0 = 0.16 iref (mV) | -0.27 | -0.13 | -1.29 |
| v2 - u at I0 = 0.16 iref (mV) | -12.5 | -6.1 | -51.2 |
| v1 - u at I0 = 3.34 iref (mV) | -0.21 | -0.04 | -3.05 |
| v2 - u at I0 = 3.34 iref (mV) | -7.3 | -2.6 | -30.4 |
| vrep (V) | 0.515 | 0.530 | 0.507 |
| vout error (mV) | -0.16 | -0.31 | 0.74 |

## Tuning range

f0 of the whole channel (vin to vout) against the DAC code, from benches/tuning.sp, schematic. f0 rises monotonically with code at every corner, and code 32 is the nearest to 1 MHz at every corner.

| Code | typ (MHz) | slow (MHz) | fast (MHz) |
|---|---|---|---|
| 0 | 0.420 | 0.350 | 0.480 |
| 16 | 0.793 | 0.719 | 0.865 |
| 32 | 1.010 | 0.928 | 1.091 |
| 48 | 1.170 | 1.082 | 1.254 |
| 64 | 1.297 | 1.204 | 1.378 |
| 80 | 1.403 | 1.307 | 1.472 |
| 96 | 1.492 | 1.395 | 1.538 |
| 112 | 1.567 | 1.474 | 1.574 |
| 127 | 1.627 | 1.545 | 1.579 |

The curve flattens above code 96 at fast, where the pmos output mirrors of lift_geomean run below their Vdsat at 22 uA (see lift_geomean).

## Design failures met

- Lead resistors. With L = 30 um (about 8 kOhm) f3db_ratio was 1.331 at fast, over the 1.33 limit, and 1.244 at slow. L = 32.5 um moved every corner down by 0.015 to 0.018. L = 33 um gave 1.248, 1.223 and 1.313. These figures are from the earlier averagers. With the degenerated averagers L = 32.5 um leaves 0.037 of margin at slow and 0.030 at fast.
- False states at the top code. With undegenerated averagers in lift_geomean the operating point at I0 = 3.34 iref settled with v1 343 mV (typ) and 259 mV (fast) below u, and the channel's f0 went 7.2, 1.96, 0.75 and 0.57 MHz at codes 80 to 127 at typ. A .nodeset of v1 and v2 near the state level did not move the solver off that state. The averagers were degenerated (see lift_geomean), and the operating point at the top code now stays within 31 mV of u at every corner.

## Open items

- The DC gain of u to v2 is -0.18 dB at typ, -0.20 dB at slow and -0.67 dB at fast, against 0.1 dB. v2 sits 51 mV below u at I0 = 0.16 iref at fast. Both follow the output offset of cell 1 (-313 nA at fast in benches/geomean.sp), whose source is not yet isolated (see lift_geomean).
- In the calibration bench (benches/calibration.sp, schematic) the loop settles on code 34 at typ, 44 at slow and 28 at fast, with f0 at 1.029, 1.038 and 1.045 MHz. f3db_ratio of the calibrated channel is 1.292 at typ but 1.365 at slow and 1.190 at fast, outside the 1.21 to 1.33 limits at both ends. The spread between the corners is much wider in the channel than in this bench (1.240 to 1.293), so the phase-lead resistors cannot fix it. A longer lead resistor lowers every corner by about 0.007 per um and a shorter one raises it. The lag of the channel at slow against fast must be matched first.
- The transient from power-up at the highest codes has not been run.
