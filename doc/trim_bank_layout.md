# Trim bank layout

layout/trim_bank.py draws one side's bank, which the parent places twice. The cell is 47.9 um by 43.6 um. The top holds the 4 x 4 array of 3.85 um unit MIMs beside the fixed MIM xc0. Below it, in order, are the tie of bit 3, the substrate tap and vss bus, the fifteen unit switches, the four gate buses, the bias resistors, and the row of bit buffers with their bias switches.

## Array

Units of one bit that touch share one met3 bottom plate, so most of each bK node is plate and little is wire. Bit 3 fills the first and last columns, bit 2 the two middle units of the first and last rows, bit 1 two units of the second column, bit 0 one unit of the third column, and the last place is a dummy with both plates on vss, which LVS drops. The centroids of bits 3 and 2 fall on the array's centre, bit 1 sits half a column off it and bit 0 half a row and half a column off.

| Row (top first) | Column 0 | Column 1 | Column 2 | Column 3 |
|---|---|---|---|---|
| 3 | b3 | b2 | b2 | b3 |
| 2 | b3 | b1 | dummy | b3 |
| 1 | b3 | b1 | b0 | b3 |
| 0 | b3 | b2 | b2 | b3 |

Every MIM has its top plate (capm, met4) on out. A unit's bottom plate (met3) is on its bK, where its capacitance to substrate is switched with the unit, and xc0's bottom plate is on vss. The schematic lists out first on each MIM to match. Out runs on met4 only, as strips over the upper part of each unit to xc0's top plate, clear of the tabs that bring bits 1 and 0 down their channels. Over every MIM, met4 is drawn only as strips over the via3 rows that the top plate needs (four 0.6 um strips on xc0), because the extraction counts met4 over a top plate as capacitance to the bottom plate beside the MIM's own.

Each unit's switch is two 4 um fingers on both sides of a drain of its own, so every unit sees the same junction, and neighbouring units of a bit share a source. The drain is 0.4 um wide, as it was under the one-finger switch, so the drain junction on bK did not grow with the width. A bit's switches sit directly under its plate or its channel line. The two halves of bit 3 are tied by one met3 strip under the array. Each 50 um res_high_po is drawn as two 25 um halves joined by li at the far end, so that both heads sit under the bit's switches, and bit 0's resistor is the nearest to its switch.

xc0 is the named value XC0_SIZE at the top of the script, and the schematic's xc0 has the same w and l. With the bank extracted and the core still schematic it was 19.6 um, and with both blocks extracted and the one-finger switches it was 19.2 um. With the 8 um switches and both blocks extracted, the search picks code 3 at both slow corners and code 13 at ff_hot for xc0 from 19.0 um to 19.32 um (0.1 um steps, finer near the code changes). We set xc0 to 19.15 um, the middle of that span. The codes are then 3, 7 and 13 at the slow corners, tt and ff_hot, which leaves 3 codes of headroom at the slow corners and 2 at ff_hot. No size in the sweep gives equal headroom at both ends, and the other split (codes 2 and 12) holds only near 19.5 um. The note on the trim switch width has the sweep.

## Results

The figures of this section were taken before the met4 strips, with xc0 at 19.15 um. The README gives the block's own rows from the run after the change. DRC (KLayout and Magic) and LVS pass, from `signoff run signoff/trim_bank.toml` of 2026-12-24 with xc0 at 19.15 um, which ends SIGNOFF PASS. The extracted netlist has 79 devices: 16 MIM units (the dummy among them), xc0, 30 switch fingers, 16 small nfets, 8 pfets and 8 resistor halves. LVS merges each unit's two fingers into the schematic's w=8 nf=2 switch. The block row's bench (benches/bank_step.sp) holds out at vdd, drives each of the 16 codes through 1 kOhm, and reads Im(Y)/w at 2.44 GHz.

| Figure | Netlist | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| C at code 0 (fF) | extracted | 876.7 | 976.0 | 976.8 | 782.0 |
| C at code 0 (fF) | schematic | 806.2 | 905.8 | 906.3 | 712.3 |
| step_ff (fF) | extracted | 27.59 | 32.56 | 32.34 | 23.18 |
| step_ff (fF) | schematic | 27.83 | 32.81 | 32.63 | 23.37 |
| dnl_lsb | extracted | 0.222 | 0.202 | 0.195 | 0.250 |
| dnl_lsb | schematic | 0.105 | 0.120 | 0.107 | 0.114 |
| Q at code 15 | extracted | 51.8 | 43.8 | 31.0 | 61.3 |
| Q at code 15 | schematic | 54.8 | 46.0 | 32.6 | 65.6 |

The schematic rows come from `signoff sim signoff/trim_bank.toml bank --schematic` at each corner, on the same date. The bank_step limit is 22 to 40 fF, so ff_hot's 23.18 fF keeps 1.2 fF. The worst step in every case is from code 7 to code 8. Mismatch was not simulated. The kit gives a unit MIM a sigma of about 0.7 %, or 0.2 fF, which is small against the 0.5 LSB limit.

The whole-circuit rf bench ran with both drawn blocks extracted and the other blocks schematic (`signoff sim signoff/nemwakelna.toml rf --corner CORNER --samples 0`, 2026-12-24, xc0 at 19.15 um).

| Corner | Code | Gain (dB) | NF (dB) | S11 (dB) | Peak (GHz) | Offset (MHz) |
|---|---|---|---|---|---|---|
| tt | 7 | 19.17 | 2.97 | -24.6 | 2.4687 | 28.7 |
| ss_cold | 3 | 18.84 | 2.71 | -19.7 | 2.4617 | 21.7 |
| ss_hot | 3 | 17.89 | 4.00 | -17.6 | 2.4594 | 19.4 |
| ff_hot | 13 | 19.49 | 3.09 | -28.7 | 2.4546 | 14.6 |

The swing bench at -20 dBm on the same netlists gives at most 1.039 V across an off trim switch at ff_hot (code 13, `signoff sim signoff/nemwakelna.toml swing --corner ff_hot --samples 0`). It was not run at the other corners.

## Failure and fix

The first cut put the sixteen units in a spread pattern, brought each unit's plate to a met2 line in its channel, and joined the lines of each bit on four met3 buses 54 um long at 0.8 um pitch under the array, with all fifteen switches in one row. It passed DRC and LVS, but the extracted bank coupled its bits. The buses put 5 to 7 fF between neighbouring bK nodes and 6.7 fF from b0 to vss, so b0's step fell from 31.8 fF (code 0 to 1) to 20.4 fF (code 14 to 15) as the higher bits turned on (extracted, `signoff sim signoff/trim_bank.toml bank --corner tt`). dnl_lsb was 0.291 at tt and 0.317 at ff_hot (extracted, `signoff run`, both 2026-12-24). Shared drains also gave bit 0's lone finger twice the drain junction of a paired finger.

We grouped each bit's units so that they share a plate, placed each bit's switches under its plate or line, gave every finger its own drain, and folded the resistors so that their heads sit under the switches. The coupling between bK nodes fell below 1.1 fF, b0's capacitance to vss to 3.4 fF, and dnl_lsb to 0.21 at tt.

What remains of the extracted DNL is wiring that does not scale with the bit: bit 0 carries its channel line and resistor riser alone, while bit 3 shares its tie over eight units.

## Extraction notes

- Magic counts met4 over a MIM's top plate as met4-to-met3 overlap, although capm shields it. With met4 over the whole of xc0 this was about 37 fF of the 41 fF from out to vss. With the strips, 55.9 um^2 of met4 lies over xc0, which at 84 aF/um^2 is an estimate of 4.7 fF, and 115.3 um^2 over all of the bank's MIMs (9.7 fF). The extraction now gives 21.7 fF from out to vss with the wiring (`signoff extract signoff/trim_bank.toml trim_bank`, 2026-12-24). xc0 went from 19.15 to 19.45 um to put back what the extraction no longer counts, so silicon would sit at most about 0.2 of a code step above the extracted figures, from the 4.7 fF that remains. With the final core (the auxiliary pair drawn), the trim search picked codes 3, 2, 7 and 13 at ss_cold, ss_hot, tt and ff_hot, two codes to spare at each end of the bank. Once the whole macro was drawn, its output straps moved every trimmed peak down by about 14 MHz and left ff_hot at its carry, so xc0 went to 19.34 um (doc/peak_offset.md). Its strips then lie over 55.6 um^2 of the plate, the same 4.7 fF estimate.
- res_high_po is 317 ohm per square, so each 50 um resistor is about 46 kOhm. The kit's model puts half of each device's substrate capacitance at each head, about 2 fF on bK for a 25 um half.
