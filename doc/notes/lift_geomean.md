# lift_geomean

lift_geomean is the geometric-mean cell of the biquad. It contains two current-mode square-root circuits of the reference paper "1V Square-Root Domain Low-Pass Filter using Translinear Loop Technology in Biomedical Engineering" (Section 3.2), one for the P input and one for the N input, which share one X input. The output current is

iout = (IXY_P - IP/2) - (IXY_N - IN/2) = sqrt(I0 IP) - sqrt(I0 IN) = sqrt(beta I0) (vp - vn)

and is sourced into the capacitor node on iout. The square-law unit is sg13_lv_nmos W = 1 um, L = 4 um (beta = 41.1 uA/V^2 at typ, 53.1 at slow, 29.9 at fast, from benches/geomean.sp). At I0 = 3.8 uA the X device sits at VT + 0.30 V, the same overdrive as the state devices. Across the DAC range (I0 = 0.8 to 16.7 uA) VX moves from about 0.15 V below the state level to 0.33 V above it at typ, and the averagers must follow (VX + VY) / 2 over that whole span with the tone on top.

## Ports

| Port | Direction | DC level at I0 = 0.76 iref (typ, slow, fast) | Function |
|---|---|---|---|
| vdd, vss | supply | | |
| ix | input | 0.354, 0.297, 0.424 V | I0 from lift_dac, sourced into the pin |
| vp, vn | input | VT + 0.30 V | state gate voltages |
| ibias | input | | 2.5 uA sunk from lift_bias |
| iout | output | state level | output current into the capacitor node |

## Circuit

### X input

I0 enters the drain of the unit device Mx. Mfx (W = 16 um, L = 0.5 um, weak inversion) is diode connected from vx to ix, so ix sits one weak-inversion VGS below vx. That VGS stays below the VT of Mx at every corner, which keeps Mx saturated over the whole DAC range (ix reaches 0.65 V at I0 = 16.7 uA at typ). Mfx runs at about 0.33 uA from one W = 2 um, L = 4 um pmos copy of pbias (Mfxp0). An identical copy (Mfrp0) feeds a W = 4 um, L = 16 um diode (Mfrd), and Mfxn, of the same size, returns the Mfx current at ix. Because the two pmos copies match and the return runs at low density, Mfxn stays saturated down to the lowest ix, and Mx carries I0 within 13 nA (typ, I0 = 0.76 iref). Cfx (0.5 pF on ix) is the dominant pole of this loop.

### Averagers

Each of the four averagers (P main, P replica, N main, N replica) is two source-coupled pairs of matched devices (W = 4 um, L = 1 um). A pmos mirror (W = 2 um, L = 4 um) copies the current of the VX device into the VXY device of the other pair, which forces VXY = (VX + VY) / 2 (equations 27 to 31 of the paper). The VXY device is diode connected and its drain is the averager output.

Every pair is degenerated. Each device has its own tail (W = 2 um, L = 8 um, 0.625 uA from the ibias gate), and an rhigh resistor of 240 kOhm (W = 0.5 um, L = 88 um) joins the two sources. The averaging stays exact because both pairs have the same characteristic, while the resistor widens the input range of each pair to about +-0.3 V. This covers half of the VX - VY span of the DAC range plus half of the tone, so no pair steers fully at any code. The tails must be the same size as each other. They run at half the current density of the W = 1 um tails of the first cut, so their Vdsat is 20 to 30 mV lower, and ibias is taken by four diodes of the same size (Mbias0 to Mbias3). A 0.49 pF cap_cmim (Cib) holds the tails' gate against the tone, which reaches it through the tails' drain capacitance.

The degeneration lowers the transconductance of each pair to about a third, so the output node carries no added capacitor. With the W = 4 um devices, which keep the gate load of the output small, f3db_ratio of lift_biquad stays inside its limits with the phase-lead resistors at their present length. Wider devices add lag that raises f3db_ratio (see the failures below).

### Translinear devices and output

The XY device is two unit devices (beta_xy = 2 beta) and each Y replica is two unit devices in series (beta / 2), so

IXY - IY/2 = beta (VovX + VovY)^2 / 2 - beta VovY^2 / 2 = I0/2 + sqrt(I0 IY)

and the X terms cancel between the halves. Node na collects IXY_P and the N replica, node nb collects IXY_N and the P replica. Each feeds a cascoded pmos diode. One pmos copy of na sources into iout. One pmos copy of nb feeds a wide-swing cascoded nmos mirror that sinks from iout. The cascode biases are wide-swing diodes at 0.625 uA, each a device replica of its cascode at a higher current density, so that VDD - vcp is the cascode's VSG plus about the mirror's Vdsat and vcn is the cascode's VGS plus the same. The pmos diode Mcpb is W = 0.5 um, L = 6.5 um and the nmos diode Mcnb is W = 0.5 um, L = 10 um. Both diode voltages grow hot with the Vdsat they stand for, where an IR drop on rhigh shrinks. Each bias node has a 0.49 pF cap_cmim (Ccp from vcp to vdd, Ccn from vcn to vss), because in the first cut the tone moved the undecoupled vcp by 113 mVpp at slow through the cascodes' gate capacitance. The pmos mirror devices (Mab, Mbb, Moab, Mobb) are W = 32 um, L = 1 um, which keeps the gate area of W = 16 um, L = 2 um, and so the pole at na and nb, but has four times the W/L and so about half the Vdsat, because they carry up to 20 uA at the top code. In the wide-swing nmos mirror the diode side must fit both devices under the VGS of Mndb, so Mndb and Monb are W = 2 um, L = 2 um in strong inversion and the cascodes Mndc and Monc are W = 32 um, L = 1 um.

### Schematic

cells/lift_geomean.sch is drawn in signal-flow order. The X input is on the left, the four averagers are stacked in the middle (P main, N replica, N main, P replica, so that each sits beside the translinear devices that it drives), the XY and Y devices are to their right, and the output mirrors are at the top right with iout at the right edge. The bias generator is at the top left. Mirror halves, the pairs of each averager and the XY devices are drawn side by side. Labels are used only for the ports, the supplies and the bias lines (ibias, pbias, vcp, vcn), and every other connection is a wire. The redraw changed no instance, size or connection: netgen finds the netlists before and after it equal (circuits match uniquely). After the redraw the drawn core still passes LVS (`signoff run signoff/lift_core.toml --only lvs`), and the stability bench, which simulates these schematics, gives the same 52.8 degrees at typ (`signoff sim signoff/lift.toml stability --corner typ`).

## Operating point

Vds against Vdsat (V) of cell 1 at rest, with vin selected at VDD/2, from the operating point of benches/headroom.sp (lift_bias, lift_dac at the code nearest below 1 MHz with done high, lift_input, lift_biquad with its real loads). The code is 38, 88, 28 and 10 at the four crossings. Weak-inversion averager devices (Ma1 to Ma4 of each averager) are given as Vds alone, and Vdsat is the model's value for every other device. Schematic runs of `signoff sim signoff/lift.toml headroom`, with `--corner slow`, `--corner slow --at temp=85`, `--corner fast` and `--corner fast --at temp=-20` (passives at the transistors' own end, iref 4.5 uA at slow and 5.5 uA at fast). Cell 2 differs by a few mV.

| Device | 1.08 V, slow, -20 C | 1.08 V, ss, 85 C | 1.32 V, fast, 85 C | 1.32 V, ff, -20 C |
|---|---|---|---|---|
| Mbias0 | 0.357 / 0.130 | 0.314 / 0.179 | 0.263 / 0.186 | 0.301 / 0.136 |
| Mpb | 0.570 / 0.130 | 0.614 / 0.179 | 0.933 / 0.186 | 0.889 / 0.136 |
| Mpbd | 0.510 / 0.130 | 0.466 / 0.170 | 0.387 / 0.177 | 0.431 / 0.138 |
| Mcpb | 0.766 / 0.293 | 0.788 / 0.364 | 0.738 / 0.402 | 0.714 / 0.331 |
| Mcpn | 0.314 / 0.130 | 0.292 / 0.179 | 0.582 / 0.186 | 0.606 / 0.136 |
| Mcnb | 0.511 / 0.219 | 0.520 / 0.296 | 0.475 / 0.321 | 0.458 / 0.239 |
| Mcnp | 0.569 / 0.130 | 0.560 / 0.170 | 0.845 / 0.177 | 0.862 / 0.138 |
| Mx | 0.345 / 0.268 | 0.646 / 0.492 | 0.452 / 0.347 | 0.251 / 0.199 |
| Mfx | 0.260 / 0.093 | 0.183 / 0.128 | 0.086 / 0.131 | 0.168 / 0.096 |
| Mfxp0 | 0.476 / 0.131 | 0.251 / 0.171 | 0.782 / 0.178 | 0.901 / 0.140 |
| Mfrp0 | 0.781 / 0.131 | 0.836 / 0.171 | 1.113 / 0.178 | 1.063 / 0.140 |
| Mfrd | 0.299 / 0.116 | 0.244 / 0.160 | 0.207 / 0.167 | 0.257 / 0.122 |
| Mfxn | 0.345 / 0.116 | 0.646 / 0.160 | 0.452 / 0.167 | 0.251 / 0.122 |
| Mt1_pm | 0.277 / 0.130 | 0.498 / 0.179 | 0.376 / 0.186 | 0.202 / 0.136 |
| Mt2_pm | 0.262 / 0.130 | 0.439 / 0.179 | 0.380 / 0.186 | 0.233 / 0.136 |
| Mt3_pm | 0.246 / 0.130 | 0.399 / 0.179 | 0.357 / 0.186 | 0.225 / 0.136 |
| Mt4_pm | 0.230 / 0.130 | 0.336 / 0.179 | 0.359 / 0.186 | 0.255 / 0.136 |
| Mm1_pm | 0.556 / 0.156 | 0.556 / 0.217 | 0.440 / 0.205 | 0.451 / 0.151 |
| Mm3_pm | 0.513 / 0.156 | 0.412 / 0.217 | 0.788 / 0.205 | 0.863 / 0.151 |
| Mt1_pr | 0.216 / 0.130 | 0.306 / 0.179 | 0.353 / 0.186 | 0.253 / 0.136 |
| Mt2_pr | 0.226 / 0.130 | 0.319 / 0.179 | 0.365 / 0.186 | 0.264 / 0.136 |
| Mt3_pr | 0.216 / 0.130 | 0.306 / 0.179 | 0.346 / 0.186 | 0.249 / 0.136 |
| Mt4_pr | 0.226 / 0.130 | 0.318 / 0.179 | 0.357 / 0.186 | 0.258 / 0.136 |
| Mm1_pr | 0.545 / 0.150 | 0.513 / 0.193 | 0.432 / 0.201 | 0.465 / 0.159 |
| Mm3_pr | 0.550 / 0.150 | 0.532 / 0.193 | 0.802 / 0.201 | 0.831 / 0.159 |
| Mt1_nm | 0.277 / 0.130 | 0.499 / 0.179 | 0.376 / 0.186 | 0.202 / 0.136 |
| Mt2_nm | 0.262 / 0.130 | 0.439 / 0.179 | 0.380 / 0.186 | 0.233 / 0.136 |
| Mt3_nm | 0.246 / 0.130 | 0.399 / 0.179 | 0.356 / 0.186 | 0.224 / 0.136 |
| Mt4_nm | 0.229 / 0.130 | 0.337 / 0.179 | 0.359 / 0.186 | 0.254 / 0.136 |
| Mm1_nm | 0.556 / 0.156 | 0.556 / 0.217 | 0.440 / 0.205 | 0.452 / 0.151 |
| Mm3_nm | 0.513 / 0.156 | 0.412 / 0.217 | 0.788 / 0.205 | 0.864 / 0.151 |
| Mt1_nr | 0.216 / 0.130 | 0.307 / 0.179 | 0.352 / 0.186 | 0.253 / 0.136 |
| Mt2_nr | 0.226 / 0.130 | 0.319 / 0.179 | 0.364 / 0.186 | 0.264 / 0.136 |
| Mt3_nr | 0.216 / 0.130 | 0.306 / 0.179 | 0.345 / 0.186 | 0.249 / 0.136 |
| Mt4_nr | 0.226 / 0.130 | 0.319 / 0.179 | 0.356 / 0.186 | 0.257 / 0.136 |
| Mm1_nr | 0.545 / 0.150 | 0.513 / 0.193 | 0.432 / 0.201 | 0.465 / 0.159 |
| Mm3_nr | 0.550 / 0.150 | 0.531 / 0.193 | 0.803 / 0.201 | 0.832 / 0.159 |
| Mxyp0 | 0.481 / 0.243 | 0.507 / 0.380 | 0.858 / 0.343 | 0.822 / 0.224 |
| Mxyn0 | 0.481 / 0.243 | 0.507 / 0.380 | 0.858 / 0.343 | 0.822 / 0.223 |
| Myp0 | 0.416 / 0.172 | 0.417 / 0.237 | 0.753 / 0.258 | 0.745 / 0.189 |
| Myn0 | 0.416 / 0.172 | 0.417 / 0.237 | 0.754 / 0.257 | 0.745 / 0.189 |
| Mab | 0.165 / 0.118 | 0.176 / 0.164 | 0.223 / 0.160 | 0.202 / 0.117 |
| Mac | 0.434 / 0.164 | 0.397 / 0.230 | 0.239 / 0.223 | 0.296 / 0.164 |
| Mbb | 0.165 / 0.118 | 0.176 / 0.164 | 0.223 / 0.160 | 0.202 / 0.117 |
| Mbc | 0.434 / 0.164 | 0.397 / 0.230 | 0.239 / 0.223 | 0.296 / 0.164 |
| Moab | 0.165 / 0.118 | 0.176 / 0.164 | 0.226 / 0.160 | 0.204 / 0.117 |
| Moac | 0.385 / 0.164 | 0.357 / 0.230 | 0.586 / 0.221 | 0.635 / 0.162 |
| Mobb | 0.165 / 0.118 | 0.175 / 0.164 | 0.226 / 0.160 | 0.204 / 0.117 |
| Mobc | 0.392 / 0.164 | 0.326 / 0.230 | 0.624 / 0.220 | 0.684 / 0.162 |
| Mndb | 0.222 / 0.205 | 0.286 / 0.310 | 0.318 / 0.293 | 0.245 / 0.200 |
| Mndc | 0.301 / 0.099 | 0.293 / 0.139 | 0.152 / 0.140 | 0.188 / 0.100 |
| Monb | 0.222 / 0.205 | 0.285 / 0.310 | 0.320 / 0.293 | 0.246 / 0.200 |
| Monc | 0.308 / 0.099 | 0.263 / 0.139 | 0.188 / 0.140 | 0.235 / 0.100 |
| Ma1_pm | 0.247 | 0.026 | 0.505 | 0.666 |
| Ma2_pm | 0.818 | 0.641 | 0.940 | 1.087 |
| Ma3_pm | 0.321 | 0.269 | 0.176 | 0.232 |
| Ma4_pm | 0.850 | 0.744 | 0.961 | 1.065 |
| Ma1_pr | 0.319 | 0.261 | 0.535 | 0.602 |
| Ma2_pr | 0.854 | 0.761 | 0.955 | 1.056 |
| Ma3_pr | 0.314 | 0.242 | 0.172 | 0.240 |
| Ma4_pr | 0.854 | 0.762 | 0.963 | 1.062 |
| Ma1_nm | 0.247 | 0.026 | 0.504 | 0.666 |
| Ma2_nm | 0.818 | 0.641 | 0.940 | 1.087 |
| Ma3_nm | 0.321 | 0.269 | 0.176 | 0.232 |
| Ma4_nm | 0.851 | 0.743 | 0.961 | 1.066 |
| Ma1_nr | 0.319 | 0.261 | 0.536 | 0.603 |
| Ma2_nr | 0.854 | 0.761 | 0.956 | 1.056 |
| Ma3_nr | 0.314 | 0.242 | 0.171 | 0.240 |
| Ma4_nr | 0.854 | 0.761 | 0.964 | 1.063 |

At rest every device meant to be saturated is saturated at these codes except Mfx at fast (86 mV against 131 mV), which is diode-connected in weak inversion, where the model's Vdsat overstates what the device needs, and the nmos mirror devices Mndb and Monb at ss and 85 C (0.286 against 0.310 V), where code 88 puts about 12 uA into them. The output mirrors keep saturation at rest at 1.08 V slow and at both 1.32 V crossings, with 11 to 48 mV of margin, which is below the 50 mV rule. At ss and 85 C the VX device of the main averager (Ma1_pm, Ma1_nm) has 26 mV of Vds, because the code there puts vx far above the state level (see the headroom section).

## Headroom under the calibration tone

benches/headroom.sp runs the core with the calibration tone (the taps' 200 mVpp square wave at 1 MHz through lift_input with cal high) at the code nearest 1 MHz, and again at code 127. It is a command bench (scripts/bench.py headroom), which finds that code by AC on the same deck and runs the core as its schematic copy, lift_biquad_schematic, because the device probes need the schematic's instance names. The tables in this note were made by an earlier form of the bench, which took the code nearest below 1 MHz. It prints the worst Vds - Vdsat over the tone of every saturated device of lift_geomean, lift_output and the state replica in lift_input (sat_margin_mv), and the lowest Vds of every weak-inversion averager device (wi_vds_mv), over 4 us after 4 us of settling. Rows core_sat_margin (at least 50 mV) and core_wi_vds (at least 100 mV) hold them. The figures below are schematic runs of `signoff sim signoff/lift.toml headroom` at each corner and crossing, for the first cut and for this version.

| Crossing | code | sat_margin_mv, first cut | sat_margin_mv | worst device | wi_vds_mv | sat_margin_top_mv (code 127) | wi_vds_top_mv |
|---|---|---|---|---|---|---|---|
| typ (tt, 1.2 V, 27 C) | 32 | -98.9 | -34.4 | Mndb of cell 2 | 211.4 | -159.1 | 84.9 |
| slow (ss, 1.08 V, -20 C) | 38 | -85.9 | -32.4 | tails of the replica averager of cell 2 | 198.3 | -124.0 | 37.7 |
| ss, 1.08 V, 85 C, wcs | 88 | -92.1 | -75.4 | Mndb, Monb | 22.6 | -83.1 | 6.9 |
| fast (ff, 1.32 V, 85 C) | 28 | -115.6 | -108.1 | Monc of cell 1 at the trough of v1 | 119.1 | -183.9 | 116.6 |
| ff, 1.32 V, -20 C, bcs | 10 | -128.2 | -57.3 | Monc of cell 1 | 195.5 | -339.0 | 195.6 |

Both rows are missed. The margins over the tone improved by 8 to 71 mV, and the output mirrors are saturated at rest (see the operating point), but three limits remain:

- The nmos output cascode Monc needs Monb's Vds plus its own Vdsat below iout, and iout is the state node, which falls to VT + Vov0 - 1.7 VDD/12 at the tone's trough on v1. At fast that leaves 36 mV against 144 mV. It is the same node that the state replica sets, so it moves with Vov0 (lift_input).
- The pmos mirror carries 20 uA or more at code 127, where its Vdsat (0.22 to 0.37 V) is far above what a fixed vcp leaves it. A vcp that tracks the mirror current would need a replica of the mirror current, which was not tried.
- At ss and 85 C the code near 1 MHz is 88 and vx sits high, so the VX device of the main averager has 7 to 23 mV of Vds. This is the span of Vov_x of lift_biquad's crossings (see lift_biquad).

### Attempts at core_sat_margin

The row has had three attempts. Each figure is sat_margin_mv from `signoff sim signoff/lift.toml headroom --corner CORNER`, schematic, where typ is tt, 1.2 V and 27 C, slow is ss, 1.08 V and -20 C, and fast is ff, 1.32 V and 85 C. Attempts 1 and 2 are the first cut and this version, from the table above. Attempt 3 was run as four trial changes to the schematic (3a to 3d), none of which is kept in cells/lift_geomean.sch, because the drawn core must match it in LVS.

| Attempt | Change | typ | slow | fast | Worst device |
|---|---|---|---|---|---|
| 1 | first cut: IR-drop cascode biases | -98.9 | -85.9 | -115.6 | Monc of cell 1 (fast) |
| 2 | this version: wide-swing cascode biases, Mndb and Monb W = 2 um, L = 2 um | -34.4 | -32.4 | -108.1 | Monc of cell 1 at the trough of v1 (fast) |
| 3a | Mndb and Monb W = 6 um, Mcnb L = 7 um, and every device on the ibias gate (Mbias0 to Mbias3, the sixteen tails, Mpb, Mcpn) W = 4 um | not run | -26.2 | -126.6 | Mndc (fast), Mab of cell 2 (slow) |
| 3b | Mndb and Monb back at W = 2 um, Mcnb L = 7 um, the W = 4 um ibias devices of 3a | -72.0 | -60.0 | -85.0 | Mndb and Monb of cell 2, then Monc of cell 1 at -80.2 (fast) |
| 3c | the W = 4 um ibias devices of 3a alone, Mcnb L = 10 um | -35.8 | -28.2 | -112.9 | Monc of cell 1 (fast), Mndb of cell 2 (typ, slow) |
| 3d | 3b with Mndc and Monc W = 64 um, L = 1 um | not run | -28.7 | -103.8 | Monc of cell 1 (fast), pmos mirror of cell 2 (slow) |

This version, rerun on the present bench, gives -108.0 mV at fast (code 29) and -32.4 mV at slow (code 39), so the bench's change of code does not move attempt 2. The best figure at the worst corner is -85.0 mV at fast (3b), against -108.1 mV for this version. 3b costs 38 mV at typ and 28 mV at slow, so no attempt is better at every corner. On 3b the loops hold (`signoff sim signoff/lift.toml stability --corner fast` and `--corner slow`, schematic: 49.3 and 57.4 degrees worst, both the output loop, with the main averager at 56.2 and the replica averager at 62.8 degrees at fast and no peaking at slow). The tuning range holds and stays monotonic (`signoff sim signoff/lift.toml tuning --corner fast --schematic`: 0.456 MHz at code 0 and 1.519 MHz at code 127 on 3b, 0.454 and 1.518 MHz on 3c).

What is left is set by the output stack under v1's trough. At fast, v1 falls to about 0.33 V at the trough (Monb plus Monc Vds of cell 1 in 3b, 0.269 + 0.060 V). A cascoded nmos mirror needs Vdsat(Monb) + Vdsat(Monc) + 100 mV there. The model's Vdsat of Monc is 0.14 V at W = 32 um, L = 1 um, which is the weak-inversion floor at 85 C (Mndc and Mfx read the same), and Monb reads 0.34 V at the crest current at W = 2 um and 0.23 V at W = 6 um. The stack therefore needs 0.58 or 0.47 V under 0.33 V, and vcn only moves the shortfall between Monb and Monc. 3b puts both near -80 mV, which is the balance point at fast. Doubling Monc and Mndc to W = 64 um (3d) moves their Vdsat only to 0.137 V, and the lower VGS of the wider cascode moves about 45 mV of Vds from Monc to Monb at the same vcn (Monb of cell 1 at -26.8 mV, Monc at -103.8 mV).

Monb cannot be widened further. The diode side needs VGS(Mndb) of at least Vdsat(Mndb) + Vdsat(Mndc) + 100 mV, and widening Mndb lowers its VGS faster than its Vdsat. At W = 6 um the VGS was 0.28 V against 0.23 V of Vdsat, and Mndc fell to -127 mV (3a). W = 2 um is close to the widest Mndb that keeps the diode side saturated.

One vcn cannot serve every corner. Lowering it (Mcnb L = 10 to 7 um) takes fast from -112.9 to -85.0 mV but typ from -35.8 to -72.0 mV and slow from -28.2 to -60.0 mV (3c against 3b), where Monb and Mndb are the tighter pair. The wider ibias devices lower the tails' Vdsat at slow only from 0.130 to 0.114 V, which is the floor at -20 C. The replica tails of cell 2 move from -32 to -17 mV (3a, 3b), and slow is then set by Mndb and the pmos mirror of cell 2 (-28.2 and -26.2 mV at the trough, 3c).

The row is out of reach at fast with a cascoded nmos output. Even at the model's floor of about 0.13 V per device, two devices need 0.36 V with their margins, and v1's trough is 0.33 V. A regulated cascode or a level-shifted diode side would cure the diode side but not the output stack. A lower Vov0 lowers the trough and makes Monc worse. Raising the trough by the 140 to 250 mV needed is not possible, because the crest must stay under 0.50 V and the tone is 1.7 VDD/12 on v1. The remaining way is a single wide nmos output device in weak inversion (about 0.18 V with its margin), at the cost of its output conductance on v1 and v2, which turns both cells into lossy integrators, moves Q and DC gain, and needs lift_biquad and the model refitted and the core redrawn. That was not tried.

### Folded output stage, tried and not kept

The folded output puts one device under iout. The N half's current is copied into na by a pmos copy of nb, a long nmos sink (Mfold) draws a fold current If from na, and a matched sink (Msink) is the only device under the state node, so the net current into iout is still Ia - Ib. By the mirror ratio If is 6.25 uA at typ, against 1.3 times the 4.6 uA that the state node must sink at code 64 at fast_cold (10.6 uA measured at Msink, see below). Attempts 4 to 13 below are schematic changes of that stage, each figure sat_margin_mv of `signoff sim signoff/lift.toml headroom --corner CORNER --schematic` at the five locked corners. Every attempt keeps the changes above it unless it says otherwise.

| Attempt | Change | typ | slow | fast | slow_hot | fast_cold | Worst devices |
|---|---|---|---|---|---|---|---|
| 4 | fold at na, Mfold and Msink W = 20 um, L = 8 um on the ibias gate, pmos cascodes W = 16 um, L = 2 um, Mcpb L = 6.5 um | 6.1 | not run | -47.1 | -33.7 | -2.8 | Mab (typ), Mfx (fast), Mbb and Mobb (slow_hot), Mt3_pr (fast_cold) |
| 5 | pmos cascodes L = 0.5 um | not run | not run | -58.7 | -33.6 | not run | Mac (fast), Moac (slow_hot) |
| 6 | Mcpb L = 3 um | not run | not run | -47.6 | -34.7 | not run | Mfx (fast), Mbb (slow_hot) |
| 7 | Mcpb L = 4.5 um, Mbc and Mobc W = 32 um | not run | not run | -47.6 | -63.6 | not run | Mfx (fast), Mbb (slow_hot) |
| 8 | Mbc and Mobc back at W = 16 um | 12.8 | -10.4 | -47.1 | 17.5 | not run | Mt3_pr of cell 2 (typ, slow, slow_hot), Mfx (fast) |
| 9 | every device on the ibias gate W = 4 um, Mfold and Msink W = 40 um | 30.4 | 7.6 | -44.3 | 28.8 | 14.8 | Mab (typ), Moab (slow), Mfx (fast), Mobb (slow_hot), Mt3_pr (fast_cold) |
| 10 | Mfold and Msink W = 10 um, L = 32 um on their own diode | not run | not run | -44.9 | not run | -14.1 | Mfx and Msink (fast), Mt3_pr (fast_cold) |
| 11 | Mfold and Msink W = 20 um, L = 32 um, lead resistors of lift_biquad L = 3.2 um | 3.7 | -19.0 | -44.4 | -14.1 | -14.7 | Mt3_pr of cell 2 (typ, slow, fast_cold), Mfx (fast), Moac at the crest of v1 (slow_hot) |
| 12 | 11 with every averager input device W = 8 um | 33.4 | 6.9 | not run | -30.8 | 10.3 | code 127 needed at slow_hot |
| 13 | 12 with the lead resistors at L = 4.0 um | not run | not run | not run | -30.8 | not run | as 12 |

Msink is no longer the limit (16 mV or more of margin at fast, 100 mV or more elsewhere, where the first version's Monc gave -108 mV), so the stage does what it was meant to. What is left is the replica averagers' tails, which hang under the state node at the tone's trough, and Mx with Mfx at fast, which share VX and are 58 mV short of two margins together. The sinks at L = 8 um (attempt 9) sit in weak inversion, where DIBL gives each about 1.9 uS, and made both integrators lossy (benches/biquad.sp: f3db over f0 1.04 and DC gain -2.6 dB at typ), so attempt 9 is not a design. Attempt 11 holds the small-signal figures (benches/biquad.sp, schematic: f3db over f0 1.265 to 1.277 and DC gain -0.48 to -0.56 dB at the five corners; loop margin at least 45.2 degrees; f0 at code 0 at most 0.638 MHz and at code 127 at least 1.519 MHz except 1.045 MHz at slow_hot).

Attempt 11 is not in the product, because the whole channel misses rows that the first version meets. `signoff sim signoff/lift.toml calibration --corner typ,fast -j 2` with attempt 11 drawn and extracted gave:

| Figure (limit) | first version typ / fast | attempt 11 typ / fast |
|---|---|---|
| crossing_asymmetry_ns (within 2) | 1.39 / 0.73 | -22.3 / -32.2 |
| f3db_ratio (1.21 to 1.33) | 1.254 / 1.259 | 1.378 / 1.348 |
| tone_error_pct (within 0.2) | 0.01 / 0.05 | -0.24 / -0.19 |
| f0_cal_mhz (0.95 to 1.05) | 0.988 / 0.973 | 1.043 / 1.044 |

The mean crossings after rising and falling tone edges split by 22 to 32 ns, although the biquad bench's small-signal ratio is 1.27. The cause is the fold's pair of sinks, not the diode of na, which carries 7.2 to 14.2 uA over the tone and never comes near zero. Mfold's drain sits at na (0.665 V at typ) and Msink's at the state level (0.515 V), so Mfold carries about 1.2 % more current, and the cell's offset (124 nA at typ) lifts v2 by 12 mV. These are schematic runs at typ and code 33 of the headroom bench's tone transient with more nodes saved, where the split of the mean crossings (rising less falling delay) is -17.0 ns with the folded cell and -2.2 ns with the first version. With both sinks replaced by ideal current sources (a diagnostic only) it is -4.4 ns, and with Msink alone replaced -19.5 ns. The split moves by about 12 ns for 1 % of mismatch between the two sinks, and the offset changes sign over the corners (-74, 268, 336 and -16 nA at slow, fast, fast_cold and slow_hot, geomean bench), so no fixed trim serves. The fold current measured at Msink is 10.6 uA at typ, not the 6.25 uA of the mirror ratio; 12.6 uA gave -13.3 ns and 6.4 uA -19.8 ns, and doubling it would pass 0.3 mW at typ. An nmos cascode on Mfold that held its drain at 0.64 V changed nothing (-17.5 ns). Mfold must see the state level at its drain, through a level shift, or the sinking side must return to a high-impedance mirror with one device under iout. The cell's DC gain also fell by 0.4 dB.

The trial's schematic, layout tables and notes are kept in the history of this file's repository (branch merge "lift_geomean: folded output stage, tried") for that work.

### Folded output with cascoded fold sinks, tried and not kept

The second folded cell gives both fold sinks the same drain voltage. Each sink is fifteen units (W = 8 um, L = 8 um) on vfold, set by one more unit as a plain diode, under its own nmos cascode (W = 48 um, L = 2 um) on a shared gate vcn, and the fold side has a second cascode (Mfoldt) on a gate vcf that holds the lower cascode's drain at about the state level, so the two lower cascodes see the same voltage. vcn is a diode (W = 0.5 um, L = 6 um) over two sink units and is held by 0.49 pF, and vcf is a diode stacked on a replica of the state device. The lead resistors of lift_biquad return to L = 5.6 um, because the cascoded sinks leave the integrators lossless.

The cell's offset (`signoff sim signoff/lift.toml geomean --corner CORNER --schematic`) is -10.2, -17.7, -6.9, -23.9 and +2.8 nA at typ, slow, fast, slow_hot and fast_cold, against 124 to 336 nA with the first folded cell. Thirteen units per sink gave 1.7 to 12.5 nA, but the channel then split its crossings by -3.47 ns at fast and -2.88 ns at slow, and two more units (about 15 % more fold current) brought them inside 2 ns. The split follows If once the sinks match, because the na diode runs at If minus the signal current on a falling edge.

`signoff sim signoff/lift.toml calibration --corner CORNER` with the cell drawn and extracted and the calibration deck of that time (trtol of 1), the first version in brackets:

| Corner | crossing_asymmetry_ns | f3db_ratio | tone_error_pct | f0_cal_mhz | f0_ac_mhz |
|---|---|---|---|---|---|
| typ | -0.64 [1.39] | 1.282 [1.254] | -0.02 [0.01] | 0.996 [0.988] | 0.997 [0.987] |
| slow | -1.51 [0.86] | 1.298 [1.267] | -0.10 [-0.07] | 1.013 [1.009] | 1.014 [1.009] |
| fast | -1.67 [0.73] | 1.276 [1.259] | 0.01 [0.05] | 0.993 [0.973] | 0.993 [0.973] |
| slow_hot | -0.28 [0.56] | 1.593 [1.562] | -0.58 [-0.49] | 1.023 [1.035] | 1.029 [1.040] |
| fast_cold | 2.90 [5.20] | 1.090 [1.101] | 0.33 [0.30] | 0.961 [0.977] | 0.958 [0.974] |

Power was 0.274 mW at typ, loop margins were unchanged (45.2 degrees worst), f0 at code 127 was 1.029 MHz at slow_hot and 1.458 MHz at fast, and the noise was 1155 to 1434 uVrms. Every row that the first version met was still met, but the cell does not do what the fold is for. core_sat_margin (`signoff sim signoff/lift.toml headroom --corner CORNER --schematic`) is -22.6, -105.7, -87.5, -109.7 and -36.3 mV, worse than the first version at slow, slow_hot and fast_cold, because vcn gives the room under v1's trough to the sink units and leaves the sink cascode (Msinkc) short of it, and Mfoldt sits in triode at 1.08 V. Giving the cascode the room instead (vcn diode W = 1 um, L = 4 um) made crossing_asymmetry -4.90 ns at fast. The two cascoded sinks also took the drawn core from 194,709 to 276,060 um2 against the 80,000 um2 of the plan, and the DAC's unit current after done, 1.3 % lower in this version (lift_dac), lowers f0_cal at fast_cold by about 0.9 % on its own, so the two together would leave about 0.2 % to the 0.95 MHz limit (an estimate from the two separate runs, not a run of both). The cell was not taken. It shows that matched sinks remove the split, and that a fold needs a stack of two devices under the state node that fits under the trough with 50 mV to spare, which the cascoded sinks at 1.08 V do not.

The trial is kept in this repository's history (branch merge "lift_geomean: cascoded fold sinks, tried").

## Bench figures

These are schematic figures from benches/geomean.sp. vp - vn is swept over +-0.2 V around the state level from a unit replica at 0.76 iref. gm_ratio is the slope at vp = vn over sqrt(beta I0), with beta measured on a unit device and I0 measured at ix in the same run. It is given at I0 = 0.16, 0.76 and 3.34 iref (0.80, 3.8 and 16.7 uA at typ). The smallest slope over the sweep shows that the output is monotonic. The linearity error is the largest deviation from the tangent at vp = vn over the sweep, relative to the current at 0.2 V, at 0.76 iref.

| Corner | beta (uA/V^2) | gm_ratio at 0.16, 0.76, 3.34 iref | smallest slope ratio at 0.16, 0.76, 3.34 iref | linearity error | offset | cell current |
|---|---|---|---|---|---|---|
| typ | 41.1 | 0.872, 0.954, 0.921 | 0.670, 0.883, 0.750 | 0.5 % | -6 nA | 53.2 uA |
| slow | 53.1 | 0.756, 0.897, 0.906 | 0.458, 0.717, 0.696 | 1.8 % | -4 nA | 45.6 uA |
| fast | 29.9 | 0.997, 1.006, 0.903 | 0.892, 0.975, 0.351 | 1.5 % | -9 nA | 60.6 uA |

These are from `signoff sim signoff/lift.toml geomean --corner typ,slow,fast` of this version, schematic, with the figures computed by scripts/post.py (geomean). The slope is taken with numpy's gradient, whose one-sided ends read the smallest slope 0.01 to 0.02 above ngspice's deriv. The first cut gave an offset of -63, -41 and -313 nA. Most of it came from the nmos output mirror, whose diode-side cascode was out of saturation, and it is gone with the wide-swing biases.

The inner loops are covered by benches/stability.sp, where the margin is estimated from closed-loop peaking (vx for the X loop, xyp and yp for the averagers).

| Corner | X loop | main averager | replica averager |
|---|---|---|---|
| typ | no peaking | 61.6 deg | no peaking |
| slow | no peaking | no peaking | no peaking |
| fast | no peaking | 55.7 deg | 62.8 deg |

A response without peaking is reported as 65.5 degrees, which is the bench's floor for this method. The figures are from `signoff sim signoff/lift.toml stability --corner typ,slow,fast` on this version, schematic.

## Open items

- Rows core_sat_margin and core_wi_vds are missed at every corner and crossing (see the headroom section). The worst devices are the nmos output cascode at the trough of v1 (fast), the nmos mirror at the high codes that ss and 85 C needs, and the replica-averager tails of cell 2 (slow, ff and -20 C). core_sat_margin has had three attempts (see Attempts at core_sat_margin). The best figure at fast is -85.0 mV, and the row is out of reach at fast with a cascoded nmos output.
- gm_ratio at the lowest code is 0.756 at slow, outside the 15 % band (0.788 in the first cut). Every averager error reaches the cell gain multiplied by (VovX + VovY) / VovX, which is about 3 there, and Mx runs at an overdrive of about 0.12 V, where the square law starts to fail.
- The pmos mirror leaves saturation at code 127 under the tone at every corner (sat_margin_top_mv -83 to -339 mV), because vcp is fixed while the mirror current grows about fourfold over the DAC range.
- The VX device of the main averager has 7 to 26 mV of Vds at ss, 1.08 V and 85 C at the codes that crossing needs, because Vov_x is highest there (lift_biquad, crossings).
- Mndb and Monb at W = 2 um, L = 2 um have an eighth of the first cut's gate area, so their mismatch reaches the output DC more strongly. Six samples of the mismatch bench at slow (`signoff sim signoff/lift.toml mismatch --corner slow --samples 6`, schematic) gave dc_error_mv from -22.1 to 14.0 mV (sigma 14.2 mV) and peaking from 0.48 to 0.99 dB. The 40-sample row was not rerun.
- The output falls with vp above about 0.85 V at every I0, where the XY devices leave saturation. This is above the tone crest.

## Design failures met

- IR-drop cascode biases. vcp was a diode under 480 kOhm of rhigh and vcn a diode over 112 kOhm. The drops shrink hot while Vdsat grows, and at fast the diode-side nmos cascode Mndc kept 45 to 69 mV against 151 mV of Vdsat, DC gain of lift_biquad fell to -0.67 dB and vout sat 25 mV low. The resistors were replaced by wide-swing diodes (W = 0.5 um, L = 6.5 um pmos and L = 10 um nmos), and DC gain is now -0.05 to -0.09 dB.
- Wide-swing diodes at the cascodes' own density. A first sizing with the pmos diode W = 1 um, L = 2.4 um and the mirror devices at W = 32 um, L = 1 um put the diode at nearly the cascode's current density, because all of them run in weak to moderate inversion at fast. VDD - vcp then equalled the cascode's VSG, the mirror devices Mab and Moab sat at 5 to 10 mV of Vds, and gm_ratio at 0.76 iref fell to 0.70 at fast. The diodes were lengthened until both stacks balance at 0.76 iref (development runs of the cell bench at the five crossings).
- Cascode width against lag. Widening the pmos cascodes to W = 32 um, with the pmos diode at L = 12 um, left Mac in triode at fast and raised f3db_ratio of benches/biquad.sp at fast to 1.34. Cascodes at W = 16 um with the diode at L = 6.5 to 8 um brought it to 1.27 to 1.31.
- nmos mirror at W = 16 um. With Mndb in weak inversion its VGS (0.20 V at fast) is below the sum of the two Vdsat (0.32 V), so no vcn keeps both devices of the diode side saturated. W = 2 um, L = 2 um raises VGS by more than Vdsat.

- Power. The four-unit XY device with a 2:1 output mirror drew 57 uA in the output paths alone at I0 = 3.8 uA. The XY device was cut to two units with a series replica, and the mirrors became 1:1.
- Follower at the VXY device. At slow the replica averager's follower left the pmos mirror within 30 mV of vdd at the tone crest. The VXY device is now diode connected.
- Fixed-bias FVF at the X input. With the common-gate device biased from two stacked diodes, ix stayed near 0.35 V, and Mx entered triode above about 6 uA. The gate of Mfx was tied to vx.
- Undegenerated averagers. With plain weak-inversion pairs (W = 16 um, L = 1 um, 1.25 uA tails) each pair steered fully once VX - VY passed about 0.16 V. At the top code the X device of the main averager carried 99 % of its tail, xyp stuck near 0.68 V at typ for every vp below 0.48 V, and the cell output rose as vp fell. gm_ratio at 3.34 iref was 0.037 at typ and 0.54 at slow, and the channel found false states from code 80 upward. Narrower devices, unbalanced tails (W = 2.05 and 2.2 um), four unit X devices and a servo tail on the second pair all failed to cure this (each left a false state or pushed f3db_ratio or the low-code gain out of range). Source degeneration was kept.
- Averager capacitor with degeneration. With the 0.22 pF output capacitors kept and 320 kOhm of degeneration, the biquad peaked 7.8 dB and f3db_ratio was 1.64 at typ. The capacitors were removed.
- Degeneration and device width. With W = 16 um devices, 240 kOhm and no capacitor, f3db_ratio was 1.355 (typ) and 1.392 (slow). W = 8 um gave 1.327 at slow. With W = 4 um, 320 kOhm gave 1.342 at typ. W = 4 um with 240 kOhm was kept.
- Pmos mirror headroom at the top code. With Rcp at 320 kOhm the mirror device Mab kept only 0.107 V of Vds at fast and 3.34 iref (the diode-side cascode needs more VSG at 20 uA than its bias diode), na fell to 0.654 V and the XY devices left saturation. f0 of the channel at fast then peaked at 1.42 MHz at code 96 and fell to 1.38 MHz at code 127 (benches/tuning.sp). 400 kOhm left a 0.5 % dip at the top code. 480 kOhm gives a monotonic curve.
- Low-Vdsat averager tails. W = 8 um, L = 8 um tails biased from their own diode kept every tail saturated at slow, but gm_ratio at the lowest code at slow fell from 0.82 to 0.71, so the tails were left at W = 1 um, L = 8 um on the ibias gate.
- Return of the Mfx current. With Mfxn as a W = 2 um, L = 8 um copy of the ibias diode it was in triode at the lowest code, and Mx carried up to 213 nA (fast) more than I0. With the undegenerated averagers the low-density return alone made the biquad unstable at the lowest code and fast, because vx moved further below the state level and the averager mirror current fell to a few nA. With degeneration that mirror current stays near its tail value, and the low-density return took gm_ratio at the lowest code at fast from 1.14 to 1.02.
- Shared ibias gate. Widening the ibias diodes and the tails to W = 4 um while Mpb and Mcpn stayed at W = 2 um halved the current of pbias, vcp and vcn. In the first run of attempt 3a the pmos mirror (Mab, Moab) fell to -197 mV at fast and -252 mV at slow under the tone (headroom bench, schematic). Every device on the ibias gate must be scaled together.
- Wide nmos mirror under a self-biased diode side. Mndb and Monb at W = 6 um, L = 2 um lowered their Vdsat at the crest current at fast from 0.34 to 0.23 V, but the VGS of Mndb fell to 0.28 V, so Mndc kept 22 mV of Vds against 148 mV of Vdsat (-126.6 mV, headroom bench at fast, schematic). They were left at W = 2 um.
- Averager margin. Without an added output cap the undegenerated main averager had 41 degrees at typ, because the mirror pole sat close to the output pole. The degenerated version has 55 degrees or more without a capacitor.
- Connections lost in the redraw. In the first redrawn netlist ix was split in two, because the ix input wire crossed the wire from Mfx to Mx without a junction (xschem joins wires only at an end point), and s2 of every averager had a generated name, because its wire label sat 5 units off the wire. Both were caught by comparing the netlists line for line. The input wire now ends on the junction, every inner net carries its old name as a wire label (lab_wire) on the grid, and the netlist is the same line for line.
