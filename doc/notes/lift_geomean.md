# lift_geomean

lift_geomean is the geometric-mean cell of the biquad. It contains two current-mode square-root circuits of the reference paper "1V Square-Root Domain Low-Pass Filter using Translinear Loop Technology in Biomedical Engineering" (Section 3.2), one for the P input and one for the N input, which share one X input. The output current is

iout = (IXY_P - IP/2) - (IXY_N - IN/2) = sqrt(I0 IP) - sqrt(I0 IN) = sqrt(beta I0) (vp - vn)

and is sourced into the capacitor node on iout. The square-law unit is sg13_lv_nmos W = 1 um, L = 4 um (beta = 41.1 uA/V^2 at typ, 53.1 at slow, 29.9 at fast, from benches/geomean.sp). At I0 = 3.8 uA the X device sits at VT + 0.30 V, the same overdrive as the state devices, so the averagers are balanced at DC and see only the signal.

## Ports

| Port | Direction | DC level (typ, slow, fast) | Function |
|---|---|---|---|
| vdd, vss | supply | | |
| ix | input | 0.32, 0.27, 0.39 V at I0 = 0.76 iref | I0 from lift_dac, sourced into the pin |
| vp, vn | input | VT + 0.30 V | state gate voltages |
| ibias | input | | 2.5 uA sunk from lift_bias |
| iout | output | state level | output current into the capacitor node |

## Circuit

### X input

I0 enters the drain of the unit device Mx. Mfx (W = 16 um, L = 0.5 um, 1.25 uA, weak inversion) is diode connected from vx to ix, so ix sits one weak-inversion VGS below vx. That VGS stays below the VT of Mx at every corner, which keeps Mx saturated over the whole DAC range (ix follows vx up to 0.61 V at I0 = 16.7 uA). A pmos pair sources the Mfx current into vx and one nmos returns it at ix. Cfx (0.5 pF on ix) is the dominant pole of this loop. The first cut used a common-gate FVF with a fixed gate bias, and that version failed at the top of the range (see the failures below).

### Averagers

Each of the four averagers (P main, P replica, N main, N replica) is four matched weak-inversion devices (W = 16 um, L = 1 um) in two source-coupled pairs with 1.25 uA tails. A pmos mirror (W = 2 um, L = 4 um) copies the current of the VX device into the VXY device of the other pair, which forces VXY = (VX + VY) / 2 (equations 27 to 31 of the paper). The VXY device is diode connected and its drain is the averager output, so no follower is needed above it and the mirror output keeps 0.26 V or more at the slow crest. A 0.22 pF cap_cmim on each output sets the averager pole. The four caps are equal, so the main and replica paths share that pole although their device loads differ.

The tails use W = 2 um, L = 8 um devices and the mirror uses L = 4 um. Both ratios must be accurate because a swing of 0.2 V between VX and VY leaves the light device of a pair with about 0.07 uA, and an error of a few percent in the tail or mirror current moves VXY by tens of mV.

### Translinear devices and output

The XY device is two unit devices (beta_xy = 2 beta) and each Y replica is two unit devices in series (beta / 2), so

IXY - IY/2 = beta (VovX + VovY)^2 / 2 - beta VovY^2 / 2 = I0/2 + sqrt(I0 IY)

and the X terms cancel between the halves. The output mirrors are therefore 1:1 and carry half the current of the first cut. Node na collects IXY_P and the N replica, node nb collects IXY_N and the P replica. Each feeds a cascoded pmos diode (W = 16 um, L = 2 um). One pmos copy of na sources into iout. One pmos copy of nb feeds a wide-swing cascoded nmos mirror that sinks from iout. The cascode biases come from a diode at the cascode current density in series with an rhigh resistor, so the mirror Vds tracks the corner. An ideal-averager check at typ showed the series replica and the parallel XY pair give the same transfer as the four-unit version within 1 %.

## Operating point

Node voltages in the biquad at I0 = 0.76 iref, with u from a bench replica at 0.76 iref (cell 1, op deck in the development run, schematic).

| Node | typ 1.2 V 27 C | slow 1.08 V -20 C | fast 1.32 V 85 C |
|---|---|---|---|
| ix | 0.320 | 0.265 | 0.389 |
| vx | 0.528 | 0.549 | 0.514 |
| xyp | 0.527 | 0.545 | 0.518 |
| na, nb | 0.681 | 0.517 | 0.855 |
| pmos mirror bottoms (naa, noa) | 0.973 | 0.833 | 1.137 |
| pmos cascode gate vcp | 0.414 | 0.228 | 0.643 |
| nmos mirror bottoms (nds, nos) | 0.162, 0.171 | 0.180, 0.187 | 0.130, 0.149 |
| nmos cascode gate vcn | 0.388 | 0.466 | 0.294 |
| averager sources (s1, s3, main P) | 0.362, 0.354 | 0.301, 0.298 | 0.440, 0.426 |

The per-device table of Vds against Vdsat at the supply ends, with v1 at VT + 0.12 V and VT + 0.50 V, was not produced. The levels above are at rest only. At slow the XY devices keep 0.26 V over their Vov at rest, and their margin at the crest (Vov 0.40 V) is not yet shown. The diode-connected VXY device has a Vds equal to its own VGS, which is about 50 mV at fast, below the 100 mV asked of weak-inversion devices. The main and replica averagers share that error, so it cancels between the halves at DC.

The cell draws 54.1 uA from vdd at typ with I0 = 0.76 iref (I0 not included), 46.2 uA at slow and 62.0 uA at fast (benches/geomean.sp). The output mirrors take about 38 uA of it and the averagers 10 uA.

## Bench figures

These are schematic figures from benches/geomean.sp (I0 = 0.76 iref, vp - vn swept over +-0.2 V around the state level from a unit replica at 0.76 iref). gm_ratio is the slope at vp = vn over sqrt(beta I0), with beta measured on a unit device in the same run. The linearity error is the largest deviation from the tangent at vp = vn over the sweep, relative to the current at 0.2 V.

| Corner | beta (uA/V^2) | gm_ratio | linearity error | offset | cell current |
|---|---|---|---|---|---|
| typ | 41.1 | 1.078 | 11.2 % | -64 nA | 54.1 uA |
| slow | 53.1 | 1.034 | 14.9 % | -41 nA | 46.2 uA |
| fast | 29.9 | 1.126 | 10.9 % | -326 nA | 62.0 uA |

The error peaks at the low end of the sweep (Vov 0.10 V), below the VT + 0.12 V trough of the tone. At typ it is 7.9 % at Vov 0.12 V and 2.6 % at Vov 0.18 V.

The inner loops are covered by benches/stability.sp, where the margin is estimated from closed-loop peaking (vx for the X loop, xyp and yp for the averagers).

| Corner | X loop | main averager | replica averager |
|---|---|---|---|
| typ | no peaking | 57.2 deg | 64.5 deg |
| slow | no peaking | 58.1 deg | 64.9 deg |
| fast | no peaking | 56.5 deg | 64.2 deg |

A response without peaking is reported as 65.5 degrees, which is the bench's floor for this method.

## Open items

- The output offset is -326 nA at fast, which gives -25 mV at v2 and a u to v2 gain of -0.58 dB in the biquad. Its source is not yet isolated. The mismatch of the na and nb output paths is the first suspect, because a ratio error between them reaches the gain of the cell about three times.
- The linearity error is 11 to 15 % at the end of the sweep. The VXY device runs at a lower Vds than the VX device of the other pair, and the resulting DIBL difference moves the replica averager output by 7 mV over the sweep.
- At the top of the DAC range (I0 = 3.34 iref) the output is not monotonic in vp, and the biquad settles on a false state at typ and fast (see lift_biquad). VX sits 0.32 V (typ) to 0.40 V (fast) above the state level, so the X device of the main averager carries 99 % of its tail and the pmos mirror copies nearly the whole tail into the VXY diode. Any excess of that copy over the second tail cannot flow, and xyp sticks (0.684 V at typ for every vp below 0.48 V) instead of following (VX + vp) / 2, so iout rises as vp falls. The X device of the averager is also in triode there (drain 0.618 V, source 0.595 V at typ). These levels are from a DC sweep of vp with vn at the state level, in a development run, schematic.
- At I0 = 0.16 iref and fast the slope at vp = vn is 12.5 uA/V against sqrt(beta I0) = 5.1 uA/V (same sweep), which is why f0 at the lowest code is high. VX is 0.19 V below VY, so the averager mirror carries only a few nA and its pmos diode falls below 100 mV of VSG. The mirror ratio then grows with vp, and the main averager's slope is 0.62 instead of 0.5 (the replica's is 0.98). The error reaches the cell gain multiplied by (VovX + VovY) / VovX. In addition Mfxn is in triode (ix at 0.17 V typ and 0.21 V fast), so Mx carries 128 nA (typ) and 213 nA (fast) more than I0 at this code.
- The output also falls with vp above about 0.85 V at every I0, where the XY devices leave saturation (na below 0.45 V). This is above the tone crest.
- The Vds against Vdsat tables at the supply ends, with the tone extremes, are still to be produced.

## Design failures met

- Power. The four-unit XY device with a 2:1 output mirror drew 57 uA in the output paths alone at I0 = 3.8 uA. The XY device was cut to two units with a series replica, and the mirrors became 1:1.
- Follower at the VXY device. At slow the replica averager's follower left the pmos mirror within 30 mV of vdd at the tone crest. The VXY device is now diode connected.
- Tail and mirror accuracy. With L = 2 um tails and an L = 2 um pmos mirror the linearity error was 20 % at typ, because the light pair device carries only tens of nA at the sweep ends. L = 8 um tails and an L = 4 um mirror brought it to 11 %.
- Fixed-bias FVF at the X input. With the common-gate device biased from two stacked diodes, ix stayed near 0.35 V, and Mx entered triode above about 6 uA. The gate of Mfx was tied to vx.
- Unbalanced averager tails. A second tail 10 % wider than the first (W = 2.2 um) makes the mirrored current always smaller than the second tail, so xyp clamps to vy instead of sticking. This removed the false state at every corner, but the biquad then peaked 4.1 dB (typ) and 7.3 dB (slow) at the top code, because the clamped averager's slope is near 1 there, and f3db_ratio at fast rose to 1.349. With 2.5 % (W = 2.05 um) the false state stayed at fast. Neither was kept.
- Four unit X devices. With Mx as four units, a four-unit XY device and a unit Y replica, VovX halves and the top code leaves the averagers balanced. The slope at vp = vn then matched sqrt(beta I0) within 5 % at the top code at every corner, but at the lowest code it was 29 % high at typ and 6.7 times too high at fast, and the biquad drew 161 uA and peaked 9 dB at I0 = 0.76 iref. It was not kept.
- Low-Vdsat return for Mfx. Mfxn as a W = 16 um, L = 4 um weak-inversion copy of its own diode cut the excess Mx current at the lowest code to 5 nA at typ, but at typ the DIBL difference between the diode and Mfxn took 134 nA (I0 = 0.76 iref) and 381 nA (I0 = 3.34 iref) from Mx instead. It was not kept.
- Servo tail on the second pair. The drain of the VY device was fed by a pmos copy of the current of the VXY-gated device of the first pair, and that node drove the second tail through an nmos follower with 0.625 uA. The second pair then carries the first pair's currents in the same ratio whatever the mirror and tail errors, so the averager no longer sticks. With a W = 2 um, L = 1 um follower the DC sweep was monotonic over the whole rail at I0 = 0.16 and 0.76 iref at every corner, and at I0 = 3.34 iref the slope at vp = vn was 24 uA/V (typ) and 25 uA/V (slow). That follower held the servo node near 0.52 V at fast, so the biquad runs used a W = 0.5 um, L = 8 um follower with a W = 8 um, L = 8 um second tail, which left a dip of -1.1 uA/V in the sweep at slow and I0 = 0.16 iref. In the biquad the operating point at I0 = 3.34 iref came within 7 mV of u at typ and slow and 32 mV at fast, and f0_low was 0.634 MHz at fast. It was not kept. At fast the servo node still sits near 0.60 V, so the VY device enters triode once vy passes about 0.5 V. The biquad found a false state at I0 = 0.16 iref at slow (v1 517 mV above u), and with 96 fF on each servo node one at I0 = 3.34 iref instead. At the top code the lag at typ stayed below 55 degrees up to 4 MHz, so f0_high could not be read. f3db_ratio at I0 = 0.76 iref fell to 1.18 to 1.24, because the lead resistors of lift_biquad were sized for the old averager lag. The VXY diode kept only 36 mV of Vds at fast and I0 = 0.16 iref, so the main averager's slope was 0.57 and part of the low-code gain error remained.
- Averager margin. Without an added output cap the main averager had 41 degrees at typ, because the mirror pole sits close to the output pole. 0.22 pF on every output gives 56 to 58 degrees.
