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
