# nemwakelna

nemwakelna is a duty-cycled 2.44 GHz differential low-noise amplifier hard macro in SKY130 for the receiver of a low-power radio SoC. Each side is an inductively degenerated nfet_01v8 cascode with an explicit MIM gate-source capacitor, so that Ls = 1 nH and Lg = 5.8 nH match 50 ohm. A tail mirror fed by the SoC's 50 uA reference sets 2.6 mA a side, a 4-bit binary MIM bank on each load tank is the production trim, and a source-follower peak detector with a transmission-gate mux lets a tester read the output level. A small sequencer wakes the stage within 250 ns of enable. The differential core (lna_core) and the trim bank (trim_bank) are drawn by klayout.db scripts in layout/, and every bench simulates them as extracted from their layouts.

```
 rfin_p -- Lg -- Rg -+                                +-- LL -- vdd
                     |  +------------------------+    |
                     +--| lna_core               |----+-- rfout_p --+-- trim_bank (p)
                        |  Cin, M1/M2, M3/M4,    |                  +-- peak_det --+
 rfin_n -- Lg -- Rg ----|  Cgs, Rb, fast-charge, |----+-- rfout_n --+-- trim_bank (n)
                        |  mute, Ma, Ca, Rf      |    |                   |        |
                        +--+-----------------+---+    +-- LL -- vdd       |   test_mux -- atest
                        sp |  | sn           | vb, vaux                    |        |
                           Ls, one coil,  lna_bias <-- iref         vb ---+--------+
                           tap on vss        ^  vb and vaux amplifiers
               clk, en --> wake_seq ---------+ bias_on, boost, fc, mute, sel_det, sel_vb, lin_on, lin_code, ready
```

## Results

Figures with lna_core and trim_bank extracted from their layouts (capacitance only) and the other blocks as schematic, from `make datasheet` of 2026-12-24 (runs datasheet_BENCH_CORNER, one bench at one corner each, doc/datasheet.md). The verdicts come from `make test`, which runs `signoff run` on every configuration. The model rows are the real-number model's against a transistor sweep in the same run. Gain is from the differential source EMF at the 100 ohm port to the differential output, at the code that the trim search picks.

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| Trimmed code | 1 to 14 (own row) | 7 | 3 | 2 | 13 |
| Gain at 2.44 GHz (dB) | at least 10 | 19.27 | 19.14 | 18.16 | 19.36 |
| Noise figure (dB) | at most 4.5 | 2.94 | 2.60 | 3.87 | 3.13 |
| S11 (dB) | at most -7 | -15.8 | -15.9 | -14.7 | -16.0 |
| Gain peak, trimmed code (GHz) | 2.40 to 2.48 | 2.4631 | 2.4475 | 2.4735 | 2.4571 |
| Gain peak, code 7 (GHz) | reported | 2.4631 | 2.3437 | 2.3431 | 2.5920 |
| Wake, en to within 1 dB (ns) | at most 250 | 167.2 | 175.0 | 170.9 | 161.1 |
| Gain after wake, transient (dB) | at least 10 | 19.26 | 19.01 | 18.19 | 19.32 |
| Enabled power (mW) | at most 12 at tt | 9.98 | 7.42 | 8.07 | 13.19 |
| Power-down current, analog and logic, lin high (uA) | at most 2 at ff_hot | 0.0009 | 0.0006 | 0.0015 | 0.0099 |
| IIP3, -35 and -29 dBm a tone (dBm) | at least -12 at tt (stretch) | 1.92 | 1.74 | 0.85 | 2.36 |
| IM3 at -35 and -29 dBm a tone (dBc) | reported | -73.8, -62.5 | -73.5, -61.8 | -71.7, -59.4 | -74.7, -62.5 |
| IM3 slope (dB/dB) | 2.7 to 3.3 at tt (own row) | 2.89 | 2.95 | 3.05 | 3.04 |
| Least mu, 0.1 to 10 GHz, both modes, differential and common mode | above 1 (own row) | 1.0024 | 1.0016 | 1.0015 | 1.0036 |
| Model gain error, 16 codes (dB) | at most 1 | 0.135 | 0.128 | 0.129 | 0.067 |
| Tester pick on the model, codes from the transistors' best | at most 1 at ss_cold, ss_hot, ff_hot | 0 | 0 | 0 | 0 |

The linearity mode (lin high) at the datasheet's lin_trim code of each corner, from the same runs (doc/linearity_mode.md):

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| lin_trim code | datasheet table | 4 | 5 | 7 | 4 |
| IM3 at -32 dBm a tone (dBc) | at most -90 at tt and -80 at every corner (own rows, not met) | -72.6 | -72.7 | -67.6 | -68.4 |
| IM3 at -26 dBm a tone (dBc) | at most -78 at tt (own row, not met) | -59.9 | -61.7 | -56.3 | -58.4 |
| IIP3, -32 and -26 dBm a tone (dBm) | reported | 4.31 | 4.35 | 1.80 | 2.18 |
| Trimmed code, and its change from the normal mode | no change (own row) | 7, 0 | 3, 0 | 2, 0 | 13, 0 |
| Gain at 2.44 GHz (dB) | at least 10 (own row) | 20.21 | 19.97 | 18.73 | 20.29 |
| Noise figure (dB) | at most 4.5 (own row) | 2.87 | 2.53 | 3.80 | 3.06 |
| S11 (dB) | at most -7 (own row) | -13.9 | -13.9 | -13.3 | -14.1 |
| Gain and noise figure against the normal mode (dB) | reported | +0.94, -0.07 | +0.83, -0.06 | +0.56, -0.07 | +0.94, -0.07 |
| Gain peak, trimmed code (GHz) | reported | 2.4604 | 2.4458 | 2.4726 | 2.4536 |
| Wake, en to within 1 dB (ns) | at most 250 (own row) | 168.4 | 177.5 | 172.5 | 161.1 |
| Auxiliary gates' error at release (mV) | at most 3 (own row, not met) | 3.48 | 7.30 | 12.77 | 1.31 |
| Enabled power (mW) | at most 12 at tt (own row) | 11.36 | 8.30 | 8.72 | 15.15 |
| Model gain error, 16 codes (dB) | at most 1 (own row) | 0.128 | 0.124 | 0.126 | 0.061 |

In the ten mismatch samples at tt (run datasheet_rf_mismatch) every sample picked code 7, with 19.06 to 19.51 dB of gain and a peak at 2.4628 to 2.4635 GHz. Enabled power at ff_hot (1.98 V) is 13.2 mW in the normal mode and 15.1 mW in the mode, over 12 mW, which the specification sets at tt alone.

![IM3 against input level at tt](doc/im3_levels.png)

The fundamental and the worse IM3 product against the level of each tone at tt in both modes (runs levels_im3_levels_tt and levels_im3_levels_lin_tt of `make im3-levels` on commit 51f78e4, after the datasheet's runs, extracted).

![IM3 against tone spacing at tt](doc/im3_spacing.png)

The worse IM3 product against tone spacing at tt, the normal mode at -35 dBm and the linearity mode at -32 dBm a tone (runs spacing_im3_spacing_tt and spacing_im3_spacing_lin_tt of `make im3-spacing` on commit 51f78e4, extracted, doc/im3_spacing.md).

The sequencer's own rows are met: its self-checking testbench around the model and its reset test in Icarus report no failure and no unknown output, and the stock OpenROAD flow on sky130_fd_sc_hd routes it with no violation, with 13.37 ns of setup slack and 0.108 ns of hold slack at the worse of its slow and fast corners with a 5 % derate (runs datasheet_seq_tt and datasheet_flow_tt, doc/sequencer.md). The power-down current includes the routed sequencer as the kit's cells extracted from their layouts, on a supply of its own, with clk running and the SoC's lin high: at ff_hot the logic draws 0.0039 uA of the 0.0099 uA. The real-number model takes its parameters from block runs at each corner, in both modes, and the trim program's pick on it equals the transistors' highest-gain code at every corner (doc/model.md). doc/datasheet.md gathers the rows, the trim procedure and the main curves.

Every row of the specification is met. The tightest are the noise figure at ss_hot (0.63 dB of margin) and the gain peak at the trimmed code. That peak is met at every corner, but over the tuning phase that process moves, ss_hot and tt can reach past 2.48 GHz in narrow slivers just after a carry of the bank (up to 2.4828 GHz at ss_hot and 2.4819 GHz at tt on the present core, doc/peak_offset.md), and this stands in signoff/pending. Of the linearity mode's own rows, the IM3 rows and the auxiliary gates' error at release are not met, and stand in signoff/pending with their best figures, their attempts and the element that limits each (doc/linearity_mode.md).

The drawn blocks pass DRC (KLayout and Magic) and LVS in their own configurations, signoff/lna_core.toml and signoff/trim_bank.toml, which both end SIGNOFF PASS. Their own rows below are extracted.

| Block | Size (um) | Own row | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| lna_core | 144.0 x 95.6 | input pair gm, at least 21 mS | 37.35 | 35.34 | 29.90 | 39.62 |
| trim_bank | 47.9 x 43.6 | code step, 22 to 40 fF | 26.86 | 31.84 | 31.62 | 22.45 |
| trim_bank | | step deviation, at most 0.5 LSB | 0.304 | 0.271 | 0.264 | 0.348 |

The block rows come from the runs datasheet_gm_CORNER and datasheet_bank_CORNER of the same `make datasheet`. The code step at ff_hot keeps 0.45 fF over its 22 fF floor, less than before the met4 over the bank's MIMs was cut to strips (23.19 fF), because the extraction no longer counts about 0.7 fF of met4 overlap in each unit.

![lna_core](doc/lna_core_layout.png)

![trim_bank](doc/trim_bank_layout.png)

## Set-up and use

The project needs ngspice 45, Icarus Verilog 13, Magic, Netgen, KLayout with its Python module (`$PYTHON_EXE`, or the klayout package from PyPI), Yosys, OpenROAD and its flow scripts under `$FLOW_HOME`, GNU make, Python 3, the sky130A PDK under `$PDK_ROOT`, and `signoff`, the workplace's sign-off command. On a fresh machine two commands do everything, each installing the Python packages (NumPy, pytest) and building the sequencer, its run through the stock flow and the GDS first:

```
make          # the main job: the whole-circuit wake bench and the rf bench at tt, as a table
make test     # the unit tests, signoff run on every configuration in signoff/, then signoff/pending
```

The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. signoff/lna_core.toml and signoff/trim_bank.toml end SIGNOFF PASS. signoff/nemwakelna.toml ends SIGNOFF OPEN, because the linearity mode's IM3 rows (im3_lin, im3_lin_high, im3_lin_corners) and the auxiliary gates' error at release (aux_gate_error) are not met and stand in signoff/pending with their best figures. Every row of the specification itself is met. signoff/pending also holds the project's own open items, which signoff does not judge: the tuning-phase sliver of the trimmed peak, the extraction's met4-over-MIM capacitance (a 'tool:' row) and the stretch row of the mid-code peak.

Longer runs are make targets outside CI, whose results are recorded in doc/: `make corners` (every bench at every corner, doc/corners.md), `make crossings` (the shortest benches at the crossings of the ranges, doc/crossings.md), `make large-signal` (the switches at -20 dBm, doc/large_signal.md), `make mute-floor` (the mute's depth and the IM3 that its off devices add, doc/mute_steering.md), `make im3-levels` (the fundamental and IM3 against input level in both modes at tt, doc/im3_levels.png), `make im3-spacing` (IM3 in both modes at tone spacings of 2 to 20 MHz at tt, doc/im3_spacing.md), `make lin-scan` (the mode's IM3 at every lin_trim code at each corner, doc/linearity_mode.md), `make g3` (DC sweeps of g3 for the auxiliary pair's bias law, doc/linearity_mode.md), `make meter-noise` (the trim program against a noisy meter, doc/model.md), `make model` (the model bench at every corner, doc/model.md), `make datasheet` (the runs, tables and curves of doc/datasheet.md, which installs matplotlib for itself) and `make snapshots` (the layout pictures).

## Ports

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.8 V (1.62 to 1.98 V) |
| rfin_p, rfin_n | in | 100 ohm differential RF port |
| rfout_p, rfout_n | out | to the mixer, 150 fF a side |
| iref | in | 50 uA sourced into the pin, 0 in power-down; must be within 1 % of 50 uA no later than 60 ns after en rises, and may start earlier |
| clk | in | 32 MHz clock, may run in power-down |
| en | in | asynchronous enable, active high |
| trim[3:0] | in | load tank code, 0 is the lowest capacitance |
| tsel[1:0] | in | atest source: 00 off, 01 detector, 10 vb |
| lin | in | linearity mode, taken when en rises and held while en is high |
| lin_trim[2:0] | in | auxiliary bias code of the linearity mode, taken with lin |
| atest | out | test pad |
| ready | out | high once the mute is released |

The analog macro (spice/nemwakelna.spice) takes bias_on, boost, fc, mute, sel_det, sel_vb, lin_on and lin_code[2:0] from the sequencer (rtl/wake_seq.sv), which decodes them from clk, en and tsel and latches lin and lin_trim while en is low.

## Wake sequence

En asserts bias, boost, fast-charge and mute at once. While mute is high the cascode gate is held low and a steering cascode on each side carries the pair's current to vdd, so the pair stays biased and the outputs are quiet. During fast-charge each gate feed resistor is bypassed by two 6 um fingers, each auxiliary feed by a 1 um nfet, and a boost diode of 20 fingers, ten times the reference and fed about 0.5 mA from vdd, holds vb near its final value. The gate nodes carry 9.6 pF and the two auxiliary MIMs, which in the normal mode hold the whole gate voltage with vaux at vss. A two-flop synchroniser starts a counter on the gated clock. The boost is removed two cycles before release, once the reference has settled, and the gates follow vb's step through the bypass in those two cycles. After 3 counted cycles fast-charge and mute fall and ready rises, 125 to 156 ns after en at 32 MHz. The gate error at release is at most 7.5 mV (ss_cold, early enable) against the 10 mV that the sequence allows (`gate_error_early_mv`, `gate_error_late_mv` of the wake bench, run datasheet_wake_ss_cold).

The wake bench drives lin and lin_trim at the sequencer, low in the normal mode. Its mode run, bench wake_lin, sets lin high and lin_trim to the datasheet's code for the corner before en rises and trims in the mode. It also prints `aux_gate_error_mv`, the distance of the auxiliary gates (gauxp, gauxn) from their settled level at release, the worse side and the worse enable phase, which must be within 3 mV (10 % of the auxiliary current). The deck fails unless the macro's lin_on and lin_code end at the held mode. At the slow corners the auxiliary gates are 7.3 and 12.8 mV from their level at release, so that row stands in signoff/pending (doc/linearity_mode.md).

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | one subcircuit a file, hand-written |
| layout/ | one klayout.db script for each drawn block, and the picture writer |
| rtl/ | the wake sequencer |
| model/ | the real-number model, the trim tester program and the model bench's testbench |
| tb/ | the sequencer's testbench around the model, and its reset test |
| flow/ | the stock OpenROAD flow's script, configuration and SDC, its report reader and the writer of the routed sequencer's cell netlist |
| benches/ | ngspice decks and the command benches (rf, wake, iip3, stability, swing, mute, model, seq, each with its linearity-mode run where it has one) and the blocks' own decks |
| tools/ | gain, peak, code pick, reflection, noise figure, wake, IIP3, stability, bank step and switch voltage measurements, the model's parameter fits, and the datasheet's table and plot writers |
| tests/ | unit tests, with their inputs in tests/cases/ and the planted faults in tests/faults/ |
| signoff/ | the configurations, the locked limits and the pending list |
| crossings/ | the configuration of the crossings runs, which is not a signoff configuration |
| sweeps/ | the configurations and decks of the g3 sweeps and the meter-noise study, which are not signoff configurations |
| doc/ | design review findings, run records and notes on design failures |
