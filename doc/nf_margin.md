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

The linearity mode's auxiliary pair loads each gate node through its coupling MIM in both modes, and adds its drain wiring to dp. With the first drawing (3 pF coupling MIM, 5 kOhm feed, Cgs MIM of 8 um, Lg 6.2 nH) the extracted core gave S11 of -15.6 dB and a noise figure of 3.15 dB in the normal mode at tt, against -24.6 dB and 2.97 dB before the pair. The schematic alone put the best match at a 9 um MIM and 6.6 nH, but on the extracted core that pair gave -12.9 dB at tt and 4.44 dB of noise figure at ss_hot, 0.06 dB under the limit (`signoff run signoff/nemwakelna.toml`, 2026-12-24). We therefore scanned the MIM and Lg on the extracted core, with the rf and rf_lin benches at tt (`signoff sim signoff/nemwakelna.toml rf --corner tt --samples 0`, scratch copies with each layout rebuilt, 2026-12-24):

| Coupling MIM | Feed | Cgs MIM (um) | Lg (nH) | S11 normal (dB) | S11 mode (dB) | NF normal (dB) |
|---|---|---|---|---|---|---|
| 3 pF | 5 kOhm | 8 | 6.2 | -15.6 | -13.0 | 3.15 |
| 3 pF | 5 kOhm | 9 | 6.6 | -12.9 | -11.0 | 3.35 |
| 3 pF | 5 kOhm | 10 | 6.2 | -13.6 | -11.7 | 3.37 |
| 3 pF | 5 kOhm | 10 | 5.8 | -15.0 | -12.8 | 3.27 |
| 3 pF | 5 kOhm | 11 | 6.2 | -12.6 | -10.9 | 3.50 |
| 3 pF | 20 kOhm | 8 | 6.2 | -15.4 | | 3.08 |
| 3 pF | 20 kOhm | 8 | 5.8 | -15.8 | | 3.01 |
| 2 pF | 20 kOhm | 8 | 5.8 | -16.3 | -14.1 | 2.99 |
| 2 pF | 20 kOhm | 7 | 5.8 | -16.2 | -14.3 | 2.92 |
| 2 pF | 20 kOhm | 7 | 5.4 | -14.4 | -13.4 | 2.88 |
| 2 pF | 20 kOhm | 6 | 5.4 | -13.7 | -13.1 | 2.84 |

We took the 7 um MIM and 5.8 nH. At the other corners this gives S11 of -16.3, -15.1 and -16.3 dB and noise figures of 2.57, 3.83 and 3.11 dB at ss_cold, ss_hot and ff_hot in the normal mode, with the same trimmed code in both modes at every corner (the same scratch copy, first drawing's parasitics). The 20 kOhm feed takes about 0.07 dB off the noise figure against 5 kOhm. Within this scan the match does not return to its former -24.6 dB, and S11 of -16 dB leaves 9 dB to the limit.
