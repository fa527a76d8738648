# nemwakelna datasheet

nemwakelna is a differential low-noise amplifier for 2.44 GHz, built as a hard macro in SKY130 for the receiver of a low-power radio SoC. It runs from 1.8 V and is duty-cycled: it draws no bias in power-down and gives its full gain within 250 ns of enable. Each side is an inductively degenerated cascode of nfet_01v8 devices. An explicit MIM capacitor across gate and source lowers wT, so that Ls = 1 nH and Lg = 5.8 nH match the 50 ohm half of the port. A mirror takes the SoC's 50 uA reference and runs 52.8 times that current in each input device; an amplifier closes its reference's diode connection, so that vb presents under 150 ohm in common mode at the tone spacings of an intermodulation test. Each load tank carries a 4-bit binary MIM bank, which is set once on the tester. A peak detector and a test mux let the tester read the output level and the bias through one pad.

The coils (Lg, Ls and the 3 nH load coils, Q of 8) are outside the macro. Ls is one centre-tapped coil for both sides, 1 nH a side differentially with its halves coupled by k of 0.5 to 0.7, tap on vss (the coil requirement below). The input pair and its cascodes (lna_core) and the trim bank (trim_bank, placed once a side) are drawn, and every figure below that comes from ngspice has those two blocks extracted from their layouts (capacitance only) and the other blocks as schematic. The README has the design's history and the layout pictures.

## Block diagram

```
                 Lg, Rg                                      LL to vdd, trim_bank a side
 rfin_p, rfin_n ---------> lna_core ------------------+------------------------------> rfout_p, rfout_n
 (100 ohm)                 input pair, cascodes,      |           ^                      (150 fF a side)
                           Cgs MIM, Rb, fast-charge,  |           | trim[3:0]
                           mute; Ls to vss            |
                              ^ vb, bias_on, fc, mute +--> peak_det --- det ---+
                              |                                                |
 iref -------------------> lna_bias --- vb ------------------------------> test_mux ---> atest
                              ^ bias_on, boost                                 ^ sel_det, sel_vb
                              |                                                |
 clk, en, tsel[1:0] ------> wake_seq ------------------------------------------+
                              +---> ready
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.8 V, 1.62 to 1.98 V |
| g_p, g_n | in | input pair's gates, the core ends of the Lg coils from the 100 ohm differential RF input |
| s_p, s_n | in | input pair's sources, the ends of the centre-tapped Ls coil |
| rfout_p, rfout_n | out | differential output to the mixer, which loads it with 150 fF a side, and the ends of the LL coils |
| iref | in | 50 uA sourced into the pin while en is high, and 0 in power-down |
| clk | in | 32 MHz clock, which may keep running in power-down |
| en | in | enable, active high, asynchronous to clk; must be low while vdd ramps up, because en low is the sequencer's only reset |
| trim[3:0] | in | load tank code, 0 is the least capacitance and the highest tuning |
| tsel[1:0] | in | atest source while en is high: 00 off, 01 detector, 10 vb, 11 off |
| lin | in | linearity mode, taken while en is low and held while en is high |
| lin_trim[2:0] | in | auxiliary bias code of the linearity mode, taken with lin |
| atest | out | test pad for the tester's meter |
| ready | out | high once the mute is released after enable |

The reference must be within 1 % of 50 uA no later than 60 ns after en rises, and it may start earlier. A reference that settles later leaves the input gates short of their bias when the sequencer releases the mute (40 to 53 mV of gate error for a reference settling at en + 300 ns, against the 10 mV that the wake sequence allows, from finding 11 of the design review).

## Layout

The macro is 207.0 by 301.0 um, with vss on a met4 ring and vdd on a met5 ring inside it. Its LEF abstract is written from the layout at build time (`make macro`, build/lef/nemwakelna.lef). The pins lie on its edges:

| Pin | Edge | Metal | Centre from the lower left corner (um) |
|---|---|---|---|
| vdd | left | met5 | 0.50, 175.80 |
| vss | left | met4 | 1.50, 172.00 |
| g_p, g_n | left, right | met3 | 0.50 and 206.50, 207.50 |
| s_p, s_n | bottom | met2 | 91.80 and 132.20, 0.50 |
| rfout_p, rfout_n | top | met3 | 90.30 and 133.70, 300.50 |
| iref | bottom | met2 | 112.00, 0.50 |
| en, tsel0, tsel1, lin, lin_trim0 to lin_trim2 | bottom | met2 | 79.90 to 85.30 in 0.9 um steps, 0.50 |
| clk, ready | left | met3 | 0.50, 63.98 and 59.90 |
| trim0 to trim3 | left | met3 | 0.25, 234.30 to 236.40 in 0.7 um steps |
| atest | right | met3 | 206.50, 26.77 |

The input and output straps are mirror images about x = 112 um, and the sequencer sits in the lower left corner, 19 um from the nearest RF strap (doc/macro_layout.md).

![The macro](nemwakelna_layout.png)

## Coil requirement

The SoC provides the coils. The figures of this datasheet hold for:

| Coil | Value | Connection |
|---|---|---|
| Lg, two | 5.8 nH, Q of 8 at 2.44 GHz | from rfin_p and rfin_n to g_p and g_n |
| Ls, one | centre-tapped, 1 nH a side differentially, halves coupled with k of 0.5 to 0.7, Q of 8 | ends on s_p and s_n, tap on vss; a differential current must add the halves' flux |
| LL, two | 3 nH, Q of 8 | from each output to vdd |

A coupled Ls presents (1 - k) / (1 + k) of its differential inductance to the common-mode products at twice the carrier, 0.25 nH a side at k = 0.6, which the linearity mode needs. At the ends of k's range, rf at tt gives the same gain, noise figure, S11 and trimmed code at k = 0.5 and 0.7 (19.19 dB, 3.01 dB, -16.3 dB, code 7), and the mode's IM3 at -32 dBm a tone is -84.46 dBc at k = 0.5 and -87.44 dBc at k = 0.7, against -86.30 dBc at 0.6 (runs coil_rf_0.5, coil_rf_0.7, coil_iip3_lin_0.5 and coil_iip3_lin_0.7 of `make coil-range` on commit f707168, extracted).

## Default conditions

Unless a table says otherwise, the figures are taken at these conditions, which are those of the benches.

| Item | Value |
|---|---|
| Corner | tt, 1.8 V, 27 C, nominal resistors and capacitors |
| RF source | 50 ohm a side at 290 K, the port's common mode floating (1 GOhm from each side to ground), gain from the differential source EMF to the differential output |
| Coils | Lg 5.8 nH, Ls 1 nH a side as one centre-tapped coil with k = 0.6, LL 3 nH, each with a Q of 8 at 2.44 GHz as a series resistance |
| Output load | 150 fF a side |
| atest load | 2 pF and 1 MOhm |
| Reference | 50 uA with 10 MOhm of source impedance |
| Clock | 32 MHz, 100 ps edges |
| Trim code | the code that the trim search picks at 2.44 GHz in the same run |

The specification's corners are these.

| Corner | Transistors | Supply (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.80 | 27 | nominal |
| ss_cold | ss | 1.62 | -40 | high |
| ss_hot | ss | 1.62 | 85 | high |
| ff_hot | ff | 1.98 | 85 | low |

## Electrical characteristics

Min and max are taken over the four corners, or over the mismatch samples where a row has them, with the place where each was seen. The source column says which blocks were extracted from their layouts in the run. The other blocks of those runs are schematic. A row that is judged at fewer corners says so in its limit, but its min and max still cover every corner that was run.

<!-- table specification: generated by tools/datasheet_table.py, edit the generator and not this table -->
| Row | Unit | Limit | Min | Typical (tt) | Max | Source |
|---|---|---|---|---|---|---|
| gain | dB | at least 10 | 18.157 (ss_hot) | 19.243 | 19.33 (ff_hot) | lna_bias, lna_core, nemwakelna_analog, peak_det, test_mux, trim_bank extracted |
| nf | dB | at most 4.5 | 2.636 (ss_cold) | 2.989 | 3.909 (ss_hot) | lna_bias, lna_core, nemwakelna_analog, peak_det, test_mux, trim_bank extracted |
| s11 | dB | at most -7 | -17.2 (ff_hot) | -16.984 | -15.666 (ss_hot) | lna_bias, lna_core, nemwakelna_analog, peak_det, test_mux, trim_bank extracted |
| peak | GHz | 2.4 to 2.48 | 2.4506 (ff_hot) | 2.4575 | 2.4698 (ss_cold) | lna_bias, lna_core, nemwakelna_analog, peak_det, test_mux, trim_bank extracted |
| mid_peak | GHz | 2.4 to 2.48 (stretch) | 2.3393 (ss_hot) | 2.4575 | 2.5842 (ff_hot) | lna_bias, lna_core, nemwakelna_analog, peak_det, test_mux, trim_bank extracted |
| gain_mismatch | dB | at least 10, 10 samples | 18.908 (sample 8) | 19.19 (mean of 10) | 19.538 (sample 6) | lna_bias, lna_core, nemwakelna_analog, peak_det, test_mux, trim_bank extracted |
| peak_mismatch | GHz | 2.4 to 2.48, 10 samples | 2.4573 (sample 1) | 2.4575 (mean of 10) | 2.4578 (sample 8) | lna_bias, lna_core, nemwakelna_analog, peak_det, test_mux, trim_bank extracted |
| function_tt | dB | at least 10, tt | 18.188 (ss_hot) | 19.212 | 19.264 (ff_hot) | lna_bias, lna_core, nemwakelna, nemwakelna_analog, peak_det, test_mux, trim_bank extracted |
| function | dB | at least 10 | 18.188 (ss_hot) | 19.212 | 19.264 (ff_hot) | lna_bias, lna_core, nemwakelna, nemwakelna_analog, peak_det, test_mux, trim_bank extracted |
| wake_time | ns | at most 250 | 164.75 (ff_hot) | 167.62 | 173.77 (ss_cold) | lna_bias, lna_core, nemwakelna, nemwakelna_analog, peak_det, test_mux, trim_bank extracted |
| power | mW | at most 12, tt | 7.82 (ss_cold) | 10.287 | 13.52 (ff_hot) | lna_bias, lna_core, nemwakelna, nemwakelna_analog, peak_det, test_mux, trim_bank extracted |
| pd_current | uA | at most 2, ff_hot | 0.00068398 (ss_cold) | 0.00096446 | 0.010741 (ff_hot) | nemwakelna extracted |
| iip3 | dBm | at least -12, tt (stretch) | 3.371 (ff_hot) | 4.738 | 5.503 (ss_cold) | lna_bias, lna_core, nemwakelna_analog, peak_det, test_mux, trim_bank extracted |
| nf_typical | dB | at most 3.5, tt (stretch) | 2.636 (ss_cold) | 2.989 | 3.909 (ss_hot) | lna_bias, lna_core, nemwakelna_analog, peak_det, test_mux, trim_bank extracted |
| model_gain | dB | at most 1 | 0.05 (ff_hot) | 0.109 | 0.109 (tt) | model |
| tester_pick | codes | at most 1, ss_cold, ss_hot, ff_hot | 0 (ff_hot) | 0 | 0 (tt) | model |
| seq_bench | checks | at most 0, tt | 0 (tt) | 0 | 0 (tt) | logic, Icarus |
| seq_reset | outputs | at most 0, tt | 0 (tt) | 0 | 0 (tt) | logic, Icarus |
| seq_routed | violations | at most 0, tt | 0 (tt) | 0 | 0 (tt) | logic, stock flow |
| seq_setup | ns | at least 0, tt | 13.373 (tt) | 13.373 | 13.373 (tt) | logic, stock flow |
| seq_hold | ns | at least 0, tt | 0.1075 (tt) | 0.1075 | 0.1075 (tt) | logic, stock flow |

Generated from `make datasheet` on commit b669637 of 2026-12-25, with the model and model_lin runs repeated on commit 9cb7e2b, once the model bench took the straps' capacitance.
<!-- end of table specification -->

The power-down current is the whole macro's, extracted with its routed sequencer on the one vdd, with clk running at 32 MHz and lin and lin_trim high at the sequencer (runs datasheet_pd_CORNER). Before the macro was drawn, with the sequencer on a supply of its own, ff_hot split into 0.0068 uA for the analog part and 0.0039 uA for the logic (`make datasheet` on commit 03226b1). The model_gain and tester_pick rows come from the real-number model, whose parameters the model bench takes from block runs at each corner with every block extracted and the straps' wiring capacitance read from the analog top's extraction, against a transistor sweep of the 16 codes on the extracted analog top in the same run. The iip3 bench runs the trim search first, so each corner runs at its own trimmed code, and its rows are judged at tt.

The project's own rows, including those of the drawn blocks, are these.

<!-- table project: generated by tools/datasheet_table.py, edit the generator and not this table -->
| Row | Unit | Limit | Min | Typical (tt) | Max | Source |
|---|---|---|---|---|---|---|
| stability_mu |  | at least 1 | 1.0016 (ss_cold) | 1.0024 | 1.0036 (ff_hot) | lna_bias, lna_core, nemwakelna_analog, peak_det, test_mux, trim_bank extracted |
| iip3_slope | dB/dB | 2.7 to 3.3, tt | 2.993 (tt) | 2.993 | 3.308 (ss_hot) | lna_bias, lna_core, nemwakelna_analog, peak_det, test_mux, trim_bank extracted |
| im3_lin | dBc | at most -90, tt | -85.519 (tt) | -85.519 | -71.583 (ff_hot) | lna_bias, lna_core, nemwakelna_analog, peak_det, test_mux, trim_bank extracted |
| im3_lin_high | dBc | at most -78, tt | -71.026 (tt) | -71.026 | -62.517 (ff_hot) | lna_bias, lna_core, nemwakelna_analog, peak_det, test_mux, trim_bank extracted |
| im3_lin_corners | dBc | at most -80 | -85.519 (tt) | -85.519 | -71.583 (ff_hot) | lna_bias, lna_core, nemwakelna_analog, peak_det, test_mux, trim_bank extracted |
| trim_headroom | code | 1 to 14 | 2 (ss_cold) | 7 | 13 (ff_hot) | lna_bias, lna_core, nemwakelna_analog, peak_det, test_mux, trim_bank extracted |
| trim_headroom_mismatch | code | 1 to 14, 10 samples | 7 (sample 1) | 7 (mean of 10) | 7 (sample 9) | lna_bias, lna_core, nemwakelna_analog, peak_det, test_mux, trim_bank extracted |
| ls_differential | nH | 0.98 to 1.02 | 1 (ff_hot) | 1 | 1 (tt) | schematic |
| trim_code_detector | codes | at most 0 | 0 (ff_hot) | 0 | 0 (tt) | lna_bias, lna_core, nemwakelna_analog, peak_det, test_mux, trim_bank extracted |
| wake_lin | ns | at most 250 | 165.98 (ff_hot) | 168.85 | 175 (ss_cold) | lna_bias, lna_core, nemwakelna, nemwakelna_analog, peak_det, test_mux, trim_bank extracted |
| function_lin | dB | at least 10 | 18.9 (ss_hot) | 19.952 | 19.978 (ff_hot) | lna_bias, lna_core, nemwakelna, nemwakelna_analog, peak_det, test_mux, trim_bank extracted |
| aux_gate_error | mV | at most 3 | 1.48 (ff_hot) | 1.688 | 2.551 (ss_cold) | lna_bias, lna_core, nemwakelna, nemwakelna_analog, peak_det, test_mux, trim_bank extracted |
| power_lin | mW | at most 12, tt | 8.609 (ss_cold) | 11.593 | 15.303 (ff_hot) | lna_bias, lna_core, nemwakelna, nemwakelna_analog, peak_det, test_mux, trim_bank extracted |
| model_gain_lin | dB | at most 1 | 0.046 (ff_hot) | 0.104 | 0.104 (tt) | lna_bias, lna_core, nemwakelna_analog, peak_det, test_mux, trim_bank extracted |
| gain_lin | dB | at least 10 | 18.88 (ss_hot) | 19.996 | 20.057 (ff_hot) | lna_bias, lna_core, nemwakelna_analog, peak_det, test_mux, trim_bank extracted |
| nf_lin | dB | at most 4.5 | 2.594 (ss_cold) | 2.934 | 3.819 (ss_hot) | lna_bias, lna_core, nemwakelna_analog, peak_det, test_mux, trim_bank extracted |
| s11_lin | dB | at most -7 | -15.585 (ff_hot) | -15.202 | -14.063 (ss_hot) | lna_bias, lna_core, nemwakelna_analog, peak_det, test_mux, trim_bank extracted |
| trim_code_lin | codes | at most 0 | 0 (ff_hot) | 0 | 0 (tt) | lna_bias, lna_core, nemwakelna_analog, peak_det, test_mux, trim_bank extracted |
| bias_z_vb | ohm | at most 150 | 70.2 (ss_cold) | 90.1 | 112.9 (ss_hot) | lna_bias, lna_core, peak_det, test_mux, trim_bank extracted |
| bias_z_vaux | ohm | at most 1000 | 179.1 (ff_hot) | 185.7 | 251.4 (ss_hot) | lna_bias, lna_core, peak_det, test_mux, trim_bank extracted |
| bias_pm_vb | deg | at least 60 | 87.2 (ss_cold) | 104.6 | 116.9 (ff_hot) | lna_bias, lna_core, peak_det, test_mux, trim_bank extracted |
| bias_pm_vb_fc | deg | at least 60 | 114.5 (tt) | 114.5 | 125 (ff_hot) | lna_bias, lna_core, peak_det, test_mux, trim_bank extracted |
| bias_pm_vb_fc_late | deg | at least 60 | 77.6 (ff_hot) | 88.8 | 105.7 (ss_hot) | lna_bias, lna_core, peak_det, test_mux, trim_bank extracted |
| bias_pm_vaux | deg | at least 60 | 111.5 (ff_hot) | 112.1 | 118.5 (ss_cold) | lna_bias, lna_core, peak_det, test_mux, trim_bank extracted |
| bias_pm_vaux_fc | deg | at least 60 | 77.1 (ff_hot) | 92.3 | 117.2 (ss_cold) | lna_bias, lna_core, peak_det, test_mux, trim_bank extracted |
| bias_pm_vaux_fc_late | deg | at least 60 | 68.6 (ff_hot) | 87.7 | 118.5 (ss_cold) | lna_bias, lna_core, peak_det, test_mux, trim_bank extracted |
| bias_startup_vb | ns | at most 125 | 70.6 (tt) | 70.6 | 84.8 (ff_hot) | lna_bias, lna_core, peak_det, test_mux, trim_bank extracted |
| bias_startup_vaux | ns | at most 125 | 85.3 (ss_cold) | 89.8 | 94.1 (ff_hot) | lna_bias, lna_core, peak_det, test_mux, trim_bank extracted |
| bias_startup_vb_alone | ns | at most 125 | 60 (tt) | 60 | 61.8 (ss_hot) | lna_bias, lna_core, peak_det, test_mux, trim_bank extracted |
| bias_startup_vaux_alone | ns | at most 125 | 80.8 (ss_cold) | 86.3 | 90.2 (ss_hot) | lna_bias, lna_core, peak_det, test_mux, trim_bank extracted |
| pair_gm | mS | at least 21 | 29.896 (ss_hot) | 37.346 | 39.62 (ff_hot) | lna_core extracted |
| bank_step | fF | 22 to 40 | 22.453 (ff_hot) | 26.856 | 31.835 (ss_cold) | trim_bank extracted |
| bank_dnl | LSB | at most 0.5 | 0.264 (ss_hot) | 0.304 | 0.348 (ff_hot) | trim_bank extracted |

Generated from `make datasheet` on commit b669637 of 2026-12-25, with the model and model_lin runs repeated on commit 9cb7e2b, once the model bench took the straps' capacitance.
<!-- end of table project -->

## Trim

At the mid code the gain peak lies between 2.339 GHz (ss_hot) and 2.584 GHz (ff_hot), mostly because the MIM and the wiring capacitance move with process, far outside the 2.40 to 2.48 GHz that the peak must hold. Every part is therefore trimmed once on the tester, and the SoC then holds the code on trim[3:0]. The code sets both banks alike. Each step of the code adds 27.6 fF to a tank at tt (23.2 fF at ff_hot to 32.6 fF at ss_cold, bank_step above) and lowers the gain peak by 20 to 30 MHz.

The tester program runs these steps:

1. Assert en with the reference on and the clock running, and wait for ready.
2. Set tsel = 10 and read vb on atest. A part whose vb lies outside the window fails, because a missing or wrong reference would otherwise leave the detector flat and the search would report its tie-break code as a trim.
3. Apply a 2.44 GHz tone to the RF input and set tsel = 01.
4. Write each of the 16 codes in turn, and read the detector on atest after each.
5. Keep the code with the highest reading. A part whose readings spread by less than the set minimum over the 16 codes fails.

The tester program (model/trim_tester.sv) uses these settings.

| Setting | Value |
|---|---|
| vb window at atest | 0.5 to 1.0 V (0.713 to 0.811 V over the corners in the model bench's block runs) |
| Tone | 2.44 GHz, -35 dBm available from the 100 ohm port (15.9 mV peak differential EMF) |
| Meter | 16 bits over 0 to 2 V |
| Minimum spread of the 16 detector readings | 1 mV (5.6 to 11.0 mV in the model bench) |
| Wait after en, after each code | 16 and 8 tester clock cycles |

A tie between two readings keeps the lower code. On the model, at every corner, the program picks the transistor sweep's highest-gain code (runs datasheet_model_CORNER, pick_err_steps 0). A part with no reference current fails on its vb, and a part with a flat detector fails on its spread (tests/test_trim_tester.py, and the planted fault that ties the detector's follower gates to vdd).

The transistor trim search of the rf bench keeps the code with the highest gain at 2.44 GHz, which is the quantity that the tester reads through the detector. It picks code 7 at tt, 2 at ss_cold and ss_hot and 13 at ff_hot, and code 7 in each of the ten mismatch samples at tt (runs datasheet_rf_CORNER and datasheet_rf_mismatch). Near the best code, neighbouring codes differ by only 0.08 to 0.19 dB at 2.44 GHz (19.17, 19.24 and 19.05 dB for codes 6, 7 and 8 at tt, run datasheet_model_tt), so the detector must resolve that much at the tester's tone level. At -35 dBm, 0.1 dB more output moves the pad by 0.18 to 0.25 mV over the corners (det_mv_per_0p1db of the model bench), five to eight counts of the meter. The program averages 16 readings a code, and its picks against a meter noise of one count rms are given in doc/model.md.

Because the coils have a fixed series loss, the code with the highest gain at 2.44 GHz resonates above 2.44 GHz, by 17.5 MHz at tt, 29.8 MHz at ss_cold, 28.7 MHz at ss_hot and 10.6 MHz at ff_hot (the same rf runs). The fixed tank MIM is 19.34 um, re-centred once the macro's output straps were drawn (doc/peak_offset.md). A sweep of the fixed MIM over the tuning phase that process can give, made on an earlier core before the straps, found the trimmed peak above 2.48 GHz just after a carry, by up to 2.8 MHz at ss_hot and 1.9 MHz at tt, for under a tenth of a code step of phase. It has not been repeated on the drawn macro, and the item is listed in signoff/pending. The extraction also counts met4 over each MIM's top plate as capacitance. With met4 drawn only as strips over the via3 rows, the estimate on each fixed tank MIM is 4.7 fF, about a fifth of a code step, and the fixed MIM is centred on the extracted figure, so silicon would pick at most that much higher than the runs here (doc/trim_bank_layout.md).

## Power-down and wake

With en low the sequencer holds bias, boost, fast-charge, mute and both mux selects off and ready low. Its clock gate is one or2b cell that forms clk | ~en, so the gated clock is held high and clk moves only that gate's input. No flop or clock buffer toggles (doc/sequencer.md). The reference may be off. The macro then draws only leakage (the power-down row above).

When en rises, the sequencer turns on the bias and asserts fast-charge and mute at once. During fast-charge each gate feed resistor Rb is bypassed by two 6 um fingers, each auxiliary feed Rf by a 1 um nfet, and a boost diode of ten times the reference's width, fed about 0.5 mA from vdd, drives vb. The gate nodes carry 9.6 pF, and in the normal mode the two auxiliary coupling MIMs (about 2 pF each) hold the whole gate voltage as well, since vaux is at vss. A two-flop synchroniser then starts a counter on the gated clock. The boost is removed two clock cycles before release, after the reference has settled, and after 3 counted cycles fast-charge and mute fall and ready rises. Release falls 127 to 157 ns after en at 32 MHz, and the output is within 1 dB of its settled level 8 to 17 ns after release.

The wake runs (datasheet_wake_CORNER) simulate the extracted macro with its routed sequencer as transistors, at the trimmed code, for en 1 ns before a rising clock edge (early, the earliest release) and 1 ns after it (late, the latest release). The gate error is the larger difference of the two input gates from their settled level at release.

| Corner | Release, early and late (ns) | Wake, early and late (ns) | Gate error, early and late (mV) | Gain after wake (dB) | Enabled power (mW) |
|---|---|---|---|---|---|
| tt | 127.2, 156.4 | 138.5, 167.6 | 1.80, 0.98 | 19.21 | 10.29 |
| ss_cold | 128.0, 157.2 | 144.7, 173.8 | 2.12, 2.07 | 19.11 | 7.82 |
| ss_hot | 127.8, 157.1 | 142.2, 171.3 | 2.15, 1.11 | 18.19 | 8.40 |
| ff_hot | 126.9, 156.1 | 135.2, 164.8 | 0.58, 1.64 | 19.26 | 13.52 |

Enabled power at ff_hot (1.98 V) is over 12 mW, which the specification sets at tt alone.

The gate error at release stays within the 10 mV that the wake sequence allows. In the linearity mode the wake_lin runs give the same release times, wakes of 166.0 to 175.0 ns and input gate errors of at most 2.3 mV, and the auxiliary gates' error is given in the mode's table below.

## Linearity mode

With lin high at enable, an auxiliary nfet on each side, biased below vb by an offset that lin_trim sets, adds a third-order current that opposes the stage's own, and the peak detector is parked. The sequencer takes lin and lin_trim while en is low, so a change applies at the next wake. The trimmed code is the same in both modes, so the tester trims once, in the normal mode. The SoC sets lin_trim from this table.

| Process | Temperature | lin_trim |
|---|---|---|
| tt, and where the process is not known | any | 5 |
| ss | 27 C and below | 7 |
| ss | above 27 C | 6 |
| ff | any | 5 |

The codes come from a two-tone scan of all eight codes at each corner, made with lna_core and trim_bank extracted before the rest of the macro was drawn (doc/linearity_mode.md). The mode's figures at each corner's code are these, from the runs datasheet_BENCH_CORNER of the benches rf_lin, iip3_lin, wake_lin and model_lin, with the drawn macro extracted.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| lin_trim code | 5 | 7 | 6 | 5 |
| IM3 at -32 dBm a tone, mode (dBc) | -85.5 | -83.6 | -78.2 | -71.6 |
| IM3 at -26 dBm a tone, mode (dBc) | -71.0 | -69.6 | -65.9 | -62.5 |
| IIP3 from -32 and -26 dBm, mode (dBm) | 10.76 | 9.80 | 7.09 | 3.79 |
| IM3 at -35 and -29 dBm a tone, normal mode (dBc) | -79.5, -67.5 | -81.0, -68.2 | -80.4, -66.6 | -76.7, -63.7 |
| IIP3 from -35 and -29 dBm, normal mode (dBm) | 4.74 | 5.50 | 5.22 | 3.37 |
| Gain at 2.44 GHz, mode (dB) | 20.00 | 19.69 | 18.88 | 20.06 |
| Noise figure, mode (dB) | 2.93 | 2.59 | 3.82 | 3.14 |
| S11, mode (dB) | -15.2 | -14.7 | -14.1 | -15.6 |
| Gain and noise figure change from the normal mode (dB) | +0.75, -0.06 | +0.62, -0.04 | +0.72, -0.09 | +0.73, -0.05 |
| Trimmed code, mode and normal | 7, 7 | 2, 2 | 2, 2 | 13, 13 |
| Gain peak at the trimmed code, mode (GHz) | 2.4547 | 2.4680 | 2.4668 | 2.4474 |
| Wake, en to within 1 dB, mode (ns) | 168.9 | 175.0 | 172.5 | 166.0 |
| Auxiliary gates' error at release (mV) | 1.69 | 2.55 | 1.89 | 1.48 |
| Enabled power, mode (mW) | 11.59 | 8.61 | 9.47 | 15.30 |
| Model gain error over 16 codes, mode (dB) | 0.104 | 0.100 | 0.101 | 0.046 |

The IM3 and IIP3 figures at -26 dBm beyond tt come from the runs datasheet_iip3_lin_CORNER on commit b669637, made while the iip3_lin bench still ran both levels at every corner. It now runs the higher level at tt alone, where its row judges it, and `make im3-lin-corners` runs both levels at ss_cold, ss_hot and ff_hot.

At 10 MHz spacing the mode meets -80 dBc at -32 dBm at tt and ss_cold. It misses -90 dBc at -32 dBm and -78 dBc at -26 dBm at tt, and -80 dBc at ss_hot and ff_hot. These rows stand in signoff/pending, and doc/linearity_mode.md gives the attempts and what limits each. The auxiliary gates settle to within 3 mV at release at every corner with the RF port's common mode floating; with each side's 50 ohm returned to ground they miss 3 mV at ss_cold.

The mode's IM3 depends on the tone spacing, because its common-mode terminations act at the spacing. `make im3-spacing` on commit 451828e (runs spacing_im3_spacing_tt and spacing_im3_spacing_lin_tt, extracted, tt, the trimmed code and lin_trim 5) gives, for the worse product:

| Spacing (MHz) | 2 | 5 | 10 | 20 |
|---|---|---|---|---|
| Normal mode, -35 dBm a tone (dBc) | -79.4 | -79.6 | -79.3 | -78.8 |
| Normal mode, -29 dBm a tone (dBc) | -68.1 | -68.0 | -67.6 | -66.9 |
| Mode, -32 dBm a tone (dBc) | -89.3 | -88.7 | -86.3 | -81.9 |
| Mode, -26 dBm a tone (dBc) | -73.8 | -72.7 | -70.9 | -68.0 |

![IM3 against tone spacing at tt](im3_spacing.png)

## Curves

Each curve is drawn by tools/plots.py from the named run of `make datasheet` on commit b669637, with the drawn macro extracted, except the two IM3 figures, whose runs name their commits and what was extracted.

![Gain at all 16 codes, tt](gain_codes_tt.png)

Gain from the source EMF against frequency at each of the 16 codes at tt (run datasheet_rf_tt). The grey band is 2.40 to 2.48 GHz and the dotted line 2.44 GHz.

![Gain at the trimmed code](gain_trimmed.png)

Gain at the trimmed code of each corner (runs datasheet_rf_tt, datasheet_rf_ss_cold, datasheet_rf_ss_hot and datasheet_rf_ff_hot).

![Noise figure at the trimmed code](noise_figure.png)

Noise figure from .noise at the trimmed code of each corner, 2.04 to 2.84 GHz in 21 points (the same four rf runs).

![Input reflection at the trimmed code](s11.png)

S11 at the 100 ohm port at the trimmed code of each corner (the same four rf runs).

![Wake at ss_cold](wake_ss_cold.png)

Wake at ss_cold, the corner with the largest gate error at release (run datasheet_wake_ss_cold). The upper plot gives the 2.44 GHz amplitude of the differential output, one point a carrier period, for en 1 ns before a rising clock edge (early) and 1 ns after it (late), with the 1 dB band around the settled level and the 250 ns limit. The lower plot gives each input gate's mean over a carrier period less its settled value (solid p, dashed n), with the 10 mV band.

![IM3 against input level at tt](im3_levels.png)

The fundamental and the worse IM3 product at the differential output against the available level of each tone at tt, in the normal mode (solid) and the linearity mode at lin_trim 5 (dashed), from -41 to -23 dBm (runs levels_im3_levels_tt and levels_im3_levels_lin_tt of `make im3-levels` on commit 03226b1, lna_core and trim_bank extracted).

## Open items

These items are open, and signoff/pending carries them:

- The trimmed peak can pass 2.48 GHz by up to 2.8 MHz in a sliver of tuning phase just after a carry, at ss_hot and tt (peak_tuning_phase).
- The extraction's met4-over-MIM capacitance, now drawn as strips, shifts the trimmed code by about a fifth of a step (pex_mim_overlap).
- The mid-code peak, a stretch row that is only reported, lies outside 2.40 to 2.48 GHz at the slow and fast corners, as a trimmed design expects (mid_peak).
- The linearity mode's IM3 misses -90 dBc at -32 dBm and -78 dBc at -26 dBm at tt, and -80 dBc at -32 dBm at ss_hot and ff_hot (im3_lin, im3_lin_high, im3_lin_corners).
- With -20 dBm in at ff_hot the steering cascodes' drain-to-gate voltage reaches 1.982 V, 2 mV over the 1.98 V that the swing bench takes as the limit (swing_steering_ff_hot, doc/large_signal.md).
