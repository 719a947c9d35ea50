# LIFT model

The model of one LIFT channel is the Python package model/ (numpy only). Its parameters are fitted at each corner by the model bench, `python3 scripts/bench.py model`, which simulates the blocks through the corner's header and netlist and writes params.json into its run folder (build/signoff/lift.sim.model/spec/model/CORNER/params.json for `signoff sim signoff/lift.toml model --corner CORNER`). The bench then compares the model's f0 at code 64 with an AC run of the whole channel on the extracted core, and prints the model's own figures. The THD records, the calibration-yield histogram and the logic bench read params.json through `model.load`.

## Equations

The biquad follows the state equations of the reference paper "1V Square-Root Domain Low-Pass Filter using Translinear Loop Technology in Biomedical Engineering" (Section 2, equation 19). With I = beta/2 (v - VT)^2 the state current of a node, node 1 gets sqrt(I0 IU) - sqrt(I0 I2) and node 2 gets sqrt(I0 I1) - sqrt(I0 I2), each into its capacitor. Each geometric-mean cell is taken as

iout = G(vp) - G(vn), G(v) = gm(I0) (v - Vq) (1 + k2 (v - Vq) + k3 (v - Vq)^2)

where Vq is the state level at rest. In square law k2 = k3 = 0 and gm(I0) = sqrt(beta I0). gm(I0) over the code range is the square-law residue against I0, and k2 and k3 are the cells' departure from square law over the tone's swing, a fitted correction to sqrt(IX IP) (Section 3.2).

Small-signal, each cell is a transconductance from its P input, p(s) = gm(I0) (1 + z s) / (1 + a s + b s^2), fitted at six codes and interpolated in log I0, and one from its N input, n(s) = p(s) r(s), with the ratio r(s) fitted at code 64. Each state node has the admittance

Y(s) = s C / (1 + s R C) + s Cout + gout

of the capacitor C behind its lead resistor R and of the cell's output, and each node carries the inputs on it: cell 2's P input on node 1, and both cells' N inputs and lift_output's input on node 2. The state equations Y1 v1 = p1 u - n1 v2 and Y2 v2 = p2 v1 - n2 v2 give

v2 / u = p1 p2 / (Y1 Y2 + Y1 n2 + n1 p2)

and the channel's response is that of lift_input (vin to u) times v2 / u times that of lift_output (v2 to vout), each a fitted rational response of the same form. f0 is the first 90 degree lag of this response and Q is its gain at f0 over its DC gain. An offset os1 at the input of cell 1 moves both states by -os1, which reaches the output DC one for one, and both cells then work at that level of their curve G.

The large-signal transient (`Channel.transient`) integrates C dv1/dt = G(u - os1) - G(v2) and C dv2/dt = G(v1 - os2) - G(v2) with a fourth-order Runge-Kutta step of 5 ns or less, with u and vout taken through the DC gains of lift_input and lift_output.

The DAC gives I0 = (13 + N + 2 code) units while the loop searches (done low) and (14 + 2 code) units after done, so done rounds by half an LSB and removes the correction of N units. The model uses the fitted straight lines of I0 against code with done low and high. In a mismatch draw every cell of the DAC (the base, each bit, the rounding and the correction cell) gets an error of sigma_unit times the unit current times sqrt(units), each output its own.

The tone is a square wave of half step h at vin, so vout at the strobe is the sum of its odd harmonics through the response, (4 h / pi k) |H(k f)| sin(2 pi k f t + arg H(k f)), for 64 harmonics. This is computed from the transfer function, not fitted. The comparator sees vout a quarter tone period after each edge, less its preamplifier's delay, against the mean, which is vout's DC plus the averager's offset plus its ripple. The ripple is the same harmonic sum through the response times the averager's response, which is fitted as a rational response of lift_averager driven by lift_output. cmp is high when vout - mean + offset > 0. After a rising edge a high cmp votes to clear the trial bit and after a falling edge a low cmp does. Three or four clear votes of the four strobes of the last two tone periods clear the bit, and a 2:2 tie keeps it. A bit is therefore cleared only where both edges' votes agree, which makes every offset one-sided: the search ends where vout - mean at the strobe reaches the ripple plus the size of the offsets.

Output noise is taken from .noise of the channel at the model's calibrated code (benches/noise.sp, 1 kHz to 1 MHz). ngspice has no periodic noise analysis, so for the clocked comparator path this is an estimate. `loop.calibrate` with an rng adds it as a random sample at each strobe.

## Parameters and their block runs

Every parameter comes from the block runs of the bench at the same corner, through the corner's header and netlist. The cells listed for the bench put lift_biquad on its extraction (the channel runs) and lift_geomean, lift_output and the other blocks on their schematics (the block runs).

| Parameter | Block run | Fit |
|---|---|---|
| dac.i0_ua, dac.i0_cal_ua, dac.unit_ua, dac.correction_units | benches/model_channel.sp: lift_bias and lift_dac into the extracted core, I0 read at i0a and i0b, codes 0, 64 and 127 with done low and high (operating points) | straight line per done state; unit = slope / 2, N from the intercept |
| dac.sigma_unit | benches/model_mismatch.sp: eight copies of lift_bias and lift_dac at code 64, each output into a lift_geomean cell, with the kit's mismatch sections | sigma of i0a / i0b - 1 times sqrt(units / 2) |
| geomean gm_us, zero_ns, lag_ns, lag2_ns2 against i0_ua | benches/model_blocks.sp: lift_input drives cell 1's P input, its N input and output are held at the rest level, I0 from lift_bias and lift_dac at codes 0, 16, 32, 64, 96 and 127, AC from 1 kHz to 10 MHz | rational fit at each code |
| geomean.n_over_p | the same deck at code 64 with only the N input moved | rational fit of the ratio |
| geomean.shape (k2, k3) | the same deck, vin swept 0.3 V each way at code 64 | cubic fit of iout against vp - vn within 0.2 V |
| geomean.offset_mv, geomean.sigma_mv | operating point of cell 1 at rest, and sixteen cells in benches/model_mismatch.sp with both inputs at the rest level | iout / gm, input-referred |
| biquad.c_f, biquad.r_lead_ohm | a branch of rhigh and cap_cmim with the sizes of lift_biquad's schematic, AC | from its impedance |
| biquad.c_node_f, biquad.g_node_us | cell 1's output admittance with its inputs held, AC | g + s C below 2 MHz |
| biquad.load1_f, biquad.load1_us | cell 1's P input, read at its own sense source while the N input is held, AC | g + s C below 2 MHz |
| biquad.load2_f, biquad.load2_us | lift_output's input, and twice cell 1's N input read while the P input is held, AC | g + s C below 2 MHz |
| biquad.input, biquad.output | lift_input into cell 1, lift_output into lift_averager, an idle lift_comparator and 1 pF, at code 64 | rational fit |
| tone.half_step_v | lift_taps with cal high (operating point) | (tap_hi - tap_lo) / 2 |
| comparator.offset_mv, comparator.delay_ns | benches/model_comparator.sp: lift_comparator with inp from lift_output and inm from lift_averager behind a matched lift_output, strobes every 250 ns through kit buffers | offset from a ramp across the mean (the mean of inp - inm at the last low and the first held high decision, negated for the model's sign), delay of the preamplifier at 1 mV/ns, both as in the comparator bench |
| comparator.sigma_mv | benches/model_mismatch_comparator.sp: eight comparators with the kit's mismatch sections, inp swept 20 mV each way against inm | sigma of the inputs at which the preamplifiers' outputs cross |
| averager.response, averager.offset_mv | the averager of benches/model_blocks.sp, AC and operating point | rational fit, mean against vout at DC |
| averager.sigma_mv | eight copies of lift_averager in benches/model_mismatch.sp | sigma of out against in |
| averager.ripple_mv | computed from the fitted responses at the model's calibrated code | mean's ripple at the strobe after a rising edge |
| noise.uvrms | benches/noise.sp at the model's calibrated code | .noise, an estimate for a clocked circuit |

The random draws are eight copies of each block in one operating point (sixteen cells), with the corner's MOS, resistor, capacitor and HBT sections swapped for the kit's mismatch sections and a fixed seed of 7. The count is fixed. Note that the kit draws one mismatch value for a device with m > 1, so dac.sigma_unit is the unit sigma that gives the measured spread of I0 if the units were independent.

## Interface

| Call | Returns |
|---|---|
| model.load(path) | Channel, from params.json, or ParamsError with a plain message |
| Channel.f0_hz(code, done=True) | the model's small-signal f0 |
| Channel.response(code, freq_hz, done=True) | complex gain of vout over vin |
| Channel.transient(code, time_s, vin_v, done=True) | vout from the large-signal state equations |
| model.loop.calibrate(channel, rng=None) | (code, f0 at that code with done high) |
| model.mismatch.draw(channel, rng) | a Channel with one mismatch draw of the DAC, the cells, the mean and the comparator |
| model.budget.budget(channel) | the terms of calibrated f0's error |

params.json holds corner, vdd and temp, and the tables dac, geomean, biquad (with f0_hz and q at every code), tone, comparator, averager, noise, loop (the model's calibrated code and f0) and budget. The averager table is lift_averager, the mean of vout that the comparator sees. The offsets of the cells' own voltage averagers, which reach the output DC multiplied by about 2(1 + b/a), are held as geomean.offset_mv and geomean.sigma_mv, referred to the cell's input, where they were measured. The model's sign of comparator.offset_mv is that of the decision rule above, so it is the negative of the threshold that the comparator bench prints as offset_mv.

## Results

The figures below are from `signoff sim signoff/lift.toml model --corner CORNER` of this version: the AC at code 64 on the extracted core, and the blocks on their schematics. typ is tt, 1.2 V, 27 C, slow is ss, 1.08 V, -20 C with the passives at wcs and iref 4.5 uA, and fast is ff, 1.32 V, 85 C with the passives at bcs and iref 5.5 uA. The bench takes 2 to 3 minutes a corner on one thread (2 min 12 s at typ when run alone).

| Figure | typ | slow | fast |
|---|---|---|---|
| f0_ac_mhz, code 64, done high (extracted core) | 1.2989 | 1.2465 | 1.3026 |
| f0_model_mhz, code 64 | 1.2848 | 1.2147 | 1.3124 |
| f0_error_signed_pct | -1.08 | -2.55 | +0.75 |
| q_model, code 64 | 1.005 | 0.965 | 1.037 |
| code_model (the model's search) | 29 | 36 | 25 |
| f0_cal_model_mhz | 0.9620 | 0.9683 | 0.9587 |
| dac.unit_ua | 0.0634 | 0.0563 | 0.0703 |
| dac.correction_units | 2.06 | 2.01 | 2.12 |
| dac.linearity_pct | 0.16 | 0.14 | 0.44 |
| dac.sigma_unit (%) | 11.46 | 12.09 | 10.72 |
| gm_us at code 64 | 18.31 | 18.83 | 16.96 |
| gm / sqrt(I0) code 0, 64, 127 (uS/sqrt(uA)) | 5.74 / 6.10 / 5.90 | 5.73 / 6.66 / 6.63 | 5.57 / 5.37 / 4.92 |
| geomean.shape k2, k3 (1/V, 1/V^2) | 0.024, -0.143 | -0.005, -0.659 | 0.104, -0.143 |
| geomean.state_v | 0.5154 | 0.5303 | 0.5086 |
| geomean.offset_mv, sigma_mv | -0.41, 23.4 | -0.31, 26.2 | -0.56, 21.4 |
| biquad.c_f (pF), r_lead_ohm | 2.0051, 8434 | 2.2045, 11687 | 1.8057, 5561 |
| biquad.c_node_f, load1_f, load2_f (fF) | 49.7, 22.6, 79.9 | 49.7, 22.2, 79.0 | 50.4, 23.1, 81.1 |
| tone.half_step_v | 0.0999 | 0.0899 | 0.1098 |
| comparator.offset_mv, sigma_mv | -0.013, 1.26 | -0.109, 1.05 | 0.007, 1.55 |
| comparator.delay_ns | 0.384 | 0.476 | 0.303 |
| averager.offset_mv, sigma_mv | 0.0065, 0.00001 | 0.0011, 0.00000 | 0.0682, 0.00013 |
| averager.ripple_mv | -0.281 | -0.060 | -1.093 |
| noise.uvrms (estimate) | 1254 | 1371 | 1140 |

f0_error_pct = |100 (f0_model(64) - f0_ac(64)) / f0_ac(64)| is printed as a size, because the locked row model_f0 has a lone maximum of 3 % and would let any negative error pass. The signed figure is printed beside it as f0_error_signed_pct, positive where the model's f0 is the higher. The row is met at the three corners, with the least margin at slow. gm / sqrt(I0) against the code is the square-law residue over the code range, which the model takes from the six fitted codes.

Against the core on its schematic (`--schematic`) the same model is within 0.3 % at every corner: -0.25 % at typ (1.2896 against 1.2928 MHz), -0.26 % at slow (1.2207 against 1.2238 MHz) and -0.13 % at fast (1.3157 against 1.3175 MHz). The rest of the error against the extracted core is the extraction's own move of f0 at code 64, +0.5 % at typ, +1.9 % at slow and -1.1 % at fast, which a model fitted to schematic cells does not see (see the attempts below).

The model's own search lands on code_model with f0_cal_model_mhz after done. The calibration bench of this version (README, `signoff run` with the extracted core) gives 0.988, 1.009 and 0.973 MHz on the transistors. The model's search is linear, so the large-signal residue and the tie rule of the budget below are not in its result. With them it predicts 0.966, 0.979 and 0.966 MHz.

## Error budget of calibrated f0

The terms are computed by model.budget from the model's own transfer function, its large-signal transient and its search, at each corner's params.json of the runs above, and the bench prints them as budget_*. Each term is the move of f0 that it adds to the ones before it, in the order of the architecture's error table. The harmonics term is the strobe's zero against the sine's 90 degrees. The large-signal residue and the tie rule compare the strobe levels of the model's transient under the 200 mVpp tone (at 1.2 V) with one of a twentieth of its size, so the transient's own lack of the stages' lags cancels. Under the tie rule the search ends where the later of the two edges' votes turns, so the tie term is the mean of the rising and falling levels less the smaller one. The offsets and ripple take the search to where the level reaches the ripple plus the size of the offsets. Quantization is the search's code against that point, with done low, and the correction is done high against done low at the same code. The random term draws the comparator's and the mean's random offsets (4000 draws, fixed seed) about the systematic offset, one-sided under the tie rule. The strobe is taken at exactly a quarter tone period after each edge, so the strobe-timing part of the error table's line is not in the model; the tone and the strobe both leave the logic through kit buffers, whose delays are taken as equal.

| Term (%) | typ | slow | fast |
|---|---|---|---|
| square-wave harmonics at the strobe | -2.34 | -2.42 | -2.37 |
| large-signal residue of the tone | +0.29 | +1.07 | +0.35 |
| preamplifier delay | +0.13 | +0.16 | +0.10 |
| tie rule against the rising/falling asymmetry | +0.10 | +0.01 | +0.40 |
| comparator and averager offsets, averager ripple | -0.13 | +0.03 | -0.48 |
| quantization of the search | -0.87 | -0.42 | -0.79 |
| rounding and correction at done | -0.62 | -0.53 | -0.64 |
| sum of the systematic terms | -3.45 | -2.11 | -3.44 |
| random offset, mean | +0.47 | +0.39 | +0.53 |
| random offset, 95th percentile | +1.17 | +1.05 | +1.33 |
| strobe level's slope (mV per %) | 2.09 | 1.87 | 2.23 |

The harmonics term is -2.4 % at each corner, larger than the -1.5 % of an ideal Q = 1 biquad (the test of model.budget checks that case), because the stages' and cells' lags change the response at the tone's harmonics. The large-signal residue is largest at slow, where the cells' curve bends most (k3 = -0.66 /V^2). The rising/falling asymmetry is largest at fast. The random offset's mean and 95th percentile are close to the error table's estimate (+0.4 % and +1.0 % at 2.6 mV per %). The model's strobe level moves by 1.9 to 2.2 mV per %, so the same offset moves f0 a little more.

## Attempts at model_f0

The row was met with the first fit, missed at fast with the second, and met again with the fourth and fifth. Each attempt is f0_error_signed_pct from `signoff sim signoff/lift.toml model --corner CORNER` against the extracted core, unless it says schematic (`--schematic`, the core on its schematic too).

| Attempt | typ | slow | fast |
|---|---|---|---|
| 1. cells from their P input only, with their output admittance, the lead resistor and both stages (typ and slow with the plain least-squares fits) | +0.03 | -1.51 | +2.34 |
| 1, against the schematic core | | +1.01 | |
| 2. the N input's own response added (Yn / Yp of 0.986 at DC at typ) | +1.13 | | +3.25 |
| 2, against the schematic core | +1.99 | | +2.36 |
| 3. lift_output's input admittance on node 2 (35 fF) added, and the drawn core's wiring on v1, c1, v2 and c2 read from the extracted netlist (103, 23, 152 and 21 fF at fast); typ is computed from attempt 2's params.json with the wiring added | -5.3 | | -4.57 |
| 4. as 3 without the drawn wiring | +0.42 | -1.19 | +2.45 |
| 4, against the schematic core | | | +1.55 |
| 5. the cells' P and N inputs as loads on the state nodes (this version) | -1.08 | -2.55 | +0.75 |
| 5, against the schematic core | -0.25 | -0.26 | -0.13 |

The state nodes of attempts 1 to 4 carried no input of the cells. The N input had been read with cell 2's two inputs on the same node, which moves them together, so their gates were bootstrapped and read about 6 fF. Each input is now read at a sense source of its own with the other input held, as the state equations drive it, and gives 22 fF for a P input and 22 fF for an N input at typ. With them the model follows the schematic core within 0.3 %.

The drawn wiring moves the model the wrong way, although the extracted core's nodes do carry it. The cells are fitted on their schematics, where every kit device is simulated with pre_layout=1, which adds the kit's estimate of the layout's overlap capacitance, while the extracted devices are simulated with pre_layout=0 beside their drawn wiring. With both the estimate and the wiring the parasitics count twice, so the model keeps the estimate and leaves the drawn wiring out. The extraction then moves f0 at code 64 by +0.5 %, +1.9 % and -1.1 % (typ, slow, fast) against the schematic core, and that is the model's remaining error against the extracted core.

## Planted fault

tests/faults/comparator_pair_width.patch draws M9, the inm device of the comparator's input pair, 22 um wide against 24 um for M8. The project row comparator_offset holds the model bench's comparator.offset_mv within 0.78 mV, which is 0.3 % of f0 at 2.6 mV per %, the share of the error table's line for the comparator's systematic offset, the averager's ripple and the strobe timing.

The fault was applied to a copy of this version (`patch -p1`, `make netlist`) and run with `signoff sim signoff/lift.toml model --corner CORNER`. It fails the row at every corner and moves the model's calibrated code and f0 with it, through the offset's one-sided share under the tie rule.

| Figure | typ | slow | fast |
|---|---|---|---|
| comparator.offset_mv, this version | -0.013 | -0.109 | 0.007 |
| comparator.offset_mv, with the fault | 6.39 | 6.27 | 8.28 |
| comparator.delay_ns, with the fault | 0.473 | 0.564 | 0.403 |
| budget offsets and ripple (%), with the fault | +2.81 | +3.23 | +2.99 |
| code_model, with the fault (this version) | 32 (29) | 39 (36) | 28 (25) |
| f0_cal_model_mhz, with the fault (this version) | 0.9973 (0.9620) | 0.9987 (0.9683) | 0.9948 (0.9587) |

## Failures met

- The first channel deck took a reset and an operating point for each of 18 codes, 1 min 40 s at typ, because each reset parses the extracted core again and each operating point of the whole channel takes about 4.5 s. The code and done sources are now altered in place, the codes are cut to 0, 64 and 127, and the taps are read in the blocks deck. The channel deck takes about 40 s.
- A DC sweep of the code through the bit levels converged in about 20 s a point, so the DAC is read from operating points and fitted as a straight line. The line's worst residue is given as dac.linearity_pct.
- A vector of ngspice's control language lives in the plot that made it, so the supply read after the first operating point was gone after the next analysis and the bit levels came out empty. The supply now enters the control section by .csparam.
- The first fit of the rational responses was plain linear least squares with both sides multiplied by the denominator, which weights each point by s^2 and left the averager's two poles, far below 1 MHz, with a DC gain of 0.52. Its ripple at the strobe read -2.75 mV at typ. The fit now reweights each row by the last denominator (Sanathanan-Koerner, eight passes), and the ripple reads -0.28 mV. The cells' and stages' fits are within 0.15 degrees and 0.4 % of their AC points from 250 kHz to 1.6 MHz.
- The tone's half step was first read as a quarter of tap_hi - tap_lo. The tone switches between tap_hi and tap_lo, so it is half of it (99.9 mV at typ).
- With the planted fault the comparator's threshold lay beyond the first ramp of 8 mV, and beyond the mismatch sweep of 5 mV each way, and the bench stopped with no figure. The ramp now covers 16 mV each way with fine steps within 2 mV of the centre, and the mismatch sweep 20 mV each way.
- With M9 drawn at 20 um the threshold was about 15 mV, past every ramp. The fault draws it at 22 um.
- The comparator deck stopped at typ with 'timestep too small' on iref at a strobe edge near the end of the wider ramp, with a 2 ns step. reltol = 1e-4 in the deck cured it, as the kit's MOS models often need.
