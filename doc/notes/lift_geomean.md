# lift_geomean

lift_geomean is the geometric-mean cell of the biquad. It contains two current-mode square-root circuits of the reference paper "1V Square-Root Domain Low-Pass Filter using Translinear Loop Technology in Biomedical Engineering" (Section 3.2), one for the P input and one for the N input, which share one X input. The output current is

iout = ((IXY_P - IP) - (IXY_N - IN)) / 2 = sqrt(I0 IP) - sqrt(I0 IN) = sqrt(beta I0) (vp - vn)

and is sourced into the capacitor node on iout. The X terms of the two halves cancel, so no X device current is subtracted.

## Ports

| Port | Direction | DC level (typ) | Function |
|---|---|---|---|
| vdd, vss | supply | 1.2 V, 0 V | |
| ix | input | 0.32 V (0.37 slow, 0.26 fast) | I0 from lift_dac, sourced into the pin |
| vp, vn | input | VT + 0.30 V | state gate voltages |
| ibias | input | 0.30 V | 2.5 uA sunk from lift_bias |
| iout | output | state level | output current into the capacitor node |

## Circuit

The X input is a current-mode flipped voltage follower (Section 3.1). I0 enters the drain of the unit device Mx, and the common-gate device Mfx drives its gate (vx) so that Mx carries I0 while ix stays near 0.3 V. Mfx carries 1.25 uA from a pmos source, and a matched nmos sink returns that current at ix. Cfx (0.5 pF) is the loop's dominant pole, because the DAC output capacitance makes the ix pole low.

Each of the four averagers (P main, P replica, N main, N replica) is four matched weak-inversion devices (W = 8 um, L = 0.5 um) in two source-coupled pairs with 1.25 uA tails. A pmos mirror copies the current of the VX device into the VXY device of the other pair, which forces VXY = (VX + VY) / 2 (equations 27 to 31 of the paper). The VXY device drives the gate of an nmos follower (Mf) whose source is the averager output. The follower lifts the drain of the VXY device by one VGS, so it keeps Vds above 100 mV at fast and 85 C, where its own VGS is only 80 mV. A resistor lift fed by a separate current was tried first and was dropped (see the failures below).

The main averager drives the translinear device (four unit devices, beta_xy = 4 beta). The replica averager has both inputs at VY and drives one unit device plus two dummy unit devices with drain and source at vss, so it carries the same gate load as the main averager and both paths share the averager's pole.

Node na collects IXY_P + IN and node nb collects IXY_N + IP. Each feeds a cascoded pmos diode of two units. One pmos unit sources half of na into iout. One pmos unit copies half of nb into a wide-swing cascoded nmos mirror that sinks it from iout. The cascodes are needed because the lv nmos at L = 2 um has about 3 uS of output conductance at 12 uA, which alone would leave the integrator with a DC gain error of tens of percent. The cascode biases come from a diode at the cascode current density in series with an rhigh resistor, so the mirror Vds tracks the corner.

## Operating point

The operating point at typ, 1.2 V (gmdev bring-up deck, I0 = 2 uA, vp = vn = 0.527 V) is given below. The full per-device tables at the two supply ends were not produced.

| Node | Voltage |
|---|---|
| vx | 0.396 V (0.448 slow, 0.343 fast) |
| xyp (main averager) | 0.461 V |
| yp (replica) | 0.521 V |
| na, nb | 0.653 V |
| nmos mirror bottoms (nds, nos) | 0.174 V, 0.182 V |
| pmos mirror bottoms (naa0, noa) | 0.971 V, 0.970 V |

The cell draws 102 uA from vdd at typ with I0 = 2 uA (I0 not included). That is above the 65 uA budget. The output mirrors carry 48 uA in na and nb and 24 uA in the output branches, and the averagers with their followers take 15 uA.

## Bench figures

These are schematic figures from benches/geomean.sp (I0 = 2 uA, vp - vn swept over +-0.2 V around VT + 0.30 V). gm_ratio is the slope at vp = vn over sqrt(beta I0), with beta measured on a unit device in the same run.

| Corner | beta (uA/V^2) | gm_ratio | linearity error | offset |
|---|---|---|---|---|
| typ | 79.1 | 1.084 | 2.9 % | -80 nA |
| slow | 99.0 | 0.984 | 39 % | -53 nA |
| fast | 58.5 | 1.178 | 5.3 % | -388 nA |

At slow the error comes from the +0.2 V end (Vov 0.45 V), where the replica follower pushes the mirror output within 30 mV of vdd and the mirror collapses. The inner loops are covered by benches/stability.sp, where the margin is estimated from closed-loop peaking (vx for the FVF, xyp and yp for the averagers).

| Corner | FVF margin | main averager margin | replica averager margin |
|---|---|---|---|
| typ | 61.7 deg | 44.4 deg | 42.2 deg |
| slow | 61.0 deg | 46.7 deg | 44.8 deg |
| fast | 63.1 deg | 43.4 deg | 40.0 deg |

## Open items

- Averager margin is below 45 degrees at typ and fast. A 73 fF compensation capacitor (Cc 7 um) gives 47.8 to 53.7 degrees, but the slower averager raises the biquad's f3db_ratio to 1.6, so the 37.5 fF value was kept.
- The replica averager saturates at slow for the tone crest.
- Power is 102 uA against 65 uA.
- The DC operating-point tables at 1.08 V slow -20 C and 1.32 V fast 85 C are still to be produced.

## Design failures met

- Resistor lift at the VXY device drain. The lift current was sourced by a pmos and returned by an nmos. Their difference adds to the VXY device current, which falls to about 0.1 uA when VX and VY are far apart, so the averager error reached 65 mV. The resistor was replaced by the follower.
- Wide-swing nmos mirror with the diode-side cascode in triode. The cascode bias left 27 mV across the diode-side cascode and the mirror ratio was off by 3 %, which gave a 0.4 dB DC gain error in the biquad. Rcn was cut from 240 kOhm to 112 kOhm.
- Cascodes at L = 1 um. Drain-induced barrier lowering moved the cascode sources by 33 mV between the diode side and the output, which gave a 17 mV offset at the state node. The cascodes were moved to L = 2 um.
