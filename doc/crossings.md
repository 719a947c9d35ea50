# Crossings of the box

This file is written by `make crossings` (scripts/crossings.py) from the logs of the runs it lists, with the
drawn core on its extraction and the other blocks on their schematics, as signoff/lift.toml simulates them.
The limits are those of the specification's rows and of the project's rows for the same figures. Each crossing is a process corner (ss, ff) at a temperature end (-20, 85 C) and a supply end (1.08,
1.32 V), with resistors, capacitors and HBTs at the transistors' own end (wcs with ss, bcs with ff) and at the
other, and iref at 4.5 uA or 5.5 uA. The tuning rows are judged at the iref that hurts them (4.5 uA for code
127, 5.5 uA for code 0). The calibration bench runs at the four crossings named in the script, where the X path
has the least headroom and the tone's trough is least square law.

## Command

    make crossings

## Rows at each crossing

| Crossing | Row | Figure | Limit | Status |
|---|---|---|---|---|
| ss_m20C_1v08_wcs_4u5 | f0_code127_mhz | 1.594 | at least 1.3 | met |
| ss_m20C_1v08_bcs_4u5 | f0_code127_mhz | 1.859 | at least 1.3 | met |
| ss_m20C_1v08_wcs_5u5 | f0_code0_mhz | 0.4063 | at most 0.75 | met |
| ss_m20C_1v08_bcs_5u5 | f0_code0_mhz | 0.5436 | at most 0.75 | met |
| ss_m20C_1v32_wcs_4u5 | f0_code127_mhz | 1.688 | at least 1.3 | met |
| ss_m20C_1v32_bcs_4u5 | f0_code127_mhz | 1.931 | at least 1.3 | met |
| ss_m20C_1v32_wcs_5u5 | f0_code0_mhz | 0.439 | at most 0.75 | met |
| ss_m20C_1v32_bcs_5u5 | f0_code0_mhz | 0.5839 | at most 0.75 | met |
| ss_85C_1v08_wcs_4u5 | f0_code127_mhz | 1.056 | at least 1.3 | missed |
| ss_85C_1v08_wcs_4u5 | f0_cal_mhz | 1.035 | 0.95 to 1.05 | met |
| ss_85C_1v08_wcs_4u5 | f3db_ratio | 1.562 | 1.21 to 1.33 | missed |
| ss_85C_1v08_wcs_4u5 | cal_time_us | 33.25 | at most 40.0 | met |
| ss_85C_1v08_wcs_4u5 | f0_ac_mhz | 1.04 | 0.95 to 1.05 | met |
| ss_85C_1v08_wcs_4u5 | tone_error_pct | -0.4946 | -0.2 to 0.2 | missed |
| ss_85C_1v08_wcs_4u5 | crossing_asymmetry_ns | 0.5555 | -2.0 to 2.0 | met |
| ss_85C_1v08_bcs_4u5 | f0_code127_mhz | 1.265 | at least 1.3 | missed |
| ss_85C_1v08_wcs_5u5 | f0_code0_mhz | 0.3219 | at most 0.75 | met |
| ss_85C_1v08_bcs_5u5 | f0_code0_mhz | 0.4178 | at most 0.75 | met |
| ss_85C_1v32_wcs_4u5 | f0_code127_mhz | 1.148 | at least 1.3 | missed |
| ss_85C_1v32_bcs_4u5 | f0_code127_mhz | 1.265 | at least 1.3 | missed |
| ss_85C_1v32_wcs_5u5 | f0_code0_mhz | 0.34 | at most 0.75 | met |
| ss_85C_1v32_bcs_5u5 | f0_code0_mhz | 0.4417 | at most 0.75 | met |
| ff_m20C_1v08_bcs_4u5 | f0_code127_mhz | 1.986 | at least 1.3 | met |
| ff_m20C_1v08_wcs_4u5 | f0_code127_mhz | 1.713 | at least 1.3 | met |
| ff_m20C_1v08_bcs_5u5 | f0_code0_mhz | 0.5893 | at most 0.75 | met |
| ff_m20C_1v08_wcs_5u5 | f0_code0_mhz | 0.4405 | at most 0.75 | met |
| ff_m20C_1v32_bcs_4u5 | f0_code127_mhz | 2.092 | at least 1.3 | met |
| ff_m20C_1v32_wcs_4u5 | f0_code127_mhz | 1.812 | at least 1.3 | met |
| ff_m20C_1v32_bcs_5u5 | f0_code0_mhz | 0.63 | at most 0.75 | met |
| ff_m20C_1v32_bcs_5u5 | f0_cal_mhz | 0.9768 | 0.95 to 1.05 | met |
| ff_m20C_1v32_bcs_5u5 | f3db_ratio | 1.101 | 1.21 to 1.33 | missed |
| ff_m20C_1v32_bcs_5u5 | cal_time_us | 33.25 | at most 40.0 | met |
| ff_m20C_1v32_bcs_5u5 | f0_ac_mhz | 0.9739 | 0.95 to 1.05 | met |
| ff_m20C_1v32_bcs_5u5 | tone_error_pct | 0.3043 | -0.2 to 0.2 | missed |
| ff_m20C_1v32_bcs_5u5 | crossing_asymmetry_ns | 5.197 | -2.0 to 2.0 | missed |
| ff_m20C_1v32_wcs_5u5 | f0_code0_mhz | 0.4729 | at most 0.75 | met |
| ff_85C_1v08_bcs_4u5 | f0_code127_mhz | 1.398 | at least 1.3 | met |
| ff_85C_1v08_wcs_4u5 | f0_code127_mhz | 1.201 | at least 1.3 | missed |
| ff_85C_1v08_wcs_4u5 | f0_cal_mhz | 1.011 | 0.95 to 1.05 | met |
| ff_85C_1v08_wcs_4u5 | f3db_ratio | 1.442 | 1.21 to 1.33 | missed |
| ff_85C_1v08_wcs_4u5 | cal_time_us | 33.5 | at most 40.0 | met |
| ff_85C_1v08_wcs_4u5 | f0_ac_mhz | 1.015 | 0.95 to 1.05 | met |
| ff_85C_1v08_wcs_4u5 | tone_error_pct | -0.3463 | -0.2 to 0.2 | missed |
| ff_85C_1v08_wcs_4u5 | crossing_asymmetry_ns | -1.495 | -2.0 to 2.0 | met |
| ff_85C_1v08_bcs_5u5 | f0_code0_mhz | 0.4447 | at most 0.75 | met |
| ff_85C_1v08_wcs_5u5 | f0_code0_mhz | 0.3417 | at most 0.75 | met |
| ff_85C_1v32_bcs_4u5 | f0_code127_mhz | 1.365 | at least 1.3 | met |
| ff_85C_1v32_wcs_4u5 | f0_code127_mhz | 1.228 | at least 1.3 | missed |
| ff_85C_1v32_bcs_5u5 | f0_code0_mhz | 0.4681 | at most 0.75 | met |
| ff_85C_1v32_bcs_5u5 | f0_cal_mhz | 0.9731 | 0.95 to 1.05 | met |
| ff_85C_1v32_bcs_5u5 | f3db_ratio | 1.259 | 1.21 to 1.33 | met |
| ff_85C_1v32_bcs_5u5 | cal_time_us | 33.5 | at most 40.0 | met |
| ff_85C_1v32_bcs_5u5 | f0_ac_mhz | 0.9727 | 0.95 to 1.05 | met |
| ff_85C_1v32_bcs_5u5 | tone_error_pct | 0.04502 | -0.2 to 0.2 | met |
| ff_85C_1v32_bcs_5u5 | crossing_asymmetry_ns | 0.7299 | -2.0 to 2.0 | met |
| ff_85C_1v32_wcs_5u5 | f0_code0_mhz | 0.3593 | at most 0.75 | met |

Rows missed or not measured: 13.
