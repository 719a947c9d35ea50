# lift_dac

lift_dac sets the bias I0 of both geometric-mean cells, and with it the filter's natural frequency (f0 follows sqrt(I0)). It is a 7-bit binary-weighted pmos current-steering DAC with two matched outputs.

I0 = I0(0) + code x ILSB, with ILSB = 0.125 uA and I0(0) = 6.5 ILSB = 0.81 uA at 5 uA of ibias. Both scale with ibias. The range is sized for the square-law unit device sg13_lv_nmos W=1u L=4u (beta about 42 uA/V^2 at typical), which needs I0 of about 3.8 uA for 1 MHz with 2 pF.

## Circuit

ibias (5 uA from lift_bias) flows into five stacked nmos units of 1 uA (see lift_bias for the stacked unit). Four more stacked units pull 4 uA out of a pmos reference diode of 64 unit devices, so each unit carries 62.5 nA. The unit device is pmos W=0.5u L=16u (Vov about 0.2 V), long so that its current hardly moves with Vds.

Each output has its own array, and one LSB is two units. Bit k is one kit device with m=2^(k+1), the base current is 13 units (6.5 LSB) and the rounding cell is one unit (half an LSB). Every cell is the same unit device as the reference, so the ratios hold without any width or length scaling. Every cell steers its current through a pmos pair (W=2u L=0.5u) either to the output or to a common dump node. The code bits arrive from kit buffers, and each bit is inverted twice inside the cell so that both switch gates swing rail to rail with matched edges. In the upper bits the output switch carries enough current to saturate, and it then works as a cascode on the cell.

While done is low the dump node is held at vss by an nmos switch, so the array draws its full current and the reference sees a constant load during the search. Once done rises:

- the rounding cell switches from the dump to the output (+0.5 ILSB),
- unit 64 of the reference diode is disconnected by a transmission gate, so the remaining 63 units carry the 4 uA and every output cell grows by 64/63 (k = +1.59 % nominal, +1.4 to +1.5 % measured),
- the dump switch opens, so cells whose bit is low stop conducting. This saves 8 to 16 uA per output after calibration.

The correction k is the ratio of the reference, so it scales I0 at every code. If the calibration bench calls for a different k, the number of units in the reference diode is the knob (one unit of 66 gives +1.54 %).

| Port | Direction | Level |
|---|---|---|
| ibias | in | 5 uA sunk, pin at 0.43 V typ |
| code6 ... code0 | in | CMOS, from kit buffers |
| done | in | CMOS, high after calibration |
| i0a, i0b | out | I0 sourced into the X input of each geomean cell (0.26 to 0.40 V) |

The pref node carries the gates of about 600 unit devices. Code steps settle in a few nanoseconds because pref hardly moves, but the done step turns off every unused cell at once and disturbs pref through their gate charge. pref then recovers with a time constant near 1.3 us, and I0 comes within 0.1 % of its final value 8 us after done (typical).

The reference draws 4 uA from vdd besides the two outputs, so lift_dac takes 4 uA plus twice I0 after calibration (14.1 uA at code 32, typical). With lift_bias (20.3 uA, which includes the 5 uA of ibias and the bias of the other blocks) this is 24 uA plus twice I0, as in the previous scale. The reference current was not raised for the doubled LSB, because the LSB was doubled by using two units per LSB instead.

## Operating point

Vds against Vdsat (V) at code 127, done low, outputs into the bench's stand-in diodes (0.39 V typical, 0.44 V slow, 0.35 V fast). Switches that are on and in the linear region by design are not listed.

| Device | typ Vds | typ Vdsat | slow Vds | slow Vdsat | fast Vds | fast Vdsat |
|---|---|---|---|---|---|---|
| MN_in1t (diode, upper) | 0.223 | 0.114 | 0.287 | 0.097 | 0.152 | 0.136 |
| MN_sink1t | 0.453 | 0.113 | 0.321 | 0.096 | 0.590 | 0.134 |
| MN_sink1b | 0.212 | 0.218 | 0.175 | 0.185 | 0.259 | 0.262 |
| MP_ref1 (diode) | 0.535 | 0.200 | 0.584 | 0.173 | 0.471 | 0.230 |
| MP_a6 (128 units) | 0.526 | 0.200 | 0.388 | 0.173 | 0.675 | 0.230 |
| MS_a6o (switch, saturated) | 0.280 | 0.225 | 0.250 | 0.194 | 0.300 | 0.259 |
| MP_a0 | 0.751 | 0.200 | 0.582 | 0.173 | 0.929 | 0.230 |
| MP_abase | 0.685 | 0.200 | 0.525 | 0.173 | 0.857 | 0.230 |

The worst source device is the MSB at slow, 0.21 V above Vdsat, and its switch keeps 56 mV above its own Vdsat. The lower device of each nmos stack sits at the edge of saturation by design (see lift_bias).

## Bench figures

benches/dac.sp drives lift_bias into lift_dac, with the code bits and done from kit buffers (sg13g2_buf_2) fed through 1 kOhm with 2 ns edges. Each output goes into an nmos diode (W=4u L=1u) that sits at 0.22 to 0.45 V over the code range and the corners, at or above the real flipped-follower input. The done step is read 14 us after done. Figures are from the schematic.

| Figure | typ | slow | fast |
|---|---|---|---|
| i0_code0_ua | 0.827 | 0.734 | 0.919 |
| i0_code64_ua | 8.954 | 7.943 | 9.953 |
| i0_code127_ua | 16.96 | 15.05 | 18.85 |
| ilsb_ua | 0.1270 | 0.1127 | 0.1412 |
| i0_code32_ua (done low) | 4.893 | 4.342 | 5.439 |
| i0_done_ua (code 32, done high) | 5.030 | 4.466 | 5.585 |
| done_step_lsb | 1.07 | 1.10 | 1.04 |
| done_ratio_pct (against code 32 + 0.5 ILSB) | 1.47 | 1.54 | 1.37 |
| mismatch_ab_pct (code 127, no mismatch run) | 0 | 0 | 0 |
| settle_ns (0 to 64, to 0.5 ILSB) | 3.1 | 4.0 | 3.1 |
| vx_code127_v (stand-in X input) | 0.394 | 0.442 | 0.346 |
| dac_supply_ua (code 32, done high) | 14.13 | 12.55 | 15.74 |

At typical, I0(0) is 3.3 % and ILSB 1.6 % above nominal (the wider spread between corners is iref's own +-10 %). The mismatch of i0a against i0b is zero in these runs because they are nominal. A mismatch run (`--samples`) gives its spread.

## Tuning range

The same bench sweeps one unit state device (sg13_lv_nmos W=1u L=4u, diode-connected at 2 uA and 8 uA) from -20 to 85 C at the corner's process and takes beta from the two points. It then combines the largest beta with I0(0) scaled to iref +10 % and C = 1.8 pF, and the smallest beta with I0(127) scaled to iref -10 % and C = 2.2 pF.

| Figure | typ (tt) | slow (ss) | fast (ff) |
|---|---|---|---|
| beta_max_ua (uA/V^2, over -20 to 85 C) | 56.2 | 54.1 | 58.4 |
| beta_min_ua | 29.5 | 28.6 | 30.5 |
| f0_code0_max_mhz | 0.632 | 0.616 | 0.647 |
| f0_code127_min_mhz | 1.535 | 1.499 | 1.569 |

The specification's limits (code 0 at most 0.75 MHz, code 127 at least 1.3 MHz) hold with at least 14 % and 13 % margin in this estimate. The DAC ratio itself is taken at the corner's own temperature only. The rows are judged on the whole filter by the tuning bench.

## Design notes

- The first nmos mirror used plain W=2u L=4u devices and gave 11 % too much current at typical, from the Vds difference between the diode (0.32 V) and the sink (0.7 V). Stacked units fixed it.
- The done step first read only +0.64 % of ratio, because it was measured 2.5 us after done while pref was still settling. At the present scale, with about 600 units on pref, the reading 8 us after done was still 0.1 % short (1.37 % against 1.47 % settled, typical), and 2 us after done I0 is 9 % low. The bench now reads it 14 us after done, where it has settled at every corner.
- The earlier scale used a half unit of L=32u for the base and the rounding cell. Doubling the LSB to two units removed it, so every cell is now a whole number of identical units.
- A diode-connected unit state device as the output load would sit near 0.85 V at code 127 with the L=4u unit (square-law estimate), far above the real X input. The bench now uses a W=4u L=1u diode in the 0.26 to 0.40 V range of the real input.
