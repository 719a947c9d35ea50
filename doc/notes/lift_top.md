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

The calibration_mismatch bench runs benches/calibration.sp alone with the kit's mismatch sections on, one run a sample (scripts/bench.py calibration_mismatch), so each sample calibrates with its own untrimmed offsets and its f0 is read from the tones of the same transient after done. No AC deck follows, because a sample's draws belong to its deck. Row f0_cal_mismatch holds every sample to 0.95 to 1.05 MHz, with eight samples at typ, because each transient takes 14 to 16 minutes of one core. doc/records/yield.md sets the samples beside the model's draws.

The thd, noise and mismatch benches are command benches too. Each finds the code nearest 1 MHz by AC with done high (scripts/search.py) and runs its own deck at that code. The search first tries code 64, as the loop decides code[6], and then looks for the last code at or below 1 MHz within the range that bit selects. Because f0 squared is close to linear in the code, each further trial is the code that a straight line through the two nearest known points of f0 squared predicts, and the search ends at the nearer of that code and the one above it. Within each range f0 must rise with the code, as the loop's own binary search assumes, and the result is then that of a bit-by-bit search from the MSB in 4 or 5 trials instead of 7 or 8 (tests/test_search.py compares both over a square-root curve and a curve with a range switch). The thd and mismatch trials run the AC analysis alone, because the operating point that a separate op computes is the one that the AC analysis computes again. A mismatch sample runs the same channel deck for every trial, so every run of a sample has the same devices in the same order and the same mismatch draws. Its last run therefore computes only the operating point for the output's DC error and takes the response of the search's trial at the final code. The sample's comparator is drawn in a deck of its own (benches/mismatch_comparator.sp) with the sample's seed, because ramping it across its offset takes a 12 us transient that the whole channel need not run. Its offset is the midpoint of inp - inm at the last low and the first high strobe of a ramp of 0.5 mV a strobe, read just before each strobe.

lift_biquad ties v1 and v2 to u through two nmos switches while settle is high. From power-up, or after a large disturbance, the biquad can otherwise stall with v1 near the rail and v2 near 0 V, where cell 2's averagers are out of range and its output current is almost zero, and v2 then recovers at only about 6 mV/us.

## Stability bench

benches/stability.sp holds every feedback loop of the core and of the input stage in one deck, and scripts/post.py computes each margin. lift_output's loop is opened at vfb (inductor and capacitor break, real load on vout), and lift_input's replica loop is taken from the impedances at its two nodes. Loops closed inside a cell (the X-input FVF and the averagers of lift_geomean, lift_input's DDA) are judged from their closed-loop peaking by the second-order relation, and a loop that shows no peaking reports the 65.5 degree floor of that relation rather than a measured margin. In the sign-off run of this version (schematic) the worst loop is lift_output's, 52.8, 57.4 and 49.3 degrees at typ, slow and fast.

## Simulation time

CI runs every bench that a row of signoff/lift.toml uses at each of the five corners, the 40 mismatch samples at slow, and each planted fault's bench again at every corner, and signoff/lift_core.toml runs the core's THD bench at the five corners. All of it must fit in about 200 core-minutes, so that a 2-core machine finishes within 120 minutes, and in 30 minutes on 8 cores. The target for the calibration bench is 6 minutes a corner, for one mismatch sample 1 minute, and for every other bench 3 minutes.

Each time below is the CPU time (user and system) of one `signoff sim signoff/lift.toml BENCH --corner CORNER -j 1` run, with no other run of the same bench beside it. It includes the extraction of the core that signoff makes first, about 5 s. The mismatch time is half that of `signoff sim signoff/lift.toml mismatch --corner slow --samples 2 -j 1`, because signoff refuses a single sample. The THD bench of the core is `signoff sim signoff/lift_core.toml thd --corner typ -j 1`. Every run simulates the drawn core on its extraction, except the headroom bench, which uses the core's schematic. The machine was shared with other simulations, and a rerun of an unchanged deck took up to a quarter longer.

| Bench | Corner | Before (min) | After (min) | Runs in CI | Before (core-min) | After (core-min) |
|---|---|---|---|---|---|---|
| calibration | typ | 7.80 | 6.07 | 3 | 23.4 | 18.2 |
| calibration | slow_hot | 8.83 | 5.89 | 2 | 17.7 | 11.8 |
| mismatch, one sample | slow | 1.94 | 1.00 | 40 | 77.6 | 40.0 |
| model | typ | 3.31 | 3.31 | 10 (5 with the fault comparator_pair_width) | 33.1 | 33.1 |
| comparator | typ | 2.37 | 2.37 | 5 | 11.9 | 11.9 |
| headroom | typ | 2.26 | 1.84 | 5 | 11.3 | 9.2 |
| thd | typ | 1.84 | 1.30 | 5 | 9.2 | 6.5 |
| noise | typ | 1.09 | 0.67 | 5 | 5.5 | 3.4 |
| dac | typ | 0.66 | 1.43 | 10 (5 with the fault dac_dump_at_done) | 6.6 | 14.3 |
| input | typ | | 0.42 | 10 (5 with the fault input_reference_at_vmid) | | 4.2 |
| tuning | typ | 0.56 | 0.56 | 5 | 2.8 | 2.8 |
| stability | typ | 0.10 | 0.10 | 5 | 0.5 | 0.5 |
| logic | none | 0.27 | 0.27 | 2 (1 with the fault vote_edge) | 0.5 | 0.5 |
| flow | none | 1.48 | 1.48 | 1 | 1.5 | 1.5 |
| thd of lift_core.toml | typ | 0.49 | 0.49 | 5 | 2.5 | 2.5 |
| Total | | | | | 204.1 | 160.4 |

Of the calibration bench's corners, slow is counted at the slow_hot figure and fast and fast_cold at the typ figure, and every other bench is counted at its typ figure at each corner. The flow bench runs OpenROAD on two cores, 74 s of wall time. The benches with no row (biquad, geomean, input, stability_input, cosim, taps, averager, common_mode) are not run by `signoff run`. The mismatch sample's After figure is the 0.91 minutes of the search and channel decks with the comparator deck's 5 s more at reltol 1e-4 (10.9 s against 5.7 s for sample 1, run alone in ngspice). The dac bench's After figure is for its present deck, which runs 50 us to show the DAC's recovery after done falls, and the input bench's for its run from power-up; both are from the runs of their notes. The calibration rows' After column is with xtrtol at 7 (see Calibration bench below), measured with every core of the machine busy. On 8 cores the longest chain is one calibration run (about 6.5 minutes at fast_cold) and the 40 mismatch samples, which take about 36 core-minutes spread over the free cores.

### Search

The thd, noise, headroom and mismatch benches spent most of their time in the code search, 7 or 8 runs of the channel by AC, each about 8 s at typ. ngspice's own accounting (rusage) of one such run, the deck search_64.sp of the thd run at typ run again alone, showed 1.9 s of netlist expansion and parsing and 7.0 s of analysis, of which the AC sweep took 0.08 s. The rest was two operating points of about 960 Newton iterations each, most of them in dynamic gmin stepping: one from the op command, and one that the AC analysis computed again. The search now needs 4 or 5 trials (4 for thd and noise at typ, 5 for headroom and for each mismatch sample, against 7 before). The thd and mismatch benches run their trials without the op command, and the mismatch sample's last run computes only the operating point. Every figure came out the same to the digits printed.

| Run | Figure | Before | After |
|---|---|---|---|
| `signoff sim signoff/lift.toml thd --corner typ` | code_ac, f0_code_mhz, thd_pct | 31, 0.99921, 0.34589 | 31, 0.99921, 0.34589 |
| `signoff sim signoff/lift.toml noise --corner typ` | code_ac, noise_uvrms | 31, 1240.5 | 31, 1240.5 |
| `signoff sim signoff/lift.toml headroom --corner typ` | code_ac, f0_code_mhz, sat_margin_mv, wi_vds_mv | 33, 1.0039, -34.978, 211.72 | 33, 1.0039, -34.978, 211.72 |
| `signoff sim signoff/lift.toml mismatch --corner slow --samples 2` | f0_code_mhz of samples 1 and 2 | 0.995403, 0.998418 | 0.995403, 0.998418 |
| same | code_ac, peaking_db, dc_error_mv, offset_mv over both samples | 36 to 40, 0.636 to 0.951, -27.18 to 13.08, 0.519 to 1.007 | the same |

At the crossing ff_85C_1v08_wcs_4u5 (`make crossings CROSSING_ONLY=ff_85C_1v08_wcs_4u5,ff_85C_1v08_wcs_5u5`) the headroom bench with the new search gave sat_margin_mv of -86.74, as the earlier record in doc/crossings.md did.

### Calibration bench

ngspice lowers trtol from its default of 7 to 1 in any deck that holds an XSPICE device, unless `set xtrtol` gives another value, and it prints "Reducing trtol to 1 for xspice 'A' devices" in the log. The calibration deck is the only transient of the project with XSPICE devices, so its truncation error was held seven times tighter than in every other bench. The deck set xtrtol to 7 for the runs below and now sets it to 3 with a 1 TOhm and a 0.1 fF shunt on every node, because 7 stopped at slow and slow_hot, 3 alone at typ and 3 with the resistive shunt alone at slow_hot after the change of lift_output and of the DAC's correction (last rows of the attempts). The first 10 us at typ, run alone in ngspice with rusage, then take 5,533 accepted and 419 rejected points and 18,107 iterations, against 6,836, 1,009 and 24,553 with trtol at 1. Of the remaining points about 4,000 are set by the 2.5 ns maximum step and most of the rest fall within 1 ns of a clk edge (about 30 at each rising edge, where the logic acts, and 15 at each falling edge).

Each full run below is `signoff sim signoff/lift.toml calibration --corner CORNER -j 1` on the drawn core extracted, with every core of the machine busy with other simulations. The same deck with trtol at 1 took 8.7 minutes at typ under the same load.

| Corner | CPU (min) | code_loop | f0_cal_mhz | f3db_ratio | crossing_asymmetry_ns | tone_error_pct |
|---|---|---|---|---|---|---|
| typ | 6.07 | 30 | 0.98755 | 1.2543 | 1.356 | 0.014 |
| slow | 6.25 | 37 | 1.0087 | 1.2669 | 0.851 | -0.068 |
| fast | 5.92 | 27 | 0.97312 | 1.2594 | 0.437 | 0.045 |
| slow_hot | 5.89 | 106 | 1.0353 | 1.5623 | 0.481 | -0.495 |
| fast_cold | 6.54 | 9 | 0.97682 | 1.1013 | 5.525 | 0.304 |

Against trtol at 1 (the sign-off run of this version and a rerun at typ), code_loop, f0_cal_mhz, f3db_ratio, tone_error_pct and power_mw agree to the digits printed in the README. cal_time_us comes out 0.04 to 0.125 us shorter at slow, fast, slow_hot and fast_cold, because I0 is read at the accepted points and a step of half a clock period decides where it first stays within 0.5 %. crossing_asymmetry_ns moves by -0.03, -0.01, -0.29 and -0.08 ns at typ, slow, fast and slow_hot and by +0.33 ns at fast_cold (5.20 to 5.53 ns). That figure depends on the step itself: with trtol at 1 and a 1.25 ns maximum step (the deck run alone in ngspice, figures from scripts/post.py) it is 1.237 ns at typ and 4.594 ns at fast_cold, with f0_cal_mhz 0.987603 and 0.976881. The row is missed at fast_cold at every one of these settings.

| Attempt | Run | Result |
|---|---|---|
| KLU in place of the default sparse solver | the 10 us prefix at typ | factoring 10.6 s to 4.9 s, iterations and points the same, 112.6 s to 107.1 s of CPU |
| trtol of 20, then itl4 of 30 and of 100, with KLU | the 10 us prefix at typ | the same points and iterations as KLU alone. The trtol option had no effect, because ngspice sets trtol to 1 in a deck with XSPICE devices |
| trapezoidal integration with KLU | the 10 us prefix at typ | 6,185 accepted and 782 rejected points, 22,985 iterations (7 % fewer); not taken, because the project keeps gear against 'timestep too small' on this kit |
| KLU with the run ending at 46.5 us in place of 48 us | `signoff sim signoff/lift.toml calibration --corner typ` and `--corner slow_hot` | 511 s at typ and 482 s at slow_hot against 468 s and 530 s, no gain beyond the machine's spread. The tone window then opens 2 us after done, and f0_cal_mhz moved from 0.98755 to 0.98699 MHz (-0.057 %) and f3db_ratio from 1.2543 to 1.2518 at typ (code 30 and f0_ac_mhz 0.98741 unchanged), so the change was withdrawn |
| xtrtol of 7 | the full run at the corners above | 6.07 minutes at typ against 8.7 under the same load, figures as above; taken |
| the same, at the four calibration crossings of `make crossings` | `make crossings CROSSING_JOBS=7` | runs at ss_85C_1v32_wcs_4u5 and ff_m20C_1v08_bcs_5u5, but stops with 'timestep too small' at ff_85C_1v08_wcs_4u5 (28.3 us) and ff_85C_1v32_wcs_4u5 (19.8 us). The same decks run alone in ngspice with trtol 1 (436 and 459 s of CPU) and with xtrtol 3 (392 and 417 s) both run through, with code_loop 81 and 73, f0_cal_mhz 1.0127 and 1.0195 and f3db_ratio 1.449 and 1.408 either way, and crossing_asymmetry_ns -1.69 and -1.19 (trtol 1) against -1.73 and -1.13 (xtrtol 3). xtrtol 7 stays in the deck, because the locked corners run and a CI run at trtol 1 passed the 12-minute time-out; the two crossings stand in signoff/pending |
| xtrtol of 7 with KLU | `signoff sim signoff/lift.toml calibration --corner typ,slow_hot -j 2` | typ ran (figures as above), slow_hot stopped at 24.75 us with 'timestep too small' after singular-matrix warnings; withdrawn |
| clk edges of 0.2 ns in place of 1 ns, with xtrtol of 7 | the 10 us prefix at typ | 15,593 iterations against 18,107 (14 % fewer), but the same CPU time within the machine's spread and about the same number of points at each edge; not taken |
| xtrtol of 7 with clk from a 4 MHz rail-to-rail sine in place of the pulse, so no breakpoint restarts the step at each edge | the 10 us prefix at typ, then `signoff sim signoff/lift.toml calibration` at typ, slow, slow_hot and fast_cold | 4,657 accepted points and 15,326 iterations in the prefix (15 % fewer), 5.4 minutes at typ and 5.3 at fast_cold with every figure within the spread above (power_mw up by 0.002 at typ from the buffer's crossing current), but slow_hot stopped at 20.75 us with 'timestep too small'; withdrawn |
| xtrtol of 7 with a 5 ns maximum step | the deck run alone in ngspice at typ and fast_cold | 4.5 minutes at typ, but code_loop moved from 30 to 31 at typ (f0_cal_mhz 0.99884) and crossing_asymmetry_ns to 6.38 at fast_cold; not taken |
| xtrtol of 3, after lift_output's pairs were degenerated and the DAC's correction became -2 units | `signoff run signoff/lift.toml` of that version, then `signoff sim signoff/lift.toml calibration --corner slow,slow_hot -j 2` | at xtrtol 7 slow and slow_hot stopped with 'timestep too small' at 32.75 us, near the end of the search; at xtrtol 3 both ran through in about 13 minutes of CPU each on a machine where xtrtol 7 took about 12 at typ (code_loop 40 and 87, f0_cal_mhz 0.99844 and 0.99637); taken, then joined by the shunt below |
| xtrtol of 3 alone, on a clean clone and again here | `signoff sim signoff/lift.toml calibration --corner typ,slow,fast,slow_hot,fast_cold -j 5` | slow, fast, slow_hot and fast_cold ran through, typ stopped with 'timestep too small' at 31.7515 us (timestep 3.1e-21 s, cause unrecorded), 1.5 ns after a clk edge in the last bit. The deck run alone again with the comparator's nodes saved stopped at the same instant: the strobe had risen on preamplifier outputs 4 mV apart, the latch was resolving (xp 0.46 V, xm 0.72 V) and the inverter on xp was half-way up (0.56 V), the SR latch about to flip. Nothing in the logic moved there, so the step collapsed in the analog solution of the latch's flip; where that falls on a step depends on the whole trajectory, which is why each tolerance stopped at another corner |
| xtrtol of 1 | the deck run alone in ngspice at typ | ran through (about 19 minutes with two other runs beside it), but d_cosim reported 'XSPICE time is behind vtime' at almost every microsecond, where a rejected step took XSPICE's time back behind the logic's; not taken |
| xtrtol of 3 with a 1 TOhm shunt on every node (.option rshunt=1e12) | the deck run alone in ngspice at typ, then `signoff run signoff/lift.toml` | ran through at typ alone with no message from d_cosim (about 19 minutes beside two other runs), and in the sign-off run at typ, slow, fast and fast_cold, but slow_hot stopped at 26.752 us, 2 ns after a clk edge of the fourth bit, with the same timestep of 3.1e-21 s. vout was 0.3 mV under its mean at the strobe and crossed it 0.6 ns later, while the latch was still resolving; kept with the shunt below |
| the same with 40 iterations a step in place of 10 (itl4), or with d_cosim's input queue at 4,096 events in place of 128 | the slow_hot deck of that run, alone in ngspice to 28 us, beside the unchanged deck, which stopped again at 26.752 us | both stopped at the same instant; not taken |
| the same with a 0.1 fF shunt on every node as well (cshunt=1e-16) | the same, then `signoff sim signoff/lift.toml calibration` at the five corners and `signoff sim signoff/lift.toml calibration_mismatch --corner typ` | ran through at slow_hot, and at the five corners (14 to 16 minutes of one core, 22 to 25 minutes with the machine overloaded); samples 1 to 3 and 5 to 8 ran through, but sample 4 stopped at 27.7514 us, 1.5 ns after a clk edge, with vout 1.4 mV above its mean at the strobe and cmp starting to rise; taken, with the rerun below |
| sample 4's deck to 28.5 us with gmin at 1e-10 S in place of 1e-12 S, with reltol 1e-4, and with the logic's input bridge at 50 ps in place of 10 ps | the deck alone in ngspice, beside the unchanged deck, which stopped again at 27.7514 us | gmin stopped at the same instant; reltol 1e-4 and the 50 ps bridge ran past it. The bench now runs a calibration deck whose step collapses once more with the 50 ps bridge (scripts/bench.py run_calibration), which moves every logic event by 40 ps and changes nothing that the 250 ns clock or the tones see, and prints calibration_rerun = 1 when its figures come from that run. Sample 4's whole deck with the 50 ps bridge (alone in ngspice, post.calibration on its files) ran through, with code_loop 29 and f0_cal_mhz 0.98394, but d_cosim printed 'XSPICE time is behind vtime' 24 times, each 0.78 ns after a clk edge where the logic's outputs change, with the logic 36 ps ahead of the analog solution after a rejected step; no input of the logic changes within those 36 ps (cmp moves 1.5 to 2 ns after the edge), but a rerun is not as clean as a first run, so each one is named |

### Model bench

The model bench stays at 3.3 minutes at typ, above its 3 minutes. Its decks took about 31 s (channel operating points and AC), 38 s (blocks), 44 s (comparator ramp at reltol 1e-4), 63 s (the channel under the tone at three codes), 13 s (mismatch draws) and 6 s (the rest) in `signoff sim signoff/lift.toml model --corner typ`. KLU in the comparator and tone decks gave 207.5 s of CPU against 198.8 s, within the machine's spread, with comparator_offset_mv at -0.012751 against -0.012746 mV and every other figure unchanged, so it was withdrawn.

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
