# lift_output

lift_output maps the state voltage back to the signal level so that vout = vmid + (v2 - vrep). Its own state replica (a diode-connected unit device at I_rep) gives vrep = VT + Vov0. A differential difference amplifier compares v2 against vrep and vfb against vmid, and a pmos gain stage drives vout. vfb is tied to vout at the level above.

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

The replica is a diode-connected unit device fed by ten pmos units of 0.625 uA each. Ten units were chosen in place of twelve because the early effect of the bias mirrors adds about 20 % at the replica's drain level. The replica is diode connected (not an FVF) because its current comes from an internal mirror, and Vds = VGS is the closest match to the state devices, whose drains sit near 0.65 V. I_rep must match the replica in lift_input, or the difference reaches vout as DC error.

The two nmos pairs (W = 4 um, L = 1 um, 1.25 uA tails) share one pmos mirror load. The mirror diode is on the side of vrep and vfb, so that the output node is on the side of v2 and vmid and the feedback is negative. The gain stage is a pmos (W = 40 um, L = 0.5 um) with a 15 uA nmos sink. A 0.22 pF cap_cmim in series with a 4.2 kOhm rppd is the Miller compensation.

The cell draws 28 uA at typ (cur deck, v2 at the state level, 1 pF load), against a 20 uA budget. The gain stage current was raised to lower the output lag at 1 MHz, which otherwise reached about 10 degrees and set the biquad's f3db_ratio to 1.48.

## Bench figures

These are schematic figures. The loop margin is from benches/stability.sp, with the loop opened at vfb by a 1 MH inductor and a 1 F injection capacitor and with the real load on vout (1 pF, 800 kOhm rhigh to 2 pF, a comparator gate). The DC error is vout - (vmid + u - vrep) from benches/biquad.sp.

| Corner | Unity-gain frequency | Phase margin | DC error |
|---|---|---|---|
| typ | 9.4 MHz | 58.9 deg | -16.8 mV |
| slow | 8.6 MHz | 62.4 deg | -16.3 mV |
| fast | 9.8 MHz | 56.2 deg | -35.0 mV |

## Open items

- The DC error misses the 10 mV target at every corner. The gain of vout against u is -0.52 dB at typ (biquad deck), so the loop gain at DC is too low. The likely cause is the systematic offset of the mirror load against the wide gain-stage device (L = 0.5 um against L = 2 um), which was not yet balanced.
- Power is 28 uA against 20 uA.
- The DC operating-point tables at the supply ends are still to be produced.

## Design failures met

- Mirror diode on the wrong side. With the diode on the v2 and vmid side, the feedback through the pmos gain stage is positive. The diode was moved to the vrep and vfb side.
- Replica current 25 % high. Twelve 0.625 uA pmos units gave vrep 33 mV above the bench replica at 7.5 uA, because of the early effect of both bias mirrors. Ten units are used.
