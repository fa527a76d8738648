# Mismatch beyond CI

CI runs ten mismatch samples of the rf bench at tt. `make mismatch` runs 30 at tt, ss_hot and ff_hot, each sample at its own trimmed code, and tools/mismatch_table.py picks the worst sample of each figure: the least gain, the greatest noise figure, the peak farthest from 2.44 GHz and the code nearest an end of 1 to 14. The samples use signoff's fixed seeds.

On commit b669637 of 2026-12-25, with the whole macro drawn and the analog top extracted (runs mismatch_rf_tt, mismatch_rf_ss_hot and mismatch_rf_ff_hot):

| Corner | Figure | Samples | Least (sample) | Mean | Greatest (sample) | Sigma | Worst (sample) |
|---|---|---|---|---|---|---|---|
| tt | Gain at 2.44 GHz (dB) | 30 | 18.492 (15) | 19.213 | 19.584 (13) | 0.288 | 18.492 (15) |
| tt | Noise figure (dB) | 30 | 2.918 (13) | 2.9975 | 3.156 (15) | 0.0621 | 3.156 (15) |
| tt | Gain peak, trimmed code (GHz) | 30 | 2.4569 (13) | 2.4575 | 2.4582 (15) | 0.000294 | 2.4582 (15) |
| tt | Trimmed code | 30 | 7 (1) | 7 | 7 (1) | 0 | 7 (1) |
| ss_hot | Gain at 2.44 GHz (dB) | 30 | 17.352 (15) | 18.128 | 18.531 (13) | 0.311 | 17.352 (15) |
| ss_hot | Noise figure (dB) | 30 | 3.804 (13) | 3.919 | 4.146 (15) | 0.0895 | 4.146 (15) |
| ss_hot | Gain peak, trimmed code (GHz) | 30 | 2.4684 (13) | 2.4687 | 2.4692 (30) | 0.000176 | 2.4692 (30) |
| ss_hot | Trimmed code | 30 | 2 (1) | 2 | 2 (1) | 0 | 2 (1) |
| ff_hot | Gain at 2.44 GHz (dB) | 30 | 18.703 (15) | 19.305 | 19.621 (13) | 0.242 | 18.703 (15) |
| ff_hot | Noise figure (dB) | 30 | 3.13 (13) | 3.1993 | 3.336 (15) | 0.0541 | 3.336 (15) |
| ff_hot | Gain peak, trimmed code (GHz) | 30 | 2.4501 (13) | 2.4506 | 2.4515 (15) | 0.000353 | 2.4515 (15) |
| ff_hot | Trimmed code | 30 | 13 (1) | 13 | 13 (1) | 0 | 13 (1) |

Every sample keeps its corner's code, and every figure meets its limit in every sample. The tightest is the noise figure at ss_hot, 4.146 dB in sample 15 against 4.5 dB. Sample 15 is the worst for gain and noise figure at all three corners and sample 13 the best, so one draw of the input pair and its mirror sets both. The peak moves by under 1.5 MHz over the samples, because the tank's MIMs match well (0.47 % over the square root of the area).

The same target on commit 3c88ebc of 2026-12-24, with only lna_core and trim_bank drawn, gave a worst noise figure of 4.113 dB at ss_hot and the same codes (code 2 at ss_hot, then at xc0 19.45 um).
