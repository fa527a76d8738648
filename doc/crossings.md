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


## Extracted blocks

We ran `make crossings` again on 2026-12-24 with lna_core and trim_bank extracted from their layouts (the configuration now gives both their layout keys), after the mirror ratio went to 52.8 and the trim switches to 8 um. The other blocks are schematic, and no mismatch was applied.

| Figure | ss_cold_low_rc | ff_hot_low_vdd | ss_hot_low_rc | ff_cold_high_rc |
|---|---|---|---|---|
| Trimmed code | 13 | 13 | 13 | 4 |
| Gain at 2.44 GHz (dB) | 19.15 | 18.54 | 18.06 | 20.39 |
| Noise figure (dB) | 2.48 | 3.36 | 3.67 | 2.26 |
| S11 (dB) | -25.0 | -22.7 | -22.0 | -23.0 |
| Gain peak, trimmed code (GHz) | 2.4500 | 2.4537 | 2.4483 | 2.4410 |
| Wake, en to within 1 dB (ns) | 158.2 | 158.2 | 158.2 | 158.2 |
| Gain after wake, transient (dB) | 19.09 | 18.49 | 17.99 | 20.28 |
| Enabled power (mW) | 7.50 | 8.92 | 8.12 | 12.63 |
| Power-down current (uA) | 0.0003 | 0.0036 | 0.0008 | 0.0004 |

Every row of the specification that these benches measure is met at every crossing, and every trimmed code lies between 1 and 14. The closest margins are these:

- The noise figure reaches 3.67 dB at ss_hot_low_rc, 0.83 dB under the 4.5 dB limit.
- Three crossings pick code 13, with two codes to spare, because low passives need less bank and the fixed tank MIM is centred for the signoff corners.
- Enabled power reaches 12.63 mW at ff_cold_high_rc (1.98 V), over 12 mW, which the specification sets at tt alone, so it is reported only.

```
rf ss_cold_low_rc: trim_code=13, gain_db=19.152, nf_db=2.479, s11_db=-25.041, peak_ghz=2.45, mid_peak_ghz=2.5836, peak_offset_mhz=10, step_mhz=19.1
rf ff_hot_low_vdd: trim_code=13, gain_db=18.54, nf_db=3.356, s11_db=-22.717, peak_ghz=2.4537, mid_peak_ghz=2.5906, peak_offset_mhz=13.7, step_mhz=19.6
pd ss_cold_low_rc: idd_mean=-2.7058e-10, vref_mean=2.9437e-09, idd_ua=0.00027058, iref_na=2.9437e-07
rf ss_hot_low_rc: trim_code=13, gain_db=18.059, nf_db=3.667, s11_db=-22.031, peak_ghz=2.4483, mid_peak_ghz=2.581, peak_offset_mhz=8.3, step_mhz=19
pd ff_hot_low_vdd: idd_mean=-3.5502e-09, vref_mean=4.3751e-09, idd_ua=0.0035502, iref_na=4.3751e-07
pd ss_hot_low_rc: idd_mean=-7.6092e-10, vref_mean=5.5544e-09, idd_ua=0.00076092, iref_na=5.5544e-07
rf ff_cold_high_rc: trim_code=4, gain_db=20.391, nf_db=2.26, s11_db=-23.045, peak_ghz=2.441, mid_peak_ghz=2.3615, peak_offset_mhz=1, step_mhz=29.4
wake ss_cold_low_rc: wake_early_ns=129.1, gate_error_early_mv=3.517, wake_late_ns=158.2, gate_error_late_mv=1.915, trim_code=13, wake_ns=158.2, gain_db=19.086, power_mw=7.498
wake ff_hot_low_vdd: wake_early_ns=128.69, gate_error_early_mv=2.083, wake_late_ns=158.2, gate_error_late_mv=0.635, trim_code=13, wake_ns=158.2, gain_db=18.494, power_mw=8.921
pd ff_cold_high_rc: idd_mean=-3.5465e-10, vref_mean=4.592e-09, idd_ua=0.00035465, iref_na=4.592e-07
wake ss_hot_low_rc: wake_early_ns=128.69, gate_error_early_mv=2.738, wake_late_ns=158.2, gate_error_late_mv=1.288, trim_code=13, wake_ns=158.2, gain_db=17.986, power_mw=8.119
wake ff_cold_high_rc: wake_early_ns=128.69, gate_error_early_mv=2.166, wake_late_ns=158.2, gate_error_late_mv=0.644, trim_code=4, wake_ns=158.2, gain_db=20.281, power_mw=12.632
```

## Routed sequencer in the pd bench

We ran `make crossings` once more on 2026-12-24, after the pd bench took the routed sequencer as the kit's cells extracted from their layouts, on a supply of its own, and after the test mux's gates were widened to 8/16 um. lna_core and trim_bank are extracted, and no mismatch was applied. The rf and wake figures are those of the section above within 0.01 mV of gate error.

| Figure | ss_cold_low_rc | ff_hot_low_vdd | ss_hot_low_rc | ff_cold_high_rc |
|---|---|---|---|---|
| Analog part (uA) | 0.0003 | 0.0040 | 0.0008 | 0.0004 |
| Logic (uA) | 0.0003 | 0.0019 | 0.0003 | 0.0005 |
| Power-down current, both (uA) | 0.0005 | 0.0059 | 0.0011 | 0.0009 |

```
rf ss_cold_low_rc: trim_code=13, gain_db=19.152, nf_db=2.479, s11_db=-25.041, peak_ghz=2.45, mid_peak_ghz=2.5836, peak_offset_mhz=10, step_mhz=19.1
rf ff_hot_low_vdd: trim_code=13, gain_db=18.54, nf_db=3.356, s11_db=-22.717, peak_ghz=2.4537, mid_peak_ghz=2.5906, peak_offset_mhz=13.7, step_mhz=19.6
rf ss_hot_low_rc: trim_code=13, gain_db=18.059, nf_db=3.667, s11_db=-22.031, peak_ghz=2.4483, mid_peak_ghz=2.581, peak_offset_mhz=8.3, step_mhz=19
rf ff_cold_high_rc: trim_code=4, gain_db=20.391, nf_db=2.26, s11_db=-23.045, peak_ghz=2.441, mid_peak_ghz=2.3615, peak_offset_mhz=1, step_mhz=29.4
wake ss_cold_low_rc: wake_early_ns=129.1, gate_error_early_mv=3.522, wake_late_ns=158.2, gate_error_late_mv=1.92, trim_code=13, wake_ns=158.2, gain_db=19.086, power_mw=7.498
wake ff_hot_low_vdd: wake_early_ns=128.69, gate_error_early_mv=2.084, wake_late_ns=158.2, gate_error_late_mv=0.636, trim_code=13, wake_ns=158.2, gain_db=18.494, power_mw=8.921
wake ss_hot_low_rc: wake_early_ns=128.69, gate_error_early_mv=2.742, wake_late_ns=158.2, gate_error_late_mv=1.291, trim_code=13, wake_ns=158.2, gain_db=17.986, power_mw=8.119
wake ff_cold_high_rc: wake_early_ns=128.69, gate_error_early_mv=2.166, wake_late_ns=158.2, gate_error_late_mv=0.644, trim_code=4, wake_ns=158.2, gain_db=20.281, power_mw=12.632
pd ss_cold_low_rc: analog_mean=-2.7127e-10, logic_mean=-2.6826e-10, vref_mean=3.1455e-09, analog_ua=0.00027127, logic_ua=0.00026826, idd_ua=0.00053954, iref_na=3.1455e-07
pd ff_hot_low_vdd: analog_mean=-3.9904e-09, logic_mean=-1.9001e-09, vref_mean=4.2725e-09, analog_ua=0.0039904, logic_ua=0.0019001, idd_ua=0.0058906, iref_na=4.2725e-07
pd ss_hot_low_rc: analog_mean=-8.1102e-10, logic_mean=-3.1113e-10, vref_mean=5.22e-09, analog_ua=0.00081102, logic_ua=0.00031113, idd_ua=0.0011221, iref_na=5.22e-07
pd ff_cold_high_rc: analog_mean=-3.5392e-10, logic_mean=-5.2101e-10, vref_mean=4.5002e-09, analog_ua=0.00035392, logic_ua=0.00052101, idd_ua=0.00087493, iref_na=4.5002e-07
```
