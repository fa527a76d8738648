# Benches at the crossings of the ranges

The specification's ranges allow process, supply, temperature and passives to cross in ways that the four signoff corners do not cover. We ran each block's shortest benches (rf, wake and pd) once, outside CI, at four crossings:

| Crossing | Transistors | Supply (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_low_rc | ss | 1.62 | -40 | low |
| ff_hot_low_vdd | ff | 1.62 | 85 | low |
| ss_hot_low_rc | ss | 1.62 | 85 | low |
| ff_cold_high_rc | ff | 1.98 | -40 | high |

The configuration is crossings/nemwakelna.toml, which is not a signoff configuration. It repeats the library and benches of signoff/nemwakelna.toml with its own corners and holds no rows, so the figures below are held to the specification here and not by signoff. `make crossings` runs it.

## Results

Schematic, `make crossings` on commit cbccc42 with the crossings configuration added, run on 2026-12-24. No block was drawn in these runs, and no mismatch was applied.

| Figure | Limit | ss_cold_low_rc | ff_hot_low_vdd | ss_hot_low_rc | ff_cold_high_rc |
|---|---|---|---|---|---|
| Trimmed code | 1 to 14 | 12 | 13 | 12 | 3 |
| Gain at 2.44 GHz (dB) | at least 10 | 18.22 | 17.64 | 17.04 | 20.07 |
| Noise figure (dB) | at most 4.5 | 2.38 | 3.22 | 3.52 | 2.11 |
| S11 (dB) | at most -7 | -17.9 | -19.1 | -17.4 | -27.7 |
| Gain peak, trimmed code (GHz) | 2.40 to 2.48 | 2.4719 | 2.4568 | 2.4716 | 2.4731 |
| Gain peak, code 7 (GHz) | reported | 2.594 | 2.600 | 2.593 | 2.357 |
| Wake, en to within 1 dB (ns) | at most 250 | 157.8 | 157.8 | 157.8 | 157.8 |
| Gain after wake, transient (dB) | at least 10 | 18.26 | 17.61 | 17.06 | 20.12 |
| Enabled power (mW) | 12 at tt only | 6.12 | 7.42 | 6.73 | 10.61 |
| Power-down current (uA) | 2 at ff_hot only | 0.0003 | 0.0035 | 0.0008 | 0.0004 |

Every block works at every crossing, and every row of the specification that these benches measure is met there. The trim range of 1 to 14 is the project's trim_headroom row, which leaves a code to spare at each end of the bank. No crossing picked code 0 or 15.

The closest margins are these:

- The trimmed peak lies 6.9 MHz under 2.48 GHz at ff_cold_high_rc, 8.1 MHz at ss_hot_low_rc and 8.4 MHz at ss_cold_low_rc, as at the signoff corners (doc/peak_offset.md).
- The noise figure reaches 3.52 dB at ss_hot_low_rc, 1 dB under the 4.5 dB limit.
- ff_hot_low_vdd picks code 13 of 15, as ff_hot does at 1.98 V (rf bench on the same commit, 2026-12-24), with two codes to spare. Its gain is 1.1 dB lower than at ff_hot.
- The power-down current is that of the analog part alone, because the sequencer runs in d_cosim there.

The enabled power and power-down limits hold at one corner each, so their figures here are reported only.

## Output

```
rf ss_cold_low_rc: trim_code=12, gain_db=18.224, nf_db=2.38, s11_db=-17.893, peak_ghz=2.4719, mid_peak_ghz=2.5939, peak_offset_mhz=31.9, step_mhz=22.1
wake ss_cold_low_rc: wake_early_ns=128.69, gate_error_early_mv=3.314, wake_late_ns=157.79, gate_error_late_mv=1.103, trim_code=12, wake_ns=157.79, gain_db=18.256, power_mw=6.12
pd ss_cold_low_rc: idd_mean=-2.6895e-10, vref_mean=2.9437e-09, idd_ua=0.00026895, iref_na=2.9437e-07
rf ff_hot_low_vdd: trim_code=13, gain_db=17.643, nf_db=3.217, s11_db=-19.104, peak_ghz=2.4568, mid_peak_ghz=2.6, peak_offset_mhz=16.8, step_mhz=20.7
wake ff_hot_low_vdd: wake_early_ns=128.69, gate_error_early_mv=2.347, wake_late_ns=157.79, gate_error_late_mv=0.291, trim_code=13, wake_ns=157.79, gain_db=17.607, power_mw=7.42
pd ff_hot_low_vdd: idd_mean=-3.5449e-09, vref_mean=4.3751e-09, idd_ua=0.0035449, iref_na=4.3751e-07
rf ss_hot_low_rc: trim_code=12, gain_db=17.043, nf_db=3.524, s11_db=-17.385, peak_ghz=2.4716, mid_peak_ghz=2.593, peak_offset_mhz=31.6, step_mhz=22
wake ss_hot_low_rc: wake_early_ns=128.69, gate_error_early_mv=2.785, wake_late_ns=157.79, gate_error_late_mv=0.661, trim_code=12, wake_ns=157.79, gain_db=17.064, power_mw=6.732
pd ss_hot_low_rc: idd_mean=-7.5501e-10, vref_mean=5.5544e-09, idd_ua=0.00075501, iref_na=5.5544e-07
rf ff_cold_high_rc: trim_code=3, gain_db=20.069, nf_db=2.111, s11_db=-27.68, peak_ghz=2.4731, mid_peak_ghz=2.3573, peak_offset_mhz=33.1, step_mhz=31.7
wake ff_cold_high_rc: wake_early_ns=128.69, gate_error_early_mv=2.028, wake_late_ns=157.79, gate_error_late_mv=0.643, trim_code=3, wake_ns=157.79, gain_db=20.117, power_mw=10.605
pd ff_cold_high_rc: idd_mean=-3.5268e-10, vref_mean=4.5921e-09, idd_ua=0.00035268, iref_na=4.5921e-07
```
