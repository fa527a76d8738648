# Every bench at every corner

`make corners` runs each bench with `signoff sim` at every corner, including the corners that no row of the bench judges. These lines are its output of 2026-12-23, run on the schematic (no block is drawn yet) with no mismatch. The iip3 deck fixes trim code 7, the trimmed code of tt, so its figures at the other corners are off tune and serve only as a check that the deck runs there.

```
rf tt: trim_code=7, gain_db=17.528, nf_db=3.108, s11_db=-23.558, peak_ghz=2.4743, mid_peak_ghz=2.4743, m1_gm_ms=33.198, m1_gm_over_id=14.52, m1_id_ma=2.287, m1_cgs_ff=125.4, m1_cgg_ff=183.6
rf ss_cold: trim_code=3, gain_db=17.087, nf_db=2.927, s11_db=-18.408, peak_ghz=2.4677, mid_peak_ghz=2.3527, m1_gm_ms=30.915, m1_gm_over_id=16.68, m1_id_ma=1.853, m1_cgs_ff=136.8, m1_cgg_ff=192.1
rf ss_hot: trim_code=3, gain_db=16.054, nf_db=4.353, s11_db=-16.334, peak_ghz=2.467, mid_peak_ghz=2.3524, m1_gm_ms=26.779, m1_gm_over_id=13.13, m1_id_ma=2.04, m1_cgs_ff=128.1, m1_cgg_ff=183.3
rf ff_hot: trim_code=13, gain_db=17.888, nf_db=3.172, s11_db=-20.845, peak_ghz=2.4585, mid_peak_ghz=2.6045, m1_gm_ms=34.861, m1_gm_over_id=12.66, m1_id_ma=2.754, m1_cgs_ff=117.8, m1_cgg_ff=178.9
wake tt: wake_early_ns=128.28, gate_error_early_mv=1.764, wake_late_ns=157.79, gate_error_late_mv=0.25, trim_code=7, wake_ns=157.79, gain_db=17.574, power_mw=8.372
wake ss_cold: wake_early_ns=128.69, gate_error_early_mv=3.719, wake_late_ns=157.79, gate_error_late_mv=2.546, trim_code=3, wake_ns=157.79, gain_db=17.112, power_mw=6.122
wake ss_hot: wake_early_ns=128.28, gate_error_early_mv=2.213, wake_late_ns=157.79, gate_error_late_mv=1.155, trim_code=3, wake_ns=157.79, gain_db=16.07, power_mw=6.731
wake ff_hot: wake_early_ns=128.28, gate_error_early_mv=1.866, wake_late_ns=157.79, gate_error_late_mv=0.125, trim_code=13, wake_ns=157.79, gain_db=17.86, power_mw=11.073
pd tt: idd_mean=-5.0048e-09, vref_mean=6.9281e-07, idd_ua=0.0050048, iref_na=6.9281e-05
pd ss_cold: idd_mean=-2.9848e-10, vref_mean=3.2347e-09, idd_ua=0.00029848, iref_na=3.2347e-07
pd ss_hot: idd_mean=-1.3021e-08, vref_mean=2.1812e-06, idd_ua=0.013021, iref_na=0.00021812
pd ff_hot: idd_mean=-9.5655e-07, vref_mean=0.00024836, idd_ua=0.95655, iref_na=0.024836
iip3 tt: iip3_dbm=4.622, im3_dbc=-79.245
iip3 ss_cold: iip3_dbm=7.994, im3_dbc=-85.988
iip3 ss_hot: iip3_dbm=3.937, im3_dbc=-77.875
iip3 ff_hot: iip3_dbm=2.139, im3_dbc=-74.278
```
