# Gain peak above 2.44 GHz at the trimmed code

The trim search keeps the code with the highest gain at 2.44 GHz, and the specification holds that code's gain peak to 2.40 to 2.48 GHz. With coils of a fixed Q of 8 the picked code always peaks above 2.44 GHz. Three terms set how far.

## Bound

- The load coil is L with a series loss R = w0 L / Q. At a fixed frequency w, the tank impedance |Z| is largest when w^2 L C = 1 / (1 + 1/Q^2), so the best capacitance resonates the tank about f0 / (2 Q^2) above f0. For Q = 8 that is 19 MHz at 2.44 GHz.
- The bank offers capacitance only in steps, so the picked code lies up to half a step from the best capacitance. A step is 20 to 30 MHz near the trimmed codes, and larger at a carry where the extracted bank's step exceeds its mean (up to 0.2 LSB).
- Each on switch adds loss, so lower codes have slightly more gain and the search leans toward a lower code, whose peak lies higher. This term grows with the switch resistance, so it is largest at ss_hot.

The sum is largest at the top of a code's span, just after the search moves to a lower code. A sweep of the fixed tank MIM over one code step, with both drawn blocks extracted, gives the largest offset over the tuning phase (doc/trim_switch_width.md):

| Switch per unit | Core | Largest offset at ss_hot (MHz) | Largest offset at tt (MHz) |
|---|---|---|---|
| one finger of 4 um | before the auxiliary pair | 53.5 | not run |
| two fingers of 4 um (the design) | before the auxiliary pair | 41.4 | 39.9 |
| two fingers of 4 um (the design) | present, with the auxiliary pair | 42.8 | 41.9 |

The specification allows 40 MHz. The wider switch removed most of the loss term, but a sliver of tuning phase just after a carry still passes 2.48 GHz. On the core of commit b351087 (the coupled source coil and the parked detector, before the bias amplifiers and the halved gate feeds, which moved the peak at the committed MIM by 0.1 MHz at every corner in the runs datasheet_rf_CORNER on commit 03226b1) it reaches 2.4828 GHz at ss_hot, just after the carry from code 4 to code 3, and 2.4819 GHz at tt, just after the carry from code 8 to code 7 (next section). A die whose tank lands there would miss the limit. This stands in signoff/pending. The coils' Q of 8 and the 4-bit bank are fixed by the specification, so what is left to gain is in the loss term and in the bank's step at the carries.

Mismatch moves the tank's centre, and so the tuning phase, but not these terms, so the bound holds in every mismatch sample as it does at the corner.

## Figures at the design's fixed MIM

The rf bench prints the offset of the trimmed code's peak (`peak_offset_mhz`) and the step between the codes on either side of it (`step_mhz`). Both drawn blocks extracted, the other blocks schematic, fixed MIM 19.45 um, present core, from the sweep below (runs rf_19.45_CORNER, 2026-12-24):

| Corner | Code | Peak (GHz) | Offset (MHz) | Step (MHz) |
|---|---|---|---|---|
| tt | 7 | 2.4638 | 23.8 | 26.6 |
| ss_cold | 3 | 2.4483 | 8.3 | 28.5 |
| ss_hot | 2 | 2.4742 | 34.2 | 28.8 |
| ff_hot | 13 | 2.4578 | 17.8 | 19.0 |

At ss_hot the committed size lies 0.005 um above the change from code 3 to code 2, near the top of code 2's span, which is why ss_hot has the largest offset of the four.

The first cut (schematic, 2026-12-23) peaked at 2.4738 GHz at tt, with one 4 um finger a switch and the off drains held at vdd. With the fixed MIM at 19.15 um and the core before the auxiliary pair, `make test` of 2026-12-24 gave 2.4687, 2.4617, 2.4594 and 2.4546 GHz at tt, ss_cold, ss_hot and ff_hot, and in its ten mismatch samples at tt the peak stayed between 2.4685 and 2.4688 GHz.

## Tuning phase on the present core

The fixed MIM was swept in scratch copies of the project, each with xc0 set in spice/trim_bank.spice and layout/trim_bank.py and the bank redrawn with `make layout`, running `signoff sim signoff/nemwakelna.toml rf --corner CORNER --samples 0` (runs rf_SIZE_CORNER, both drawn blocks extracted, the other blocks schematic, 2026-12-24). The sizes ran from 18.6 to 19.9 um in 0.1 um steps at all four corners, and each code change was then bisected to 0.005 um. The sweep holds two or three whole code spans and at least one carry at every corner. The committed MIM was not changed.

The peak is highest at the smallest size of each code's span, just after the search moves to a lower code. These are the peaks there:

| Corner | Code change | xc0 at the change (um) | Peak just after (GHz) | Offset (MHz) |
|---|---|---|---|---|
| ss_hot | 5 to 4 | 18.705 to 18.71 | 2.4733 | 33.3 |
| ss_hot | 4 to 3 (carry into bit 2) | 18.99 to 18.995 | 2.4828 | 42.8 |
| ss_hot | 3 to 2 | 19.44 to 19.445 | 2.4746 | 34.6 |
| ss_hot | 2 to 1 (carry into bit 1) | 19.765 to 19.77 | 2.4785 | 38.5 |
| tt | 9 to 8 | 18.98 to 18.985 | 2.4647 | 24.7 |
| tt | 8 to 7 (carry into bit 3) | 19.19 to 19.195 | 2.4819 | 41.9 |
| tt | 7 to 6 | 19.745 to 19.75 | 2.4647 | 24.7 |
| ss_cold | 5 to 4 | 18.785 to 18.79 | 2.4683 | 28.3 |
| ss_cold | 4 to 3 (carry into bit 2) | 19.065 to 19.07 | 2.4780 | 38.0 |
| ss_cold | 3 to 2 | 19.52 to 19.525 | 2.4694 | 29.4 |
| ss_cold | 2 to 1 (carry into bit 1) | 19.835 to 19.84 | 2.4739 | 33.9 |
| ff_hot | 15 to 14 | 19.095 to 19.1 | 2.4593 | 19.3 |
| ff_hot | 14 to 13 (carry into bit 1) | 19.335 to 19.34 | 2.4646 | 24.6 |
| ff_hot | 13 to 12 | 19.705 to 19.71 | 2.4596 | 19.6 |
| ff_hot | 12 to 11 (carry into bit 2) | 19.865 to 19.87 | 2.4712 | 31.2 |

The largest peak at each corner:

| Corner | xc0 (um) | Code | Peak (GHz) | Offset (MHz) | Against 2.48 GHz (MHz) |
|---|---|---|---|---|---|
| ss_hot | 18.995 | 3 | 2.4828 | 42.8 | 2.8 over |
| tt | 19.195 | 7 | 2.4819 | 41.9 | 1.9 over |
| ss_cold | 19.07 | 3 | 2.4780 | 38.0 | 2.0 under |
| ff_hot | 19.87 | 11 | 2.4712 | 31.2 | 8.8 under |

At ff_hot, sizes below 19.1 um pick code 15, the end of the bank, where the trim_headroom row already fails. Those sizes lie outside the tuning phase and are left out of the table (2.4716 GHz at 18.6 um).

The peak falls by about 0.75 MHz for each 0.01 um of xc0. At ss_hot it stays above 2.48 GHz from 18.995 um to about 19.03 um (2.4807 GHz at 19.02 um, 2.4792 GHz at 19.04 um), 0.034 um of code 3's span of 0.45 um. At tt it stays above from 19.195 um to about 19.22 um (2.4808 GHz at 19.21 um, 2.4794 GHz at 19.23 um), 0.026 um of code 7's span of 0.55 um. Before the auxiliary pair the ss_hot sliver was about 0.02 um wide and tt did not pass 2.48 GHz.

The carries stand out because the search switches codes further from the tank's best capacitance there. The midpoint of the two offsets at a change, where the search finds the two codes equal, is 11 to 21 MHz where only bit 0 changes, 15 to 24 MHz at a carry into bit 1, and 20 to 27 MHz at a carry into bit 2 or 3. The first term of the bound alone would put it at 19 MHz at every change. Each code's own peak gain, read from the trim search's sweeps of runs rf_19.195_tt and rf_18.995_ss_hot, shows why. At tt it falls by 0.07 to 0.09 dB from one code to the next where only bit 0 changes, by 0.10 to 0.11 dB at a carry into bit 1, 0.13 to 0.15 dB at a carry into bit 2 and 0.21 dB from code 7 to 8. At ss_hot the same steps are 0.11 to 0.18, 0.13 to 0.20, 0.18 to 0.23 and 0.27 dB. The step in frequency does not explain it: at tt code 7 to 8 moves the peak by 31.6 MHz and code 1 to 2 by 30.8 MHz, but the gain falls by 0.21 and 0.11 dB. The code above a carry loses more gain, so the search keeps the lower code until the tank is detuned further. Which elements of the extracted bank or core make that extra loss was not isolated.

## The macro's straps

Drawing the whole macro added the output straps to the tank: met5 from each core output over the core's top to a column beside peak_det, up past the bank and out of the macro's top edge. With xc0 at 19.45 um every trimmed peak fell by about 14 MHz. The runs datasheet_rf_CORNER and datasheet_rf_lin_CORNER of a `make datasheet` on commit 6dc10bb, stopped once they showed it, gave offsets of 9.9, 21.3, 20.2 and 4.0 MHz at tt, ss_cold, ss_hot and ff_hot, and ff_hot sat at its carry: the linearity mode there picked code 12 against the normal mode's 13, so the row trim_code_lin failed.

The fix is a smaller fixed MIM. On the same sources with xc0 changed (`signoff sim ... rf` and `rf_lin`, the macro extracted, runs x_BENCH_CORNER, 2026-12-24):

| xc0 (um) | tt offset (MHz) | ss_cold | ss_hot | ff_hot | ff_hot, mode |
|---|---|---|---|---|---|
| 19.45 | 9.9 | 21.3 | 20.2 | 4.0 (mode picks 12) | |
| 19.37 | 15.5 | 27.6 | 26.5 | 8.9 | 5.7 |
| 19.34 | 17.5 | 29.8 | 28.7 | 10.6 | 7.4 |

We took 19.34 um, which leaves ff_hot's mode about 3 MHz above the 4 MHz where its code changes and ss_hot about 6 MHz below the 34.5 MHz where the earlier sweep found its carry. Both modes pick the same code at every corner.
