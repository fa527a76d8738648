# peak_det layout

layout/peak_det.py draws the detector in one cell of 23.0 by 30.24 um (695.5 um^2), with x = 0 on its vertical centre line. The two source followers share one diffusion at the bottom of the cell, and the 1 pF hold MIM fills the rest above them. The block is meant to sit above lna_core, between the two trim banks, with inp and inn under lna_core's outp and outn straps.

![peak_det layout](peak_det_layout.png)

## Floorplan

From the bottom edge up:

- The vdd rail (met1) across the cell. The shared drain of the followers drops straight onto it.
- The follower row. Each gate is contacted below the diffusion and runs on li and met1 to a via stack at x = -2.6 um (inp) or +2.6 um (inn), from where met3 goes down to the pin at the bottom edge. Each gate reaches its pin in under 5 um of wiring.
- The vss rail (met1 over a substrate tap) across the cell. It is the only tap the block needs, because there is no well. The dummy gates reach the tap on li.
- A met2 bar on det above the vss rail, fed by one met2 riser from each side of the row.
- The hold MIM, 22.2 um square, top plate on det and met3 plate on vss. The top plate is contacted by one column of via3 under a met4 strip 0.6 um wide near the left edge. The strip continues down to det's met3 piece at the left edge, which holds the det pin and drops to the met2 bar. The met3 plate reaches down to the vss rail through four via stacks, between det's corner piece and its mirror image.

The top plate's strip is the only met4 in the cell. met5 is not used. The MIM's bottom edge is 5.8 um above the gate wiring, so inp and inn see none of det's plate.

## Matching

A mismatch between the two followers shifts det at one phase of the output, so they are drawn as mirror images about x = 0. The row is dummy, source, inp gate, shared drain on vdd, inn gate, source, dummy. Each follower has the shared drain on its inner side and its source and a dummy gate on its outer side, so both see the same poly and diffusion edges. The dummies have both sides on det and the gate on vss. They are off and give the parked det no leakage path to vss. They are also in the schematic (xmdp, xmdn), where LVS drops them as shorted devices.

Everything around the row is mirrored too: the gate wiring, the det risers and the bar, the vss vias and the plate's extension. Only det's corner piece and the met4 strip sit on one side, 10 um from the row. The extraction gives each output the same wiring load.

| Net pair | inp (fF) | inn (fF) |
|---|---|---|
| to vss | 0.549 | 0.549 |
| to vdd | 0.226 | 0.226 |
| to det | 0.080 | 0.080 |
| to the other output | 0.086 | 0.086 |

## Pins

Positions are in the cell's own um.

| Pin | Edge | Metal | x | y |
|---|---|---|---|---|
| inp | bottom | met3 | -2.9 to -2.3 | 0 to 0.6 |
| inn | bottom | met3 | 2.3 to 2.9 | 0 to 0.6 |
| det | left | met3 | -11.5 to -10.5 | 5.8 to 6.4 |
| vdd | left, rail across the cell | met1 | -11.5 to -10.5 | 0.3 to 0.8 |
| vss | left, rail across the cell | met1 | -11.5 to -10.5 | 5.1 to 5.51 |

## Checks

`signoff run signoff/peak_det.toml` ends SIGNOFF PASS (run build/signoff/peak_det). KLayout's deck and Magic's full rules find no violation. Antenna and density rules are not run. LVS matches five devices and five ports, and the capacitance extraction gives 14.8 fF of wiring. The largest share is 10.3 fF from det to vss, where the schematic used to carry a 20 fF estimate.

The block's own row is the detector's slope at the tester's level (benches/det_slope.sp). The outputs sit at vdd through a 3 nH coil with a Q of 8, a 2.44 GHz tone of 145 and 160 mV peak differential is applied, and an ideal 30 uA sink pulls on det. The slope is the change of det's mean over 40 carrier periods after 30 ns, divided by the 15 mV step. The limit comes from the tester. The meter has 16 bits over 2 V, so one count is 30.5 uV. At 145 mV, 0.1 dB of output adds 1.68 mV, and that must move det by at least five counts, so the slope must be at least 0.09 mV/mV. The figures below come from the extracted layout (run build/signoff/peak_det).

| Corner | Slope (mV/mV) |
|---|---|
| tt | 0.1775 |
| ss_cold | 0.1905 |
| ss_hot | 0.1564 |
| ff_hot | 0.1723 |

The schematic gives 0.1773 at tt (run peak_det_slope_tt_schematic).

## The macro with peak_det extracted

Each bench was run with `signoff sim signoff/nemwakelna.toml BENCH --corner CORNER --samples 0` at tt, and pd at ff_hot as well, with lna_core, trim_bank and peak_det extracted and the other blocks as schematic (runs peak_det_BENCH_CORNER). The figures before come from the datasheet runs on commit 03226b1 (datasheet_BENCH_tt), with only lna_core and trim_bank extracted.

| Bench | Figure | Before | peak_det extracted |
|---|---|---|---|
| rf | trim_code | 7 | 7 |
| rf | gain_db | 19.187 | 19.190 |
| rf | nf_db | 3.013 | 3.013 |
| rf | s11_db | -16.256 | -16.279 |
| rf | peak_ghz | 2.4639 | 2.4630 |
| rf | detector_trim_code | 7 | 7 |
| rf | detector_code_change | 0 | 0 |
| wake | wake_early_ns | 137.7 | 137.7 |
| wake | gate_error_early_mv | 1.831 | 1.831 |
| wake | wake_late_ns | 166.8 | 166.8 |
| wake | gate_error_late_mv | 0.563 | 0.563 |
| wake | wake_ns | 166.8 | 166.8 |
| wake | gain_db | 19.187 | 19.187 |
| wake | power_mw | 10.273 | 10.273 |
| wake_lin | wake_ns | 168.03 | 168.03 |
| wake_lin | aux_gate_error_mv | 1.725 | 1.725 |
| wake_lin | gain_db | 19.919 | 19.918 |
| wake_lin | power_mw | 11.579 | 11.579 |
| bias | pair_ma | 2.7322 | 2.7322 |
| bias | vb_v | 0.7675 | 0.7675 |
| bias | z_vb_normal_10mhz_ohm | 88.3 | 88.3 |
| bias | vaux_code5_v | 0.6583 | 0.6583 |
| bias_startup | startup_vb_early_ns | 72.7 | 72.7 |
| bias_startup | startup_vaux_early_ns | 88.9 | 88.9 |
| model | tester_code | 7 | 7 |
| model | transistor_code | 7 | 7 |
| model | pick_err_steps | 0 | 0 |
| model | det_mv_per_0p1db | 0.2156 | 0.2158 |
| pd | idd_ua at tt | 0.0009185 | 0.0009257 |
| pd | idd_ua at ff_hot | 0.010694 | 0.010706 |

Every figure still meets its row, and none moves by more than 0.1 dB, 1 ns or 1 mV. The gain peak is 0.9 MHz lower, because the extraction adds about 0.95 fF of wiring to each output, which the schematic did not carry. The power-down current rises by 0.007 nA at tt and 0.012 nA at ff_hot. In power-down det is parked at vdd, and the extracted netlist gives det more junction area than the schematic did, for the dummies' diffusion and because Magic lists det's whole diffusion on one of the devices as well.

The planted fault det_gate_on_supply now ties the follower gates to vdd in the layout script as well as in the schematic, so that LVS still matches and the fault reaches the extracted netlist. In a patched copy of the tree, the model bench at ss_cold gave tester_pick 16 codes against at most 1 (pick_err_steps 16, det_mv_per_0p1db 0). The other corners and the whole faults check were not run.

## Design failures

- The first drawing ran det's met2 bar and the MIM plate's extension only towards det's pin at the left. The extraction then gave inp 8 aF more to det and 11 aF less to vss than inn, a small imbalance that one side's surroundings alone caused. Both now run to the mirror image of det's corner piece, and the two outputs extract equal.
