# lift_output

lift_output maps the state voltage back to the signal level so that vout = vmid + (v2 - vrep). Its state replica is the circuit of lift_input, so vrep of the two stages tracks over the corners. A differential difference amplifier compares v2 against vrep and vfb against vmid, and a pmos gain stage drives vout. vfb is tied to vout at the level above.

## Ports

| Port | Direction | DC level (typ) | Function |
|---|---|---|---|
| vdd, vss | supply | 1.2 V, 0 V | |
| v2 | input | VT + 0.30 V | state node |
| vmid | input | VDD/2 | reference from lift_taps |
| ibias | input | 2.5 uA sunk | bias from lift_bias |
| vfb | input | vout | feedback input |
| vout | output | VDD/2 | drives 1 pF, the averager and the comparator |

## Circuit

The replica is a unit state device (W = 1 um, L = 4 um) fed with I_rep into its drain nd, with an nmos source follower (W = 20 um, L = 0.5 um, 1.25 uA) from nd to its gate. This is the current-mode flipped voltage follower of the reference paper "1V Square-Root Domain Low-Pass Filter using Translinear Loop Technology in Biomedical Engineering" (Section 3.1). I_rep comes from a pmos mirror of 6 to 17 units (W = 1 um, L = 4 um) whose diode is fed 1.25 uA from the ibias diode, and a 0.22 pF cap_cmim on nd is the replica loop's dominant pole. Every device and ratio is the same as in lift_input, because any difference between the two replicas reaches vout as DC error.

The two nmos pairs (W = 16 um, L = 1 um, 1.25 uA tails) share one pmos mirror load (W = 4 um, L = 2 um). The wide pairs keep a low VGS, so the tail under the v2 pair stays saturated at the v2 trough at slow. The mirror diode is on the side of vrep and vfb, so that the output node is on the side of v2 and vmid and the feedback is negative. The gain stage is twelve copies of the load device at 1.25 uA each, so its gate sits at the same current density as the load diode and the amplifier has no systematic offset. A 0.43 pF cap_cmim in series with about 5 kOhm of rppd is the Miller compensation.

The cell draws about 24 uA at typ, estimated as the biquad total less two cells at their current in benches/geomean.sp.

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

The per-device table of Vds against Vdsat at the supply ends, with v2 at its trough and crest, was not produced. At rest the tail under the v2 pair keeps 0.29 V at slow.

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
