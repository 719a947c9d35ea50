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

The replica is a unit state device (W = 1 um, L = 4 um) fed with I_rep into its drain nd, with an nmos source follower (W = 20 um, L = 0.5 um, 1.25 uA) from nd to its gate. This is the current-mode flipped voltage follower of the reference paper "1V Square-Root Domain Low-Pass Filter using Translinear Loop Technology in Biomedical Engineering" (Section 3.1). I_rep comes from the Vov0 reference described in lift_input's note: a copy of ibias across eight rppd segments (Rvov1 to Rvov8) above a near-VT diode of 16 unit devices (Mva1 to Mva16) drives one unit state device (Mpref), whose current is mirrored 1:1 into nd by pmos units of W = 8 um, L = 4 um. A 0.22 pF cap_cmim on nd is the replica loop's dominant pole. Every device and ratio is the same as in lift_input, because any difference between the two replicas reaches vout as DC error.

The two nmos pairs (W = 16 um, L = 1 um, 1.25 uA tails) share one pmos mirror load (W = 4 um, L = 2 um). The wide pairs keep a low VGS, so the tail under the v2 pair stays saturated at the v2 trough at slow. The mirror diode is on the side of vrep and vfb, so that the output node is on the side of v2 and vmid and the feedback is negative. The gain stage is twelve copies of the load device at 1.25 uA each, so its gate sits at the same current density as the load diode and the amplifier has no systematic offset. A 0.43 pF cap_cmim in series with about 5 kOhm of rppd is the Miller compensation.

ibias is 2.5 uA into two unit diodes (Mbias0, Mbias1), as in the first version. The reference adds about 5.6 uA at typ (the feed, the level shift and Mpref, with I_rep 4.1 uA against 3.8 uA before), so the cell draws about 30 uA at typ, estimated from the first version's 24 uA and lift_input's measured change. A single diode at 1.25 uA was tried (see lift_bias) and taken back.

cells/lift_output.sch is drawn in two bands. The lower band runs from v2 on the left through the difference amplifier and the gain stage to vout on the right, with the Miller network drawn upward from vout to the gate line, wired as drawn wires. The upper band holds the bias diode, the Vov0 reference and the state replica, joined by labels as in lift_input. Labels in the lower band are used only for the ports, the supplies, ibias and vrep. When the reference replaced the upper band, the netlist was compared line for line with the previous one: it differs only in the devices of the reference.

## Layout

layout/lift_output.tcl places the cell's devices in bands from its device tables, and layout/wiring.tcl wires them. For this version the tables follow the schematic: Mpref (now the reference's unit at VT + Vov0) sits in the translinear reference band with the 16 near-VT units and two dummies, the eight level-shift segments get a band of their own, and the replica row holds the two diodes and two outputs at W = 8 um with the level shift's pmos diode and source. Each segment is turned end for end from its neighbour, so each joint between two segments has its terminals in one channel. The cell grew from 191.0 x 88.9 um to 180.4 x 176.2 um (31,786 um2), mostly for the 56 um segments. lift_biquad measures 567.6 x 336.8 um (191,146 um2, from the GDS that `make layout` writes).

`signoff extract signoff/lift_core.toml lift_biquad` matches the schematic, and `signoff run signoff/lift_core.toml --only drc` passes.

## Operating point

Vds against Vdsat (V) of every device at rest, with vin selected at VDD/2, from the operating point of benches/headroom.sp at the code nearest 1 MHz (39, 94, 30 and 10). Schematic, `signoff sim signoff/lift.toml headroom --corner slow,slow_hot,fast,fast_cold -j 2`. Of each group of repeated devices one is listed (Mprep0, Mrep0, Mo0, Mos0). The run was made with ibias at 1.25 uA into Mbias0 alone, before Mbias1 was restored, so every unit carries the same current as now. The pairs run in weak to moderate inversion, where Vdsat is the model's value. Mbias0 and Mprep0 are diodes.

| Device | 1.08 V, slow, -20 C | 1.08 V, ss, 85 C | 1.32 V, fast, 85 C | 1.32 V, ff, -20 C |
|---|---|---|---|---|
| Mbias0 | 0.405 / 0.156 | 0.381 / 0.213 | 0.333 / 0.223 | 0.351 / 0.163 |
| Mpref | 0.525 / 0.246 | 0.609 / 0.271 | 0.920 / 0.294 | 0.830 / 0.272 |
| Mprep0 | 0.555 / 0.155 | 0.471 / 0.173 | 0.400 / 0.183 | 0.490 / 0.171 |
| Mrep0 | 0.223 / 0.155 | 0.398 / 0.173 | 0.771 / 0.183 | 0.592 / 0.171 |
| Mrep | 0.857 / 0.240 | 0.682 / 0.270 | 0.549 / 0.299 | 0.728 / 0.274 |
| Mfol | 0.516 / 0.093 | 0.579 / 0.128 | 0.854 / 0.131 | 0.788 / 0.096 |
| Mfolsink | 0.564 / 0.156 | 0.501 / 0.213 | 0.466 / 0.223 | 0.532 / 0.163 |
| Ma1 | 0.260 / 0.092 | 0.269 / 0.128 | 0.544 / 0.129 | 0.532 / 0.094 |
| Ma2 | 0.263 / 0.092 | 0.272 / 0.128 | 0.545 / 0.129 | 0.534 / 0.094 |
| Mb1 | 0.281 / 0.092 | 0.236 / 0.128 | 0.374 / 0.130 | 0.418 / 0.094 |
| Mb2 | 0.284 / 0.092 | 0.238 / 0.128 | 0.375 / 0.130 | 0.420 / 0.094 |
| Mta | 0.310 / 0.156 | 0.345 / 0.213 | 0.391 / 0.223 | 0.359 / 0.163 |
| Mtb | 0.289 / 0.156 | 0.379 / 0.213 | 0.561 / 0.223 | 0.473 / 0.163 |
| Ml1 | 0.510 / 0.128 | 0.466 / 0.168 | 0.385 / 0.175 | 0.429 / 0.135 |
| Ml2 | 0.507 / 0.128 | 0.463 / 0.168 | 0.384 / 0.175 | 0.427 / 0.135 |
| Mo0 | 0.541 / 0.130 | 0.539 / 0.169 | 0.660 / 0.175 | 0.661 / 0.136 |
| Mos0 | 0.539 / 0.156 | 0.541 / 0.213 | 0.660 / 0.223 | 0.659 / 0.163 |

At rest every saturated device keeps at least 68 mV (Mrep0 at 1.08 V and -20 C). Under the tone the v2 pair and its tail lose margin at ss and 85 C, as in the first version. That run's worst devices in the core are in lift_geomean (core_sat_margin -85 mV at slow_hot and -126 mV at fast, core_wi_vds 18 mV at slow_hot), which this version of lift_output does not change.

The replica's devices sit within 1 mV of lift_input's at every corner (compare lift_input's table, from another bench at the same corners).

## Bench figures

The loop margin is from benches/stability.sp, with the loop opened at vfb by a 1 MH inductor and a 1 F injection capacitor and with the real load on vout (1 pF, 800 kOhm rhigh to 2 pF, a comparator gate). Schematic, `signoff sim signoff/lift.toml stability --corner typ,slow,fast,slow_hot,fast_cold -j 1`. The bench still sets v2 from a stand-in replica at 0.76 iref, which no longer equals vrep, so vout sits up to about 40 mV from vmid there.

| Figure | typ | slow | fast | slow_hot | fast_cold |
|---|---|---|---|---|---|
| output_loop_ugf_mhz | 5.42 | 4.59 | 4.76 | 2.56 | 4.21 |
| output_loop_pm_deg | 52.2 | 59.7 | 54.1 | 69.3 | 63.5 |

The DC error vout - (vmid + v2 - vrep) of benches/biquad.sp was -0.17, -0.31 and 0.68 mV at typ, slow and fast for the first version and was not rerun.

## Open items

- The match of vrep against the replica in lift_input has not been run in one deck. The two circuits are the same, and in separate benches at the same corners their devices agree within 1 mV.
- The state replica loop has no margin figure of its own here. An ac current on ibias was tried as the stimulus, but the output loop coupled into vrep through the shared bias and gave no usable figure.
- The lag of the closed stage at 1 MHz was not measured on its own. It is outside the biquad loop, so it is calibrated out, but it raises f3db_ratio, which the phase-lead resistors in lift_biquad offset.

## Design failures met

- Latch-up spacing. With the level-shift segments in the same band as the reference's devices, the band was as tall as a segment, and 15 devices sat more than 20 um from a substrate tie (DRC LU.b). The segments now have a band of their own, which holds no active area.
- Resistor spacing. At the default gap of 0.6 um the EXTBlock layers that layout/fix_gds.py adds around each rppd segment were 0.31 um apart at most (DRC EXTB.b). The segments' band uses a gap of 1.2 um.
- Unconnected joints. The first layout left the joints between segments open, because a net gets its channel tracks joined only through its trunk. Every joint (nr1 to nr7) and the reference's nets (pv, nb, na) have trunks.

- Mirror diode on the wrong side. With the diode on the v2 and vmid side, the feedback through the pmos gain stage is positive. The diode was moved to the vrep and vfb side.
- Systematic offset. A gain stage of W = 40 um, L = 0.5 um against a W = 4 um, L = 2 um load left vout 17 to 35 mV off. The gain stage is now made of copies of the load device at the load's density.
- Margin. Four gain-stage copies (5 uA) with 0.15 pF gave 11 degrees, because the output pole on 1 pF sat below the unity-gain frequency. Twelve copies with 0.43 pF give 49 to 57 degrees.
- Connections lost in the redraw. The first redrawn netlist left the gate of Mrep off vrep, because its wire stopped 20 units short of the follower's source line, and the Miller network's middle node open, because Rz and Cc did not touch. Both were caught by comparing the netlists line for line, and the netlist is now the same line for line.
