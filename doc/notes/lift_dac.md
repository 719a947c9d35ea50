# lift_dac

lift_dac sets the bias I0 of both geometric-mean cells, and with it the filter's natural frequency (f0 follows sqrt(I0)). It is a 7-bit binary-weighted pmos current-steering DAC with two matched outputs.

I0 = I0(0) + code x ILSB, with ILSB = 62.5 nA and I0(0) = 6.5 ILSB = 0.406 uA at 5 uA of ibias. Both scale with ibias.

## Circuit

ibias (5 uA from lift_bias) flows into five stacked nmos units of 1 uA (see lift_bias for the stacked unit). Four more stacked units pull 4 uA out of a pmos reference diode of 64 unit devices, so each unit carries 62.5 nA. The unit device is pmos W=0.5u L=16u (Vov about 0.2 V), long so that its current hardly moves with Vds.

Each output has its own array: bit k is one kit device with m=2^k, the base current is six units plus one W=0.5u L=32u device (half a unit), and the rounding cell is one more half unit. Every cell steers its current through a pmos pair (W=2u L=0.5u) either to the output or to a common dump node. The code bits arrive from kit buffers, and each bit is inverted twice inside the cell so that both switch gates swing rail to rail with matched edges.

While done is low the dump node is held at vss by an nmos switch, so the array draws its full current and the reference sees a constant load during the search. Once done rises:

- the rounding cell switches from the dump to the output (+0.5 ILSB),
- unit 64 of the reference diode is disconnected by a transmission gate, so the remaining 63 units carry the 4 uA and every output cell grows by 64/63 (k = +1.59 %),
- the dump switch opens, so cells whose bit is low stop conducting. This saves 4 to 8 uA per output after calibration.

The correction k is the ratio of the reference, so it scales I0 at every code. If the calibration bench calls for a different k, the number of units in the reference diode is the knob (one unit of 66 gives +1.54 %).

| Port | Direction | Level |
|---|---|---|
| ibias | in | 5 uA sunk, pin at 0.43 V typ |
| code6 ... code0 | in | CMOS, from kit buffers |
| done | in | CMOS, high after calibration |
| i0a, i0b | out | I0 sourced into the X input of each geomean cell |

The pref node carries about 20 pF of gate capacitance from the roughly 330 unit devices and the 0.5 pF cap_cmim to vdd. Code steps settle in nanoseconds because pref hardly moves, but the done step changes the reference itself and takes about 2 us to settle (time constant near 0.5 us).

## Operating point

Vds against Vdsat (V) at code 127, done low, outputs into diode-connected unit devices. Switches are on and in the linear region by design, and are not listed.

| Device | typ Vds | typ Vdsat | slow Vds | slow Vdsat | fast Vds | fast Vdsat |
|---|---|---|---|---|---|---|
| MN_in1t (diode, upper) | 0.223 | 0.114 | 0.287 | 0.097 | 0.152 | 0.136 |
| MN_sink1t | 0.453 | 0.113 | 0.321 | 0.096 | 0.589 | 0.134 |
| MN_sink1b | 0.212 | 0.218 | 0.175 | 0.185 | 0.259 | 0.262 |
| MP_ref1 (diode) | 0.535 | 0.200 | 0.584 | 0.173 | 0.472 | 0.230 |
| MP_a6 (64 units) | 0.560 | 0.200 | 0.421 | 0.173 | 0.697 | 0.230 |
| MP_a0 | 0.646 | 0.200 | 0.503 | 0.173 | 0.781 | 0.230 |
| MP_abase | 0.636 | 0.200 | 0.492 | 0.173 | 0.771 | 0.230 |

The worst source device is the MSB at slow, 0.25 V above Vdsat. The stand-in X input is a diode-connected unit device, which sits at 0.55 V at code 127 (typ), higher than the 0.2 to 0.35 V of the real flipped-voltage-follower input, so the margins above are conservative.

## Bench figures

benches/dac.sp drives lift_bias into lift_dac, with the code bits and done from kit buffers (sg13g2_buf_2) fed through 1 kOhm with 2 ns edges, and both outputs into diode-connected unit devices. Figures are from the schematic.

| Figure | typ | slow | fast |
|---|---|---|---|
| i0_code0_ua | 0.413 | 0.367 | 0.460 |
| i0_code64_ua | 4.482 | 3.976 | 4.985 |
| i0_code127_ua | 8.487 | 7.529 | 9.438 |
| ilsb_ua | 0.0636 | 0.0564 | 0.0707 |
| i0_code32_ua (done low) | 2.449 | 2.173 | 2.724 |
| i0_done_ua (code 32, done high) | 2.518 | 2.235 | 2.802 |
| done_step_lsb | 1.09 | 1.10 | 1.11 |
| done_ratio_pct (against code 32 + 0.5 ILSB) | 1.52 | 1.55 | 1.57 |
| mismatch_ab_pct (code 127, no mismatch run) | 0 | 0 | 0 |
| settle_ns (0 to 64, to 0.5 ILSB) | 6.9 | 6.7 | 8.0 |
| dac_supply_ua (code 32, done high) | 9.11 | 8.09 | 10.18 |

At typical, I0(0) is 3.4 % and ILSB 1.7 % above nominal (the 0.5 uA wider spread between corners is iref's own +-10 %). The mismatch of i0a against i0b is zero in these runs because they are nominal. A mismatch run (`--samples`) gives its spread.

## Tuning range

The same bench sweeps one unit state device (sg13_lv_nmos W=1u L=2u, diode-connected at 2 uA and 8 uA) from -20 to 85 C at the corner's process and takes beta from the two points. It then combines the largest beta with I0(0) scaled to iref +10 % and C = 1.8 pF, and the smallest beta with I0(127) scaled to iref -10 % and C = 2.2 pF.

| Figure | typ (tt) | slow (ss) | fast (ff) |
|---|---|---|---|
| beta_max_ua (uA/V^2, over -20 to 85 C) | 101.8 | 98.3 | 105.5 |
| beta_min_ua | 54.7 | 53.0 | 56.5 |
| f0_code0_max_mhz | 0.601 | 0.587 | 0.615 |
| f0_code127_min_mhz | 1.477 | 1.444 | 1.510 |

The specification's limits (code 0 at most 0.75 MHz, code 127 at least 1.3 MHz) hold with 18 % and 11 % margin in this estimate. The DAC ratio itself is taken at the corner's own temperature only. The rows are judged on the whole filter by the tuning bench.

## Design notes

- The first nmos mirror used plain W=2u L=4u devices and gave 11 % too much current at typical, from the Vds difference between the diode (0.32 V) and the sink (0.7 V). Stacked units fixed it.
- The done step first read only +0.64 % of ratio, because it was measured 2.5 us after done while pref was still settling through its 20 pF. The bench now reads it 8 us after done.
