# Off trim switches at -20 dBm

An off trim switch has its gate and source at 0 V, and its drain couples to the output through the unit MIM. The off switch's capacitance is a few fF against the 32 fF unit, so the drain carries most of the output swing on top of its DC bias. The first cut held that bias at vdd through 46 kOhm from the bit's inverted buffer.

`make large-signal` runs the swing bench at every corner. It finds the trimmed code, drives -20 dBm from the 100 ohm port (89 mV differential EMF peak at 2.44 GHz), and reports the largest voltage between any two terminals of each off trim switch, the mute switch and both fast-charge switches over the last 10 ns of a 15 ns record.

## Failure and fix

With the drain bias at vdd, the off switch of bit 1 reached 2.319 V from drain to gate at ff_hot (code 13) and bit 3 reached 2.149 V at tt (code 7), over the 1.98 V that the thin-oxide devices take (schematic, 2026-12-23).

We now take the off drain bias from vb, about 0.6 V. Two minimum nfets for each bit select vb when the bit is off and vss when it is on, so vb sees only the charge of the bias nodes and no DC current. trim_bank gained a vb pin, which the parent ties to the iref net. With the drain near 0.6 V the swing stays between about 0.1 and 1.1 V, and the junction keeps a reverse bias.

| Corner | Code | Off trim switch (V) | Mute switch (V) | Fast-charge switch (V) |
|---|---|---|---|---|
| tt | 7 | 1.102 | 0.752 | 0.797 |
| ff_hot | 13 | 1.035 | 0.768 | 0.742 |

These are schematic figures from `make large-signal` of 2026-12-23. The larger junction capacitance at 0.6 V of reverse bias moved the tt peak at the trimmed code from 2.4738 to 2.4719 GHz and left the trimmed codes unchanged at tt and ff_hot. The run on the extracted blocks follows.

## Extracted blocks

`make large-signal` of 2026-12-24 with lna_core and trim_bank extracted (8 um trim switches, mirror ratio 52.8, the other blocks schematic):

| Corner | Code | Off trim switch (V) | Mute switch (V) | Fast-charge switch (V) |
|---|---|---|---|---|
| tt | 7 | 1.107 | 0.813 | 0.809 |
| ff_hot | 13 | 1.039 | 0.834 | 0.756 |

## The drawn macro

`make large-signal` on commit b669637 of 2026-12-25, with the analog top extracted (runs swing_CORNER). The mute column is now the steering cascodes, whose drains sit on vdd.

| Corner | Code | Off trim switch (V) | Steering cascode (V) | Fast-charge switch (V) |
|---|---|---|---|---|
| tt | 7 | 1.108 | 1.802 | 0.809 |
| ss_cold | 2 | 1.176 | 1.622 | 0.876 |
| ss_hot | 2 | 1.086 | 1.621 | 0.817 |
| ff_hot | 13 | 1.035 | 1.982 | 0.756 |

The slow corners stay below the fast one on the trim and fast-charge switches. Each steering cascode has its drain on vdd and its gate held at vss while the stage runs, so its drain-to-gate voltage is the supply itself plus the 2 mV that the output swing couples onto the gate. At ff_hot's 1.98 V that reads 1.982 V, 2 mV over the 1.98 V that the bench takes as the limit, and the bench flags it (over_absolute_max = 1). The item stands in signoff/pending.
