# Crossings of the box

This file is written by `make crossings` (scripts/crossings.py) from the logs of the runs it lists, with the
drawn core on its extraction and the other blocks on their schematics, as signoff/lift.toml simulates them.
The limits are those of the specification's rows and of the project's rows for the same figures. Each crossing is a process corner (ss, ff) at a temperature end (-20, 85 C) and a supply end (1.08,
1.32 V), with resistors, capacitors and HBTs at the transistors' own end (wcs with ss, bcs with ff) and at the
other, and iref at 4.5 uA or 5.5 uA. The tuning rows are judged at the iref that hurts them (4.5 uA for code
127, 5.5 uA for code 0). The calibration bench runs at the four crossings named in the script, where the X path
has the least headroom and the tone's trough is least square law. The block benches with rows of their own
(stability, comparator, dac, headroom) run at the sixteen crossings with iref at 4.5 uA.

## Command

    make crossings

## Rows at each crossing

| Crossing | Row | Figure | Limit | Status |
|---|---|---|---|---|
| ss_m20C_1v08_wcs_4u5 | f0_code127_mhz | 1.594 | at least 1.3 | met |
| ss_m20C_1v08_wcs_4u5 | phase_margin_deg | 57.39 | at least 45.0 | met |
| ss_m20C_1v08_wcs_4u5 | preamp_delay_ns | 0.4771 | at most 0.6 | met |
| ss_m20C_1v08_wcs_4u5 | mean_shift_mv | 0.2322 | at most 1.0 | met |
| ss_m20C_1v08_wcs_4u5 | pref_step_mv | 0.007468 | at most 1.0 | met |
| ss_m20C_1v08_wcs_4u5 | i0_settle_ns | 1.634 | at most 100.0 | met |
| ss_m20C_1v08_wcs_4u5 | sat_margin_mv | -32.41 | at least 50.0 | missed |
| ss_m20C_1v08_wcs_4u5 | wi_vds_mv | 198.2 | at least 100.0 | met |
| ss_m20C_1v08_bcs_4u5 | f0_code127_mhz | 1.859 | at least 1.3 | met |
| ss_m20C_1v08_bcs_4u5 | phase_margin_deg | 50.47 | at least 45.0 | met |
| ss_m20C_1v08_bcs_4u5 | preamp_delay_ns | 0.346 | at most 0.6 | met |
| ss_m20C_1v08_bcs_4u5 | mean_shift_mv | 0.3802 | at most 1.0 | met |
| ss_m20C_1v08_bcs_4u5 | pref_step_mv | 0.007277 | at most 1.0 | met |
| ss_m20C_1v08_bcs_4u5 | i0_settle_ns | 1.631 | at most 100.0 | met |
| ss_m20C_1v08_bcs_4u5 | sat_margin_mv | -34.36 | at least 50.0 | missed |
| ss_m20C_1v08_bcs_4u5 | wi_vds_mv | 197.5 | at least 100.0 | met |
| ss_m20C_1v08_wcs_5u5 | f0_code0_mhz | 0.4063 | at most 0.75 | met |
| ss_m20C_1v08_bcs_5u5 | f0_code0_mhz | 0.5436 | at most 0.75 | met |
| ss_m20C_1v32_wcs_4u5 | f0_code127_mhz | 1.688 | at least 1.3 | met |
| ss_m20C_1v32_wcs_4u5 | phase_margin_deg | 55.27 | at least 45.0 | met |
| ss_m20C_1v32_wcs_4u5 | preamp_delay_ns | 0.468 | at most 0.6 | met |
| ss_m20C_1v32_wcs_4u5 | mean_shift_mv | 0.4762 | at most 1.0 | met |
| ss_m20C_1v32_wcs_4u5 | pref_step_mv | 0.008394 | at most 1.0 | met |
| ss_m20C_1v32_wcs_4u5 | i0_settle_ns | 1.364 | at most 100.0 | met |
| ss_m20C_1v32_wcs_4u5 | sat_margin_mv | -60.41 | at least 50.0 | missed |
| ss_m20C_1v32_wcs_4u5 | wi_vds_mv | 283.9 | at least 100.0 | met |
| ss_m20C_1v32_bcs_4u5 | f0_code127_mhz | 1.931 | at least 1.3 | met |
| ss_m20C_1v32_bcs_4u5 | phase_margin_deg | 48.09 | at least 45.0 | met |
| ss_m20C_1v32_bcs_4u5 | preamp_delay_ns | 0.3378 | at most 0.6 | met |
| ss_m20C_1v32_bcs_4u5 | mean_shift_mv | 0.6759 | at most 1.0 | met |
| ss_m20C_1v32_bcs_4u5 | pref_step_mv | 0.008397 | at most 1.0 | met |
| ss_m20C_1v32_bcs_4u5 | i0_settle_ns | 1.38 | at most 100.0 | met |
| ss_m20C_1v32_bcs_4u5 | sat_margin_mv | -63.24 | at least 50.0 | missed |
| ss_m20C_1v32_bcs_4u5 | wi_vds_mv | 266.7 | at least 100.0 | met |
| ss_m20C_1v32_wcs_5u5 | f0_code0_mhz | 0.439 | at most 0.75 | met |
| ss_m20C_1v32_bcs_5u5 | f0_code0_mhz | 0.5839 | at most 0.75 | met |
| ss_85C_1v08_wcs_4u5 | f0_code127_mhz | 1.056 | at least 1.3 | missed |
| ss_85C_1v08_wcs_4u5 | f0_cal_mhz | 1.035 | 0.95 to 1.05 | met |
| ss_85C_1v08_wcs_4u5 | f3db_ratio | 1.562 | 1.21 to 1.33 | missed |
| ss_85C_1v08_wcs_4u5 | cal_time_us | 33.25 | at most 40.0 | met |
| ss_85C_1v08_wcs_4u5 | f0_ac_mhz | 1.04 | 0.95 to 1.05 | met |
| ss_85C_1v08_wcs_4u5 | tone_error_pct | -0.4946 | -0.2 to 0.2 | missed |
| ss_85C_1v08_wcs_4u5 | crossing_asymmetry_ns | 0.5555 | -2.0 to 2.0 | met |
| ss_85C_1v08_wcs_4u5 | phase_margin_deg | 59.59 | at least 45.0 | met |
| ss_85C_1v08_wcs_4u5 | preamp_delay_ns | 0.4397 | at most 0.6 | met |
| ss_85C_1v08_wcs_4u5 | mean_shift_mv | 0.2691 | at most 1.0 | met |
| ss_85C_1v08_wcs_4u5 | pref_step_mv | 0.006436 | at most 1.0 | met |
| ss_85C_1v08_wcs_4u5 | i0_settle_ns | 1.744 | at most 100.0 | met |
| ss_85C_1v08_wcs_4u5 | sat_margin_mv | -75.64 | at least 50.0 | missed |
| ss_85C_1v08_wcs_4u5 | wi_vds_mv | 22.16 | at least 100.0 | missed |
| ss_85C_1v08_bcs_4u5 | f0_code127_mhz | 1.265 | at least 1.3 | missed |
| ss_85C_1v08_bcs_4u5 | phase_margin_deg | 53.34 | at least 45.0 | met |
| ss_85C_1v08_bcs_4u5 | preamp_delay_ns | 0.3217 | at most 0.6 | met |
| ss_85C_1v08_bcs_4u5 | mean_shift_mv | 0.3634 | at most 1.0 | met |
| ss_85C_1v08_bcs_4u5 | pref_step_mv | 0.006522 | at most 1.0 | met |
| ss_85C_1v08_bcs_4u5 | i0_settle_ns | 1.737 | at most 100.0 | met |
| ss_85C_1v08_bcs_4u5 | sat_margin_mv | -45.67 | at least 50.0 | missed |
| ss_85C_1v08_bcs_4u5 | wi_vds_mv | 93.14 | at least 100.0 | missed |
| ss_85C_1v08_wcs_5u5 | f0_code0_mhz | 0.3219 | at most 0.75 | met |
| ss_85C_1v08_bcs_5u5 | f0_code0_mhz | 0.4178 | at most 0.75 | met |
| ss_85C_1v32_wcs_4u5 | f0_code127_mhz | 1.148 | at least 1.3 | missed |
| ss_85C_1v32_wcs_4u5 | phase_margin_deg | 58.1 | at least 45.0 | met |
| ss_85C_1v32_wcs_4u5 | preamp_delay_ns | 0.4311 | at most 0.6 | met |
| ss_85C_1v32_wcs_4u5 | mean_shift_mv | 0.5 | at most 1.0 | met |
| ss_85C_1v32_wcs_4u5 | pref_step_mv | 0.007478 | at most 1.0 | met |
| ss_85C_1v32_wcs_4u5 | i0_settle_ns | 1.508 | at most 100.0 | met |
| ss_85C_1v32_wcs_4u5 | sat_margin_mv | -98.38 | at least 50.0 | missed |
| ss_85C_1v32_wcs_4u5 | wi_vds_mv | 206.4 | at least 100.0 | met |
| ss_85C_1v32_bcs_4u5 | f0_code127_mhz | 1.265 | at least 1.3 | missed |
| ss_85C_1v32_bcs_4u5 | phase_margin_deg | 51.64 | at least 45.0 | met |
| ss_85C_1v32_bcs_4u5 | preamp_delay_ns | 0.3135 | at most 0.6 | met |
| ss_85C_1v32_bcs_4u5 | mean_shift_mv | 0.5975 | at most 1.0 | met |
| ss_85C_1v32_bcs_4u5 | pref_step_mv | 0.007298 | at most 1.0 | met |
| ss_85C_1v32_bcs_4u5 | i0_settle_ns | 1.497 | at most 100.0 | met |
| ss_85C_1v32_bcs_4u5 | sat_margin_mv | -60.67 | at least 50.0 | missed |
| ss_85C_1v32_bcs_4u5 | wi_vds_mv | 187.2 | at least 100.0 | met |
| ss_85C_1v32_wcs_5u5 | f0_code0_mhz | 0.34 | at most 0.75 | met |
| ss_85C_1v32_bcs_5u5 | f0_code0_mhz | 0.4417 | at most 0.75 | met |
| ff_m20C_1v08_bcs_4u5 | f0_code127_mhz | 1.986 | at least 1.3 | met |
| ff_m20C_1v08_bcs_4u5 | phase_margin_deg | 48.33 | at least 45.0 | met |
| ff_m20C_1v08_bcs_4u5 | preamp_delay_ns | 0.3376 | at most 0.6 | met |
| ff_m20C_1v08_bcs_4u5 | mean_shift_mv | 0.5327 | at most 1.0 | met |
| ff_m20C_1v08_bcs_4u5 | pref_step_mv | 0.007151 | at most 1.0 | met |
| ff_m20C_1v08_bcs_4u5 | i0_settle_ns | 1.301 | at most 100.0 | met |
| ff_m20C_1v08_bcs_4u5 | sat_margin_mv | -30.13 | at least 50.0 | missed |
| ff_m20C_1v08_bcs_4u5 | wi_vds_mv | 194.5 | at least 100.0 | met |
| ff_m20C_1v08_wcs_4u5 | f0_code127_mhz | 1.713 | at least 1.3 | met |
| ff_m20C_1v08_wcs_4u5 | phase_margin_deg | 55.44 | at least 45.0 | met |
| ff_m20C_1v08_wcs_4u5 | preamp_delay_ns | 0.448 | at most 0.6 | met |
| ff_m20C_1v08_wcs_4u5 | mean_shift_mv | 0.2977 | at most 1.0 | met |
| ff_m20C_1v08_wcs_4u5 | pref_step_mv | 0.007088 | at most 1.0 | met |
| ff_m20C_1v08_wcs_4u5 | i0_settle_ns | 1.332 | at most 100.0 | met |
| ff_m20C_1v08_wcs_4u5 | sat_margin_mv | -40.71 | at least 50.0 | missed |
| ff_m20C_1v08_wcs_4u5 | wi_vds_mv | 206.2 | at least 100.0 | met |
| ff_m20C_1v08_bcs_5u5 | f0_code0_mhz | 0.5893 | at most 0.75 | met |
| ff_m20C_1v08_wcs_5u5 | f0_code0_mhz | 0.4405 | at most 0.75 | met |
| ff_m20C_1v32_bcs_4u5 | f0_code127_mhz | 2.092 | at least 1.3 | met |
| ff_m20C_1v32_bcs_4u5 | phase_margin_deg | 47.19 | at least 45.0 | met |
| ff_m20C_1v32_bcs_4u5 | preamp_delay_ns | 0.3297 | at most 0.6 | met |
| ff_m20C_1v32_bcs_4u5 | mean_shift_mv | 0.8223 | at most 1.0 | met |
| ff_m20C_1v32_bcs_4u5 | pref_step_mv | 0.007998 | at most 1.0 | met |
| ff_m20C_1v32_bcs_4u5 | i0_settle_ns | 1.112 | at most 100.0 | met |
| ff_m20C_1v32_bcs_4u5 | sat_margin_mv | -74.17 | at least 50.0 | missed |
| ff_m20C_1v32_bcs_4u5 | wi_vds_mv | 177.9 | at least 100.0 | met |
| ff_m20C_1v32_wcs_4u5 | f0_code127_mhz | 1.812 | at least 1.3 | met |
| ff_m20C_1v32_wcs_4u5 | phase_margin_deg | 54.45 | at least 45.0 | met |
| ff_m20C_1v32_wcs_4u5 | preamp_delay_ns | 0.4406 | at most 0.6 | met |
| ff_m20C_1v32_wcs_4u5 | mean_shift_mv | 0.5495 | at most 1.0 | met |
| ff_m20C_1v32_wcs_4u5 | pref_step_mv | 0.00797 | at most 1.0 | met |
| ff_m20C_1v32_wcs_4u5 | i0_settle_ns | 1.112 | at most 100.0 | met |
| ff_m20C_1v32_wcs_4u5 | sat_margin_mv | -68.95 | at least 50.0 | missed |
| ff_m20C_1v32_wcs_4u5 | wi_vds_mv | 197.5 | at least 100.0 | met |
| ff_m20C_1v32_bcs_5u5 | f0_code0_mhz | 0.63 | at most 0.75 | met |
| ff_m20C_1v32_bcs_5u5 | f0_cal_mhz | 0.9768 | 0.95 to 1.05 | met |
| ff_m20C_1v32_bcs_5u5 | f3db_ratio | 1.101 | 1.21 to 1.33 | missed |
| ff_m20C_1v32_bcs_5u5 | cal_time_us | 33.25 | at most 40.0 | met |
| ff_m20C_1v32_bcs_5u5 | f0_ac_mhz | 0.9739 | 0.95 to 1.05 | met |
| ff_m20C_1v32_bcs_5u5 | tone_error_pct | 0.3043 | -0.2 to 0.2 | missed |
| ff_m20C_1v32_bcs_5u5 | crossing_asymmetry_ns | 5.197 | -2.0 to 2.0 | missed |
| ff_m20C_1v32_wcs_5u5 | f0_code0_mhz | 0.4729 | at most 0.75 | met |
| ff_85C_1v08_bcs_4u5 | f0_code127_mhz | 1.398 | at least 1.3 | met |
| ff_85C_1v08_bcs_4u5 | phase_margin_deg | 52.15 | at least 45.0 | met |
| ff_85C_1v08_bcs_4u5 | preamp_delay_ns | 0.3182 | at most 0.6 | met |
| ff_85C_1v08_bcs_4u5 | mean_shift_mv | 0.4903 | at most 1.0 | met |
| ff_85C_1v08_bcs_4u5 | pref_step_mv | 0.006118 | at most 1.0 | met |
| ff_85C_1v08_bcs_4u5 | i0_settle_ns | 1.342 | at most 100.0 | met |
| ff_85C_1v08_bcs_4u5 | sat_margin_mv | -92.22 | at least 50.0 | missed |
| ff_85C_1v08_bcs_4u5 | wi_vds_mv | 116.6 | at least 100.0 | met |
| ff_85C_1v08_wcs_4u5 | f0_code127_mhz | 1.201 | at least 1.3 | missed |
| ff_85C_1v08_wcs_4u5 | f0_cal_mhz | 1.011 | 0.95 to 1.05 | met |
| ff_85C_1v08_wcs_4u5 | f3db_ratio | 1.442 | 1.21 to 1.33 | missed |
| ff_85C_1v08_wcs_4u5 | cal_time_us | 33.5 | at most 40.0 | met |
| ff_85C_1v08_wcs_4u5 | f0_ac_mhz | 1.015 | 0.95 to 1.05 | met |
| ff_85C_1v08_wcs_4u5 | tone_error_pct | -0.3463 | -0.2 to 0.2 | missed |
| ff_85C_1v08_wcs_4u5 | crossing_asymmetry_ns | -1.495 | -2.0 to 2.0 | met |
| ff_85C_1v08_wcs_4u5 | phase_margin_deg | 58.55 | at least 45.0 | met |
| ff_85C_1v08_wcs_4u5 | preamp_delay_ns | 0.4256 | at most 0.6 | met |
| ff_85C_1v08_wcs_4u5 | mean_shift_mv | 0.3522 | at most 1.0 | met |
| ff_85C_1v08_wcs_4u5 | pref_step_mv | 0.006155 | at most 1.0 | met |
| ff_85C_1v08_wcs_4u5 | i0_settle_ns | 1.35 | at most 100.0 | met |
| ff_85C_1v08_wcs_4u5 | sat_margin_mv | -86.74 | at least 50.0 | missed |
| ff_85C_1v08_wcs_4u5 | wi_vds_mv | 119 | at least 100.0 | met |
| ff_85C_1v08_bcs_5u5 | f0_code0_mhz | 0.4447 | at most 0.75 | met |
| ff_85C_1v08_wcs_5u5 | f0_code0_mhz | 0.3417 | at most 0.75 | met |
| ff_85C_1v32_bcs_4u5 | f0_code127_mhz | 1.365 | at least 1.3 | met |
| ff_85C_1v32_bcs_4u5 | phase_margin_deg | 51.17 | at least 45.0 | met |
| ff_85C_1v32_bcs_4u5 | preamp_delay_ns | 0.3112 | at most 0.6 | met |
| ff_85C_1v32_bcs_4u5 | mean_shift_mv | 0.7577 | at most 1.0 | met |
| ff_85C_1v32_bcs_4u5 | pref_step_mv | 0.007195 | at most 1.0 | met |
| ff_85C_1v32_bcs_4u5 | i0_settle_ns | 1.18 | at most 100.0 | met |
| ff_85C_1v32_bcs_4u5 | sat_margin_mv | -113.4 | at least 50.0 | missed |
| ff_85C_1v32_bcs_4u5 | wi_vds_mv | 101.8 | at least 100.0 | met |
| ff_85C_1v32_wcs_4u5 | f0_code127_mhz | 1.228 | at least 1.3 | missed |
| ff_85C_1v32_wcs_4u5 | phase_margin_deg | 57.72 | at least 45.0 | met |
| ff_85C_1v32_wcs_4u5 | preamp_delay_ns | 0.4187 | at most 0.6 | met |
| ff_85C_1v32_wcs_4u5 | mean_shift_mv | 0.5821 | at most 1.0 | met |
| ff_85C_1v32_wcs_4u5 | pref_step_mv | 0.007178 | at most 1.0 | met |
| ff_85C_1v32_wcs_4u5 | i0_settle_ns | 1.183 | at most 100.0 | met |
| ff_85C_1v32_wcs_4u5 | sat_margin_mv | -106.2 | at least 50.0 | missed |
| ff_85C_1v32_wcs_4u5 | wi_vds_mv | 122.8 | at least 100.0 | met |
| ff_85C_1v32_bcs_5u5 | f0_code0_mhz | 0.4681 | at most 0.75 | met |
| ff_85C_1v32_bcs_5u5 | f0_cal_mhz | 0.9731 | 0.95 to 1.05 | met |
| ff_85C_1v32_bcs_5u5 | f3db_ratio | 1.259 | 1.21 to 1.33 | met |
| ff_85C_1v32_bcs_5u5 | cal_time_us | 33.5 | at most 40.0 | met |
| ff_85C_1v32_bcs_5u5 | f0_ac_mhz | 0.9727 | 0.95 to 1.05 | met |
| ff_85C_1v32_bcs_5u5 | tone_error_pct | 0.04502 | -0.2 to 0.2 | met |
| ff_85C_1v32_bcs_5u5 | crossing_asymmetry_ns | 0.7299 | -2.0 to 2.0 | met |
| ff_85C_1v32_wcs_5u5 | f0_code0_mhz | 0.3593 | at most 0.75 | met |

Rows missed or not measured: 31.
