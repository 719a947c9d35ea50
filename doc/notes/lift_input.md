# lift_input

lift_input selects the filter's input (vin, or a calibration tap) and shifts it onto the level of the square-law state devices, so that

u = vrep + (vin_sel - vmid)

where vrep = VT + Vov0 is the gate voltage of a replica state device biased at Vov0 of about 0.3 V. lift_output maps the state back with the same replica, so vout = vin at DC.

## Circuit

### Mux

Four transmission gates (nmos W=1u, pmos W=2u, both L=0.13u) connect vin, tap_mid, tap_hi or tap_lo to the internal node vsel. Every gate has the same size, so the vin path and the calibration path see the same on-resistance and capacitance. The selects come from local CMOS gates:

| cal | settle | tone | vsel |
|---|---|---|---|
| 0 | x | x | vin |
| 1 | 1 | x | tap_mid |
| 1 | 0 | 1 | tap_hi |
| 1 | 0 | 0 | tap_lo |

### Replica

The replica is one unit state device (sg13_lv_nmos W=1u L=2u) fed with I_rep into its drain nd. An nmos source follower (W=20u L=0.5u, in weak inversion, 1.25 uA) from nd drives its gate, which is vrep, so the loop holds the unit device at exactly I_rep. This is the current-mode flipped voltage follower of the reference paper "1V Square-Root Domain Low-Pass Filter using Translinear Loop Technology in Biomedical Engineering", Section 3.1, with an nmos follower. A pmos follower would put nd below vrep by a pmos Vsg, which leaves the unit device in the linear region at slow (nd near 0.15 V against Vdsat of 0.22 V). The nmos follower puts nd 0.1 to 0.3 V above vrep instead. A 0.2 pF cap_cmim on nd makes it the dominant pole of that loop.

I_rep comes from a pmos mirror of 4 to 23 units (W=1u L=4u) whose diode is fed 1.25 uA from the ibias diode. The nominal ratio gives 7.19 uA, but the nmos sink that feeds the pmos diode sits at 0.7 V against 0.37 V on the ibias diode and copies 7.6 % high, so I_rep is 7.7 uA at typical and vrep is 0.532 V. lift_output must use the same replica circuit for vout to track vin.

### Level shift

A differential difference amplifier forces u - vrep = vsel - vmid. Two matched nmos pairs (W=4u L=2u, 0.63 uA a device, weak to moderate inversion) share one pmos mirror load (W=4u L=1u). vsel and vrep drive the devices on the output side of the mirror, vmid and u the devices on its diode side, so the fed-back u closes a negative loop. A pmos common-source stage (four load units, 5 uA) drives u, and a Miller capacitor of 96 fF (cap_cmim) in series with about 46 kOhm of rppd compensates the loop. The series resistor moves the Miller zero into the left half plane near the output pole.

When the pairs match, the amplifier forces the same differential input on both, so the gain is one whatever their law. The pairs sit at different common modes (vmid against vrep, up to 0.14 V apart at fast), and the body effect then gives a gain error of 1 to 2 % and a third-order term of about 0.1 % at 50 mV amplitude (from a DC sweep at typical, 0.095 % HD3).

All nmos current sources are W=2u L=8u units at 1.25 uA (Vdsat about 0.19 V), chosen for a low Vdsat under the pairs' tails at slow.

| Port | Direction | Level |
|---|---|---|
| vin | in | vmid +-50 mV |
| tap_hi, tap_mid, tap_lo | in | from lift_taps |
| vmid | in | vdd/2 from lift_taps |
| cal, settle, tone | in | CMOS, from kit buffers |
| ibias | in | 2.5 uA sunk, pin at 0.37 V typ |
| u | out | vrep + (vsel - vmid), drives the P gates of one geomean cell |

## Operating point

Vds against Vdsat (V) at vin = vmid, cal low. All devices listed are meant to be saturated. The pair devices are in weak to moderate inversion, where Vdsat is the model's value.

| Device | typ Vds | typ Vdsat | slow Vds | slow Vdsat | fast Vds | fast Vdsat |
|---|---|---|---|---|---|---|
| MN_bias1 (diode) | 0.369 | 0.185 | 0.405 | 0.156 | 0.333 | 0.223 |
| MN_pref | 0.698 | 0.185 | 0.529 | 0.156 | 0.881 | 0.223 |
| MP_prep1 (diode) | 0.502 | 0.179 | 0.551 | 0.153 | 0.439 | 0.207 |
| MP_rep1 | 0.472 | 0.179 | 0.237 | 0.153 | 0.708 | 0.207 |
| MN_rep (unit state device) | 0.728 | 0.266 | 0.843 | 0.218 | 0.612 | 0.327 |
| MN_fol | 0.668 | 0.111 | 0.529 | 0.093 | 0.798 | 0.131 |
| MN_folsink | 0.532 | 0.185 | 0.551 | 0.156 | 0.522 | 0.223 |
| MN_taila1 | 0.345 | 0.185 | 0.228 | 0.156 | 0.470 | 0.223 |
| MN_tailb1 | 0.286 | 0.185 | 0.237 | 0.156 | 0.349 | 0.223 |
| MN_a1 | 0.441 | 0.114 | 0.375 | 0.097 | 0.514 | 0.136 |
| MN_b1 | 0.502 | 0.114 | 0.370 | 0.097 | 0.634 | 0.135 |
| MP_lx (diode) | 0.412 | 0.131 | 0.473 | 0.111 | 0.337 | 0.153 |
| MP_out1 | 0.668 | 0.131 | 0.529 | 0.112 | 0.798 | 0.153 |
| MN_out1 | 0.532 | 0.185 | 0.551 | 0.156 | 0.522 | 0.223 |

The tightest devices are the tails with vsel 100 mV below vmid (0.207 V against 0.156 V at slow, 51 mV of margin) and the I_rep source at slow (84 mV of margin). With vsel 100 mV above vmid, the output sink has the least room at fast (0.418 V against 0.223 V).

## Bench figures

benches/input.sp runs lift_bias, lift_taps and lift_input together. vin comes from a source through 1 kOhm at vdd/2 (30 mV above it in the transient), cal, settle and tone come through kit buffers, and u is loaded by four unit nmos gates and 40 fF (about 100 fF with wiring). Figures are from the schematic.

| Figure | typ | slow | fast |
|---|---|---|---|
| vrep_v | 0.532 | 0.551 | 0.522 |
| u_minus_vrep_mv (error at vin = vmid) | -0.10 | -0.25 | 0.09 |
| u_error_max_mv (vin = vmid +-50 mV) | 0.82 | 0.46 | 1.06 |
| gain (vin to u, DC) | 1.014 | 0.996 | 1.020 |
| lag_1mhz_deg | 2.79 | 3.99 | 2.68 |
| sel_vin_mv (u - vrep, vin at +30 mV) | 30.24 | 29.65 | 30.62 |
| sel_mid_mv (cal, settle) | 0.76 | 0.59 | 1.11 |
| sel_hi_mv (cal, tone high) | 103.39 | 89.50 | 115.25 |
| sel_lo_mv (cal, tone low) | -102.41 | -88.32 | -113.63 |
| u_settle_ns (tap step of 2 VDD/12, to 2 mV) | 51 | 88 | 75 |
| input_supply_ua (cal low) | 18.2 | 15.8 | 20.5 |

sel_mid_mv carries the centre tap's own 0.8 mV offset against vmid (see lift_taps).

### Stability

The feedback from u to its pair is inside the cell, so benches/stability_input.sp takes the loop gain from the closed-loop response. It injects an AC probe in series with the vmid input, which drives the pair side that also takes u. If T is the response from vmid to u, the loop gain is -T/(1 + T). This holds when the vmid and u devices match, and a gain error of 1 to 2 % between the pairs only corrupts it at low frequency, far below the crossover.

| Figure | typ | slow | fast |
|---|---|---|---|
| phase_margin_deg | 58.1 | 67.0 | 51.7 |
| ugf_mhz | 21.5 | 20.0 | 20.8 |

The replica's own loop is not opened by any bench, so its phase margin is not shown. By design, its pole on nd (0.2 pF against a high impedance) sits far below the follower's pole on vrep.

## Design notes

- The DDA was first built with W=10u L=1u pairs on W=4u L=4u tails. The error of u was -8 to +5 mV at +-110 mV, largely cubic (0.15 % HD3 at 50 mV amplitude), because the two tails sat at different voltages and copied different currents. Tails at W=2u L=8u and pairs at W=4u L=2u brought the cubic term to 0.095 %.
- The first follower in the replica (W=4u L=0.5u) put nd at 0.94 V at slow, which left the I_rep source in the linear region. W=20u brings nd to 0.84 V with 84 mV of margin on the source.
- Wider pmos loads (W=8u L=2u) for more gain cut the phase margin to 32 degrees at fast, through the larger capacitance on the mirror and on the output stage's gate. The loads stayed at W=4u L=1u. The Miller capacitor went from 150 fF to 96 fF for a faster crossover, and the series resistor from 20 kOhm to 46 kOhm, which gave 52 degrees at fast with the crossover near 20 MHz.
- The DC gain that the closed-loop method reads is about 40 dB and is not the amplifier's gain, because the 1 to 2 % gain error between the pairs dominates -T/(1 + T) at low frequency. The bench does not print it.
