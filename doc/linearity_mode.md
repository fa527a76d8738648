# Linearity mode

In the linearity mode an auxiliary nfet on each side (Ma) adds a third-order current to the input pair's drain that opposes the stage's own. Ma's drain is on dp (dn), behind the cascode, and its gate takes gp (gn) through a MIM of about 2 pF (Ca) and its bias vaux through a 10 kOhm res_high_po feed (Rf), which an nfet bypasses during fast-charge. vaux comes from lna_bias, a fixed offset below vb set by lin_trim. The SoC selects the mode with lin, and the sequencer applies lin and lin_trim at the next wake.

| Device | Size | Reason |
|---|---|---|
| Ma (xmap, xman) | 48 fingers of 3 um / 0.15 um a side, source on vss | the pair's finger, so Ma's density tracks M1 over process |
| Ca (xca_p, xca_n) | 31.4 um square MIM, about 2 pF | Ma's third-order current goes as the cube of the divider Ca / (Ca + Ma's gate); in the normal mode Ca holds the whole gate voltage, which limits its size |
| Rf (xrf_p, xrf_n) | res_high_po 0.35 x 10.5 um, about 10 kOhm | keeps its noise off the gate node; halved from 20 kOhm with the input gates' feeds (doc/gate_feeds.md) |
| Rf bypass (xfap, xfan) | 1 um nfet, gate fcd | charges Ca from vaux during fast-charge |
| Cgs (xcgs_p, xcgs_n) | 7 um square MIM, with Lg of 5.8 nH | the input match on the extracted core with Ma's load on gp (doc/nf_margin.md) |

The peak detector's leg is cut and det is held at vdd whenever the tester does not read it (sel_det low), in both modes, because the detector's followers on the outputs add an IM3 product near -73 dBc at -32 dBm a tone, which in the normal mode partly cancelled the stage's own and bent its IM3 slope. The tester trims in the normal mode with the detector read, and the row trim_code_detector shows that the trimmed code is the same with the detector parked, as the SoC runs, at every corner.

The second revision of the mode (the section on common-mode terminations below) terminates the pair's second-order products in common mode: the source coils are one centre-tapped coil with coupled halves (spice/coil_ct.spice), vb and vaux are driven by amplifiers that close their reference devices' diode connections (doc/bias_amplifiers.md), and the gate feeds are halved (doc/gate_feeds.md).

## Results

From the runs datasheet_BENCH_CORNER of `make datasheet` on commit 03226b1 (2026-12-24, benches iip3, iip3_lin, rf_lin and wake_lin), lna_core and trim_bank extracted, at each corner's trimmed code and its lin_trim code from the table below:

| Figure | Goal | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| lin_trim code | | 5 | 7 | 6 | 5 |
| IM3 at -32 dBm a tone, mode (dBc) | -90 at tt, -80 at every corner | -86.3 | -87.6 | -78.3 | -71.5 |
| IM3 at -26 dBm a tone, mode (dBc) | -78 at tt | -70.9 | -71.8 | -66.0 | -62.4 |
| IM3 at -32 dBm, normal mode, from its -35 and -29 dBm runs (dBc) | | -73.5 | -74.5 | -73.7 | -70.3 |
| Gain and noise figure against the normal mode (dB) | at most +1 and +0.3 at tt | +0.75, -0.06 | +0.60, -0.04 | +0.72, -0.09 | +0.72, -0.05 |
| Auxiliary gates' error at release (mV) | 3 | 1.73 | 1.83 | 1.63 | 1.46 |
| Enabled power (mW) | 12 at tt | 11.58 | 8.60 | 9.46 | 15.29 |

The mode lowers IM3 at -32 dBm by 12.8 dB at tt, 13.1 dB at ss_cold, 4.6 dB at ss_hot and 1.2 dB at ff_hot. The mode's gain, noise figure, S11, wake, power at tt and trimmed code meet their rows at every corner, and so does the auxiliary gates' error (README). The mute floor, the IM3 that the mute's off devices add at -32 dBm a tone, is -104.5 dBc at tt on the final core, with a mute depth of 35.8 dB (`make mute-floor`, extracted, run mute_floor, 2026-12-24), against -109.7 dBc on the core before the auxiliary pair (doc/mute_steering.md).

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

lna_bias mirrors one finger at vb (25 uA) into a reference of four fingers (xmx) at the same density, so its gate sits near vb, and vaux lies below that gate by the offset current through the level-shift resistor. The offset current is set by sinks mirrored from vb: two 0.5 um units always on and one, two and four more switched by lin_trim. A unit is 3.1 uA at tt, 14 mV of offset with the reference's own share, about 1.5 times Ma's current in weak inversion. At tt the reference's gate settles 22 mV below vb and code 4 puts vaux 96 mV below vb. With lin low or bias_on low, the replica leg is cut and vaux is pulled to vss. Since the bias amplifiers (doc/bias_amplifiers.md), an amplifier closes xmx's diode connection and drives vaux, and a cascoded copy of the sinks feeds the resistor, so the law and vaux at every code are those of the former generator within 1.8 mV.

`make lin-scan` runs the mode's two tones at -32 and -26 dBm at every code with the trim code held (bench lin_scan), with lna_core and trim_bank extracted and the other blocks as schematic. On the second revision (commit ea28319: the coupled source coil, the bias amplifiers and the halved gate feeds; runs scan_lin_scan_CORNER, 2026-12-24) it gives, in dBc at -32 dBm a tone, and at -26 dBm in brackets:

| Code | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| 0 | -75.08 (-61.09) | -83.77 (-70.15) | -72.69 (-59.68) | -68.54 (-56.64) |
| 1 | -77.58 (-63.63) | -85.11 (-71.60) | -74.23 (-61.28) | -69.66 (-58.47) |
| 2 | -80.41 (-66.18) | -85.59 (-72.11) | -75.61 (-62.73) | -70.55 (-60.05) |
| 3 | -83.11 (-68.49) | -85.25 (-71.18) | -76.75 (-63.97) | -71.11 (-61.26) |
| 4 | -85.19 (-70.18) | -85.01 (-70.66) | -77.60 (-64.93) | -71.38 (-62.05) |
| 5 | -86.30 (-70.91) | -85.39 (-70.64) | -78.13 (-65.60) | -71.36 (-62.41) |
| 6 | -86.28 (-70.67) | -86.33 (-71.04) | -78.33 (-65.98) | -71.28 (-62.44) |
| 7 | -85.44 (-69.80) | -87.58 (-71.84) | -78.25 (-66.08) | -71.16 (-62.25) |
| Trim code held | 7 | 3 | 2 | 13 |

The table in benches/common.py takes code 5 at tt and ff, code 7 for ss at 27 C and below, and code 6 for ss above 27 C. At tt codes 5 and 6 lie within 0.02 dB at -32 dBm and code 5 is 0.24 dB better at -26 dBm; at ff_hot codes 4 to 6 lie within 0.1 dB and code 5 is the better at -26 dBm. The best codes sit in the range at every corner, so Ma keeps its size and the bias law stands: the g3 sweeps above did not change, and the scan asks for no shift of the law.

The same scan on commit f94d328 (the bias amplifiers without the halved feeds, runs of the same names) gave its best at code 6 at tt (-84.11 dBc), 7 at ss_cold (-86.19), 6 at ss_hot (-77.36) and 5 at ff_hot (-70.93). The scan of the first revision, every block as schematic, had its best at code 5 at tt (-72.77 dBc) and beyond code 7 at ss_hot (-61.10).

## Intermodulation in the mode

The mode's goals are IM3 of at most -90 dBc at -32 dBm a tone and -78 dBc at -26 dBm at tt, and -80 dBc at -32 dBm at every corner. None is met. Each figure gives the worse of the two products at 10 MHz spacing.

### Second revision

The attempts on the second revision, at tt unless a corner is named, at the trimmed code:

| Attempt | IM3 at -32 dBm (dBc) | IM3 at -26 dBm (dBc) | Other effect | Run |
|---|---|---|---|---|
| 7. The coupled source coil and the bias amplifiers (commit f94d328), best code 6 | -84.11 | -68.63 | | scan_lin_scan_tt, extracted |
| 8. and the gate feeds halved to 5 and 10 kOhm: the design, best code 5 | -86.30 | -70.91 | noise figure at ss_hot +0.07 dB (3.943 dB) | scan_lin_scan_tt, extracted |
| 9. the feeds at 2.5 and 5 kOhm, code 4 | -87.64 | -73.30 | noise figure at ss_hot +0.21 dB against attempt 7 | scratch copy, schematic (doc/gate_feeds.md) |
| 10. only the input gates' feeds halved, code 4 | -85.67 | -70.01 | | scratch copy, schematic |
| 11. the design at ss_hot and ff_hot, the table's codes 6 and 5 (ff_hot's best, code 4, -71.38) | -78.33 and -71.36 | -65.98 and -62.41 | | scan_lin_scan_ss_hot, scan_lin_scan_ff_hot, extracted |
| 12. the design at 2 MHz spacing | -89.28 | -73.78 | | spacing_im3_spacing_lin_tt, extracted |
| 13. the design with the source coil's k at 0.7, the top of its range | -87.44 | -72.29 | none on rf at tt | coil_iip3_lin_0.7, extracted |

In the schematic scratch copies of attempts 9 and 10 the design itself (attempt 8's feeds) gave -86.67 dBc at code 4, so their differences from it hold; the extracted design's best lies 0.4 dB above the schematic's. The best figure of the mode at tt and 10 MHz on the design is attempt 8's. Of the attempts, 9 (quartered feeds, schematic) and 13 (k of 0.7, extracted) are better by 1.3 and 1.1 dB: the design does not take the quartered feeds, which would give up 0.21 dB of the noise-figure margin at ss_hot for 1 dB, and k is the SoC's coil, whose range the datasheet states. At 2 MHz the design lies 0.7 dB from the goal.

### First revision

Every attempt below is at tt, schematic, at the trimmed code, -32 dBm a tone.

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
| 5. Ma's source on a tap of Ls (0.1, 0.2 and 0.3 nH of the 1 nH to vss), Cgs 9 um and Lg 6.6 nH | -74.03, -72.68 and -71.70 at code 5, against -75.98 without the tap | lin_scan, scratch copies |
| 6. The design after the normal mode's repair: Ca of about 2 pF, Rf 20 kOhm, Cgs 7 um, Lg 5.8 nH | -72.62 at code 4 (best -72.77 at code 5) | lin_scan, scratch copy of the committed sources |

Attempts 1 to 5 kept Ca at 3 pF. In the normal mode Ca holds the whole gate voltage, and with 3 pF the input gates were still 62.7 mV short at release at ss_cold (wake bench, extracted), against the 10 mV that the wake sequence allows. The design therefore takes about 2 pF, with the repairs described under the wake below, and gives up about 3 dB of the mode's IM3 for it.

## What limits it

### Second revision

What is left after the second revision differs by corner.

- At tt the residue at code 5 is 3.7 dB over the goal at -32 dBm. The terminations' diagnosis put the next residue in the gate feeds, and attempts 8 to 10 confirm it: each halving of the feeds buys 1 to 2.5 dB and costs noise figure at ss_hot, which the design cannot give beyond the first halving. Behind the feeds lies a term that grows with the tone spacing even with every termination ideal (the diagnosis below), which these runs did not locate. At 2 MHz spacing the mode reaches -89.28 dBc.
- At -26 dBm the product grows by 21.4 dB for the 6 dB from -32 dBm (im3_slope 3.56 of iip3_lin at tt, run datasheet_iip3_lin_tt), so the fifth order takes over above -32 dBm and the row at -26 dBm misses by more than the row at -32 dBm.
- At ss_hot the best code gives -78.33 dBc, 1.7 dB short of the corners' -80 dBc.
- At ff_hot the mode gives about 1 dB over the normal mode (-71.36 dBc at code 5, against about -70.3 dBc for the normal mode at -32 dBm, between its -76.84 and -63.67 dBc at -35 and -29 dBm, scratch copy of the design, extracted, iip3 bench). The complex IM3 figure of the scan's -32 dBm records at ff_hot, each product over the tones' phasors, moves only from 0.00481 to 0.00449 1/V^2 (-148 to -144 degrees on the lower product) from code 0 to code 3, against 0.00209 to 0.00087 at tt, where the phase turns by 25 degrees. At ff_hot, then, Ma's third-order part is small against the stage's over the whole range of lin_trim, and the codes move mainly the gain, through Ma's gm. The residue at ff_hot is about five times tt's at code 3, while the normal mode at -35 dBm is only 2.5 dB worse at ff_hot than at tt (-76.84 against -79.32 dBc, the same scratch runs), so the stage's own term is not five times larger: Ma's opposing part is what falls away at ff_hot. The scan's codes 0 to 2 already put Ma at its g3 peak (offsets of 33 to 72 mV below vb at ff_hot, bias bench) and are worse. The cause of the larger stage term at ff_hot was not located in this revision.

So the limiting element at tt is the gate feeds' common-mode impedance against their noise, at -26 dBm the stage's fifth order, and at ff_hot the size of Ma's third-order part against the stage's. im3_lin, im3_lin_high and im3_lin_corners stay in signoff/pending with these figures.

### First revision


We removed one element at a time in scratch copies of attempt 3a (tt, schematic, `iip3_lin`):

| Element removed | IM3 at -32 dBm (dBc) | Trim code | Reading |
|---|---|---|---|
| none (the design) | -75.57 | 9 | |
| Ma (devices taken out, Ca and Rf kept) | -67.84 | 10 | the mode's own cancellation is 7.7 dB |
| junctions of the steering cascodes | -75.54 | 9 | no part |
| junctions of the trim bank's switches | -76.98 | 10 | 1.4 dB, partly the code's move |
| the cascode, as an ideal current follower with dp held at 0.91 V | -70.71 | 14 | worse: the drain node's swing is part of Ma's cancellation |

The level sweep of the 3 pF design at tt (`signoff sim signoff/nemwakelna.toml im3_levels_lin --corner tt --schematic`) gave -88.96, -81.14, -75.57, -69.30, -61.77 and -52.25 dBc at -41, -35, -32, -29, -26 and -23 dBm. Below -32 dBm the product grew by less than 2 dB per dB relative to the tone, and above it by more, so Ma's own fifth order (and the pair's) helped near -32 dBm and then took over, as the review of the mode expected near -23 dBm. The intercept read at -41 dBm was 3.5 dBm, against 1.9 dBm for the stage without Ma at -32 dBm.

The design, extracted (`make im3-levels`, runs levels_im3_levels_tt and levels_im3_levels_lin_tt, recorded here with commit 765b3bd, before the source coils were coupled), gave these figures at tt:

| Level, each tone (dBm) | -41 | -35 | -32 | -29 | -26 | -23 |
|---|---|---|---|---|---|---|
| IM3, normal mode (dBc) | -85.2 | -73.8 | -68.2 | -62.5 | -56.4 | -49.3 |
| IM3, linearity mode (dBc) | -95.4 | -78.7 | -72.6 | -66.4 | -59.9 | -52.0 |
| IIP3 read at the level, mode (dBm) | 6.7 | 4.4 | 4.3 | 4.2 | 4.0 | 3.0 |

Here the mode's product grows faster than the third order from -41 to -35 dBm (16.7 dB relative to the tone over 6 dB), so the cancellation of the third-order term holds at the lowest level and the higher orders set the figure from -35 dBm up. The goal of -90 dBc at -32 dBm is an intercept of 13 dBm, 6.3 dB above even the 6.7 dBm read at -41 dBm.

The same target on commit 51f78e4, with the source coils as one centre-tapped coil with coupled halves (runs of the same names, 2026-12-24, doc/im3_levels.png), gives:

| Level, each tone (dBm) | -41 | -35 | -32 | -29 | -26 | -23 |
|---|---|---|---|---|---|---|
| IM3, normal mode (dBc) | -95.0 | -77.6 | -72.2 | -66.3 | -60.0 | -52.9 |
| IM3, linearity mode (dBc) | -95.8 | -85.2 | -79.3 | -72.3 | -65.5 | -56.0 |
| IIP3 read at the level, mode (dBm) | 6.9 | 7.6 | 7.7 | 7.2 | 6.7 | 5.0 |

The mode now lies 5.5 to 7.6 dB below the normal mode from -35 to -26 dBm, and its intercept stays near 7 dBm up to -26 dBm. The goal of -90 dBc at -32 dBm still lies 10.7 dB away at 10 MHz spacing. At 2 MHz spacing the mode gives -86.8 dBc at -32 dBm (doc/im3_spacing.md). The rows im3_lin and im3_lin_high, and the datasheet's IM3 figures, were not rerun here.

The same target on commit 03226b1, the second revision with the bias amplifiers and the halved gate feeds at lin_trim 5 (runs of the same names, 2026-12-24, doc/im3_levels.png), gives:

| Level, each tone (dBm) | -41 | -35 | -32 | -29 | -26 | -23 |
|---|---|---|---|---|---|---|
| IM3, normal mode (dBc) | -92.1 | -79.3 | -73.6 | -67.6 | -61.3 | -53.9 |
| IM3, linearity mode (dBc) | -96.2 | -91.6 | -86.3 | -78.3 | -70.9 | -59.8 |
| IIP3 read at the level, mode (dBm) | 7.1 | 10.8 | 11.1 | 10.2 | 9.5 | 6.9 |

The mode lies 12 to 13 dB below the normal mode from -35 to -32 dBm and 9.6 dB below at -26 dBm. From -41 to -35 dBm the product grows by only 4.6 dB relative to the tone, against 12 dB for a pure third order, so at the lowest level a residue that grows more slowly than the third order sets the figure, and the intercept is highest near -32 dBm. The -35 and -29 dBm points of the normal mode and the -32 and -26 dBm points of the mode repeat the iip3 benches' figures of the datasheet run exactly.

We took the complex IM3 amplitudes at -32 dBm with and without Ma, each divided by the tones' phasors (A1^2 A2* for the lower product), so that a pure third-order term gives the same figure at both levels. Ma's part lies 171 and 173 degrees from the stage's own on the lower and upper products, and its size is 0.0053 and 0.0049 against the stage's 0.0068 and 0.0075. After cancellation the lower product's residue is at -180 degrees and the upper's at -135 degrees, so the two products need different settings and the worse one sets the figure. With Ma's size made exactly right, the 7 to 9 degrees of phase error alone would leave about -85 dBc.

The main pair's fifth order and Ma's own higher orders were not taken out as elements, because neither can be removed from the kit's model without removing the device. Their share is read from the level sweeps above instead. In the design they take over from -35 dBm up, and even at -41 dBm, where the third order still rules, the intercept is 6.3 dB short. The limiting element of the third-order cancellation is Ma's path itself. Ma is memoryless and driven from gp, while the stage's third-order term comes from the pair's second-order products at the tone spacing and at twice the carrier acting back through Ls and the gate network, with a phase that differs between the two products. More Ma width buys about 1 dB for each 16 fingers and detunes the match, and lin_trim moves Ma's gm and g2 more than its g3. Reaching -90 dBc would need a cancelling path with the same memory as the stage's, which this mode does not have. The rows im3_lin, im3_lin_high and im3_lin_corners stay in signoff/pending with these figures.

## Common-mode terminations

The cancellation above leaves a residue whose phase differs between the two products. The stage's third-order term is mostly the input pair's second-order products acting a second time, and the products at the tone spacing and at twice the carrier are common mode. They see the bias nodes through the gate feeds and the source coils in common mode, which the differential match never sees. We measured what each common-mode termination is worth on scratch copies of the sources before the second revision (commit 944fc52, tt, every block as schematic, trimmed code 9 and lin_trim 4 held, -32 dBm a tone, scripts driving the project's own decks and tools/iip3meas.py, 2026-12-24). The ideal elements of these copies stand only in the scratch runs:

- the centre-tapped source coil, halves of 1 nH / (1 + k) coupled by k, 1.916 ohm a half,
- a bypass of 100 nF in series with 10, 100, 300 or 1000 ohm from vb or vaux to vss,
- the gate feeds as 300 nH chokes, or cut to 2.5 and 2 kOhm.

The complex figures are each product's phasor divided by the tones' phasors (A1^2 A2* for the lower product, A2^2 A1* for the upper), in 1/V^2, so a termination's share is the difference of two rows. The normal mode's columns give iip3_slope between -35 and -29 dBm and IM3 at -35 dBm, with the detector active as it was and parked.

| Change | IM3, 10 MHz (dBc) | IM3, 2 MHz (dBc) | Lower product | Upper product | Normal mode, detector active: slope, IM3 | Parked: slope, IM3 |
|---|---|---|---|---|---|---|
| none | -72.62 | -77.22 | 0.00262, 171.5 deg | 0.00354, -141.8 deg | 2.799, -72.24 | 2.942, -71.98 |
| coil, k 0.5 | -77.13 | | 0.00204, 139.3 | 0.00210, -147.1 | 2.630, -74.01 | 2.917, -75.19 |
| coil, k 0.6 | -77.04 | -84.74 | 0.00212, 134.9 | 0.00198, -151.0 | 2.609, -73.97 | 2.914, -75.61 |
| coil, k 0.7 | -76.66 | | 0.00222, 131.5 | 0.00188, -155.1 | 2.595, -73.89 | 2.909, -75.92 |
| vb bypass, 10 ohm | -75.38 | | 0.00178, -171.4 | 0.00257, -141.8 | 2.800, -72.96 | 2.935, -72.79 |
| vaux bypass, 10 ohm | -72.86 | | 0.00254, 171.8 | 0.00344, -141.6 | 2.799, -72.25 | 2.942, -71.99 |
| coil 0.6, vb 10 ohm | -82.91 | | 0.00108, 128.2 | 0.00103, -159.3 | 2.565, -74.98 | 2.898, -76.87 |
| coil 0.6, vaux 10 ohm | -77.36 | | 0.00205, 133.8 | 0.00188, -151.0 | 2.609, -73.98 | 2.910, -75.59 |
| coil 0.6, both 10 ohm | -83.51 | -87.12 | 0.00101, 127.3 | 0.00095, -162.0 | 2.565, -74.98 | 2.895, -76.86 |
| coil 0.6, vb 100 ohm | -82.36 | | 0.00115, 128.5 | 0.00109, -157.9 | 2.567, -74.91 | 2.902, -76.80 |
| coil 0.6, vb 300 ohm | -81.45 | -86.57 | 0.00128, 129.3 | 0.00120, -155.8 | 2.572, -74.79 | 2.900, -76.62 |
| coil 0.6, vaux 300 ohm | -77.34 | -84.80 | 0.00205, 133.8 | 0.00188, -151.0 | 2.609, -73.98 | 2.914, -75.61 |
| coil 0.6, both 300 ohm | -81.93 | -86.74 | 0.00121, 128.1 | 0.00112, -157.3 | 2.572, -74.79 | 2.900, -76.62 |
| coil 0.6, vb 1000 ohm | -79.81 | | 0.00155, 130.9 | 0.00144, -153.0 | 2.583, -74.53 | 2.908, -76.30 |
| coil 0.6, both 1000 ohm | -80.15 | | 0.00149, 130.0 | 0.00136, -153.6 | 2.583, -74.53 | 2.907, -76.30 |
| coil 0.5, both 300 ohm | -81.75 | | 0.00111, 135.7 | 0.00124, -150.0 | 2.600, -74.81 | 2.910, -76.18 |
| coil 0.7, both 300 ohm | -81.13 | | 0.00133, 123.3 | 0.00105, -165.3 | 2.553, -74.70 | 2.891, -76.96 |
| coil 0.6, both 10 ohm, feeds as chokes | -86.10 | | 0.00026, 139.3 | 0.00072, 139.9 | 2.571, -75.03 | 2.914, -77.23 |
| coil 0.6, both 10 ohm, feeds 2.5 and 2 kOhm | -86.15 | | 0.00053, 137.5 | 0.00085, 150.1 | 2.595, -76.14 | 2.867, -78.58 |

The runs also held 100, 300 and 1000 ohm on each node without the coil, k of 0.4 and 0.9, and the bypasses of 100 and 400 ohm on both nodes. Every figure of the earlier scratch table that these runs repeat agrees within 0.2 dB. The trim search of the mode picked code 9 on every row.

What each termination removes:

- The coil removes about 0.0016 at -132 degrees from both products alike, the signature of the product at twice the carrier. Raising k from 0.5 to 0.7 removes a further 0.00035 at -100 degrees, out of line with what is left, so IM3 is best at k of 0.5 to 0.6 and 0.8 dB worse at 0.7.
- vb's bypass removes a mirrored term, 0.00105 at +142 degrees on the lower product and -142 degrees on the upper, the signature of a product at the tone spacing. It is the same with and without the coil, so the two terminations add. The term grows nearly in proportion to vb's impedance, about 0.85e-6 1/V^2 an ohm at 10 MHz, and with the spacing up to 20 MHz (0.27e-3 at 2 MHz, 1.06e-3 at 10 MHz, 1.33e-3 at 20 MHz).
- vaux's bypass removes about a tenth of vb's term. With vb bypassed and the coil in, vaux's 3.5 kOhm costs 0.6 dB against an ideal termination, and under 1 kOhm at most 0.3 dB.
- The gate feeds are the next residue. As ideal chokes they remove a further mirrored 0.0008 and reach -86.1 dBc.

IM3 still grows with the spacing when every termination is ideal (coil, both nodes at 10 ohm and chokes: -88.4, -87.5, -86.1, -83.5 and -78.2 dBc at 2, 5, 10, 20 and 50 MHz), so a term that depends on the spacing remains, which these runs did not locate. The normal mode's slope leaves its window (2.7 to 3.3) with any coupled coil while the detector's followers are active (2.55 to 2.66), and stays in it on every row with them parked (2.87 to 2.95). The detector is therefore parked whenever the tester is not reading it.

From these runs the second revision takes its requirements:

- vb must present at most about 150 ohm in common mode from 5 to 20 MHz, which keeps IM3 within 1 dB of an ideal termination. About 500 ohm serves at 1 to 2 MHz and about 1 kOhm at 50 MHz. Today vb presents 1.24 kOhm at 10 MHz and vaux 3.5 kOhm.
- vaux needs no low impedance for IM3 (at most 1 kOhm keeps its cost at 0.3 dB). Its buffer serves the auxiliary gates' settling at release.
- The source coil has k of 0.5 to 0.7, best at 0.5 to 0.6. The design uses 0.6.

The design built from them:

- Ls is one centre-tapped coil, 1 nH differentially with its halves coupled by k = 0.6, Q of 8, tap on vss (spice/coil_ct.spice), outside the macro like the other coils. The coil bench checks that a differential current adds the halves' flux (row ls_differential), and the planted fault with the dots reversed fails it. At the ends of k's range, rf at tt gives the same gain, noise figure, S11 and trimmed code at k = 0.5 and 0.7 (19.19 dB, 3.01 dB, -16.3 dB, code 7), and the mode's IM3 at -32 dBm a tone is -84.46 dBc at k = 0.5 and -87.44 dBc at k = 0.7, against -86.30 dBc at 0.6 (runs coil_rf_0.5, coil_rf_0.7, coil_iip3_lin_0.5 and coil_iip3_lin_0.7 of `make coil-range` on commit f707168, extracted). With vb terminated and the feeds halved, a larger k now helps the mode, unlike in the diagnosis's scratch runs; the benches keep 0.6, the middle of the range that an SoC must provide.
- vb and vaux are driven by amplifiers that close their reference devices' diode connections (doc/bias_amplifiers.md). vb presents 69 to 110 ohm at 10 MHz over the corners and vaux 164 to 257 ohm (rows bias_z_vb and bias_z_vaux, at most 150 ohm and 1 kOhm).
- The gate feeds are halved, 5 kOhm to each input gate and 10 kOhm to each auxiliary gate (doc/gate_feeds.md).
- The detector is parked whenever the tester does not read it.

## Wake in the mode

The sequencer takes lin and lin_trim while en is low, so the mode starts with the bias at every wake. During fast-charge an nfet across each Rf ties the auxiliary gate to vaux, as the gate bypass ties gp to vb, so Ca charges with the input gates.

### The normal mode's wake

Ca stays on the gate node in the normal mode with vaux at vss, so each Ca then holds the whole gate voltage, and fast-charge has to bring its charge in as well. With the first cut (3 pF, a 5 kOhm feed with no bypass, the 2 um gate bypass, the boost removed one cycle before release) the input gates were 62.7 mV short at release at ss_cold and the wake took 223.8 ns (wake bench, extracted, `signoff run signoff/nemwakelna.toml`, 2026-12-24), against 6.3 mV and 158.6 ns before the auxiliary pair. We repaired it step by step on scratch copies, with the wake bench at ss_cold as schematic (`signoff sim signoff/nemwakelna.toml wake --corner ss_cold --schematic`), reading the gate error at release for early enable:

| Change | Gate error (mV) | Wake (ns) |
|---|---|---|
| Before the auxiliary pair | 5.2 | 165.6 |
| First cut | 61.6 | 216.8 |
| Rf bypassed during fast-charge | 39.8 | 165.6 |
| and the gate bypass of 6 um | 23.6 | 165.2 |
| and of 12 um | 18.1 | 165.2 |
| 6 um, with the boost's feed and diode doubled | 25.5 | 165.2 |
| 6 um, with the vaux pulldown of 4 um | 21.5 | 165.2 |
| 6 um, with the boost removed two cycles before release | 19.4 | 165.2 |
| 12 um, boost two cycles before release | 13.4 | 164.8 |
| and the vaux pulldown of 4 um | 11.0 | 164.8 |
| and Ca of about 2 pF | 7.0 | 164.8 |
| the same, with the boost removed one cycle before release | 13.8 | 165.2 |
| and Rf of 20 kOhm | 6.9 | 173.0 |
| and Cgs 7 um with Lg 5.8 nH: the design | 7.1 | 173.4 |
| Rf bypass and 6 um gate bypass with Ca of a few fF, for comparison | 4.0 | 171.3 |

The design carries every change of the table except the doubled boost. A trace of the first cut (extracted, late enable) showed the input gates 230 mV short early in fast-charge and still 70 mV short at its end, and a trace with the Rf bypass and the 6 um gate bypass showed the auxiliary gates and vaux pushed up to 0.36 and 0.23 V by Ca's charge before they returned to vss.

### The auxiliary gates at release

On the second revision the row is met at every corner: the auxiliary gates lie 1.73, 1.83, 1.63 and 1.46 mV from their settled level at release at tt, ss_cold, ss_hot and ff_hot (runs datasheet_wake_lin_CORNER, extracted, the worse enable phase). vaux is now driven by an amplifier of 164 to 257 ohm at 10 MHz in place of the generator's 3.9 kOhm, and its loop settles vaux within 1 mV by 86 to 94 ns after enable for early enable (bias_startup bench). Getting there took two repairs of the offset copy that feeds the level-shift resistor (doc/copy_startup.md): a start-up for its zero-current state, which left the gates 16.1 mV off at ss_cold, and a longer start-up pull-down, whose surge left them 3.24 mV off there.

The first revision's record follows.

The wake_lin bench prints the auxiliary gates' distance from their settled level at release (`aux_gate_error_mv`), whose limit is 3 mV, about 10 % of Ma's current. The design gives 3.84, 11.37, 14.39 and 1.39 mV at tt, ss_cold, ss_hot and ff_hot (schematic, early enable, `signoff sim signoff/nemwakelna.toml wake_lin --corner C --schematic`), so the row stays in signoff/pending.

A trace at ss_hot shows the cause. During fast-charge the boost holds vb 40 mV below its final level and vaux sits 15 mV above its own. When the boost is removed, vb steps up, vaux follows the offset diode up, and then recovers through the generator's 3 kOhm against both Ca on the bypass, with a time constant near 30 ns. At release it is still 11.5 mV high, and the auxiliary gates 14.6 mV.

| Attempt | aux_gate_error_mv (schematic) | Other effect |
|---|---|---|
| 3 pF design, 5 kOhm feed, no bypass | 14.3 at tt | |
| 5 pF MIM across vaux | 38.4 at tt | vaux settles more slowly |
| Offset sinks 0.5 um long and 1.5 um wide | 37.2 at tt | the offset grew, so Ma was nearly off (9.75 mW, IM3 -68.6 dBc) |
| Offset diode of one finger, two sinks always on | 3.3 at tt | vaux rose, 16.1 mW in the mode and IM3 -64.2 dBc |
| The same with five and six sinks always on, to restore the offset | 11.0 and 13.7 at tt | 13.05 and 12.36 mW |
| A 1 um nfet across each Rf while fc is high | 10.7 at tt | gaux follows vaux within 1 mV at release |
| The design (about 2 pF, 20 kOhm, bypass, boost two cycles early) | 3.84 at tt, 14.39 at ss_hot | |
| The design with each offset sink degenerated by 8 kOhm | 3.68 at tt, 15.80 at ss_hot | 10.76 mW at tt |

What limits the row is the boost's error at the slow corners against the recovery of vaux through the generator's impedance. A buffer of low output impedance on vaux during fast-charge, or a boost that holds vb's final level at the slow corners, are the changes that would address it, and neither has been made. One code of lin_trim (14 mV) moves the settled IM3 at tt by at most 0.9 dB between codes 3 and 5 of the scan above, which bounds what an error of that size costs while it lasts.
