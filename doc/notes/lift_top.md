# lift_top

lift_top is one LIFT channel: lift_channel, which holds every analog block with the kit cells at its logic crossings, and lift_control running in d_cosim. Both are hand-written SPICE in spice/lift_top.spice above the leaf cells.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | one rail for analog and logic |
| vin | input | VDD/2, 100 mVpp | signal input |
| vout | output | VDD/2 | filtered output, drives 1 pF |
| iref | input | 5 uA +-10 % into the pin | reference current |
| clk | input | 4 MHz CMOS | calibration clock |
| en | input | CMOS | rising edge starts calibration, low holds the logic in reset |
| done | output | CMOS | high once the code is settled |
| code6 to code0 | output | CMOS | settled code, for test |

## Crossings

Every signal between lift_control and the analog blocks passes through a kit cell at transistor level. clk, en and the comparator decision enter the logic through sg13g2_buf_2 and an adc_bridge with thresholds at 30 % and 70 % of VDD. The twelve logic outputs leave through a dac_bridge with 100 ps edges into sg13g2_buf_2 cells that drive the analog pins, so the edges and the supply current the blocks see are those of real cells. The bridges and d_cosim have 10 ps delays set explicitly, because XSPICE defaults to 1 ns. lift_control_cosim wraps lift_control with one input vector {cmp, en, clk} and one output vector {cal, settle, tone, strobe, code[6:0], done}, most significant bit first, because vlnggen reorders named ports.

## Calibration bench

The calibration bench is a command bench (scripts/bench.py calibration) that runs two decks at the corner. benches/calibration.sp runs the whole channel from power-up: vdd and iref ramp from 0 over 1 us, so every capacitor, the averager's included, starts at 0 V. clk runs from the start through 1 kOhm with 1 ns edges, and en rises at 2 us through 1 kOhm. vin carries seven tones of 2 mV each (100 kHz and 0.7 to 1.7 MHz in 200 kHz steps, all odd multiples of 100 kHz, so no second-order product lands on a tone) on VDD/2 from the start. The mux passes them to the filter only after done, so they do not disturb the search. The transient runs at a maximum step of 2.5 ns, because the mean crossing that the comparator samples moved by about 1 LSB between 25 ns and 2.5 ns.

I0 is read in the same run as the drain current of cell 1's X device. cal_time_us runs from en rising to the instant after which I0 stays within 0.5 % of its value over the last microsecond (f0 within 0.25 %), and done_time_us to done rising. The tone window is the last 10 us of the run and must open after that instant, or no f0 is printed and the f0 rows fail as not measured. From the window, scripts/post.py takes the gain at each tone, f0 as the 90 degree point of the phase and f3db as the point 3 dB below the 100 kHz gain, both interpolated in log frequency. The 100 kHz reference sits 0.04 dB above the DC gain of a Q = 1 response, which moves f3db by about 0.3 %. The same run gives power_mw (vdd times the supply current over the last 3 us), vmid_error_mv over the same window, and code_loop.

benches/code_ac.sp then runs the channel by AC at code_loop with done high, as the filter runs after calibration, and checks from its operating point that the channel saw that code. f0_ac_mhz is its 90 degree point, and tone_error_pct compares the tone reading with it (project row tone_reading, within 0.2 %).

The thd, noise and mismatch benches are command benches too. Each finds the code nearest 1 MHz by AC, bit by bit from the MSB and then the nearer of two neighbours (scripts/search.py), with done high, and runs its own deck at that code. A mismatch sample runs the same channel deck for every trial, so every run of a sample has the same devices in the same order and the same mismatch draws (the search's f0 at the final code and the final run's agree to the last digit printed). The sample's comparator is drawn in a deck of its own (benches/mismatch_comparator.sp) with the sample's seed, because ramping it across its offset takes a 12 us transient that the whole channel need not run. Its offset is the midpoint of inp - inm at the last low and the first high strobe of a ramp of 0.5 mV a strobe, read just before each strobe.

lift_biquad ties v1 and v2 to u through two nmos switches while settle is high. From power-up, or after a large disturbance, the biquad can otherwise stall with v1 near the rail and v2 near 0 V, where cell 2's averagers are out of range and its output current is almost zero, and v2 then recovers at only about 6 mV/us.

## Stability bench

benches/stability.sp holds every feedback loop of the core and of the input stage in one deck, and scripts/post.py computes each margin. lift_output's loop is opened at vfb (inductor and capacitor break, real load on vout), and lift_input's replica loop is taken from the impedances at its two nodes. Loops closed inside a cell (the X-input FVF and the averagers of lift_geomean, lift_input's DDA) are judged from their closed-loop peaking by the second-order relation, and a loop that shows no peaking reports the 65.5 degree floor of that relation rather than a measured margin. In the sign-off run of this version (schematic) the worst loop is lift_output's, 52.8, 57.4 and 49.3 degrees at typ, slow and fast.

## Design failures met

The figures below come from `signoff sim signoff/lift.toml calibration --corner typ` on the schematic at each stage, unless another bench is named.


- An AC analysis after the transient does not keep the logic's state. The operating point that ngspice computes for AC starts the time-dependent sources at their t = 0 values and d_cosim again from reset, so code fell to 0 and cal to 0. f0 after calibration is therefore measured in the same transient, from the tones.
- A second, unpowered copy of lift_channel in the same deck for AC at fixed codes tripled the transient's device-evaluation time. It was removed in favour of the tones.
- `tran 2n 42u` capped the step at 2 ns, because ngspice limits the step to the print step when no maximum is given, so the run took about 14 s of CPU per microsecond. A print step of 10 ns with a 25 ns maximum, and the default reltol of 1e-3 with gear integration, brought the run to about 6 minutes at typical. Seven tones over a 10 us window, with the transient ending at 48 us, later brought it to 5 minutes.
- With the first core, the channel came out of power-up with vout near 0.45 V during the settle phase (v1 at 1.14 V, v2 near 0.05 V), the averager's mean started far from the tone's mean, the votes tied and the search climbed to code 105. The settle-phase preset of v1 and v2 fixed the start.
- With the preset in place, the search still climbed to code 105 (weak-inversion averager pairs) and to code 117 (narrower, moderate-inversion pairs). At code 64 vout sat 50 mV below its mean a quarter period after each rising tone edge, a lag about 28 degrees beyond the small-signal response, and the tuning curve (tuning bench, typ) fell after code 48 into false states. The cause was the averagers of lift_geomean, which steered fully once VX and VY were 0.16 V apart; degenerated averager pairs fixed it (see lift_geomean), and the loop then settled at code 34 at typ.
- The first cut's loop settled 3 to 5 LSB above the AC code nearest 1 MHz, because the correction at done raised I0 and the 25 ns step moved the sampled crossing. With the 2.5 ns step and the correction that lowers I0 (lift_dac), f0 by AC at the loop's code is 0.987, 1.009 and 0.973 MHz at typ, slow and fast (`signoff sim signoff/lift.toml calibration`, drawn core extracted).
- With the 2.5 ns step and the I0-based calibration time, the first runs printed no f0: done kicked the DAC's reference and I0 settled 5.7 us after done, inside the tone window (typ, schematic). The dump path now stays on, and I0 is final within 2 ns of done.
- Against the schematic with its estimated wire loads, the first drawing of the core lowered f0 at code 127 by about 5 % and raised f3db_ratio of the calibrated channel to 1.321 at typ (old core, extracted). The reworked core's drawing spaces the state, averager-output and I0 nets (doc/notes/lift_biquad_layout.md), and f3db_ratio of the calibrated channel is 1.254 to 1.267 over the corners.
