# IM3 against tone spacing

Much of the stage's third-order term at 2.44 GHz comes from the pair's second-order products at the tone spacing and at twice the carrier, acting back through Ls and the gate network (doc/linearity_mode.md). The network's impedance at the spacing changes with the spacing, so IM3 does too. The intermodulation test of a low-power radio puts its interferers a few MHz apart, while the iip3 benches use 10 MHz, so we record IM3 from 2 to 20 MHz.

## Method

`make im3-spacing` runs the benches im3_spacing and im3_spacing_lin (`benches/iip3.py --spacing`, outside CI) at tt, each at the trimmed code and the linearity mode at the table's lin_trim code. The two tones are centred on 2.44 GHz, 2, 5, 10 and 20 MHz apart, and each mode runs at its own two levels. Every transient runs for 30 ns and then for the common period of the tones and their products (1 us, 400 ns, 200 ns and 100 ns), which the measurement takes. The worse product and the IIP3 read from it are measured as in the iip3 benches, whose deck the 10 MHz point repeats under another name. The target prints the tables below and draws doc/im3_spacing.png.

A run of each bench takes about 40 minutes under load, 20 of them for the 1 us records at 2 MHz, so both benches allow 60 minutes. We checked the start at 2 MHz in scratch copies (normal mode, tt): with 530 ns before the 1 us record in place of 30 ns, IM3 moved by 0.005 dB at -35 dBm and 0.001 dB at -29 dBm.

## Results

Both drawn blocks extracted, the other blocks schematic, tt, from `make im3-spacing` on commit 451828e of 2026-12-24, the mode's second revision (runs spacing_im3_spacing_tt and spacing_im3_spacing_lin_tt):

| Spacing (MHz) | IM3 at -35 dBm (dBc) | IIP3 at -35 dBm (dBm) | IM3 at -29 dBm (dBc) | IIP3 at -29 dBm (dBm) | IM3 slope (dB/dB) |
|---|---|---|---|---|---|
| 2 | -79.4 | 4.7 | -68.1 | 5.1 | 2.88 |
| 5 | -79.6 | 4.8 | -68.0 | 5.0 | 2.93 |
| 10 | -79.3 | 4.7 | -67.6 | 4.8 | 2.95 |
| 20 | -78.8 | 4.4 | -66.9 | 4.5 | 2.97 |

The linearity mode, lin_trim 5:

| Spacing (MHz) | IM3 at -32 dBm (dBc) | IIP3 at -32 dBm (dBm) | IM3 at -26 dBm (dBc) | IIP3 at -26 dBm (dBm) | IM3 slope (dB/dB) |
|---|---|---|---|---|---|
| 2 | -89.3 | 12.6 | -73.8 | 10.9 | 3.58 |
| 5 | -88.7 | 12.3 | -72.7 | 10.4 | 3.65 |
| 10 | -86.3 | 11.1 | -70.9 | 9.5 | 3.56 |
| 20 | -81.9 | 8.9 | -68.0 | 8.0 | 3.31 |

![IM3 against tone spacing](im3_spacing.png)

The normal mode changes by under 1 dB over the range, and its slope stays between 2.88 and 2.97 dB/dB. In the mode the lower and the upper products, read from the same records at -32 dBm, are -89.3 and -89.3 dBc at 2 MHz, -89.3 and -88.7 at 5 MHz, -89.6 and -86.3 at 10 MHz, and -87.7 and -81.9 at 20 MHz. The lower product lies within 0.7 dB of the -90 dBc goal up to 10 MHz, and the upper product sets every figure above 2 MHz: the term that grows with the spacing, which the terminations' diagnosis found even with every termination ideal, acts on the upper product. At 2 MHz, the spacing of a low-power radio's intermodulation test, the mode lies 0.7 dB short of -90 dBc.

## The first revision

The same target on commit 51f78e4, before the bias amplifiers and the halved gate feeds, lin_trim 4 (runs of the same names), gave:

| Spacing (MHz) | Normal mode, IM3 at -35 dBm (dBc) | Mode, IM3 at -32 dBm (dBc) | Mode, IM3 at -26 dBm (dBc) |
|---|---|---|---|
| 2 | -79.1 | -86.8 | -70.5 |
| 5 | -78.1 | -82.6 | -67.8 |
| 10 | -77.6 | -79.3 | -65.5 |
| 20 | -77.6 | -76.8 | -64.1 |

The mode's products were -87.0 and -86.8 dBc at 2 MHz, -80.9 and -79.3 at 10 MHz and -80.3 and -76.8 at 20 MHz. The second revision took 7 dB off the mode at 10 MHz and 2.5 dB at 2 MHz, as the terminations' diagnosis leads one to expect, since the term that vb's termination removes grows with the spacing; these runs did not separate the shares of the coil, the amplifiers and the feeds at each spacing.
