# lift_bias

lift_bias sinks the reference current iref (5 uA +-10 %) and hands scaled copies of it to the other blocks: pmos outputs source 2.5 uA into each block's bias input, and an nmos output sinks the reference of lift_dac. Every copy scales with iref, so the whole chip tracks one reference.

## Circuit

iref flows into four stacked nmos units connected as a diode, 1.25 uA a unit. Two more stacked units mirror half of it (2.5 uA) out of a pmos diode of two units, and the pmos outputs are repeated units of that diode. Three stacked units sink 3.75 uA from lift_dac's reference node (ib_dac), which is the pmos diode of the DAC's 60 unit devices, so the DAC's unit current (62.5 nA) comes from iref through one nmos mirror.

A stacked unit is a W=8u L=2u device above a W=1u L=8u device, both gates on the same node. The lower device carries the current and the upper one holds its drain near 0.2 V, so the copy is flat to within 0.5 % from 0.3 V to 1.0 V on the drain. A single W=2u L=4u device gave copies 11 % high at typical (5 % at slow, 16 % at fast) because the diode sits at 0.32 V while the copy's drain sits at 0.7 V, and the kit's lv nmos has a large output conductance at moderate inversion even at L=4u.

The pmos units are W=4u L=4u at 1.25 uA (Vov about 0.17 V).

| Port | Direction | Current at nominal iref | Block |
|---|---|---|---|
| iref | in | 5 uA sunk | the receiver's reference |
| ib_dac | out | 3.75 uA sunk from lift_dac's pref (3 nmos units) | lift_dac |
| ib_q1, ib_q2 | out | 2.5 uA sourced each (2 pmos units) | lift_biquad, cells 1 and 2 |
| ib_out | out | 2.5 uA sourced (2 pmos units) | lift_output |
| ib_in | out | 2.5 uA sourced (2 pmos units) | lift_input |
| ib_cmp | out | 2.5 uA sourced (2 pmos units) | lift_comparator |

Each pmos output expects an nmos diode at 0.3 to 0.8 V. ib_dac sits at pref, 0.50 V at slow to 0.85 V at fast (dac bench), where the stacked sink keeps its upper device well above Vdsat. From vdd the block draws 2.5 uA in the pmos diode and 12.5 uA of pmos outputs, 15.2 uA at typ. iref itself comes from the receiver's supply, and the 3.75 uA of ib_dac flows from the DAC's supply.

## Supply current

The DAC used to take 5 uA from a pmos output of four units into an input stack of five nmos units, and then sink 4 uA from its reference diode with four more. Sinking the DAC's reference straight from the iref mirror removes that branch: lift_bias no longer sources 5 uA for it, and the DAC's unit current no longer passes through a pmos mirror. Every other block keeps its 2.5 uA, and the DAC keeps its unit current, so no block's current changes. The DAC's reference diode went from 64 units at 4 uA to 60 units at 3.75 uA to take a whole number of nmos units.

| Figure (benches/dac.sp) | typ | slow | fast | slow_hot | fast_cold |
|---|---|---|---|---|---|
| bias_supply_ua, ib_dac sunk (this version) | 15.20 | 13.57 | 16.82 | 13.60 | 16.82 |
| bias_supply_ua, ib_dac sourced at 5 uA (before) | 20.26 | 18.09 | 22.43 | 18.12 | 22.43 |

Both rows are from `signoff sim signoff/lift.toml dac --corner ...`, schematic. The pmos diode's 2.5 uA is the one current left above the budget's 12.5 uA of outputs. Halving it to one unit would save 1.25 uA but leave every output a 2:1 copy, and was not done.

## Operating point

Vds against Vdsat (V) with 2.5 uA receivers (W=2u L=2u diodes), from the schematic. typ is tt, 1.2 V, 27 C; slow is ss, 1.08 V, -20 C; fast is ff, 1.32 V, 85 C. The rows were read with the pmos output for the DAC in place and the pmos side is unchanged.

| Device | typ Vds | typ Vdsat | slow Vds | slow Vdsat | fast Vds | fast Vdsat |
|---|---|---|---|---|---|---|
| MN_ref1t (diode, upper) | 0.233 | 0.116 | 0.295 | 0.098 | 0.164 | 0.138 |
| MN_ref1b (diode, lower) | 0.221 | 0.235 | 0.188 | 0.199 | 0.265 | 0.282 |
| MN_mir1t | 0.465 | 0.114 | 0.335 | 0.098 | 0.598 | 0.135 |
| MN_mir1b | 0.228 | 0.235 | 0.189 | 0.199 | 0.278 | 0.282 |
| MP_ref1 (diode) | 0.507 | 0.180 | 0.556 | 0.156 | 0.445 | 0.207 |
| MP_ib_q11 | 0.860 | 0.180 | 0.687 | 0.156 | 1.035 | 0.207 |

The lower device of each stack runs at the edge of saturation by design, and both stacks of a pair see the same Vds, so the pair matches. The pmos outputs keep at least 0.48 V above Vdsat at slow with the receiver at 0.4 V. With a receiver at 0.8 V at slow the margin is 0.12 V, which is above the 50 mV budget. The DAC's sink MN_dac1t works as MN_mir1t does, with its drain at pref (0.50 V at slow, against 0.52 V for MN_mir1t), so its upper device keeps about 0.2 V above Vdsat there (estimate from the rows above).

The output copies come out 1.2 % above 2.5 uA at typical (1.265 uA a unit against 1.25 uA), from the pmos output conductance between the diode at 0.5 V and outputs at 0.8 V.

## Bench figures

lift_bias has no bench of its own. It drives lift_dac in benches/dac.sp, where the bias supply current is read, and feeds lift_input in benches/input.sp. Figures are from the schematic.

The benches that run lift_bias without lift_dac (input, taps, stability_input, model_comparator, model_mismatch_comparator, mismatch_comparator) load ib_dac with 150 kOhm from vdd, which holds the sink near the 0.5 V under vdd where the DAC's reference sits in the channel.

## Design failures met

- Sink with no source. With ib_dac sinking the DAC's reference, the benches that still tied ib_dac to vss through 100 kOhm or an nmos diode held the sink at 0 V in triode, and the mismatch run (`signoff sim signoff/lift.toml mismatch --corner slow --samples 40`) lost samples 6 and 9 in the comparator deck with 'timestep too small' at the second strobe edge. The benches now load ib_dac from vdd. Sample 9 still stopped there at the default reltol, and mismatch_comparator.sp now runs at reltol 1e-4, as the model's comparator deck already did for the same failure.
