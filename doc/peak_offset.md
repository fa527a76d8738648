# Gain peak above 2.44 GHz at the trimmed code

The trim search keeps the code with the highest gain at 2.44 GHz, and the specification holds that code's gain peak to 2.40 to 2.48 GHz. With coils of a fixed Q of 8 the picked code always peaks above 2.44 GHz. Three terms set how far.

## Bound

- The load coil is L with a series loss R = w0 L / Q. At a fixed frequency w, the tank impedance |Z| is largest when w^2 L C = 1 / (1 + 1/Q^2), so the best capacitance resonates the tank about f0 / (2 Q^2) above f0. For Q = 8 that is 19 MHz at 2.44 GHz.
- The bank offers capacitance only in steps, so the picked code lies up to half a step from the best capacitance. A step is 20 to 30 MHz near the trimmed codes, and larger at a carry where the extracted bank's step exceeds its mean (up to 0.2 LSB).
- Each on switch adds loss, so lower codes have slightly more gain and the search leans toward a lower code, whose peak lies higher. This term grows with the switch resistance, so it is largest at ss_hot.

The sum is largest at the top of a code's span, just after the search moves to a lower code. A sweep of the fixed tank MIM over one code step, with both drawn blocks extracted, gives the largest offset over the tuning phase (doc/trim_switch_width.md):

| Switch per unit | Largest offset at ss_hot (MHz) | Largest offset at tt (MHz) |
|---|---|---|
| one finger of 4 um | 53.5 | not run |
| two fingers of 4 um (the design) | 41.4 | 39.9 |

The specification allows 40 MHz. The wider switch removed most of the loss term, but at ss_hot a sliver of tuning phase just after the carry from code 4 to code 3 still reaches 2.4814 GHz. A die whose tank lands there would miss the limit. This stands in signoff/pending. The coils' Q of 8 and the 4-bit bank are fixed by the specification, so what is left to gain is in the loss term and in the bank's step at the carries.

Mismatch moves the tank's centre, and so the tuning phase, but not these terms, so the bound holds in every mismatch sample as it does at the corner.

## Figures at the design's fixed MIM

The rf bench prints the offset of the trimmed code's peak (`peak_offset_mhz`) and the step between the codes on either side of it (`step_mhz`). Both drawn blocks extracted, the other blocks schematic, fixed MIM 19.15 um, from `make test` (`signoff run signoff/nemwakelna.toml`) of 2026-12-24:

| Corner | Code | Peak (GHz) | Offset (MHz) | Step (MHz) |
|---|---|---|---|---|
| tt | 7 | 2.4687 | 28.7 | 26.6 |
| ss_cold | 3 | 2.4617 | 21.7 | 30.0 |
| ss_hot | 3 | 2.4594 | 19.4 | 29.8 |
| ff_hot | 13 | 2.4546 | 14.6 | 19.6 |

In the ten mismatch samples at tt of the same run the peak stayed between 2.4685 and 2.4688 GHz, and every sample picked code 7.

The first cut (schematic, 2026-12-23) peaked at 2.4738 GHz at tt, with one 4 um finger a switch and the off drains held at vdd.
