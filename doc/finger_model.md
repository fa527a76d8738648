# Multi-finger devices in the kit's model

The kit's nfet_01v8 does not give the same current for one device of many fingers as for the same number of single-finger copies. At tt, Vgs 0.7 V and Vds 0.9 V, an operating point gives:

| Device | Id | gm | Cgg |
|---|---|---|---|
| w=264 nf=88 | 1.48 mA | 22.6 mS | 179 fF |
| w=3 nf=1, 88 copies (m=88) | 1.07 mA | 18.1 mS | 174 fF |

A mirror whose reference diode and input pair differ in nf therefore does not hold its ratio, and the stage current follows the model's finger handling rather than the geometry.

Fix: every device of the mirror (reference diode, boost diode, detector leg and input pair) is the same 3 um finger at L 0.15 um with nf=1, repeated with mult and m, so the ratio is the finger count. The input pair is 88 fingers against the reference's 2, which gives 2.29 mA a side at tt in the rf bench (`m1_id_ma`), 4 % above 44 x 50 uA because the pair's drain sits higher than the diode's.
