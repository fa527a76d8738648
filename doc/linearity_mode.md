# Linearity mode

In the linearity mode an auxiliary nfet on each side (Ma) adds a third-order current to the input pair's drain that opposes the stage's own. Ma's drain is on dp (dn), behind the cascode, and its gate takes gp (gn) through a 3 pF MIM (Ca) and its bias vaux through a 5 kOhm res_high_po feed (Rf). vaux comes from lna_bias, a fixed offset below vb set by lin_trim. The SoC selects the mode with lin, and the sequencer applies lin and lin_trim at the next wake.

| Device | Size | Reason |
|---|---|---|
| Ma (xmap, xman) | 48 fingers of 3 um / 0.15 um a side, source on vss | the pair's finger, so Ma's density tracks M1 over process |
| Ca (xca_p, xca_n) | 38.5 um square MIM, about 3 pF | Ma's third-order current goes as the cube of the divider Ca / (Ca + Ma's gate) |
| Rf (xrf_p, xrf_n) | res_high_po 0.35 x 5.25 um, about 5 kOhm | settles Ca in 15 ns |
| Cgs (xcgs_p, xcgs_n) | 8 um square MIM | with Ma's gate load on gp, keeps the input match in both modes |

In the mode the peak detector's leg is cut and det is held at vdd, because the detector's followers on the outputs added IM3 near -72.6 dBc at -32 dBm a tone, more than the mode's goal. The tester trims in the normal mode, so the detector is not needed in the mode.

## Bias law

The DC sweeps of `make g3` (sweeps/g3.toml, one finger of the pair and 1 um candidates at 0.15 and 0.5 um, drains at the cascode's level, 2026-12-24, kit devices as schematic) give the pair's terms at vb and the candidates' g3 against their offset below vb.

| Corner | vb (V) | Pair gm (mS) | Pair g2 (A/V^2) | Pair g3 (A/V^3) | Pair g3 null above vb (mV) | Ma (0.15 um) g3 peak, offset below vb (mV) | Ma g3 at 100 mV below vb (mA/V^3 per um) |
|---|---|---|---|---|---|---|---|
| tt | 0.768 | 39.9 | 0.188 | 0.162 | 27.1 | 50.8 | 0.976 |
| ss_cold | 0.835 | 37.7 | 0.207 | 0.251 | 30.3 | 15.7 | 0.820 |
| ss_hot | 0.776 | 32.2 | 0.141 | 0.119 | 29.8 | 54.0 | 0.670 |
| ff_hot | 0.715 | 42.5 | 0.182 | 0.184 | 40.0 | 50.7 | 0.972 |

The pair sits below its g3 null, so its own g3 is positive, while the stage's third-order term at 2.44 GHz is dominated by the pair's g2 acting twice through Ls and the gate network, and that term is negative. Ma, in weak to moderate inversion below vb, has a positive g3 that peaks 16 to 54 mV below vb and falls slowly beyond. The 0.5 um candidate's peak g3 per um is less than half of the 0.15 um device's at every corner, so Ma uses the pair's 0.15 um finger.

We chose a fixed offset below vb. Ma and M1 are the same device at the same length, so the offset holds Ma at a fixed fraction of M1's current density over process, and vb carries the process. The offset is a current mirrored from vb through a res_high_po resistor, so it follows the reference current and the resistor's spread. At a fixed current a weak-inversion device's g3 is I / (6 (n kT/q)^3), which falls faster with temperature than the pair's term, so the datasheet gives the ss code by temperature.

The sweeps also show the limit of this law. g3 of Ma changes by 15 % from 50 to 100 mV below vb at tt, so the codes move Ma's gm and g2 far more than its g3, and the best code at each corner is found by the two-tone scan below and not by DC.

## lin_trim

lna_bias mirrors one finger at vb (25 uA) into a diode of four fingers at the same density, so the diode sits at vb, and pulls vaux below it through 2.8 kOhm with sinks mirrored from vb: two 0.5 um units always on and one, two and four more switched by lin_trim. A unit is about 5 uA, 14 mV of offset, about 1.5 times Ma's current in weak inversion. At tt the diode settles 22 mV below vb and code 4 puts vaux 95 mV below vb (the wake_lin run below). With lin low or bias_on low, the replica leg is cut and vaux is pulled to vss.

`make lin-scan` runs the mode's two tones at -32 and -26 dBm at every code with the trim code held (bench lin_scan). The schematic scan (2026-12-24, every block as schematic, `signoff sim signoff/nemwakelna.toml lin_scan --corner C --schematic`) gives, in dBc at -32 dBm a tone:

| Code | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| 0 | -68.59 | -71.42 | -57.06 | -65.45 |
| 1 | -70.72 | -73.30 | -58.36 | -66.69 |
| 2 | -72.79 | -74.99 | -59.65 | -67.66 |
| 3 | -74.49 | -76.30 | -60.89 | -68.26 |
| 4 | -75.57 | -77.10 | -62.04 | -68.49 |
| 5 | -75.83 | -77.33 | -63.06 | -68.41 |
| 6 | -75.39 | -77.04 | -63.93 | -68.12 |
| 7 | -74.51 | -76.38 | -64.64 | -67.72 |
| Trim code held | 9 | 5 | 5 | 15 |

The table in benches/common.py takes code 4 at tt and ff (0.26 dB from the best at tt), code 5 for ss at 27 C and below, and code 7 for ss above 27 C. At ss_hot the best code lies beyond 7, and the mode gains only about 2 dB there over the normal mode.

## Intermodulation in the mode

The mode's goal is IM3 of at most -90 dBc at -32 dBm a tone at tt. It is not met. Every attempt below is at tt, schematic, at the trimmed code, -32 dBm a tone, and gives the worse of the two products.

| Attempt | IM3 at -32 dBm (dBc) | Run |
|---|---|---|
| Normal mode, for reference | -69.4 (from -74.8 at -35 and -64.1 at -29 dBm) | iip3 bench |
| 1. Ma of 16 fingers, source on vss, Ca 1 pF, ideal vaux source at code 4's level | -71.35 | scratch copy |
| 1a. Ma's source on sp | within 0.6 dB of attempt 1 | scratch copy |
| 2. Ma of 48 fingers, Ca 1 pF | -71.5 | scratch copy |
| 2a. the same with the detector's followers parked | -75.2 | scratch copy |
| 2b. 96 and 128 fingers, detector parked | -74.5 and -73.9 (the input match detunes) | scratch copy |
| 3. Ca 2 pF and 3 pF, detector parked, ideal vaux source | -77.2 and -78.9 (best, vaux 0.66 to 0.68 V) | scratch copy |
| 3a. the design: 48 fingers, Ca 3 pF, vaux from lna_bias at code 4 | -75.57 | `signoff sim signoff/nemwakelna.toml iip3_lin --corner tt --schematic` |
| 3b. the design with 20 pF across vaux | -76.56 at code 4 | lin_scan, scratch copy |
| 4. 64 and 80 fingers with lna_bias | -76.75 (code 5) and -77.26 (code 6) | lin_scan, scratch copies |

At -26 dBm the design gives -61.77 dBc against a goal of -78 dBc.

## What limits it

We removed one element at a time in scratch copies (tt, schematic, `iip3_lin`):

| Element removed | IM3 at -32 dBm (dBc) | Trim code | Reading |
|---|---|---|---|
| none (the design) | -75.57 | 9 | |
| Ma (devices taken out, Ca and Rf kept) | -67.84 | 10 | the mode's own cancellation is 7.7 dB |
| junctions of the steering cascodes | -75.54 | 9 | no part |
| junctions of the trim bank's switches | -76.98 | 10 | 1.4 dB, partly the code's move |
| the cascode, as an ideal current follower with dp held at 0.91 V | -70.71 | 14 | worse: the drain node's swing is part of Ma's cancellation |

The level sweep of the mode at tt (`signoff sim signoff/nemwakelna.toml im3_levels_lin --corner tt --schematic`) gives -88.96, -81.14, -75.57, -69.30, -61.77 and -52.25 dBc at -41, -35, -32, -29, -26 and -23 dBm. Below -32 dBm the product grows by less than 2 dB per dB relative to the tone, and above it by more, so Ma's own fifth order (and the pair's) helps near -32 dBm and then takes over, as the review of the mode expected near -23 dBm. The intercept read at -41 dBm is 3.5 dBm, against 1.9 dBm for the stage without Ma at -32 dBm.

We took the complex IM3 amplitudes at -32 dBm with and without Ma, each divided by the tones' phasors (A1^2 A2* for the lower product), so that a pure third-order term gives the same figure at both levels. Ma's part lies 171 and 173 degrees from the stage's own on the lower and upper products, and its size is 0.0053 and 0.0049 against the stage's 0.0068 and 0.0075. After cancellation the lower product's residue is at -180 degrees and the upper's at -135 degrees, so the two products need different settings and the worse one sets the figure. With Ma's size made exactly right, the 7 to 9 degrees of phase error alone would leave about -85 dBc.

The limiting element is therefore Ma's path itself. Ma is memoryless and driven from gp, while the stage's third-order term comes from the pair's second-order products at the tone spacing and at twice the carrier acting back through Ls and the gate network, with a phase that differs between the two products. More Ma width buys about 1 dB for each 16 fingers and detunes the match, and lin_trim moves Ma's gm and g2 more than its g3. Reaching -90 dBc would need a cancelling path with the same memory as the stage's, which this mode does not have. The rows im3_lin, im3_lin_high and im3_lin_corners stay in signoff/pending with these figures.

## Wake in the mode

The sequencer takes lin and lin_trim while en is low, so the mode starts with the bias at every wake, and Ca charges through Rf. The wake_lin bench prints the auxiliary gates' distance from their settled level at release (`aux_gate_error_mv`), whose limit is 3 mV, about 10 % of Ma's current. The design gives 14.3 mV at tt (schematic, early enable, `signoff sim signoff/nemwakelna.toml wake_lin --corner tt --schematic`), with the wake itself at 168.4 ns and 11.26 mW in the mode.

We traced the error in the late-enable record, with each node's mean over one carrier period less its settled value. At release the input gate is 3.3 mV low and the offset diode 0.5 mV low, while vaux is 7.4 mV high and gaux 12.2 mV high. In the same record of the last attempt below, vb is 2.3 mV low at release. The input gates step up by about 20 mV in common when the boost is removed, one clock cycle before release. Ca carries that step onto both auxiliary gates, and they recover through Rf (4.8 kOhm against 3.3 pF a side, 16 ns) and, in common mode, through the generator's 3 kOhm against both Ca, which is slower than the 31 ns cycle. The offset sinks, mirrored from vb, add a part of opposite sign to vb's own residue.

| Attempt | aux_gate_error_mv at tt (schematic) | Other effect |
|---|---|---|
| The design | 14.3 | |
| 5 pF MIM across vaux | 38.4 | vaux settles more slowly |
| Offset sinks 0.5 um long and 1.5 um wide | 37.2 | the offset grew, so Ma was nearly off (9.75 mW in the mode, IM3 -68.6 dBc) |
| Offset diode of one finger, two sinks always on | 3.3 | vaux rose, 16.1 mW in the mode and IM3 -64.2 dBc |
| The same with five and six sinks always on, to restore the offset | 11.0 and 13.7 | 13.05 and 12.36 mW |
| A 1 um nfet across each Rf while fc is high | 10.7 | gaux follows vaux within 1 mV at release, and vaux itself is 7.1 mV high |

The row stays in signoff/pending. What limits it is the common-mode step of the input gates at the boost's removal against the recovery of vaux through the generator's impedance. Removing the boost a cycle earlier, or a vaux buffer of low output impedance in fast-charge, are the changes that would address it, and neither has been made. One code of lin_trim (14 mV) moves the settled IM3 at tt by at most 1.1 dB between codes 3 and 5 of the scan above, which bounds what an error of that size costs while it lasts.
