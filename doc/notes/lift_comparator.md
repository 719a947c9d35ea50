# lift_comparator

The comparator decides whether vout (inp) is above its own mean (inm) at each strobe. A static nmos preamplifier with rhigh loads sits ahead of a StrongARM latch, and a NOR SR latch behind it holds outp until the next strobe. The averager behind inm is 2 pF behind 800 kOhm, so it cannot absorb the latch's kickback. The preamplifier keeps the latch away from inm, which then sees a constant gate load. The preamplifier draws current only while en (cal) is high.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| inp | input | vout |
| inm | input | mean from lift_averager |
| clk | input | strobe: evaluate while high, reset while low |
| en | input | cal: powers the bias and the preamplifier |
| ibias | input | 2.5 uA sunk from lift_bias |
| outp | output | high when inp > inm, held between strobes |

## Circuit

The bias current enters through M3, a switch driven by en, into the diode M5. Two copies of M5 (M6, M7) give the 5 uA tail. When en is low, M3 opens, so the ibias pin floats up and lift_bias stops sourcing, and M4 pulls the mirror gate to vss. The preamplifier pair (M8, M9, 24/1 um, four fingers) works in weak inversion with 160 kOhm rhigh loads, for a gain of 8 to 10. The StrongARM input pair (M11, M12) is only 1/0.5 um, so its Cgd couples little of the latch's swing back into the preamplifier outputs. Inverters on xp and xm drive the SR latch, so the latch state does not load the StrongARM outputs unequally. Without them a 1.4 mV hysteresis was seen (see the notes below).

| Device | Size | Reason |
|---|---|---|
| M5, M6, M7 | nmos 4/2 um | mirror units, one per copy |
| M8, M9 | nmos 24/1 um, ng = 4 | input pair, 1.1 mV pair sigma from the kit's mismatch model |
| R1, R2 | rhigh w = 1 um, l = 113 um | 160 kOhm loads |
| M10 | nmos 4/0.13 um | latch tail |
| M11, M12 | nmos 1/0.5 um | latch input, small Cgd |
| M13 to M16 | 2/0.26 um | cross-coupled pair |
| M17 to M20 | pmos 1/0.13 um | reset |
| M21 to M32 | logic sizes | buffers and NOR SR latch |

## Operating point

From an .op of the cell with en high, both inputs at VDD/2 and ibias from a pmos mirror fed with iref/2. All devices named are saturated.

| Corner | ap (load out) | tail | M8 Vds / Vdsat | M6 Vds / Vdsat | M8 Id |
|---|---|---|---|---|---|
| typ, 1.2 V, 27 C | 0.76 V | 0.37 V | 0.39 / 0.11 V | 0.37 / 0.13 V | 2.66 uA |
| slow, 1.08 V, -20 C | 0.59 V | 0.24 V | 0.34 / 0.09 V | 0.24 / 0.11 V | 2.12 uA |
| fast, 1.32 V, 85 C | 0.97 V | 0.50 V | 0.47 / 0.13 V | 0.50 / 0.16 V | 3.19 uA |

Every margin is at least 0.13 V against the 50 mV that the headroom budget asks for. The smallest is the tail mirror at the slow corner.

## Results

benches/comparator.sp feeds inp from a source through 1 kOhm with 1 pF (a stand-in for the output stage and its pin load), and inm from the real lift_averager. A slow ramp (0.1 mV per strobe) finds the offset, then steps of +1 mV and -1 mV give the decision time from the strobe's edge to outp. A second averager and comparator that are powered but never strobed give a reference mean, and mean_shift_mv is the worst difference between the two means from each strobe edge to 20 ns after it. The strobe, en and settle pins are driven through kit buffers. All figures are schematic figures.

| Figure | typ | slow | fast |
|---|---|---|---|
| offset_mv (systematic) | -0.01 | 0.16 | -0.01 |
| decision_ns (1 mV) | 0.71 | 1.71 | 0.49 |
| mean_shift_mv | 0.44 | 0.23 | 0.71 |
| idd_on_ua (en high) | 5.4 | 4.3 | 6.6 |
| idd_off_ua (en low) | 0.003 | 0.001 | 0.095 |

The ramp steps by 0.1 mV a strobe, which bounds the offset's resolution.

## Open points

- The random offset has not been simulated. Estimated from the kit's mismatch constants, the preamplifier pair alone gives 1.1 mV and the latch about 10 mV divided by the preamplifier's gain of 8 to 10, so the total sigma is near the 1.5 mV target and must be checked with samples of the mismatch bench.
- The preamplifier's output pole (160 kOhm with about 40 fF) delays inp by about 6 ns at typical and slow, measured with a 2 mV step on an earlier version of the bench. That is a lag of about 2 degrees at 1 MHz in the calibration path only, so it must be covered by the fixed correction of the DAC. Its spread over the corners moves calibrated f0 by a fraction of a percent.

## Notes from the design

- With the NAND SR latch on xp and xm directly, the ramp found 1.37 mV of offset with no mismatch. The NAND inputs' gate charge depends on the latch state, which gives the StrongARM a memory of the last decision. Inverters between the StrongARM and the SR latch removed it (-0.01 mV after the change).
- With a 4/0.5 um latch input pair, inm moved by 1.4 mV at each strobe edge and 2.1 mV at each reset, through the latch's Cgd, the preamplifier outputs and the Cgd of M9. A 1/0.5 um pair brought it to 0.44 mV at typical.
- The first run stopped with 'timestep too small' on inp, which had only 1 kOhm and no capacitance. The 1 pF pin load of the output stage belongs in the stand-in and cured it.
