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
| tests/logic/bench.cpp | Verilator | lift_control around the loop model below: the fitted channel against the Python model's own code, 27 cases of target code and offset, the tie rule with offsets of +-200 mV, en low in mid-calibration, a 20 ns runt on en, recalibration with f0 moved, strobe delay and width, calibration time, and quiet outputs after done |
| tests/logic/reset_test.sv | Icarus Verilog | every output bit while en is low and cmp unknown, from time zero, and again after en falls in the middle of a calibration: at each clk edge (1 ps after it) and every 10 ns in between; unknown_outputs counts the samples of bits that are X or Z. The same harness on tests/logic/reset_stub.sv, which has two bad outputs throughout and a third at time zero, must read exactly twice its samples plus one |

The expected code is found by scanning every code of the model with the vote rule, apart from the RTL's search. The code is also rebuilt from the votes seen on the pins and compared. Results (make logic-bench): failures = 0 in 409 checks, unknown_outputs = 0 in 425 samples. With tests/faults/vote_edge.patch applied the bench counts 65 failures.

### Loop model

tests/logic/loop_model.h is the loop of the Python model (model/channel.py and model/loop.py) written again in C++. vout is the steady-state response to the tone's square wave, summed over its first 64 odd harmonics through the channel's transfer function at the code, with I0 taken with done low. The transfer function is that of the model's state equations: the fitted input and output stages, both geomean cells with their transconductance from the P input interpolated between the I0 points of the fit (scaled to the extracted core) and that from the N input as a fitted ratio to it, and each state node's capacitor behind its lead resistor with the node's own capacitance, conductance and wiring. The transistors' residue at the strobes under the tone, read by the model bench at a few codes and interpolated in the code, is added to vout. The comparator sees vout its own delay before the strobe, a quarter tone period after each edge, against the mean, which carries the averager's ripple (vout through the averager's fitted response) and offset. cmp is high when that difference plus the comparator's offset is positive, and the tie rule is that of the RTL. The target codes of the bench are reached by scaling every frequency of the filter, as a process spread would, and each case adds its own offset to the comparator's.

The fitted values are in tests/logic/loop_params.h, written by scripts/loop_header.py (`make loop-params`) from a params.json, whose name is on the header's first line. The header also carries the Python model's own answers for the nominal channel (its search's code and the strobe levels at eight codes around it and across the range), and test_measure.cpp holds the C++ model to them within 1 uV. tests/cases/logic/params_typ.json is the params.json of `signoff sim signoff/lift.toml model --corner typ` after branch model's commit d973288 was merged, kept so that the header can be checked against its source (tests/test_loop_header.py). In that run the fitted channel calibrates to code 30, 0.986 MHz with done high in the Python model, and the RTL in the bench finds the same code.

benches/cosim.sp runs the same RTL in ngspice through d_cosim, with clk, en and a cmp pattern entering through sg13g2_buf_2 and adc_bridge, and every output leaving through dac_bridge and sg13g2_buf_2 into a sg13g2_inv_1 load. At the typical corner it gives cal_time_us = 32.5, tone_period_ns = 1000 and a strobe delay of 250 ns after both tone edges (schematic buffers, RTL logic).

## Physical design

rtl/lift_control.sv goes through the stock OpenROAD-flow-scripts flow in $FLOW_HOME on the platform ihp-sg13g2 (sg13g2_stdcell), with Yosys reading the SystemVerilog through read_slang. flow/config.mk, flow/lift_control.sdc and two small Tcl hooks are the design's own files, and scripts/flow.py runs the flow's Makefile with WORK_HOME set to build/flow, on two cores, so nothing is written under $FLOW_HOME. `make flow` and `signoff sim signoff/lift.toml flow` both run it, in about 1.5 minutes.

| Item | Setting |
|---|---|
| die, core | 140 x 140 um, core from (20.16, 22.68) to (120.0, 117.18) um, 25 rows of 208 sites, room for the platform's power ring |
| placement density | 0.60 |
| repair corners | slow and fast Liberty (CORNERS), hold margin 0.1 ns |
| clock tree | CTS_CLUSTER_SIZE 8 and CTS_BUF_DISTANCE 100 um, because Liberty's fanout limit of 8 binds the tree too |
| tracks | 0.48 um in x and 0.42 um in y on Metal1 to Metal5, global routing layer adjustment 0.3 |
| fillers | sg13g2_fill_1 to fill_8 without decaps, placed ahead of detailed routing so that its violation count covers them |

### Constraints

| Port | Constraint |
|---|---|
| clk | 250 ns (4 MHz), uncertainty 0.25 ns setup and 0.05 ns hold, driven by sg13g2_buf_2 |
| cmp | input delay 1 to 10 ns after clk: strobe's flop and buffer, the comparator's decision (1.5 ns at slow) and SR latch, the input buffer |
| en | asynchronous, on the reset pins of the synchroniser only: bounded to 10 ns, removal not checked |
| outputs | within 3 ns of clk, into 12.6 fF (a sg13g2_buf_2 input and 10 fF of wire) |

Every cell and net is derated by 5 % (early 0.95, late 1.05). The gated clock gclk has no generated clock of its own. Its enable comes from a latch, so OpenSTA traces the latency through the and gate's clock pin and times the latch's output at the gate as a clock gating check, which a generated clock on the gate's output would cut.

### Results

scripts/flow.py times the routed netlist with the flow's own final SPEF (OpenRCX with the platform's rules) in OpenSTA, one run for each corner with only that corner's Liberty loaded. check_setup and the slew, capacitance and fanout checks must come out clean, or the bench fails. Violations are the detailed router's count (its DRC report and its log must agree) plus the nets that its last antenna check flags.

| Figure | Value |
|---|---|
| cells (without fillers) | 190, of which 25 sequential (24 flip-flops and the gate's latch), 13 clock buffers and 27 timing repair buffers |
| cell area | 2787 um2, 30 % of the core |
| routing and antenna violations | 0 |
| setup slack, slow Liberty (1.08 V, 125 C) | 1.293 ns, at the done output |
| hold slack, fast Liberty (1.32 V, -40 C) | 0.133 ns, the clock gating hold check at the and gate |
| setup slack at fast, hold slack at slow | 2.139 ns, 0.386 ns |

The figures are from `signoff sim signoff/lift.toml flow` of this version (reports in build/flow/sta).

The kit's minimal KLayout deck, run on the final GDS by the flow's own `make drc` outside the bench, flags 15 items, all of them density and fill rules (M1.j/k to M5.j/k, M1Fil.h/k to M5Fil.h/k, AFil.g, GFil.g, TM1.c/d and TM2.c/d). These rules apply to the chip after its fill, not to a block of this size.

## Design failures met

- The first constraints put a combinational generated clock on the and gate's output. OpenSTA then found no path from the latch to the gate, so the clock gating check went untimed, while the latency to the gclk flip-flops was the same as without it (0.718 ns late at count[4], slow). The generated clock was removed.
- In the first reset test en took its low value in its declaration, which Icarus does not treat as an edge, so the edge-triggered asynchronous reset never ran and every output was unknown until the first clk edge (14 samples). en now falls at time zero after every process waits on it, as a driver coming out of power-up does.

## Building the co-simulation model

`make build/cosim/lift_control.so` runs ngspice's vlnggen script in build/cosim. vlnggen names its output after an argument ending in .v, which a .sv file is not, so it writes .so and _obj_dir, and the make rule renames them. The deck loads the library with `simulation="$ROOT/build/cosim/lift_control.so"`.
