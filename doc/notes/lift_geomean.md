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

Every pair is degenerated. Each device has its own tail (W = 1 um, L = 8 um, 0.625 uA from the ibias gate), and an rhigh resistor of 240 kOhm (W = 0.5 um, L = 88 um) joins the two sources. The averaging stays exact because both pairs have the same characteristic, while the resistor widens the input range of each pair to about +-0.3 V. This covers half of the VX - VY span of the DAC range plus half of the tone, so no pair steers fully at any code. The tails must be the same size as each other. At slow they keep 0.23 V of Vds against a Vdsat of 0.15 V at rest, and the tail of the VX device falls to about 0.12 V at the lowest code.

The degeneration lowers the transconductance of each pair to about a third, so the output node carries no added capacitor. With the W = 4 um devices, which keep the gate load of the output small, f3db_ratio of lift_biquad stays inside its limits with the phase-lead resistors at their present length. Wider devices add lag that raises f3db_ratio (see the failures below).

### Translinear devices and output

The XY device is two unit devices (beta_xy = 2 beta) and each Y replica is two unit devices in series (beta / 2), so

IXY - IY/2 = beta (VovX + VovY)^2 / 2 - beta VovY^2 / 2 = I0/2 + sqrt(I0 IY)

and the X terms cancel between the halves. Node na collects IXY_P and the N replica, node nb collects IXY_N and the P replica. Each feeds a cascoded pmos diode (W = 16 um, L = 2 um). One pmos copy of na sources into iout. One pmos copy of nb feeds a wide-swing cascoded nmos mirror that sinks from iout. The pmos cascode bias vcp is a diode at the cascode current density under an rhigh resistor of 480 kOhm (L = 177 um), which leaves about 0.3 V across the mirror devices at the design current. That drop is needed at the top code, where the mirrors carry 20 uA and the diode-side cascode takes more VSG than its bias diode. The nmos cascode bias vcn is built the same way with 112 kOhm.

## Operating point

Device levels of cell 1 in the biquad at I0 = 0.76 iref, with u from a bench replica at 0.76 iref (op deck in the development run, the circuit of benches/biquad.sp, schematic). Vds is given against Vdsat for the saturated devices, and as Vds alone for the weak-inversion devices.

| Device | typ 1.2 V 27 C | slow 1.08 V -20 C | fast 1.32 V 85 C |
|---|---|---|---|
| Mx | 0.354 / 0.271 | 0.297 / 0.230 | 0.424 / 0.325 |
| Mfxn | 0.354 / 0.137 | 0.297 / 0.114 | 0.424 / 0.165 |
| Mfx (weak inversion) | 0.169 | 0.252 | 0.082 |
| Ma1_pm, VX device (weak inversion) | 0.423 | 0.307 | 0.538 |
| Ma3_pm, VXY diode (weak inversion) | 0.245 | 0.313 | 0.171 |
| averager tails Mt1 to Mt4 | 0.28 to 0.30 / 0.183 | 0.23 to 0.24 / 0.152 | 0.34 to 0.36 / 0.223 |
| averager mirror output Mm3_pm | 0.675 / 0.172 | 0.535 / 0.146 | 0.807 / 0.200 |
| XY devices | 0.683 / 0.272 | 0.518 / 0.228 | 0.862 / 0.331 |
| pmos mirror Mab, Moab | 0.329 / 0.183 | 0.340 / 0.156 | 0.266 / 0.211 |
| pmos cascode, diode side Mac | 0.188 / 0.189 | 0.222 / 0.161 | 0.192 / 0.218 |
| pmos cascode, output Moac | 0.351 / 0.187 | 0.199 / 0.161 | 0.547 / 0.214 |
| nmos mirror Mndb, Monb | 0.162, 0.171 / 0.136 | 0.180, 0.187 / 0.114 | 0.130, 0.150 / 0.163 |
| nmos cascode, diode side Mndc | 0.095 / 0.125 | 0.133 / 0.105 | 0.066 / 0.152 |

At the top code (I0 = 3.34 iref) the XY devices keep 0.601 V against 0.381 V at typ and 0.448 V against 0.317 V at slow. The pmos mirror devices (Mab, Moab) carry 22 uA there at fast and keep 0.19 V against 0.28 V, which is where the tuning curve flattens at fast. The VX device of the main averager falls to 0.111 V (typ) and 0.054 V (slow) of Vds there, because its drain is held one pmos VSG below vdd while its source follows VX.

The cell draws 52.6 uA from vdd at typ with I0 = 0.76 iref (I0 not included), 44.6 uA at slow and 60.3 uA at fast (benches/geomean.sp). The output mirrors take about 38 uA of it and the averagers 10 uA.

## Bench figures

These are schematic figures from benches/geomean.sp. vp - vn is swept over +-0.2 V around the state level from a unit replica at 0.76 iref. gm_ratio is the slope at vp = vn over sqrt(beta I0), with beta measured on a unit device and I0 measured at ix in the same run. It is given at I0 = 0.16, 0.76 and 3.34 iref (0.80, 3.8 and 16.7 uA at typ). The smallest slope over the sweep shows that the output is monotonic. The linearity error is the largest deviation from the tangent at vp = vn over the sweep, relative to the current at 0.2 V, at 0.76 iref.

| Corner | beta (uA/V^2) | gm_ratio at 0.16, 0.76, 3.34 iref | smallest slope ratio at 0.16, 0.76, 3.34 iref | linearity error | offset | cell current |
|---|---|---|---|---|---|---|
| typ | 41.1 | 0.918, 0.966, 0.903 | 0.571, 0.802, 0.679 | 2.6 % | -63 nA | 52.6 uA |
| slow | 53.1 | 0.788, 0.918, 0.907 | 0.430, 0.642, 0.585 | 5.0 % | -41 nA | 44.6 uA |
| fast | 29.9 | 1.019, 0.992, 0.872 | 0.743, 0.916, 0.384 | 1.1 % | -313 nA | 60.3 uA |

The inner loops are covered by benches/stability.sp, where the margin is estimated from closed-loop peaking (vx for the X loop, xyp and yp for the averagers).

| Corner | X loop | main averager | replica averager |
|---|---|---|---|
| typ | no peaking | 61.0 deg | no peaking |
| slow | no peaking | 65.0 deg | no peaking |
| fast | no peaking | 55.4 deg | 62.8 deg |

A response without peaking is reported as 65.5 degrees, which is the bench's floor for this method.

## Open items

- gm_ratio at the lowest code is 0.788 at slow, outside the 15 % band. There xyp sits 3.5 mV below (VX + VY) / 2, and the slopes of xyp and yp against vp are 0.488 and 0.976 instead of 0.5 and 1 (development run, slow, schematic). Every averager error reaches the cell gain multiplied by (VovX + VovY) / VovX, which is about 3 there, and with the square law these errors account for about 8 %. The rest comes from Mx itself, which runs at an overdrive of about 0.12 V at slow, where the square law starts to fail.
- The output offset is -313 nA at fast, and it gives the -0.67 dB DC gain of lift_biquad at fast. Its source is not yet isolated. At fast the diode-side nmos cascode Mndc has only 66 mV of Vds against 152 mV of Vdsat, and the Vds of Mndb and Monb differ by 20 mV. A longer Rcn (60 and 80 um instead of 41 um) moved the offset to -306 and -373 nA (development run, fast), so the nmos mirror is not its only source.
- At slow the output cascode Moac keeps 0.20 V of Vds at rest with Rcp at 480 kOhm, so a tone crest of +0.17 V on v1 leaves it near 30 mV. The large-signal effect of this on the calibration at slow has not been simulated.
- The VX device of the main averager is near triode at the top code at slow (54 mV of Vds). The slope and the tuning curve are still monotonic there, but a pmos mirror with a lower VSG would give more margin.
- The output falls with vp above about 0.85 V at every I0, where the XY devices leave saturation. This is above the tone crest.

## Design failures met

- Power. The four-unit XY device with a 2:1 output mirror drew 57 uA in the output paths alone at I0 = 3.8 uA. The XY device was cut to two units with a series replica, and the mirrors became 1:1.
- Follower at the VXY device. At slow the replica averager's follower left the pmos mirror within 30 mV of vdd at the tone crest. The VXY device is now diode connected.
- Fixed-bias FVF at the X input. With the common-gate device biased from two stacked diodes, ix stayed near 0.35 V, and Mx entered triode above about 6 uA. The gate of Mfx was tied to vx.
- Undegenerated averagers. With plain weak-inversion pairs (W = 16 um, L = 1 um, 1.25 uA tails) each pair steered fully once VX - VY passed about 0.16 V. At the top code the X device of the main averager carried 99 % of its tail, xyp stuck near 0.68 V at typ for every vp below 0.48 V, and the cell output rose as vp fell. gm_ratio at 3.34 iref was 0.037 at typ and 0.54 at slow, and the channel found false states from code 80 upward. Narrower devices, unbalanced tails (W = 2.05 and 2.2 um), four unit X devices and a servo tail on the second pair all failed to cure this (each left a false state or pushed f3db_ratio or the low-code gain out of range). Source degeneration was kept.
- Averager capacitor with degeneration. With the 0.22 pF output capacitors kept and 320 kOhm of degeneration, the biquad peaked 7.8 dB and f3db_ratio was 1.64 at typ. The capacitors were removed.
- Degeneration and device width. With W = 16 um devices, 240 kOhm and no capacitor, f3db_ratio was 1.355 (typ) and 1.392 (slow). W = 8 um gave 1.327 at slow. With W = 4 um, 320 kOhm gave 1.342 at typ. W = 4 um with 240 kOhm was kept.
- Pmos mirror headroom at the top code. With Rcp at 320 kOhm the mirror device Mab kept only 0.107 V of Vds at fast and 3.34 iref (the diode-side cascode needs more VSG at 20 uA than its bias diode), na fell to 0.654 V and the XY devices left saturation. f0 of the channel at fast then peaked at 1.42 MHz at code 96 and fell to 1.38 MHz at code 127 (benches/tuning.sp). 400 kOhm left a 0.5 % dip at the top code. 480 kOhm gives a monotonic curve.
- Low-Vdsat averager tails. W = 8 um, L = 8 um tails biased from their own diode kept every tail saturated at slow, but gm_ratio at the lowest code at slow fell from 0.82 to 0.71, so the tails were left at W = 1 um, L = 8 um on the ibias gate.
- Return of the Mfx current. With Mfxn as a W = 2 um, L = 8 um copy of the ibias diode it was in triode at the lowest code, and Mx carried up to 213 nA (fast) more than I0. With the undegenerated averagers the low-density return alone made the biquad unstable at the lowest code and fast, because vx moved further below the state level and the averager mirror current fell to a few nA. With degeneration that mirror current stays near its tail value, and the low-density return took gm_ratio at the lowest code at fast from 1.14 to 1.02.
- Averager margin. Without an added output cap the undegenerated main averager had 41 degrees at typ, because the mirror pole sat close to the output pole. The degenerated version has 55 degrees or more without a capacitor.
