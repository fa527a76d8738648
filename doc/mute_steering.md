# Mute by current steering

The stage mutes by steering the input pair's current away from the load tanks. A second cascode on each side (Ms, 10 fingers of 6 um) runs from the cascode source (dp, dn) to vdd. While mute is high, Ms's gate is at vdd and the main cascode gate cg is held low, so the pair's 2.6 mA a side flows through Ms to vdd and the outputs see only the off cascode. The pair stays biased, and dp moves by only 79 mV (0.906 V released, 0.827 V muted, operating point at tt, extracted, trim code 7), so the gate charge that fast-charge sets up is undisturbed. The supply current falls from 5.51 to 5.24 mA while muted. When mute falls, Ms's gate falls and cg rises within a few ns, and the current moves back to the tanks.

| Device | Size | Role |
|---|---|---|
| Ms (xmsp, xmsn) | 10 x 6 um / 0.15 um a side | steering cascode, dp or dn to vdd |
| steer inverter | 0.42 / 0.84 um | drives Ms's gates from muteb |
| cg NAND | 0.84 / 0.84 um, 0.35 um long | cgb = not (bias_on and not mute), so cg is low in power-down and during mute |
| Cout (xcout_p, xcout_n) | 1.4 x 7.15 um MIM a side, outputs to vdd | the output capacitance of the former mute switch |

Off, Ms has vdd on its drain, its source on dp and its gate at 0 V, so no device sits across the outputs or on them at Vds = 0. The output MIMs are linear and keep the tank centred: without them the mid code peaked at 2.4866 GHz at tt and ff_hot trimmed to code 14, one code from the end of the bank.

## Why the old mute had to go

The former mute was a 20 um pfet across rfout_p and rfout_n, off with its gate at vdd. Both outputs share their DC level, so it worked at Vds = 0 with the whole differential swing across it. The kit's BSIM4 model gives intermodulation there that grows about 1 dB per dB of input, a floor near -86 dBc (the note on the IM3 slope). The linearity mode needs IM3 near -90 dBc at -32 dBm a tone, so the floor had to be 10 dB or more below that.

We considered muting through the cascode gate alone. With cg low and nothing else, the pair's current has no path, dp falls toward vss, the pair enters triode and its gate capacitance and current change during the very interval in which fast-charge settles the gates. Steering keeps the pair's operating point, so we chose it.

## Runs

Every run below is at tt with lna_core and trim_bank extracted from their layouts and the other blocks as schematic, on 2026-12-24. The old design is the tree before this change (commit 6005130) with the mute bench copied in, run from a scratch copy under build/. The mute bench holds the trimmed code and reads the gain at 2.44 GHz with mute low and high (AC), then drives two tones of -32 dBm in the normal mode twice, once as is and once with the mute's off devices removed from the extracted netlist, and reads the IM3 that those devices add as the difference of the complex IM3 amplitudes of the two records, relative to the tone.

| Figure | Old (pfet across outputs) | New (steering) | Run |
|---|---|---|---|
| Gain, mute low (dB) | 19.17 | 19.16 | `signoff sim signoff/nemwakelna.toml mute --corner tt` |
| Gain, mute high (dB) | 5.51 | -16.56 | same |
| Depth of the mute (dB) | 13.7 | 35.7 | same |
| IM3 added by the mute's off devices, -32 dBm a tone (dBc) | -89.3 | -109.7 | `make mute-floor` |
| Wake, en to within 1 dB (ns) | 158.2 | 162.7 | `signoff sim signoff/nemwakelna.toml wake --corner tt` |
| Gain after wake (dB) | 19.20 | 19.18 | same |
| Gate error at release, early and late enable (mV) | 2.39, 0.94 | 2.44, 1.13 | same |
| Enabled power (mW) | 10.00 | 10.00 | same |
| Power-down current at ff_hot (uA) | 0.0075 | 0.0076 | `signoff sim signoff/nemwakelna.toml pd --corner ff_hot` |
| Trimmed code | 7 | 7 | rf bench |
| Two-tone at -35 and -29 dBm: IIP3 (dBm), IM3 (dBc), IM3 slope | 3.20, -76.4, 3.00 | 3.30, -76.6, 2.93 | iip3 bench; old from `make corners` (doc/corners.md) |

The schematic of the new design mutes by 112.8 dB (`signoff sim ... mute --schematic`). The extracted depth is set by the 25 fF of wiring between dp and rfout_p (and dn and rfout_n) in the cascode rows, which carries the signal at dp into the tank past the off cascode. That wiring was there before and is not the mute's.

Wake grows by 4.5 ns, the time that cg takes to rise through its driver once mute falls. It stays well inside 250 ns.

On the new design the rf bench at tt gives 19.16 dB of gain, 2.99 dB of noise figure, -24.9 dB of S11 and a trimmed and mid-code peak of 2.4654 GHz (old 2.4687 GHz). lna_core's own configuration ends SIGNOFF PASS, with pair_gm of 37.58 mS at tt and 30.21 mS at ss_hot, and the dropped-drain fault still fails LVS.

The swing bench at tt (-20 dBm, code 7) gives 1.801 V on Ms, from drain (vdd) to gate, the supply itself, the same stress as on every off nfet of the logic. The trim switches read 1.107 V and the fast-charge switches 0.808 V, as before. We did not run it at ff_hot, where the supply is 1.98 V and Ms's figure will read the supply plus the few mV by which its gate moves.

## Met4 over the core's MIMs

Magic's sky130A rules count met4 over a MIM's top plate as met4-to-met3 capacitance beside the MIM, at 84 aF/um^2. The core's MIMs had met4 over the whole top plate (Cin and the cascode-gate MIM) or over every via3 column (Cgs). Each top plate is now contacted only by the via3 lines it needs, each under a 0.33 um met4 strip: one row across the middle of each Cin MIM, joined across the gaps and by a spine along the inner edge of the inner column, one row at the gate strap's height on Cgs, and one row at the cg feed on the cascode-gate MIM.

| Capacitance in the extraction (fF) | Before | After | Plate-area estimate, before and after |
|---|---|---|---|
| gp to inp (Cin side, four 22.2 um MIMs) | 177.2 | 20.5 | 160 and 3.6 |
| gn to inn | 177.1 | 20.5 | 160 and 3.6 |
| gp to sp (Cgs, 12 um MIM, with the pair's wiring) | 53.8 | 40.4 | 4.5 and 0.3 |
| gn to sn | 52.6 | 39.1 | 4.5 and 0.3 |
| cg to vss (15 um MIM, with the cascode gate lines) | 42.4 | 24.3 | 17.9 and 0.4 |

Both columns come from `signoff extract signoff/lna_core.toml lna_core`, read in build/extracted/lna_core.spice, on the steering mute's layout before and after the change. The estimate is the met4 area over each plate times 84 aF/um^2. What the extraction keeps beyond the estimate is the fringe of the strips' edges to the plate and the wiring that was already there. lna_core's own configuration ends SIGNOFF PASS after the change, with pair_gm unchanged (37.58 mS at tt). The rf bench on the changed core (`signoff sim signoff/nemwakelna.toml rf`, extracted) picks codes 7, 3, 3 and 13 at tt, ss_cold, ss_hot and ff_hot, as before, with 2.95, 2.68, 3.97 and 3.07 dB of noise figure and S11 of -27.0, -21.5, -19.0 and -27.1 dB.

## What was not run

The floor was read at tt alone, in the normal mode. The wake and pd rows were run at the corners named above and not at the others.

With the linearity mode's auxiliary pair drawn, `make mute-floor` on the final core (2026-12-24, tt, extracted) gives a depth of 35.8 dB and an added IM3 of -104.5 dBc at -32 dBm a tone, still under the -100 dBc that the mode needs.
