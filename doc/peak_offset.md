# Gain peak above 2.44 GHz at the trimmed code

The trim search keeps the code with the highest gain at 2.44 GHz. With coils of a fixed Q of 8, the parallel loss resistance of the tank grows with the square of frequency, so the tallest response at 2.44 GHz belongs to a code whose peak lies above it. At tt the rf bench picks code 7 with its peak at 2.474 GHz, while code 8 peaks at 2.442 GHz but gives 0.10 dB less at 2.44 GHz (18.38 against 18.48 dB). The loaded tank Q is near 7, so one code (about 30 MHz) moves the gain at 2.44 GHz by only about 0.1 dB.

| Corner | Code | Peak (GHz) |
|---|---|---|
| tt | 7 | 2.4738 |
| ss_cold | 3 | 2.4675 |
| ss_hot | 3 | 2.4670 |
| ff_hot | 13 | 2.4575 |

These come from `make corners` of 2026-12-23 on the schematic (doc/corners.md). Every corner meets the specification's 2.40 to 2.48 GHz, but tt has only 6 MHz of margin, and the architecture's aim of 15 MHz is missed at every corner.

The offset is bounded by the search itself (the ideal offset plus half a code step), so mismatch moves it little. In the ten mismatch samples at tt of the CI run of `signoff run signoff/nemwakelna.toml` (2026-12-23), the peak stayed between 2.4734 and 2.4742 GHz. A larger Lg tilts the input network against the tank, but in the scan recorded in doc/nf_margin.md each 0.4 nH of Lg moved the tt peak by only about 2 MHz, while S11 changed by several dB. No fix is in place yet. A finer trim step or a higher loaded Q would shrink the offset.
