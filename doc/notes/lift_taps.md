# lift_taps

lift_taps holds the calibration levels tap_hi, tap_mid and tap_lo and the always-on mid-rail reference vmid. The tone is a copy of iref across rppd, so it is 200 mV at every supply. In the first version the taps divided VDD, and the tone grew to 220 mV at 1.32 V.

## Circuit

Two equal rppd resistors (R_hi and R_lo, W=0.5u L=75u, about 39 kOhm each) run from tap_hi through tap_mid to tap_lo. While cal is high, lift_input sources 2.5 uA into tap_hi and sinks 2.5 uA from tap_lo, both copies of its own ibias, so each tap sits one resistor drop (100 mV) from tap_mid. The copies, their foot switches and the pull-up that holds the source off live in lift_input because that block has the bias; lift_taps has no bias input. When cal is low the copies are off and all three taps rest at vmid.

tap_mid is joined to vmid through R_join (rppd, about 10 kOhm). Any difference between the sourced and the sunk current flows into vmid through it. To keep that difference from dragging vmid while cal is high, a second divider of two rppd resistors (R_cal1 and R_cal2, about 50 kOhm each, 12 uA) is switched onto vmid by a pmos head switch and an nmos foot switch. The two switches have similar on-resistance, so vmid moves by less than 1.5 mV when cal toggles.

vmid itself is a divider of two rhigh resistors (W=0.5u L=30u, three bends, about 330 kOhm each) with a 2 pF cap_cmim. It is never switched. rhigh was chosen for its sheet resistance, and its temperature coefficient cancels in the ratio. It draws 1.5 uA at typ and 2.6 uA at fast.

Each tap has a 1 pF cap_cmim bypass. The mux moves about 40 fF between tap_hi and tap_lo at every tone edge. The taps recover within the quarter period before the strobe, and each tap's offset against vmid at the strobe is the figure that matters for calibration (strobe_error_hi_mv and strobe_error_lo_mv below).

| Port | Direction | Level |
|---|---|---|
| cal | in | CMOS, high during calibration, switches the vmid stiffener |
| tap_hi | in/out | vmid + 100 mV while cal is high, vmid otherwise |
| tap_mid | out | vmid |
| tap_lo | in/out | vmid - 100 mV while cal is high, vmid otherwise |
| vmid | out | VDD/2, always |

## Tone current

| Device (in lift_input) | Size | Role |
|---|---|---|
| MN_tfeed | W=2u L=8u | ibias unit feeding the pmos diode |
| MN_tfeedsw | W=1u L=0.13u | cuts the feed while cal is low |
| MP_toff | W=1u L=0.13u | holds the pmos diode at vdd while cal is low |
| MP_tdiode | W=2u L=4u | pmos diode at 1.25 uA |
| MP_tsrc1, MP_tsrc2 | W=2u L=4u | 2.5 uA into tap_hi |
| MN_tfoot | W=2u L=0.13u | foot switch of the sink |
| MN_tsink1, MN_tsink2 | W=2u L=8u | 2.5 uA out of tap_lo |

The copies are uncascoded, so they follow their drain voltages: the sink copies about 4 % high at typ, and that error grows with VDD. This sets the remaining supply dependence of the tone (below). The resistor length was trimmed to the copy's 2.6 uA at typ.

## Bench figures

benches/taps.sp pulses cal (high from 2 us to 8 us) through a kit buffer, holds settle high until 4 us and then runs the 1 MHz tone, with lift_input and its load on the taps. scripts/post.py (taps) reads the figures from the waveforms. All figures are schematic, from `signoff sim signoff/lift.toml taps --corner typ,slow,fast,slow_hot,fast_cold -j 1`.

| Figure | typ | slow | fast | slow_hot | fast_cold |
|---|---|---|---|---|---|
| tone_mv (tap_hi - tap_lo) | 200.5 | 189.8 | 206.0 | 194.7 | 203.9 |
| tap_mid_v | 0.6004 | 0.5386 | 0.6620 | 0.5389 | 0.6622 |
| vmid_v | 0.6000 | 0.5387 | 0.6612 | 0.5389 | 0.6614 |
| tap_mid_error_mv (tap_mid - vmid) | 0.40 | -0.09 | 0.72 | 0.01 | 0.83 |
| settle_us (every tap within 1 mV after cal rises) | 0.61 | 0.68 | 0.56 | 0.73 | 0.51 |
| tone_current_ua (sink, cal high) | 2.60 | 2.28 | 2.92 | 2.29 | 2.94 |
| tap_chain_off_na (sink, cal low) | 0.04 | 0.00 | 2.65 | 0.05 | 0.02 |
| vmid_divider_ua (cal low) | 1.52 | 0.98 | 2.55 | 1.25 | 2.00 |
| vmid_cal_shift_mv (vmid with cal high less cal low) | -0.02 | -1.33 | 0.83 | -1.09 | 1.38 |
| vmid_ripple_mv (peak to peak under the tone) | 2.70 | 2.19 | 3.13 | 2.29 | 3.13 |
| tap_hi_dip_mv | 15.6 | 12.3 | 19.2 | 13.3 | 18.3 |
| tap_lo_kick_mv | 11.6 | 9.9 | 12.6 | 10.5 | 12.5 |
| strobe_error_hi_mv | -0.13 | -0.20 | -0.02 | -0.19 | -0.05 |
| strobe_error_lo_mv | 0.82 | 0.89 | 0.71 | 1.02 | 0.62 |

The spread of the tone over the corners follows the bench's iref (4.5 uA at slow and slow_hot, 5.5 uA at fast and fast_cold) against the rppd corner, since the bench drives iref from an ideal source while on chip iref is a bandgap voltage over rppd.

The supply alone moves the tone by 8 mV over the box, against 40 mV for the first version's divider. Schematic, `signoff sim signoff/lift.toml taps --corner typ --at vdd=1.08,1.2,1.32`:

| VDD | 1.08 V | 1.20 V | 1.32 V |
|---|---|---|---|
| tone_mv | 196.2 | 200.5 | 204.5 |
| tone_current_ua | 2.56 | 2.60 | 2.64 |

With cal low the block draws only the vmid divider's current. vmid after done is 0.007 mV from VDD/2 in the channel at typ (project row vmid_after_done, schematic, `signoff sim signoff/lift.toml calibration --corner typ --schematic`).

## Operating point

The switches are the only transistors in lift_taps. With cal high the head and foot switches carry 12 uA at a few mV of Vds and are fully on at both supply ends. The tone's current sources are listed in lift_input's note.

## Design notes

- With only the vmid divider (160 kOhm) to absorb the difference between the sourced and the sunk tone current, vmid rose by 8 mV over the first 5 us of cal at typ and was still creeping at the end of the record, which the averager would have followed as a moving mean. The cal-switched rppd divider holds the shift to 1.4 mV at every corner.
- The first resistor length (L=77u) gave a tone of 205.8 mV at typ, because the sink copies 2.60 uA instead of 2.5 uA. L=75u centres it.
