# lift_input

lift_input selects the filter's input (vin, or a calibration tap) and shifts it onto the level of the square-law state devices, so that

u = vrep + (vsel - vcm)

where vrep = VT + Vov0 is the gate voltage of a replica state device biased at Vov0 of about 0.3 V, and vcm is the level taken off the input: the taps' centre vmid while cal is high, and vin's own DC through a low-pass of about 3 kHz once calibration is done. The core therefore runs at the level at which it was calibrated whatever vin's DC is. vcm is also a port, and lift_output adds it back with the same replica, so vout = vin at DC with a gain of one.

## Circuit

### Mux

Four transmission gates (nmos W=4u, pmos W=8u, both L=0.13u) connect vin, tap_mid, tap_hi or tap_lo to the internal node vsel. Every gate has the same size, so the vin path and the calibration path see the same on-resistance and capacitance. The gates are wide because at slow (1.08 V, -20 C) both devices of a gate at mid-rail are barely on. The selects come from local CMOS gates:

| cal | settle | tone | vsel |
|---|---|---|---|
| 0 | x | x | vin |
| 1 | 1 | x | tap_mid |
| 1 | 0 | 1 | tap_hi |
| 1 | 0 | 0 | tap_lo |

### Replica

The replica is one unit state device (sg13_lv_nmos W=1u L=4u) fed with I_rep into its drain nd. An nmos source follower (W=20u L=0.5u, in weak inversion, 1.25 uA) from nd drives its gate, which is vrep, so the loop holds the unit device at exactly I_rep. This is the current-mode flipped voltage follower of the reference paper "1V Square-Root Domain Low-Pass Filter using Translinear Loop Technology in Biomedical Engineering", Section 3.1, with an nmos follower. A pmos follower would put nd below vrep by a pmos Vsg, which leaves the unit device in the linear region at slow. The nmos follower puts nd 0.1 to 0.3 V above vrep instead. A 0.2 pF cap_cmim on nd makes it the dominant pole of that loop.

I_rep comes from a pmos mirror of 6 to 17 units (W=1u L=4u) whose diode is fed from one nmos unit beside the ibias diode. That nmos unit sits at 0.73 V against 0.37 V on the ibias diode and copies about 8 % high (1.35 uA), and the ratio of 17 to 6 is chosen with that error included, so I_rep is 3.83 uA at typical and Vov0 is 0.30 V (vrep = 0.515 V). lift_output must use the same replica circuit for vout to track vin.

The state replica at the four crossings of the box, Vds against Vdsat (V), from the operating point of benches/headroom.sp (schematic runs of `signoff sim signoff/lift.toml headroom` with `--corner slow`, `--corner slow --at temp=85`, `--corner fast` and `--corner fast --at temp=-20`, cal low and vin at VDD/2):

| Device | 1.08 V, slow, -20 C | 1.08 V, ss, 85 C | 1.32 V, fast, 85 C | 1.32 V, ff, -20 C |
|---|---|---|---|---|
| MN_pref | 0.559 / 0.156 | 0.599 / 0.213 | 0.921 / 0.223 | 0.882 / 0.163 |
| MP_prep1 | 0.521 / 0.137 | 0.481 / 0.178 | 0.399 / 0.186 | 0.438 / 0.146 |
| MP_rep1 | 0.261 / 0.137 | 0.345 / 0.178 | 0.723 / 0.186 | 0.648 / 0.146 |
| MN_rep | 0.819 / 0.218 | 0.735 / 0.300 | 0.597 / 0.327 | 0.672 / 0.240 |
| MN_fol | 0.550 / 0.093 | 0.532 / 0.128 | 0.812 / 0.131 | 0.839 / 0.096 |
| MN_folsink | 0.530 / 0.156 | 0.548 / 0.213 | 0.508 / 0.223 | 0.481 / 0.163 |

Over the calibration tone no replica device is the worst device of the core at any crossing, and the least replica margin is MP_rep1 at 1.08 V and -20 C (124 mV at rest).

### Reference of Vov0

Vov0 is set by I_rep, a copy of ibias, which lift_bias mirrors from iref. iref is the receiver's 5 uA reference (a bandgap voltage over rppd, untrimmed), with a tolerance of +-10 %, so I_rep carries the same +-10 % and Vov0 = sqrt(2 I_rep / beta) moves +-5 % with it. Vov0 does not track beta, so it follows the state device's beta over process and temperature: 0.243 V at slow, 0.300 V at typ and 0.375 V at fast.

The tone swings v1 by +-1.7 VDD/12 around the state level (+-153 mV at 1.08 V, +-187 mV at 1.32 V). For the trough to stay at an overdrive of 0.12 V and the crest under 0.50 V, Vov0 must lie within 0.273 to 0.347 V at 1.08 V and within 0.307 to 0.313 V at 1.32 V. With the present reference the trough is 0.090 V at slow, 0.130 V at typ and 0.188 V at fast, and the crest at fast is 0.562 V, so the window is missed at slow (trough) and at fast (crest). A reference that holds Vov0 within +-3 mV at 1.32 V must track beta to about 2 % and scale with VDD, which a current from iref cannot. It needs a self-biased loop (a replica of the state device servoed to an overdrive taken from a VDD divider), with its own start-up circuit, start-up runs at both temperature ends and a loop margin. That circuit has not been built, so finding F8 stays open. The stage's replica loop and lift_output's are unchanged, so vout still equals vin at DC.

### Level shift

A differential difference amplifier forces u - vrep = vsel - vcm. Two matched nmos pairs (W=4u L=2u, 1.25 uA a device, weak to moderate inversion) share one pmos mirror load (W=2u L=0.5u). vsel and vrep drive the devices on the output side of the mirror, vcm and u the devices on its diode side, so the fed-back u closes a negative loop. A pmos common-source stage (three load units, 7.5 uA) drives u, and a Miller capacitor of 84 fF (cap_cmim) in series with about 42 kOhm of rppd compensates the loop. The series resistor moves the Miller zero into the left half plane near the output pole. Each tail is two nmos units (2.5 uA), and the output stage's sink is six.

The lag of u behind vin at 1 MHz is about 57 degrees times f/fu for this unity-gain loop, so it is set by the crossover fu. The short mirror and output devices keep the capacitance on x and y small, which moves the output pole up far enough for a crossover near 45 MHz.

When the pairs match, the amplifier forces the same differential input on both, so the gain is one whatever their law. The pairs sit at different common modes (vcm against vrep, up to 0.15 V apart at fast), and the body effect then gives a gain error of up to 2 %.

All nmos current sources are W=2u L=8u units at 1.25 uA (Vdsat about 0.19 V), chosen for a low Vdsat under the pairs' tails at slow.

| Port | Direction | Level |
|---|---|---|
| vin | in | vmid +-50 mV |
| tap_hi, tap_mid, tap_lo | in | from lift_taps |
| vmid | in | vdd/2 from lift_taps |
| cal, settle, tone | in | CMOS, from kit buffers |
| ibias | in | 2.5 uA sunk, pin at 0.37 V typ |
| u | out | vrep + (vsel - vcm), drives the P gates of one geomean cell |
| vcm | out | vmid while cal is high, vin's DC after it, to lift_output's reference pin (pin vmid of lift_biquad) |

### Reference level

The reference pair of the amplifier (MN_a2) takes vcm in place of vmid. vcm comes from a mux of two transmission gates of the input mux's size (nmos W=4u, pmos W=8u): vmid while cal is high, and the node vlp while cal is low. The two gates share cal and calb with the input mux, so the input and the reference change over together.

vlp is vin through R_lp, one rhigh resistor (W=0.5u, L=169u, 19 bends, 10 MOhm at typ), onto C_lp, a 5 pF cap_cmim (58 um square). Its corner is 2.7 kHz at typ as seen at u. While cal is high a second path, a transmission gate (nmos W=1u, pmos W=2u) in series with R_fast (rhigh, W=0.5u, L=100u, 0.3 MOhm), shortens the time constant to 1.5 us, so vlp follows vin during the 32.5 us of calibration and holds vin's DC when cal falls. No current flows in R_lp at DC other than the leakage of the gates on vlp, so vlp equals vin's DC to within 0.83 mV at the five corners (vcm_error_mv below, largest at slow_hot).

Before en the control holds cal low, and vlp starts from 0 V on the slow path. Once cal rises (2.5 us after the supply in the bench), the fast path brings vlp within 1 mV of vin by 8.9 to 20.3 us from the start of the supply ramp (vlp_settle_us below), well before cal falls at 34.5 us. At the end of calibration vlp carries vin's content low-passed at 106 kHz, which for the calibration bench's seven 2 mV tones comes to at most about 3 mV by calculation. That residue leaves the core a few mV off its level and decays with the slow time constant (about 60 us).

vout follows vin because lift_output adds vcm back. With the core's response H and the low-pass L,

vout / vin = H + (1 - H) L

so at DC vout = vin, and in the band the low-pass adds about fc/f0 to the gain (0.3 % at typ). At f0 the added term is real, so the 90 degree point (f0) moves only to second order.

The DC path has no loop of its own. vcm is an open-loop input of both amplifiers, and its source impedance (the mux gate into 5 pF) lies outside their loops.

#### Budget

| Term | Figure | Effect on f0 |
|---|---|---|
| corner of the low-pass, fc | 1.76 to 4.50 kHz | none to first order, in-band gain up by 0.18 to 0.45 % |
| u's move from vrep with vin's DC at +-50 mV | 0.12 to 1.33 mV | under 0.01 % |
| vlp against vin's DC, at rest | -0.25 to 0.83 mV | under 0.01 % |
| f0 by AC at +-50 mV against 0 mV | -0.07 to +0.20 % | the line's total |

The first three lines are the input bench's figures over the five corners, the last is doc/records/common_mode.md. The largest move of f0 is +0.20 % at slow with vin's DC at +50 mV, so the line for vin's DC in the channel's error budget is -0.07 to +0.20 % of f0 over VDD/2 +- 50 mV, against -6.7 % at typ with the reference at vmid.

## Input common mode

With vmid as the reference, the code was found with the core at the centre tap's level and the core then ran at vin's DC, 50 mV away from it. At typ that moved f0 by AC from 1.004 to 0.936 MHz (-6.7 %) and THD from 0.34 to 2.05 % at -50 mV, and to 0.961 MHz and 2.01 % at +50 mV (`signoff sim signoff/lift.toml common_mode --corner typ --schematic`, the version before vcm, shifts of -50, 0 and +50 mV).

With vcm the core stays at its calibrated level, and every row holds from -50 to +50 mV at the five corners (doc/records/common_mode.md, `signoff sim signoff/lift.toml common_mode --corner typ,slow,fast,slow_hot,fast_cold -j 1`, drawn core extracted). Over that range f0 by AC moves by -0.07 to +0.20 %, THD stays at 0.27 to 0.55 % and vout - vin at -0.8 to +0.4 mV. With the core's schematic, as in the first measurement, the same shifts at typ give f0 1.003, 1.004 and 1.004 MHz and THD 0.33, 0.34 and 0.36 % (`signoff sim signoff/lift.toml common_mode --corner typ --schematic`).

The calibration bench itself was also run from power-up with vin's DC moved, and the tone reading compared with AC at the loop's code and the same vin DC (`signoff sim signoff/lift.toml common_mode_calibration --corner typ -j 1` and `--corner slow`, drawn core extracted). The code found does not move, because the taps and vmid are the core's input and reference during calibration.

| Figure | typ -50 mV | typ 0 mV | typ +50 mV | slow -50 mV | slow 0 mV | slow +50 mV |
|---|---|---|---|---|---|---|
| code_loop | 30 | 30 | 30 | 37 | 37 | 37 |
| f0_cal (MHz) | 0.985 | 0.986 | 0.987 | 1.007 | 1.006 | 1.009 |
| f0 by AC at the code (MHz) | 0.985 | 0.985 | 0.986 | 1.007 | 1.006 | 1.008 |
| tone_reading (%) | 0.03 | 0.08 | 0.13 | -0.04 | 0.01 | 0.04 |
| f3db_ratio | 1.262 | 1.260 | 1.258 | 1.271 | 1.269 | 1.266 |
| crossing_asymmetry (ns) | 1.39 | 1.39 | 1.39 | 0.92 | 0.92 | 0.92 |
| power (mW) | 0.266 | 0.266 | 0.267 | 0.210 | 0.211 | 0.212 |

The 0 mV columns are the calibration runs below. The other three corners were not run with vin's DC moved.

The channel at vin = VDD/2 keeps every row that the version before vcm met. The figures are from `signoff sim signoff/lift.toml calibration --corner CORNER -j 1` and `signoff sim signoff/lift.toml thd --corner CORNER -j 1`, one corner a run, drawn core extracted, against the same rows of that version (README, `signoff run signoff/lift.toml`).

Each cell gives this version's figure, then the version before vcm in parentheses.

| Row | Limit | typ | slow | fast | slow_hot | fast_cold |
|---|---|---|---|---|---|---|
| f0_cal (MHz) | 0.95 to 1.05 | 0.986 (0.988) | 1.006 (1.009) | 0.974 (0.973) | 1.034 (1.035) | 0.976 (0.977) |
| f0_cal_by_ac (MHz) | 0.95 to 1.05 | 0.985 (0.987) | 1.006 (1.009) | 0.973 (0.973) | 1.038 (1.040) | 0.973 (0.974) |
| tone_reading (%) | within 0.2 | 0.08 (0.01) | 0.01 (-0.07) | 0.11 (0.05) | -0.40 (-0.49) | 0.36 (0.30) |
| f3db_ratio | 1.21 to 1.33 | 1.260 (1.254) | 1.269 (1.267) | 1.265 (1.259) | 1.565 (1.562) | 1.109 (1.101) |
| cal_time (us) | at most 40 | 33.13 (33.13) | 33.13 (33.13) | 33.50 (33.50) | 33.25 (33.25) | 33.25 (33.25) |
| crossing_asymmetry (ns) | within 2 | 1.39 (1.39) | 0.92 (0.86) | 0.72 (0.73) | 0.58 (0.56) | 5.22 (5.20) |
| vmid_after_done (mV) | within 10 | 0.000 (0.005) | 0.000 (0.006) | 0.002 (0.004) | 0.002 (0.005) | 0.000 (0.005) |
| power (mW) | at most 0.3 at typ | 0.266 (0.266) | | | | |
| thd (%) | at most 2, 0.7 at typ | 0.34 (0.35) | 0.47 (0.47) | 0.28 (0.28) | 0.35 (0.36) | 0.48 (0.48) |

The rows that the version before vcm missed at slow_hot and fast_cold (tone_reading, f3db_ratio, and crossing_asymmetry at fast_cold) are missed by about as much, since they belong to the core. tone_reading at typ moved from 0.01 to 0.08 % and at fast from 0.05 to 0.11 %, still inside 0.2 %. Its cause was not isolated by a run. One candidate is the low-pass, which raises the gain in the tone band by about fc/f0 (0.3 % at typ), another the change-over of the reference from vmid to vlp at done, a step of a few mV just before the tone window.

At typ the rest of the channel was also run (`signoff sim signoff/lift.toml BENCH --corner typ -j 1`). The stability bench, on the cells' schematics, gives a worst phase margin of 52.8 degrees (52.8 before), with lift_input's amplifier at 64.4 degrees and its replica at 82.1 degrees. On the drawn core extracted, output noise to 1 MHz is 1242 uVrms (1240 before, against a stretch limit of 300 uVrms that neither meets). The model bench gives the model's f0 at code 64 within 0.66 % of the extracted channel's AC (0.68 % before) and a comparator offset of -0.012 mV (-0.013 mV before).

## Beta-tracking Vov0 and current-fed taps, tried and not kept

A second version of the input side was built and run, and is not in the product. Its reference for Vov0 is the rppd drop of a 1.25 uA copy of iref (eight rppd segments, about 215 kOhm) over a near-VT diode of 16 unit state devices in parallel. The top of that resistor drives one unit state device, whose current is mirrored 1:1 into the replica, so I_rep follows beta. No loop sets it, so it needs no start-up circuit. The taps of lift_taps sit 100 mV either side of vmid across two rppd resistors of about 39 kOhm, carried by a 2.5 uA copy of iref that lift_input sources and sinks while cal is high, and lift_bias fell from 20.3 to 17.7 uA at typ.

| Figure | typ | slow | fast | slow_hot | fast_cold |
|---|---|---|---|---|---|
| Vov0 (V), input bench | 0.309 | 0.277 | 0.334 | 0.288 | 0.326 |
| trough of v1 (V), input bench | 0.134 | 0.119 | 0.151 | 0.120 | 0.142 |
| crest of v1 (V), input bench | 0.483 | 0.435 | 0.517 | 0.455 | 0.511 |
| tone (mV), taps bench | 200.5 | 189.8 | 206.0 | 194.7 | 203.9 |

These are schematic runs of `signoff sim signoff/lift.toml input` and `taps` at each corner. The first version's reference gives 0.243 / 0.300 / 0.375 V of Vov0 at slow / typ / fast, so the spread shrank from 132 to 57 mV, but the window (trough at least 0.12 V, crest at most 0.50 V) is still missed by a few mV at slow, fast and fast_cold.

The whole channel with this input side, drawn core extracted (`signoff run signoff/lift.toml`, stopped after the calibration, stability, thd, noise and model benches had run), met every row at typ (f0_cal 1.001 MHz, f3db over f0 1.263, crossing asymmetry 0.73 ns, power 0.279 mW), but the mean crossings' asymmetry grew to 3.31 ns at slow and -2.14 ns at fast against 2 ns (0.86 and 0.73 ns with the first version), and f0 by AC at the loop's code fell to 0.948 MHz at fast_cold against 0.95 MHz (0.974 MHz with the first version). Those rows are met by the first version, so the trial is not in the product. With the core's schematic the asymmetry at typ was -3.05 ns with the taps and lift_bias alone and -11.5 ns once the reference was added, so the reference moves the tone's trough where the cells' rising and falling edges differ. Its schematics, benches and notes are kept in the history of this repository (branch merge "input side: beta-tracking Vov0 and current-fed taps, tried").

Moving vin's DC by -50 and +50 mV at typ (`signoff sim signoff/lift.toml common_mode --corner typ --schematic`) gave f0 0.937 and 0.962 MHz and THD 2.00 and 1.96 % with the trial, against 0.936 and 0.961 MHz and 2.05 and 2.01 % with the first version, so the common-mode window is not widened by the reference. It needs the core to run at its calibrated level whatever vin's DC is, which the reference level above now does.

## Operating point

Vds against Vdsat (V) at vin = vmid, cal low, with u loaded by one unit gate. All devices listed are meant to be saturated. The pair devices are in weak to moderate inversion, where Vdsat is the model's value.

| Device | typ Vds | typ Vdsat | slow Vds | slow Vdsat | fast Vds | fast Vdsat |
|---|---|---|---|---|---|---|
| MN_bias1 (diode) | 0.369 | 0.185 | 0.405 | 0.156 | 0.333 | 0.223 |
| MN_pref | 0.733 | 0.185 | 0.559 | 0.156 | 0.921 | 0.223 |
| MP_prep1 (diode) | 0.467 | 0.160 | 0.521 | 0.137 | 0.399 | 0.186 |
| MP_rep1 | 0.491 | 0.160 | 0.261 | 0.137 | 0.723 | 0.186 |
| MN_rep (unit state device) | 0.709 | 0.265 | 0.819 | 0.218 | 0.597 | 0.327 |
| MN_fol | 0.685 | 0.111 | 0.550 | 0.093 | 0.812 | 0.131 |
| MN_folsink | 0.515 | 0.185 | 0.530 | 0.156 | 0.508 | 0.223 |
| MN_taila1 | 0.317 | 0.185 | 0.205 | 0.156 | 0.436 | 0.223 |
| MN_tailb1 | 0.244 | 0.185 | 0.196 | 0.156 | 0.304 | 0.223 |
| MN_a1 | 0.415 | 0.121 | 0.349 | 0.102 | 0.489 | 0.144 |
| MN_b1 | 0.490 | 0.120 | 0.363 | 0.102 | 0.619 | 0.143 |
| MP_lx (diode) | 0.467 | 0.152 | 0.521 | 0.129 | 0.397 | 0.178 |
| MP_out1 | 0.685 | 0.153 | 0.550 | 0.132 | 0.812 | 0.177 |
| MN_out1 | 0.515 | 0.185 | 0.530 | 0.156 | 0.508 | 0.223 |

I_rep is 3.83 uA at typical, 3.27 uA at slow and 4.36 uA at fast, and vrep is 0.515 V, 0.530 V and 0.508 V.

The tightest devices are the tails with vsel 100 mV below vmid, which is beyond the lowest tap at slow (89 mV below). There the tails keep 0.172 to 0.181 V against 0.156 V at slow (16 mV of margin). The I_rep source keeps 124 mV of margin at slow. With vsel 100 mV above vmid, the output sink has the least room at fast (0.611 V against 0.223 V), and the output pmos at slow (0.450 V against 0.133 V).

With vin's DC at VDD/2 - 50 mV and a 50 mV trough on it, vsel again reaches 100 mV below vmid, while the reference pair now sits at vin's DC rather than at vmid. That case has not been run on its own at the operating point, but the common-mode runs hold every row there.

## Bench figures

benches/input.sp runs lift_bias, lift_taps and lift_input together. vin comes from a source through 1 kOhm at vdd/2 (30 mV above it in the transient), cal, settle and tone come through kit buffers, u is loaded by four unit nmos gates (W=1u L=4u) and 40 fF, and vcm by 150 fF for lift_output's reference gate and the wire. A second copy runs from power-up: its supply and vin ramp over 1 us, cal is high from 2.5 to 34.5 us as the control holds it, and vlp is read against vin. The tone stops after four periods, so that the rest of the run takes long steps. The figures are from `signoff sim signoff/lift.toml input --corner typ,slow,fast,slow_hot,fast_cold -j 2`, schematic, computed by scripts/post.py (input_stage) from the vectors that the deck writes. A corner takes about 25 s.

| Figure | typ | slow | fast | slow_hot | fast_cold |
|---|---|---|---|---|---|
| vrep_v | 0.515 | 0.530 | 0.508 | 0.548 | 0.482 |
| u_minus_vrep_mv (u - vrep - (vin - vcm), cal low) | -0.13 | -0.40 | 0.16 | -0.38 | 0.05 |
| vcm_error_mv (vcm - vin, cal low) | -0.09 | -0.02 | 0.35 | 0.83 | -0.25 |
| u_error_max_mv (vin at vmid +-50 mV) | 0.16 | 0.43 | 0.19 | 0.41 | 0.08 |
| u_drift_max_mv (u - vrep, vin at vmid +-50 mV) | 0.12 | 0.42 | 0.50 | 1.33 | 0.50 |
| gain (vin to u at 100 kHz) | 1.010 | 0.999 | 1.015 | 0.995 | 1.021 |
| lp_corner_khz (vin's DC path, seen at u) | 2.67 | 1.76 | 4.50 | 2.24 | 3.53 |
| lag_1mhz_deg | 1.22 | 1.70 | 1.06 | 1.91 | 0.76 |
| sel_vin_mv (u - vrep, vin at +30 mV, after cal) | 0.01 | -0.36 | 0.00 | -1.14 | 0.42 |
| sel_mid_mv (cal, settle) | 0.72 | 0.42 | 1.19 | 0.56 | 0.92 |
| sel_hi_mv (cal, tone high) | 103.1 | 90.2 | 114.6 | 89.8 | 123.0 |
| sel_lo_mv (cal, tone low) | -102.2 | -89.7 | -112.7 | -88.6 | -125.1 |
| u_settle_ns (tap step of 2 VDD/12, to 2 mV) | 100 | 83 | 104 | 87 | 101 |
| input_supply_ua (cal low) | 19.3 | 16.9 | 21.7 | 17.1 | 21.6 |
| vlp_settle_us (from the supply ramp, to 1 mV) | 13.2 | 20.3 | 8.9 | 15.4 | 10.6 |
| vlp_error_cal_end_mv (power-up copy, as cal falls) | 0.00 | -0.01 | 0.01 | 0.01 | 0.00 |

sel_mid_mv carries the centre tap's own 0.8 mV offset against vmid (see lift_taps). sel_vin_mv is now near zero, because vin's 30 mV above vmid is taken off with vin's DC. The gain at 100 kHz differs from one by the body effect between the pairs (vcm against vrep). The low-pass adds a lead of fc/f at u (0.15 degrees at 1 MHz, typ), which the lag figure includes. The supply current stays under the 20 uA budget at typical, because the new path carries no bias current.

Three project rows judge the DC path at every corner: input_core_drift (u_drift_max_mv, at most 5 mV), input_dc_corner (lp_corner_khz, at most 10 kHz, so that the in-band gain rises by at most 1 %) and input_dc_settle (vlp_settle_us, at most 30 us, before cal falls at 34.5 us). The fault input_reference_at_vmid puts vmid back on the reference pair, which input_core_drift must catch at every corner.

### Stability

The feedback from u to its pair is inside the cell, so benches/stability_input.sp takes the loop gain from the closed-loop response. It injects an AC probe in series with the vmid input, with cal and settle high so that vmid reaches the reference pair through its mux gate and the centre tap is the input. The reference pair is on the side that also takes u. With cal low the same loop has vlp in place of vmid on that gate, which is outside the loop. If T is the response from vmid to u, the loop gain is -T/(1 + T). This holds when the vmid and u devices match, and a gain error of 1 to 2 % between the pairs only corrupts it at low frequency, far below the crossover.

The replica loop passes through only two nodes, nd and vrep. The same bench drives an AC current into each of them in turn (through sources tied to the cell's internal nodes) and reads both node voltages each time. With the impedances zij so found, the loop gain is -z12 z21/(z11 z22).

The figures below are schematic runs of `signoff sim signoff/lift.toml stability_input --corner CORNER` of this version, one corner a run, computed by scripts/post.py (stability_input). Because the closed-loop gain is about 1.012 rather than 1, -T/(1 + T) comes out negative at low frequency, so the margin is read from the phase at the unity crossing alone, taken between -360 and 0 degrees.

| Figure | typ | slow | fast | slow_hot | fast_cold |
|---|---|---|---|---|---|
| phase_margin_deg | 59.3 | 67.1 | 53.4 | 67.4 | 49.7 |
| ugf_mhz | 43.3 | 37.7 | 40.3 | 29.4 | 59.2 |
| replica_pm_deg | 82.1 | 83.4 | 81.4 | 84.0 | 80.3 |
| replica_ugf_mhz | 12.9 | 12.4 | 12.8 | 8.9 | 18.1 |
| replica_dc_db | 31.3 | 30.2 | 30.3 | 29.8 | 32.0 |

With the probe on the vmid gate and cal low (before vcm was added) the same bench gave 57.2, 62.8 and 51.4 degrees at typ, slow and fast. The low-pass adds no loop. The load on u is a stand-in while the geomean cell is reworked. With 100 fF more on u, a schematic run of the same two decks outside signoff (same models and corners) gave a lag of 1.50, 1.83 and 1.49 degrees and a phase margin of 51.4, 57.2 and 45.6 degrees (typ, slow, fast).

## Design notes

- Taking off vin's DC during calibration as well would have calibrated the core at vmid - vin's DC away from vrep and then run it at vrep, the same error the other way round. The reference therefore stays at vmid while cal is high and changes over to vlp with the input mux.
- With the slow path alone (10 MOhm on 5 pF) vlp takes about six time constants, 360 us, to come within 1 mV of vin from power-up, ten times the calibration. The fast path while cal is high brings it within 1 mV 9 to 20 us after the supply ramp starts. A switch that shorted R_lp would have done the same, but it would hand over vin's value at the instant cal falls, with whatever signal vin carries then, while the 1.5 us path low-passes it.
- The stability benches injected their probe in series with vmid with cal low. Once the reference pair took vcm, vmid no longer reached that pair with cal low, and the probe would have seen no loop. benches/stability_input.sp and lift_input's part of benches/stability.sp now hold cal and settle high, which passes vmid to the reference pair and leaves the loop as it was.
- benches/model_blocks.sp sweeps vin to move the core over its swing. With the reference following vin's DC the sweep would no longer move the core, so that bench holds vcm at vmid with a 0 V source and takes its blocks as before.
- The DDA was first built with W=10u L=1u pairs on W=4u L=4u tails. The error of u was -8 to +5 mV at +-110 mV, largely cubic (0.15 % HD3 at 50 mV amplitude), because the two tails sat at different voltages and copied different currents. Tails at W=2u L=8u and pairs at W=4u L=2u brought the cubic term to 0.095 %.
- The first follower in the replica (W=4u L=0.5u) put nd at 0.94 V at slow, which left the I_rep source in the linear region. W=20u brings nd to 0.82 V.
- Wider pmos loads (W=8u L=2u) for more gain cut the phase margin to 32 degrees at fast, through the larger capacitance on the mirror and on the output stage's gate.
- With the L=4u unit on u, the first amplifier (one-unit tails, four output units of W=4u L=1u, 96 fF and 46 kOhm) lagged 2.8 degrees at typical and 4.0 degrees at slow, of which 1.2 degrees came from the mux gates of W=1u and W=2u. Its phase margin fell to 44 degrees at fast. Two-unit tails with six sink units raised the crossover, but with the W=4u L=1u loads the phase margin fell to 35 to 41 degrees whatever the Miller network. Loads of W=2u L=0.5u (the same W/L at a quarter of the area) moved the output pole up and restored it. The Miller network was then swept, and 84 fF with 42 kOhm gave the lag and margin above.
- Wider pairs (W=8u) gave a little more gain bandwidth but cost 5 to 7 degrees of phase margin and added load on vsel, so the pairs stayed at W=4u.
- The settling of a tap step grew from 51 to 88 ns to 82 to 107 ns with these changes. Its cause was not isolated. It is well inside the 250 ns from a tone edge to the strobe.
- The DC gain that the closed-loop method reads is about 40 dB and is not the amplifier's gain, because the 1 to 2 % gain error between the pairs dominates -T/(1 + T) at low frequency. The bench does not print it.
