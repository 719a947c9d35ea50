# lift_comparator

The comparator decides whether vout (inp) is above its own mean (inm) at each strobe. A static nmos preamplifier with rhigh loads sits ahead of a StrongARM latch, and a NOR SR latch behind it holds outp until the next strobe. The averager behind inm is 2 pF behind 800 kOhm, so it cannot absorb the latch's kickback. The preamplifier keeps the latch away from inm, which then sees a constant gate load. The preamplifier draws current only while en (cal) is high.

The preamplifier's delay is lag that only the calibration path has, so it reaches calibrated f0 directly (1 ns is 0.32 % of f0). The stage is therefore built for bandwidth: low load resistors and a large tail current while cal is high, with a gain of 4 to 7 that is just enough to keep the latch's offset small at the input.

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

The bias current enters through M3, a switch driven by en, into the diode M5. M6 is 24 copies of M5 and gives the 60 uA tail. When en is low, M3 opens, so the ibias pin floats up and lift_bias stops sourcing, and M4 pulls the mirror gate to vss. The preamplifier pair (M8, M9, 24/1 um, four fingers) runs at 30 uA a side into 14 kOhm rhigh loads. The output pole, about 14 kOhm against 28 fF of drain, wiring and latch gate, sets a delay of 0.3 to 0.5 ns. The gain is the load drop over n UT, so it does not depend on the current. The StrongARM input pair (M11, M12) is 2/0.5 um. A larger pair lowers the latch's offset but couples more of the strobe edge back through the preamplifier into inm. The latch tail M10 is narrow (0.5/0.13 um), so the tail node falls more slowly at the strobe and kicks the preamplifier outputs less. Inverters on xp and xm drive the SR latch, so the latch state does not load the StrongARM outputs unequally.

| Device | Size | Reason |
|---|---|---|
| M5 | nmos 4/2 um | mirror unit |
| M6 | nmos 4/2 um, m = 24 | 60 uA tail, 24 mirror units |
| M8, M9 | nmos 24/1 um, ng = 4 | input pair, 1.1 mV pair sigma from the kit's mismatch model |
| R1, R2 | rhigh w = 2 um, l = 20 um | 14 kOhm loads, wide for matching |
| M10 | nmos 0.5/0.13 um | latch tail, slow edge against kickback |
| M11, M12 | nmos 2/0.5 um | latch input |
| M13 to M16 | 2/0.26 um | cross-coupled pair |
| M17 to M20 | pmos 1/0.13 um | reset |
| M21 to M32 | logic sizes | buffers and NOR SR latch |

## Operating point

From a transient of the cell alone with en high, inm at VDD/2 and a 1 MHz sine of 127 mV at inp, averaged over the period (schematic, development run with the sizes above).

| Corner | ap (load out) | tail | preamplifier gain |
|---|---|---|---|
| typ, 1.2 V, 27 C | 0.77 V | 0.28 V | 5.8 |
| slow, 1.08 V, -20 C | 0.61 V | 0.17 V | 7.4 |
| fast, 1.32 V, 85 C | 0.98 V | 0.39 V | 4.0 |

The tail mirror has the smallest margin, at slow: 0.17 V against a Vdsat near 0.11 V. The pair keeps more than 0.4 V of Vds at every corner.

## Results

benches/comparator.sp drives inp from the real lift_output stage with its 1 pF pin load, with v2 set from a source through 1 kOhm. inm is the real lift_averager behind a second, matched output stage whose v2 is held at the ramp's centre, so the mean is that of a real output without the ramp. The strobe, en and settle pins are driven through kit buffers. The deck writes its waves and scripts/post.py (comparator) computes every figure, with tests in tests/test_loop_measures.py.

- offset_mv: a slow ramp (0.1 mV a strobe) across the mean. It is the mean of inp - inm at the last strobe that decides low and the first that decides high, where a decision counts only if outp holds it for 100 ns.
- decision_ns: steps of +1 mV and -1 mV, time from the strobe's edge to outp, the worse of the two.
- preamp_delay_ns: with the strobes stopped, ramps of 1 mV/ns each way across the mean (vout's slope at its mean crossing is 0.95 to 1.3 mV/ns in the calibration run at typ). It is the time from inp - inm crossing zero to am - ap crossing zero, averaged over both directions so that the preamplifier's own offset cancels.
- mean_shift_mv: a second averager and comparator that are powered but never strobed give a reference mean. It is the worst difference of the two means from 2 ns before to 20 ns after each strobe's rising edge.
- idd_on_ua, idd_off_ua: supply current of the cell with en high and low.

Figures from `signoff sim signoff/lift.toml comparator` at each corner (schematic):

| Figure | typ | slow | fast |
|---|---|---|---|
| preamp_delay_ns | 0.38 | 0.48 | 0.30 |
| mean_shift_mv | 0.48 | 0.23 | 0.70 |
| offset_mv (systematic) | -0.13 | 0.10 | 0.01 |
| decision_ns (1 mV) | 0.75 | 1.49 | 0.57 |
| idd_on_ua (en high) | 60.7 | 48.0 | 73.6 |
| idd_off_ua (en low) | 0.03 | 0.003 | 0.75 |

The preamplifier's delay is at most 0.6 ns (row preamp_delay) and the mean's disturbance at most 1 mV (row mean_kickback) at every corner. The current while cal is high does not reach the power row, which is judged after done.

## Offset

The random offset was estimated with the kit's mismatch libraries (mos_ss_mismatch) on the cell alone at slow: 20 seeds, inp ramped by 24 mV over 4 us with a strobe every 20 ns, offset read at the last flip (development runs, schematic). The earlier preamplifier (160 kOhm loads, 5 uA tail, 1/0.5 um latch pair) gave a sigma of 1.39 mV with the same seeds. The present sizes gave 1.39 mV (largest sample 3.2 mV). A 4/0.5 um latch pair gave 1.31 mV but kicked the mean too hard (see below). The mismatch bench at slow gives the figure that the row judges.

## Notes from the design

- With the NAND SR latch on xp and xm directly, the ramp found 1.37 mV of offset with no mismatch. The NAND inputs' gate charge depends on the latch state, which gives the StrongARM a memory of the last decision. Inverters between the StrongARM and the SR latch removed it.
- The first preamplifier (160 kOhm loads, 5 uA tail) lagged vout's mean crossing by 3.5 ns at typ (1 MHz sine at the cell, schematic), 1.1 % of f0 in the calibration path only. Loads of 14 kOhm with a 30 uA tail gave 0.41 to 0.62 ns over the corners, still over 0.6 ns at slow. A 60 uA tail brought slow to 0.48 ns in the bench.
- A 4/0.5 um latch input pair, chosen for offset, kicked the mean by 1.14 mV at the strobe's edge at typ. The kick is carried by the latch's Cgs into ap and am and then by the Cgd of M9 into inm, and it returns within a few ns. A 2/0.5 um pair with a 0.5/0.13 um tail brought it to 0.48 mV at typ and 0.70 mV at fast.
- The first run stopped with 'timestep too small' on inp, which had only 1 kOhm and no capacitance. The 1 pF pin load of the output stage cured it.
