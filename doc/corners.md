# Every bench at every corner

`make corners` runs each bench with `signoff sim` at every corner, including the corners that no row of the bench judges. These lines are its output of 2026-12-23, run on the schematic (no block is drawn yet) with no mismatch. The iip3 deck fixes trim code 7, the trimmed code of tt, so its figures at the other corners are off tune and serve only as a check that the deck runs there.

```
rf tt: trim_code=7, gain_db=18.478, nf_db=2.806, s11_db=-25.965, peak_ghz=2.4738, mid_peak_ghz=2.4738, m1_gm_ms=33.198, m1_gm_over_id=14.52, m1_id_ma=2.287, m1_cgs_ff=125.4, m1_cgg_ff=183.6
rf ss_cold: trim_code=3, gain_db=18.143, nf_db=2.563, s11_db=-26.808, peak_ghz=2.4675, mid_peak_ghz=2.3531, m1_gm_ms=30.915, m1_gm_over_id=16.68, m1_id_ma=1.853, m1_cgs_ff=136.8, m1_cgg_ff=192.1
rf ss_hot: trim_code=3, gain_db=17.153, nf_db=3.793, s11_db=-22.325, peak_ghz=2.467, mid_peak_ghz=2.3532, m1_gm_ms=26.779, m1_gm_over_id=13.13, m1_id_ma=2.04, m1_cgs_ff=128.1, m1_cgg_ff=183.3
rf ff_hot: trim_code=13, gain_db=18.735, nf_db=2.948, s11_db=-19.307, peak_ghz=2.4575, mid_peak_ghz=2.6028, m1_gm_ms=34.861, m1_gm_over_id=12.66, m1_id_ma=2.754, m1_cgs_ff=117.8, m1_cgg_ff=178.9
wake tt: wake_early_ns=128.28, gate_error_early_mv=2.032, wake_late_ns=157.79, gate_error_late_mv=0.296, trim_code=7, wake_ns=157.79, gain_db=18.521, power_mw=8.373
wake ss_cold: wake_early_ns=128.28, gate_error_early_mv=3.256, wake_late_ns=157.79, gate_error_late_mv=1.839, trim_code=3, wake_ns=157.79, gain_db=18.167, power_mw=6.122
wake ss_hot: wake_early_ns=128.28, gate_error_early_mv=2.174, wake_late_ns=157.79, gate_error_late_mv=0.873, trim_code=3, wake_ns=157.79, gain_db=17.17, power_mw=6.731
wake ff_hot: wake_early_ns=128.28, gate_error_early_mv=2.065, wake_late_ns=157.79, gate_error_late_mv=0.163, trim_code=13, wake_ns=157.79, gain_db=18.702, power_mw=11.073
pd tt: idd_mean=-5.0048e-09, vref_mean=6.9281e-07, idd_ua=0.0050048, iref_na=6.9281e-05
pd ss_cold: idd_mean=-2.9848e-10, vref_mean=3.2347e-09, idd_ua=0.00029848, iref_na=3.2347e-07
pd ss_hot: idd_mean=-1.3021e-08, vref_mean=2.1812e-06, idd_ua=0.013021, iref_na=0.00021812
pd ff_hot: idd_mean=-9.5655e-07, vref_mean=0.00024836, idd_ua=0.95655, iref_na=0.024836
iip3 tt: iip3_dbm=3.337, im3_dbc=-76.675
iip3 ss_cold: iip3_dbm=8.181, im3_dbc=-86.362
iip3 ss_hot: iip3_dbm=4.334, im3_dbc=-78.669
iip3 ff_hot: iip3_dbm=0.655, im3_dbc=-71.311
```
