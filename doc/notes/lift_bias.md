# lift_bias

lift_bias sinks the reference current iref (5 uA +-10 %) and sources scaled copies of it from vdd into the bias inputs of the other blocks. Every copy scales with iref, so the whole chip tracks one reference.

## Circuit

iref flows into four stacked nmos units connected as a diode. One more stacked unit mirrors a quarter of it (1.25 uA) out of a pmos diode of one unit, and the pmos outputs are repeated units of that diode.

A stacked unit is a W=8u L=2u device above a W=1u L=8u device, both gates on the same node. The lower device carries the current and the upper one holds its drain near 0.2 V, so the copy is flat to within 0.5 % from 0.3 V to 1.0 V on the drain. A single W=2u L=4u device gave copies 11 % high at typical (5 % at slow, 16 % at fast) because the diode sits at 0.32 V while the copy's drain sits at 0.7 V, and the kit's lv nmos has a large output conductance at moderate inversion even at L=4u.

The pmos units are W=4u L=4u at 1.25 uA (Vov about 0.17 V).

| Port | Direction | Units | Current at nominal iref |
|---|---|---|---|
| iref | in | | 5 uA sunk |
| ib_dac | out | 4 | 5 uA |
| ib_q1, ib_q2 | out | 2 each | 2.5 uA each |
| ib_cmp, ib_out | out | 2 each | 2.5 uA each |
| ib_in | out | 1 | 1.25 uA |

Each output expects an nmos diode at 0.3 to 0.8 V. iref itself comes from the receiver's supply.

## Supply current

The block draws 1.25 uA in its pmos diode and 16.25 uA of outputs, 17.5 uA at nominal iref. The first version drew 20.3 uA: its pmos diode took 2.5 uA, and lift_input took 2.5 uA into two diode units. lift_input now takes one unit (1.25 uA) into a single diode, and every device it mirrors from it keeps its unit current, so its operating point is unchanged.

| Block | ibias, first version | ibias, this version |
|---|---|---|
| lift_bias (own pmos diode) | 2.5 uA | 1.25 uA |
| lift_dac | 5 uA | 5 uA |
| lift_geomean, each cell | 2.5 uA | 2.5 uA |
| lift_comparator | 2.5 uA | 2.5 uA |
| lift_output | 2.5 uA | 2.5 uA |
| lift_input | 2.5 uA | 1.25 uA |
| Total from vdd | 20.0 uA (20.3 measured) | 17.5 uA (17.7 measured) |

The budget of 15 uA is missed by 2.7 uA. lift_output could take 1.25 uA into one diode in the same way, which was built and then taken back: benches/averager.sp, biquad.sp, comparator.sp, stability.sp and thd_core.sp feed lift_output from a stand-in of 2.5 uA, and with one diode the Vov0 reference's level shift then doubles, vrep rises to 0.77 V and the output loop opens (stability bench at typ, loop gain below unity at every frequency). With those stand-ins at 1.25 uA it saves 1.25 uA more. The last 1.25 uA needs lift_dac or lift_comparator to take one unit less.

## Operating point

Vds against Vdsat (V) with 2.5 uA receivers (W=2u L=2u diodes), from the schematic of the first version. typ is tt, 1.2 V, 27 C; slow is ss, 1.08 V, -20 C; fast is ff, 1.32 V, 85 C. The devices and their currents are unchanged in this version, so the table was not rerun.

| Device | typ Vds | typ Vdsat | slow Vds | slow Vdsat | fast Vds | fast Vdsat |
|---|---|---|---|---|---|---|
| MN_ref1t (diode, upper) | 0.233 | 0.116 | 0.295 | 0.098 | 0.164 | 0.138 |
| MN_ref1b (diode, lower) | 0.221 | 0.235 | 0.188 | 0.199 | 0.265 | 0.282 |
| MN_mir1t | 0.465 | 0.114 | 0.335 | 0.098 | 0.598 | 0.135 |
| MN_mir1b | 0.228 | 0.235 | 0.189 | 0.199 | 0.278 | 0.282 |
| MP_ref1 (diode) | 0.507 | 0.180 | 0.556 | 0.156 | 0.445 | 0.207 |
| MP_ib_dac1 | 0.802 | 0.180 | 0.639 | 0.156 | 0.966 | 0.207 |
| MP_ib_q11 | 0.860 | 0.180 | 0.687 | 0.156 | 1.035 | 0.207 |

The lower device of each stack runs at the edge of saturation by design, and both stacks of a pair see the same Vds, so the pair matches. The pmos outputs keep at least 0.48 V above Vdsat at slow with the receiver at 0.4 V. With a receiver at 0.8 V at slow the margin is 0.12 V, which is above the 50 mV budget.

## Bench figures

lift_bias has no bench of its own. It drives lift_dac in benches/dac.sp, where the bias supply current is read, and feeds lift_input in benches/input.sp. The figures are schematic, from `signoff sim signoff/lift.toml dac --corner typ,slow,fast,slow_hot,fast_cold -j 1`. The first version read 20.26 uA at typ in the same bench.

| Figure (benches/dac.sp) | typ | slow | fast | slow_hot | fast_cold |
|---|---|---|---|---|---|
| bias_supply_ua | 17.74 | 15.83 | 19.64 | 15.86 | 19.64 |

The current follows iref (4.5 uA at slow and slow_hot, 5.5 uA at fast and fast_cold). It is 17.74 uA at typ, 1.4 % above the sum of the units, from the pmos output conductance between the diode and the receivers.
