Design review of LIFT
=====================

The plan was reviewed before design work by readers who had no part in it. They worked concrete
cases through it by hand and by integrating the ideal state equations; no circuit was simulated in
the review itself. Findings R1 to R10 came from the first review and changed the plan. Findings S1
and S2 came from a second reading of the plan against the built blocks. The last column names the
bench and figure that now covers each finding; the figures themselves stand in the README and in
the block notes, each with the run that made it.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - The StrongARM input pair draws 20 to 30 fC from each input at every strobe. inm is 2 pF
       behind 800 kOhm, so the mean sits 4 to 10 mV off at the strobe, 1.6 to 4 % of f0.
     - A static preamplifier ahead of the latch, powered only while cal is high, so the averager
       sees a constant gate load and no kickback.
     - comparator bench, mean_shift_mv (the real averager as the source of inm); calibration
       bench, f0_cal_mhz
   * - R2
     - high
     - Rising and falling votes do not cancel offset. When the signal at the strobe is smaller
       than the offset the four votes split 2:2, so the code settles at one edge of the dead band.
     - No cancellation is claimed. A tie keeps the bit, which works against the negative harmonic
       error. Systematic offset is budgeted at 1 mV; random offset is left to the model's
       calibration-yield histogram.
     - calibration bench, code_loop, against the thd bench's code_ac (the AC code nearest 1 MHz
       at the same corner); logic bench (tie cases); the model's yield histogram is not built yet
       and stands in signoff/pending
   * - R3
     - high
     - The search truncates, so its error is 0 to -1 LSB with the same sign as the -1.5 %
       harmonic term; worst case about -5.7 % at the fastest crossing.
     - After done the DAC adds half an LSB and a fixed ratio that removes the phase detector's
       systematic part.
     - calibration bench at every corner, f0_cal_mhz and code_loop against the thd bench's
       code_ac; tuning bench (LSB size); dac bench, i0_done_ua
   * - R4
     - high
     - Inside each square-root circuit the averaged signal sees the averager's pole but the
       subtracted Y replica does not, so the pole's lag reaches the integrator multiplied by
       1 + b/a and f3db_ratio leaves 1.21 to 1.33.
     - The Y replica is driven through a copy of the averager with both inputs at VY, loaded like
       the main one, so both paths share the pole.
     - calibration bench, f3db_ratio; biquad bench, f3db_ratio; mismatch bench, dc_error_mv.
       The averager pairs were later given source degeneration, because weak-inversion pairs
       alone steered fully when VX and VY were far apart at high codes
   * - R5
     - high
     - The state gate needs VT + Vov0 = 0.58 to 0.65 V at 1.08 V, slow, -20 C, above vin's
       common mode, and about 0.44 to 0.48 V at 1.32 V, fast, 85 C, below it. The needed shift
       changes sign, so a single FVF level shift cannot serve.
     - A replica of the state device makes vrep = VT + Vov0. lift_input makes
       u = vrep + (vin - vmid) and lift_output makes vout = vmid + (v2 - vrep), each with a
       differential difference amplifier, so vout = vin at DC.
     - mismatch bench, dc_error_mv; operating-point tables in the notes of lift_input and
       lift_output; tuning bench at every corner
   * - R6
     - medium
     - After power-up both averager capacitors start at 0 V and the taps at VDD, so the mean is
       still 170 to 260 mV off at the MSB strobes and every vote ties.
     - A settle phase: the mux selects the centre tap and switches bypass the averager's
       resistors, then the tone starts.
     - calibration bench, run from power-up with the averager at 0 V (cal_time_us, code_loop)
   * - R7
     - medium
     - The 200 mVpp tone drives v1 near moderate inversion at its trough, so the large-signal
       phase differs from the small-signal f0 by +1.5 to +4 %.
     - Vov0 of about 0.30 V; the residue is measured as the loop's code against the AC code and
       goes into the fixed correction of R3.
     - calibration bench, code_loop, against the thd bench's code_ac at the same corner
   * - R8
     - medium
     - beta scales as T^-2.42, so over the crossings f0 at a fixed code spans 0.68 to 1.46 of
       typical and the plan's DAC range missed both tuning rows.
     - I0(0) = 0.40 uA and I0(127) = 8.3 uA at nominal iref.
     - tuning bench at every corner, f0_code0_mhz and f0_code127_mhz
   * - R9
     - medium
     - The output follower drives 1 pF plus the comparator and the averager with about 3 degrees
       of phase margin, so vout rings at every tone edge and strobe.
     - The output stage is compensated with cap_cmim for 60 degrees with its real loads; the
       loop is closed through the vfb pin, so the stability bench can open it.
     - stability bench, phase_margin_deg, at every corner
   * - R10
     - low
     - A stopped clock leaves cal high and vin disconnected, and a runt low on en can reset only
       some flip-flops.
     - en resets asynchronously and is released through a two-flop synchroniser; en low clears
       cal at once, which returns the mux to vin.
     - logic bench (reset, en low during calibration, recalibration); Icarus reset test
   * - S1
     - high
     - The VDD/2 reference of the core's DC level was the switched tone divider. After done the
       divider is off, tap_mid rises to VDD and u falls by 0.6 V, which turns the state devices
       off, and lift_biquad had no port for the reference.
     - vmid is a separate always-on rppd divider in lift_taps, routed to lift_input and to a
       vmid port of lift_biquad (lift_output); its current is in the power budget.
     - the project row vmid_after_done (calibration bench, vmid_error_mv after done); the tones
       after done in the same run (f0_cal_mhz); tuning bench, which runs with the taps off
   * - S2
     - medium
     - A mismatch bench at mid code sees a smaller output offset than the filter has at its
       calibrated code, because the averager offset reaches the output multiplied by a factor
       that grows as I0 falls.
     - Every mismatch sample runs at its own code nearest 1 MHz, found by AC in that sample
       (frequency is trimmed, offsets are not).
     - the project row mismatch_trimmed (mismatch bench, f0_code_mhz of each sample)

Review of the first cut
-----------------------

The landed first cut was read as a design review, with short simulations of one block or the whole
channel at one corner and runs at crossings of the box that CI does not run (F1 to F12). The revised
plan was then read by hand against the specification (P1 to P5). The figures in the last column come
from the runs named in the README and the block notes.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - F1
     - high
     - The calibration bench read f0 1.1 to 1.4 % low (25 ns maximum step, 6 mV tones, a tone
       window that opened while the DAC still recovered from done), so f0_cal passed at slow and
       fast while AC at the loop's code did not.
     - A 2.5 ns maximum step, seven 2 mV tones, and a tone window that must open after I0 has
       settled, or no f0 is printed. AC at the loop's own code with done high runs in the same
       bench.
     - calibration bench: f0_cal_mhz, the project rows f0_cal_by_ac (f0_ac_mhz) and tone_reading
       (tone_error_pct, within 0.2 %); tests of the tone window in tests/test_measure.py
   * - F2
     - high
     - The loop's code moved by about 1 LSB with the simulator step, and the correction after done
       raised f0 by 1.2 %, the wrong sign.
     - The correction is a cell of N units per output that feeds the output during the search and
       leaves it at done, so it lowers I0 by N/2 LSB, with the half-LSB rounding kept. N = 2 was
       sized from calibration runs at 2.5 ns (lift_dac note).
     - calibration bench at every corner, code_loop, f0_cal_mhz and f0_ac_mhz
   * - F3
     - high
     - The mismatch bench read comparator offset at the latch's first flip, where a 1 ns glitch
       or the kick of a 10 kOhm source moved the reading; three samples failed on it.
     - The offset is the midpoint of inp - inm at the last low and the first high strobe of a
       rising ramp, read just before each strobe, where a decision counts only when it holds for
       100 ns and every later decision stays high. inp comes through 1 kOhm and 1 pF.
     - mismatch bench, offset_mv and pass; tests with a kick, a glitch, an early flip and an
       offset of each sign (tests/test_measure.py); the comparator bench reads its offset the
       same way
   * - F4
     - high
     - f3db_ratio was 1.356 at slow, because the lead resistors (rppd, +170 ppm/K) did not track
       the averagers' degeneration (rhigh, -2300 ppm/K).
     - The lead resistors are rhigh, w = 1 um, l = 5.6 um.
     - calibration bench, f3db_ratio at every corner
   * - F5
     - high
     - At ss, 85 C, 1.08 V with the passives at wcs the X path runs out of headroom and f0 stops
       rising near 1.05 MHz, so f0 at code 127 misses 1.3 MHz there.
     - Not fixed. Vov_x at the 1 MHz code is about 0.77 V there; a larger DAC alone cannot reach
       1.3 MHz. The lever is beta_Y against C (lift_geomean note); it was estimated, not built.
     - make crossings (doc/crossings.md); listed in signoff/pending
   * - F6
     - medium
     - lift_geomean's output mirrors left saturation at DC, and the cascode biases were IR drops on
       rhigh that shrank hot.
     - Cascode biases from wide-swing diodes, resized mirrors, decoupled bias nodes. At rest the
       mirrors are saturated at the slow and fast corners and at ff, -20 C, 1.32 V, with 11 to
       48 mV of margin, but not at ss, 85 C, and not under the tone.
     - headroom bench, the project row core_sat_margin (missed, in signoff/pending); DC tables in
       the notes of lift_geomean, lift_output and lift_biquad
   * - F7
     - medium
     - At slow the tone drove cell 2's replica-averager tails and the cascode out of saturation, and
       vcp swung 113 mVpp.
     - vcp, vcn and the tails' gate are decoupled with cap_cmim, and the tails run at half the
       current density. The tails are still the worst devices at slow.
     - headroom bench, core_sat_margin and core_wi_vds
   * - F8
     - medium
     - Vov0 follows iref, 0.243 / 0.300 / 0.375 V at slow / typ / fast, so the tone's trough reaches
       moderate inversion at slow and the large-signal residue doubles.
     - Not fixed. A Vov0 that tracks beta needs a self-biased reference with start-up and stability
       runs (P5).
     - calibration bench, code_loop against code_ac; listed in signoff/pending
   * - F9
     - medium
     - done kicked the DAC's reference by 30 mV, so I0 was final only 8 us after done, and
       cal_time was a count of clock periods.
     - The dump switches keep their state through done, and the cells that dump are turned off
       through gate lines cut from pref, so pref moves by under 0.33 mV. cal_time runs from en to
       the instant after which I0 (the sum of the DAC's output switch currents) stays within
       0.5 % of its final value.
     - dac bench, the project rows dac_reference_step and dac_final_at_done; calibration bench,
       cal_time_us; the planted fault dac_dump_at_done (caught by dac_final_at_done)
   * - F10
     - medium
     - The preamplifier lagged vout's mean crossing by 3.7 to 4.9 ns, and at fast vout crossed its
       mean 17 to 20 ns earlier after falling tone edges than after rising ones.
     - A faster preamplifier (14 kOhm rhigh loads, 60 uA tail while cal is high). The skew is P3.
     - comparator bench, the project rows preamp_delay and mean_kickback
   * - F11
     - medium (stretch row)
     - Output noise is 1.15 mVrms at typ; the averagers' pmos mirrors and tails give two thirds of
       the noise power.
     - Not addressed. The noise row is a stretch row.
     - noise bench, noise_uvrms
   * - F12
     - low
     - Block benches used stand-in sources and loads and held done low, and the figures that cover
       R1 were not printed in CI.
     - The comparator and averager benches are driven by the real output stage, the channel benches
       hold done high, and the covering figures have project rows. The measures of the comparator,
       DAC, averager and taps benches are computed and tested in scripts/post.py.
     - the project rows above; tests/test_loop_measures.py and tests/test_measure.py
   * - P1
     - high
     - The calibrated code needs I0 = 2 pi f0 C Vov_x, twice the old design point, so the old full
       scale missed code 127 at slow.
     - The DAC keeps its range (I0(127) about 17 uA at 5 uA of iref); the crossings run the tuning
       bench at codes 0 and 127 with iref at the end that hurts each row.
     - make crossings; the miss at ss, 85 C is F5
   * - P2
     - medium
     - The error table summed to its total exactly and left out terms it named.
     - The correction is sized from runs at every corner, and each run prints f0 by AC at the
       loop's code beside f0_cal.
     - calibration bench, f0_cal_mhz and f0_ac_mhz at every corner
   * - P3
     - medium
     - The tie rule works against the rising/falling asymmetry of vout's mean crossing, which is
       worst at fast.
     - Measured in the calibration run. No vote rule was changed, because four votes at one strobe
       instant say nothing about where the code sits in the band of tied votes. Holding the trough
       in strong inversion (F8) is the remaining fix.
     - calibration bench, the project row crossing_asymmetry (missed, in signoff/pending)
   * - P4
     - medium
     - Under the tie rule random offset is one-sided.
     - Left to the model's calibration-yield histogram.
     - not built yet; the model stands in signoff/pending
   * - P5
     - medium
     - R7's trough and crest limits leave Vov0 a window of +-3 mV at 1.32 V, and a beta-tracking
       current needs a named reference.
     - Not fixed, with F8.
     - listed in signoff/pending

Review of the model, the control logic's flow and the records
-------------------------------------------------------------

The model, its block runs, the control logic's place and route and the long records were read as a
design review against the transistors, with the runs named in the last column (M1 to M8). Figures
stand in the README, the datasheet and the notes of lift_model, lift_control and lift_input.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - M1
     - high
     - vin's DC reaches the state devices one for one, so the channel holds its rows only close to
       VDD/2. Moving vin's DC by 40 mV lowers f0 by 2 to 7 % and raises THD to 1.1 to 2.5 % at
       100 mVpp. At slow every row holds only from -20 to +20 mV about VDD/2.
     - Not changed in this version. The datasheet gives the measured range as an operating
       condition, so the receiver must hold vin's common mode to the channel's VDD/2. An input stage
       that takes vin against its own mean (a common-mode servo ahead of lift_input) is the lever,
       at the cost of the DC path.
     - make common-mode (doc/records/common_mode.md, drawn core extracted)
   * - M2
     - high
     - The model fitted to the cells' schematics alone put its calibrated f0 2.5 to 4 % under the
       transistors', so its first yield histogram was centred 3 to 4 % low. The extraction moves f0
       by up to 6 % at code 0 and about 3 % near the calibrated codes, and the tone's large-signal
       residue at the strobe (5.8 mV at code 32, typ) is not in the state equations.
     - The model bench also runs the extracted channel by AC at codes 0, 32 and 127 (a scale on the
       cells' gm) and under the tone at codes 24, 32 and 40 (the residue at the strobe), as block
       runs at the same corner. The model's search then lands on the loop's own code at every corner.
       Code 64, where the row model_f0 compares, is not a fitted code. The residue is read rather
       than derived, so the model predicts calibration only where the bench has run.
     - row model_f0 (model bench); the comparison with the calibration bench and the tuning curves in
       doc/notes/lift_model.md
   * - M3
     - medium
     - The first model's THD was 0.03 to 0.19 times the extracted core's, because the state equations
       held only the cells' square-law gm.
     - The cell's output current with its inputs and output at one level bends by about 1 uA/V^2, and
       the input and output stages have curved DC transfers. All three are read from block runs and
       carried in the transient. The model's THD is now within a factor of 2 of the transistors', and
       still under them.
     - make thd-records (doc/records/thd.md, the thd bench's extracted figure beside each corner)
   * - M4
     - medium
     - The comparator's systematic offset had no row. A slip in its input pair moves calibrated f0 by
       about 0.4 % per mV and was seen only in the mismatch run, at one corner.
     - The model bench prints the comparator's offset at every corner, with a project row of
       +-0.78 mV (0.3 % of f0 at 2.6 mV per %). The planted fault comparator_pair_width draws one
       input device at 22 um instead of 24 um and fails the row at every corner.
     - row comparator_offset; fault comparator_pair_width
   * - M5
     - medium
     - Five block benches computed their figures inside ngspice with no tests, and could not be run
       from the configuration. The stability bench formed its loop gains in ngspice, and the biquad
       bench made the state level with a controlled source.
     - The decks write their vectors, and scripts/post.py computes every figure, with tests. Each
       bench has a [[bench]] entry. The biquad bench drives u from eight unit replicas through rppd.
       The stability bench's figures are unchanged to the printed digits at typ, slow and fast.
     - tests/test_block_measures.py; `signoff sim signoff/lift.toml BENCH`
   * - M6
     - medium
     - A generated clock on the output of the clock gate's AND cell stops OpenSTA from timing the
       latch-to-gate check, while the gated flops' latency stays the same.
     - The SDC puts no generated clock there, so the gate is timed as a clock-gating check. It is the
       worst hold path (0.133 ns at the fast Liberty corner with 5 % derate).
     - flow bench (rows flow_violations, setup_slack, hold_slack)
   * - M7
     - low
     - In Icarus, en taking its low value in its declaration is no edge, so the asynchronous reset
       never ran and every output was unknown until the first clk edge.
     - The reset test drives en low with an edge at time zero, as a driver out of power-up does, and
       samples every output at every clk edge and every 10 ns between while en is low. The RTL is
       unchanged.
     - row logic_reset
   * - M8
     - medium
     - Over 10,000 mismatch draws of the model every corner calibrates within 5 %, but at fast only
       3 % of the draws land within 2 %. The fast corner's calibrated f0 sits 3 % low (0.970 MHz in
       the model, 0.973 MHz on the transistors), because the tone's large-signal residue, which offsets
       the -2.4 % of the square wave's harmonics at typ and slow (+2.9 and +4.1 %), is only +0.7 % at
       fast, while the correction at done is one fixed ratio.
     - Not changed. The specification's 5 % holds with 0.6 % to spare at fast (99.7th percentile of the
       error 4.4 %). A correction that follows the residue needs the trough held in strong inversion
       (F8 and P5), which would also shrink the residue itself.
     - make yield (doc/records/yield.md); make model-crossings (doc/records/model_crossings.md)

Review of the first version and of the second version's plan
------------------------------------------------------------

The first version (the drawn core, the model, the logic through OpenROAD, the datasheet) was read as
a design review by three readers, each on one part, with single runs of their own and runs against
cases outside its benches (K1 to K5). The plan of the second version was then read by hand against
the specification and the first version's measurements (V1 to V5), and the whole channel was
calibrated with the kit's mismatch on (V6). Two corners were added to the
locked limits, slow_hot (ss, 1.08 V, 85 C, wcs, iref 4.5 uA) and fast_cold (ff, 1.32 V, -20 C, bcs,
iref 5.5 uA), and the first version was measured there before any change. The last column names the
run; each trial that is not in the product is described, with its figures, in the block's note.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - K1
     - high
     - core_sat_margin is missed at every corner (-35 to -108 mV): the cascoded nmos output mirror
       needs 0.47 to 0.58 V under the state node, and the tone's trough puts v1 near 0.33 V at
       fast.
     - Not fixed in the product. A folded output with one long sink under the state node was
       built and run (attempts 4 to 13 in lift_geomean's note): the sink is no longer the limit and
       the worst margin rose to -44 mV, but the channel's mean crossings then split by 22 to 32 ns
       and f3db over f0 left its window at typ and fast, so the cell was not taken. A second fold
       with matched, cascoded sinks held every row that the first version meets, but its worst
       margin fell to -110 mV at slow_hot and the core grew to 276,060 um2, so it was not taken
       either.
     - headroom bench at the five corners (row core_sat_margin, pending); calibration bench
       (crossing_asymmetry, f3db_ratio) on the trial
   * - K2
     - high
     - At slow_hot code 127 reaches 1.056 MHz and f3db over f0 is 1.56 after calibration; at
       fast_cold f3db over f0 is 1.10. The averager's X device falls into triode hot at 1.08 V.
     - Not fixed. The corners are locked and measured; the range switch of V5 is not built.
     - tuning and calibration benches at slow_hot and fast_cold (rows f0_highest_code,
       f3db_ratio, tone_reading, crossing_asymmetry, core_wi_vds, pending)
   * - K3
     - medium
     - Output noise is 1.12 to 1.37 mVrms, about 80 % of its power from the main averagers.
     - Not fixed. The averagers are not resized against noise.
     - noise bench at the five corners (stretch row noise, pending)
   * - K4
     - high
     - The layout's wiring procedure is a channel router, and the core is 195,180 um2.
     - Not fixed. The core is still drawn by the table-driven scripts.
     - signoff/lift_core.toml (area); listed in signoff/pending
   * - K5
     - low
     - Notes contradict the netlist in places (tail sizes, Mndb's headroom at ss, 85 C).
     - Not fixed. The note of the netlist in the product is unchanged, and the folded trial is
       described in a section of its own.
     - reading
   * - V1
     - high
     - The power table left out the DAC's full scale kept in the dump after done (38.4 uA) and
       lift_bias's 20.3 uA, so a fold and more averager current pass 0.3 mW.
     - Fixed. After done, lift_dac cuts the gate lines of the cells that dump from pref and pulls
       them to vdd, so those cells stop (13.6 uA after done at typ, 37.7 uA during the search).
       lift_bias sinks the DAC's reference directly and draws 15.2 uA. The cut lines rejoin pref
       when done falls and kick it, so en must stay low for 20 us before a recalibration.
     - dac bench at the five corners (rows dac_supply_after_done, dac_reference_step,
       dac_final_at_done, dac_recovery); calibration bench at typ (row power)
   * - V2
     - high
     - With vin's DC at VDD/2 - 50 mV the core runs away from its calibrated level: f0 -8 % and THD
       2.2 % at typ.
     - Fixed. lift_input low-passes vin (10 MOhm rhigh on 5 pF, a corner of 1.8 to 4.5 kHz, with a
       faster path while cal is high) and uses that level in place of vmid after calibration, and
       lift_output adds it back through the same node, so the core runs at its calibrated level
       with vin's DC anywhere in VDD/2 +- 50 mV.
     - make common-mode at the five corners (doc/records/common_mode.md); input bench (rows
       input_core_drift, input_dc_corner, input_dc_settle) with the planted fault
       input_reference_at_vmid
   * - V3
     - high
     - A folded output with a small bias slews on falling tone edges, so the rising and falling
       votes split.
     - The trial fold carries 10.6 uA at typ, above 1.3 times the peak sink current at code 64
       at fast_cold, and still split the crossings by 22 to 32 ns. The cause is a 1.2 % current
       error between the fold's two sinks, whose drains sit 0.15 V apart, not slewing
       (lift_geomean's note).
     - calibration bench (row crossing_asymmetry) on the trial
   * - V4
     - medium
     - A tone that scales with VDD leaves no square-law trough at 1.32 V.
     - Not fixed in the product. Current-fed taps at vmid +- 100 mV (tone 190 to 206 mV over the
       corners) and a beta-tracking Vov0 (0.277 to 0.334 V) were built; the channel then missed
       crossing_asymmetry at slow and fast and f0_cal_by_ac at fast_cold, so they were not taken.
     - taps and input benches at the five corners, calibration bench, on the trial (lift_input's
       note); row crossing_asymmetry at fast_cold (pending)
   * - V5
     - high
     - No beta_Y against C fits the Vov_x window over the box in one range (5.2 to 1 needed, 3.3 to
       1 available).
     - Not built. The code searches of the thd, noise, headroom and mismatch benches already decide
       code[6] first, as the loop does, so they serve a range switch unchanged.
     - listed in signoff/pending (range_switch)
   * - V6
     - high
     - Mismatch samples calibrate above 1.05 MHz: lift_output's pairs steer fully under the tone,
       one-sided with offset.
     - Pairs degenerated by 70 kOhm, correction -2 units; crossing_asymmetry then missed at every
       corner.
     - calibration_mismatch bench (row f0_cal_mismatch)
