# lift_averager

The averager takes the mean of vout for the comparator's inm input. It is two rhigh and cap_cmim sections in series, each with tau = 1.6 us (800 kOhm and 2.0 pF). Two poles put the residual 1 MHz ripple close to phase opposition with vout. In the locked loop the strobe sits where vout crosses its mean, so the ripple at out is close to zero there as well. While settle is high, a transmission gate across each resistor bypasses it, so both capacitors follow the input and the mean starts at the output's DC.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| in | input | vout of the output stage |
| settle | input | high bypasses both resistors, from the logic through a kit buffer |
| out | output | the mean, into the comparator's inm (a constant gate load) |

## Devices

| Device | Size | Reason |
|---|---|---|
| R1, R2 | rhigh w = 0.5 um, l = 270 um | 800 kOhm |
| C1, C2 | cap_cmim 36.5 x 36.5 um | 2.0 pF |
| M1, M3 | nmos 2/0.5 um | bypass, low leakage when off |
| M2, M4 | pmos 4/0.5 um | bypass, keeps the gate on near mid-rail at 1.08 V |
| M5, M6 | 0.5/0.13 and 1/0.13 um | settle inverter |

## Operating point

No device is meant to be saturated. The switches are on only during settle with both terminals at VDD/2, and off afterwards with Vgs of about -VDD/2, so their leakage into the 800 kOhm nodes is negligible. The on resistance of one gate pair at VDD/2 (from the .op of the cell with settle high) sets the bypass time constant with 2 pF.

| Corner | nmos Vgs / VT | pmos Vgs / VT | Ron of one gate |
|---|---|---|---|
| typ, 1.2 V, 27 C | 0.60 / 0.35 V | -0.60 / -0.45 V | 2.5 kOhm |
| slow, 1.08 V, -20 C | 0.54 / 0.42 V | -0.54 / -0.51 V | 5.4 kOhm |
| fast, 1.32 V, 85 C | 0.66 / 0.27 V | -0.66 / -0.38 V | 1.8 kOhm |

At the slow corner the bypass time constant is about 11 ns against a settle phase of 1.75 us.

## Results

benches/averager.sp drives the cell from the real lift_output stage with its 1 pF pin load. The stage's v2 input is held while settle is high for the first 2 us and then carries a 1 MHz, 200 mVpp square wave through 1 kOhm, which starts in the middle of a low half period, as the tone does (see doc/notes/lift_control.md). The real lift_comparator, powered and idle, is the load on out. The deck writes in and out, and scripts/post.py (averager) computes the figures, with tests in tests/test_loop_measures.py. The strobe instants are taken where vout crosses its own one-period mean after each edge, at the MSB votes (4.25 to 5.75 us after settle falls). ripple_strobe_mv is the deviation of out from its one-period mean there, read as the average of 5 ns before and after the instant. settle_error_mv is the worst difference between the one-period means of out and of vout over the same votes. settle_end_error_mv is out against vout at the end of the settle phase.

Figures from `signoff sim signoff/lift.toml averager` at each corner (schematic):

| Figure | typ | slow | fast |
|---|---|---|---|
| ripple_strobe_mv | 0.01 | 0.19 | 0.71 |
| settle_error_mv | 1.17 | 2.84 | 1.02 |
| ripple_pp_mv | 6.0 | 5.6 | 6.4 |
| settle_end_error_mv | 0.00 | 0.00 | 0.00 |

The settle error is not the averager's. vout's mean under the tone differs from its level during settle (at fast, 670.1 mV against 671.9 mV, from the same run), because the output stage does not swing symmetrically by 100 mV each way, and the two poles of 1.6 us are still following that step at the MSB votes. The ideal square wave of the earlier bench had no such step and read 0.12 to 0.52 mV. A step of a few mV at the MSB votes can only turn decisions whose trial code lies within about 1 % of f0 of the target, and the search then ends on that trial code, within the same 1 %.

## Notes from the design

- Ripple read exactly at the square wave's edge gave 2.7 mV at typical, with an earlier comparator whose input pair was 32 um wide. The comparator's preamplifier couples part of its inp input through its tail node and the inm device's Cgs into out, in phase with vout. That part is zero where vout crosses its mean, so out is read as the average of 5 ns before and after the edge.
- A square wave that starts with a full half period gives the averager a net step of about 25 mV us, which left several mV at the MSB votes. Starting the tone in the middle of a low half period removes the step to first order.
- Two passive poles cannot reach exactly 180 degrees of phase (about 163 degrees at omega tau = 10), so a ripple residue of a few tenths of a mV stays at the strobe. It only shrinks with a longer tau, which would slow the settling.
