# lift_dac

lift_dac sets the bias I0 of both geometric-mean cells, and with it the filter's natural frequency (f0 follows sqrt(I0)). It is a 7-bit binary-weighted pmos current-steering DAC with two matched outputs.

During the search I0 = I0(0) + code x ILSB, with ILSB = 0.125 uA (two units of 62.5 nA) and I0(0) = 13 units (0.81 uA at 5 uA of iref). After done, I0 = (16 + 2 code) units: the rounding unit and the two correction units join each output. The correction is N = -2 units in the notation of the sizing below (I0(0) = 13 + N units while searching, units that leave at done counted positive). Every current scales with iref.

## Circuit

lift_bias sinks 3.75 uA (three of its stacked nmos units of 1.25 uA) from the reference node pref, out of a pmos reference diode of 60 unit devices, so each unit carries 62.5 nA. The unit device is pmos W=0.5u L=16u (Vov about 0.2 V), long so that its current hardly moves with Vds.

Each output has its own array. Bit k is one kit device with m=2^(k+1), the base current is 13 units, the rounding cell is one unit (half an LSB) and the correction cell is two units. Every cell is the same unit device as the reference, so the ratios hold without any width or length scaling. Every cell steers its current through a pmos pair (W=2u L=0.5u) either to the output or to a common dump node, which an always-on nmos switch ties to vss. The code bits and done arrive from kit buffers, and each is inverted twice inside the cell so that both switch gates swing rail to rail with matched edges. In the upper bits the output switch carries enough current to saturate, and it then works as a cascode on the cell.

The base, rounding and correction cells and the reference diode have their gates on pref. The cells of bit k of both outputs share a gate line gk. Each line is tied to pref through a transmission gate (nmos and pmos, W=0.5u L=0.13u) and can be pulled to vdd by a weak pmos (W=0.5u L=1u). During the search every transmission gate is closed, no current flows in it, and each line sits exactly at pref. After done, a line whose cells go to the dump (a bit at 0) is cut from pref and pulled to vdd, so those units stop conducting. The cells that feed the outputs keep their gates on pref.

| Port | Direction | Level |
|---|---|---|
| pref | in | reference node, 3.75 uA sunk by lift_bias at nominal iref, 0.50 V (slow) to 0.85 V (fast) |
| code6 ... code0 | in | CMOS, from kit buffers |
| done | in | CMOS, high after calibration |
| i0a, i0b | out | I0 sourced into the X input of each geomean cell (0.26 to 0.40 V) |

## Switching off after done

When done rises:

- the rounding cell switches from the dump to the output (+0.5 ILSB),
- the correction cell switches from the dump to the output (+1 ILSB),
- each line whose cells dump opens its transmission gate, and its pull-up turns on one gate delay later, so pref is never tied to vdd.

A NAND of done and the inverted bit drives the nmos half of each transmission gate, an inverter the pmos half, and a second inverter the pull-up. The two halves are equal, so their channel charge and gate overlap largely cancel on pref. The pull-up is weak so that the line rises slowly. The units stop while their current still flows into the dump, so I0 does not see them, and the dump switch stays on so that no drain moves at done.

After done the DAC draws the 3.75 uA of its reference and the 2 x (14 + 2 code) units that it sources into the outputs. The units that were cut off leave pref 0.1 mV lower after done (typ), because their gate current, 9.5 pA a unit at Vsg = 0.534 V (an operating point of one unit device at tt, 27 C), no longer flows into pref. I0 then rises by 0.1 %, so done_step_lsb reads -0.46 to -0.50 against -0.50.

The whole channel after calibration (calibration bench, power_mw over the last 3 us, drawn core extracted, `signoff sim signoff/lift.toml calibration --corner ...`) draws:

| Corner | code_loop | power_mw | supply current (uA) | power_mw before | supply current before (uA) |
|---|---|---|---|---|---|
| typ | 31 | 0.231 | 192 | 0.266 | 222 |
| slow | 37 | 0.183 | 170 | 0.211 | 195 |
| fast | 27 | 0.286 | 217 | 0.332 | 252 |
| slow_hot | 107 | 0.238 | 221 | 0.249 | 230 |
| fast_cold | 9 | 0.247 | 187 | 0.300 | 227 |

The figures before are the same bench on the version with the dump kept on and the DAC's bias sourced by lift_bias. At typ the DAC and lift_bias together draw 29.9 uA less in the dac bench, and the channel 29.5 uA less.

With lift_output's degenerated pairs (7.5 uA more at typ) and the correction of two units added at done, the same bench gives power_mw of 0.241, 0.195, 0.299, 0.238 and 0.263 at typ, slow, fast, slow_hot and fast_cold, at codes 31, 40, 27, 87 and 10 (CI of this version).

The same runs give the channel's rows below. f0_cal at fast falls from 0.973 to 0.966 MHz on the same code (27), because the units carry 1.3 % less than before. cal_time is now the instant of done at every corner, because I0 no longer leaves the 0.5 % band after done (33.13 to 33.50 us before, review case N4). The rows that slow_hot and fast_cold miss were missed before by the same margins.

| Row figure | typ | slow | fast | slow_hot | fast_cold |
|---|---|---|---|---|---|
| f0_cal_mhz | 0.994 | 1.007 | 0.966 | 1.036 | 0.968 |
| f0_ac_mhz | 0.994 | 1.008 | 0.965 | 1.041 | 0.965 |
| f3db_ratio | 1.258 | 1.266 | 1.256 | 1.563 | 1.098 |
| crossing_asymmetry_ns | 1.45 | 0.79 | 0.14 | 0.59 | 4.95 |
| tone_error_pct | -0.002 | -0.063 | 0.059 | -0.493 | 0.307 |
| cal_time_us | 32.50 | 32.50 | 32.50 | 32.50 | 32.50 |

A line that was off rejoins pref when done falls, at the reset that en low asserts. Its gate charge, up to about 20 pF swung by 0.5 V, then flows into pref, which jumps by 0.21 V (fast) to 0.31 V (slow) and returns only through the 3.75 uA sink. I0 at code 32 is back within 0.5 % of its value 7.5 us after done falls at typ and 15.4 us at slow (dac bench, i0_recover_us). A recalibration is therefore only valid when en stays low for at least that long before it rises again (20 us covers every corner run). Calibration from power-up does not see this, because done starts low.

## Operating point

Vds against Vdsat (V) at code 127, done low, outputs into the bench's stand-in diodes (0.39 V typical, 0.44 V slow, 0.35 V fast). Switches that are on and in the linear region by design are not listed. These were read before the correction cell was added and before the reference came from lift_bias. pref sits at 0.666 V at typ and 0.497 V at slow in this version (dac bench), which leaves MP_ref1 within 2 mV of the levels below.

| Device | typ Vds | typ Vdsat | slow Vds | slow Vdsat | fast Vds | fast Vdsat |
|---|---|---|---|---|---|---|
| MP_ref1 (diode) | 0.535 | 0.200 | 0.584 | 0.173 | 0.471 | 0.230 |
| MP_a6 (128 units) | 0.526 | 0.200 | 0.388 | 0.173 | 0.675 | 0.230 |
| MS_a6o (switch, saturated) | 0.280 | 0.225 | 0.250 | 0.194 | 0.300 | 0.259 |
| MP_a0 | 0.751 | 0.200 | 0.582 | 0.173 | 0.929 | 0.230 |
| MP_abase | 0.685 | 0.200 | 0.525 | 0.173 | 0.857 | 0.230 |

The worst source device is the MSB at slow, 0.21 V above Vdsat, and its switch keeps 56 mV above its own Vdsat.

## Correction at done

The loop settles where its own phase detector sees 90 degrees, which differs from the filter's f0 by a systematic part (tone harmonics, the tone's large-signal residue, the preamplifier's delay and the tie rule). The correction removes the mean of that part with a fixed number of units. Near the calibrated code I0 is 2 pi f0 C Vov_x, 4.4 to 5.3 uA over the corners, so one unit is 1.1 to 1.4 % of I0 (0.53 to 0.78 % of f0) and a fixed count works as a fixed ratio there. It also scales with iref, which spreads the correction by +-10 % of itself.

The size is one number: m of MP_acorr and of MP_bcorr, which must be equal. A negative correction (raising f0) is made by swapping the gates of the cell's two switches, as in the rounding cell.

The reference diode was not used for the correction. Adding units to it at done would move pref by about 3 mV by design, and pref carries the gates of some 600 units (about 34 pF), so it would settle with a time constant near 1 us and I0 would not be final at done.

### Sizing runs

The calibration bench at a 2.5 ns maximum step (`signoff sim signoff/lift.toml calibration --corner ...`) gives code_loop and f0_cal_mhz. The thd bench gives code_ac, the AC code nearest 1 MHz, with done low, that is with I0 = (13 + N + 2 code) units. The loop's final I0 is (14 + 2 code_loop) units. Every run below is schematic, with the comparator of doc/notes/lift_comparator.md.

| Corner | N | code_loop | code_ac | final units, loop against AC | f0_cal_mhz | crossing_skew_ns |
|---|---|---|---|---|---|---|
| typ | 2 | 30 | 30 | 74 against 75 | 0.9922 | 1.92 |
| slow | 2 | 40 | 38 | 94 against 91 | 1.0116 | 0.98 |
| fast | 2 | 25 | 24 | 64 against 63 | 1.0092 | 16.4 |

The residual error in units of the correction is -1.2 (typ), +2.2 (slow) and +1.2 (fast), read from f0_cal and the unit's share of f0 at each corner. N = 2 gives the smallest worst case over the three corners (+1.16 % at slow). N = 3 would take slow and fast to +0.63 and +0.14 % but typ to -1.46 %. The spread between the corners comes from the core (the tone's large-signal residue and, at fast, the tie rule against a 16 ns rising/falling skew of vout's mean crossing), not from the correction, and any change of the core moves it. The sizing is then repeated with the same runs and only N is changed.

With the reworked core drawn and extracted, the same bench (command bench with AC at the loop's code, extracted core, the version before the gate lines) gives the rows below. f0_ac_mhz is AC at the loop's own code with done high. The final I0 is (14 + 2 code_loop) units whatever N is, because N only sets where the search lands. N = 1 moved the typ run one code up and left slow and fast on the same codes, so the worst case stays at fast, 2.7 % under 1 MHz, against the 2.5 % aimed for. N stays 2, and the crossing runs (doc/crossings.md) were made with it.

| Corner | N | code_loop | f0_cal_mhz | f0_ac_mhz | crossing_asymmetry_ns |
|---|---|---|---|---|---|
| typ | 2 | 30 | 0.9876 | 0.9874 | 1.39 |
| slow | 2 | 37 | 1.0087 | 1.0094 | 0.86 |
| fast | 2 | 27 | 0.9731 | 0.9727 | 0.73 |
| typ | 1 | 31 | 0.9991 | 0.9992 | 1.44 |
| slow | 1 | 37 | 1.0087 | 1.0094 | 1.04 |
| fast | 1 | 27 | 0.9731 | 0.9727 | 0.16 |

With lift_output's pairs degenerated (doc/notes/lift_output.md), N = 2 left every corner low, with f0_cal_by_ac 0.949 MHz at fast_cold against 0.95 (`signoff run signoff/lift.toml` of that version, drawn core extracted), because the linear stage passes the core's second harmonic (crossing_asymmetry negative at every corner), which moves where the search lands. The mismatch samples then gave 0.959 to 0.996 MHz. N = -2, two units that dump during the search and join the outputs at done, gives the rows below (CI of this version, drawn core extracted); the final I0 is (16 + 2 code_loop) units.

| Corner | N | code_loop | f0_cal_mhz | f0_ac_mhz | crossing_asymmetry_ns |
|---|---|---|---|---|---|
| typ | -2 | 31 | 0.9914 | 0.9913 | -2.92 |
| slow | -2 | 40 | 0.9980 | 0.9993 | -3.97 |
| fast | -2 | 27 | 0.9937 | 0.9927 | -3.20 |
| slow_hot | -2 | 87 | 0.9960 | 0.9999 | -2.81 |
| fast_cold | -2 | 10 | 1.0070 | 1.0045 | -4.48 |

Before this change the reference lost one of 65 units at done (+1.5 % of I0) on top of the rounding, and the typ run gave code_loop 32 and f0_cal 1.0197 MHz (calibration bench at 2.5 ns, the earlier comparator with a 3.5 ns preamplifier delay, schematic).

## Bench figures

benches/dac.sp drives lift_bias into lift_dac, with the code bits and done from kit buffers (sg13g2_buf_2) fed through 1 kOhm with 2 ns edges. The code runs 0, 64, 127 and 32, done rises at code 32 (12 us) and falls again at 26.5 us. Each output goes into an nmos diode (W=4u L=1u) that sits at 0.22 to 0.45 V over the code range and the corners, at or above the real flipped-follower input. The deck writes its waves and the temperature sweep, and scripts/post.py (dac) computes every figure, with tests in tests/test_loop_measures.py. pref_step_mv is the largest move of pref within 5 us of done against its mean over the microsecond before. i0_settle_ns is the time from done to the last instant at which I0 is outside 0.5 % of its final value (read 13.5 us after done). i0_recover_us is the time from done falling to the last instant at which I0 is outside 0.5 % of its value at code 32 before done. The supply figures are the mean current from the DAC's own supply at code 32 before done and 13.5 us after it. Figures are from `signoff sim signoff/lift.toml dac --corner ...` (schematic).

| Figure | typ | slow | fast | slow_hot | fast_cold |
|---|---|---|---|---|---|
| i0_code0_ua (done low) | 0.943 | 0.844 | 1.040 | 0.845 | 1.041 |
| i0_code127_ua (done low) | 16.88 | 15.10 | 18.63 | 15.13 | 18.64 |
| ilsb_ua | 0.1255 | 0.1122 | 0.1385 | 0.1125 | 0.1386 |
| done_step_lsb (code 32) | -0.46 | -0.48 | -0.50 | -0.48 | -0.46 |
| pref_step_mv | 0.30 | 0.32 | 0.28 | 0.29 | 0.30 |
| i0_settle_ns | 1.7 | 2.2 | 1.7 | 2.3 | 1.4 |
| i0_recover_us | 7.5 | 15.4 | 7.2 | 10.2 | 6.3 |
| settle_ns (0 to 64, to 0.5 ILSB) | 3.1 | 4.1 | 3.1 | 3.6 | 2.7 |
| vx_code127_v (stand-in X input) | 0.393 | 0.442 | 0.344 | 0.412 | 0.370 |
| dac_supply_search_ua (code 32, done low) | 37.7 | 33.7 | 41.7 | 33.8 | 41.6 |
| dac_supply_ua (code 32, done high) | 13.6 | 12.1 | 15.1 | 12.2 | 15.0 |

The mismatch of i0a against i0b is zero in these runs because they are nominal. The same bench before the gate lines, with the 5 uA input stack and 64 reference units (`signoff sim signoff/lift.toml dac`, schematic), gave:

| Figure | typ | slow | fast | slow_hot | fast_cold |
|---|---|---|---|---|---|
| i0_code127_ua | 17.09 | 15.16 | 18.99 | 15.21 | 19.00 |
| pref_step_mv | 0.007 | 0.007 | 0.007 | 0.006 | 0.008 |
| i0_settle_ns | 1.3 | 1.6 | 1.1 | 1.7 | 1.0 |
| dac_supply_ua (before and after done) | 38.4 | 34.1 | 42.7 | 34.2 | 42.7 |

The units now carry 1.3 % less than before, because the reference no longer passes through lift_bias's pmos mirror, which copied 1.2 % high.

## Tuning range

The same bench sweeps one unit state device (sg13_lv_nmos W=1u L=4u, diode-connected at 2 uA and 8 uA) from -20 to 85 C at the corner's process and takes beta from the two points. It then combines the largest beta with I0(0) scaled to iref +10 % and C = 1.8 pF, and the smallest beta with I0(127) scaled to iref -10 % and C = 2.2 pF. I0 is taken with done low, so I0(0) leaves out the correction cell.

| Figure | typ (tt) | slow (ss) | fast (ff) |
|---|---|---|---|
| beta_max_ua (uA/V^2, over -20 to 85 C) | 56.2 | 54.1 | 58.4 |
| beta_min_ua | 29.5 | 28.6 | 30.5 |
| f0_code0_max_mhz | 0.674 | 0.660 | 0.688 |
| f0_code127_min_mhz | 1.531 | 1.502 | 1.560 |

The specification's limits (code 0 at most 0.75 MHz, code 127 at least 1.3 MHz) hold in this estimate. The rows are judged on the whole filter by the tuning bench.

## Design notes

- The first nmos mirror used plain W=2u L=4u devices and gave 11 % too much current at typical, from the Vds difference between the diode (0.32 V) and the sink (0.7 V). Stacked units fixed it.
- With the dump opened at done, every unused cell stopped conducting at once and disturbed pref through its gate charge. The review of the first cut read a 30 mV move of pref that recovered in about 1.25 us, and I0 came within 0.1 % only 8 us after done (dac bench, schematic). Keeping the dump on removed the step (7 uV at typ) at the cost of 24 uA after done.
- The dump current after done was then removed by the gate lines. The units that dump are cut from pref before they stop, so their gate charge goes to vdd and not to pref. This first attempt met the budget of 20 uA at every corner (13.6 uA at typ) with pref_step_mv at 0.29 to 0.32 mV against 1 mV. The step is set by the nmos half of each transmission gate, which opens about one gate delay before the pmos half (a spike of -0.3 mV for under 1 ns at typ, then -0.09 mV).
- The price is the recovery when done falls, described above. Pre-charging the lines to pref before they rejoin it would need a buffer that can move some 20 pF within a microsecond, and was not built.
- With the gate lines in, the planted fault dac_dump_at_done (the dump switch driven by doneb) no longer moves pref: pref_step_mv reads 0.28 to 0.32 mV with the fault at the five corners. It is caught by dac_final_at_done instead, with I0 final only 0.80 to 1.13 us after done (`signoff sim signoff/lift.toml dac` on a patched copy, schematic).
- The earlier correction took one of 64 reference units out at done (+1.5 % of I0), which raised f0 while the loop already settled 3 to 5 LSB above the AC code nearest 1 MHz. The first version's correction lowered I0 at done, and this version's raises it (Correction at done).
- The earlier scale used a half unit of L=32u for the base and the rounding cell. Doubling the LSB to two units removed it, so every cell is a whole number of identical units.
- A diode-connected unit state device as the output load would sit near 0.85 V at code 127 with the L=4u unit (square-law estimate), far above the real X input. The bench uses a W=4u L=1u diode in the 0.26 to 0.40 V range of the real input.
