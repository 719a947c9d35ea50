# lift_control

lift_control runs the calibration. It divides the 4 MHz clk into the 1 MHz tone, strobes the comparator a clk period after each tone edge, and sets the seven DAC bits by successive approximation, four tone periods a bit. It is one synthesisable SystemVerilog module (rtl/lift_control.sv). For ngspice it is wrapped in lift_control_cosim (rtl/lift_control_cosim.sv), which has one input vector and one output vector because vlnggen maps ports by the order of the Verilated header.

## Ports

| Port | Direction | Function |
|---|---|---|
| clk | input | 4 MHz |
| en | input | low resets at once, rising starts a calibration |
| cmp | input | outp of lift_comparator |
| cal | output | high during calibration, powers taps and comparator, switches the mux |
| settle | output | high for the first 7 clk periods of cal |
| tone | output | 1 MHz square wave after settle |
| strobe | output | comparator clock, one clk period high |
| code[6:0] | output | DAC code |
| done | output | high once the code is settled |

In lift_control_cosim, in[2:0] is {cmp, en, clk} and out[11:0] is {cal, settle, tone, strobe, code[6:0], done}.

## Sequence

A count k of clk periods starts at 0 on the first gated clock edge after en is synchronised. Every output is a flip-flop.

| Cycles k | Phase | Outputs |
|---|---|---|
| before 0 | synchroniser, two clk edges, then the clock gate opens | all low |
| 0 to 6 | settle | cal and settle high, tone low |
| 7 | tone start | settle low, tone low for this one period |
| 8 to 15 | warm-up, two tone periods | tone high for k mod 4 = 0, 1, strobes |
| 16 to 127 | bits 6 to 0, 16 cycles each | trial bit set at the start of its 16 cycles |
| 128 | done | done high, cal, tone and strobe low, clock gated |

The tone is high for k mod 4 = 0 and 1 and low for 2 and 3. strobe is high for every odd k from 9 to 127, so it rises one clk period after each tone edge and falls with the next one. cmp is sampled at the clock edge that ends each strobe, when the SR latch in the comparator has held the decision for most of a clk period. Votes come from the strobes at bit cycles 9, 11, 13 and 15 (the last two tone periods). After a rising tone edge a high cmp votes to clear the trial bit, after a falling edge a low cmp does. Three or four clear votes clear the bit, and a 2:2 tie keeps it. Calibration takes 128 clk periods after cal rises, and 130 to 131 after en rises, which is 32.5 to 32.75 us.

When vout crosses its mean later after rising tone edges than after falling ones, there is a band of codes in which the two kinds of vote disagree and every bit ties 2:2. A tie keeps the bit, so the search ends at the upper edge of that band, where the later (rising) crossing reaches the strobe. The band is the skew in time, and 1 ns of it is about 0.32 % of f0. The calibration bench prints the skew over the last bit's four tone periods as crossing_skew_ns (scripts/post.py, crossing_skew): 1.92 ns at typ, 0.98 ns at slow and 16.4 ns at fast (calibration bench at a 2.5 ns step, schematic). The skew at fast follows the tone's trough on v1, where the state device leaves strong inversion, and the vote rule is unchanged. A rule that lands in the middle of the band would need the crossing time itself, which four binary votes at one strobe instant do not carry.

Settle lasts 7 clk periods, not 8, so the tone starts in the middle of a low half period. The running integral of the tone about its mean is then a zero-mean triangle from the first edge on, and the averager sees no net step when settle falls. A start on a full half period left several mV of error on the mean at the MSB votes.

## Reset and clock gating

en clears the two-flop synchroniser asynchronously, and its output is the asynchronous reset of every other flip-flop, so en low returns cal, settle, tone, strobe, code and done to zero at once, and the mux returns to vin. The release is synchronous, two clk edges after en rises. A latch that is transparent while clk is low holds the gate enable (synchroniser output and not done), and gclk is clk ANDed with it, so gclk has no glitch. The gate closes after the edge that sets done, and while en is low, so the counter and the SAR registers draw no clock power outside a calibration. Only the two synchroniser flip-flops stay on clk.

## Verification

The logic bench (scripts/logic_bench.sh, make logic-bench) builds and runs three things:

| Part | Tool | What it checks |
|---|---|---|
| tests/logic/test_measure.cpp | g++ | the bench's own measurements: strobe extraction, timing and vote count against known traces, including a pattern whose count changes from 3 to 1 if the edges are swapped, and refusal of empty or garbled input |
| tests/logic/bench.cpp | Verilator | lift_control around a loop model (f0 from the DAC law, a Q = 1 response at the strobe, an offset option): 27 cases of target code and offset, the tie rule with offsets of +-200 mV, en low in mid-calibration, a 20 ns runt on en, recalibration with f0 moved, strobe delay and width, calibration time, and quiet outputs after done |
| tests/logic/reset_test.sv | Icarus Verilog | en held low with cmp unknown, counts output bits that are X or Z; the same harness on tests/logic/reset_stub.sv must read exactly 2 |

The expected code is found by scanning every code of the model with the vote rule, apart from the RTL's search. The code is also rebuilt from the votes seen on the pins and compared. Results (make logic-bench): failures = 0 in 402 checks, unknown_outputs = 0.

benches/cosim.sp runs the same RTL in ngspice through d_cosim, with clk, en and a cmp pattern entering through sg13g2_buf_2 and adc_bridge, and every output leaving through dac_bridge and sg13g2_buf_2 into a sg13g2_inv_1 load. At the typical corner it gives cal_time_us = 32.5, tone_period_ns = 1000 and a strobe delay of 250 ns after both tone edges (schematic buffers, RTL logic).

## Building the co-simulation model

`make build/cosim/lift_control.so` runs ngspice's vlnggen script in build/cosim. vlnggen names its output after an argument ending in .v, which a .sv file is not, so it writes .so and _obj_dir, and the make rule renames them. The deck loads the library with `simulation="$ROOT/build/cosim/lift_control.so"`.
