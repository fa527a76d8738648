# IM3 slope below 3 in the two-tone run

The first two-tone run drove tones of -35 dBm and read +3.3 dBm of IIP3, but a second run at -29 dBm gave +4.2 dBm, and IM3 relative to the tone grew by 10.3 dB for 6 dB of input instead of 12 dB. An intercept read where IM3 does not follow the cube of the input is not an intercept.

## What we ran

Every run below is the iip3 deck at tt, trim code 7, on the schematic, run as a copy of its deck with one change on 2026-12-24. The rows from -53 to -23 dBm used the old 5 ps step and 250 ns record, the rest a 10 ps step. The final deck on commit cbccc42 gives the -32 and -26 dBm rows again to within 0.03 dB. IM3 is the worse side, relative to its tone.

| Tone (dBm) | IM3 (dBc) | IIP3 (dBm) | Slope to the level 6 dB higher (dB/dB) |
|---|---|---|---|
| -53 | -85.8 | -10.1 | 1.03 |
| -47 | -85.6 | -4.2 | 1.41 |
| -41 | -83.2 | 0.6 | 2.29 |
| -35 | -75.4 | 2.7 | 2.72 |
| -32 | -70.6 | 3.3 | 3.04 |
| -29 | -65.1 | 3.5 | 3.57 |
| -26 | -58.3 | 3.2 | 4.75 |
| -23 | -49.7 | 1.8 | |
| -20 | -35.9 | -2.1 | |

Below -41 dBm IM3 stays near -86 dBc, so it grows only 1 dB per dB of input. The slope passes 3 between -32 and -26 dBm and climbs fast above that.

## Not a numerical floor

Each of these, run at one or more of -53, -41 and -35 dBm, moved IM3 by under 0.1 dB:

- reltol 1e-5, vntol 1e-9 and abstol 1e-15 in place of the defaults;
- a step of 2.5, 5 or 10 ps (the same at -32 and -26 dBm);
- 400 ns of record in place of 250 ns, so 200 ns more settling before the window;
- Gear integration in place of the trapezoidal rule.

The source alone, written by the same tran and read by tools/iip3meas.py, gives -187 dBc, so neither the AM source nor the resampling makes the floor.

## Cause

The floor at -53 dBm moved with the circuit, not with the simulator:

| Change at -53 dBm | IM3 (dBc) |
|---|---|
| none | -85.8 |
| peak detector removed | -86.1 |
| trim banks as their MIMs alone, switches and bias removed | -85.3 |
| mute pfet removed from lna_core | -103.0 |

The off mute pfet sits between rfout_p and rfout_n, which share their DC level, so it works at Vds = 0 with the whole differential swing across it. We drove a copy of it alone with a differential two-tone, and its IM3 relative to the tone rose by 9.5 dB and then 4 dB for each 12 dB of drive, where a smooth device gives 24 dB. An on nfet switch at Vds = 0 from the trim bank, driven alone, rose by 12 dB per 12 dB. A device whose current is a smooth, odd function of Vds can only give IM3 that grows with the cube of the drive. We read both as the behaviour of the kit's BSIM4 model (level 54) at Vds = 0, where it swaps source and drain, and not as physical intermodulation. With the mute removed, IM3 at -53 dBm falls to -103 dBc, but it still does not follow a cube below about -35 dBm, so other devices at Vds = 0 add smaller terms.

We found no gm3 null near the bias. Without the mute pfet the IIP3 read at each level stays between +0.6 and +3.7 dBm from -47 to -29 dBm, with no sharp rise that a null would give.

## Fix

- The two-tone run makes two transients, one after the other with `alterparam` and `reset`. On the schematic we chose tones of -32 dBm and then -26 dBm, where the stage's own IM3 stands 15 dB or more above the floor. The extracted core moved the pair to -35 and -29 dBm (below).
- tools/iip3meas.py prints the IM3 slope of the worse product between the two records (`im3_slope`) and the tone's slope (`tone_slope`) beside iip3_dbm, which it takes at the lower level. The project row `iip3_slope` holds the slope to 2.7 to 3.3 dB/dB at tt.
- The step went from 5 to 10 ps and the settling from 50 to 30 ns, so both levels together take 27 s, what the single level took before.

On commit cbccc42 with the new deck (`signoff sim signoff/nemwakelna.toml iip3 --corner tt`, 2026-12-24, schematic), the run gives iip3_dbm = 3.273 at -32 dBm, 3.176 at -26 dBm, and im3_slope = 3.03.

The window in which the slope holds was narrow. Above -26 dBm higher orders take over, and below -32 dBm the mute pfet's floor did, until the mute changed (below). If extraction moves either, the levels must move with it, and the `iip3_slope` row shows when they do.

## On the extracted core

With lna_core and trim_bank extracted, the mirror ratio at 52.8 and the 8 um trim switches, the pair at -32 and -26 dBm read a slope of 3.279, only 0.02 dB/dB inside the iip3_slope row (`signoff run signoff/nemwakelna.toml`, 2026-12-24). Copies of that run's iip3 deck at tt with other level pairs gave:

| Levels (dBm a tone) | IM3 at the lower level (dBc) | IIP3 (dBm) | Slope (dB/dB) |
|---|---|---|---|
| -41 and -35 | -85.7 | 1.8 | 2.53 |
| -39 and -33 | -83.2 | 2.6 | 2.76 |
| -35 and -29 | -76.4 | 3.21 | 3.00 |
| -34 and -28 | -74.5 | 3.27 | 3.07 |
| -32 and -26 | -70.7 | 3.33 | 3.28 |

The two-tone run now uses -35 and -29 dBm, where the slope on the extracted core is 3.00, in the middle of the row's band.

## After the mute change

The mute no longer puts a device across the outputs. It steers the pair's current to vdd through a second cascode on each side (the note on the steering mute), whose off devices sit on the cascode sources with vdd on their drains. The -86 dBc floor above belongs to the former pfet. At -32 dBm a tone the steering devices add -109.7 dBc of IM3, against -89.3 dBc for the former pfet, both read by removing the devices from the extracted netlist (`make mute-floor`, tt, 2026-12-24).

The two-tone bench (benches/iip3.py) now runs the trim search first, so each corner runs at its own code. At tt on the new core (`signoff sim signoff/nemwakelna.toml iip3 --corner tt`, extracted, trim code 7) it gives iip3_dbm = 3.301 at -35 dBm, 3.496 at -29 dBm, im3_dbc = -76.60 and im3_slope = 2.93, so the normal mode keeps its levels.

