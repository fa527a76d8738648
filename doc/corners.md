# Every bench at every corner

`make corners` runs each bench with `signoff sim` at every corner, including the corners that no row of the bench judges. These lines are its output of 2026-12-24, after the test mux's gates were widened, with lna_core and trim_bank extracted from their layouts, the other blocks as schematic, the routed sequencer as the kit's extracted cells in the pd deck, and no mismatch. The pd deck's idd_ua is the analog and logic supply currents together. The iip3 deck holds trim code 7, the trimmed code of tt, so its figures at the other corners are off tune and only show that the deck runs there. The IM3 slope at ss_hot (3.84) lies outside the iip3_slope row's band, which the row judges at tt alone.

```
rf tt: trim_code=7, gain_db=19.172, nf_db=2.971, s11_db=-24.55, peak_ghz=2.4687, mid_peak_ghz=2.4687, peak_offset_mhz=28.7, step_mhz=26.6
rf ss_cold: trim_code=3, gain_db=18.84, nf_db=2.705, s11_db=-19.704, peak_ghz=2.4617, mid_peak_ghz=2.353, peak_offset_mhz=21.7, step_mhz=30
rf ss_hot: trim_code=3, gain_db=17.888, nf_db=4.003, s11_db=-17.649, peak_ghz=2.4594, mid_peak_ghz=2.3512, peak_offset_mhz=19.4, step_mhz=29.8
rf ff_hot: trim_code=13, gain_db=19.488, nf_db=3.092, s11_db=-28.668, peak_ghz=2.4546, mid_peak_ghz=2.5919, peak_offset_mhz=14.6, step_mhz=19.6
wake tt: wake_early_ns=128.69, gate_error_early_mv=2.394, wake_late_ns=158.2, gate_error_late_mv=0.944, trim_code=7, wake_ns=158.2, gain_db=19.201, power_mw=10.002
wake ss_cold: wake_early_ns=129.1, gate_error_early_mv=6.279, wake_late_ns=158.61, gate_error_late_mv=4.763, trim_code=3, wake_ns=158.61, gain_db=18.824, power_mw=7.472
wake ss_hot: wake_early_ns=129.1, gate_error_early_mv=4.739, wake_late_ns=158.2, gate_error_late_mv=2.6, trim_code=3, wake_ns=158.2, gain_db=17.866, power_mw=8.105
wake ff_hot: wake_early_ns=128.69, gate_error_early_mv=1.949, wake_late_ns=158.2, gate_error_late_mv=0.413, trim_code=13, wake_ns=158.2, gain_db=19.447, power_mw=13.213
pd tt: analog_mean=-3.5709e-10, logic_mean=-3.6176e-10, vref_mean=4.3507e-09, analog_ua=0.00035709, logic_ua=0.00036176, idd_ua=0.00071884, iref_na=4.3507e-07
pd ss_cold: analog_mean=-2.7127e-10, logic_mean=-2.6826e-10, vref_mean=3.1455e-09, analog_ua=0.00027127, logic_ua=0.00026826, idd_ua=0.00053953, iref_na=3.1455e-07
pd ss_hot: analog_mean=-8.1101e-10, logic_mean=-3.1113e-10, vref_mean=5.2198e-09, analog_ua=0.00081101, logic_ua=0.00031113, idd_ua=0.0011221, iref_na=5.2198e-07
pd ff_hot: analog_mean=-4.5487e-09, logic_mean=-2.9362e-09, vref_mean=7.5508e-09, analog_ua=0.0045487, logic_ua=0.0029362, idd_ua=0.0074848, iref_na=7.5508e-07
iip3 tt: iip3_dbm=3.204, im3_dbc=-76.407, iip3_high_dbm=3.188, im3_high_dbc=-64.377, im3_slope=3.004, tone_slope=0.998
iip3 ss_cold: iip3_dbm=5.138, im3_dbc=-80.277, iip3_high_dbm=4.173, im3_high_dbc=-66.347, im3_slope=3.321, tone_slope=0.999
iip3 ss_hot: iip3_dbm=5.517, im3_dbc=-81.034, iip3_high_dbm=2.982, im3_high_dbc=-63.964, im3_slope=3.844, tone_slope=0.999
iip3 ff_hot: iip3_dbm=1.78, im3_dbc=-73.561, iip3_high_dbm=1.256, im3_high_dbc=-60.512, im3_slope=3.173, tone_slope=0.998
stability tt: mu_min=1.0013, mu_min_ghz=10, mu_min_code=0
stability ss_cold: mu_min=1.0008, mu_min_ghz=10, mu_min_code=0
stability ss_hot: mu_min=1.0006, mu_min_ghz=10, mu_min_code=0
stability ff_hot: mu_min=1.002, mu_min_ghz=10, mu_min_code=0
```

The first cut's M1 device figures on the schematic, read by device probes that the rf bench no longer has (extracted devices are renumbered), were these (`make corners` of 2026-12-23, mirror ratio 44):

| Corner | gm (mS) | gm/Id (1/V) | Id (mA) | Cgs (fF) | Cgg (fF) |
|---|---|---|---|---|---|
| tt | 33.20 | 14.52 | 2.287 | 125.4 | 183.6 |
| ss_cold | 30.92 | 16.68 | 1.853 | 136.8 | 192.1 |
| ss_hot | 26.78 | 13.13 | 2.040 | 128.1 | 183.3 |
| ff_hot | 34.86 | 12.66 | 2.754 | 117.8 | 178.9 |

The drawn core's input-pair gm is now measured by AC in lna_core's own bench (the pair_gm row of signoff/lna_core.toml).
