# lift_taps

lift_taps makes the two calibration levels, their centre, and the always-on mid-rail reference vmid.

## Circuit

The taps come from a string of twelve equal rppd units (W=0.5u L=19u, about 10 kOhm each) between vdd and an nmos foot switch. Five units above tap_hi, one between each tap and five below tap_lo place the taps at 7/12, 1/2 and 5/12 of vdd, which is VDD/2 + VDD/12, VDD/2 and VDD/2 - VDD/12 (100 mV either side of mid-rail at 1.2 V). The foot switch (W=4u L=0.13u, two fingers) conducts while cal is high and cuts the string when cal is low, so the taps then float up to vdd and draw nothing. Its on-resistance of about 0.2 kOhm against 120 kOhm leaves the centre tap 0.8 mV low.

Each tap has a 1 pF cap_cmim to vss. The input mux moves about 40 fF between tap_hi and tap_lo at every tone edge, so the caps keep the resulting step at 5 to 10 mV, which recovers with a time constant near 30 ns. The delay that this adds is the tap's source resistance (about 29 kOhm) times the switched capacitance, independent of the cap size, and it is below 1 ns.

vmid comes from a separate divider of two equal rhigh resistors (W=0.5u, 3 bends, about 207 kOhm each) with a 2 pF cap_cmim. It is never switched. rhigh was chosen for its sheet resistance, and its large temperature coefficient cancels in the ratio. The current is highest at fast (1.32 V, 85 C, low resistance corner) and stays below 6 uA there.

| Port | Direction | Level |
|---|---|---|
| cal | in | CMOS, high during calibration |
| tap_hi | out | 7/12 vdd while cal is high |
| tap_mid | out | 1/2 vdd while cal is high |
| tap_lo | out | 5/12 vdd while cal is high |
| vmid | out | 1/2 vdd, always |

## Operating point

The string and the divider are resistive. The foot switch is the only transistor: with cal high it carries 10.2 uA at typical with Vds of 2 mV (Vdsat 0.51 V, fully on) at every corner.

## Bench figures

benches/taps.sp pulses cal (high from 2 us to 8 us) through a kit buffer, holds settle high until 4 us and then runs the 1 MHz tone, with lift_input and its load on the taps as the real load. scripts/post.py takes the figures from the waveforms (tested in tests/test_measure.py). The bench is listed in signoff/lift.toml, but no row uses its figures, so `signoff run` does not run it. The figures are from `signoff sim signoff/lift.toml taps` on the schematic of this version.

| Figure | typ | slow | fast |
|---|---|---|---|
| tap_hi_v | 0.7007 | 0.6307 | 0.7709 |
| tap_mid_v | 0.6008 | 0.5408 | 0.6610 |
| tap_lo_v | 0.5010 | 0.4510 | 0.5512 |
| vmid_v | 0.6000 | 0.5400 | 0.6600 |
| tap_spacing_mv (half of tap_hi - tap_lo) | 99.86 | 89.86 | 109.83 |
| tap_mid_error_mv (tap_mid - vmid) | 0.84 | 0.84 | 1.03 |
| settle_us (every tap to 1 mV after cal rises) | 0.52 | 0.61 | 0.43 |
| taps_on_ua (supply, cal high) | 12.8 | 10.1 | 16.8 |
| supply_cal_low_ua | 2.64 | 1.71 | 4.49 |
| tap_chain_off_na (foot switch, cal low) | 0.13 | 0.0002 | 8.6 |
| vmid_divider_ua | 2.64 | 1.71 | 4.48 |
| tap_hi_dip_mv (at tone edges) | 15.3 | 10.8 | 20.0 |
| tap_lo_kick_mv | 11.6 | 9.0 | 13.7 |

The taps are 200 mV apart at 1.2 V within 0.2 %, and settle within 0.61 us of cal at every corner. The dip and kick at the tone edges are about twice those of the first bench run. lift_input, the taps' load, was reworked since, and the cause was not isolated. With cal low, the block draws only the vmid divider's current.
