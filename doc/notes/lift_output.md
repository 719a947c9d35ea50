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

The two nmos pairs (W = 16 um, L = 1 um) share one pmos mirror load. Each input device has its own tail of two unit sinks (W = 2 um, L = 8 um, 2.5 uA), and an rhigh resistor of about 70 kOhm (W = 0.5 um, L = 25.5 um) joins the two sources of each pair. The degeneration keeps each pair linear over about +-0.27 V, which covers the tone on v2 (about +-0.15 V at f0) and a sample's state offset of several tens of mV, so the amplifier never steers a pair fully and the two pairs stay matched in their large-signal characteristic. The resistor carries no current at balance, so it costs no headroom at rest. At the tone's trough the source of the v2 device follows v2 down and its tail has the least room (see below). The transconductance of each pair is set mostly by the resistor, 2 / (R + 2 / gm), about 16 uS at typ, close to that of the undegenerated pair at 0.625 uA a device in the first cut. The mirror diode is on the side of vrep and vfb, so that the output node is on the side of v2 and vmid and the feedback is negative. The load is four devices (W = 4 um, L = 2 um) on each side, which carry 5 uA, and the gain stage is twelve copies of the same device at 1.25 uA each, so both sit at the same current density and the amplifier has no systematic offset. A 0.43 pF cap_cmim in series with about 20 kOhm of rppd (W = 0.5 um, L = 40 um) is the Miller compensation, with its zero in the left half-plane near 30 MHz, which adds about 7 degrees of margin at fast.

The cell draws about 31.5 uA at typ, 24 uA as estimated for the first cut (the biquad total less two cells at their current in benches/geomean.sp) and 7.5 uA more in the degenerated pairs.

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
| typ | 5.05 MHz | 64.7 deg | -0.30 mV | 0.515 V |
| slow | 3.79 MHz | 74.4 deg | -0.42 mV | 0.530 V |
| fast | 6.68 MHz | 51.6 deg | -0.14 mV | 0.507 V |
| slow_hot | 3.98 MHz | 67.7 deg | -0.34 mV | |
| fast_cold | 6.71 MHz | 59.0 deg | -0.24 mV | |

The unity-gain frequency and margin are from `signoff sim signoff/lift.toml stability --corner typ,slow,fast,slow_hot,fast_cold`, the DC error from `signoff sim signoff/lift.toml biquad --schematic` at the same corners. The first cut gave 5.42, 5.04 and 5.53 MHz with 52.8, 57.4 and 49.3 degrees at typ, slow and fast, and 45.2 degrees at fast_cold.

## Open items

- The match of vrep against the replica in lift_input has not been run in one deck. The two circuits are the same, so it rests on their bias pins sitting at the same level.
- The state replica loop has no margin figure of its own here. An ac current on ibias was tried as the stimulus, but the output loop coupled into vrep through the shared bias and gave no usable figure.
- The lag of the closed stage at 1 MHz has no bench of its own; the figures below come from a development deck. It is outside the biquad loop, so it is calibrated out, but it raises f3db_ratio, which the phase-lead resistors in lift_biquad offset.

## Design failures met

- Mirror diode on the wrong side. With the diode on the v2 and vmid side, the feedback through the pmos gain stage is positive. The diode was moved to the vrep and vfb side.
- Systematic offset. A gain stage of W = 40 um, L = 0.5 um against a W = 4 um, L = 2 um load left vout 17 to 35 mV off. The gain stage is now made of copies of the load device at the load's density.
- Margin. Four gain-stage copies (5 uA) with 0.15 pF gave 11 degrees, because the output pole on 1 pF sat below the unity-gain frequency. Twelve copies with 0.43 pF give 49 to 57 degrees.
- Connections lost in the redraw. The first redrawn netlist left the gate of Mrep off vrep, because its wire stopped 20 units short of the follower's source line, and the Miller network's middle node open, because Rz and Cc did not touch. Both were caught by comparing the netlists line for line, and the netlist is now the same line for line.
- Input pairs at full steering under the tone. In the first cut each pair was undegenerated in weak inversion with one 1.25 uA tail, linear over only about +-70 mV. The tone puts about +-0.15 V on v2 at f0, so the amplifier steered both pairs close to fully at every crest and trough, its gain fell and vout lost about a quarter of its fundamental. With the state level off by a sample's offset the steering became one-sided. In sample 1 of the calibration_mismatch bench on the first cut (drawn core extracted, typ) v2 carried a second harmonic of 5.4 mV against 22.4 mV on vout, so vout sat off its mean in the same direction at both strobes and the loop calibrated to 1.107 MHz. In a development deck of the cell alone (schematic, typ, v2 a 160 mV sine at 1 MHz on vrep + offset, not kept) the first cut gave 0.9 mV of second harmonic at zero offset and 28.5 mV at -60 mV, and the degenerated pairs give 0.2 and 0.9 mV (at most 1.5 mV at +-60 mV over the five corners), with the output DC following the offset within 1 mV. The lag of the closed stage at 1 MHz in the same deck is 10.9, 14.9, 7.6, 14.0 and 8.0 degrees at typ, slow, fast, slow_hot and fast_cold, against 9.6, 10.2, 9.1, 14.1 and 6.5 for the first cut. Attempts on the way: 100 kOhm with 2.5 uA a device gave about 14 degrees of lag at 1 MHz at typ and 20 at slow, against 10 for the first cut; 80 kOhm with a smaller capacitor (13 um) left 29 degrees of margin at fast; 80 kOhm with the first cut's capacitor and a 20 kOhm nulling resistor gave 54 degrees at fast; 70 kOhm with the same compensation is the cell (stability bench on the schematics).
- The core's own second harmonic passed to vout (open, row crossing_asymmetry). The compression of the first cut had shrunk the second harmonic that v2 carries under the tone (3.1 mV against 116 mV of fundamental at typ, schematic core) and turned its phase, which met crossing_asymmetry at typ, slow, fast and slow_hot. The degenerated stage passes it at a gain of one, and rising tone edges now cross vout's mean 2.9 to 4.5 ns earlier than falling ones over the five corners against 2 ns (calibration bench, drawn core extracted). The calibration absorbs the fixed part in the DAC's correction of -2 units, and calibrated f0 stays within 1 % of 1 MHz at every corner. Three attempts on the degeneration, schematic core at typ (`signoff sim signoff/lift.toml calibration --corner typ --schematic`): 70 kOhm gave -6.64 ns (the cell), 80 kOhm -6.33 ns and 40 kOhm -5.99 ns, with f3db_ratio 1.201 at 40 kOhm. The stage does not set the figure; the source is the core's trough on v1 outside square law (findings P3, V4 and F8 in doc/design_review.rst), which is not mended.
