# Crossings of the box

## Rows at each crossing

| Crossing | Row | Figure | Limit | Status |
|---|---|---|---|---|
| ss_85C_1v08_wcs_4u5 | f0_code127_mhz | 1.056 | at least 1.3 | missed |
| ss_85C_1v08_wcs_4u5 | f0_cal_mhz | 1.035 | 0.95 to 1.05 | met |
| ff_85C_1v32_bcs_5u5 | f0_code0_mhz | 0.52 | at most 0.75 | met |
| ff_85C_1v32_bcs_4u5 | preamp_delay_ns |  | at most 0.6 | not measured |

Rows missed or not measured: 2.
