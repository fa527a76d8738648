# Test mux layout

layout/test_mux.py draws the test mux as one cell of 10.8 um by 15.55 um (167.9 um^2). It has two rows between a vss rail along the bottom and a vdd rail along the top. The nfet row sits on the vss rail, and the pfet row above it shares one nwell with the vdd tap. The det side is drawn from the left edge and the vb side is its mirror image from the right edge. From the outer edge inwards each side holds its two select inverters and then its transmission gate, and the two gates face each other across 1.58 um in the middle of the cell.

## Floorplan

Each transmission gate has its nfet (two 4 um fingers) directly under its pfet (two 8 um fingers). The nfet's gates sit on the pfet's gate centres, so the three source and drain strips run straight up through both devices in met1. The input takes the middle strip and atest the two outer strips, as the schematic's ad and as assume. The nfet's gates are joined by a poly bar under the nfet row (sd, sv) and the pfet's by a bar over the pfet row (sdb, svb), each contacted along its length.

The select inverters (nfet 0.42 um, pfet 0.84 um by 0.35 um) sit at the boundary of the two rows with their inputs contacted between the rows. The first inverter's output reaches the second's input on li. sdb and svb rise in met2 to the pfet bars, and sd and sv drop in met2 to the nfet bars. Their sources reach the rails on met1.

The signals enter on met3:

- det runs in over the vss rail and rises to the det gate's middle strip.
- vb runs in over the vdd rail and drops to the vb gate's middle strip.
- atest joins the four outer strips with one bar across the pfet row, rises beside the vb gate and leaves over the vdd rail at the right edge.

Nothing is drawn above met3, so met4 and met5 stay free for the top cell's straps. The substrate tap under the vss rail and the n tap under the vdd rail run the full width of the cell, and every diffusion lies within 8.8 um of its tap.

## Matching

No pair in the mux is matched. Two placement rules apply instead:

- Each gate's nfet and pfet share their strip columns, so the two devices' junctions on atest are joined by 0.78 um of met1 across the gap between the rows.
- Each gate's select lines (inverters, met2 lines and poly bars) stay on its own outer side. The nearest approach of one gate's select bar to the other gate's diffusion is the 1.58 um gap in the middle, and the met2 select lines keep at least 2.3 um from the other gate. det and vb cross no select line of the other gate. atest crosses svb once in met3, where it rises beside the vb gate.

On the det gate, whose pfet is 0.35 um long, sharing the columns widens the nfet's middle strip to 0.48 um and its end strips to 0.365 um. The extracted nfet then has 1.92 um^2 of junction on det and 2.92 um^2 on atest, against 1.16 and 2.32 um^2 in the schematic. The power-down figures below show what this costs in leakage.

## Pins

Positions are in the cell's own um, with the origin at its lower left corner.

| Pin | Edge | Metal | x (um) | y (um) |
|---|---|---|---|---|
| det | left | met3 | 0 to 1.0 | 0.3 to 0.71 |
| vb | left | met3 | 0 to 1.0 | 14.9 to 15.31 |
| atest | right | met3 | 9.8 to 10.8 | 14.9 to 15.31 |
| sel_det | bottom | met2 | 0.745 to 1.005 | 0 to 0.5 |
| sel_vb | bottom | met2 | 9.795 to 10.055 | 0 to 0.5 |
| vss | left (rail across the cell) | met1 | 0 to 1.0 (rail 0 to 10.8) | 0.24 to 0.77 |
| vdd | left (rail across the cell) | met1 | 0 to 1.0 (rail 0 to 10.8) | 14.84 to 15.37 |

## Results

`signoff run signoff/test_mux.toml` ends SIGNOFF PASS. KLayout's deck and Magic's full rules find no violation, and LVS matches 12 devices and 7 ports (Magic extracts 16 fingers, which netgen merges into the schematic's devices). The extraction gives 39.0 fF of wiring capacitance in all. atest carries 13.5 fF of it to the other nets of the block, where the schematic's estimate was 50 fF, and the route to the pad belongs to the top cell. The schematic's estimated wire load is therefore removed.

The block's own row is the vb error, |v(atest) - v(vb)| into the tester's 1 MOhm with sel_vb high and det parked at vdd. vb comes from an ideal source at each corner's level from the whole macro's bias runs. The limit of 50 mV comes from the tester's vb window of 0.5 to 1.0 V. vb lies between 0.715 V (ff_hot) and 0.835 V (ss_cold), so 50 mV still leaves every corner's reading 165 mV inside the window.

| Corner | vb (V) | Error, extracted layout (mV) | Error, schematic (mV) |
|---|---|---|---|
| tt | 0.768 | 0.278 | 0.279 |
| ss_cold | 0.835 | 24.52 | 23.71 |
| ss_hot | 0.776 | 1.515 | 1.485 |
| ff_hot | 0.715 | 0.122 | 0.123 |

The extracted figures come from that `signoff run` (build/signoff/test_mux), and the schematic ones from `signoff sim signoff/test_mux.toml vb_error --corner CORNER --schematic`. Mismatch was not simulated, since the row has no samples. At ss_cold the extracted error is 0.8 mV higher because the extraction lists every finger as a device of its own, and the kit's model gives two one-finger devices a little more resistance near threshold than one device of nf=2. A scratch copy of the schematic with the vb gate split into single fingers by hand gave 24.52 mV, the extracted figure. The schematic's comment had given 16 mV at ss_cold, which is what the bench gives with vb near 0.82 V. At the present 0.835 V the loss is 24 mV, and the comment now says so.

## Whole macro with the test mux extracted

These runs put test_mux's extracted netlist into the whole macro beside the extracted lna_core and trim_bank, with lna_bias, peak_det and the coils still schematic (`signoff sim signoff/nemwakelna.toml BENCH --corner CORNER --samples 0`, runs test_mux_BENCH_CORNER). The figures before are from runs datasheet_BENCH_CORNER of `make datasheet` on commit 03226b1, with only lna_core and trim_bank extracted.

| Bench, corner | Figure | Before | Test mux extracted |
|---|---|---|---|
| rf, tt | trim_code | 7 | 7 |
| rf, tt | gain_db | 19.187 | 19.187 |
| rf, tt | nf_db | 3.013 | 3.013 |
| rf, tt | s11_db | -16.256 | -16.256 |
| rf, tt | peak_ghz | 2.4639 | 2.4639 |
| rf, tt | detector_trim_code, detector_code_change | 7, 0 | 7, 0 |
| wake, tt | wake_early_ns, wake_late_ns | 137.7, 166.8 | 137.7, 166.8 |
| wake, tt | gate_error_early_mv, gate_error_late_mv | 1.831, 0.563 | 1.83, 0.562 |
| wake, tt | gain_db, power_mw | 19.187, 10.273 | 19.187, 10.273 |
| wake_lin, tt | wake_ns, aux_gate_error_mv | 168.03, 1.725 | 168.03, 1.724 |
| wake_lin, tt | gain_db, power_mw | 19.919, 11.579 | 19.919, 11.579 |
| model, tt | tester_code, transistor_code, pick_err_steps | 7, 7, 0 | 7, 7, 0 |
| model, tt | det_mv_per_0p1db | 0.2156 | 0.2156 |
| pd, tt | idd_ua | 0.0009185 | 0.0009257 |
| pd, ff_hot | idd_ua | 0.010694 | 0.010726 |
| bias, tt | pair_ma, vb_v | 2.7322, 0.7675 | 2.7322, 0.7675 |
| bias, tt | z_vb_normal_10mhz_ohm, vaux_code5_v | 88.3, 0.6583 | 88.3, 0.6583 |
| bias_startup, tt | startup_vb_early_ns, startup_vaux_early_ns | 72.7, 88.9 | 72.7, 88.9 |

No figure moves by more than 0.1 dB, 1 ns or 1 mV. The power-down current rises by 0.03 nA at ff_hot and 0.007 nA at tt, all of it in the analog part (analog_ua 0.0067666 to 0.0067979 at ff_hot), because the det gate's drawn junctions are larger than the schematic's. The model bench reads vb at the pad as 0.7672 V at tt.
