# LIFT model

The model of one LIFT channel is the Python package model/ (numpy only). Its parameters are fitted at each corner by the model bench, `python3 scripts/bench.py model`, which simulates the blocks through the corner's header and netlist and writes params.json into its run folder (build/signoff/lift.sim.model/spec/model/CORNER/params.json for `signoff sim signoff/lift.toml model --corner CORNER`). The bench then compares the model's f0 at code 64 with an AC run of the whole channel on the extracted core, and prints the model's own figures, among them its calibrated code and its THD. The THD records, the calibration-yield histogram and the logic bench read params.json through `model.load`.

## Equations

The biquad follows the state equations of the reference paper "1V Square-Root Domain Low-Pass Filter using Translinear Loop Technology in Biomedical Engineering" (Section 2, equation 19). With I = beta/2 (v - VT)^2 the state current of a node, node 1 gets sqrt(I0 IU) - sqrt(I0 I2) and node 2 gets sqrt(I0 I1) - sqrt(I0 I2), each into its capacitor. Each geometric-mean cell is taken as

iout = G(vp) - G(vn), G(v) = gm(I0) (v - Vq) (1 + k2 (v - Vq) + k3 (v - Vq)^2)

where Vq is the state level at rest. In square law k2 = k3 = 0 and gm(I0) = sqrt(beta I0). gm(I0) over the code range is the square-law residue against I0, and k2 and k3 are the cells' departure from square law over the tone's swing, a fitted correction to sqrt(IX IP) (Section 3.2).

Small-signal, each cell is a transconductance from its P input, p(s) = gm(I0) (1 + z s) / (1 + a s + b s^2), fitted at six codes and interpolated in log I0, and one from its N input, n(s) = p(s) r(s), with the ratio r(s) fitted at code 64. Each state node has the admittance

Y(s) = s C / (1 + s R C) + s Cout + gout

of the capacitor C behind its lead resistor R and of the cell's output, and each node carries the inputs on it: cell 2's P input on node 1, and both cells' N inputs and lift_output's input on node 2. The state equations Y1 v1 = p1 u - n1 v2 and Y2 v2 = p2 v1 - n2 v2 give

v2 / u = p1 p2 / (Y1 Y2 + Y1 n2 + n1 p2)

and the channel's response is that of lift_input (vin to u) times v2 / u times that of lift_output (v2 to vout), each a fitted rational response of the same form. f0 is the first 90 degree lag of this response and Q is its gain at f0 over its DC gain. An offset os1 at the input of cell 1 moves both states by -os1, which reaches the output DC one for one, and both cells then work at that level of their curve G.

The cells are fitted on their schematics, and the extracted core moves f0 against them by an amount that changes with the code and the corner (up to 6 % at code 0 and 3 % near the calibrated codes). The model carries this as a scale s(I0) of both cells' transconductance, interpolated in log I0 between three codes (0, 32 and 127) at which the scale brings the model's f0 to that of the whole channel on the extracted core by AC. Codes 16, 48 and 64 are not fitted, so they check the interpolation.

The large-signal transient (`Channel.transient`) integrates

C dv1/dt = G(u - os1) - G(v2) + E(v1), C dv2/dt = G(v1 - os2) - G(v2) + E(v2)

with a fourth-order Runge-Kutta step of 5 ns or less. E(v) is the current that a cell delivers with its P input, N input and output all at v, less its value at the state level, a cubic in v - Vq. It is not a term of the square-root domain, but it is what moves the output DC with the level and what sets most of the THD: with the output conductance and its bend, the cell cannot hold v2 = u exactly. u and vout are taken through the DC curves of lift_input and lift_output, each a cubic about its centre, u = Vq + g (x + a2 x^2 + a3 x^3) with x = vin - vmid, and likewise for vout against v2 - Vq.

The DAC gives I0 = (13 + N + 2 code) units while the loop searches (done low) and (14 + 2 code) units after done for a correction N of zero or more, so done rounds by half an LSB and removes the N units. This version has N = -2: the two correction units dump during the search and join at done, so I0 is (13 + 2 code) and then (16 + 2 code) units. A mismatch draw puts the correction cell's error on the side of done where it conducts. The model uses the fitted straight lines of I0 against code with done low and high. In a mismatch draw every cell of the DAC (the base, each bit, the rounding and the correction cell) gets an error of sigma_unit times the unit current times sqrt(units), each output its own.

The tone is a square wave of half step h at vin, so vout at the strobe is the sum of its odd harmonics through the response, (4 h / pi k) |H(k f)| sin(2 pi k f t + arg H(k f)), for 64 harmonics. This is computed from the transfer function, not fitted. The comparator sees vout a quarter tone period after each edge, less its preamplifier's delay, against the mean, which is vout's DC plus the averager's offset plus its ripple. The ripple is the same harmonic sum through the response times the averager's response, which is fitted as a rational response of lift_averager driven by lift_output. To the linear level at each strobe the search adds the residue of the transistors under the tone: vout at the strobes of the whole channel on the extracted core, driven by the tone at codes 24, 32 and 40 (done low), against vout's own mean over the period, less the model's linear level at the same code. The residue is linear in the code between the codes read and held beyond them. It is read on the nominal channel and held for every mismatch draw. That holds because lift_output's degenerated pairs keep the residue from following a sample's offsets; the first version's output stage steered its pairs fully under the tone and made the residue follow each sample's output DC error, which the model did not carry (finding V6). doc/records/yield.md sets the model's draws beside the transistors' samples. cmp is high when vout - mean + offset > 0. After a rising edge a high cmp votes to clear the trial bit and after a falling edge a low cmp does. Three or four clear votes of the four strobes of the last two tone periods clear the bit, and a 2:2 tie keeps it. A bit is therefore cleared only where both edges' votes agree, which makes every offset one-sided: the search ends where vout - mean at the strobe reaches the ripple plus the size of the offsets.

Output noise is taken from .noise of the channel at the model's calibrated code (benches/noise.sp, 1 kHz to 1 MHz). ngspice has no periodic noise analysis, so for the clocked comparator path this is an estimate. `loop.calibrate` with an rng adds it as a random sample at each strobe.

## Parameters and their block runs

Every parameter comes from the block runs of the bench at the same corner, through the corner's header and netlist. The cells listed for the bench put lift_biquad on its extraction (the channel runs) and lift_geomean, lift_output and the other blocks on their schematics (the block runs). Two of the channel runs on the extracted core are block runs of the model too, because they carry what the schematic cells cannot. The AC at codes 0, 32 and 127 gives the extraction's gm scale, and the tone at codes 24, 32 and 40 gives the residue of the transistors' strobe levels. The comparisons of the model against the transistors are made at other codes (f0 at codes 16, 48 and 64) or with other benches (code_loop, THD).

| Parameter | Block run | Fit |
|---|---|---|
| dac.i0_ua, dac.i0_cal_ua, dac.unit_ua, dac.correction_units | benches/model_channel.sp: lift_bias and lift_dac into the extracted core, I0 read at i0a and i0b, codes 0, 64 and 127 with done low and high (operating points) | straight line per done state; unit = slope / 2, N from the intercept |
| dac.sigma_unit | benches/model_mismatch.sp: eight copies of lift_bias and lift_dac at code 64, each output into a lift_geomean cell, with the kit's mismatch sections | sigma of i0a / i0b - 1 times sqrt(units / 2) |
| geomean gm_us, zero_ns, lag_ns, lag2_ns2 against i0_ua | benches/model_blocks.sp: lift_input drives cell 1's P input, its N input and output are held at the rest level, I0 from lift_bias and lift_dac at codes 0, 16, 32, 64, 96 and 127, AC from 1 kHz to 10 MHz | rational fit at each code |
| geomean.n_over_p | the same deck at code 64 with only the N input moved | rational fit of the ratio |
| geomean.shape (k2, k3) | the same deck, vin swept 0.3 V each way at code 64 | cubic fit of iout against vp - vn within 0.2 V |
| geomean.output_current_ua | the same deck, cell 2 with both inputs and its output at one level from one source, swept from 0.3 to 0.75 V at code 32 | cubic of the output current about the state level within 0.15 V |
| geomean.extraction_i0_ua, geomean.extraction_scale | benches/model_channel.sp: vin to vout of the channel on the extracted core by AC at codes 0, 32 and 127, done high | gm scale that gives the AC f0 at each code (four passes) |
| biquad.input_shape | the DC sweep of vin above, u against vin | cubic about vmid within 0.1 V, terms over the linear one |
| biquad.output_shape | benches/model_blocks.sp, v2's source swept from 0.3 to 0.75 V | cubic of vout about the state level within 0.1 V, terms over the linear one |
| tone.residue_codes, tone.residue_rising_mv, tone.residue_falling_mv | benches/model_tone.sp: the channel on the extracted core with cal high and the tone through its kit buffer, 3.25 us at codes 24, 32 and 40, done low | vout a quarter period after each edge of the third tone period, against vout's mean over that period, less the model's linear level |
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
| model.distortion.channel_thd_pct(channel, code, amplitude_v=0.05, freq_hz=1e5, offset_v=0.0) | THD in % of the transient with a sine at vin, done high |

params.json holds corner, vdd and temp, and the tables dac, geomean, biquad (with f0_hz and q at every code), tone, comparator, averager, noise, loop (the model's calibrated code and f0) and budget. The keys below were added in this version. Each is optional in `model.load`, so a table without them is read as before (no extraction scale, no output current, straight stages and no residue).

| Key | Unit | Meaning |
|---|---|---|
| geomean.extraction_i0_ua | uA | I0 of the codes at which the extraction's scale was fitted |
| geomean.extraction_scale | | gm scale at each of them |
| geomean.output_current_ua | uA/V, uA/V^2, uA/V^3 | terms of E(v) in v - Vq |
| biquad.input_shape, biquad.output_shape | 1/V, 1/V^2 | second- and third-order terms of each stage's DC curve over its linear term |
| tone.residue_codes | | codes of the tone runs, done low |
| tone.residue_rising_mv, tone.residue_falling_mv | mV | residue at the strobe after a rising and after a falling edge (not negated) | The averager table is lift_averager, the mean of vout that the comparator sees. The offsets of the cells' own voltage averagers, which reach the output DC multiplied by about 2(1 + b/a), are held as geomean.offset_mv and geomean.sigma_mv, referred to the cell's input, where they were measured. The model's sign of comparator.offset_mv is that of the decision rule above, so it is the negative of the threshold that the comparator bench prints as offset_mv.

## Results

The figures in the first table below are from the model bench (`signoff sim signoff/lift.toml model`) in the CI run of this version, with lift_output's degenerated pairs and the DAC's correction of two units added at done: the channel runs on the extracted core, and the blocks on their schematics. typ is tt, 1.2 V, 27 C, slow is ss, 1.08 V, -20 C with the passives at wcs and iref 4.5 uA, and fast is ff, 1.32 V, 85 C with the passives at bcs and iref 5.5 uA. The bench takes 3 to 3.5 minutes a corner on one thread (2 min 59 s at typ, 3 min 32 s at slow, 2 min 54 s at fast).

| Figure | typ | slow | fast |
|---|---|---|---|
| f0_ac_mhz, code 64, done high (extracted core) | 1.2779 | 1.1858 | 1.3223 |
| f0_model_mhz, code 64 | 1.2700 | 1.1793 | 1.3125 |
| f0_error_signed_pct | -0.62 | -0.55 | -0.74 |
| q_model, code 64 | 1.002 | 0.973 | 1.016 |
| code_model (the model's search) | 32 | 41 | 27 |
| f0_cal_model_mhz | 1.0020 | 1.0041 | 0.9900 |
| thd_code_model, thd_model_pct | 32, 0.293 | 41, 0.251 | 28, 0.140 |
| dac.unit_ua | 0.0626 | 0.0560 | 0.0690 |
| dac.correction_units | 0.05 | -0.00 | 0.10 |
| dac.linearity_pct | 0.27 | 0.30 | 0.42 |
| dac.sigma_unit (%) | 7.62 | 8.08 | 7.08 |
| gm_us at code 64, schematic cell (with the extraction's scale) | 18.31 (18.39) | 18.83 (19.22) | 16.96 (16.68) |
| gm / sqrt(I0) code 0, 64, 127 (uS/sqrt(uA)), schematic cell | 5.74 / 6.10 / 5.90 | 5.73 / 6.66 / 6.63 | 5.57 / 5.37 / 4.92 |
| geomean.extraction_scale, codes 0, 32, 127 | 0.994, 1.013, 0.994 | 1.018, 1.030, 1.012 | 0.956, 0.991, 0.975 |
| geomean.shape k2, k3 (1/V, 1/V^2) | 0.022, -0.127 | 0.008, -0.823 | 0.102, -0.136 |
| geomean.output_current_ua (uA/V, uA/V^2, uA/V^3) | -0.12, -1.05, -5.2 | -0.08, -1.13, -7.4 | -0.14, -0.58, -9.1 |
| biquad.input_shape (1/V, 1/V^2) | -0.031, 1.90 | -0.020, 0.51 | -0.011, 1.26 |
| biquad.output_shape (1/V, 1/V^2) | 0.003, -0.03 | -0.003, 0.03 | 0.010, -0.11 |
| tone.residue_rising_mv, codes 24, 32, 40 | -0.3, +0.5, +3.1 | -0.5, -1.1, +0.0 | +1.1, +2.6, +5.5 |
| tone.residue_falling_mv, codes 24, 32, 40 | +0.0, +2.6, +3.3 | -0.3, +2.0, +3.0 | -0.2, +2.6, +3.8 |
| geomean.state_v | 0.5155 | 0.5303 | 0.5082 |
| geomean.offset_mv, sigma_mv | -0.41, 23.6 | -0.32, 25.8 | -0.54, 22.0 |
| biquad.c_f (pF), r_lead_ohm | 2.0051, 8434 | 2.2045, 11687 | 1.8057, 5561 |
| biquad.c_node_f, load1_f, load2_f (fF) | 49.7, 22.6, 76.5 | 49.8, 22.2, 74.8 | 50.4, 23.1, 78.9 |
| tone.half_step_v | 0.0999 | 0.0899 | 0.1098 |
| comparator.offset_mv, sigma_mv | -0.014, 2.12 | -0.103, 2.00 | 0.004, 2.28 |
| comparator.delay_ns | 0.384 | 0.475 | 0.304 |
| averager.offset_mv, sigma_mv | 0.0065, 0.00001 | 0.0011, 0.00000 | 0.0683, 0.00013 |
| averager.ripple_mv | -0.317 | -0.073 | -1.129 |
| noise.uvrms (estimate) | 1253 | 1336 | 1150 |

f0_error_pct = |100 (f0_model(64) - f0_ac(64)) / f0_ac(64)| is printed as a size, because the locked row model_f0 has a lone maximum of 3 % and would let any negative error pass. The signed figure is printed beside it as f0_error_signed_pct, positive where the model's f0 is the higher. The row is met at the three corners. Code 64 is not one of the codes at which the extraction's scale is fitted, so the row still checks the model. gm / sqrt(I0) against the code is the square-law residue over the code range, which the model takes from the six fitted codes.

### Against the transistors, first version

This table and the next section are of earlier versions, before lift_output's pairs were degenerated.

| Figure | typ | slow | fast |
|---|---|---|---|
| code_loop (calibration bench) against code_model | 30 / 30 | 37 / 37 | 27 / 27 |
| f0 by AC at code_loop (MHz) against f0_cal_model_mhz | 0.9874 / 0.9862 | 1.0094 / 1.0062 | 0.973 / 0.9700 |
| error of f0_cal_model (%) | -0.12 | -0.32 | -0.31 |
| f0 error against the tuning curves at code 16 (%) | -0.47 | -0.42 | -0.67 |
| at code 32 (%) | -0.05 | +0.01 | +0.01 |
| at code 48 (%) | -0.71 | -0.69 | -0.77 |
| THD, thd bench (extracted core) against thd_model_pct (%) | 0.35 / 0.262 | 0.47 / 0.271 | 0.28 / 0.214 |
| ratio | 1.34 | 1.73 | 1.31 |

The tuning curves are doc/records/f0_code.md, by AC on the extracted core with done high. Code 32 is one of the extraction's fitted codes and agrees by construction, while codes 16 and 48 lie between fitted codes and are 0.4 to 0.8 % low at every corner. Between the fitted codes the model's f0 follows the interpolation of the scale in log I0, which is not exactly the shape of the extraction's move.

The model's THD is from `model.distortion.channel_thd_pct` on each run's params.json, the transient at the code nearest 1 MHz with 100 mVpp at 100 kHz at vin (harmonics 2 to 7 of the last 10 of 20 periods). It is under the transistors' at every corner, most at slow. With vin's DC moved by +-40 mV the model gives 0.57 and 0.94 % at typ, against 1.48 % both ways in the common-mode record, so the model carries the rise of THD with the level but not all of it. The cells' lag against the level, found in the development runs of the attempts below, is left out of the transient.

### Five corners, with the second version's DAC and input stage

`signoff sim signoff/lift.toml model calibration --corner typ,slow,fast,slow_hot,fast_cold` after lift_dac began to turn off its dumping cells after done and lift_input to take vin's own DC, before lift_output's pairs were degenerated:

| Figure | typ | slow | fast | slow_hot | fast_cold |
|---|---|---|---|---|---|
| f0_error_signed_pct, code 64 | -0.64 | -0.62 | -0.73 | -0.48 | -0.61 |
| code_loop against code_model | 31 / 31 | 37 / 37 | 28 / 27 | 107 / 94 | 9 / 9 |
| f0 by AC at code_loop against f0_cal_model_mhz | 0.9922 / 0.9915 | 1.0049 / 1.0018 | 0.9773 / 0.9627 | 1.0384 / 1.0117 | 0.9646 / 0.9562 |
| error of f0_cal_model (%) | -0.07 | -0.31 | -1.49 | -2.57 | -0.87 |

The row model_f0 holds at the five corners. The model's search lands on the loop's code at typ, slow and fast_cold, one code lower at fast and 13 codes lower at slow_hot, where the core leaves its Vov_x window and the tuning curve flattens above code 96 (rows f0_highest_code and core_wi_vds, pending). Why the model's calibrated f0 sits 0.9 to 1.5 % low at fast and fast_cold, against 0.3 % or less at the first three corners before, was not analysed.

### Five corners, with lift_output's degenerated pairs and the correction of -2 units

The model and calibration benches in the CI run of this version (drawn core extracted):

| Figure | typ | slow | fast | slow_hot | fast_cold |
|---|---|---|---|---|---|
| f0_error_signed_pct, code 64 | -0.62 | -0.55 | -0.74 | -0.48 | -0.56 |
| code_loop against code_model | 31 / 32 | 40 / 41 | 27 / 27 | 87 / 87 | 10 / 10 |
| f0 by AC at code_loop against f0_cal_model_mhz | 0.9913 / 1.0020 | 0.9993 / 1.0041 | 0.9927 / 0.9900 | 0.9999 / 0.9882 | 1.0045 / 0.9976 |
| error of f0_cal_model (%) | +1.08 | +0.48 | -0.27 | -1.17 | -0.69 |

The model's search lands on the loop's code at fast, slow_hot and fast_cold and one code above it at typ and slow. Its residue under the tone is now a few mV at codes 24 to 40, against up to 15 mV with the first version's output stage, whose compression it carried.

The model's fit reads the DAC's correction from the intercept with done low alone (model.fit.dac_tables), so with this version's correction, which joins at done, it finds about 0 units and a base of 15 units with done high in place of 13 + 2. Its nominal I0 tables are the measured lines and are right; its mismatch draws leave out the error of the two correction units on their own (2 of about 78 units at the calibrated code at typ) and draw a base of 13 units. This is listed in signoff/pending (model_correction_fit).

## Error budget of calibrated f0

The terms are computed by model.budget from the model's own transfer function, the transistors' residue under the tone and the model's search, at each corner's params.json of the runs above, and the bench prints them as budget_*. Each term is the move of f0 that it adds to the ones before it, in the order of the architecture's error table. The harmonics term is the strobe's zero against the sine's 90 degrees. The large-signal residue and the tie rule are the transistors' residue at the model's calibrated code, over the strobe level's slope. Under the tie rule the search ends where the later of the two edges' votes turns, so the tie term is the mean of the rising and falling residues less the smaller one. A table without a residue takes both terms from the model's transient under the tone against one of a twentieth of its size, as the first version did. The offsets and ripple take the search to where the level reaches the ripple plus the size of the offsets. Quantization is the search's code against that point, with done low, and the correction is done high against done low at the same code. The random term draws the comparator's and the mean's random offsets (4000 draws, fixed seed) about the systematic offset, one-sided under the tie rule. The strobe is taken at exactly a quarter tone period after each edge, so the strobe-timing part of the error table's line is not in the model. The tone and the strobe both leave the logic through kit buffers, whose delays are taken as equal.

| Term (%) | typ | slow | fast |
|---|---|---|---|
| square-wave harmonics at the strobe | -2.32 | -2.35 | -2.36 |
| large-signal residue of the tone (transistors) | +0.47 | +0.74 | -0.18 |
| preamplifier delay | +0.13 | +0.15 | +0.10 |
| tie rule against the rising/falling asymmetry | +0.71 | +0.74 | +0.57 |
| comparator and averager offsets, averager ripple | -0.14 | +0.01 | -0.50 |
| quantization of the search | -0.37 | -0.16 | -0.54 |
| rounding and correction at done | +1.77 | +1.34 | +1.94 |
| sum of the systematic terms | +0.26 | +0.47 | -0.96 |
| random offset, mean | +0.77 | +0.75 | +0.80 |
| random offset, 95th percentile | +1.91 | +1.91 | +2.02 |
| strobe level's slope (mV per %) | 2.16 | 2.00 | 2.19 |

The harmonics term is -2.3 to -2.4 % at each corner, larger than the -1.5 % of an ideal Q = 1 biquad (the test of model.budget checks that case), because the stages' and cells' lags change the response at the tone's harmonics. With lift_output's degenerated pairs the large-signal residue of the tone is +0.5, +0.7 and -0.2 % at typ, slow and fast, against +2.9, +4.1 and +0.7 % with the first version's output stage, and the tie rule against the rising/falling asymmetry gives +0.6 to +0.7 %. The correction at done, now two units added, gives +1.3 to +1.9 % and takes out most of the harmonics term. The residue is taken at the calibrated code while the search's point lies between codes, so the quantization term also carries the residue's change over that step. The random offset's mean and 95th percentile are +0.8 % and +1.9 to +2.0 %, with the comparator's sigma of 2.0 to 2.3 mV from this run's mismatch deck against 1.1 to 1.6 mV in the earlier run.

## Attempts at model_f0

The row was met with the first fit, missed at fast with the second, and met again with the fourth, fifth and sixth. Each attempt is f0_error_signed_pct from `signoff sim signoff/lift.toml model --corner CORNER` against the extracted core, unless it says schematic (`--schematic`, the core on its schematic too).

| Attempt | typ | slow | fast |
|---|---|---|---|
| 1. cells from their P input only, with their output admittance, the lead resistor and both stages (typ and slow with the plain least-squares fits) | +0.03 | -1.51 | +2.34 |
| 1, against the schematic core | | +1.01 | |
| 2. the N input's own response added (Yn / Yp of 0.986 at DC at typ) | +1.13 | | +3.25 |
| 2, against the schematic core | +1.99 | | +2.36 |
| 3. lift_output's input admittance on node 2 (35 fF) added, and the drawn core's wiring on v1, c1, v2 and c2 read from the extracted netlist (103, 23, 152 and 21 fF at fast); typ is computed from attempt 2's params.json with the wiring added | -5.3 | | -4.57 |
| 4. as 3 without the drawn wiring | +0.42 | -1.19 | +2.45 |
| 4, against the schematic core | | | +1.55 |
| 5. the cells' P and N inputs as loads on the state nodes | -1.08 | -2.55 | +0.75 |
| 5, against the schematic core | -0.25 | -0.26 | -0.13 |
| 6. as 5 with the extraction's gm scale fitted at codes 0, 32 and 127 (this version) | -0.68 | -0.66 | -0.83 |

The state nodes of attempts 1 to 4 carried no input of the cells. The N input had been read with cell 2's two inputs on the same node, which moves them together, so their gates were bootstrapped and read about 6 fF. Each input is now read at a sense source of its own with the other input held, as the state equations drive it, and gives 22 fF for a P input and 22 fF for an N input at typ. With them the model follows the schematic core within 0.3 %.

The drawn wiring moves the model the wrong way, although the extracted core's nodes do carry it. The cells are fitted on their schematics, where every kit device is simulated with pre_layout=1, which adds the kit's estimate of the layout's overlap capacitance, while the extracted devices are simulated with pre_layout=0 beside their drawn wiring. With both the estimate and the wiring the parasitics count twice, so the model keeps the estimate and leaves the drawn wiring out. The extraction moves f0 at code 64 by +0.5 %, +1.9 % and -1.1 % (typ, slow, fast) against the schematic core, and by other amounts at other codes (-1.1 to +6 % at code 0, against the first version). The sixth attempt takes this move from the extracted core itself, as the gm scale of the equations, at three codes that do not include 64.

## Attempts at calibrated f0 and THD

The first version's search landed 1 to 2 codes under the loop's and its THD was 30 times under the transistors'. Each attempt below is from `signoff sim signoff/lift.toml model --corner CORNER` (channel runs on the extracted core, blocks on their schematics). The transistors' figures are those of the calibration bench (code_loop, and f0 by AC at that code, 30 / 37 / 27 and 0.987 / 1.009 / 0.973 MHz at typ / slow / fast), of the tuning curves (doc/records/f0_code.md) and of the thd bench (0.35 / 0.47 / 0.28 %). The model's THD is that of its transient at the code nearest 1 MHz, 100 mVpp at 100 kHz.

| Attempt | code_model (typ, slow, fast) | f0_cal_model_mhz | worst f0 error at codes 16, 32, 48 (%) | THD (%) |
|---|---|---|---|---|
| 0. first version | 29, 36, 25 | 0.962, 0.968, 0.959 | -1.5, -3.0, +1.7 | 0.013, 0.014, 0.055 |
| 1. extraction's gm scale at codes 0, 32 and 127, and the cells' output current E(v) | 28, 33, 26 | 0.961, 0.965, 0.957 | -0.71, -0.69, -0.77 | 0.210, 0.206, 0.148 |
| 2. as 1 with the stages' DC curves, and the tone's residue read at code 32 | 30, 40, not run | 0.986, 1.036 | as 1 | 0.262, 0.271, 0.214 |
| 3. as 2 with the residue read at codes 24 and 40, linear between | 30, 36, 27 | 0.986, 0.996, 0.970 | as 1 | as 2 |
| 4. as 2 with the residue read at codes 24, 32 and 40 (this version) | 30, 37, 27 | 0.986, 1.006, 0.970 | as 1 | as 2 |

The terms were found with the development runs below, at typ, code 32, the cells on their schematics and the channel on the extracted core.

- lift_geomean with its P input, N input and output tied to one swept source. The transconductance from the P input moves by less than 0.8 % from 0.42 to 0.60 V (13.68 to 13.57 uS), so the cell's gain hardly depends on the level at DC. The output current at equal pins goes from +2.3 nA at 0.44 V to -24 nA at 0.60 V, with a bend of -1.8 uA/V^2 at the state level. Against a gm of 13.6 uS that bend alone gives an HD2 of about 0.16 % at 100 mVpp, which is also the bend of vout - vin against vin's DC in the common-mode record. The first version had no such term, so its THD came only from k2 and k3, which hardly act when both inputs move together.
- The same cell with the three pins swung 50 mV at 100 kHz. The output current's second harmonic is 1.06 nA, exactly as from the DC curve, so E(v) is taken as static.
- The same cell by AC at five levels. Its phase at 900 kHz goes from 2.8 degrees of lag at 0.435 V to 0.2 degrees at 0.595 V. This is not in the model, whose cells are linearised at the rest level.
- lift_input in calibration with the tone through a kit buffer and cell 1's P input as its load. Its step response lags the fitted linear response by the equivalent of 0.8 ns on both edges (0.25 % of f0), which is not carried either.
- The channel driven through vin by a square wave of +-5 mV (cal low) and by the tone (cal high). Scaled to the tone's step, the linear level at the strobe is 9.55 mV against the model's 8.66 mV, and under the tone it is 3.80 mV. The tone's size therefore moves the strobe level by -5.8 mV, about 2.8 % of f0, and this large-signal residue is what put the first version's search low. The model's own transient gives only +0.5 mV of it. The residue is taken from the transistors because the causes found above (the cells' lag against the level, the input stage's step) are each a fraction of it and the model's transient has neither.

The residue changes with the code, and at slow more steeply and not in a straight line: read at code 32 alone it put the slow search at 40, and read at 24 and 40 only it put the slow search at 36, with the level at code 37 0.3 mV above zero.

## Planted fault

tests/faults/comparator_pair_width.patch draws M9, the inm device of the comparator's input pair, 22 um wide against 24 um for M8. The project row comparator_offset holds the model bench's comparator.offset_mv within 0.78 mV, which is 0.3 % of f0 at 2.6 mV per %, the share of the error table's line for the comparator's systematic offset, the averager's ripple and the strobe timing.

The fault was applied to a copy of this version (`patch -p1`, `make netlist`) and run with `signoff sim signoff/lift.toml model --corner CORNER`. It fails the row at every corner and moves the model's calibrated code and f0 with it, through the offset's one-sided share under the tie rule.

| Figure | typ | slow | fast |
|---|---|---|---|
| comparator.offset_mv, this version | -0.013 | -0.109 | 0.007 |
| comparator.offset_mv, with the fault | 6.39 | 6.27 | 8.28 |
| comparator.delay_ns, with the fault | 0.473 | 0.564 | 0.403 |
| budget offsets and ripple (%), with the fault | +2.66 | +3.05 | +2.91 |
| code_model, with the fault (this version) | 32 (30) | 39 (37) | 29 (27) |
| f0_cal_model_mhz, with the fault (this version) | 1.0105 (0.9862) | 1.0261 (1.0062) | 0.9947 (0.9700) |

## Failures met

- The first channel deck took a reset and an operating point for each of 18 codes, 1 min 40 s at typ, because each reset parses the extracted core again and each operating point of the whole channel takes about 4.5 s. The code and done sources are now altered in place, the codes are cut to 0, 64 and 127, and the taps are read in the blocks deck. The channel deck takes about 40 s.
- A DC sweep of the code through the bit levels converged in about 20 s a point, so the DAC is read from operating points and fitted as a straight line. The line's worst residue is given as dac.linearity_pct.
- A vector of ngspice's control language lives in the plot that made it, so the supply read after the first operating point was gone after the next analysis and the bit levels came out empty. The supply now enters the control section by .csparam.
- The first fit of the rational responses was plain linear least squares with both sides multiplied by the denominator, which weights each point by s^2 and left the averager's two poles, far below 1 MHz, with a DC gain of 0.52. Its ripple at the strobe read -2.75 mV at typ. The fit now reweights each row by the last denominator (Sanathanan-Koerner, eight passes), and the ripple reads -0.28 mV. The cells' and stages' fits are within 0.15 degrees and 0.4 % of their AC points from 250 kHz to 1.6 MHz.
- The tone's half step was first read as a quarter of tap_hi - tap_lo. The tone switches between tap_hi and tap_lo, so it is half of it (99.9 mV at typ).
- With the planted fault the comparator's threshold lay beyond the first ramp of 8 mV, and beyond the mismatch sweep of 5 mV each way, and the bench stopped with no figure. The ramp now covers 16 mV each way with fine steps within 2 mV of the centre, and the mismatch sweep 20 mV each way.
- With M9 drawn at 20 um the threshold was about 15 mV, past every ramp. The fault draws it at 22 um.
- The comparator deck stopped at typ with 'timestep too small' on iref at a strobe edge near the end of the wider ramp, with a 2 ns step. reltol = 1e-4 in the deck cured it, as the kit's MOS models often need.
- The sweep of the cells' output current, added at the end of the blocks deck, stopped with '&high: no such variable', because the vector was made in the plot of an earlier analysis. It is set again from the supply just before the sweep.
- The first reading of the tone run took the strobe levels against the averager's output. The averager starts at tap_mid and is still settling toward vout's mean under the tone (about 0.5 mV a period at typ), so the two edges' levels came out unequal by about 2 mV. The levels are now read against vout's own mean over the period, and the ripple stays the model's. The filter itself settles within two tone periods (the second and third periods agree within 0.02 mV), so each transient is 3.25 us and the third period is read.
- A 6 us transient of the blocks deck with the tone took 3 minutes, because it carries the comparator, the averager and both cells. The tone is read on the channel instead (about 20 s a code at typ).
- The planted fault at fast_cold. With the five locked corners the fault comparator_pair_width reran the model bench at fast_cold, where benches/model_comparator.sp stopped at 8.6 us with 'timestep too small' on ib_dac, the DAC's bias pin that the deck ends in 100 kOhm. The fault therefore counted as not caught, although comparator_offset_mv read 6.3 to 8.3 mV at the other four corners. A 10 fF wire load on ib_dac and its copy lets the run finish (ngspice on the failed deck, with the fault), and the model bench without the fault gives the same figures as before to the digits printed at every corner (comparator_offset_mv -0.0127 / -0.109 / 0.0071 / -0.0247 / -0.0340 mV at typ / slow / fast / slow_hot / fast_cold, `signoff sim signoff/lift.toml model --corner typ,slow,fast,slow_hot,fast_cold -j 5`).
