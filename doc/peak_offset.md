# Gain peak above 2.44 GHz at the trimmed code

The trim search keeps the code with the highest gain at 2.44 GHz. With coils of a fixed Q of 8, the parallel loss resistance of the tank grows with the square of frequency, so the tallest response at 2.44 GHz belongs to a code whose peak lies above it. At tt the rf bench picks code 7 with its peak at 2.474 GHz, while code 8 peaks at 2.442 GHz but gives 0.09 dB less at 2.44 GHz (17.44 against 17.53 dB). The loaded tank Q is near 6.8, so one code (about 30 MHz) moves the gain at 2.44 GHz by only about 0.1 dB.

| Corner | Code | Peak (GHz) |
|---|---|---|
| tt | 7 | 2.4743 |
| ss_cold | 3 | 2.4677 |
| ss_hot | 3 | 2.4670 |
| ff_hot | 13 | 2.4585 |

These come from `signoff sim signoff/nemwakelna.toml rf --corner C --samples 0` on the schematic. Every corner meets the specification's 2.40 to 2.48 GHz, but tt has only 6 MHz of margin, and the architecture's aim of 15 MHz is missed at every corner.

The offset is bounded by the search itself (the ideal offset plus half a code step), so mismatch moves it little: the ten tt samples of the rf bench lie between 2.4740 and 2.4746 GHz. A larger Lg, which would tilt the input network against the tank, was tried at 6.0 to 7.0 nH in scratch AC sweeps. It did not bring the peak closer to 2.44 GHz and made S11 worse, so Lg stays at 5.4 nH. No fix is in place yet. A finer trim step or a higher loaded Q would shrink the offset.
