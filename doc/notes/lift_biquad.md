# lift_biquad

lift_biquad is the Q = 1 square-root-domain biquad. It implements equation 19 of the reference paper "1V Square-Root Domain Low-Pass Filter using Translinear Loop Technology in Biomedical Engineering" (Section 2). Node v1 gets sqrt(I0 IU) - sqrt(I0 I2) from geomean cell 1 (vp = u, vn = v2) and node v2 gets sqrt(I0 I1) - sqrt(I0 I2) from geomean cell 2 (vp = v1, vn = v2). C1 and C2 are 2.0 pF cap_cmim (36.5 um square). lift_output maps v2 to vout with vfb tied to vout. At DC, v1 = v2 = u.

Each capacitor is connected to its node through an rhigh resistor of about 7.6 kOhm (W = 1 um, L = 5.6 um). It puts a zero near 10 MHz into each integrator, whose lead at 1 MHz cancels the lag of the averagers, lift_output and lift_input. The resistor is rhigh because the lag it cancels comes mostly from the averagers, whose degeneration is rhigh (-2300 ppm/K). With an rppd lead (+170 ppm/K) the lead did not follow that lag, and f3db_ratio of the calibrated channel was 1.356 at slow. The first folded output of lift_geomean put about 0.7 uS of sink conductance on each state node, and its lead was shortened to L = 3.2 um to restore Q. The cascoded fold sinks of the present cell add almost none, and with L = 3.2 um the calibrated channel gave f3db_ratio 1.410 at typ, so the lead is back at the first version's L = 5.6 um. Wire loads of 10 to 20 fF are placed on the nets between instances.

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

These are figures of benches/biquad.sp, computed by scripts/post.py (biquad). u is driven from eight unit replicas in parallel at 0.76 iref each, which sit at the state level as lift_input's replica does. The ac source is in series with the replicas' diode node and reaches u through 1 kOhm of rppd, with 1.3 pF of cap_cmim at u. With the replicas' 5 kOhm this gives the 20 MHz pole that stands for the lag of lift_input (about 3 degrees at 1 MHz). The response is taken from the ac source. I0 comes from pmos mirror outputs with 0.3 pF each at 0.76 iref (3.8 uA at typ). vmid comes from an rppd divider and settle is held low. vout carries 1 pF, the averager's first section and a comparator gate. f0 is the frequency of 90 degrees lag of vout against the source. f0_low and f0_high are at I0 = 0.16 iref and 3.34 iref (0.80 uA and 16.7 uA at typ), where the operating point of v1 and v2 against u is printed as well. The supply current is that of lift_biquad alone, I0 not included.

| Figure | typ | slow | fast | slow_hot | fast_cold |
|---|---|---|---|---|---|
| biquad_supply_ua | 140.4 | 118.4 | 162.3 | 122.6 | 160.1 |
| f0_mhz | 0.870 | 0.789 | 0.909 | 0.589 | 1.262 |
| f3db_ratio | 1.245 | 1.248 | 1.260 | 1.278 | 1.233 |
| peaking_db | 0.77 | 0.82 | 0.80 | 0.86 | 0.74 |
| dc_gain_db (u to v2) | +0.06 | +0.12 | +0.00 | +0.05 | +0.06 |
| f0_low_mhz | 0.388 | 0.326 | 0.440 | 0.265 | 0.574 |
| f0_high_mhz | 1.540 | 1.481 | 1.466 | 1.013 | 2.212 |
| v1 - u at I0 = 0.16 iref (mV) | -0.23 | -0.32 | -0.20 | -0.51 | -0.09 |
| v2 - u at I0 = 0.16 iref (mV) | -6.5 | -9.2 | -5.3 | -12.0 | -2.9 |
| v1 - u at I0 = 3.34 iref (mV) | 0.03 | 0.03 | 0.04 | 0.02 | 0.02 |
| v2 - u at I0 = 3.34 iref (mV) | 4.2 | 4.1 | 4.6 | 2.3 | 3.8 |
| vrep (V) | 0.515 | 0.530 | 0.507 | 0.547 | 0.481 |
| vout error (mV) | -0.23 | -0.32 | 0.05 | -0.22 | -0.06 |

These are schematic figures of lift_geomean with its cascoded fold sinks, from `signoff sim signoff/lift.toml biquad --corner CORNER --schematic`. The drawn core was not rerun on this bench. The first version gave f3db_ratio 1.242, 1.216 and 1.261 and a DC gain of -0.085, -0.075 and -0.087 dB at typ, slow and fast, and v2 - u at the lowest I0 of -1.7, -1.4 and -5.2 mV. The first folded cell, whose single sinks added about 0.7 uS on each state node, gave a DC gain of -0.48 to -0.56 dB with the lead at L = 3.2 um. v2 - u at the lowest I0 (-3 to -12 mV) is the cell's small negative offset (see lift_geomean) over a smaller sqrt(beta I0). An earlier version of the bench made the state level with a voltage-controlled source from one replica and 7.8 pF at u. With the rppd lead resistors and the first-cut bias of lift_geomean the bench gave f3db_ratio 1.271, 1.293 and 1.240 and a DC gain of -0.18, -0.20 and -0.67 dB.

## Operating point

The least Vds - Vdsat of the saturated devices of each block at rest, and the least Vds of the weak-inversion averager devices, with the device that sets it. vin is selected at VDD/2 and lift_dac sits at the code nearest 1 MHz (43, 99, 30 and 11), from the operating point of benches/headroom.sp (`signoff sim signoff/lift.toml headroom --corner CORNER --schematic` at slow, slow_hot, fast and fast_cold, each with its own passives and iref). Mfx and Mfd, diodes in weak inversion, and Mfoldt, in triode at 1.08 V by design, are left out (see lift_geomean, which lists every device).

| Least margin at rest (mV) | slow (1.08 V, -20 C) | slow_hot (1.08 V, 85 C) | fast (1.32 V, 85 C) | fast_cold (1.32 V, -20 C) |
|---|---|---|---|---|
| cell 1, saturated devices | 61 (Mobb) | 47 (Mfoldc) | 31 (Mfoldc) | 52 (Mx) |
| cell 1, averager Vds | 233 (Ma1_nm) | 17 (Ma1_pm) | 173 (Ma3_nr) | 233 (Ma3_pm) |
| cell 2, saturated devices | 61 (Mobb) | 47 (Mfoldc) | 31 (Mfoldc) | 52 (Mx) |
| cell 2, averager Vds | 233 (Ma1_nm) | 17 (Ma1_pm) | 173 (Ma3_nr) | 233 (Ma3_pm) |
| lift_output, saturated devices | 124 (Mrep0) | 101 (Ma1) | 110 (Mbias0) | 151 (Mta) |

## Calibrated channel

The figures of this section and of the crossings below are of the first version, with its cascoded nmos output in lift_geomean. The calibrated channel with the cascoded fold sinks is given in lift_geomean (Crossing asymmetry and the fold offset, run C5).

benches/calibration.sp, whole channel with the logic from power-up, schematic, `signoff sim signoff/lift.toml calibration --corner CORNER`:

| Figure | typ | slow | fast |
|---|---|---|---|
| code_loop | 34 | 43 | 29 |
| f0_cal_mhz | 1.019 | 1.041 | 1.001 |
| f3db_ratio | 1.271 | 1.266 | 1.267 |
| power_mw | 0.242 | 0.195 | 0.297 |

With rhigh leads and the first-cut lift_geomean the slow corner gave code 40, f0_cal 1.039 MHz, f3db_ratio 1.274 and 0.188 mW. The wide-swing biases alone (averager tails still at W = 1 um) gave code 32, 1.015 MHz, 1.260 and 0.237 mW at typ, code 40, 1.036 MHz, 1.258 and 0.189 mW at slow and code 28, 1.002 MHz, 1.261 and 0.294 mW at fast.

## Tuning range

f0 of the whole channel (vin to vout) against the DAC code with done high, from benches/tuning.sp with the drawn core extracted (capacitance only) and lift_geomean's cascoded fold sinks, `signoff sim signoff/lift.toml tuning --corner typ,slow,fast,slow_hot,fast_cold`. f0 rises monotonically with code at every corner.

| Code | typ | slow | fast | slow_hot | fast_cold |
|---|---|---|---|---|---|
| 0 | 0.413 | 0.360 | 0.461 | 0.280 | 0.618 |
| 16 | 0.774 | 0.717 | 0.805 | 0.523 | 1.138 |
| 32 | 0.986 | 0.930 | 1.003 | 0.666 | 1.439 |
| 48 | 1.141 | 1.088 | 1.146 | 0.771 | 1.659 |
| 64 | 1.264 | 1.215 | 1.256 | 0.862 | 1.833 |
| 80 | 1.365 | 1.321 | 1.341 | 0.945 | 1.975 |
| 96 | 1.449 | 1.413 | 1.403 | 0.998 | 2.092 |
| 112 | 1.520 | 1.496 | 1.442 | 1.020 | 2.189 |
| 127 | 1.578 | 1.570 | 1.458 | 1.029 | 2.263 |

Row f0_lowest_code holds at every corner. Row f0_highest_code is missed at slow_hot (1.029 MHz against 1.3 MHz), where the curve flattens from code 96 because the averagers' VX device runs out of Vds. That is the Vov_x window, which the range switch of the architecture is meant to close and which was not built.

## Crossings of the box

The two crossings of the tuning rows were run on this version (`signoff sim signoff/lift.toml tuning`, schematic, iref is each corner's own):

| Crossing | Command | f0 at code 0 (MHz) | f0 at code 127 (MHz) | Row |
|---|---|---|---|---|
| ss, 1.08 V, 85 C, wcs, iref 4.5 uA | `--corner slow --at temp=85` | 0.275 | 1.049 | f0_highest_code missed (1.3 MHz) |
| ff, 1.32 V, -20 C, bcs, iref 5.5 uA | `--corner fast --at temp=-20` | 0.581 | 2.276 | f0_lowest_code met (0.75 MHz) |

At ss and 85 C f0 is 0.874, 0.959, 1.016, 1.040 and 1.049 MHz at codes 64, 80, 96, 112 and 127, so it stops following sqrt(I0) above code 96, as in the first cut (1.065 MHz at code 127 there with the wide-swing biases and the first-cut tails). The cause is the span of Vov_x. At that crossing the loop's code near 1 MHz is 88 (benches/headroom.sp), where I0 is about 0.9 (0.81 + 88 x 0.125) = 10.6 uA and Vov_x = I0 / (2 pi f0 C) is about 0.77 V with C = 2.2 pF. vx then sits so high that the VX device of each main averager keeps 26 mV of Vds at rest and 7 mV at code 127 (wi_vds_top_mv), and the cell leaves its square law. More I0 cannot help there. If the square law held, 1.3 MHz would need I0 = 7.9 uA x (1.3 / 0.874)^2 = 17.5 uA at iref 4.5 uA (from code 64), which is I0(127) = 19.5 uA at the nominal 5 uA against 16.7 uA now, and Vov_x would be 0.97 V, which cannot fit under 1.08 V.

The lever is beta_Y against C (the averaged Y device and the XY device against the state capacitors), because Vov_x at 1 MHz is proportional to C / beta_Y whatever the DAC does. Doubling beta_Y and beta_XY (four-unit XY devices and unit Y replicas) would halve Vov_x to about 0.49 V at 1.3 MHz at that crossing, and the DAC would then need I0 at code 127 of at least 9.7 uA and I0 at code 0 of at most 0.67 uA at the nominal 5 uA of iref (an ILSB of about 0.071 uA), because f0 at code 0 at ff and -20 C would rise by sqrt(2) to about 0.82 MHz with the present I0(0). These numbers are square-law estimates from the runs above and were not simulated. The change doubles the output mirrors' current and was not made here.

## Design failures met

- Lead resistor material. The rppd lead resistors (L = 32.5 um) gave f3db_ratio 1.286, 1.356 and 1.218 in the calibrated channel at typ, slow and fast, because rppd (+170 ppm/K) does not follow the averagers' rhigh degeneration (-2300 ppm/K). rhigh leads of W = 1 um, L = 5.6 um gave 1.274 at slow with the first-cut lift_geomean, and 1.271, 1.266 and 1.267 with the present one (calibrated channel above).
- Lead resistors. With L = 30 um (about 8 kOhm) f3db_ratio was 1.331 at fast, over the 1.33 limit, and 1.244 at slow. L = 32.5 um moved every corner down by 0.015 to 0.018. L = 33 um gave 1.248, 1.223 and 1.313. These figures are from the earlier averagers. With the degenerated averagers L = 32.5 um leaves 0.037 of margin at slow and 0.030 at fast.
- False states at the top code. With undegenerated averagers in lift_geomean the operating point at I0 = 3.34 iref settled with v1 343 mV (typ) and 259 mV (fast) below u, and the channel's f0 went 7.2, 1.96, 0.75 and 0.57 MHz at codes 80 to 127 at typ. A .nodeset of v1 and v2 near the state level did not move the solver off that state. The averagers were degenerated (see lift_geomean), and the operating point at the top code now stays within 31 mV of u at every corner.

## Open items

- f0_highest_code is missed at slow_hot (1.029 MHz against 1.3 MHz, extracted core, see lift_geomean).
- The drawn core with the cascoded fold sinks matches the schematic in LVS (`signoff extract signoff/lift_core.toml lift_biquad`), and its area grew to 276,060 um2 (760 by 363 um) with the two rows of sink units in each cell.
- Rows core_sat_margin and core_wi_vds are missed (see lift_geomean).
- The transient from power-up at the highest codes has not been run.
