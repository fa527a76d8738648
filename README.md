# nemwakelna

nemwakelna is a duty-cycled 2.44 GHz differential low-noise amplifier hard macro in SKY130 for the receiver of a low-power radio SoC. Each side is an inductively degenerated nfet_01v8 cascode with an explicit MIM gate-source capacitor, so that Ls = 1 nH and Lg = 5.8 nH match 50 ohm. A mirror fed by the SoC's 50 uA reference sets 2.6 to 2.7 mA a side, with an amplifier closing its reference's diode so that vb is a low common-mode impedance, a 4-bit binary MIM bank on each load tank is the production trim, and a source-follower peak detector with a transmission-gate mux lets a tester read the output level. A small sequencer wakes the stage within 250 ns of enable. Every block is drawn by a klayout.db script in layout/, and layout/nemwakelna.py assembles them with the routed sequencer into the macro, 207 by 301 um, with a LEF abstract written from its layout. Every bench simulates the drawn blocks and the straps between them as extracted. The coils and the RF port lie outside the macro, in the benches' fixture.

```
  outside the macro   |  nemwakelna
                      |
 rfin_p -- Lg ------ g_p --+----------------------+-- rfout_p -- LL -- vdd, mixer
                      |    | lna_core             |     +-- trim_bank (p)
 rfin_n -- Lg ------ g_n --|  Cin, M1/M2, M3/M4,  |     +-- peak_det -- det --+
                      |    |  Cgs, Rb, Ma, Ca, Rf |-- rfout_n -- LL -- vdd, mixer
                      |    |  fast-charge, mute   |     +-- trim_bank (n)     |
 Ls, one coil ------ s_p --|                      |                     test_mux -- atest
 (tap on vss)  ----- s_n --+----------+-----------+                           |
                      |               | vb, vaux                              |
              iref ---|------> lna_bias (vb and vaux amplifiers) -- vb -------+
                      |               ^
 clk, en, tsel, lin --|------> wake_seq (routed): bias_on, boost, fc, mute, sel_det, sel_vb, lin_on, lin_code, ready
```

## Results

Figures with the whole macro drawn and extracted (capacitance only), from `make datasheet` on commit b669637 of 2026-12-25, with the model runs repeated on commit 9cb7e2b (runs datasheet_BENCH_CORNER, one bench at one corner each, doc/datasheet.md). In brackets are the figures of the last run with only lna_core and trim_bank drawn, `make datasheet` on commit 03226b1 of 2026-12-24. The AC, noise, two-tone, stability and model benches simulate the analog top extracted, and the wake and power-down benches the macro extracted with its routed sequencer (doc/macro_layout.md). The verdicts come from `make test`, which runs `signoff run` on every configuration. The model rows are the real-number model's against a transistor sweep in the same run. Gain is from the differential source EMF at the 100 ohm port to the differential output, at the code that the trim search picks.

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| Trimmed code | 1 to 14 (own row) | 7 (7) | 2 (3) | 2 (2) | 13 (13) |
| Gain at 2.44 GHz (dB) | at least 10 | 19.24 (19.19) | 19.08 (19.04) | 18.16 (18.08) | 19.33 (19.29) |
| Noise figure (dB) | at most 4.5 | 2.99 (3.01) | 2.64 (2.66) | 3.91 (3.94) | 3.19 (3.21) |
| S11 (dB) | at most -7 | -17.0 (-16.3) | -16.5 (-16.2) | -15.7 (-15.0) | -17.2 (-16.5) |
| Gain peak, trimmed code (GHz) | 2.40 to 2.48 | 2.4575 (2.4639) | 2.4698 (2.4484) | 2.4687 (2.4743) | 2.4506 (2.4579) |
| Gain peak, code 7 (GHz) | reported | 2.4575 (2.4639) | 2.3399 (2.3445) | 2.3393 (2.3438) | 2.5842 (2.5930) |
| Trimmed code with the detector parked, change (own row) | no change | 0 (0) | 0 (0) | 0 (0) | 0 (0) |
| Wake, en to within 1 dB (ns) | at most 250 | 167.6 (166.8) | 173.8 (172.1) | 171.3 (169.7) | 164.8 (163.9) |
| Gain after wake, transient (dB) | at least 10 | 19.21 (19.19) | 19.11 (18.96) | 18.19 (18.14) | 19.26 (19.26) |
| Enabled power (mW) | at most 12 at tt | 10.29 (10.27) | 7.82 (7.81) | 8.40 (8.39) | 13.52 (13.50) |
| Power-down current, lin high (uA) | at most 2 at ff_hot | 0.0010 (0.0009) | 0.0007 (0.0007) | 0.0016 (0.0016) | 0.0107 (0.0107) |
| IIP3, -35 and -29 dBm a tone (dBm) | at least -12 at tt (stretch) | 4.74 (4.66) | 5.50 (5.47) | 5.22 (5.35) | 3.37 (3.42) |
| IM3 slope (dB/dB) | 2.7 to 3.3 at tt (own row) | 2.99 (2.95) | 3.14 (3.14) | 3.31 (3.32) | 3.18 (3.19) |
| Least mu, 0.1 to 10 GHz, both modes, differential and common mode | above 1 (own row) | 1.0024 (1.0024) | 1.0016 (1.0016) | 1.0016 (1.0015) | 1.0036 (1.0036) |
| Model gain error, 16 codes (dB) | at most 1 | 0.109 (0.130) | 0.103 (0.124) | 0.104 (0.125) | 0.050 (0.062) |
| Tester pick on the model, codes from the transistors' best | at most 1 at ss_cold, ss_hot, ff_hot | 0 (0) | 0 (0) | 0 (0) | 0 (0) |

The output straps of the drawn macro add about 15 fF to each tank, which moved every trimmed peak down by about 14 MHz, so the fixed tank MIM went from 19.45 to 19.34 um (doc/peak_offset.md). The slow corners now pick code 2. The straps on the inputs add about 7 fF a side and improve S11 by 0.3 to 0.7 dB.

The linearity mode (lin high) at the datasheet's lin_trim code of each corner, from the same runs (doc/linearity_mode.md), with the two-block figures in brackets:

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| lin_trim code | datasheet table | 5 (5) | 7 (7) | 6 (6) | 5 (5) |
| IM3 at -32 dBm a tone (dBc) | at most -90 at tt and -80 at every corner (own rows, not met) | -85.5 (-86.3) | -83.6 (-87.6) | -78.2 (-78.3) | -71.6 (-71.5) |
| IM3 at -26 dBm a tone (dBc) | at most -78 at tt (own row, not met) | -71.0 (-70.9) | -69.6 (-71.8) | -65.9 (-66.0) | -62.5 (-62.4) |
| IIP3, -32 and -26 dBm a tone (dBm) | reported | 10.76 (11.15) | 9.80 (11.79) | 7.09 (7.17) | 3.79 (3.73) |
| Trimmed code, change from the normal mode | no change (own row) | 0 (0) | 0 (0) | 0 (0) | 0 (0) |
| Gain at 2.44 GHz (dB) | at least 10 (own row) | 20.00 (19.93) | 19.69 (19.64) | 18.88 (18.79) | 20.06 (20.01) |
| Noise figure (dB) | at most 4.5 (own row) | 2.93 (2.96) | 2.59 (2.62) | 3.82 (3.85) | 3.14 (3.17) |
| S11 (dB) | at most -7 (own row) | -15.2 (-14.4) | -14.7 (-14.4) | -14.1 (-13.4) | -15.6 (-14.8) |
| Wake, en to within 1 dB (ns) | at most 250 (own row) | 168.9 (168.0) | 175.0 (173.4) | 172.5 (170.9) | 166.0 (165.2) |
| Auxiliary gates' error at release (mV) | at most 3 (own row) | 1.69 (1.73) | 2.55 (1.83) | 1.89 (1.63) | 1.48 (1.46) |
| Enabled power (mW) | at most 12 at tt (own row) | 11.59 (11.58) | 8.61 (8.60) | 9.47 (9.46) | 15.30 (15.29) |
| Model gain error, 16 codes (dB) | at most 1 (own row) | 0.104 (0.126) | 0.100 (0.121) | 0.101 (0.123) | 0.046 (0.059) |

The IM3 figures at -26 dBm beyond tt come from those runs, made while the iip3_lin bench still ran both levels at every corner. It now runs the higher level at tt alone, where its row judges it, to keep CI within its time, and `make im3-lin-corners` runs it at the other corners.

The bias amplifiers' own rows, from the runs datasheet_bias_CORNER and datasheet_bias_startup_CORNER of the same `make datasheet`, every block extracted without the straps between them (doc/bias_amplifiers.md, doc/macro_layout.md):

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| Input pair's current, normal mode (mA a side) | printed, against 2.64 | 2.73 | 2.26 | 2.46 | 3.30 |
| vb's impedance at 10 MHz (ohm) | at most 150 (own row) | 90 | 70 | 113 | 108 |
| vaux's impedance at 10 MHz (ohm) | at most 1000 (own row) | 186 | 250 | 251 | 179 |
| Least phase margin, vb loop: settled, fast-charge, after the boost (deg) | at least 60 (own rows) | 105, 115, 89 | 87, 120, 92 | 101, 115, 106 | 117, 125, 78 |
| Least phase margin, vaux loop, the same (deg) | at least 60 (own rows) | 112, 92, 88 | 119, 117, 119 | 114, 111, 109 | 112, 77, 69 |
| Enable to vb within 1 mV, early enable and bias_on alone (ns) | at most 125 (own rows) | 71, 60 | 80, 60 | 79, 62 | 85, 62 |
| Enable to vaux within 1 mV, the same (ns) | at most 125 (own rows) | 90, 86 | 85, 81 | 91, 90 | 94, 87 |

The vaux loop's margin after the boost fell from 74 to 69 degrees at ff_hot once lna_bias was drawn, from the drawn wiring on the loop's nodes (doc/lna_bias_layout.md).

In the ten mismatch samples at tt (run datasheet_rf_mismatch) every sample picked code 7, with 18.91 to 19.54 dB of gain and a peak at 2.4573 to 2.4578 GHz. `make mismatch` runs 30 samples at tt, ss_hot and ff_hot (doc/mismatch.md): every sample keeps the corner's code, and the worst noise figure is 4.146 dB at ss_hot. Enabled power at ff_hot (1.98 V) is 13.5 mW in the normal mode and 15.3 mW in the mode, over 12 mW, which the specification sets at tt alone. Before the test mux's detector pfet was lengthened (doc/detector_park_leak.md), the power-down current at ff_hot read 0.338 uA (`make datasheet` on commit 451828e).

![IM3 against input level at tt](doc/im3_levels.png)

The fundamental and the worse IM3 product against the level of each tone at tt in both modes (runs levels_im3_levels_tt and levels_im3_levels_lin_tt of `make im3-levels` on commit 03226b1, extracted, lin_trim 5).

![IM3 against tone spacing at tt](doc/im3_spacing.png)

The worse IM3 product against tone spacing at tt, the normal mode at -35 dBm and the linearity mode at -32 dBm a tone (runs spacing_im3_spacing_tt and spacing_im3_spacing_lin_tt of `make im3-spacing` on commit 451828e, extracted, doc/im3_spacing.md). In the mode IM3 at -32 dBm is -89.3, -88.7, -86.3 and -81.9 dBc at 2, 5, 10 and 20 MHz; in the normal mode at -35 dBm it is -79.4, -79.6, -79.3 and -78.8 dBc.

The sequencer's own rows are met: its self-checking testbench around the model and its reset test in Icarus report no failure and no unknown output, and the stock OpenROAD flow on sky130_fd_sc_hd routes it with no violation, with 13.37 ns of setup slack and 0.108 ns of hold slack at the worse of its slow and fast corners with a 5 % derate (runs datasheet_seq_tt and datasheet_flow_tt, doc/sequencer.md). The power-down current includes the routed sequencer as the kit's cells extracted from their layouts, on a supply of its own, with clk running and the SoC's lin high: at ff_hot the logic draws 0.0039 uA of the 0.0107 uA. The real-number model takes its parameters from block runs at each corner, in both modes, and the trim program's pick on it equals the transistors' highest-gain code at every corner (doc/model.md). doc/datasheet.md gathers the rows, the trim procedure and the main curves.

Every row of the specification is met. The tightest are the noise figure at ss_hot (0.56 dB of margin, 0.07 dB less than before the gate feeds were halved for the linearity mode, doc/gate_feeds.md) and the gain peak at the trimmed code. That peak is met at every corner, but over the tuning phase that process moves, ss_hot and tt can reach past 2.48 GHz in narrow slivers just after a carry of the bank (up to 2.4828 GHz at ss_hot and 2.4819 GHz at tt on the core before the bias amplifiers and the halved feeds, which moved the peak at the committed MIM by 0.1 MHz, doc/peak_offset.md), and this stands in signoff/pending. Of the linearity mode's own rows, the auxiliary gates' error at release is now met at every corner with the RF port's common mode floating, as in the benches (with each side's 50 ohm returned to ground it fails the 3 mV at ss_cold), and the IM3 rows are not: they stand in signoff/pending with their best figures, their attempts and the element that limits each (doc/linearity_mode.md). im3_lin_corners is met at tt and ss_cold and missed at ss_hot and ff_hot.

## Layout

Every block is drawn and passes DRC (KLayout and Magic) and LVS in its own configuration, each ending SIGNOFF PASS. The macro, 207.0 by 301.0 um, is judged by signoff/macro.toml: DRC, LVS of the analog top and of the macro with its routed sequencer, the extraction, the LEF abstract written from the layout (`make macro`, build/lef/nemwakelna.lef), the strap-slip fault that LVS catches, and its own row. Its pins, floorplan and straps are in doc/macro_layout.md and the datasheet. The own rows below are extracted.

| Block | Size (um) | Own row | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| lna_core | 144.0 x 95.6 | input pair gm, at least 21 mS | 37.35 | 35.34 | 29.90 | 39.62 |
| trim_bank | 48.2 x 43.6 | code step, 22 to 40 fF | 26.86 | 31.84 | 31.62 | 22.45 |
| trim_bank | | step deviation, at most 0.5 LSB | 0.304 | 0.271 | 0.264 | 0.348 |
| lna_bias | 47.2 x 115.3 | one side of the pair at 50 uA of iref, 2.2 to 3.5 mA | 2.966 | 2.872 | 2.908 | 3.142 |
| lna_bias | | vb minus vaux at lin_trim code 0, 20 to 60 mV | 38.9 | 46.0 | 42.7 | 32.7 |
| peak_det | 23.0 x 30.2 | detector slope at the tester's level, at least 0.09 mV/mV | 0.178 | 0.191 | 0.156 | 0.172 |
| test_mux | 10.8 x 15.6 | vb error into the tester's 1 MOhm, at most 50 mV | 0.28 | 24.52 | 1.52 | 0.12 |
| nemwakelna | 207.0 x 301.0 | gain after wake from the extracted macro, at least 10 dB at tt | 19.21 | | | |

The lna_core and trim_bank rows come from the runs datasheet_gm_CORNER and datasheet_bank_CORNER of the same `make datasheet`. The lna_bias, peak_det and test_mux rows come from `signoff run` of their configurations on 2026-12-24, and lna_bias's offset row from `signoff sim` of its mirror bench at each corner on commit ae958f7 (doc/lna_bias_layout.md, doc/peak_det_layout.md, doc/test_mux_layout.md), and the macro's row from `signoff run signoff/macro.toml` in the clean-clone CI run on commit ffffc3d (19.18 dB on commit 6dc10bb, before the fixed tank MIM was re-centred). The code step at ff_hot keeps 0.45 fF over its 22 fF floor.

![The macro](doc/nemwakelna_layout.png)

| lna_core | trim_bank | lna_bias | peak_det | test_mux |
|---|---|---|---|---|
| ![lna_core](doc/lna_core_layout.png) | ![trim_bank](doc/trim_bank_layout.png) | ![lna_bias](doc/lna_bias_layout.png) | ![peak_det](doc/peak_det_layout.png) | ![test_mux](doc/test_mux_layout.png) |

## Set-up and use

The project needs ngspice 45, Icarus Verilog 13, Magic, Netgen, KLayout with its Python module (`$PYTHON_EXE`, or the klayout package from PyPI), Yosys, OpenROAD and its flow scripts under `$FLOW_HOME`, GNU make, Python 3, the sky130A PDK under `$PDK_ROOT`, and `signoff`, the workplace's sign-off command. On a fresh machine two commands do everything, each installing the Python packages (NumPy, pytest) and building the sequencer, its run through the stock flow and the GDS first:

```
make          # the main job: the macro's wake bench and the rf bench at tt, as a table
make test     # the unit tests, signoff run on every configuration in signoff/, then signoff/pending
```

The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. signoff/lna_core.toml, signoff/trim_bank.toml, signoff/lna_bias.toml, signoff/peak_det.toml, signoff/test_mux.toml and signoff/macro.toml end SIGNOFF PASS. signoff/nemwakelna.toml ends SIGNOFF OPEN, because the linearity mode's IM3 rows (im3_lin, im3_lin_high, im3_lin_corners) are not met and stand in signoff/pending with their best figures. Every row of the specification itself is met. signoff/pending also holds the project's own open items, which signoff does not judge: the tuning-phase sliver of the trimmed peak, the extraction's met4-over-MIM capacitance (a 'tool:' row), the stretch row of the mid-code peak and the steering cascodes' 2 mV over the swing bench's limit at ff_hot.

`.ci/run` on a clean clone, with an empty HOME on 8 cores, took 24.1 minutes on commit ffffc3d (doc/ci_time.md).

Longer runs are make targets outside CI, whose results are recorded in doc/: `make corners` (every bench at every corner, doc/corners.md), `make crossings` (the shortest benches at the crossings of the ranges, doc/crossings.md), `make large-signal` (the switches at -20 dBm at every corner, doc/large_signal.md), `make mismatch` (gain, noise figure, peak and trimmed code over 30 mismatch samples at tt, ss_hot and ff_hot, doc/mismatch.md), `make macro` (the macro's GDS and LEF), `make mute-floor` (the mute's depth and the IM3 that its off devices add, doc/mute_steering.md), `make im3-levels` (the fundamental and IM3 against input level in both modes at tt, doc/im3_levels.png), `make im3-spacing` (IM3 in both modes at tone spacings of 2 to 20 MHz at tt, doc/im3_spacing.md), `make lin-scan` (the mode's IM3 at every lin_trim code at each corner, doc/linearity_mode.md), `make im3-lin-corners` (the mode's IM3 at -26 dBm a tone at ss_cold, ss_hot and ff_hot, which CI's iip3_lin bench runs at tt alone, where its row judges it), `make coil-range` (rf and the mode's IM3 at tt at both ends of the source coil's coupling range, doc/linearity_mode.md), `make g3` (DC sweeps of g3 for the auxiliary pair's bias law, doc/linearity_mode.md), `make meter-noise` (the trim program against a noisy meter, doc/model.md), `make model` (the model bench at every corner, doc/model.md), `make datasheet` (the runs, tables and curves of doc/datasheet.md, which installs matplotlib for itself) and `make snapshots` (the layout pictures).

## Ports

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.8 V (1.62 to 1.98 V) |
| g_p, g_n | in | input pair's gates, the core ends of the Lg coils from the 100 ohm differential RF port |
| s_p, s_n | in | input pair's sources, the ends of the centre-tapped Ls coil, whose tap is on vss |
| rfout_p, rfout_n | out | to the mixer, 150 fF a side, and the ends of the LL coils from vdd |
| iref | in | 50 uA sourced into the pin, 0 in power-down; must be within 1 % of 50 uA no later than 60 ns after en rises, and may start earlier |
| clk | in | 32 MHz clock, may run in power-down |
| en | in | asynchronous enable, active high; must be low while vdd ramps up, because en low is the sequencer's only reset |
| trim[3:0] | in | load tank code, 0 is the lowest capacitance |
| tsel[1:0] | in | atest source: 00 off, 01 detector, 10 vb |
| lin | in | linearity mode, taken when en rises and held while en is high |
| lin_trim[2:0] | in | auxiliary bias code of the linearity mode, taken with lin |
| atest | out | test pad |
| ready | out | high once the mute is released |

The macro (spice/nemwakelna.spice) holds the analog part (spice/nemwakelna_analog.spice) and the sequencer (rtl/wake_seq.sv, as the flow's routed netlist of kit cells). The analog part takes bias_on, boost, fc, mute, sel_det, sel_vb, lin_on and lin_code[2:0] from the sequencer, which decodes them from clk, en and tsel and latches lin and lin_trim while en is low. The benches' fixture (benches/fixture.spice) holds the coils of the coil requirement, the input pair's gate resistance (benches/input_network.spice) and the port.

## Coils that the SoC provides

The coils lie outside the macro, and the figures here hold for these, each with a Q of 8 at 2.44 GHz taken as a series resistance:

| Coil | Value | Connection |
|---|---|---|
| Lg, two | 5.8 nH | from rfin_p and rfin_n to the macro's g_p and g_n |
| Ls, one | 1 nH differentially, centre-tapped, its halves coupled with k of 0.5 to 0.7 (0.6 in the benches) | ends on the input pair's sources, tap on vss; the winding must add the halves' flux for a differential current |
| LL, two | 3 nH | from each output to vdd |

Ls is one coil because the pair's second-order products at twice the carrier are common mode, and a coupled coil presents only (1 - k) / (1 + k) of its differential inductance to them, 0.25 nH a side at k = 0.6, while keeping 1 nH a side differentially. Halves wound the wrong way swap the two, 0.25 nH a side differentially at k = 0.6, and the input match is lost. At the ends of k's range, rf at tt gives the same gain, noise figure, S11 and trimmed code at k = 0.5 and 0.7 (19.19 dB, 3.01 dB, -16.3 dB, code 7), and the mode's IM3 at -32 dBm a tone is -84.46 dBc at k = 0.5 and -87.44 dBc at k = 0.7, against -86.30 dBc at 0.6 (runs coil_rf_0.5, coil_rf_0.7, coil_iip3_lin_0.5 and coil_iip3_lin_0.7 of `make coil-range` on commit f707168, extracted).

## Wake sequence

En asserts bias, boost, fast-charge and mute at once. While mute is high the cascode gate is held low and a steering cascode on each side carries the pair's current to vdd, so the pair stays biased and the outputs are quiet. During fast-charge each gate feed resistor is bypassed by two 6 um fingers, each auxiliary feed by a 1 um nfet, and a boost diode of 20 fingers, ten times the reference and fed about 0.5 mA from vdd, holds vb near its final value. The gate nodes carry 9.6 pF and the two auxiliary MIMs, which in the normal mode hold the whole gate voltage with vaux at vss. A two-flop synchroniser starts a counter on the gated clock. The boost is removed two cycles before release, once the reference has settled, and the gates follow vb's step through the bypass in those two cycles. After 3 counted cycles fast-charge and mute fall and ready rises, 125 to 156 ns after en at 32 MHz. With the RF port's common mode floating, as in the benches, the gate error at release is at most 2.5 mV (ss_cold, early enable) against the 10 mV that the sequence allows (`gate_error_early_mv`, `gate_error_late_mv` of the wake bench, run datasheet_wake_ss_cold). The vb amplifier runs from enable as well; it cannot overcome the boost diode while the boost is on, and after the boost is removed it brings vb to its level within about 20 ns (doc/bias_amplifiers.md).

The wake bench drives lin and lin_trim at the sequencer, low in the normal mode. Its mode run, bench wake_lin, sets lin high and lin_trim to the datasheet's code for the corner before en rises and trims in the mode. It also prints `aux_gate_error_mv`, the distance of the auxiliary gates (gauxp, gauxn) from their settled level at release, the worse side and the worse enable phase, which must be within 3 mV (10 % of the auxiliary current). The deck fails unless the macro's lin_on and lin_code end at the held mode. With vaux driven by its amplifier the auxiliary gates lie 1.46 to 1.83 mV from their level at release over the corners (runs datasheet_wake_lin_CORNER).

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | one subcircuit a file, hand-written |
| layout/ | one klayout.db script for each drawn block and one for the macro, the kit's layers, cut rules and via stack (kit.py), the abstract writer and the picture writer |
| rtl/ | the wake sequencer |
| model/ | the real-number model, the trim tester program and the model bench's testbench |
| tb/ | the sequencer's testbench around the model, and its reset test |
| flow/ | the stock OpenROAD flow's script, configuration and SDC, its report reader and the writer of the routed sequencer's cell netlist |
| benches/ | ngspice decks and the command benches (rf, wake, iip3, stability, swing, mute, model, seq, each with its linearity-mode run where it has one), the blocks' own decks, and the fixtures around the analog top and the macro with the coils, the gate resistance and the port |
| tools/ | gain, peak, code pick, reflection, noise figure, wake, IIP3, stability, bank step and switch voltage measurements, the model's parameter fits, and the datasheet's table and plot writers |
| tests/ | unit tests, with their inputs in tests/cases/ and the planted faults in tests/faults/ |
| signoff/ | the configurations, the locked limits and the pending list |
| crossings/ | the configuration of the crossings runs, which is not a signoff configuration |
| sweeps/ | the configurations and decks of the g3 sweeps and the meter-noise study, which are not signoff configurations |
| doc/ | design review findings, run records and notes on design failures |
