# nemwakelna

nemwakelna is a duty-cycled 2.44 GHz differential low-noise amplifier hard macro in SKY130 for the receiver of a low-power radio SoC. Each side is an inductively degenerated nfet_01v8 cascode with an explicit MIM gate-source capacitor, so that Ls = 1 nH and Lg = 5.8 nH match 50 ohm. A tail mirror fed by the SoC's 50 uA reference sets 2.6 mA a side, a 4-bit binary MIM bank on each load tank is the production trim, and a source-follower peak detector with a transmission-gate mux lets a tester read the output level. A small sequencer wakes the stage within 250 ns of enable. The differential core (lna_core) and the trim bank (trim_bank) are drawn by klayout.db scripts in layout/, and every bench simulates them as extracted from their layouts.

```
 rfin_p -- Lg -- Rg -+                                +-- LL -- vdd
                     |  +------------------------+    |
                     +--| lna_core               |----+-- rfout_p --+-- trim_bank (p)
                        |  Cin, M1/M2, M3/M4,    |                  +-- peak_det --+
 rfin_n -- Lg -- Rg ----|  Cgs, Rb, fast-charge, |----+-- rfout_n --+-- trim_bank (n)
                        |  mute                  |    |                   |        |
                        +--+-----------------+---+    +-- LL -- vdd       |   test_mux -- atest
                           Ls   Ls           | vb                          |        |
                           |    |       lna_bias <-- iref           vb ---+--------+
                          vss  vss           ^
               clk, en --> wake_seq ---------+ bias_on, boost, fc, mute, sel_det, sel_vb, ready
```

## Results

Figures with lna_core and trim_bank extracted from their layouts (capacitance only) and the other blocks as schematic, from `make test` of 2026-12-24, which runs `signoff run` on every configuration. The iip3 and stability figures and the corners that no row judges come from `make corners` of the same day, whose whole output is in doc/corners.md. The model rows are the real-number model's against a transistor sweep in the same run. Gain is from the differential source EMF at the 100 ohm port to the differential output, at the code that the trim search picks.

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| Trimmed code | 1 to 14 (own row) | 7 | 3 | 3 | 13 |
| Gain at 2.44 GHz (dB) | at least 10 | 19.17 | 18.84 | 17.89 | 19.49 |
| Noise figure (dB) | at most 4.5 | 2.97 | 2.71 | 4.00 | 3.09 |
| S11 (dB) | at most -7 | -24.6 | -19.7 | -17.6 | -28.7 |
| Gain peak, trimmed code (GHz) | 2.40 to 2.48 | 2.4687 | 2.4617 | 2.4594 | 2.4546 |
| Gain peak, code 7 (GHz) | reported | 2.4687 | 2.353 | 2.351 | 2.592 |
| Wake, en to within 1 dB (ns) | at most 250 | 158.2 | 158.6 | 158.2 | 158.2 |
| Gain after wake, transient (dB) | at least 10 | 19.20 | 18.82 | 17.87 | 19.45 |
| Enabled power (mW) | at most 12 at tt | 10.00 | 7.47 | 8.11 | 13.21 |
| Power-down current, analog and logic, lin high (uA) | at most 2 at ff_hot | 0.0008 | 0.0006 | 0.0012 | 0.0084 |
| IIP3, -35 and -29 dBm a tone (dBm) | at least -12 at tt (stretch) | 3.20 | | | |
| IM3 slope (dB/dB) | 2.7 to 3.3 at tt (own row) | 3.00 | | | |
| Least mu, 0.1 to 10 GHz | above 1 (own row) | 1.0013 | 1.0008 | 1.0006 | 1.0020 |
| Model gain error, 16 codes (dB) | at most 1 | 0.132 | 0.120 | 0.122 | 0.070 |
| Tester pick on the model, codes from the transistors' best | at most 1 at ss_cold, ss_hot, ff_hot | 0 | 0 | 0 | 0 |

In the ten mismatch samples at tt every sample picked code 7, with 18.84 to 19.61 dB of gain and a peak at 2.4685 to 2.4688 GHz. Those iip3 figures came from the former two-tone deck, which held trim code 7, the trimmed code of tt. The two-tone bench now runs the trim search first, so every corner runs at its own code. Enabled power at ff_hot (1.98 V) is 13.2 mW, over 12 mW, which the specification sets at tt alone.

The sequencer's own rows are met: its self-checking testbench around the model and its reset test in Icarus report no failure and no unknown output, and the stock OpenROAD flow on sky130_fd_sc_hd routes it with no violation, with 13.37 ns of setup slack and 0.109 ns of hold slack at the worse of its slow and fast corners with a 5 % derate (doc/sequencer.md). The power-down current includes the routed sequencer as the kit's cells extracted from their layouts, on a supply of its own, with clk running and the SoC's lin high: at ff_hot the logic draws 0.0039 uA of the 0.0084 uA. The power-down row and the flow's slacks are from `signoff sim` runs of the pd and flow benches after the mode latch was added (2026-12-24), not from the `make test` run of the other rows. The real-number model takes its parameters from block runs at each corner, and the trim program's pick on it equals the transistors' highest-gain code at every corner (doc/model.md). doc/datasheet.md gathers the rows, the trim procedure and the main curves.

Every row of the specification is met. The tightest are the noise figure at ss_hot (0.5 dB of margin) and the gain peak at the trimmed code. That peak is met at every corner, but over the tuning phase that process moves, ss_hot can reach 2.4814 GHz in a narrow sliver (doc/peak_offset.md), and this stands in signoff/pending.

The same sources simulated as schematic (`signoff sim ... --schematic`, 2026-12-24, no wire loads and no layout parasitics) pick codes 11 at tt, 6 at the slow corners and 15 at ff_hot, because the fixed tank MIM is centred for the extracted blocks. The first cut's schematic (2026-12-23, estimated wire loads, mirror ratio 44, one 4 um finger a trim switch) gave 17.15 to 18.74 dB of gain, 2.56 to 3.79 dB of noise figure and 8.37 mW at tt.

The drawn blocks pass DRC (KLayout and Magic) and LVS in their own configurations, signoff/lna_core.toml and signoff/trim_bank.toml, which both end SIGNOFF PASS. Their own rows below are extracted, from `signoff run` on each of 2026-12-24.

| Block | Size (um) | Own row | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| lna_core | 144.0 x 61.0 | input pair gm, at least 21 mS | 37.68 | 35.71 | 30.33 | 39.89 |
| trim_bank | 47.9 x 43.6 | code step, 22 to 40 fF | 27.59 | 32.57 | 32.35 | 23.19 |
| trim_bank | | step deviation, at most 0.5 LSB | 0.223 | 0.202 | 0.195 | 0.251 |

![lna_core](doc/lna_core_layout.png)

![trim_bank](doc/trim_bank_layout.png)

## Set-up and use

The project needs ngspice 45, Icarus Verilog 13, Magic, Netgen, KLayout with its Python module (`$PYTHON_EXE`, or the klayout package from PyPI), Yosys, OpenROAD and its flow scripts under `$FLOW_HOME`, GNU make, Python 3, the sky130A PDK under `$PDK_ROOT`, and `signoff`, the workplace's sign-off command. On a fresh machine two commands do everything, each installing the Python packages (NumPy, pytest) and building the sequencer, its run through the stock flow and the GDS first:

```
make          # the main job: the whole-circuit wake bench and the rf bench at tt, as a table
make test     # the unit tests, signoff run on every configuration in signoff/, then signoff/pending
```

The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. All three configurations end SIGNOFF PASS, also with `--release` (2026-12-24). signoff/pending holds the project's own open items, which signoff does not judge: the tuning-phase sliver of the trimmed peak, the extraction's met4-over-MIM capacitance (a 'tool:' row) and the stretch row of the mid-code peak.

Longer runs are make targets outside CI, whose results are recorded in doc/: `make corners` (every bench at every corner, doc/corners.md), `make crossings` (the shortest benches at the crossings of the ranges, doc/crossings.md), `make large-signal` (the switches at -20 dBm, doc/large_signal.md), `make mute-floor` (the mute's depth and the IM3 that its off devices add, doc/mute_steering.md), `make im3-levels` (the fundamental and IM3 against input level in both modes at tt, doc/im3_levels.png), `make model` (the model bench at every corner, doc/model.md), `make datasheet` (the runs, tables and curves of doc/datasheet.md, which installs matplotlib for itself) and `make snapshots` (the layout pictures).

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

En asserts bias, boost, fast-charge and mute at once. While mute is high the cascode gate is held low and a steering cascode on each side carries the pair's current to vdd, so the pair stays biased and the outputs are quiet. During fast-charge each gate feed resistor is bypassed and a boost diode of 20 fingers, ten times the reference and fed about 0.5 mA from vdd, holds vb near its final value, so the 9.6 pF of gate nodes charge in a few ns. The gates sit 17 to 40 mV below their final level during fast-charge and settle through Rb in the cycle between the boost's removal and the release. A two-flop synchroniser starts a counter on the gated clock. The boost is removed one cycle before release, and after 3 counted cycles fast-charge and mute fall and ready rises, 125 to 156 ns after en at 32 MHz. The gate error at release is at most 6.3 mV (ss_cold, early enable) against the 10 mV that the sequence allows (`gate_error_early_mv`, `gate_error_late_mv` of the wake bench).

The wake bench drives lin and lin_trim at the sequencer, low in the normal mode. Its mode run, bench wake_lin, sets lin high and lin_trim to the datasheet's code for the corner before en rises and trims in the mode. It also prints `aux_gate_error_mv`, the distance of the auxiliary gates (gauxp, gauxn) from their settled level at release, the worse side and the worse enable phase, which must be within 3 mV (10 % of the auxiliary current). The deck fails unless the macro's lin_on and lin_code end at the held mode. The mode's rows (wake_lin, function_lin, aux_gate_error, power_lin) stand in signoff/pending until lna_core has its auxiliary pair, and until then the mode's run stops at the missing node xdut.xcore.gauxp.

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | one subcircuit a file, hand-written |
| layout/ | one klayout.db script for each drawn block, and the picture writer |
| rtl/ | the wake sequencer |
| model/ | the real-number model, the trim tester program and the model bench's testbench |
| tb/ | the sequencer's testbench around the model, and its reset test |
| flow/ | the stock OpenROAD flow's script, configuration and SDC, its report reader and the writer of the routed sequencer's cell netlist |
| benches/ | ngspice decks and the command benches (rf, wake, iip3, stability, swing, mute, model, seq) and the blocks' own decks |
| tools/ | gain, peak, code pick, reflection, noise figure, wake, IIP3, stability, bank step and switch voltage measurements, the model's parameter fits, and the datasheet's table and plot writers |
| tests/ | unit tests, with their inputs in tests/cases/ and the planted faults in tests/faults/ |
| signoff/ | the configurations, the locked limits and the pending list |
| crossings/ | the configuration of the crossings runs, which is not a signoff configuration |
| doc/ | design review findings, run records and notes on design failures |
