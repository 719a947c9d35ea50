# lift_geomean

lift_geomean is the geometric-mean cell of the biquad. It contains two current-mode square-root circuits of the reference paper "1V Square-Root Domain Low-Pass Filter using Translinear Loop Technology in Biomedical Engineering" (Section 3.2), one for the P input and one for the N input, which share one X input. The output current is

iout = (IXY_P - IP/2) - (IXY_N - IN/2) = sqrt(I0 IP) - sqrt(I0 IN) = sqrt(beta I0) (vp - vn)

and is sourced into the capacitor node on iout. The square-law unit is sg13_lv_nmos W = 1 um, L = 4 um (beta = 41.1 uA/V^2 at typ, 53.1 at slow, 29.9 at fast, from benches/geomean.sp). At I0 = 3.8 uA the X device sits at VT + 0.30 V, the same overdrive as the state devices. Across the DAC range (I0 = 0.8 to 16.7 uA) VX moves from about 0.15 V below the state level to 0.33 V above it at typ, and the averagers must follow (VX + VY) / 2 over that whole span with the tone on top.

## Ports

| Port | Direction | DC level at I0 = 0.76 iref (typ, slow, fast) | Function |
|---|---|---|---|
| vdd, vss | supply | | |
| ix | input | 0.354, 0.297, 0.424 V | I0 from lift_dac, sourced into the pin |
| vp, vn | input | VT + 0.30 V | state gate voltages |
| ibias | input | | 2.5 uA sunk from lift_bias |
| iout | output | state level | output current into the capacitor node |

## Circuit

### X input

I0 enters the drain of the unit device Mx. Mfx (W = 16 um, L = 0.5 um, weak inversion) is diode connected from vx to ix, so ix sits one weak-inversion VGS below vx. That VGS stays below the VT of Mx at every corner, which keeps Mx saturated over the whole DAC range (ix reaches 0.65 V at I0 = 16.7 uA at typ). Mfx runs at about 0.33 uA from one W = 2 um, L = 4 um pmos copy of pbias (Mfxp0). An identical copy (Mfrp0) feeds a W = 4 um, L = 16 um diode (Mfrd), and Mfxn, of the same size, returns the Mfx current at ix. Because the two pmos copies match and the return runs at low density, Mfxn stays saturated down to the lowest ix, and Mx carries I0 within 13 nA (typ, I0 = 0.76 iref). Cfx (0.5 pF on ix) is the dominant pole of this loop.

### Averagers

Each of the four averagers (P main, P replica, N main, N replica) is two source-coupled pairs of matched devices (W = 4 um, L = 1 um). A pmos mirror (W = 2 um, L = 4 um) copies the current of the VX device into the VXY device of the other pair, which forces VXY = (VX + VY) / 2 (equations 27 to 31 of the paper). The VXY device is diode connected and its drain is the averager output.

Every pair is degenerated. Each device has its own tail (W = 4 um, L = 8 um, 0.625 uA from the ibias gate), and an rhigh resistor of 240 kOhm (W = 0.5 um, L = 88 um) joins the two sources. The averaging stays exact because both pairs have the same characteristic, while the resistor widens the input range of each pair to about +-0.3 V. This covers half of the VX - VY span of the DAC range plus half of the tone, so no pair steers fully at any code. The tails must be the same size as each other. They run at a quarter of the current density of the W = 1 um tails of the first cut, and ibias is taken by four diodes of the same size (Mbias0 to Mbias3). Every device on the ibias gate (the diodes, the sixteen tails, Mpb and Mcpn) is W = 4 um, L = 8 um, so the unit current stays 0.625 uA. A 0.49 pF cap_cmim (Cib) holds the tails' gate against the tone, which reaches it through the tails' drain capacitance.

The degeneration lowers the transconductance of each pair to about a third, so the output node carries no added capacitor. With the W = 4 um devices, which keep the gate load of the output small, f3db_ratio of lift_biquad stays inside its limits with the phase-lead resistors at their present length. Wider devices add lag that raises f3db_ratio (see the failures below).

### Translinear devices and folded output

The XY device is two unit devices (beta_xy = 2 beta) and each Y replica is two unit devices in series (beta / 2), so

IXY - IY/2 = beta (VovX + VovY)^2 / 2 - beta VovY^2 / 2 = I0/2 + sqrt(I0 IY)

and the X terms cancel between the halves. Node na collects IXY_P and the N replica (Ia), node nb collects IXY_N and the P replica (Ib). Each node is a cascoded pmos diode. The N half is folded into na: a pmos copy of nb (Mobb, Mobc) sources Ib into na, and a cascoded nmos sink (Mfold) draws the fold current If from na. The diode of na therefore carries Ia - Ib + If, and its pmos copy (Moab, Moac) sources that into iout, where a matched cascoded sink (Msink) draws If. The net current into iout is Ia - Ib, and the sink's stack is the only thing under the state node.

### Fold sinks

Mfold and Msink are each fifteen units of W = 8 um, L = 8 um on one gate (vfold), which one more unit (Mfd) sets as a diode at 0.625 uA from a pmos copy of pbias (Mfp). The sinks are built from the same unit as their reference because in weak inversion a narrow device carries far less per micron than a wide one at the same gate voltage (a W = 4 um diode against one W = 36 um sink gave a ratio of 26 instead of 9). If is 11.5, 9.3, 13.7, 10.1 and 13.1 uA at typ, slow, fast, slow_hot and fast_cold (operating point of benches/geomean.sp at 0.76 iref), above 1.3 times 4.6 uA (6.0 uA), the peak that the state node must sink on a falling tone edge at code 64 at fast_cold.

If is set a little above Ib at balance for two reasons. The diodes of na (Ia - Ib + If) and nb (Ib) then carry about the same current and sit within 4 to 13 mV of each other, so the XY and Y devices of both halves see nearly the same drain voltage. With eight units (If 6.3 uA at typ) na stood 27 mV above nb, and the output conductance of the translinear devices added 33 nA to the cell's offset. Scaling the na mirror instead does not work in this kit, because the pmos threshold rises with width at L = 1 um (a diode at 6.3 uA sits 65 mV lower at W = 20 um than at W = 32 um). The second reason is the falling tone edge. On it the cell sinks, and the na diode runs at its lowest current, so its pole is most likely at its slowest just then. The crossing after a falling edge comes late by an amount that falls as If rises, and going from thirteen to fifteen units moved crossing_asymmetry_ns by about 1.8 ns at fast (see Crossing asymmetry and the fold offset).

Each sink works under its own nmos cascode (Msinkc, Mfoldc, W = 48 um, L = 2 um) on one gate, vcn, so the drains of the bottom units (nsk, nfl) sit at vcn less the same VGS. The cascode alone is not enough, because na stands up to 0.36 V above iout at 1.32 V and the cascode's gain is only about 40 and hardly grows with its length (L = 1 to 8 um). That left the units' drains 7 to 10 mV apart and the two sinks 0.3 to 0.4 % apart. A second cascode on the fold side (Mfoldt, W = 48 um, L = 2 um, gate vcf) therefore holds the drain of Mfoldc (nfc) at about the state level, close to the drain of Msinkc, whatever na does. vcf is the state level plus one VGS of Mfoldt: a diode at Mfoldt's current density (Mcfd, W = 3 um, L = 2 um) over a state-device replica (Mcfr, W = 1 um, L = 12 um), both at 0.625 uA from a pmos copy of pbias (Mcfp). At 1.08 V na falls to the state level, Mfoldt enters triode and nfc follows na, which is then within a few tens of mV of iout, so the match holds there as well. At 1.2 and 1.32 V Mfoldt is saturated.

vcn comes from a wide-swing nmos diode (Mcnd, W = 0.5 um, L = 6 um) over two units on vfold (Mcns0, Mcns1), which carry 0.625 uA from a pmos copy (Mcnp) between them, half their saturation current, so that their drain (ncn) sits some 30 mV above vss. Mcnd runs at a far higher density than the cascodes, which puts the bottom units 125 to 150 mV above their Vdsat at rest. That is more than the units need at rest, and it is deliberate. The stack of Msinkc and the units needs about 0.39 V at fast with 50 mV for each device, and v1's trough there is 0.33 V. When Msinkc runs out of room at the trough it only loses output resistance, while a unit that leaves saturation drops the sink's current just as the falling edge needs it. With the units at 56 to 63 mV (F6) the falling crossings came later by 1.4 ns more at fast than with F8 (runs C2 and C3). A 0.49 pF cap_cmim (Ccn) holds vcn against the tone, which reaches it through the gate-drain capacitance of Msinkc.

The cascoded sinks add almost no conductance on the state nodes, so the integrators are lossless again (DC gain of v2 over u 0.00 to +0.12 dB in benches/biquad.sp) and the lead resistors of lift_biquad are back at L = 5.6 um.

### Output mirrors

The cascode biases come from one wide-swing pmos diode (Mcpb, W = 0.5 um, L = 4.5 um at 0.625 uA), a device replica of the cascodes at a higher current density, so that VDD - vcp is the cascode's VSG plus about the mirror's Vdsat. A 0.49 pF cap_cmim (Ccp) holds vcp against the tone. The mirror devices (Mab, Mbb, Moab, Mobb) are W = 32 um, L = 1 um and the cascodes (Mac, Mbc, Moac, Mobc) W = 16 um, L = 0.5 um. The short cascodes lower their Vdsat to the weak-inversion floor (about 0.15 V at 85 C), which the 1.08 V corners need above iout. The pmos stacks of na and iout carry If plus the signal current, not the full Ia of the first version, so their Vdsat does not grow with the code. What is left of the copy's error is the pmos cascodes' own gain, with Mac at na and Moac at iout: Moab carries 4 nA more than Mab at typ and 9 to 11 nA more at 1.32 V.

### Schematic

cells/lift_geomean.sch is drawn in signal-flow order. The X input is on the left, the four averagers are stacked in the middle (P main, N replica, N main, P replica, so that each sits beside the translinear devices that it drives), the XY and Y devices are to their right, and the output mirrors are at the top right with iout at the right edge. The fold sinks are a block of their own to the right: Msinkc over the fifteen Msink units, Mfoldt and Mfoldc over the fifteen Mfold units below them, and a bias column with Mfp and Mfd, the vcn stack with Ccn, and the vcf stack. The bias generator is at the top left. Labels are used for the ports, the supplies, the bias lines (ibias, pbias, vcp, vfold, vcn, vcf) and every terminal of the fold block.

## Operating point

Vds against Vdsat (V) of cell 1 at rest, with vin selected at VDD/2, from the operating point of benches/headroom.sp (lift_bias, lift_dac at the code nearest 1 MHz with done high, lift_input, lift_biquad with its real loads). The code is 43, 99, 30 and 11 at the four corners. Mfold0 and Msink0 stand for the fifteen units of each sink. Weak-inversion averager devices (Ma1 to Ma4 of each averager) are given as Vds alone, and Vdsat is the model's value for every other device. Schematic runs of `signoff sim signoff/lift.toml headroom --corner CORNER --schematic` at slow (ss, 1.08 V, -20 C), slow_hot (ss, 1.08 V, 85 C), fast (ff, 1.32 V, 85 C) and fast_cold (ff, 1.32 V, -20 C), each with its passives and iref. Cell 2 differs by a few mV.

| Device | slow | slow_hot | fast | fast_cold |
|---|---|---|---|---|
| Mbias0 | 0.308 / 0.114 | 0.252 / 0.157 | 0.202 / 0.162 | 0.255 / 0.117 |
| Mpb | 0.568 / 0.114 | 0.611 / 0.157 | 0.928 / 0.162 | 0.885 / 0.117 |
| Mpbd | 0.512 / 0.131 | 0.469 / 0.171 | 0.392 / 0.180 | 0.435 / 0.140 |
| Mcpb | 0.712 / 0.255 | 0.722 / 0.319 | 0.665 / 0.352 | 0.654 / 0.289 |
| Mcpn | 0.368 / 0.114 | 0.358 / 0.157 | 0.655 / 0.162 | 0.666 / 0.117 |
| Mx | 0.357 / 0.277 | 0.672 / 0.513 | 0.458 / 0.353 | 0.254 / 0.202 |
| Mfx | 0.262 / 0.093 | 0.186 / 0.128 | 0.088 / 0.131 | 0.170 / 0.096 |
| Mfxp0 | 0.462 / 0.132 | 0.222 / 0.172 | 0.774 / 0.181 | 0.897 / 0.142 |
| Mfrp0 | 0.780 / 0.132 | 0.833 / 0.172 | 1.109 / 0.181 | 1.060 / 0.142 |
| Mfrd | 0.300 / 0.117 | 0.247 / 0.161 | 0.211 / 0.169 | 0.260 / 0.123 |
| Mfxn | 0.357 / 0.117 | 0.672 / 0.161 | 0.458 / 0.169 | 0.254 / 0.123 |
| Mt1_pm | 0.288 / 0.114 | 0.503 / 0.157 | 0.381 / 0.162 | 0.206 / 0.117 |
| Mt2_pm | 0.269 / 0.114 | 0.442 / 0.157 | 0.383 / 0.162 | 0.235 / 0.117 |
| Mt3_pm | 0.252 / 0.114 | 0.401 / 0.157 | 0.359 / 0.162 | 0.226 / 0.117 |
| Mt4_pm | 0.230 / 0.114 | 0.336 / 0.157 | 0.359 / 0.162 | 0.255 / 0.117 |
| Mm1_pm | 0.559 / 0.158 | 0.560 / 0.219 | 0.445 / 0.208 | 0.454 / 0.152 |
| Mm3_pm | 0.505 / 0.158 | 0.408 / 0.219 | 0.783 / 0.208 | 0.861 / 0.152 |
| Mt1_pr | 0.216 / 0.114 | 0.305 / 0.157 | 0.352 / 0.162 | 0.253 / 0.117 |
| Mt2_pr | 0.226 / 0.114 | 0.318 / 0.157 | 0.364 / 0.162 | 0.264 / 0.117 |
| Mt3_pr | 0.216 / 0.114 | 0.305 / 0.157 | 0.345 / 0.162 | 0.249 / 0.117 |
| Mt4_pr | 0.226 / 0.114 | 0.317 / 0.157 | 0.356 / 0.162 | 0.257 / 0.117 |
| Mm1_pr | 0.546 / 0.150 | 0.515 / 0.195 | 0.435 / 0.203 | 0.466 / 0.159 |
| Mm3_pr | 0.550 / 0.150 | 0.532 / 0.195 | 0.802 / 0.203 | 0.831 / 0.159 |
| Mt1_nm | 0.288 / 0.114 | 0.503 / 0.157 | 0.381 / 0.162 | 0.206 / 0.117 |
| Mt2_nm | 0.269 / 0.114 | 0.442 / 0.157 | 0.383 / 0.162 | 0.234 / 0.117 |
| Mt3_nm | 0.252 / 0.114 | 0.402 / 0.157 | 0.359 / 0.162 | 0.225 / 0.117 |
| Mt4_nm | 0.230 / 0.114 | 0.337 / 0.157 | 0.359 / 0.162 | 0.254 / 0.117 |
| Mm1_nm | 0.559 / 0.158 | 0.560 / 0.219 | 0.445 / 0.208 | 0.454 / 0.152 |
| Mm3_nm | 0.505 / 0.158 | 0.407 / 0.219 | 0.783 / 0.208 | 0.861 / 0.152 |
| Mt1_nr | 0.216 / 0.114 | 0.307 / 0.157 | 0.351 / 0.162 | 0.252 / 0.117 |
| Mt2_nr | 0.226 / 0.114 | 0.319 / 0.157 | 0.364 / 0.162 | 0.263 / 0.117 |
| Mt3_nr | 0.216 / 0.114 | 0.306 / 0.157 | 0.345 / 0.162 | 0.248 / 0.117 |
| Mt4_nr | 0.226 / 0.114 | 0.319 / 0.157 | 0.356 / 0.162 | 0.257 / 0.117 |
| Mm1_nr | 0.546 / 0.150 | 0.515 / 0.195 | 0.435 / 0.203 | 0.466 / 0.159 |
| Mm3_nr | 0.550 / 0.150 | 0.530 / 0.195 | 0.803 / 0.203 | 0.832 / 0.159 |
| Mxyp0 | 0.484 / 0.248 | 0.530 / 0.383 | 0.850 / 0.346 | 0.804 / 0.225 |
| Mxyn0 | 0.479 / 0.248 | 0.507 / 0.384 | 0.857 / 0.346 | 0.821 / 0.225 |
| Myp0 | 0.414 / 0.172 | 0.417 / 0.237 | 0.753 / 0.258 | 0.745 / 0.189 |
| Myn0 | 0.419 / 0.172 | 0.440 / 0.238 | 0.746 / 0.258 | 0.728 / 0.189 |
| Mab | 0.184 / 0.116 | 0.232 / 0.155 | 0.245 / 0.163 | 0.197 / 0.125 |
| Mac | 0.412 / 0.116 | 0.318 / 0.156 | 0.225 / 0.166 | 0.319 / 0.126 |
| Mbb | 0.180 / 0.119 | 0.214 / 0.164 | 0.250 / 0.160 | 0.210 / 0.118 |
| Mbc | 0.421 / 0.118 | 0.359 / 0.165 | 0.213 / 0.163 | 0.288 / 0.119 |
| Moab | 0.183 / 0.116 | 0.231 / 0.155 | 0.249 / 0.163 | 0.200 / 0.125 |
| Moac | 0.367 / 0.117 | 0.301 / 0.156 | 0.563 / 0.164 | 0.639 / 0.125 |
| Mobb | 0.180 / 0.119 | 0.214 / 0.164 | 0.250 / 0.160 | 0.210 / 0.118 |
| Mobc | 0.416 / 0.118 | 0.336 / 0.165 | 0.220 / 0.163 | 0.305 / 0.119 |
| Mfoldt | 0.017 / 0.117 | 0.047 / 0.147 | 0.376 / 0.142 | 0.335 / 0.103 |
| Mfoldc | 0.233 / 0.101 | 0.187 / 0.140 | 0.175 / 0.144 | 0.235 / 0.104 |
| Mfold0 | 0.234 / 0.105 | 0.296 / 0.146 | 0.299 / 0.151 | 0.234 / 0.109 |
| Msinkc | 0.294 / 0.100 | 0.250 / 0.139 | 0.208 / 0.144 | 0.247 / 0.104 |
| Msink0 | 0.236 / 0.105 | 0.298 / 0.146 | 0.300 / 0.151 | 0.234 / 0.109 |
| Mfd | 0.268 / 0.105 | 0.202 / 0.146 | 0.158 / 0.151 | 0.220 / 0.109 |
| Mfp | 0.812 / 0.131 | 0.878 / 0.171 | 1.162 / 0.180 | 1.100 / 0.140 |
| Mcnp | 0.580 / 0.131 | 0.581 / 0.171 | 0.875 / 0.180 | 0.882 / 0.140 |
| Mcnd | 0.474 / 0.185 | 0.466 / 0.251 | 0.411 / 0.273 | 0.412 / 0.203 |
| Mcfp | 0.277 / 0.131 | 0.349 / 0.171 | 0.690 / 0.180 | 0.629 / 0.140 |
| Mcfd | 0.357 / 0.100 | 0.290 / 0.139 | 0.223 / 0.143 | 0.286 / 0.104 |
| Mcfr | 0.446 / 0.182 | 0.440 / 0.250 | 0.407 / 0.271 | 0.405 / 0.200 |
| Ma1_pm | 0.233 | 0.017 | 0.494 | 0.661 |
| Ma2_pm | 0.811 | 0.638 | 0.937 | 1.085 |
| Ma3_pm | 0.323 | 0.271 | 0.178 | 0.233 |
| Ma4_pm | 0.850 | 0.744 | 0.961 | 1.065 |
| Ma1_pr | 0.318 | 0.260 | 0.533 | 0.601 |
| Ma2_pr | 0.854 | 0.762 | 0.956 | 1.056 |
| Ma3_pr | 0.314 | 0.243 | 0.173 | 0.240 |
| Ma4_pr | 0.854 | 0.763 | 0.964 | 1.063 |
| Ma1_nm | 0.233 | 0.017 | 0.494 | 0.661 |
| Ma2_nm | 0.811 | 0.638 | 0.937 | 1.086 |
| Ma3_nm | 0.323 | 0.271 | 0.178 | 0.233 |
| Ma4_nm | 0.850 | 0.743 | 0.961 | 1.066 |
| Ma1_nr | 0.319 | 0.258 | 0.533 | 0.602 |
| Ma2_nr | 0.854 | 0.761 | 0.956 | 1.057 |
| Ma3_nr | 0.314 | 0.243 | 0.173 | 0.240 |
| Ma4_nr | 0.854 | 0.761 | 0.964 | 1.063 |

Mfx is a diode in weak inversion, where the model's Vdsat (0.13 V at 85 C) is above the 87 mV of VGS that it has at fast. Mx and Mfx share one budget: Vds(Mx) = VX - VGS(Mfx), so a wider or weaker-biased Mfx gives Mx what it takes from Mfx, and at fast the two together are 58 mV short of two margins of 50 mV. At slow_hot the VX device of the main averager (Ma1_pm, Ma1_nm) keeps only 17 mV, because the code there puts vx far above the state level (see the Vov_x window in architecture.md).

## Headroom under the calibration tone

benches/headroom.sp runs the core with the calibration tone (the taps' square wave at 1 MHz through lift_input with cal high) at the code nearest 1 MHz, and again at code 127. It is a command bench (scripts/bench.py headroom), which finds that code by AC on the same deck and runs the core as its schematic copy, lift_biquad_schematic, because the device probes need the schematic's instance names. It prints the worst Vds - Vdsat over the tone of every saturated device of lift_geomean, lift_output and the state replica in lift_input (sat_margin_mv), and the lowest Vds of every weak-inversion averager device (wi_vds_mv), over 4 us after 4 us of settling. Rows core_sat_margin (at least 50 mV) and core_wi_vds (at least 100 mV) hold them.

Figures of the cell with cascoded fold sinks (F9), schematic, `signoff sim signoff/lift.toml headroom --corner CORNER --schematic`:

| Corner | code | sat_margin_mv | worst device | next device outside the fold sinks | wi_vds_mv | sat_margin_top_mv (code 127) |
|---|---|---|---|---|---|---|
| typ | 34 | -22.6 | Msinkc of cell 1 at the trough of v1 | Mt3_pr of cell 2 at -2.3 | 213.1 | -29.3 |
| slow | 43 | -105.7 | Mfoldt of cell 1 (triode at 1.08 V) | Mt3_pr of cell 2 at -23.0 | 190.4 | -106.6 |
| fast | 30 | -87.5 | Msinkc of cell 1 at the trough of v1 | Mfx of cell 1 at -43.4 | 123.2 | -99.0 |
| slow_hot | 99 | -109.7 | Mfoldt of cell 1 (triode at 1.08 V) | Moac of cell 1 at -10.2 | 15.6 | -109.8 |
| fast_cold | 11 | -36.3 | Msinkc of cell 1 at the trough of v1 | Mt3_pr of cell 2 at -31.4 | 197.6 | -50.3 |

Both rows are still missed, and the fold sinks now set core_sat_margin at every corner, on purpose. Msinkc and the bottom units need about 0.39 V at fast and v1's trough is 0.33 V there, so vcn gives the room to the bottom units, which keep 114 mV or more under the tone at every corner, and Msinkc runs out at the trough (see Fold sinks). Mfoldt is in triode at 1.08 V by design, because na falls to the state level there. With Msinkc given 50 mV at the trough instead (F6), the first run gave core_sat_margin of -3.9 mV at typ, but crossing_asymmetry_ns was -2.24 at typ and -4.90 at fast (run C2). The replica averagers' tails (Mt3_pr) and Mfx set the rest as before. The first folded cell gave 3.7, -19.0, -44.4, -14.1 and -14.7 mV and the first version -35, -32, -108, -76 and -57 mV.

### Attempts at core_sat_margin

Attempts 1 to 3 belong to the first version, whose nmos output mirror was cascoded under iout. Each figure is sat_margin_mv from `signoff sim signoff/lift.toml headroom --corner CORNER`, schematic, where typ is tt, 1.2 V and 27 C, slow is ss, 1.08 V and -20 C, and fast is ff, 1.32 V and 85 C. Attempt 1 is the first cut and attempt 2 the first version. Attempt 3 was run as four trial changes to the schematic (3a to 3d), none of which is kept in cells/lift_geomean.sch, because the drawn core must match it in LVS.

| Attempt | Change | typ | slow | fast | Worst device |
|---|---|---|---|---|---|
| 1 | first cut: IR-drop cascode biases | -98.9 | -85.9 | -115.6 | Monc of cell 1 (fast) |
| 2 | first version: wide-swing cascode biases, Mndb and Monb W = 2 um, L = 2 um | -34.4 | -32.4 | -108.1 | Monc of cell 1 at the trough of v1 (fast) |
| 3a | Mndb and Monb W = 6 um, Mcnb L = 7 um, and every device on the ibias gate (Mbias0 to Mbias3, the sixteen tails, Mpb, Mcpn) W = 4 um | not run | -26.2 | -126.6 | Mndc (fast), Mab of cell 2 (slow) |
| 3b | Mndb and Monb back at W = 2 um, Mcnb L = 7 um, the W = 4 um ibias devices of 3a | -72.0 | -60.0 | -85.0 | Mndb and Monb of cell 2, then Monc of cell 1 at -80.2 (fast) |
| 3c | the W = 4 um ibias devices of 3a alone, Mcnb L = 10 um | -35.8 | -28.2 | -112.9 | Monc of cell 1 (fast), Mndb of cell 2 (typ, slow) |
| 3d | 3b with Mndc and Monc W = 64 um, L = 1 um | not run | -28.7 | -103.8 | Monc of cell 1 (fast), pmos mirror of cell 2 (slow) |

The first version, rerun on the bench with the code nearest 1 MHz, gives -108.0 mV at fast (code 29) and -32.4 mV at slow (code 39), so the bench's change of code does not move attempt 2. The best figure at the worst corner is -85.0 mV at fast (3b), against -108.1 mV for the first version. 3b costs 38 mV at typ and 28 mV at slow, so no attempt is better at every corner. On 3b the loops hold (`signoff sim signoff/lift.toml stability --corner fast` and `--corner slow`, schematic: 49.3 and 57.4 degrees worst, both the output loop, with the main averager at 56.2 and the replica averager at 62.8 degrees at fast and no peaking at slow). The tuning range holds and stays monotonic (`signoff sim signoff/lift.toml tuning --corner fast --schematic`: 0.456 MHz at code 0 and 1.519 MHz at code 127 on 3b, 0.454 and 1.518 MHz on 3c).

What is left is set by the output stack under v1's trough. At fast, v1 falls to about 0.33 V at the trough (Monb plus Monc Vds of cell 1 in 3b, 0.269 + 0.060 V). A cascoded nmos mirror needs Vdsat(Monb) + Vdsat(Monc) + 100 mV there. The model's Vdsat of Monc is 0.14 V at W = 32 um, L = 1 um, which is the weak-inversion floor at 85 C (Mndc and Mfx read the same), and Monb reads 0.34 V at the crest current at W = 2 um and 0.23 V at W = 6 um. The stack therefore needs 0.58 or 0.47 V under 0.33 V, and vcn only moves the shortfall between Monb and Monc. 3b puts both near -80 mV, which is the balance point at fast. Doubling Monc and Mndc to W = 64 um (3d) moves their Vdsat only to 0.137 V, and the lower VGS of the wider cascode moves about 45 mV of Vds from Monc to Monb at the same vcn (Monb of cell 1 at -26.8 mV, Monc at -103.8 mV).

Monb cannot be widened further. The diode side needs VGS(Mndb) of at least Vdsat(Mndb) + Vdsat(Mndc) + 100 mV, and widening Mndb lowers its VGS faster than its Vdsat. At W = 6 um the VGS was 0.28 V against 0.23 V of Vdsat, and Mndc fell to -127 mV (3a). W = 2 um is close to the widest Mndb that keeps the diode side saturated.

One vcn cannot serve every corner. Lowering it (Mcnb L = 10 to 7 um) takes fast from -112.9 to -85.0 mV but typ from -35.8 to -72.0 mV and slow from -28.2 to -60.0 mV (3c against 3b), where Monb and Mndb are the tighter pair. The wider ibias devices lower the tails' Vdsat at slow only from 0.130 to 0.114 V, which is the floor at -20 C. The replica tails of cell 2 move from -32 to -17 mV (3a, 3b), and slow is then set by Mndb and the pmos mirror of cell 2 (-28.2 and -26.2 mV at the trough, 3c).

The row is out of reach at fast with a cascoded nmos output. Even at the model's floor of about 0.13 V per device, two devices need 0.36 V with their margins, and v1's trough is 0.33 V. A regulated cascode or a level-shifted diode side would cure the diode side but not the output stack. A lower Vov0 lowers the trough and makes Monc worse. Raising the trough by the 140 to 250 mV needed is not possible, because the crest must stay under 0.50 V and the tone is 1.7 VDD/12 on v1. The remaining way is a single wide nmos output device in weak inversion (about 0.18 V with its margin), at the cost of its output conductance on v1 and v2, which turns both cells into lossy integrators, moves Q and DC gain, and needs lift_biquad and the model refitted and the core redrawn. That was not tried in the first version, and the folded output below is that way.

The folded output (attempts 4 to 11) puts one device under iout. Each figure is sat_margin_mv from `signoff sim signoff/lift.toml headroom --corner CORNER --schematic` at the five corners (slow_hot is ss, 1.08 V, 85 C and fast_cold ff, 1.32 V, -20 C, each with its passives and iref). Every attempt keeps the changes of the ones above it unless it says otherwise.

| Attempt | Change | typ | slow | fast | slow_hot | fast_cold | Worst devices |
|---|---|---|---|---|---|---|---|
| 4 | fold at na, Mfold and Msink W = 20 um, L = 8 um on the ibias gate, cascodes W = 16 um, L = 2 um, Mcpb L = 6.5 um | 6.1 | not run | -47.1 | -33.7 | -2.8 | Mab (typ), Mfx (fast), Mbb and Mobb (slow_hot), Mt3_pr (fast_cold) |
| 5 | cascodes L = 0.5 um | not run | not run | -58.7 | -33.6 | not run | Mac (fast), Moac (slow_hot) |
| 6 | Mcpb L = 3 um | not run | not run | -47.6 | -34.7 | not run | Mfx, then Mbb at -17.0 (fast), Mbb (slow_hot) |
| 7 | Mcpb L = 4.5 um, Mbc and Mobc W = 32 um | not run | not run | -47.6 | -63.6 | not run | Mfx, then Mbb at -32.0 (fast), Mbb (slow_hot) |
| 8 | Mbc and Mobc back at W = 16 um | 12.8 | -10.4 | -47.1 | 17.5 | not run | Mt3_pr of cell 2 (typ, slow, slow_hot), Mfx (fast) |
| 9 | every device on the ibias gate W = 4 um, Mfold and Msink W = 40 um | 30.4 | 7.6 | -44.3 | 28.8 | 14.8 | Mab (typ), Moab (slow), Mfx (fast), Mobb (slow_hot), Mt3_pr (fast_cold) |
| 10 | Mfold and Msink W = 10 um, L = 32 um on their own diode | not run | not run | -44.9 | not run | -14.1 | Mfx and Msink at -44.7 (fast), Mt3_pr (fast_cold) |
| 11 | Mfold and Msink W = 20 um, L = 32 um, lead resistors of lift_biquad L = 3.2 um (kept until attempt 14) | 3.7 | -19.0 | -44.4 | -14.1 | -14.7 | see the table above |
| 12 | 11 with the averager devices (Ma1 to Ma4 of all four averagers) W = 8 um, L = 1 um | 33.4 | 6.9 | not run | -30.8 | 10.3 | code 127 needed at slow_hot, averager Vds 3.1 mV there |
| 13 | 12 with the lead resistors at L = 4.0 um | not run | not run | not run | -30.8 | not run | as 12 |
| 14 | 11 with the cascoded fold sinks of F5 (Fold sinks, thirteen units) | -12.8 | not run | not run | not run | not run | Mt3_pr of cell 2, then Msinkc of cell 1 at -7.3 |
| 15 | F7 (Mcnd W = 1 um, L = 4 um, Mcfr L = 8 um) | -3.9 | -87.7 | -43.4 | not run | not run | Mt3_pr (typ), Mfoldt (slow), Mfx and then Msinkc at -14.0 (fast) |
| 16 | F9, committed (vcn for the sink units, fifteen units) | -22.6 | -105.7 | -87.5 | -109.7 | -36.3 | Msinkc (typ, fast, fast_cold), Mfoldt (slow, slow_hot) |

Attempt 9 gives the best margins, but its sinks at L = 8 um made both integrators lossy (benches/biquad.sp, `signoff sim signoff/lift.toml biquad --corner CORNER --schematic`: f3db over f0 1.04 and DC gain -2.6 dB at typ, 1.14 and -2.4 dB at fast), so it is not kept. Attempt 10 brought f3db over f0 to 1.207 at typ (DC gain -0.29 dB) with Msink at -44.7 mV at fast, because its Vdsat reached 0.41 V. Attempt 11 trades 0.1 uS of sink conductance for 0.13 V of Vdsat. Its codes are higher than those of attempt 9 (33 against 26 at typ, 94 against 86 at slow_hot), because the shorter lead moves f0 at a given code down by about 7 %, and the higher I0 takes 25 to 40 mV from the replica averagers' tails. The best figure at the worst corner is -44.3 mV at fast (attempt 9), set by Mfx, which no attempt on the output stage moves.

Wider averager devices (attempt 12) lower the pairs' VGS, which raises the replica tails' Vds by about 30 mV at typ, slow and fast_cold and also lowers the averagers' noise, but their gate load adds lag. f3db over f0 rose to 1.30 at typ (1.28 at fast), and f0 at code 127 at slow_hot fell from 1.045 to 0.993 MHz, so the code nearest 1 MHz there became 127. With the lead at L = 4.0 um (attempt 13) f3db over f0 is 1.27 at typ and at fast, but code 127 gives only 1.008 MHz at slow_hot (`signoff sim signoff/lift.toml tuning --corner slow_hot --schematic`), which leaves the calibration at slow_hot no room. Attempts 12 and 13 are not kept. They become the better choice once the range switch gives slow_hot a second range.

## Bench figures

These are schematic figures from benches/geomean.sp. vp - vn is swept over +-0.2 V around the state level from a unit replica at 0.76 iref. gm_ratio is the slope at vp = vn over sqrt(beta I0), with beta measured on a unit device and I0 measured at ix in the same run. It is given at I0 = 0.16, 0.76 and 3.34 iref (0.80, 3.8 and 16.7 uA at typ). The smallest slope over the sweep shows that the output is monotonic. The linearity error is the largest deviation from the tangent at vp = vn over the sweep, relative to the current at 0.2 V, at 0.76 iref.

| Corner | beta (uA/V^2) | gm_ratio at 0.16, 0.76, 3.34 iref | smallest slope ratio at 0.16, 0.76, 3.34 iref | linearity error | offset | cell current |
|---|---|---|---|---|---|---|
| typ | 41.1 | 0.835, 0.942, 0.900 | 0.769, 0.916, 0.728 | 0.38 % | -10.2 nA | 57.8 uA |
| slow | 53.1 | 0.721, 0.882, 0.897 | 0.534, 0.767, 0.748 | 1.72 % | -17.7 nA | 48.4 uA |
| fast | 29.9 | 0.951, 0.996, 0.870 | 0.931, 0.972, 0.305 | 1.38 % | -6.9 nA | 67.3 uA |
| slow_hot | 27.5 | 0.830, 0.927, 0.870 | 0.777, 0.905, 0.773 | 2.14 % | -23.9 nA | 50.4 uA |
| fast_cold | 58.0 | 0.864, 0.967, 0.920 | 0.742, 0.898, 0.634 | 0.95 % | 2.8 nA | 66.0 uA |

These are from `signoff sim signoff/lift.toml geomean --corner CORNER --schematic` of the committed cell (F9 below), with the figures computed by scripts/post.py (geomean). gm_ratio at 0.76 iref, which is near the calibrated code at every corner, is within 12 % of 1 at all five corners. The slope is taken with numpy's gradient, whose one-sided ends read the smallest slope 0.01 to 0.02 above ngspice's deriv. The first version gave an offset of -6, -4 and -9 nA at typ, slow and fast, and the first folded cell 124, -74, 268, -16 and 336 nA. The offset of F9 is the small negative one that the two extra sink units bring: If stands above Ib, na sits below nb, and the XY and Y devices of the P half carry a little less. With thirteen units (F8) it was 1.7, -3.5, 3.7, -9.5 and 12.5 nA.

The loops are covered by benches/stability.sp, where the averagers' margins are estimated from closed-loop peaking (vx for the X loop, xyp and yp for the averagers). Figures of `signoff sim signoff/lift.toml stability --corner typ,slow,fast,slow_hot,fast_cold --schematic` with the cascoded fold sinks (F9), the same to 0.1 degree as with the first folded cell:

| Corner | main averager | replica averager | worst loop of the channel (phase_margin_deg) |
|---|---|---|---|
| typ | 62.0 deg | no peaking | 52.8 deg (lift_output) |
| slow | no peaking | no peaking | 57.4 deg (lift_output) |
| fast | 56.1 deg | 62.8 deg | 49.3 deg (lift_output) |
| slow_hot | 63.3 deg | 65.2 deg | 59.6 deg (lift_output) |
| fast_cold | 59.9 deg | 64.8 deg | 45.2 deg (lift_output) |

A response without peaking is reported as 65.5 degrees, which is the bench's floor for this method. The X loop shows no peaking at any corner.

## Channel figures

benches/tuning.sp (AC of vin to vout at fixed codes, done high) with the drawn core extracted, `signoff sim signoff/lift.toml tuning --corner typ,slow,fast,slow_hot,fast_cold`:

| Corner | f0 at code 0 (MHz) | f0 at code 64 (MHz) | f0 at code 127 (MHz) |
|---|---|---|---|
| typ | 0.413 | 1.264 | 1.578 |
| slow | 0.360 | 1.215 | 1.570 |
| fast | 0.461 | 1.256 | 1.458 |
| slow_hot | 0.280 | 0.862 | 1.029 |
| fast_cold | 0.618 | 1.833 | 2.263 |

f0_code127 misses 1.3 MHz at slow_hot, where the curve flattens from code 96 up because the averagers' VX device leaves its range (the Vov_x window), as in the first version (1.056 MHz). The range switch on code[6] that the architecture gives for this was not built. At fast code 127 gives 1.458 MHz against 1.529 MHz in the first version.

Output noise to 1 MHz from .noise at the code nearest 1 MHz, drawn core extracted, `signoff sim signoff/lift.toml noise --corner CORNER`, is 1295, 1434, 1155, 1275 and 1291 uVrms at typ, slow, fast, slow_hot and fast_cold, against 1.12 to 1.37 mVrms in the first version.

### Crossing asymmetry and the fold offset

The first folded cell, with single sinks (Mfold and Msink, W = 20 um, L = 32 um) on a plain diode, gave crossing_asymmetry_ns of -22.3 ns at typ and -32.2 ns at fast on the extracted core, f3db_ratio of 1.378 and 1.348 and tone_error_pct of -0.24 and -0.19 % (`signoff sim signoff/lift.toml calibration --corner typ,fast -j 2`, after `make netlist cosim-model layout`), where the first version gave 1.39 and 0.73 ns, 1.254 and 1.259, and 0.01 and 0.05 %. The cause was found on the deck of `signoff sim signoff/lift.toml headroom --corner typ --schematic`, rerun with its tone transient alone and with variants of the cell. Mfold stood at na (0.665 V) and Msink at the state level (0.515 V), and the 0.15 V of extra Vds made Mfold carry about 1.2 % more than Msink. That is the cell's offset (124 nA at typ, -74, 268, -16 and 336 nA at slow, fast, slow_hot and fast_cold), which moved v2 about 12 mV above u and the crossing about 12 ns for each 1 %. An ideal pair of sinks in that deck left -4.4 ns against -2.2 ns for the first version, so the fold also had a smaller split of its own. A narrower Mfold (W = 19.76 um) cancelled the offset at typ only, and a cascode on Mfold whose gate was vn plus the VSG of a pmos follower held its drain 0.12 V too high and changed nothing.

The attempts on the fold sinks follow. Each offset is the offset_na figure of benches/geomean.sp at 0.76 iref, schematic, at typ, slow, fast, slow_hot and fast_cold. Attempts F1 to F4 and F6 to F8 were run as copies of that deck (`signoff sim signoff/lift.toml geomean --corner CORNER --schematic`) with the variant's netlist in place of the cell, and F5 and F9 as the committed cell.

| Attempt | Change | Offset (nA) | Result |
|---|---|---|---|
| F1 | sinks W = 36 um, L = 2 um under cascodes W = 36 um, L = 1 um on vcn, reference Mfd under its own cascode with vfold at the cascode's drain | 36 at typ, others not run | the reference cascode sat in triode (vfold 0.27 V, below the units' Vds plus its Vdsat), and If was 21 uA against 7.6 uA by ratio |
| F2 | eight units W = 8 um, L = 2 um per sink, Mfd one unit on a plain diode, cascodes W = 32 um, L = 1 um | 64, 35, 104, 30, 97 | na 27 mV above nb (If 6.3 uA against Ib 10.1 uA at typ), and the cascodes' finite gain |
| F3 | F2 with the na mirror and its cascodes at W = 20 um and 10 um | 132 to 166 | na rose by 67 mV instead of falling, because the pmos threshold rises with width |
| F4 | thirteen units W = 8 um, L = 8 um, cascodes W = 48 um, L = 2 um (If near Ib) | 22, -3, 50, -5, 52 | na within 4 mV of nb at every corner; nfl and nsk still 3 to 10 mV apart at 1.2 and 1.32 V |
| F5 | F4 with the second fold cascode Mfoldt on vcf (Mcfr L = 12 um), Mcnd W = 0.5 um, L = 4 um | 2.9, -2.3, 5.0, -8.1, 13.5 | goal met; Msinkc at -7 mV under the trough at typ (headroom bench) |
| F6 | F5 with Mcnd W = 1 um, L = 4 um | 4.9, 0.5, 6.7, -5.3, 14.9 | bottom units 56 to 63 mV above Vdsat, Msinkc at 54 mV under the trough at typ |
| F7 | F6 with Mcfr L = 8 um (nfc 40 to 70 mV under the state level) | 0.3, -0.6, -0.5, -8.9, 10.2 | kept for a time; gives Mfoldt 96 mV at typ |
| F8 | F6 with Mcnd W = 0.5 um, L = 6 um and Mcfr back at L = 12 um | 1.7, -3.5, 3.7, -9.5, 12.5 | bottom units 115 to 160 mV above Vdsat at rest |
| F9 | F8 with fifteen units in each sink (committed) | see Bench figures | |

A bottom length of 32 um with cascodes of L = 8 um instead of F4's 8 um and 2 um gave 13 and 25 nA at typ and fast, so length alone could not close the gap that the second cascode closes.

The channel was run on each candidate with the core drawn and extracted, `signoff sim signoff/lift.toml calibration --corner CORNERS -j 2` after `make netlist cosim-model layout` (C4, and C5 at fast and slow, on a copy of the build with the changed cell and its layout, through a copy of signoff/lift.toml that names them; the copy of C5 has the committed layout's GDS, timestamps aside):

| Run | Cell | Corner | crossing_asymmetry_ns | f3db_ratio | tone_error_pct | f0_cal_mhz | f0_ac_mhz | power_mw |
|---|---|---|---|---|---|---|---|---|
| C1 | F5 with the lead resistors at L = 3.2 um | typ | -2.04 | 1.410 | -0.25 | 1.012 | 1.015 | 0.269 |
| C2 | F6, leads at L = 5.6 um | typ | -2.24 | 1.298 | -0.06 | 1.007 | 1.007 | 0.266 |
| C2 | | fast | -4.90 | 1.287 | -0.00 | 0.991 | 0.991 | |
| C3 | F8 | typ | -1.87 | 1.296 | -0.06 | 1.006 | 1.007 | 0.267 |
| C3 | | fast | -3.47 | 1.285 | 0.00 | 0.990 | 0.990 | |
| C3 | | slow | -2.88 | 1.308 | -0.13 | 1.022 | 1.023 | |
| C3 | | fast_cold | 2.21 | 1.097 | 0.32 | 0.959 | 0.956 | |
| C4 | F8 with the units at L = 16 um | fast | -3.71 | 1.302 | -0.05 | 1.003 | 1.004 | |
| C4 | | slow | -3.24 | 1.309 | -0.12 | 1.017 | 1.019 | |
| C5 | F9 (fifteen units) | typ | -0.64 | 1.282 | -0.02 | 0.996 | 0.997 | 0.274 |
| C5 | | slow | -1.51 | 1.298 | -0.10 | 1.013 | 1.014 | |
| C5 | | fast | -1.67 | 1.276 | 0.01 | 0.993 | 0.993 | |
| C5 | | slow_hot | -0.28 | 1.593 | -0.58 | 1.023 | 1.029 | |
| C5 | | fast_cold | 2.90 | 1.090 | 0.33 | 0.961 | 0.958 | |

With the offset near zero the split was still 3 to 4 ns more negative than the first version's at every corner (C3 against 1.39, 0.86, 0.73 and 5.20 ns at typ, slow, fast and fast_cold). It follows If, not the sinks' match. The likely cause is that the na diode carries If plus Ia - Ib, so a falling edge, on which the cell sinks, runs the diode of na at its lowest current and its pole at its slowest, while in the first version each direction had a diode of its own at its highest current. That mechanism was not isolated by a run of its own. Two more units (If up 15 %) moved the split by about 1.8 ns at fast and 1.4 ns at slow, and the longer units of C4 moved it the other way. Raising vcn (F6 to F8), which keeps the bottom units saturated at the trough while Msinkc runs out of room, moved it by 0.4 ns at typ and 1.4 ns at fast.

## Open items

- core_sat_margin is missed at every corner (-22.6, -105.7, -87.5, -109.7 and -36.3 mV at typ, slow, fast, slow_hot and fast_cold) and core_wi_vds at slow_hot (15.6 mV). The fold sinks set the first on purpose (see Headroom under the calibration tone). Without them the replica averagers' tails and Mfx set it at -2 to -43 mV, which needs a higher source node for the tails under the tone's trough and a lower Vov_x at fast, and slow_hot needs the Vov_x window.
- crossing_asymmetry, f3db_ratio and tone_reading are met at typ, slow and fast and crossing_asymmetry at slow_hot (C5). f3db_ratio and tone_reading are missed at slow_hot (1.593, -0.58 %) and fast_cold (1.090, +0.33 %), and crossing_asymmetry at fast_cold (+2.90 ns), as in the first version (1.562 and 1.101, -0.49 and +0.30 %, 5.20 ns). f0_cal and f0_cal_by_ac hold at every corner, at fast_cold with 0.961 and 0.958 MHz against 0.977 and 0.974 MHz in the first version.
- The cell's offset at 0.76 iref is -17.7 nA at slow and -23.9 nA at slow_hot, over the 15 nA that the fold's match was aimed at, because If now stands above Ib. Thirteen units met it at every corner (F8) but left crossing_asymmetry at -3.47 ns at fast. The na mirror scaled in units of the nb mirror's finger width would bring na back to nb and was not tried.
- Mfoldt is in triode at 1.08 V by design and is counted by core_sat_margin.
- The mismatch bench was not rerun on the cascoded sinks. Each sink is fifteen units of 64 um2 of gate.
- The Vov_x window, the range switch on code[6] with its overlap row and planted fault, the noise sizing and its shares by device group, and the power of lift_dac after done were not done in this version.
- The pmos stacks leave saturation at code 127 under the tone (sat_margin_top_mv, headroom table).
- The output falls with vp above about 0.85 V at every I0, where the XY devices leave saturation. This is above the tone crest.

## Design failures met

- Cascoded reference with a weak-inversion sink. The first cascoded fold had its reference diode under a cascode of its own with vfold at the cascode's drain. In weak inversion vfold (0.27 V at typ) is below the unit's Vds plus the cascode's Vdsat, the reference cascode sat in triode, and If came out at 21 uA instead of 7.6 uA. Mfd is a plain diode.
- Sinks of one wide device against a narrow reference. A W = 36 um sink against a W = 4 um diode at the same L carried 26 times the reference instead of 9 times. The sinks and Mfd are now units of the same width.
- na above nb. With If at 6.3 uA against Ib at 10.1 uA the diode of na sat 27 mV above nb, and the translinear devices' output conductance gave 33 nA of offset. Narrowing the na mirror raised na further (the pmos threshold rises with width at L = 1 um), so the sink units were raised to thirteen and then fifteen.
- Sink units out of saturation at the trough. With vcn set for 56 to 63 mV on the bottom units and 50 mV on Msinkc at rest, Msinkc ran out of room under v1's trough at fast and took the units with it, and the calibrated channel gave -4.90 ns of crossing asymmetry at fast (C2). vcn now favours the units.
- Fold sinks on the ibias gate. Mfold and Msink at W = 20 um, L = 8 um (and W = 40 um when the ibias devices were widened) sit in weak inversion, where DIBL gives each about 1.9 uS at 6.9 uA. On both state nodes that made the integrators lossy, and benches/biquad.sp gave f3db over f0 of 1.04 and a DC gain of -2.6 dB at typ. The sinks were moved to W = 20 um, L = 32 um in strong inversion on a diode of their own.
- Wider nb cascodes. Mbc and Mobc at W = 32 um, L = 0.5 um lowered the Vds of Mbb and Mobb instead of raising it (-32.0 mV against -17.0 mV at fast, -63.6 against -34.7 mV at slow_hot), so they were left at W = 16 um.
- Stale channel netlist. With --schematic the channel benches read build/netlist/lift_biquad.spice, which `make layout` writes and `make netlist` does not. The first tuning, stability and biquad runs of attempt 9 simulated the first version's cell for that reason and were discarded. Run `make netlist layout` after every change to the cell.

- IR-drop cascode biases. vcp was a diode under 480 kOhm of rhigh and vcn a diode over 112 kOhm. The drops shrink hot while Vdsat grows, and at fast the diode-side nmos cascode Mndc kept 45 to 69 mV against 151 mV of Vdsat, DC gain of lift_biquad fell to -0.67 dB and vout sat 25 mV low. The resistors were replaced by wide-swing diodes (W = 0.5 um, L = 6.5 um pmos and L = 10 um nmos), and DC gain is now -0.05 to -0.09 dB.
- Wide-swing diodes at the cascodes' own density. A first sizing with the pmos diode W = 1 um, L = 2.4 um and the mirror devices at W = 32 um, L = 1 um put the diode at nearly the cascode's current density, because all of them run in weak to moderate inversion at fast. VDD - vcp then equalled the cascode's VSG, the mirror devices Mab and Moab sat at 5 to 10 mV of Vds, and gm_ratio at 0.76 iref fell to 0.70 at fast. The diodes were lengthened until both stacks balance at 0.76 iref (development runs of the cell bench at the five crossings).
- Cascode width against lag. Widening the pmos cascodes to W = 32 um, with the pmos diode at L = 12 um, left Mac in triode at fast and raised f3db_ratio of benches/biquad.sp at fast to 1.34. Cascodes at W = 16 um with the diode at L = 6.5 to 8 um brought it to 1.27 to 1.31.
- nmos mirror at W = 16 um. With Mndb in weak inversion its VGS (0.20 V at fast) is below the sum of the two Vdsat (0.32 V), so no vcn keeps both devices of the diode side saturated. W = 2 um, L = 2 um raises VGS by more than Vdsat.

- Power. The four-unit XY device with a 2:1 output mirror drew 57 uA in the output paths alone at I0 = 3.8 uA. The XY device was cut to two units with a series replica, and the mirrors became 1:1.
- Follower at the VXY device. At slow the replica averager's follower left the pmos mirror within 30 mV of vdd at the tone crest. The VXY device is now diode connected.
- Fixed-bias FVF at the X input. With the common-gate device biased from two stacked diodes, ix stayed near 0.35 V, and Mx entered triode above about 6 uA. The gate of Mfx was tied to vx.
- Undegenerated averagers. With plain weak-inversion pairs (W = 16 um, L = 1 um, 1.25 uA tails) each pair steered fully once VX - VY passed about 0.16 V. At the top code the X device of the main averager carried 99 % of its tail, xyp stuck near 0.68 V at typ for every vp below 0.48 V, and the cell output rose as vp fell. gm_ratio at 3.34 iref was 0.037 at typ and 0.54 at slow, and the channel found false states from code 80 upward. Narrower devices, unbalanced tails (W = 2.05 and 2.2 um), four unit X devices and a servo tail on the second pair all failed to cure this (each left a false state or pushed f3db_ratio or the low-code gain out of range). Source degeneration was kept.
- Averager capacitor with degeneration. With the 0.22 pF output capacitors kept and 320 kOhm of degeneration, the biquad peaked 7.8 dB and f3db_ratio was 1.64 at typ. The capacitors were removed.
- Degeneration and device width. With W = 16 um devices, 240 kOhm and no capacitor, f3db_ratio was 1.355 (typ) and 1.392 (slow). W = 8 um gave 1.327 at slow. With W = 4 um, 320 kOhm gave 1.342 at typ. W = 4 um with 240 kOhm was kept.
- Pmos mirror headroom at the top code. With Rcp at 320 kOhm the mirror device Mab kept only 0.107 V of Vds at fast and 3.34 iref (the diode-side cascode needs more VSG at 20 uA than its bias diode), na fell to 0.654 V and the XY devices left saturation. f0 of the channel at fast then peaked at 1.42 MHz at code 96 and fell to 1.38 MHz at code 127 (benches/tuning.sp). 400 kOhm left a 0.5 % dip at the top code. 480 kOhm gives a monotonic curve.
- Low-Vdsat averager tails. W = 8 um, L = 8 um tails biased from their own diode kept every tail saturated at slow, but gm_ratio at the lowest code at slow fell from 0.82 to 0.71, so the tails were left at W = 1 um, L = 8 um on the ibias gate.
- Return of the Mfx current. With Mfxn as a W = 2 um, L = 8 um copy of the ibias diode it was in triode at the lowest code, and Mx carried up to 213 nA (fast) more than I0. With the undegenerated averagers the low-density return alone made the biquad unstable at the lowest code and fast, because vx moved further below the state level and the averager mirror current fell to a few nA. With degeneration that mirror current stays near its tail value, and the low-density return took gm_ratio at the lowest code at fast from 1.14 to 1.02.
- Shared ibias gate. Widening the ibias diodes and the tails to W = 4 um while Mpb and Mcpn stayed at W = 2 um halved the current of pbias, vcp and vcn. In the first run of attempt 3a the pmos mirror (Mab, Moab) fell to -197 mV at fast and -252 mV at slow under the tone (headroom bench, schematic). Every device on the ibias gate must be scaled together.
- Wide nmos mirror under a self-biased diode side. Mndb and Monb at W = 6 um, L = 2 um lowered their Vdsat at the crest current at fast from 0.34 to 0.23 V, but the VGS of Mndb fell to 0.28 V, so Mndc kept 22 mV of Vds against 148 mV of Vdsat (-126.6 mV, headroom bench at fast, schematic). They were left at W = 2 um.
- Averager margin. Without an added output cap the undegenerated main averager had 41 degrees at typ, because the mirror pole sat close to the output pole. The degenerated version has 55 degrees or more without a capacitor.
- Connections lost in the redraw. In the first redrawn netlist ix was split in two, because the ix input wire crossed the wire from Mfx to Mx without a junction (xschem joins wires only at an end point), and s2 of every averager had a generated name, because its wire label sat 5 units off the wire. Both were caught by comparing the netlists line for line. The input wire now ends on the junction, every inner net carries its old name as a wire label (lab_wire) on the grid, and the netlist is the same line for line.
