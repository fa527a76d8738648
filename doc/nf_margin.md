# Noise figure margin at ss_hot

With the first Cgs MIM (16 um square, about 0.5 pF) and Lg 5.4 nH, the rf bench gave 4.35 dB at ss_hot. Adding the estimated wire loads of the top level (20 fF on each input node, 10 to 15 fF on the control and trim nets) raised it to 4.44 dB, 0.06 dB under the specification's 4.5 dB and well over the architecture's 4.0 dB budget. Extraction would have taken the rest.

A breakdown of the output noise at ss_hot (`.noise` at 2.44 GHz, per-device contributions) showed the input pair at about 37 % of the output noise, against about 36 % from the port's resistors. Lg's loss gave about 9 %, the cascodes about 5 %, the load coils about 6 %, Ls and the gate resistance about 1 % each. With Ls fixed at 1 nH, the pair's share falls with the square of wT, and the explicit MIM was holding wT lower than the match needs.

We scanned the pair's finger count (88, 100, 112), the MIM side (13 to 16 um) and Lg (5.0 to 6.2 nH) with the rf bench through `signoff sim` at every corner. Results at ss_hot for 88 fingers:

| MIM side (um) | Lg (nH) | Gain (dB) | NF (dB) | S11 (dB) |
|---|---|---|---|---|
| 16 | 5.4 | 15.96 | 4.44 | -15.1 |
| 14 | 5.4 | 16.86 | 3.87 | -18.8 |
| 13 | 5.8 | 17.22 | 3.72 | -21.0 |
| 13 | 6.2 | 17.15 | 3.79 | -22.3 |

Fix: the MIM is 13 um square and Lg is 6.2 nH. The noise figure is now 3.79 dB at ss_hot and 2.81 dB at tt, and the worst S11 is -19.3 dB (ff_hot). Lg 5.8 nH would give 0.07 dB less at ss_hot, but S11 of -15.5 dB at ff_hot and a tt peak 2 MHz closer to 2.48 GHz. More fingers at the same MIM gain another 0.05 to 0.1 dB for about 1 mW at tt, which we did not take.

## Match with the auxiliary pair

The linearity mode's auxiliary pair loads each gate node through its 3 pF coupling MIM, in both modes. With the Cgs MIM at 8 um and Lg at 6.2 nH, the drawn core gave S11 of -15.6 dB in the normal mode and -13.0 dB in the mode at tt, against -24.6 dB before the pair, with the noise figure 0.18 dB higher. The schematic gives the same loss of match, so it comes from the circuit and not the drawing. We scanned the MIM and Lg with the rf and rf_lin benches at tt (`signoff sim signoff/nemwakelna.toml rf --corner tt --schematic`, scratch copies, 2026-12-24):

| Cgs MIM (um) | Lg (nH) | S11 normal (dB) | S11 mode (dB) | NF normal (dB) | NF mode (dB) | Trim codes, normal and mode |
|---|---|---|---|---|---|---|
| 8 | 6.2 | -16.4 | -18.9 | 2.74 | 2.65 | 9, 9 |
| 9 | 6.2 | -19.4 | -21.6 | 2.78 | 2.70 | 9, 9 |
| 10 | 6.2 | -24.4 | -23.5 | 2.84 | 2.77 | 10, 9 |
| 8 | 5.8 | -13.5 | -15.1 | 2.72 | 2.63 | 9, 9 |
| 9 | 6.6 | -26.7 | -26.1 | 2.82 | 2.75 | 9, 9 |

A 10 um MIM moves the trimmed code between the modes at tt, so one trim would not serve both. We took 9 um and 6.6 nH. In the normal mode at the other corners (schematic) this gives S11 of -35.8, -32.6 and -23.6 dB and noise figures of 2.47, 3.62 and 3.03 dB at ss_cold, ss_hot and ff_hot. At ss_hot the noise figure is 0.12 dB over the 8 um MIM's 3.50 dB.
