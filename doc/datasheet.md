# LIFT: self-tuning 1 MHz square-root-domain low-pass filter channel

LIFT is one channel of a second-order (Q = 1) low-pass filter for the baseband of a 2.4 GHz receiver on IHP SG13G2. It runs from one 1.2 V rail. The filter is synthesised in the state space on the MOSFET square law, after "1V Square-Root Domain Low-Pass Filter using Translinear Loop Technology in Biomedical Engineering" (Sections 2 and 3): each state is the gate voltage of a square-law transistor on a 2 pF cap_cmim capacitor, charged by geometric-mean cells. Its natural frequency f0 = sqrt(beta I0) / (2 pi C) is set by a 7-bit current DAC, and a successive-approximation loop trims it to 1.0 MHz at enable against a 1 MHz square wave made from the 4 MHz clock. Only frequency is trimmed. Offsets are not.

## Features

- Q = 1 biquad, f0 calibrated to 1.0 MHz within 5 % at every corner, -3 dB point at 1.27 f0
- one 1.2 V rail (1.08 to 1.32 V), -20 to 85 C
- 0.24 mW after calibration at typ, with the calibration circuits off
- calibration against the 4 MHz clock alone, complete within 33.5 us of enable
- f0 tunable from below 0.5 MHz to above 1.5 MHz by code
- THD 0.23 % at 100 mVpp and 100 kHz (typ, drawn core extracted)
- no op-amps and no trimmed capacitor banks, one 0.195 mm2 core

## Block diagram

```
          cal, settle, tone                    code[6:0], done
   +----------------------- lift_control (SystemVerilog) <------------------+
   |                            | strobe                                     | cmp
   v                            v                                            |
 lift_taps --tap_hi/mid/lo--> lift_input --u--> lift_biquad --vout--+--> lift_comparator
 (rppd,  --vmid------------->  (mux, V-to-I,   (2 lift_geomean,    |     (preamp, StrongARM)
  vmid)                   dc low-pass) --vcm--> C1, C2, lift_output)|         ^ inm
 iref --> lift_bias --> lift_dac --i0a, i0b--> lift_biquad          +--> lift_averager
                   \--> ibias of each block                              (rhigh, cmim)
```

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | one rail for analog and logic |
| vin | input | VDD/2 common mode | signal input, DC gain 1 to vout |
| vout | output | VDD/2 | filtered output, drives 1 pF |
| iref | input | 5 uA +-10 % into the pin | reference current from the receiver's bias block |
| clk | input | 4 MHz CMOS | calibration clock |
| en | input | CMOS, asynchronous | rising edge starts calibration, low holds the logic in reset; low for at least 20 us before a new calibration |
| done | output | CMOS | high once the code is settled |
| code[6:0] | output | CMOS | settled code, for test |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| supply vdd | 1.08 | 1.2 | 1.32 | V |
| temperature | -20 | 27 | 85 | C |
| iref | 4.5 | 5.0 | 5.5 | uA |
| clk frequency | | 4.0 | | MHz |
| input common mode, vin's DC against VDD/2 | -50 | 0 | +50 | mV |
| input amplitude for THD at most 2 % (max from the model) | | 100 | 300 | mVpp |
| load on vout | | | 1 | pF |

The input common-mode range is measured (`make common-mode`, doc/records/common_mode.md, drawn core extracted, run before lift_output's pairs were degenerated and not run again): at the code nearest 1 MHz found at VDD/2, f0 by AC stays within 0.95 to 1.05 MHz, THD of 100 mVpp at 100 kHz stays at most 2 % and vout follows vin's DC within 60 mV over the whole range at the five corners. lift_input takes vin's own DC through a low-pass (1.8 to 4.5 kHz) as the core's reference after calibration, and lift_output adds it back, so the core runs at its calibrated level. A new calibration needs en low for at least 20 us, because the DAC's cut gate lines rejoin its reference when done falls (dac bench, i0_recover_us).

## Electrical characteristics

The corners are those of the sign-off: typ is tt, 1.2 V, 27 C; slow is ss, 1.08 V, -20 C with resistors and capacitors at wcs and iref 4.5 uA; fast is ff, 1.32 V, 85 C at bcs with iref 5.5 uA; slow_hot is ss, 1.08 V, 85 C at wcs with iref 4.5 uA; fast_cold is ff, 1.32 V, -20 C at bcs with iref 5.5 uA. Min and max are over those five corners, and a parameter that misses its row at a corner says so in its conditions. "Extracted" is the channel with lift_biquad on its extracted layout (capacitance only) and the other blocks on their schematics with junction areas and estimated wire loads. "CI" is the `signoff run signoff/lift.toml` that .ci/run makes of this version.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Calibrated f0, read from tones after calibration | whole channel with the logic, from power-up | 0.991 | 0.991 | 1.007 | MHz | CI calibration, extracted |
| f0 by AC at the loop's code | done high | 0.991 | 0.991 | 1.005 | MHz | CI calibration, extracted |
| -3 dB frequency over f0, after calibration | outside 1.21 to 1.33 at slow_hot and fast_cold | 1.137 | 1.271 | 1.491 |  | CI calibration, extracted |
| Enable to I0 within 0.5 % of final |  | 32.50 | 32.50 | 32.51 | us | CI calibration, extracted |
| Settled code |  | 10 | 31 | 87 |  | CI calibration, extracted |
| Supply power after calibration | typ | | 0.241 | | mW | CI calibration, extracted |
| f0 at code 0 | done high | 0.313 | 0.455 | 0.665 | MHz | CI tuning, extracted |
| f0 at code 127 | done high, below 1.3 MHz at slow_hot | 1.056 | 1.586 | 2.256 | MHz | CI tuning, extracted |
| Pass-band gain, vin to vout | 10 kHz, code 32, first version's input stage, three corners | -0.146 | -0.118 | -0.083 | dB | `make curves`, extracted |
| Peaking | code 32, first version's input stage, three corners | 0.82 | 0.85 | 0.90 | dB | `make curves`, extracted |
| THD | 100 mVpp, 100 kHz, code nearest 1 MHz | 0.21 | 0.23 | 0.32 | % | CI thd, extracted |
| THD | 400 mVpp, 100 kHz | 1.53 | 3.60 | 3.60 | % | `make thd-records`, model, before lift_output's pairs were degenerated |
| Output noise, 1 kHz to 1 MHz | estimate from .noise | 1144 | 1253 | 1342 | uVrms | CI noise, extracted |
| Worst loop phase margin | every flipped-voltage-follower loop, cells' schematics; not measured on the extracted core, where the first version's lift_output failed 45 deg at fast_cold | 50.5 | 61.6 | 65.5 | deg | CI stability, cells' schematics |
| Rising less falling delay of vout's mean crossing | last bit of the search, outside 2 ns at every corner | -4.48 | -2.92 | -2.81 | ns | CI calibration, extracted |
| Comparator preamplifier delay |  | 0.30 | 0.38 | 0.48 | ns | CI comparator, schematic |
| Comparator systematic offset |  | -0.103 | -0.014 | 0.004 | mV | CI model bench, schematic |
| DAC reference step at done, I0 final after done |  | 0.25, 1.9 | 0.26, 2.2 | 0.29, 2.7 | mV, ns | CI dac, schematic |
| I0 back within 0.5 % after done falls (shortest en low before a recalibration) | code 32 | 6.2 | 7.5 | 15.4 | us | CI dac, schematic |
| DAC supply during the search, after done | code 32 | 33.7, 12.4 | 37.7, 13.8 | 41.7, 15.4 | uA | CI dac, schematic |
| vmid against VDD/2 after done |  | -0.001 | -0.001 | 0.002 | mV | CI calibration, extracted |
| Move of the core's input level with vin's DC | VDD/2 - 50 to + 50 mV | 0.12 | 0.12 | 1.33 | mV | CI input, schematic |
| Corner of the low-pass that takes vin's DC |  | 1.76 | 2.67 | 4.50 | kHz | CI input, schematic |
| That DC within 1 mV of vin from power-up |  | 8.9 | 13.2 | 20.3 | us | CI input, schematic |
| Mismatch: samples meeting peaking 0 to 3 dB, DC within 60 mV, offset within 6 mV | slow, 40 samples, untrimmed | | 38 of 40 | | | CI mismatch, schematic |
| Mismatch: output DC error | slow, 40 samples | -66.2 | sigma 30.2 | 55.7 | mV | CI mismatch, schematic |
| Mismatch: comparator offset | slow, 40 samples | -2.45 | sigma 1.39 | 3.49 | mV | CI mismatch, schematic |
| Mismatch: peaking | slow, 40 samples | 0.17 | 0.80 (mean) | 1.41 | dB | CI mismatch, schematic |
| Mismatch: f0 of each sample at its own code | slow, 40 samples | 0.995 | | 1.005 | MHz | CI mismatch, schematic |
| Mismatch: calibrated f0 of each sample | typ, 8 samples, whole channel with the logic, untrimmed offsets | 0.991 | 1.002 (mean) | 1.016 | MHz | CI calibration_mismatch, extracted |
| Calibrated f0 within 5 % of 1 MHz | 10,000 mismatch draws a corner | 100.00 | 100.00 | 100.00 | % of draws | `make yield`, model |
| Calibrated f0, 99.7th percentile of the error | 10,000 mismatch draws a corner | 2.50 | 2.50 | 2.73 | % | `make yield`, model |
| Model f0 at code 64 against the transistors | | -0.74 | -0.62 | -0.48 | % | CI model bench, extracted channel |
| Model's calibrated f0 against f0 by AC at the loop's code | at its own code: the loop's at fast, slow_hot and fast_cold, one above at typ and slow | -1.17 | +1.08 | +1.08 | % | CI model bench against the calibration bench, extracted |
| Control logic: routing and antenna violations | OpenROAD, sg13g2_stdcell | | 0 | | | CI flow |
| Control logic: setup slack | slow Liberty, 1.08 V, 125 C, 5 % derate | | 1.293 | | ns | CI flow |
| Control logic: hold slack | fast Liberty, 1.32 V, -40 C, 5 % derate | | 0.133 | | ns | CI flow |
| Control logic: cells, area | without fillers | | 190, 2787 | | um2 | CI flow |

## Calibration sequence

The calibration starts when en rises and is synchronised to clk. All outputs are registered, and the clock of the counter and the search registers is gated off after done.

| clk periods after the synchroniser | Phase | What happens |
|---|---|---|
| 0 to 6 | settle | cal and settle high, taps on, the mux feeds the centre tap, the averager's resistors are bypassed and the states are preset to u |
| 7 | tone start | settle falls, the tone starts in the middle of a low half period |
| 8 to 15 | warm-up | two tone periods, strobes without votes |
| 16 to 127 | search | bits 6 to 0, 16 clk periods (four tone periods) each; the trial bit is set at the start, and the strobes of the last two tone periods vote |
| 128 | done | done high, cal, tone and strobe low, the correction and the half-LSB rounding applied |

The comparator is strobed one clk period (250 ns, a quarter tone period) after each tone edge. After a rising edge, vout above its mean means the lag is less than 90 degrees, so f0 is too high and the trial bit is cleared; after a falling edge the sense is inverted. Three or four clear votes clear the bit and a 2:2 tie keeps it. Calibration takes 130 to 131 clk periods from en (32.5 to 32.75 us); I0 is final within 0.5 % of its settled value by 33.5 us after en at every corner (CI). en low returns every output to zero at once and the mux to vin.

The code is held from done until en falls, so f0 then moves with temperature and supply as at a fixed code. It is within 5 % of 1.0 MHz at the temperature and supply of the calibration, and a change of either needs a new calibration (en low for at least 20 us, then high). A channel calibrated at typ and held leaves the 5 % window when the temperature moves to either end of -20 to 85 C, a calibration at one end of the range held at the other lands far outside it, and a change of supply alone moves f0 too, so a channel whose en stays high while the chip warms up leaves its band.

![calibration at typical](calibration_typ.png)

The calibration waveform is from the calibration bench at typ (`make calibrate`, extracted): vout and the averager's mean, the comparator's decision at each strobe, and the code.

## Typical performance curves

![frequency response at several codes, typ](response_typ.png)

Frequency response from vin to vout at codes 0, 32, 64, 96 and 127 at typ, done high (`make curves`, tuning bench, extracted).

![f0 against code](f0_code.png)

f0 against code at typ, slow and fast (`make curves`, tuning bench, extracted; table in doc/records/f0_code.md). The dashed lines are the limits at codes 0 and 127.

![THD against amplitude and frequency, model](thd_records.png)

THD against amplitude (10 to 400 mVpp at 100 kHz) and against frequency (10 to 300 kHz at 100 mVpp) at the code nearest 1 MHz, from the model's large-signal state equations with 32-period coherent records (`make thd-records`, doc/records/thd.md, run before lift_output's pairs were degenerated and not run again). At 100 mVpp and 100 kHz the model then gave 0.261, 0.271 and 0.214 % at typ, slow and fast, against 0.346, 0.473 and 0.284 % from the thd bench on the extracted core of that version, so the model read 0.57 to 0.76 times the transistors there. THD passes 2 % between 300 and 400 mVpp at typ and fast (model).

![calibrated f0 over 10,000 mismatch draws at each corner, model](yield.png)

Calibrated f0 over 10,000 mismatch draws of the model at each corner, with the search and vote rule of lift_control and the output noise of the .noise estimate at each strobe (`make yield`, doc/records/yield.md).

| Corner | Within 5 % | Within 2 % | 99.7th percentile of the error | Mean error |
|---|---|---|---|---|
| typ | 100.00 % | 98.49 % | 2.50 % | -0.03 % |
| slow | 100.00 % | 98.35 % | 2.73 % | +0.08 % |
| fast | 100.00 % | 91.49 % | 2.68 % | -0.93 % |

Against the eight mismatch samples of the transistors at typ (calibration_mismatch bench, drawn core extracted, the logic in the loop), which calibrate to 0.991 to 1.016 MHz with a mean error of +0.21 % and a sigma of 0.98 %, the model's noiseless draws at typ give 0.982 to 1.036 MHz with a mean error of +0.18 % and a sigma of 0.77 % (doc/records/yield.md, from the model bench and calibration_mismatch runs of CI for this version).

The model has run at all 32 crossings of the box (`make model-crossings MODEL_CROSSINGS=model`, doc/records/model_crossings.md, run before lift_output's pairs were degenerated and the DAC's correction became two units added at done, and not run again). Its f0 at codes 0 and 127 lies within 0.08 % of the transistors' AC at the 32 crossings where the transistors give one of them, and its calibrated f0 within 1.91 % of the transistors' calibration at the four crossings where the calibration bench runs (drawn core extracted, other blocks on their schematics). Every comparison is within the 3 % bound.

![the model against the transistors at the crossings of the box](model_crossings.png)

## Layout

![lift_biquad layout](lift_biquad_layout.png)

The core, lift_biquad, is 579.6 x 336.8 um (195,180 um2), drawn by the Magic Tcl scripts in layout/ (doc/notes/lift_biquad_layout.md). It is clean in the kit's DRC deck and matches its schematic in LVS (260 devices), and `signoff run signoff/lift_core.toml` ends in SIGNOFF PASS. The other blocks are not drawn yet. lift_control is placed and routed by OpenROAD on sg13g2_stdcell (doc/notes/lift_control.md).

## Limitations

Every item below stands in signoff/pending or in the design review (doc/design_review.rst) with the runs behind it.

- **Calibration with mismatch.** With the kit's mismatch on, the whole channel calibrates to 0.991 to 1.016 MHz at typ in the eight samples of the calibration_mismatch bench (CI, drawn core extracted). Eight samples are few for a yield; the model's 10,000 draws above agree with them in mean and spread. Before lift_output's pairs were degenerated, samples calibrated as high as 1.107 MHz (review finding V6, doc/notes/lift_output.md).
- **Held code.** The code is held from done until en falls, so f0 then moves with temperature and supply as at a fixed code; after a change of either, the channel needs a new calibration.
- **Recalibration.** When done falls, the DAC's gate lines that were cut after the last calibration rejoin its reference and kick it by 0.2 to 0.3 V. I0 is back within 0.5 % 6.3 to 15.4 us later (dac bench), so en must stay low for at least 20 us before it rises again.
- **Input common mode.** Beyond VDD/2 +- 50 mV the range is not measured. A step of vin's DC reaches the core's reference through the low-pass (time constant 35 to 90 us after calibration), so the core runs off its level for a few time constants after the step (lift_input's note gives the budget of the residual error).
- **Saturation margin under the calibration tone.** The design rule of 50 mV of Vds - Vdsat for every saturated device of the core under the tone is missed at every corner (-36, -35, -108, -75 and -58 mV at typ, slow, fast, slow_hot and fast_cold, schematic core). At fast the nmos output cascode leaves saturation at the tone's trough on v1. The attempts, two folded output stages among them, are recorded in doc/notes/lift_geomean.md, and the row stays open. The channel still calibrates and meets its rows at typ, slow and fast.
- **The two added corners.** The sign-off runs five corners. At slow_hot (ss, 1.08 V, 85 C, wcs, iref 4.5 uA) f0 at code 127 reaches only 1.056 MHz against 1.3 MHz, f3db over f0 is 1.491 after calibration, the tone reading is -0.39 % off AC and the weak-inversion averager devices keep 23 mV of Vds. At fast_cold (ff, 1.32 V, -20 C, bcs, iref 5.5 uA) f3db over f0 is 1.137 and the tone reading is 0.25 % off AC. Calibrated f0 stays within 5 % at both (0.996 and 1.007 MHz). These are `signoff sim signoff/lift.toml calibration`, `tuning` and `headroom` runs at those corners, drawn core extracted (headroom on the schematic core), and the rows stand in signoff/pending. The range switch on code[6] that the second version plans for them is not built.
- **Bias of the state level.** Vov0 follows iref, not beta, so the tone's trough reaches moderate inversion at slow and its crest passes 0.50 V at fast. A beta-tracking reference is not built.
- **Calibrated f0 over the corners.** With the DAC's correction of two units added at done, the calibration lands at 0.991 to 1.007 MHz over the five corners. The crossings of the box (doc/crossings.md) were run before lift_output's degenerated pairs and this correction, when the calibration landed at 0.944 MHz at ff, -20 C, 1.08 V, bcs with iref 5.5 uA, and they have not been run again.
- **Crossing asymmetry.** vout carries the core's own second harmonic under the calibration tone, which puts vout off its mean in the same direction at both strobes, so its mean crossings after rising and falling tone edges differ by -4.48 to -2.81 ns over the corners against the 2 ns of the project's row. The loop's code carries that shift, and the DAC's correction of two units added at done takes out its fixed part. The first version's output stage compressed the tone, which hid this harmonic but made the shift follow each chip's offsets (doc/notes/lift_output.md).
- **Noise.** Output noise to 1 MHz is 1.1 to 1.3 mVrms, an estimate from .noise because ngspice has no periodic noise analysis, against the 300 uVrms aimed for. The averagers' mirror loads and tails set it.
- **Figures judged on the core's schematic.** The headroom rows and the loop phase margins are taken on the cells' schematics, because their probes need the schematic's instance names or open a loop inside the drawn core. On the extracted core, with 1 pF on vout and the averager and comparator that it drives, the first version's lift_output loop, opened at the gate of its vfb input device, failed 45 deg at fast_cold. This version's degenerated stage has not been measured on the extraction, so the loop-margin row is not met there.
- **The model.** The model takes the extraction's shift of f0 and the tone's large-signal residue at the strobe from runs of the extracted channel at the same corner, so it predicts calibration only where those runs exist. Its THD read 0.57 to 0.76 times the transistors' before lift_output's pairs were degenerated, and has not been compared since. It has been run at all 32 crossings of the box, but compared with a transistor calibration at only four of them.
- **Layout.** Only lift_biquad is drawn, still by table-driven scripts with a wiring procedure, at 195,180 um2 against the 80,000 um2 of the plan. The other blocks are simulated on their schematics with estimated wire loads, and lift_control is placed and routed on its own by OpenROAD. The kit's KLayout deck flags 15 density and fill rules on the logic's block-level layout, which apply after chip fill.
- **Scope.** This is the I channel alone, with one range. The Q channel and a second range for a wider channel mode are not built.
