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

benches/calibration.sp runs the whole channel from power-up: vdd and iref ramp from 0 over 1 us, so every capacitor, the averager's included, starts at 0 V. clk runs from the start through 1 kOhm with 1 ns edges, and en rises at 2 us through 1 kOhm. vin carries ten tones of 6 mV each (50 kHz and 0.75 to 1.55 MHz in 100 kHz steps, all odd multiples of 50 kHz) on VDD/2 from the start. The mux passes them to the filter only after done, so they do not disturb the search. After done, the last 20 us of vin and vout give the gain at each tone, and scripts/post.py takes f0 as the 90 degree point of the phase and f3db as the point 3 dB below the 50 kHz gain, both interpolated in log frequency. The same run gives cal_time_us (en rising to done rising), power_mw (vdd times the supply current over the last 3 us) and code_loop. The AC code nearest 1 MHz, against which the loop's code is compared, comes from the tuning bench at the same corner.

## Design failures met

- An AC analysis after the transient does not keep the logic's state. The operating point that ngspice computes for AC starts the time-dependent sources at their t = 0 values and d_cosim again from reset, so code fell to 0 and cal to 0. f0 after calibration is therefore measured in the same transient, from the tones.
- A second, unpowered copy of lift_channel in the same deck for AC at fixed codes tripled the transient's device-evaluation time. It was removed in favour of the tones.
- `tran 2n 42u` capped the step at 2 ns, because ngspice limits the step to the print step when no maximum is given, so the run took about 14 s of CPU per microsecond. A print step of 10 ns with a 25 ns maximum, and the default reltol of 1e-3 with gear integration, brought the 58 us run to about 6 minutes at typical.
- With the first core, the channel came out of power-up with vout near 0.45 V during the settle phase, and at code 105 the operating point put v1 at 0.17 V with v2 above u. The averager's mean started far from the tone's mean, the votes tied and the search climbed to code 105. The false state of the core at high I0 is the cause; see lift_biquad.
