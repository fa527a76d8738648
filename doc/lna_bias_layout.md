# lna_bias layout

layout/lna_bias.py draws the bias block as one cell of 47.2 um by 115.3 um (5444 um^2), with x = 0 on its vertical centre line so that the top cell can centre it under lna_core. The devices sit in six horizontal bands, each with a tap strip at its foot, met2 tracks for sources and drains, one row of devices whose gates are contacted on top, and met2 tracks for the gates. A net that leaves its band rises on a met3 spine of its own, with a via2 at every track of that net. The script lists the tracks of each band and the x of each spine by hand, and stops with an error if two nets on one track, or two spines, come closer than their spacing.

From the top edge down:

| Band | Contents |
|---|---|
| Reference | the array of 2.5/0.15 units (xmref, xmboost, xmx, xmrep and dummies), the vb amplifier's first pair row and the vaux amplifier's pair |
| Sinks | the vb amplifier's second pair row, the row of offset sinks and their copy, and the code switches |
| nfets | power-down, boost switch, detector leg, linearity-mode logic, replica switches, and the low-threshold cascode and its diode |
| pfets (vdd well) | the two amplifiers' mirrors, the boost feed, the replica mirror, the copy's supply switch and the logic pfets |
| Copy mirror (cs well) | the ten low-threshold 20/2 pfet fingers |
| Resistors | xrcvb, xrboost, xroff and xrcx along one line |

Below the resistors, the two 20 um compensation MIMs (xccvb on the left, xccx on the right) sit side by side over the vss rail, with iref's spine passing between them to the bottom edge. Each MIM's top plate takes one row of via3 along its top edge under a met4 strip, which runs up to a via stack on its spine 1.26 um clear of the bottom plate. No other met4 is drawn, and there is no met5. The vss, vdd and cs wells are tied inside the block. Every nfet band has a p-tap strip across the whole width, the pfet band an n-tap strip on vdd, and the copy mirror's well an n-tap strip on cs along its foot and up both ends.

## Matching

- The reference array is one row of 30 single fingers of 2.5/0.15, each on a diffusion of its own and drawn in the same orientation, so no unit differs from another by its neighbours' junctions or by the side of its source. The two xmref units sit at x = -0.5 and 0.5 um, nearest the top edge, because the top cell turns that edge toward lna_core's input pair and the mirror ratio crosses into lna_core. The twenty xmboost units lie ten on each side of them, then two xmx units on each side, xmrep on the right, and dummies at both ends (two on the left, one on the right). The array's units are lifted so that their tops line up with the 4 um amplifier row beside them, so no device lies nearer the top edge.
- The vb amplifier's sense device xvbs (A) and diode xvbk (B), four 4/0.5 fingers each, are drawn ABBA in the reference band and BAAB directly under it in the sink band. Their mirror xvbd/xvbo is one diffusion of eight 5 um fingers in the order d o o d d o o d.
- The vaux amplifier's xaxs/xaxk are one diffusion ABBA, and xaxd/xaxo one diffusion d o o d.
- The eighteen 0.5/0.15 sink and copy units are single fingers in the same orientation between two dummies. Every set of units (the fixed sinks, each code's sinks, and the same in the copy) takes pairs of places mirrored about the row's centre, two pairs for code 2 and one for the fixed units and code 1, so each set has its centroid on the centre and a gradient along the row moves a sink and its copy alike. The single units of code 0 sit side by side at the centre, half a unit either side of it.
- The copy mirror is one row of ten 20/2 fingers on cs: xcmc, xcmd twice, xcmo four times, xcmd twice, xcmr. Drain strips are shared in pairs, so xcmd and xcmo both have their centroid on the row's centre.

The schematic lists the dummies as xmdummy (three units of 2.5 um) and xsdummy (two units of 0.5 um), with every terminal on vss, so the circuit is electrically unchanged. Its ESTIMATED WIRE LOADS section is gone, since the extraction now gives them.

## Pins

| Pin | Edge | Metal | x (um) | y (um) |
|---|---|---|---|---|
| vb | top | met3 | -1.40 to -1.00 | 114.33 to 115.33 |
| vaux | top | met3 | 1.00 to 1.40 | 114.33 to 115.33 |
| iref | bottom | met3 | -0.20 to 0.20 | 0.00 to 1.00 |
| det | right | met3 | 23.00 to 23.60 | 70.31 to 71.31 |
| boost | left | met2 | -23.60 to -23.00 | 82.41 to 82.73 |
| bias_on | left | met2 | -23.60 to -23.00 | 83.11 to 83.43 |
| lin_on | left | met2 | -23.60 to -23.00 | 83.81 to 84.13 |
| sel_det | left | met2 | -23.60 to -23.00 | 84.51 to 84.83 |
| lin_code0 | left | met2 | -23.60 to -23.00 | 101.72 to 102.03 |
| lin_code1 | left | met2 | -23.60 to -23.00 | 102.42 to 102.73 |
| lin_code2 | left | met2 | -23.60 to -23.00 | 103.12 to 103.44 |
| vss | left, rail across the width | met1 | -23.60 to -22.60 | 0.21 to 0.50 |
| vdd | left, rail across the width | met1 | -23.60 to -22.60 | 53.27 to 53.56 |

Both rails run from -23.60 to 23.60 um. The other p-tap strips are vss as well and run across the width at the foot of each nfet band.

## Results

`signoff run signoff/lna_bias.toml` on commit ce2032b ends SIGNOFF PASS (run lna_bias, 2026-12-24). DRC is clean in KLayout and in Magic, and LVS matches 71 devices and 13 ports, the extraction being capacitance only. The extracted wiring is 613 fF, most of it on vss, vdd and the copy mirror's well (cs).

The block's own row (benches/bias_mirror.sp) feeds 50 uA into iref and reads the drain current of one side of the input pair, 88 fingers of 3/0.15 with the drain held at 0.9 V and the gate on vb, in the normal mode with the boost off. The same deck prints vaux and its offset below vb at each lin_trim code in the linearity mode. These figures are for the extracted layout, from the same run:

| Figure | Row | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| Pair current (mA) | mirror_pair, 2.2 to 3.5 | 2.966 | 2.872 | 2.908 | 3.142 |
| vb (V) | | 0.7675 | 0.8341 | 0.7755 | 0.7149 |
| Offset below vb, code 0 (mV) | | 38.9 | 46.0 | 42.7 | 32.7 |
| Offset below vb, code 5 (mV) | | 109.2 | 89.0 | 108.6 | 126.0 |
| Offset below vb, code 7 (mV) | | 135.3 | 105.9 | 133.7 | 158.8 |
| vaux at code 5 (V) | | 0.6583 | 0.7451 | 0.6670 | 0.5889 |

The schematic gives the same DC figures to the fourth digit (`signoff sim signoff/lna_bias.toml mirror --schematic`, runs lb_mirror_sch_CORNER).

The row's window comes from the whole macro. Its bias bench puts the pair at 2.26 to 3.30 mA a side over the corners. The block alone reads higher at the slow corners, because in the macro the cascode leaves the pair's drain lower and the source coil's resistance degenerates the pair. The lower bound of 2.2 mA is where the noise figure at ss_hot would reach 4.5 dB if gm followed the current in proportion (20.5 mS against 26.8 mS, from the pair_gm row of lna_core), carried over at ss_hot's ratio of the macro's current to the block's. The upper bound, 11 % over the fast corner, catches a broken ratio (losing one reference unit doubles the current).

## The macro with lna_bias extracted

signoff/nemwakelna.toml gives lna_bias its layout key, so every bench of the macro now simulates lna_core, trim_bank and lna_bias as extracted and the other blocks as schematic. Runs lna_bias_BENCH_CORNER (`signoff sim signoff/nemwakelna.toml BENCH --corner CORNER --samples 0`, commit ce2032b), against the runs datasheet_BENCH_tt of `make datasheet` on commit 03226b1, where lna_bias was schematic with its estimated wire loads:

| Bench | Figure | Before | lna_bias extracted | Row |
|---|---|---|---|---|
| rf | trim_code | 7 | 7 | 1 to 14 |
| rf | gain_db | 19.187 | 19.187 | at least 10 |
| rf | nf_db | 3.013 | 3.013 | at most 4.5 |
| rf | s11_db | -16.256 | -16.256 | at most -7 |
| rf | peak_ghz | 2.4639 | 2.4639 | 2.40 to 2.48 |
| rf | detector_trim_code, detector_code_change | 7, 0 | 7, 0 | change at most 0 |
| wake | wake_early_ns, wake_late_ns | 137.7, 166.8 | 137.7, 166.8 | at most 250 |
| wake | gate_error_early_mv, gate_error_late_mv | 1.831, 0.563 | 1.826, 0.558 | |
| wake | gain_db, power_mw | 19.187, 10.273 | 19.187, 10.273 | at least 10, at most 12 |
| wake_lin | wake_ns | 168.03 | 168.03 | at most 250 |
| wake_lin | aux_gate_error_mv | 1.725 | 1.728 | at most 3 |
| wake_lin | gain_db, power_mw | 19.919, 11.579 | 19.919, 11.579 | at least 10, at most 12 |
| bias | pair_ma, vb_v | 2.7322, 0.7675 | 2.7322, 0.7675 | |
| bias | z_vb_normal_10mhz_ohm | 88.3 | 90.4 | |
| bias | vaux_code5_v | 0.6583 | 0.6583 | |
| bias_startup | startup_vb_early_ns | 72.7 | 70.5 | at most 125 |
| bias_startup | startup_vaux_early_ns | 88.9 | 89.8 | at most 125 |

Every figure meets its row. The only shift over 0.1 dB, 1 ns or 1 mV is startup_vb_early_ns, 2.2 ns earlier. After the boost is removed, vb's tail lies along the edge of the 1 mV band, between -0.97 and -0.88 mV from 72 to 74 ns after enable on the schematic, so a small change in the tail moves the crossing by nanoseconds. A scratch copy of the configuration with lna_bias as schematic without the wire loads gives 72.0 ns (run scratch_startup_sch_tt), so dropping the estimates accounts for 0.7 ns and the extracted parasitics for the rest. vb lies 0.36 and 0.37 mV below its level at release in the early and late enable.

The bias bench at the other corners (runs lna_bias_bias_CORNER) keeps every row of the bias amplifiers. Against the corners' worst in the datasheet:

| Row | Limit | Before, worst | lna_bias extracted, worst |
|---|---|---|---|
| bias_z_vb | at most 150 ohm | 110.1 (ss_hot) | 112.9 (ss_hot) |
| bias_z_vaux | at most 1000 ohm | 241.2 (ss_hot) | 251.5 (ss_hot) |
| bias_pm_vb | at least 60 deg | 84.9 (ss_cold) | 87.3 (ss_cold) |
| bias_pm_vb_fc | at least 60 deg | 115.5 (tt) | 114.5 (tt) |
| bias_pm_vb_fc_late | at least 60 deg | 81.5 (ff_hot) | 77.3 (ff_hot) |
| bias_pm_vaux | at least 60 deg | 118.2 (tt) | 111.5 (ff_hot) |
| bias_pm_vaux_fc | at least 60 deg | 82.6 (ff_hot) | 77.1 (ff_hot) |
| bias_pm_vaux_fc_late | at least 60 deg | 74.2 (ff_hot) | 68.6 (ff_hot) |

The vaux loop lost 5 to 6 degrees at ff_hot. Scratch copies of the extracted netlist with the wiring capacitance of one net removed at a time, bias bench at ff_hot, found no single cause. The largest shares were xgate (2.7 degrees, 34 fF, of which 17 fF is the copy mirror's own 20 um fingers coupling to cp and cs) and xdrain (2.3 degrees, 41 fF along its spine from the reference band to the resistors). Removing the wiring of all ten of the loop's internal nets gave 74.9 degrees, so the loss is the drawn wiring that the schematic's estimates did not hold. Moving the xgate and xdrain spines away from their neighbours won back 0.6 degrees, and we kept the floorplan otherwise.

rf, wake, wake_lin and bias_startup ran at tt only. The model, pd, iip3, stability and mismatch runs were not repeated with lna_bias extracted.

## Extraction against the former estimates

| Net | Estimate (fF) | Extracted wiring (fF) |
|---|---|---|
| vb | 30 | 61.8 |
| iref | 10 | 36.9 |
| vaux | 30 | 47.6 |
| bdrain | 10 | 50.9 |
| bfeed | 5 | 9.2 |

The boost's drain (bdrain) runs across the twenty boost units and down to its switch. The wake runs' gate error at release moved by 0.005 mV.

## Slips in drawing

These were found by `signoff run signoff/lna_bias.toml --only drc,lvs` and by the macro's bias bench while the block was drawn. None reached a committed layout except the last, which was in the bench.

| Symptom | Cause | Fix |
|---|---|---|
| KLayout rpm.2 between the resistors | The resistors' poly ends were 0.84 and 1.04 um apart, which left their rpm 0.44 and 0.64 um apart against 0.84 um. | The resistors keep 1.24 um or more between poly ends. |
| KLayout nsdm.1 and psdm.1 across the reference array and the pfet band | Each island had its own implant, and islands 0.3 to 0.6 um apart left gaps under 0.38 um. | One implant rectangle a band covers every island of its kind. |
| KLayout and Magic met1 minimum area | The NAND's inner node had met1 over its one contact, 0.075 um^2. | Strips whose net goes nowhere else (lin_mid, detsink) get no met1. |
| Magic LU.3 on the copy mirror | The 20 um fingers reached 22 um above the cs tap at their foot, against 15 um. | An n-tap strip on cs runs up each end of the row. |
| The vb amplifier's 4 um row reached above the reference units | Islands were aligned at their foot, so the 2.5 um units sat 1.5 um lower. | The reference band's 2.5 um islands are lifted to line up with the 4 um row. |
| bias bench: "lna_bias has 0 devices xvbd" with the block extracted | The bench broke the loops and metered the amplifiers' supplies by schematic device names, which the extraction renumbers. | It now picks devices by their nets (the nfet whose gate is iref and whose drain is vbm, the pfets whose gate is vbm, and so on). tests/test_bias_probe.py covers the schematic, an extracted order of terminals and a missing device. |
