# LIFT

LIFT is one channel of a self-tuning, second-order, square-root-domain low-pass filter for the baseband of a 2.4 GHz receiver on IHP SG13G2, running from one 1.2 V rail (1.08 to 1.32 V, -20 to 85 C). The filter is a Q = 1 biquad synthesised in the state space on the MOSFET square law: each state variable is the gate voltage of a square-law transistor on a 2 pF cap_cmim capacitor, and each capacitor is charged by a geometric-mean cell whose output is sqrt(I0 IP) - sqrt(I0 IN) = sqrt(beta I0) (vp - vn). Each cell averages gate voltages with matched weak-inversion transistors and takes its X input through a flipped voltage follower, after the reference paper "1V Square-Root Domain Low-Pass Filter using Translinear Loop Technology in Biomedical Engineering" (Sections 2 and 3). The natural frequency f0 = sqrt(beta I0) / (2 pi C) is set by a 7-bit current DAC. At enable, a successive-approximation loop in SystemVerilog, run inside ngspice through d_cosim with Verilator, sets the code so that the filter lags a 1 MHz square wave by 90 degrees at the comparator's strobe.

## Block diagram

```
          cal, settle, tone                    code[6:0], done
   +----------------------- lift_control (SV, d_cosim) <--------------------+
   |                            | strobe                                     | cmp
   v                            v                                            |
 lift_taps --tap_hi/mid/lo--> lift_input --u--> lift_biquad --vout--+--> lift_comparator
 (rppd,  --vmid------------->  (mux, DDA       (2 lift_geomean,    |     (preamp, StrongARM)
  vmid)  --vmid---------------------------->   C1, C2, lift_output)|         ^ inm
 iref --> lift_bias --> lift_dac --i0a, i0b--> lift_biquad          +--> lift_averager
                   \--> ibias of each block                              (rhigh, cmim)
```

Leaf cells are xschem schematics in cells/. lift_biquad (spice/lift_biquad.spice) and lift_channel and lift_top (spice/lift_top.spice) are hand-written SPICE above them. Every crossing between the logic and the analog blocks passes through a kit cell (sg13g2_buf_2) at transistor level. The design notes are in doc/notes/, one for each block, and doc/design_review.rst keeps the review's findings with the bench that covers each.

## Results

Every figure below is from the schematic (leaf netlists with junction areas and estimated wire loads, no layout yet), from one `signoff run signoff/lift.toml` of this version; typ is tt, 1.2 V, 27 C, slow is ss, 1.08 V, -20 C with resistors and capacitors at wcs and iref 4.5 uA, fast is ff, 1.32 V, 85 C at bcs with iref 5.5 uA.

| Row | Limit | typ | slow | fast | Status |
|---|---|---|---|---|---|
| calibrated f0 (calibration bench, whole channel with the logic from power-up) | 0.95 to 1.05 MHz | 1.033 | 1.044 | 1.044 | met |
| f3db over f0 after calibration | 1.21 to 1.33 | 1.286 | 1.356 | 1.218 | missed at slow |
| enable to done | at most 40 us | 32.50 | 32.50 | 32.50 | met |
| power after calibration | at most 0.3 mW at typ | 0.240 | 0.194 | 0.291 | met |
| f0 at code 0 (tuning bench) | at most 0.75 MHz | 0.420 | 0.350 | 0.480 | met |
| f0 at code 127 (tuning bench) | at least 1.3 MHz | 1.627 | 1.545 | 1.579 | met |
| THD, 100 mVpp at 100 kHz (thd bench, schematic; the row asks for the extracted core) | at most 2 % (0.7 % stretch at typ) | 0.40 | 0.47 | 0.64 | met on the schematic |
| mismatch yield, 40 samples (mismatch bench) | at least 38 of 40 | | 37 of 40 | | missed |
| worst loop phase margin (stability bench) | at least 45 deg | 52.8 | 57.4 | 49.3 | met |
| output noise to 1 MHz, from .noise (stretch) | at most 300 uVrms | 984 to 1267 over the corners | | | missed |
| logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | met |
| model f0, OpenROAD flow | | | | | not built |

The loop settles on code 34 (typ), 44 (slow) and 28 (fast), 3 to 5 LSB above the AC code nearest 1 MHz found by the thd bench (31, 39 and 25). The three mismatch samples that fail do so on comparator offset (6.1, 7.4 and 8.1 mV, sigma 3.5 mV over the 40 samples); output DC error has a sigma of 23 mV and peaking stays within 0.36 to 1.96 dB. signoff/pending lists every row and part that is open, with its reason.

![calibration at typical](doc/calibration_typ.png)

The plot is from `make calibrate` (calibration bench at typ, schematic): vout and the averager's mean, the comparator's decision at each strobe, and the code.

## Use

The main job runs the whole channel from power-up at the typical corner, prints the code, cal_time_us and f0_cal_mhz, and writes doc/calibration_typ.png with vout, the averager's mean, the comparator's votes and the code:

    make calibrate

The tests (the control logic's bench and reset test, the bench's own measurement tests, and the measurement scripts' tests) run with:

    make test

.ci/run builds every netlist and the Verilator model from source, runs `make test`, runs `signoff run` on each configuration in signoff/, and prints signoff/pending.

## Sign-off

The project needs the `signoff` command, which judges what the project builds and builds nothing itself. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which names each row, block and planted fault that is not met or not built yet, with its reason. signoff/lift.toml (kind models) judges the schematic channel against every row of the specification, and signoff/lift_core.toml (kind analog) will judge the drawn core. Both include unchanged copies of the locked limits files.

## Tools

ngspice 45 with the kit's OSDI models, xschem, Verilator and ngspice's vlnggen, Icarus Verilog, GNU make, Python 3 with numpy (and matplotlib for the plot), the IHP SG13G2 kit under PDK_ROOT, and `signoff`. .ci/run installs the Python packages it uses.
