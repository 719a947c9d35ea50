# lift_input

lift_input selects the filter's input (vin, or a calibration tap) and shifts it onto the level of the square-law state devices, so that

u = vrep + (vin_sel - vmid)

where vrep = VT + Vov0 is the gate voltage of a replica state device biased at Vov0 of about 0.31 V. lift_output maps the state back with the same replica, so vout = vin at DC. The block also carries the calibration tone's current into lift_taps.

## Circuit

### Mux

Four transmission gates (nmos W=4u, pmos W=8u, both L=0.13u) connect vin, tap_mid, tap_hi or tap_lo to the internal node vsel. Every gate has the same size, so the vin path and the calibration path see the same on-resistance and capacitance. The gates are wide because at slow (1.08 V, -20 C) both devices of a gate at mid-rail are barely on. The selects come from local CMOS gates:

| cal | settle | tone | vsel |
|---|---|---|---|
| 0 | x | x | vin |
| 1 | 1 | x | tap_mid |
| 1 | 0 | 1 | tap_hi |
| 1 | 0 | 0 | tap_lo |

### Tone current

While cal is high, two pmos units source 2.5 uA into tap_hi and two nmos units sink 2.5 uA from tap_lo, both copied from ibias. In lift_taps that current crosses two rppd resistors of 39 kOhm, so the taps sit 100 mV either side of vmid at every supply. The copies sit here because lift_taps has no bias input. A foot switch under the sink and a switch in the pmos diode's feed cut the current when cal is low, and a pmos pull-up then holds the sources off. The devices and the tone's figures are listed in lift_taps' note. The tone draws 3.75 uA, only while cal is high.

### Replica and Vov0 reference

The replica is one unit state device (MN_rep, W=1u L=4u) fed with I_rep into its drain nd. An nmos source follower (W=20u L=0.5u, in weak inversion, 1.25 uA) from nd drives its gate, which is vrep, so the loop holds the unit device at exactly I_rep. This is the current-mode flipped voltage follower of the reference paper "1V Square-Root Domain Low-Pass Filter using Translinear Loop Technology in Biomedical Engineering", Section 3.1, with an nmos follower. A 0.2 pF cap_cmim on nd makes it the dominant pole of that loop.

I_rep tracks beta, so Vov0 holds near 0.31 V at every corner. A pmos copy of ibias (1.25 uA) flows through R_vov (eight rppd segments, about 215 kOhm) into MN_va, which is 16 unit state devices in parallel. At 1.25 uA they run in weak to moderate inversion, so their gate sits near VT. The top of R_vov is therefore near VT + 0.27 V, and it drives the gate of MN_pref, one more unit state device. MN_pref's drain current, beta/2 times the square of that overdrive, is mirrored 1:1 into nd by pmos units (W=8u L=4u). The replica then runs at the same overdrive as MN_pref.

The reference of Vov0 is the rppd drop of a copy of iref, about 0.27 V, plus the small overdrive of the near-VT diode. On chip iref is a bandgap voltage over rppd, so the drop is a fixed fraction of a bandgap voltage. No loop sets the reference, so it needs no start-up circuit: it is a feed-forward chain from iref, and the only loop is the replica's follower, which was there before. The tolerance of Vov0 over the five corners is 0.277 to 0.334 V (0.309 V at typ). Of that spread, about +-12 mV is the bench's iref (4.5 or 5.5 uA from an ideal source) against the rppd corner, and about +-15 mV is the near-VT diode, whose overdrive follows the process corner. The replica's VT mismatch against the state devices enters the output DC one for one.

The tone swings v1 by 1.7 times its half amplitude about the state level (ideal Q = 1 biquad). The input bench estimates the trough and the crest of v1 from Vov0 and the tone at u. The trough falls to 0.119 V at slow and the crest reaches 0.517 V at fast, against 0.12 V and 0.50 V, so both ends of the window are still missed by a few mV. The first version's reference, a copy of iref alone, gave 0.090 V at slow and 0.562 V at fast. The remaining spread follows iref against rppd in the benches and the near-VT diode's process dependence. A servo that forces Vgs(4I) - Vgs(I) of two unit devices to the rppd drop would remove the diode's part, but it is self-biased and needs a start-up circuit, start-up runs at -20 and 85 C and a loop margin, and it was not built.

### Level shift

A differential difference amplifier forces u - vrep = vsel - vmid. Two matched nmos pairs (W=4u L=2u, 1.25 uA a device, weak to moderate inversion) share one pmos mirror load (W=2u L=0.5u). vsel and vrep drive the devices on the output side of the mirror, vmid and u the devices on its diode side, so the fed-back u closes a negative loop. A pmos common-source stage (three load units, 7.5 uA) drives u, and a Miller capacitor of 84 fF (cap_cmim) in series with about 42 kOhm of rppd compensates the loop. The series resistor moves the Miller zero into the left half plane near the output pole. Each tail is two nmos units (2.5 uA), and the output stage's sink is six.

The lag of u behind vin at 1 MHz is about 57 degrees times f/fu for this unity-gain loop, so it is set by the crossover fu. The short mirror and output devices keep the capacitance on x and y small, which moves the output pole up far enough for a crossover near 45 MHz.

When the pairs match, the amplifier forces the same differential input on both, so the gain is one whatever their law. The pairs sit at different common modes (vmid against vrep, up to 0.2 V apart at fast), and the body effect then gives a gain error of up to 3 %.

All nmos current sources are W=2u L=8u units at 1.25 uA (Vdsat about 0.19 V), chosen for a low Vdsat under the pairs' tails at slow.

| Port | Direction | Level |
|---|---|---|
| vin | in | vmid +-50 mV |
| tap_hi, tap_lo | in/out | from lift_taps, tone current out of tap_hi and into tap_lo while cal is high |
| tap_mid | in | from lift_taps |
| vmid | in | VDD/2 from lift_taps |
| cal, settle, tone | in | CMOS, from kit buffers |
| ibias | in | 1.25 uA sunk into one unit diode, pin at 0.37 V typ |
| u | out | vrep + (vsel - vmid), drives the P gates of one geomean cell |

## Supply current

| Branch | Current at typ |
|---|---|
| level shift feed and source (MN_vfeed, MP_vsrc) | 2.5 uA |
| MN_pref, mirrored into the replica | 4.1 uA |
| replica (I_rep) and follower | 5.3 uA |
| amplifier tails and output stage | 12.5 uA |
| tone (cal high only) | 3.75 uA |

The block draws 25.0 uA from vdd at typ with cal low (input_supply_ua below), against 19.4 uA for the first version. The 5.6 uA more is the Vov0 reference. ibias (1.25 uA) is counted in lift_bias.

## Operating point

Vds against Vdsat (V) at vin = vmid, cal low, with u loaded by four unit gates, from the operating point that benches/input.sp writes (in_margin.txt). Schematic, `signoff sim signoff/lift.toml input --corner typ,slow,fast,slow_hot,fast_cold -j 1`. The pair devices and MN_va run in weak to moderate inversion, where Vdsat is the model's value. Diodes (MN_bias1, MP_vdiode, MN_va1, MP_prep1, MP_lx) are saturated by construction.

| Device | 1.08 V, slow, -20 C | 1.08 V, ss, 85 C | 1.32 V, fast, 85 C | 1.32 V, ff, -20 C |
|---|---|---|---|---|
| MN_bias1 | 0.405 / 0.156 | 0.381 / 0.213 | 0.333 / 0.223 | 0.352 / 0.163 |
| MN_vfeed | 0.459 / 0.156 | 0.475 / 0.213 | 0.782 / 0.223 | 0.766 / 0.163 |
| MP_vdiode | 0.621 / 0.195 | 0.605 / 0.246 | 0.538 / 0.263 | 0.554 / 0.214 |
| MP_vsrc | 0.507 / 0.195 | 0.577 / 0.246 | 0.863 / 0.263 | 0.790 / 0.214 |
| MN_va1 | 0.288 / 0.098 | 0.210 / 0.135 | 0.142 / 0.138 | 0.217 / 0.100 |
| MN_pref | 0.525 / 0.247 | 0.608 / 0.272 | 0.920 / 0.294 | 0.830 / 0.273 |
| MP_prep1 | 0.555 / 0.155 | 0.472 / 0.173 | 0.400 / 0.183 | 0.490 / 0.172 |
| MP_rep1 | 0.223 / 0.155 | 0.398 / 0.173 | 0.770 / 0.183 | 0.592 / 0.172 |
| MN_rep | 0.857 / 0.240 | 0.682 / 0.270 | 0.550 / 0.300 | 0.728 / 0.274 |
| MN_fol | 0.516 / 0.093 | 0.579 / 0.128 | 0.854 / 0.131 | 0.788 / 0.096 |
| MN_folsink | 0.564 / 0.156 | 0.501 / 0.213 | 0.466 / 0.223 | 0.532 / 0.163 |
| MN_taila1 | 0.205 / 0.156 | 0.264 / 0.213 | 0.436 / 0.223 | 0.379 / 0.163 |
| MN_tailb1 | 0.225 / 0.156 | 0.231 / 0.213 | 0.268 / 0.223 | 0.267 / 0.163 |
| MN_a1 | 0.348 / 0.103 | 0.337 / 0.142 | 0.490 / 0.144 | 0.498 / 0.104 |
| MN_b1 | 0.333 / 0.103 | 0.373 / 0.141 | 0.656 / 0.142 | 0.610 / 0.103 |
| MP_lx | 0.522 / 0.130 | 0.476 / 0.169 | 0.396 / 0.178 | 0.443 / 0.138 |
| MP_out1 | 0.516 / 0.132 | 0.579 / 0.171 | 0.854 / 0.177 | 0.788 / 0.139 |
| MN_out1 | 0.564 / 0.156 | 0.501 / 0.213 | 0.466 / 0.223 | 0.532 / 0.163 |

The least margin of a saturated device is sat_margin_mv below. It is set by the amplifier's tails: MN_taila1 keeps 49 mV at slow, and MN_tailb1, the tail of the pair that takes u and vrep, keeps 18 mV at slow_hot and 45 mV at fast, against the 50 mV rule. The first version's tails kept 16 mV at slow with vsel 100 mV below vmid. At fast the lower vrep (0.466 V against 0.508 V) lowers that tail by 36 mV. This is a miss of the 50 mV rule at three corners.

## Bench figures

benches/input.sp runs lift_bias, lift_taps and lift_input together. vin comes from a source through 1 kOhm at VDD/2 (30 mV above it in the transient), cal, settle and tone come through kit buffers, and u is loaded by four unit nmos gates (W=1u L=4u) and 40 fF. scripts/post.py (input_stage) computes the figures. Schematic, `signoff sim signoff/lift.toml input --corner typ,slow,fast,slow_hot,fast_cold -j 1`.

| Figure | typ | slow | fast | slow_hot | fast_cold |
|---|---|---|---|---|---|
| vrep_v | 0.524 | 0.564 | 0.466 | 0.501 | 0.532 |
| u_minus_vrep_mv | -0.144 | -0.443 | 0.175 | -0.32 | 0.00344 |
| u_error_max_mv | 0.874 | 0.836 | 1.56 | 0.88 | 1.18 |
| gain | 1.01 | 0.992 | 1.03 | 1.01 | 1.02 |
| lag_1mhz_deg | 1.25 | 1.55 | 1.29 | 2.05 | 0.731 |
| gain_1mhz_db | 0.165 | 0.013 | 0.283 | 0.154 | 0.199 |
| sel_vin_mv | 30.2 | 29.4 | 30.5 | 29.9 | 30.5 |
| sel_mid_mv | 0.261 | -0.534 | 0.929 | -0.313 | 0.853 |
| sel_hi_mv | 103.7 | 92.6 | 109.8 | 97.9 | 110.8 |
| sel_lo_mv | -101.9 | -93.7 | -105.5 | -99.4 | -106.1 |
| u_settle_ns | 108.2 | 104.2 | 104.3 | 118.7 | 105.7 |
| input_supply_ua | 25.0 | 23.4 | 25.7 | 19.8 | 31.3 |
| sat_margin_mv | 66.1 | 48.9 | 44.7 | 17.6 | 103.7 |
| vov0_v | 0.309 | 0.277 | 0.334 | 0.288 | 0.326 |
| i_rep_ua | 4.06 | 4.23 | 3.46 | 2.49 | 6.2 |
| v1_trough_v | 0.134 | 0.119 | 0.151 | 0.12 | 0.142 |
| v1_crest_v | 0.483 | 0.435 | 0.517 | 0.455 | 0.511 |

sel_mid_mv carries the centre tap's own offset against vmid (see lift_taps). sel_hi_mv less sel_lo_mv is the tone at u, which the amplifier's gain error (up to 2.9 % at fast) adds to the taps' own spread.

### Stability

The feedback from u to its pair is inside the cell, so benches/stability_input.sp takes the loop gain from the closed-loop response. It injects an AC probe in series with the vmid input, which drives the pair side that also takes u. If T is the response from vmid to u, the loop gain is -T/(1 + T). This holds when the vmid and u devices match, and a gain error of 1 to 3 % between the pairs only corrupts it at low frequency, far below the crossover.

The replica loop passes through only two nodes, nd and vrep. The same bench drives an AC current into each of them in turn and reads both node voltages each time. With the impedances zij so found, the loop gain is -z12 z21/(z11 z22).

Because the closed-loop gain is not exactly 1, -T/(1 + T) comes out negative at low frequency, so the margin is read from the phase at the unity crossing alone, taken between -360 and 0 degrees. Schematic, `signoff sim signoff/lift.toml stability_input --corner typ,slow,fast,slow_hot,fast_cold -j 1`.

| Figure | typ | slow | fast | slow_hot | fast_cold |
|---|---|---|---|---|---|
| phase_margin_deg | 57.1 | 62.8 | 51.3 | 65.4 | 47.4 |
| ugf_mhz | 44.4 | 46.1 | 40.8 | 30.7 | 60.3 |
| replica_pm_deg | 80.9 | 82.3 | 81.3 | 83.9 | 78.0 |
| replica_ugf_mhz | 13.3 | 14.3 | 11.3 | 7.67 | 21.7 |
| replica_dc_db | 31.1 | 27.6 | 30.3 | 30.3 | 31.7 |

### Channel figures

The whole channel at typ with this version's lift_bias, lift_taps, lift_input and lift_output, the core extracted (its layout follows the schematic) and the other blocks on their schematics, from `signoff sim signoff/lift.toml calibration --corner typ`:

| Figure | Value |
|---|---|
| f0_cal_mhz | 1.001 |
| f0_ac_mhz | 1.001 |
| f3db_ratio | 1.263 |
| cal_time_us | 33.9 |
| power_mw | 0.279 |
| vmid_error_mv | 0.008 |
| crossing_asymmetry_ns | 0.73 |
| tone_error_pct | -0.007 |

Every row of that bench is met at typ. At the two new corners (`signoff sim signoff/lift.toml calibration --corner slow_hot,fast_cold -j 2`, core extracted) the core's range sets the result: the loop ends at code 127 at slow_hot and at code 7 at fast_cold.

| Figure | slow_hot | fast_cold |
|---|---|---|
| code_loop | 127 | 7 |
| f0_cal_mhz | 1.026 | 0.952 |
| f0_ac_mhz | 1.032 | 0.948 |
| f3db_ratio | 1.605 | 1.020 |
| cal_time_us | 34.1 | 33.9 |
| power_mw | 0.238 | 0.340 |
| vmid_error_mv | 0.033 | 0.013 |
| crossing_asymmetry_ns | 3.44 | -2.08 |
| tone_error_pct | -0.57 | 0.42 |

The slow and fast corners of the calibration bench were not run with this version.

The same bench with the schematic core (`--schematic`) gives a crossing asymmetry far outside the 2 ns row, and the three runs below show that the Vov0 reference moves it. The two lower rows ran the reference's first drawing (one bent resistor, W=4u mirror units), which differs from this version by a few mV of Vov0. Its cause was not isolated in time. The extracted core, which CI judges, gives 0.73 ns.

| Schematic channel at typ | crossing_asymmetry_ns | f0_cal_mhz |
|---|---|---|
| new taps and lift_bias, first version's replicas | -3.05 | 1.002 |
| Vov0 reference in lift_input only | -11.5 | 1.016 |
| Vov0 reference in both stages | -14.8 | 1.026 |

### Input common mode

The channel was run with vin's DC moved from VDD/2 at the code nearest 1 MHz found at VDD/2 (benches/common_mode.sp through scripts/common_mode.py, schematic, `signoff sim signoff/lift.toml common_mode --corner typ --schematic`). THD is for 100 mVpp at 100 kHz.

| vin DC - VDD/2 (mV) | f0, first version (MHz) | THD, first version (%) | f0, this version (MHz) | THD, this version (%) | vout - vin, this version (mV) |
|---|---|---|---|---|---|
| -50 | 0.936 | 2.05 | 0.937 | 2.00 | 0.09 |
| -25 | 0.984 | 0.79 | 0.984 | 0.78 | -0.37 |
| +0 | 1.004 | 0.34 | 1.004 | 0.35 | -0.72 |
| +25 | 0.998 | 0.93 | 0.999 | 0.92 | -1.14 |
| +50 | 0.961 | 2.01 | 0.962 | 1.96 | -1.83 |

The code nearest 1 MHz is 32 in both. With this version the rows hold from -25 to +50 mV at typ, and at -50 mV f0 is 6.3 % low, so the requirement of +-50 mV is missed. The first version held from -25 to +25 mV in the same run. The centre of the window follows the curvature of the cells' output with the common level, which lift_geomean sets. The fix is to subtract vin's own slow DC in place of vmid here and to add it back in lift_output, so the core stays at its calibrated level. It has not been built, because lift_output takes its reference from the vmid port of lift_biquad and lift_input has no output for vin's DC. It needs a new output on lift_input (vin's DC through a low-pass near 1 kHz, preset while settle is high) wired to lift_biquad's vmid port in lift_top.

## Design notes

- The DDA was first built with W=10u L=1u pairs on W=4u L=4u tails. The error of u was -8 to +5 mV at +-110 mV, largely cubic (0.15 % HD3 at 50 mV amplitude), because the two tails sat at different voltages and copied different currents. Tails at W=2u L=8u and pairs at W=4u L=2u brought the cubic term to 0.095 %.
- The first follower in the replica (W=4u L=0.5u) put nd at 0.94 V at slow, which left the I_rep source in the linear region. W=20u brings nd to 0.82 V.
- Wider pmos loads (W=8u L=2u) for more gain cut the phase margin to 32 degrees at fast, through the larger capacitance on the mirror and on the output stage's gate.
- With the L=4u unit on u, the first amplifier (one-unit tails, four output units of W=4u L=1u, 96 fF and 46 kOhm) lagged 2.8 degrees at typical and 4.0 degrees at slow, of which 1.2 degrees came from the mux gates of W=1u and W=2u. Its phase margin fell to 44 degrees at fast. Two-unit tails with six sink units raised the crossover, but with the W=4u L=1u loads the phase margin fell to 35 to 41 degrees whatever the Miller network. Loads of W=2u L=0.5u (the same W/L at a quarter of the area) moved the output pole up and restored it. The Miller network was then swept, and 84 fF with 42 kOhm gave the lag and margin above.
- Wider pairs (W=8u) gave a little more gain bandwidth but cost 5 to 7 degrees of phase margin and added load on vsel, so the pairs stayed at W=4u.
- The settling of a tap step grew from 51 to 88 ns to 82 to 107 ns with these changes. Its cause was not isolated. It is well inside the 250 ns from a tone edge to the strobe.
- The DC gain that the closed-loop method reads is about 40 dB and is not the amplifier's gain, because the 1 to 2 % gain error between the pairs dominates -T/(1 + T) at low frequency. The bench does not print it.
- The Vov0 reference was first drawn with W=4u L=4u units in the replica mirror. MP_rep1 then kept only 32 mV above Vdsat at slow, because nd sits at 0.86 V there. W=8u L=4u lowers Vdsat to 0.155 V and gives 68 mV.
- The near-VT diode was first a single W=16u device. Its threshold differs from the unit's through the narrow-width effect, so it is now 16 repeated unit devices. With fewer units (W=1u to W=8u) the diode sits deeper in moderate inversion, and Vov0 followed the process corner more (0.31 to 0.45 V over the corners at W=1u, development runs of the reference alone).
- The reference's resistor was first one bent rppd (L=113u, three bends). It is now eight straight segments of L=56u in series, because the layout generator places straight resistors only.
