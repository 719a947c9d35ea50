# LIFT

LIFT is one channel of a self-tuning, second-order, square-root-domain low-pass filter for the baseband of a 2.4 GHz receiver on IHP SG13G2, running from one 1.2 V rail (1.08 to 1.32 V, -20 to 85 C). The filter is a Q = 1 biquad synthesised in the state space on the MOSFET square law: each state variable is the gate voltage of a square-law transistor on a 2 pF cap_cmim capacitor, and each capacitor is charged by a geometric-mean cell whose output is sqrt(I0 IP) - sqrt(I0 IN) = sqrt(beta I0) (vp - vn). Each cell averages gate voltages with matched weak-inversion transistors and takes its X input through a flipped voltage follower, after the reference paper "1V Square-Root Domain Low-Pass Filter using Translinear Loop Technology in Biomedical Engineering" (Sections 2 and 3). The natural frequency f0 = sqrt(beta I0) / (2 pi C) is set by a 7-bit current DAC. At enable, a successive-approximation loop in SystemVerilog, run inside ngspice through d_cosim with Verilator, sets the code so that the filter lags a 1 MHz square wave by 90 degrees at the comparator's strobe.

## Block diagram

```
          cal, settle, tone                    code[6:0], done
   +----------------------- lift_control (SV, d_cosim) <--------------------+
   |                            | strobe                                     | cmp
   v                            v                                            |
 lift_taps --tap_hi/mid/lo--> lift_input --u--> lift_biquad --vout--+--> lift_comparator
 (rppd,  --vmid------------->  (mux, DDA, dc   (2 lift_geomean,    |     (preamp, StrongARM)
  vmid)               low-pass) --vcm-->       C1, C2, lift_output)|         ^ inm
 iref --> lift_bias --> lift_dac --i0a, i0b--> lift_biquad          +--> lift_averager
                   \--> ibias of each block                              (rhigh, cmim)
```

Leaf cells are xschem schematics in cells/. lift_biquad (spice/lift_biquad.spice) and lift_channel and lift_top (spice/lift_top.spice) are hand-written SPICE above them, and lift_biquad is drawn in Magic by the scripts in layout/. Every crossing between the logic and the analog blocks passes through a kit cell (sg13g2_buf_2) at transistor level. The design notes are in doc/notes/, one for each block, and doc/design_review.rst keeps the review's findings with the bench that covers each.

## Results

The channel is judged with the drawn core (lift_biquad, both geomean cells, lift_output, the state capacitors and lead resistors) on its extracted layout, capacitance only, and every other block on its schematic with junction areas and estimated wire loads. Every figure below is from the `signoff run signoff/lift.toml` that .ci/run makes of this version, at the five locked corners: typ is tt, 1.2 V, 27 C; slow is ss, 1.08 V, -20 C with resistors and capacitors at wcs and iref 4.5 uA; fast is ff, 1.32 V, 85 C at bcs with iref 5.5 uA; slow_hot is ss, 1.08 V, 85 C at wcs with iref 4.5 uA; fast_cold is ff, 1.32 V, -20 C at bcs with iref 5.5 uA. The geomean cells are still the first version's, which was designed for the first three corners, and the rows that they miss at slow_hot and fast_cold stand in signoff/pending. lift_output, lift_dac, lift_bias and lift_input are of the second version: lift_output's input pairs are degenerated, so the output stage stays linear under the calibration tone whatever a chip's offsets, the DAC adds two correction units at done and turns off the cells that it does not use, and the input stage runs the core at its calibrated level whatever vin's DC.

| Row | Limit | typ | slow | fast | slow_hot | fast_cold | Status |
|---|---|---|---|---|---|---|---|
| calibrated f0, from the tones after calibration (whole channel with the logic from power-up) | 0.95 to 1.05 MHz | 0.991 | 0.998 | 0.994 | 0.996 | 1.007 | met |
| f0 by AC at the loop's code, done high (project row f0_cal_by_ac) | 0.95 to 1.05 MHz | 0.991 | 0.999 | 0.993 | 1.000 | 1.005 | met |
| tone reading against AC at the same code (project row tone_reading) | within 0.2 % | 0.01 | -0.13 | 0.10 | -0.39 | 0.25 | missed at slow_hot and fast_cold |
| f3db over f0 after calibration | 1.21 to 1.33 | 1.271 | 1.311 | 1.241 | 1.491 | 1.137 | missed at slow_hot and fast_cold |
| enable to I0 within 0.5 % of final | at most 40 us | 32.50 | 32.50 | 32.51 | 32.50 | 32.50 | met |
| power after calibration | at most 0.3 mW at typ | 0.241 |  |  |  |  | met |
| f0 at code 0 (tuning bench, done high) | at most 0.75 MHz | 0.455 | 0.396 | 0.503 | 0.313 | 0.665 | met |
| f0 at code 127 (tuning bench, done high) | at least 1.3 MHz | 1.586 | 1.504 | 1.553 | 1.056 | 2.256 | missed at slow_hot |
| THD, 100 mVpp at 100 kHz, channel at the code nearest 1 MHz | at most 2 % (0.7 % stretch at typ) | 0.23 | 0.21 | 0.21 | 0.21 | 0.32 | met |
| mismatch yield, 40 samples, untrimmed offsets (mismatch bench) | at least 38 of 40 |  | 38 of 40 |  |  |  | met |
| f0 of each mismatch sample at its own code (project row mismatch_trimmed) | 0.95 to 1.05 MHz |  | 0.995 to 1.005 |  |  |  | met |
| calibrated f0 of each mismatch sample, read from the tones after done (calibration_mismatch bench, project row f0_cal_mismatch) | 0.95 to 1.05 MHz | 0.991 to 1.016 (8 of 8) |  |  |  |  | met |
| worst loop phase margin (stability bench, the cells' schematics) | at least 45 deg | 61.6 | 65.5 | 51.6 | 62.9 | 50.5 | met on the cells' schematics; not measured on the extracted core, where the first version's lift_output failed 45 deg at fast_cold with 1 pF on vout |
| rising less falling delay of vout's mean crossing (project row crossing_asymmetry) | within 2 ns | -2.92 | -3.97 | -3.20 | -2.81 | -4.48 | missed at every corner |
| preamplifier delay (comparator bench) | at most 0.6 ns | 0.38 | 0.48 | 0.30 | 0.44 | 0.32 | met |
| the mean's kick at a strobe (comparator bench) | at most 1 mV | 0.48 | 0.23 | 0.70 | 0.27 | 0.74 | met |
| DAC reference step at done, I0 final after done (dac bench) | at most 1 mV, 100 ns | 0.26, 2.2 | 0.29, 2.1 | 0.25, 2.4 | 0.26, 2.7 | 0.27, 1.9 | met |
| I0 back within 0.5 % after done falls, the shortest en low before a recalibration (dac bench, project row dac_recovery) | at most 20 us | 7.5 | 15.4 | 7.2 | 10.2 | 6.2 | met |
| DAC supply after done at code 32 (dac bench, project row dac_supply_after_done) | at most 20 uA at typ | 13.8 |  |  |  |  | met |
| vmid against VDD/2 after done (project row vmid_after_done) | within 10 mV | -0.001 | -0.001 | 0.002 | 0.002 | -0.000 | met |
| move of the core's input level with vin's DC over VDD/2 +- 50 mV (input bench, project row input_core_drift) | at most 5 mV | 0.12 | 0.42 | 0.50 | 1.33 | 0.50 | met |
| corner of the low-pass that takes vin's DC (input bench, project row input_dc_corner) | at most 10 kHz | 2.67 | 1.76 | 4.50 | 2.24 | 3.53 | met |
| that DC within 1 mV of vin from power-up (input bench, project row input_dc_settle) | at most 30 us | 13.2 | 20.3 | 8.9 | 15.4 | 10.6 | met |
| worst saturation margin of the core under the tone (headroom bench, schematic core) | at least 50 mV | -36 | -35 | -108 | -75 | -58 | missed at every corner |
| lowest Vds of the weak-inversion averager devices (headroom bench, schematic core) | at least 100 mV | 211 | 197 | 119 | 23 | 195 | missed at slow_hot |
| output noise to 1 MHz, from .noise (stretch) | at most 300 uVrms | 1253 | 1342 | 1144 | 1226 | 1250 | missed |
| logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 |  |  |  |  | met |
| model f0 at code 64 against the extracted channel's AC (model bench, size of the error) | at most 3 % | 0.62 | 0.55 | 0.74 | 0.48 | 0.56 | met |
| comparator systematic offset (model bench, project row comparator_offset) | within 0.78 mV | -0.014 | -0.103 | 0.004 | -0.025 | -0.041 | met |
| lift_control through OpenROAD on sg13g2_stdcell: violations, setup slack (slow, 5 % derate), hold slack (fast, 5 % derate) | 0, at least 0 ns, at least 0 ns | 0, 1.293, 0.133 |  |  |  |  | met |

Two folded versions of the core's cell (the second with matched, cascoded fold sinks) and a beta-tracking Vov0 with current-fed taps were built and run at the five corners. None is in this version: the first fold and the Vov0 reference made the whole channel miss rows that the first version meets, and the second fold held those rows but left the saturation margin at -110 mV at slow_hot and grew the core to 276,060 um2 (doc/notes/lift_geomean.md and doc/notes/lift_input.md give the figures). The range switch on code[6], the noise sizing and the hand-wired layout of the second version are not built yet, and signoff/pending lists each of them.

lift_output's input pairs are degenerated in this version (review finding V6). Before, they steered fully under the calibration tone, so a chip's offsets turned into a second harmonic at vout that moved vout against its mean at both strobes, and mismatch samples calibrated as high as 1.107 MHz. The eight samples of the calibration_mismatch bench now calibrate to 0.991 to 1.016 MHz. The linear stage passes the core's own second harmonic under the tone at a gain of one, so crossing_asymmetry, which the first version's stage met at four corners, is missed at all five; the DAC's correction, now two units added at done, takes out its fixed part, and calibrated f0 is 0.991 to 1.007 MHz over the corners. The cause and three attempts on the degeneration are in doc/notes/lift_output.md. The calibration deck runs at xtrtol 3 with a 1 TOhm and a 0.1 fF shunt on every node. Where ngspice's step still collapses as the comparator's latch flips, the bench runs the deck once more with the logic's input bridge 40 ps slower and prints calibration_rerun = 1; in the CI run of this version no deck needed it, so the rerun ran only in the bench's own tests (tests/test_bench.py) and in the attempts recorded in doc/notes/lift_top.md.

In the mismatch run the two failing samples fail on output DC error (-66.2 and -65.8 mV against 60 mV), so the yield meets its row with no sample to spare; DC error has a sigma of 30.2 mV and comparator offset a sigma of 1.39 mV over the 40 samples. The model's calibrated f0 lands on the loop's own code at fast, slow_hot and fast_cold and one code above it at typ and slow, and it lies -1.17 to +1.08 % off f0 by AC at the loop's code (doc/notes/lift_model.md). The planted faults vote_edge (logic), dac_dump_at_done (DAC, caught by dac_final_at_done), comparator_pair_width (the comparator's input pair, caught by comparator_offset at every corner) and input_reference_at_vmid (the input stage's reference left at vmid, caught by input_core_drift) are caught, and so is the layout fault preset_lead_end of signoff/lift_core.toml.

The datasheet, [doc/datasheet.md](doc/datasheet.md), gives every parameter with its corner range and the run behind it. signoff/pending lists every row and part that is open, with its reason. The drawn core passes `signoff run signoff/lift_core.toml` (SIGNOFF PASS): zero DRC errors in the kit's KLayout deck, an LVS match of 260 devices and 13 ports, and THD of 0.19, 0.21, 0.19, 0.27 and 0.15 % (typ, slow, fast, slow_hot, fast_cold) on its extraction. Its layout, 195,180 um2, is described in doc/notes/lift_biquad_layout.md.

![lift_biquad layout](doc/lift_biquad_layout.png)

At the crossings of the specification's box (`make crossings`, outside CI, recorded in doc/crossings.md, run before lift_output's pairs were degenerated and the DAC's correction changed, and not run again) the code-0 row, the input stage's rows, the DAC's rows, the comparator's rows and the loop margins hold wherever they run. Calibrated f0 stays within 5 % at three of the four calibration crossings but is 0.944 MHz at ff, -20 C, 1.08 V, bcs, iref 5.5 uA. f3db_ratio leaves 1.21 to 1.33 at every calibration crossing, f0 at code 127 misses 1.3 MHz at the hot crossings at either end of iref (review findings F5 and P1; `make crossings` judges code 127 at 4.5 uA, where six hot crossings miss), crossing_asymmetry reaches -2.47 ns at ss, 85 C, 1.32 V, wcs, and the core's saturation margin under the tone is missed at every crossing. At the two ff, 85 C crossings with the passives at wcs the calibration deck stopped with 'timestep too small'; those two were run again alone in ngspice at the default trtol of XSPICE decks (doc/notes/lift_top.md). signoff/pending lists each of these.

The model carries the records that are too long for CI. They are make targets, recorded in doc/records/ with their failures, and each says that its figures come from the model. Over 10,000 mismatch draws a corner the model calibrates every draw within 5 % of 1 MHz, and 98.49 %, 98.35 % and 91.49 % of them within 2 % at typ, slow and fast (99.7th percentile of the error 2.50, 2.73 and 2.68 %). At typ its noiseless draws have a mean error of +0.18 % and a sigma of 0.77 %, against +0.21 % and 0.98 % for the eight transistor samples of calibration_mismatch (doc/records/yield.md, written by scripts/records.py from the model bench and calibration_mismatch runs of CI for this version, the command that `make yield` gives). Before lift_output's pairs were degenerated, its THD at 100 mVpp and 100 kHz was 0.57 to 0.76 times the extracted core's and passed 2 % only above 300 mVpp (`make thd-records`). On that earlier version, with vin's DC anywhere from VDD/2 - 50 mV to VDD/2 + 50 mV, f0 by AC at the code found at VDD/2 moves by -0.07 to +0.20 %, THD stays at most 0.55 % and vout follows vin's DC within 0.8 mV at the five corners (`make common-mode`, on transistors with the drawn core extracted, doc/records/common_mode.md).

![calibration at typical](doc/calibration_typ.png)

The plot is from the calibration bench at typ (`signoff sim signoff/lift.toml calibration` of this version, drawn core extracted), drawn by scripts/plot_calibration.py as `make calibrate` does: vout and the averager's mean, the comparator's decision at each strobe, and the code.

## Use

The main job runs the whole channel from power-up at the typical corner, prints the code, cal_time_us and f0_cal_mhz, and writes doc/calibration_typ.png with vout, the averager's mean, the comparator's votes and the code:

    make calibrate

The tests (the control logic's bench and reset test, the bench's own measurement tests, and the measurement scripts' tests) run with:

    make test

The layout of the core is drawn by Magic Tcl scripts in layout/ and written to build/layout/ with a PNG in doc/:

    make layout

The crossings of the box run outside CI (about 140 CPU-minutes, a little over an hour at the default of two jobs) and rewrite doc/crossings.md:

    make crossings

lift_control goes through the kit's stock OpenROAD flow into build/flow/ (about a minute on 2 cores):

    make flow

The records outside CI rewrite their files in doc/records/ and their plots in doc/: the tuning curves on transistors (`make curves`), the input common-mode range on transistors (`make common-mode`, about 4 minutes a corner), and the model's THD records, yield histogram and crossings (`make thd-records`, `make yield`, `make model-crossings`).

Of these, `make curves`, `make common-mode`, `make thd-records`, `make model-crossings` and `make crossings` were last run before lift_output's pairs were degenerated and the DAC's correction became two units added at done, and have not been run again on this version; their figures in this README and the datasheet are of that earlier version. `make yield` takes about 15 core-minutes a mismatch sample, because it runs the calibration_mismatch bench again beside the model's draws.

.ci/run builds every netlist, the Verilator model and the layout from source, runs `make test`, runs `signoff run` on each configuration in signoff/, and prints signoff/pending.

## Sign-off

The project needs the `signoff` command, which judges what the project builds and builds nothing itself. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which names each row, block and planted fault that is not met or not built yet, with its reason. signoff/lift.toml (kind models) judges the channel, with the drawn core extracted, against every row of the specification and the project's own rows, and signoff/lift_core.toml (kind analog) judges the drawn core alone: DRC, LVS and THD on its extraction. Both include unchanged copies of the locked limits files.

## Tools

ngspice 45 with the kit's OSDI models, xschem, Magic, Netgen and KLayout (with its Python module), Verilator and ngspice's vlnggen, Icarus Verilog, Yosys and OpenROAD with OpenROAD-flow-scripts under FLOW_HOME, GNU make, Python 3 with numpy and matplotlib, the IHP SG13G2 kit under PDK_ROOT, and `signoff`. .ci/run installs the Python packages it uses.
