# lift_output

lift_output maps the state voltage back to the signal level so that vout = vmid + (v2 - vrep), where vmid is the cell's reference pin. Its state replica is the circuit of lift_input, so vrep of the two stages tracks over the corners. A differential difference amplifier compares v2 against vrep and vfb against the reference, and a pmos gain stage drives vout. vfb is tied to vout at the level above.

In the channel the reference pin is driven by lift_input's vcm, the level that lift_input takes off vin: the taps' centre vmid while cal is high, and vin's own DC through a 3 kHz low-pass after calibration. lift_output adds that level back, so vout follows vin at DC with a gain of one while the core runs at its calibrated level whatever vin's DC is (see lift_input). The cell itself is unchanged by this. Only the net on its reference pin is, so its layout and LVS are unchanged.

## Ports

| Port | Direction | DC level (typ) | Function |
|---|---|---|---|
| vdd, vss | supply | 1.2 V, 0 V | |
| v2 | input | VT + 0.30 V | state node |
| vmid | input | vin's DC (VDD/2 +- 50 mV) | reference: lift_input's vcm in the channel |
| ibias | input | 2.5 uA sunk | bias from lift_bias |
| vfb | input | vout | feedback input |
| vout | output | VDD/2 | drives 1 pF, the averager and the comparator |

## Circuit

The replica is a unit state device (W = 1 um, L = 4 um) fed with I_rep into its drain nd, with an nmos source follower (W = 20 um, L = 0.5 um, 1.25 uA) from nd to its gate. This is the current-mode flipped voltage follower of the reference paper "1V Square-Root Domain Low-Pass Filter using Translinear Loop Technology in Biomedical Engineering" (Section 3.1). I_rep comes from a pmos mirror of 6 to 17 units (W = 1 um, L = 4 um) whose diode is fed 1.25 uA from the ibias diode, and a 0.22 pF cap_cmim on nd is the replica loop's dominant pole. Every device and ratio is the same as in lift_input, because any difference between the two replicas reaches vout as DC error.

The two nmos pairs (W = 16 um, L = 1 um, 1.25 uA tails) share one pmos mirror load (W = 4 um, L = 2 um). The wide pairs keep a low VGS, so the tail under the v2 pair stays saturated at the v2 trough at slow. The mirror diode is on the side of vrep and vfb, so that the output node is on the side of v2 and vmid and the feedback is negative. The gain stage is twelve copies of the load device at 1.25 uA each, so its gate sits at the same current density as the load diode and the amplifier has no systematic offset. A 0.43 pF cap_cmim in series with about 5 kOhm of rppd is the Miller compensation.

The cell draws about 24 uA at typ, estimated as the biquad total less two cells at their current in benches/geomean.sp.

cells/lift_output.sch is drawn in two bands. The upper band holds the bias diodes and the state replica, with the replica mirror's six diodes and seventeen outputs in one row and the follower loop at its right end. The lower band runs from v2 on the left through the difference amplifier and the gain stage to vout on the right, with the Miller network drawn upward from vout to the gate line. Labels are used only for the ports, the supplies, ibias and vrep, which joins the two bands. The redraw changed no instance, size or connection: netgen finds the netlists before and after it equal (circuits match uniquely). After the redraw the drawn core still passes LVS (`signoff run signoff/lift_core.toml --only lvs`), and the stability bench, which simulates these schematics, gives the same 52.8 degrees at typ (`signoff sim signoff/lift.toml stability --corner typ`).

## Operating point

Node voltages in the biquad at rest (op deck in the development run, schematic).

| Node | typ 1.2 V 27 C | slow 1.08 V -20 C | fast 1.32 V 85 C |
|---|---|---|---|
| vrep | 0.515 | 0.530 | 0.507 |
| nd (replica drain) | 0.716 | 0.826 | 0.606 |
| ta (tail of the v2 pair) | 0.349 | 0.287 | 0.423 |
| tb (tail of the vmid pair) | 0.417 | 0.290 | 0.548 |
| nl (gain stage gate) | 0.746 | 0.570 | 0.936 |
| vout | 0.591 | 0.542 | 0.622 |

Vds against Vdsat (V) of every device at rest, with vin selected at VDD/2, from the operating point of benches/headroom.sp at the code nearest below 1 MHz (38, 88, 28 and 10). Schematic runs of `signoff sim signoff/lift.toml headroom` with `--corner slow`, `--corner slow --at temp=85`, `--corner fast` and `--corner fast --at temp=-20`. Of each group of repeated devices one is listed (Mbias0, Mprep0, Mrep0, Mo0, Mos0). The pairs run in weak to moderate inversion, where Vdsat is the model's value.

| Device | 1.08 V, slow, -20 C | 1.08 V, ss, 85 C | 1.32 V, fast, 85 C | 1.32 V, ff, -20 C |
|---|---|---|---|---|
| Mbias0 | 0.405 / 0.156 | 0.381 / 0.213 | 0.333 / 0.223 | 0.351 / 0.163 |
| Mpref | 0.559 / 0.156 | 0.599 / 0.213 | 0.921 / 0.223 | 0.882 / 0.163 |
| Mprep0 | 0.521 / 0.137 | 0.481 / 0.178 | 0.399 / 0.186 | 0.438 / 0.146 |
| Mrep0 | 0.261 / 0.137 | 0.345 / 0.178 | 0.723 / 0.186 | 0.648 / 0.146 |
| Mrep | 0.819 / 0.218 | 0.735 / 0.300 | 0.597 / 0.327 | 0.672 / 0.240 |
| Mfol | 0.550 / 0.093 | 0.532 / 0.128 | 0.812 / 0.131 | 0.839 / 0.096 |
| Mfolsink | 0.530 / 0.156 | 0.548 / 0.213 | 0.508 / 0.223 | 0.481 / 0.163 |
| Ma1 | 0.289 / 0.092 | 0.229 / 0.128 | 0.507 / 0.129 | 0.576 / 0.094 |
| Ma2 | 0.293 / 0.092 | 0.231 / 0.128 | 0.508 / 0.129 | 0.579 / 0.094 |
| Mb1 | 0.280 / 0.092 | 0.236 / 0.128 | 0.374 / 0.130 | 0.418 / 0.094 |
| Mb2 | 0.284 / 0.092 | 0.238 / 0.128 | 0.375 / 0.130 | 0.421 / 0.094 |
| Mta | 0.281 / 0.156 | 0.385 / 0.213 | 0.428 / 0.223 | 0.314 / 0.163 |
| Mtb | 0.289 / 0.156 | 0.378 / 0.213 | 0.561 / 0.223 | 0.473 / 0.163 |
| Ml1 | 0.510 / 0.128 | 0.466 / 0.168 | 0.385 / 0.175 | 0.429 / 0.135 |
| Ml2 | 0.506 / 0.128 | 0.464 / 0.168 | 0.384 / 0.175 | 0.427 / 0.135 |
| Mo0 | 0.541 / 0.130 | 0.540 / 0.169 | 0.661 / 0.175 | 0.661 / 0.136 |
| Mos0 | 0.539 / 0.156 | 0.540 / 0.213 | 0.659 / 0.223 | 0.659 / 0.163 |

Over the calibration tone the least margin in lift_output is 142 mV at typ (Mta), 109 mV at slow (Mta), 110 mV at fast (Mbias0) and 134 mV at ff and -20 C (Mta). At ss and 85 C the v2 pair device Ma1 falls to 19 mV, because the pairs' tails sit at 0.23 V there and v2 swings below vrep with the tone (benches/headroom.sp, same runs). This stage is not the worst device at any crossing (see lift_geomean).

## Bench figures

These are schematic figures. The loop margin is from benches/stability.sp, with the loop opened at vfb by a 1 MH inductor and a 1 F injection capacitor and with the real load on vout (1 pF, 800 kOhm rhigh to 2 pF, a comparator gate). The DC error is vout - (vmid + v2 - vrep) from benches/biquad.sp.

| Corner | Unity-gain frequency | Phase margin | DC error | vrep |
|---|---|---|---|---|
| typ | 5.42 MHz | 52.8 deg | -0.17 mV | 0.515 V |
| slow | 5.04 MHz | 57.4 deg | -0.31 mV | 0.530 V |
| fast | 5.53 MHz | 49.3 deg | 0.68 mV | 0.507 V |

## Open items

- The match of vrep against the replica in lift_input has not been run in one deck. The two circuits are the same, so it rests on their bias pins sitting at the same level.
- The state replica loop has no margin figure of its own here. An ac current on ibias was tried as the stimulus, but the output loop coupled into vrep through the shared bias and gave no usable figure.
- The lag of the closed stage at 1 MHz was not measured on its own. It is outside the biquad loop, so it is calibrated out, but it raises f3db_ratio, which the phase-lead resistors in lift_biquad offset.

## Design failures met

- Mirror diode on the wrong side. With the diode on the v2 and vmid side, the feedback through the pmos gain stage is positive. The diode was moved to the vrep and vfb side.
- Systematic offset. A gain stage of W = 40 um, L = 0.5 um against a W = 4 um, L = 2 um load left vout 17 to 35 mV off. The gain stage is now made of copies of the load device at the load's density.
- Margin. Four gain-stage copies (5 uA) with 0.15 pF gave 11 degrees, because the output pole on 1 pF sat below the unity-gain frequency. Twelve copies with 0.43 pF give 49 to 57 degrees.
- Connections lost in the redraw. The first redrawn netlist left the gate of Mrep off vrep, because its wire stopped 20 units short of the follower's source line, and the Miller network's middle node open, because Rz and Cc did not touch. Both were caught by comparing the netlists line for line, and the netlist is now the same line for line.
- Input pairs at full steering under the tone (open). Each pair is undegenerated in weak inversion, linear over about +-70 mV, under about +-0.15 V of tone on v2 at f0. With a sample's state offset the steering becomes one-sided, and in sample 1 of the calibration_mismatch bench (typ, drawn core extracted) vout carried 22.4 mV of second harmonic against 5.4 mV on v2, so the loop calibrated to 1.107 MHz. A degenerated stage (70 kOhm of rhigh, a tail per device) was built and brings every sample within 5 %, but it exposes the core's own second harmonic (crossing_asymmetry missed at every corner) and the calibration deck stopped with 'timestep too small' on it; it is not in this version (row f0_cal_mismatch in signoff/pending).
