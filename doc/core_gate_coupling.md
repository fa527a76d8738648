# Gate coupling in the first drawn core

The first layout of lna_core passed DRC and LVS but cost almost 1.2 dB of noise figure at ss_hot. Its input pair used units of two fingers (S G D G S) in four rows of 22 units, with A and B interleaved in every row (ABBA and BAAB). Each gate region between rows carried a gA and a gB bus in met2 and met3, 0.3 um apart, and each row carried sA, dA, dB and sB buses over the fingers. Every unit's gate bars reached their bus through met1 stubs, and half the stubs crossed under the other side's bus.

The rf bench on the extracted core (`signoff sim` with a scratch copy of signoff/nemwakelna.toml that gives lna_core its layout key, `--samples 0`, gate resistor 2.07 ohm) gave:

| Corner | Trimmed code | Gain (dB) | NF (dB) | S11 (dB) |
|---|---|---|---|---|
| tt | 7 | 17.25 | 3.60 | -12.9 |
| ss_hot | 3 | 15.77 | 4.98 | -10.6 |
| ff_hot | 13 | 17.60 | 3.66 | -14.5 |

The noise figure at ss_hot was over the specification's 4.5 dB.

## Cause

The extraction put 52 fF between gp and gn, 41 fF from each gate to vss, 41 fF from gate to source, 76 fF from dp to sp and 28 fF from dp to dn. For the differential signal the gp-gn capacitance counts twice, so each gate node carried about 150 fF to AC ground beside its 0.48 pF of Cgs. That lowers the real part of the input impedance and adds to the pair's share of the noise.

We reran the tt corner with copies of the extracted netlist from which one group of capacitors was removed. Without the capacitors on gp and gn the noise figure fell from 3.60 to 2.99 dB and S11 returned to -27.9 dB. Without those on sp and sn it fell to 3.39 dB, and without those on dp and dn to 3.50 dB. Extractions of layout variants showed that only 6 fF of the gp-gn coupling came from the two gate buses side by side once they were 1.3 um apart; the other 24 fF came from the stubs inside the array and their crossings under the other side's bus. Most of the dp-sp capacitance came from met1 source and drain strips side by side along each finger and from the source buses passing over drain strips.

## Fix

- Each row of the pair holds one side only, and the rows run A, B, B, A. Both sides still share one centroid, since the rows are identical in x and the row centroids coincide in y, and every gate stub now reaches a bus of its own side beside its own row without crossing anything. The gp-gn capacitance fell to 7 fF.
- Each row carries a source bus on each edge and the drain bus between them, so drains stay away from the gate buses.
- Source and drain strips of the pair and of the cascodes get met1 only in staggered pieces (sources at the finger ends, drains in the middle), with li alone along the rest. dp-sp fell to 53 fF, dp-outp from 43 to 23 fF, and dp-dn and sp-sn vanished.
- Each gate bus sits beside its own row's source bus. This puts about 50 fF of wiring between gate and source, which acts as part of Cgs, so the explicit MIM went from 13 to 12 um square to hold the total. Its top plate is contacted by met4 strips rather than a full plate, because Magic counts met4 over the plate as met4 to met3 on top of the MIM itself.

With the fix and the 2.15 ohm gate resistor the same bench on the extracted core gives:

| Corner | Trimmed code | Gain (dB) | NF (dB) | S11 (dB) | Peak (GHz) |
|---|---|---|---|---|---|
| tt | 9 | 17.92 | 3.13 | -21.3 | 2.452 |
| ss_hot | 4 | 16.46 | 4.26 | -15.8 | 2.466 |
| ff_hot | 15 | 18.23 | 3.25 | -24.1 | 2.447 |

The remaining loss against the schematic (2.81 dB at tt and 3.79 dB at ss_hot, with estimated wire loads and the old 0.91 ohm gate resistor) comes from the gate resistor, now 2.15 ohm from the drawn geometry (2.07 ohm in the runs before the last table), from 41 fF (gp) and 35 fF (gn) to vss in the gate bars, buses and straps, and from the smaller couplings. On the layout before the last two steps (13 um Cgs, outer gate buses in the middle of their regions), the same group runs at tt gave 0.10 dB for the gate-to-vss capacitors, 0.16 dB for gate-to-source and under 0.01 dB for dp-sp. The 6 fF difference between gp and gn to vss comes from the A rows lying next to the substrate ring.

Neighbouring units of a row could now share their source regions, which would halve the pair's source junction area (70 um2 a side against 38 um2 in the schematic). A copy of the final extracted netlist with those areas and perimeters halved gave 3.115 dB at tt and 4.242 dB at ss_hot against 3.118 and 4.246 dB (both with the 2.07 ohm resistor), so the units stay apart.

The trimmed code moved up by two steps, which doc/core_output_load.md covers.
