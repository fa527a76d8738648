# Gate feeds at half their former value

The gate feeds (Rb, vb to each input gate, and Rf, vaux to each auxiliary gate) join the gates to the bias nodes in common mode. Once the source coil was coupled and vb and vaux were driven by the bias amplifiers, the feeds were the largest common-mode impedance left at the tone spacing: the diagnosis of the common-mode terminations (doc/linearity_mode.md) found the feeds as ideal chokes worth a further 2.6 dB at -32 dBm a tone.

Scratch copies of commit f94d328 (the bias amplifiers merged), every block as schematic, tt, the mode's trimmed code 9 held, lin_trim codes 4 to 7, 10 MHz spacing (`signoff sim signoff/nemwakelna.toml lin_scan --corner tt --schematic` with the scan limited to those codes, and `... rf --corner ss_hot --schematic`, 2026-12-24):

| Feeds, Rb and Rf | Best IM3 at -32 dBm, mode (dBc) | Code | IM3 at -26 dBm (dBc) | Noise figure at ss_hot, normal mode (dB) |
|---|---|---|---|---|
| 10 and 20 kOhm | -83.22 | 4 | -68.30 | 3.375 |
| 5 and 20 kOhm | -85.67 | 4 | -70.01 | |
| 5 and 10 kOhm | -86.67 | 4 | -71.09 | 3.456 |
| 2.5 and 5 kOhm | -87.64 | 4 | -73.30 | 3.588 |

Halving both feeds gives 3.5 dB of the mode's IM3 for 0.08 dB of noise figure at ss_hot, where the noise-figure row has its least margin. Halving them again gives a further 1 dB for 0.13 dB more, so the design takes 5 and 10 kOhm. The feeds' noise is common to neither side, so it reaches the differential noise figure in full, and it grows as the feeds fall. The normal mode's iip3_slope with the halved feeds is 2.906 (scratch copy, iip3 bench, tt, schematic), inside its window.

In the layout both resistors keep their width and position and lose half their length (RB_L and RF_L in layout/lna_core.py). lna_core passes DRC and LVS with them (`signoff run signoff/lna_core.toml` on the scratch copy, SIGNOFF PASS).
