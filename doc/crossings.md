# Crossings of the box

This file is written by `make crossings` (scripts/crossings.py) from the logs of the runs it lists, with the
drawn core on its extraction and the other blocks on their schematics, as signoff/lift.toml simulates them.
The limits are those of the specification's rows and of the project's rows for the same figures.

Each crossing is a process corner (ss, ff) at a temperature end (-20, 85 C) and a supply end (1.08, 1.32 V),
with resistors, capacitors and HBTs at the transistors' own end (wcs with ss, bcs with ff) and at the other,
and iref at the end that hurts the row. The tuning bench runs at both iref ends, and code 127 is judged at
4.5 uA and code 0 at 5.5 uA. The short block benches (stability, comparator, dac, headroom, input and taps) run at
every crossing with iref at 4.5 uA. The taps' figures have no row and are printed for reference.

The calibration bench runs at the four crossings named in the script. These are the tightest ones that the
locked corners of CI leave out: hot with the capacitors at wcs, where code 127 reaches least, and ff, cold
at 1.08 V with the capacitors at bcs, where beta is highest. slow_hot (ss_85C_1v08_wcs_4u5) and fast_cold
(ff_m20C_1v32_bcs_5u5) are judged by CI itself.

## Command

    make crossings

## Crossings

| Crossing | Rows | Missed | Not measured |
|---|---|---|---|
| ss_m20C_1v08_wcs_4u5 | 12 | 1 | 0 |
| ss_m20C_1v08_bcs_4u5 | 12 | 1 | 0 |
| ss_m20C_1v08_wcs_5u5 | 1 | 0 | 0 |
| ss_m20C_1v08_bcs_5u5 | 1 | 0 | 0 |
| ss_m20C_1v32_wcs_4u5 | 12 | 1 | 0 |
| ss_m20C_1v32_bcs_4u5 | 12 | 1 | 0 |
| ss_m20C_1v32_wcs_5u5 | 1 | 0 | 0 |
| ss_m20C_1v32_bcs_5u5 | 1 | 0 | 0 |
| ss_85C_1v08_wcs_4u5 | 12 | 3 | 0 |
| ss_85C_1v08_bcs_4u5 | 12 | 3 | 0 |
| ss_85C_1v08_wcs_5u5 | 1 | 0 | 0 |
| ss_85C_1v08_bcs_5u5 | 1 | 0 | 0 |
| ss_85C_1v32_wcs_4u5 | 18 | 5 | 0 |
| ss_85C_1v32_bcs_4u5 | 12 | 2 | 0 |
| ss_85C_1v32_wcs_5u5 | 1 | 0 | 0 |
| ss_85C_1v32_bcs_5u5 | 1 | 0 | 0 |
| ff_m20C_1v08_bcs_4u5 | 12 | 1 | 0 |
| ff_m20C_1v08_wcs_4u5 | 12 | 1 | 0 |
| ff_m20C_1v08_bcs_5u5 | 7 | 4 | 0 |
| ff_m20C_1v08_wcs_5u5 | 1 | 0 | 0 |
| ff_m20C_1v32_bcs_4u5 | 12 | 1 | 0 |
| ff_m20C_1v32_wcs_4u5 | 12 | 1 | 0 |
| ff_m20C_1v32_bcs_5u5 | 1 | 0 | 0 |
| ff_m20C_1v32_wcs_5u5 | 1 | 0 | 0 |
| ff_85C_1v08_bcs_4u5 | 12 | 1 | 0 |
| ff_85C_1v08_wcs_4u5 | 12 | 2 | 0 |
| ff_85C_1v08_bcs_5u5 | 1 | 0 | 0 |
| ff_85C_1v08_wcs_5u5 | 1 | 0 | 0 |
| ff_85C_1v32_bcs_4u5 | 12 | 1 | 0 |
| ff_85C_1v32_wcs_4u5 | 12 | 2 | 0 |
| ff_85C_1v32_bcs_5u5 | 1 | 0 | 0 |
| ff_85C_1v32_wcs_5u5 | 1 | 0 | 0 |

## Rows at each crossing

| Crossing | Row | Figure | Limit | Status |
|---|---|---|---|---|
| ss_m20C_1v08_wcs_4u5 | f0_code127_mhz | 1.587 | at least 1.3 | met |
| ss_m20C_1v08_wcs_4u5 | phase_margin_deg | 57.39 | at least 45.0 | met |
| ss_m20C_1v08_wcs_4u5 | preamp_delay_ns | 0.4771 | at most 0.6 | met |
| ss_m20C_1v08_wcs_4u5 | mean_shift_mv | 0.2322 | at most 1.0 | met |
| ss_m20C_1v08_wcs_4u5 | pref_step_mv | 0.3237 | at most 1.0 | met |
| ss_m20C_1v08_wcs_4u5 | i0_settle_ns | 2.196 | at most 100.0 | met |
| ss_m20C_1v08_wcs_4u5 | i0_recover_us | 15.38 | at most 20.0 | met |
| ss_m20C_1v08_wcs_4u5 | sat_margin_mv | -32.49 | at least 50.0 | missed |
| ss_m20C_1v08_wcs_4u5 | wi_vds_mv | 198.1 | at least 100.0 | met |
| ss_m20C_1v08_wcs_4u5 | u_drift_max_mv | 0.4196 | at most 5.0 | met |
| ss_m20C_1v08_wcs_4u5 | lp_corner_khz | 1.756 | at most 10.0 | met |
| ss_m20C_1v08_wcs_4u5 | vlp_settle_us | 20.32 | at most 30.0 | met |
| ss_m20C_1v08_wcs_4u5 | tap_spacing_mv | 89.86 | no row | printed |
| ss_m20C_1v08_wcs_4u5 | tap_mid_error_mv | 0.8486 | no row | printed |
| ss_m20C_1v08_bcs_4u5 | f0_code127_mhz | 1.851 | at least 1.3 | met |
| ss_m20C_1v08_bcs_4u5 | phase_margin_deg | 50.47 | at least 45.0 | met |
| ss_m20C_1v08_bcs_4u5 | preamp_delay_ns | 0.346 | at most 0.6 | met |
| ss_m20C_1v08_bcs_4u5 | mean_shift_mv | 0.3802 | at most 1.0 | met |
| ss_m20C_1v08_bcs_4u5 | pref_step_mv | 0.3307 | at most 1.0 | met |
| ss_m20C_1v08_bcs_4u5 | i0_settle_ns | 2.196 | at most 100.0 | met |
| ss_m20C_1v08_bcs_4u5 | i0_recover_us | 15.38 | at most 20.0 | met |
| ss_m20C_1v08_bcs_4u5 | sat_margin_mv | -34.28 | at least 50.0 | missed |
| ss_m20C_1v08_bcs_4u5 | wi_vds_mv | 197.6 | at least 100.0 | met |
| ss_m20C_1v08_bcs_4u5 | u_drift_max_mv | 0.4229 | at most 5.0 | met |
| ss_m20C_1v08_bcs_4u5 | lp_corner_khz | 3.519 | at most 10.0 | met |
| ss_m20C_1v08_bcs_4u5 | vlp_settle_us | 11.95 | at most 30.0 | met |
| ss_m20C_1v08_bcs_4u5 | tap_spacing_mv | 89.83 | no row | printed |
| ss_m20C_1v08_bcs_4u5 | tap_mid_error_mv | 1.019 | no row | printed |
| ss_m20C_1v08_wcs_5u5 | f0_code0_mhz | 0.4066 | at most 0.75 | met |
| ss_m20C_1v08_bcs_5u5 | f0_code0_mhz | 0.5457 | at most 0.75 | met |
| ss_m20C_1v32_wcs_4u5 | f0_code127_mhz | 1.674 | at least 1.3 | met |
| ss_m20C_1v32_wcs_4u5 | phase_margin_deg | 55.27 | at least 45.0 | met |
| ss_m20C_1v32_wcs_4u5 | preamp_delay_ns | 0.468 | at most 0.6 | met |
| ss_m20C_1v32_wcs_4u5 | mean_shift_mv | 0.4762 | at most 1.0 | met |
| ss_m20C_1v32_wcs_4u5 | pref_step_mv | 0.3333 | at most 1.0 | met |
| ss_m20C_1v32_wcs_4u5 | i0_settle_ns | 1.801 | at most 100.0 | met |
| ss_m20C_1v32_wcs_4u5 | i0_recover_us | 7.592 | at most 20.0 | met |
| ss_m20C_1v32_wcs_4u5 | sat_margin_mv | -60.3 | at least 50.0 | missed |
| ss_m20C_1v32_wcs_4u5 | wi_vds_mv | 283.9 | at least 100.0 | met |
| ss_m20C_1v32_wcs_4u5 | u_drift_max_mv | 0.1555 | at most 5.0 | met |
| ss_m20C_1v32_wcs_4u5 | lp_corner_khz | 1.756 | at most 10.0 | met |
| ss_m20C_1v32_wcs_4u5 | vlp_settle_us | 19.07 | at most 30.0 | met |
| ss_m20C_1v32_wcs_4u5 | tap_spacing_mv | 109.9 | no row | printed |
| ss_m20C_1v32_wcs_4u5 | tap_mid_error_mv | 0.7312 | no row | printed |
| ss_m20C_1v32_bcs_4u5 | f0_code127_mhz | 1.919 | at least 1.3 | met |
| ss_m20C_1v32_bcs_4u5 | phase_margin_deg | 48.09 | at least 45.0 | met |
| ss_m20C_1v32_bcs_4u5 | preamp_delay_ns | 0.3378 | at most 0.6 | met |
| ss_m20C_1v32_bcs_4u5 | mean_shift_mv | 0.6759 | at most 1.0 | met |
| ss_m20C_1v32_bcs_4u5 | pref_step_mv | 0.3406 | at most 1.0 | met |
| ss_m20C_1v32_bcs_4u5 | i0_settle_ns | 1.8 | at most 100.0 | met |
| ss_m20C_1v32_bcs_4u5 | i0_recover_us | 7.581 | at most 20.0 | met |
| ss_m20C_1v32_bcs_4u5 | sat_margin_mv | -63.09 | at least 50.0 | missed |
| ss_m20C_1v32_bcs_4u5 | wi_vds_mv | 266.7 | at least 100.0 | met |
| ss_m20C_1v32_bcs_4u5 | u_drift_max_mv | 0.1612 | at most 5.0 | met |
| ss_m20C_1v32_bcs_4u5 | lp_corner_khz | 3.518 | at most 10.0 | met |
| ss_m20C_1v32_bcs_4u5 | vlp_settle_us | 10.76 | at most 30.0 | met |
| ss_m20C_1v32_bcs_4u5 | tap_spacing_mv | 109.9 | no row | printed |
| ss_m20C_1v32_bcs_4u5 | tap_mid_error_mv | 0.8654 | no row | printed |
| ss_m20C_1v32_wcs_5u5 | f0_code0_mhz | 0.4362 | at most 0.75 | met |
| ss_m20C_1v32_bcs_5u5 | f0_code0_mhz | 0.5827 | at most 0.75 | met |
| ss_85C_1v08_wcs_4u5 | f0_code127_mhz | 1.053 | at least 1.3 | missed |
| ss_85C_1v08_wcs_4u5 | phase_margin_deg | 59.59 | at least 45.0 | met |
| ss_85C_1v08_wcs_4u5 | preamp_delay_ns | 0.4397 | at most 0.6 | met |
| ss_85C_1v08_wcs_4u5 | mean_shift_mv | 0.2691 | at most 1.0 | met |
| ss_85C_1v08_wcs_4u5 | pref_step_mv | 0.2931 | at most 1.0 | met |
| ss_85C_1v08_wcs_4u5 | i0_settle_ns | 2.278 | at most 100.0 | met |
| ss_85C_1v08_wcs_4u5 | i0_recover_us | 10.19 | at most 20.0 | met |
| ss_85C_1v08_wcs_4u5 | sat_margin_mv | -75.86 | at least 50.0 | missed |
| ss_85C_1v08_wcs_4u5 | wi_vds_mv | 21.75 | at least 100.0 | missed |
| ss_85C_1v08_wcs_4u5 | u_drift_max_mv | 1.332 | at most 5.0 | met |
| ss_85C_1v08_wcs_4u5 | lp_corner_khz | 2.236 | at most 10.0 | met |
| ss_85C_1v08_wcs_4u5 | vlp_settle_us | 15.43 | at most 30.0 | met |
| ss_85C_1v08_wcs_4u5 | tap_spacing_mv | 89.84 | no row | printed |
| ss_85C_1v08_wcs_4u5 | tap_mid_error_mv | 0.9589 | no row | printed |
| ss_85C_1v08_bcs_4u5 | f0_code127_mhz | 1.263 | at least 1.3 | missed |
| ss_85C_1v08_bcs_4u5 | phase_margin_deg | 53.34 | at least 45.0 | met |
| ss_85C_1v08_bcs_4u5 | preamp_delay_ns | 0.3217 | at most 0.6 | met |
| ss_85C_1v08_bcs_4u5 | mean_shift_mv | 0.3634 | at most 1.0 | met |
| ss_85C_1v08_bcs_4u5 | pref_step_mv | 0.2996 | at most 1.0 | met |
| ss_85C_1v08_bcs_4u5 | i0_settle_ns | 2.278 | at most 100.0 | met |
| ss_85C_1v08_bcs_4u5 | i0_recover_us | 10.18 | at most 20.0 | met |
| ss_85C_1v08_bcs_4u5 | sat_margin_mv | -45.3 | at least 50.0 | missed |
| ss_85C_1v08_bcs_4u5 | wi_vds_mv | 94.22 | at least 100.0 | missed |
| ss_85C_1v08_bcs_4u5 | u_drift_max_mv | 0.9687 | at most 5.0 | met |
| ss_85C_1v08_bcs_4u5 | lp_corner_khz | 4.479 | at most 10.0 | met |
| ss_85C_1v08_bcs_4u5 | vlp_settle_us | 9.04 | at most 30.0 | met |
| ss_85C_1v08_bcs_4u5 | tap_spacing_mv | 89.81 | no row | printed |
| ss_85C_1v08_bcs_4u5 | tap_mid_error_mv | 1.166 | no row | printed |
| ss_85C_1v08_wcs_5u5 | f0_code0_mhz | 0.3228 | at most 0.75 | met |
| ss_85C_1v08_bcs_5u5 | f0_code0_mhz | 0.4206 | at most 0.75 | met |
| ss_85C_1v32_wcs_4u5 | f0_code127_mhz | 1.141 | at least 1.3 | missed |
| ss_85C_1v32_wcs_4u5 | f0_cal_mhz | 1.047 | 0.95 to 1.05 | met |
| ss_85C_1v32_wcs_4u5 | f3db_ratio | 1.467 | 1.21 to 1.33 | missed |
| ss_85C_1v32_wcs_4u5 | cal_time_us | 32.5 | at most 40.0 | met |
| ss_85C_1v32_wcs_4u5 | f0_ac_mhz | 1.05 | 0.95 to 1.05 | met |
| ss_85C_1v32_wcs_4u5 | tone_error_pct | -0.2292 | -0.2 to 0.2 | missed |
| ss_85C_1v32_wcs_4u5 | crossing_asymmetry_ns | -2.465 | -2.0 to 2.0 | missed |
| ss_85C_1v32_wcs_4u5 | phase_margin_deg | 58.1 | at least 45.0 | met |
| ss_85C_1v32_wcs_4u5 | preamp_delay_ns | 0.4311 | at most 0.6 | met |
| ss_85C_1v32_wcs_4u5 | mean_shift_mv | 0.5 | at most 1.0 | met |
| ss_85C_1v32_wcs_4u5 | pref_step_mv | 0.3199 | at most 1.0 | met |
| ss_85C_1v32_wcs_4u5 | i0_settle_ns | 2.008 | at most 100.0 | met |
| ss_85C_1v32_wcs_4u5 | i0_recover_us | 8.347 | at most 20.0 | met |
| ss_85C_1v32_wcs_4u5 | sat_margin_mv | -99.26 | at least 50.0 | missed |
| ss_85C_1v32_wcs_4u5 | wi_vds_mv | 206.5 | at least 100.0 | met |
| ss_85C_1v32_wcs_4u5 | u_drift_max_mv | 1.218 | at most 5.0 | met |
| ss_85C_1v32_wcs_4u5 | lp_corner_khz | 2.237 | at most 10.0 | met |
| ss_85C_1v32_wcs_4u5 | vlp_settle_us | 15.45 | at most 30.0 | met |
| ss_85C_1v32_wcs_4u5 | tap_spacing_mv | 109.9 | no row | printed |
| ss_85C_1v32_wcs_4u5 | tap_mid_error_mv | 0.8603 | no row | printed |
| ss_85C_1v32_bcs_4u5 | f0_code127_mhz | 1.263 | at least 1.3 | missed |
| ss_85C_1v32_bcs_4u5 | phase_margin_deg | 51.64 | at least 45.0 | met |
| ss_85C_1v32_bcs_4u5 | preamp_delay_ns | 0.3135 | at most 0.6 | met |
| ss_85C_1v32_bcs_4u5 | mean_shift_mv | 0.5975 | at most 1.0 | met |
| ss_85C_1v32_bcs_4u5 | pref_step_mv | 0.328 | at most 1.0 | met |
| ss_85C_1v32_bcs_4u5 | i0_settle_ns | 1.995 | at most 100.0 | met |
| ss_85C_1v32_bcs_4u5 | i0_recover_us | 8.332 | at most 20.0 | met |
| ss_85C_1v32_bcs_4u5 | sat_margin_mv | -60.72 | at least 50.0 | missed |
| ss_85C_1v32_bcs_4u5 | wi_vds_mv | 186.4 | at least 100.0 | met |
| ss_85C_1v32_bcs_4u5 | u_drift_max_mv | 0.779 | at most 5.0 | met |
| ss_85C_1v32_bcs_4u5 | lp_corner_khz | 4.478 | at most 10.0 | met |
| ss_85C_1v32_bcs_4u5 | vlp_settle_us | 8.938 | at most 30.0 | met |
| ss_85C_1v32_bcs_4u5 | tap_spacing_mv | 109.8 | no row | printed |
| ss_85C_1v32_bcs_4u5 | tap_mid_error_mv | 1.043 | no row | printed |
| ss_85C_1v32_wcs_5u5 | f0_code0_mhz | 0.3392 | at most 0.75 | met |
| ss_85C_1v32_bcs_5u5 | f0_code0_mhz | 0.4426 | at most 0.75 | met |
| ff_m20C_1v08_bcs_4u5 | f0_code127_mhz | 1.973 | at least 1.3 | met |
| ff_m20C_1v08_bcs_4u5 | phase_margin_deg | 48.33 | at least 45.0 | met |
| ff_m20C_1v08_bcs_4u5 | preamp_delay_ns | 0.3376 | at most 0.6 | met |
| ff_m20C_1v08_bcs_4u5 | mean_shift_mv | 0.5327 | at most 1.0 | met |
| ff_m20C_1v08_bcs_4u5 | pref_step_mv | 0.2695 | at most 1.0 | met |
| ff_m20C_1v08_bcs_4u5 | i0_settle_ns | 1.656 | at most 100.0 | met |
| ff_m20C_1v08_bcs_4u5 | i0_recover_us | 7.407 | at most 20.0 | met |
| ff_m20C_1v08_bcs_4u5 | sat_margin_mv | -30.01 | at least 50.0 | missed |
| ff_m20C_1v08_bcs_4u5 | wi_vds_mv | 194.4 | at least 100.0 | met |
| ff_m20C_1v08_bcs_4u5 | u_drift_max_mv | 0.1635 | at most 5.0 | met |
| ff_m20C_1v08_bcs_4u5 | lp_corner_khz | 3.523 | at most 10.0 | met |
| ff_m20C_1v08_bcs_4u5 | vlp_settle_us | 10.47 | at most 30.0 | met |
| ff_m20C_1v08_bcs_4u5 | tap_spacing_mv | 89.85 | no row | printed |
| ff_m20C_1v08_bcs_4u5 | tap_mid_error_mv | 0.8978 | no row | printed |
| ff_m20C_1v08_wcs_4u5 | f0_code127_mhz | 1.7 | at least 1.3 | met |
| ff_m20C_1v08_wcs_4u5 | phase_margin_deg | 55.44 | at least 45.0 | met |
| ff_m20C_1v08_wcs_4u5 | preamp_delay_ns | 0.448 | at most 0.6 | met |
| ff_m20C_1v08_wcs_4u5 | mean_shift_mv | 0.2977 | at most 1.0 | met |
| ff_m20C_1v08_wcs_4u5 | pref_step_mv | 0.2638 | at most 1.0 | met |
| ff_m20C_1v08_wcs_4u5 | i0_settle_ns | 1.658 | at most 100.0 | met |
| ff_m20C_1v08_wcs_4u5 | i0_recover_us | 7.418 | at most 20.0 | met |
| ff_m20C_1v08_wcs_4u5 | sat_margin_mv | -41.61 | at least 50.0 | missed |
| ff_m20C_1v08_wcs_4u5 | wi_vds_mv | 206.2 | at least 100.0 | met |
| ff_m20C_1v08_wcs_4u5 | u_drift_max_mv | 0.3316 | at most 5.0 | met |
| ff_m20C_1v08_wcs_4u5 | lp_corner_khz | 1.76 | at most 10.0 | met |
| ff_m20C_1v08_wcs_4u5 | vlp_settle_us | 18.54 | at most 30.0 | met |
| ff_m20C_1v08_wcs_4u5 | tap_spacing_mv | 89.88 | no row | printed |
| ff_m20C_1v08_wcs_4u5 | tap_mid_error_mv | 0.757 | no row | printed |
| ff_m20C_1v08_bcs_5u5 | f0_code0_mhz | 0.5886 | at most 0.75 | met |
| ff_m20C_1v08_bcs_5u5 | f0_cal_mhz | 0.9444 | 0.95 to 1.05 | missed |
| ff_m20C_1v08_bcs_5u5 | f3db_ratio | 1.135 | 1.21 to 1.33 | missed |
| ff_m20C_1v08_bcs_5u5 | cal_time_us | 32.5 | at most 40.0 | met |
| ff_m20C_1v08_bcs_5u5 | f0_ac_mhz | 0.9415 | 0.95 to 1.05 | missed |
| ff_m20C_1v08_bcs_5u5 | tone_error_pct | 0.3048 | -0.2 to 0.2 | missed |
| ff_m20C_1v08_bcs_5u5 | crossing_asymmetry_ns | -1.609 | -2.0 to 2.0 | met |
| ff_m20C_1v08_wcs_5u5 | f0_code0_mhz | 0.4381 | at most 0.75 | met |
| ff_m20C_1v32_bcs_4u5 | f0_code127_mhz | 2.074 | at least 1.3 | met |
| ff_m20C_1v32_bcs_4u5 | phase_margin_deg | 47.19 | at least 45.0 | met |
| ff_m20C_1v32_bcs_4u5 | preamp_delay_ns | 0.3297 | at most 0.6 | met |
| ff_m20C_1v32_bcs_4u5 | mean_shift_mv | 0.8223 | at most 1.0 | met |
| ff_m20C_1v32_bcs_4u5 | pref_step_mv | 0.2982 | at most 1.0 | met |
| ff_m20C_1v32_bcs_4u5 | i0_settle_ns | 1.552 | at most 100.0 | met |
| ff_m20C_1v32_bcs_4u5 | i0_recover_us | 6.897 | at most 20.0 | met |
| ff_m20C_1v32_bcs_4u5 | sat_margin_mv | -74.13 | at least 50.0 | missed |
| ff_m20C_1v32_bcs_4u5 | wi_vds_mv | 177.9 | at least 100.0 | met |
| ff_m20C_1v32_bcs_4u5 | u_drift_max_mv | 0.5274 | at most 5.0 | met |
| ff_m20C_1v32_bcs_4u5 | lp_corner_khz | 3.528 | at most 10.0 | met |
| ff_m20C_1v32_bcs_4u5 | vlp_settle_us | 10.61 | at most 30.0 | met |
| ff_m20C_1v32_bcs_4u5 | tap_spacing_mv | 109.9 | no row | printed |
| ff_m20C_1v32_bcs_4u5 | tap_mid_error_mv | 0.8536 | no row | printed |
| ff_m20C_1v32_wcs_4u5 | f0_code127_mhz | 1.794 | at least 1.3 | met |
| ff_m20C_1v32_wcs_4u5 | phase_margin_deg | 54.45 | at least 45.0 | met |
| ff_m20C_1v32_wcs_4u5 | preamp_delay_ns | 0.4406 | at most 0.6 | met |
| ff_m20C_1v32_wcs_4u5 | mean_shift_mv | 0.5495 | at most 1.0 | met |
| ff_m20C_1v32_wcs_4u5 | pref_step_mv | 0.2925 | at most 1.0 | met |
| ff_m20C_1v32_wcs_4u5 | i0_settle_ns | 1.554 | at most 100.0 | met |
| ff_m20C_1v32_wcs_4u5 | i0_recover_us | 6.909 | at most 20.0 | met |
| ff_m20C_1v32_wcs_4u5 | sat_margin_mv | -69.68 | at least 50.0 | missed |
| ff_m20C_1v32_wcs_4u5 | wi_vds_mv | 197.5 | at least 100.0 | met |
| ff_m20C_1v32_wcs_4u5 | u_drift_max_mv | 0.8155 | at most 5.0 | met |
| ff_m20C_1v32_wcs_4u5 | lp_corner_khz | 1.764 | at most 10.0 | met |
| ff_m20C_1v32_wcs_4u5 | vlp_settle_us | 18.9 | at most 30.0 | met |
| ff_m20C_1v32_wcs_4u5 | tap_spacing_mv | 109.9 | no row | printed |
| ff_m20C_1v32_wcs_4u5 | tap_mid_error_mv | 0.7306 | no row | printed |
| ff_m20C_1v32_bcs_5u5 | f0_code0_mhz | 0.6262 | at most 0.75 | met |
| ff_m20C_1v32_wcs_5u5 | f0_code0_mhz | 0.4677 | at most 0.75 | met |
| ff_85C_1v08_bcs_4u5 | f0_code127_mhz | 1.391 | at least 1.3 | met |
| ff_85C_1v08_bcs_4u5 | phase_margin_deg | 52.15 | at least 45.0 | met |
| ff_85C_1v08_bcs_4u5 | preamp_delay_ns | 0.3182 | at most 0.6 | met |
| ff_85C_1v08_bcs_4u5 | mean_shift_mv | 0.4903 | at most 1.0 | met |
| ff_85C_1v08_bcs_4u5 | pref_step_mv | 0.2426 | at most 1.0 | met |
| ff_85C_1v08_bcs_4u5 | i0_settle_ns | 1.966 | at most 100.0 | met |
| ff_85C_1v08_bcs_4u5 | i0_recover_us | 8.128 | at most 20.0 | met |
| ff_85C_1v08_bcs_4u5 | sat_margin_mv | -92.3 | at least 50.0 | missed |
| ff_85C_1v08_bcs_4u5 | wi_vds_mv | 116.7 | at least 100.0 | met |
| ff_85C_1v08_bcs_4u5 | u_drift_max_mv | 0.5741 | at most 5.0 | met |
| ff_85C_1v08_bcs_4u5 | lp_corner_khz | 4.489 | at most 10.0 | met |
| ff_85C_1v08_bcs_4u5 | vlp_settle_us | 8.72 | at most 30.0 | met |
| ff_85C_1v08_bcs_4u5 | tap_spacing_mv | 89.83 | no row | printed |
| ff_85C_1v08_bcs_4u5 | tap_mid_error_mv | 1.047 | no row | printed |
| ff_85C_1v08_wcs_4u5 | f0_code127_mhz | 1.193 | at least 1.3 | missed |
| ff_85C_1v08_wcs_4u5 | phase_margin_deg | 58.55 | at least 45.0 | met |
| ff_85C_1v08_wcs_4u5 | preamp_delay_ns | 0.4256 | at most 0.6 | met |
| ff_85C_1v08_wcs_4u5 | mean_shift_mv | 0.3522 | at most 1.0 | met |
| ff_85C_1v08_wcs_4u5 | pref_step_mv | 0.2472 | at most 1.0 | met |
| ff_85C_1v08_wcs_4u5 | i0_settle_ns | 1.96 | at most 100.0 | met |
| ff_85C_1v08_wcs_4u5 | i0_recover_us | 8.142 | at most 20.0 | met |
| ff_85C_1v08_wcs_4u5 | sat_margin_mv | -87.47 | at least 50.0 | missed |
| ff_85C_1v08_wcs_4u5 | wi_vds_mv | 117 | at least 100.0 | met |
| ff_85C_1v08_wcs_4u5 | u_drift_max_mv | 0.9377 | at most 5.0 | met |
| ff_85C_1v08_wcs_4u5 | lp_corner_khz | 2.246 | at most 10.0 | met |
| ff_85C_1v08_wcs_4u5 | vlp_settle_us | 15.03 | at most 30.0 | met |
| ff_85C_1v08_wcs_4u5 | tap_spacing_mv | 89.86 | no row | printed |
| ff_85C_1v08_wcs_4u5 | tap_mid_error_mv | 0.8648 | no row | printed |
| ff_85C_1v08_bcs_5u5 | f0_code0_mhz | 0.4456 | at most 0.75 | met |
| ff_85C_1v08_wcs_5u5 | f0_code0_mhz | 0.3408 | at most 0.75 | met |
| ff_85C_1v32_bcs_4u5 | f0_code127_mhz | 1.364 | at least 1.3 | met |
| ff_85C_1v32_bcs_4u5 | phase_margin_deg | 51.17 | at least 45.0 | met |
| ff_85C_1v32_bcs_4u5 | preamp_delay_ns | 0.3112 | at most 0.6 | met |
| ff_85C_1v32_bcs_4u5 | mean_shift_mv | 0.7577 | at most 1.0 | met |
| ff_85C_1v32_bcs_4u5 | pref_step_mv | 0.2837 | at most 1.0 | met |
| ff_85C_1v32_bcs_4u5 | i0_settle_ns | 1.943 | at most 100.0 | met |
| ff_85C_1v32_bcs_4u5 | i0_recover_us | 7.888 | at most 20.0 | met |
| ff_85C_1v32_bcs_4u5 | sat_margin_mv | -113.4 | at least 50.0 | missed |
| ff_85C_1v32_bcs_4u5 | wi_vds_mv | 103 | at least 100.0 | met |
| ff_85C_1v32_bcs_4u5 | u_drift_max_mv | 0.4739 | at most 5.0 | met |
| ff_85C_1v32_bcs_4u5 | lp_corner_khz | 4.498 | at most 10.0 | met |
| ff_85C_1v32_bcs_4u5 | vlp_settle_us | 8.857 | at most 30.0 | met |
| ff_85C_1v32_bcs_4u5 | tap_spacing_mv | 109.8 | no row | printed |
| ff_85C_1v32_bcs_4u5 | tap_mid_error_mv | 1.028 | no row | printed |
| ff_85C_1v32_wcs_4u5 | f0_code127_mhz | 1.218 | at least 1.3 | missed |
| ff_85C_1v32_wcs_4u5 | phase_margin_deg | 57.72 | at least 45.0 | met |
| ff_85C_1v32_wcs_4u5 | preamp_delay_ns | 0.4187 | at most 0.6 | met |
| ff_85C_1v32_wcs_4u5 | mean_shift_mv | 0.5821 | at most 1.0 | met |
| ff_85C_1v32_wcs_4u5 | pref_step_mv | 0.2797 | at most 1.0 | met |
| ff_85C_1v32_wcs_4u5 | i0_settle_ns | 1.924 | at most 100.0 | met |
| ff_85C_1v32_wcs_4u5 | i0_recover_us | 7.903 | at most 20.0 | met |
| ff_85C_1v32_wcs_4u5 | sat_margin_mv | -106.2 | at least 50.0 | missed |
| ff_85C_1v32_wcs_4u5 | wi_vds_mv | 122.8 | at least 100.0 | met |
| ff_85C_1v32_wcs_4u5 | u_drift_max_mv | 0.9006 | at most 5.0 | met |
| ff_85C_1v32_wcs_4u5 | lp_corner_khz | 2.254 | at most 10.0 | met |
| ff_85C_1v32_wcs_4u5 | vlp_settle_us | 15.35 | at most 30.0 | met |
| ff_85C_1v32_wcs_4u5 | tap_spacing_mv | 109.9 | no row | printed |
| ff_85C_1v32_wcs_4u5 | tap_mid_error_mv | 0.8523 | no row | printed |
| ff_85C_1v32_bcs_5u5 | f0_code0_mhz | 0.4672 | at most 0.75 | met |
| ff_85C_1v32_wcs_5u5 | f0_code0_mhz | 0.3568 | at most 0.75 | met |

Rows missed or not measured: 31.

## Runs that failed

- calibration ff_85C_1v08_wcs_4u5: the command of bench calibration exited with 1: measure: ngspice exited with 1 on calibration.sp; see build/crossings/calibration/spec/calibration/ff_85C_1v08_wcs_4u5/command.log
- calibration ff_85C_1v32_wcs_4u5: the command of bench calibration exited with 1: measure: ngspice exited with 1 on calibration.sp; see build/crossings/calibration/spec/calibration/ff_85C_1v32_wcs_4u5/command.log
