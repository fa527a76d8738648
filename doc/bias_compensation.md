# Compensation of the bias amplifiers

Each amplifier's loop has its dominant pole at the reference drain and a second pole where the amplifier drives its node. Settled, vb carries about 1 pF and the gate feeds, and vaux less. In fast-charge the bypass puts the gate nodes on vb and the auxiliary gates on vaux, some 5 pF on each at 1 MHz (the fixture's port floats in common mode, so the input MIMs count only partly), and that moves the second pole down by five times or more. With the boost on, the boost diode's conductance holds vb and the vb loop's gain falls to 1 to 3. After the boost is removed, for the two cycles before release, the load stays and the boost diode is gone. That state sets the compensation.

The figures below are from scratch copies in plain ngspice (without signoff's settings), lna_core and trim_bank extracted, by the same double injection as the bias bench.

## Impedance against margin

The first cut had a 1.8 pF MIM and a 1.5 kOhm resistor from each drain to vss, with sense and diode devices of 0.15 um. Every margin was above 76 degrees, but at ss_hot vb showed 361 ohm and vaux 417 ohm at 10 MHz, over the 300 ohm that the diagnosis allows. With 0.8 pF the impedance fell to about 200 to 215 ohm at ss_hot and ff_hot, and the margin after the boost fell to 57 degrees for vb and 48 degrees for vaux at ff_hot, where the bypass switches are strongest. A larger series resistor puts the zero lower and restored it: with 3 kOhm for vb and 2.3 kOhm for vaux the bias bench gives 71 and 69 degrees there, and 82 to 103 degrees at the other corners (doc/bias_amplifiers.md). A larger resistor still flattens the settled loop gain near 1 up to several hundred MHz, where the margin then falls (76 degrees at ss_hot for 4 kOhm in the vb loop).

## The reference drain's offset

The sense device's drain is the pfet mirror's diode, which lies 1.2 to 1.3 V under vdd at ss_cold, while the diode on vb sits at vb. With both devices at 0.15 um the difference in drain voltage left the reference drain 32 mV above vb at ss_cold, and the reference's own drain-voltage dependence moved the pair's current by about 2 %. Devices of 1 um cut that to a few mV but raised vb's impedance at ss_hot to 465 ohm for the same current, because their gm for a given current is lower. At 0.5 um the drain lies 12 mV above vb at ss_cold and the pair's current moves 0.75 % there, against the design before the amplifiers. The vaux amplifier keeps 0.15 um, because its drain offset only moves the offset reference's drain, which changes vaux by under 0.5 mV.

## The branch current

With about 50 uA a branch in the vb amplifier (xvbs and xvbk of two 4 um fingers), vb presented 135 to 217 ohm at 10 MHz (bias bench, runs f1_bias_C), over the 150 ohm that the diagnosis of the common-mode terminations asks. The loop gain does not depend on the branch current when the sense device, the mirror and the diode scale together, so doubling all three halves the impedance at every frequency and keeps the margins: 69 to 111 ohm, and every margin at 78 degrees or more (runs g1_bias_C). It costs 0.17 mW at tt in both modes; the linearity mode's power at tt is then 11.85 mW against 12 mW (run g1_wake_lin_tt).
