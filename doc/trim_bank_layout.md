# Trim bank layout

layout/trim_bank.py draws one side's bank, which the parent places twice. The cell is 48.4 um by 43.6 um. The top holds the 4 x 4 array of 3.85 um unit MIMs beside the fixed MIM xc0. Below it, in order, are the tie of bit 3, the substrate tap and vss bus, the fifteen switches, the four gate buses, the bias resistors, and the row of bit buffers with their bias switches.

## Array

Units of one bit that touch share one met3 bottom plate, so most of each bK node is plate and little is wire. Bit 3 fills the first and last columns, bit 2 the two middle units of the first and last rows, bit 1 two units of the second column, bit 0 one unit of the third column, and the last place is a dummy with both plates on vss, which LVS drops. The centroids of bits 3 and 2 fall on the array's centre, bit 1 sits half a column off it and bit 0 half a row and half a column off.

| Row (top first) | Column 0 | Column 1 | Column 2 | Column 3 |
|---|---|---|---|---|
| 3 | b3 | b2 | b2 | b3 |
| 2 | b3 | b1 | dummy | b3 |
| 1 | b3 | b1 | b0 | b3 |
| 0 | b3 | b2 | b2 | b3 |

Every MIM has its top plate (capm, met4) on out. A unit's bottom plate (met3) is on its bK, where its capacitance to substrate is switched with the unit, and xc0's bottom plate is on vss. The schematic lists out first on each MIM to match. Out runs on met4 only, as strips over the upper part of each unit to xc0's top plate, clear of the tabs that bring bits 1 and 0 down their channels.

Each unit has its own 4 um switch finger, and each finger has a drain of its own, so every unit sees the same junction and overlap. A bit's switches sit directly under its plate or its channel line. The two halves of bit 3 are tied by one met3 strip under the array. Each 50 um res_high_po is drawn as two 25 um halves joined by li at the far end, so that both heads sit under the bit's switches, and bit 0's resistor is the nearest to its switch.

xc0 is the named value XC0_SIZE at the top of the script. With the bank extracted and the core still schematic, we moved it from 19.95 um to 19.6 um (about one code step), after which the rf search picks the schematic's codes again (below). A trial at 19.75 um gave codes 2, 7 and 12 at ss_hot, tt and ff_hot, but ss_hot's trimmed peak moved to 2.4836 GHz, over the 2.48 GHz limit, so we kept 19.6 um. The headroom is then 3 codes at ss_hot and 2 at ff_hot. The final re-centre waits for the extracted core.

## Results

DRC (KLayout and Magic) and LVS pass, from `signoff run signoff/trim_bank.toml` of 2026-12-24, which ends SIGNOFF PASS. The extracted netlist has 64 devices: 16 MIM units (the dummy among them), xc0, 15 switches, 16 small nfets, 8 pfets and 8 resistor halves. The block row's bench (benches/bank_step.sp) holds out at vdd, drives each of the 16 codes through 1 kOhm, and reads Im(Y)/w at 2.44 GHz.

| Figure | Netlist | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| C at code 0 (fF) | extracted | 895.7 | 998.5 | 999.4 | 798.1 |
| C at code 0 (fF) | schematic | 827.2 | 930.5 | 931.3 | 729.9 |
| step_ff (fF) | extracted | 28.47 | 33.36 | 32.69 | 24.10 |
| step_ff (fF) | schematic | 28.55 | 33.43 | 32.86 | 24.13 |
| dnl_lsb | extracted | 0.210 | 0.196 | 0.198 | 0.232 |
| dnl_lsb | schematic | 0.079 | 0.102 | 0.098 | 0.078 |
| Q at code 15 | extracted | 26.8 | 22.7 | 16.2 | 31.7 |

The schematic rows come from `signoff sim signoff/trim_bank.toml bank --schematic` at each corner, on the same date. The worst step in every case is from code 7 to code 8. Mismatch was not simulated. The kit gives a unit MIM a sigma of about 0.7 %, or 0.2 fF, which is small against the 0.5 LSB limit.

The whole-circuit rf bench ran on a scratch copy of signoff/nemwakelna.toml with the bank's layout key added, so the bank is extracted and every other block is schematic (`signoff sim ... rf --samples 0`, 2026-12-24).

| Corner | Netlist of the bank | Code | Gain (dB) | NF (dB) | S11 (dB) | Peak (GHz) |
|---|---|---|---|---|---|---|
| tt | extracted, xc0 19.6 um | 7 | 18.35 | 2.86 | -24.2 | 2.4749 |
| tt | schematic | 7 | 18.49 | 2.81 | -26.0 | 2.472 |
| ss_hot | extracted, xc0 19.6 um | 3 | 17.04 | 3.86 | -26.4 | 2.4672 |
| ss_hot | schematic | 3 | 17.15 | 3.79 | -22.3 | 2.467 |
| ff_hot | extracted, xc0 19.6 um | 13 | 18.55 | 3.01 | -18.1 | 2.4586 |
| ff_hot | schematic | 13 | 18.74 | 2.95 | -19.3 | 2.458 |

The swing bench at -20 dBm on the same scratch configuration gives at most 1.004 V across an off trim switch at ff_hot (code 13), against 1.035 V on the schematic. It was not run at tt.

## Failure and fix

The first cut put the sixteen units in a spread pattern, brought each unit's plate to a met2 line in its channel, and joined the lines of each bit on four met3 buses 54 um long at 0.8 um pitch under the array, with all fifteen switches in one row. It passed DRC and LVS, but the extracted bank coupled its bits. The buses put 5 to 7 fF between neighbouring bK nodes and 6.7 fF from b0 to vss, so b0's step fell from 31.8 fF (code 0 to 1) to 20.4 fF (code 14 to 15) as the higher bits turned on (extracted, `signoff sim signoff/trim_bank.toml bank --corner tt`). dnl_lsb was 0.291 at tt and 0.317 at ff_hot (extracted, `signoff run`, both 2026-12-24). Shared drains also gave bit 0's lone finger twice the drain junction of a paired finger.

We grouped each bit's units so that they share a plate, placed each bit's switches under its plate or line, gave every finger its own drain, and folded the resistors so that their heads sit under the switches. The coupling between bK nodes fell below 1.1 fF, b0's capacitance to vss to 3.4 fF, and dnl_lsb to 0.21 at tt.

What remains of the extracted DNL is wiring that does not scale with the bit: bit 0 carries its channel line and resistor riser alone, while bit 3 shares its tie over eight units.

## Extraction notes

- Magic counts met4 over a MIM's top plate as met4-to-met3 overlap, although capm shields it. On xc0 this is about 37 fF of the 41 fF from out to vss, and about 1.6 fF from out to bK for each unit. It raises code 0 by that much in every extracted figure above, and xc0's re-centre absorbs it.
- res_high_po is 317 ohm per square, so each 50 um resistor is about 46 kOhm. The kit's model puts half of each device's substrate capacitance at each head, about 2 fF on bK for a 25 um half.
