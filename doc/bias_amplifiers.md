# Bias amplifiers for vb and vaux

The linearity mode's IM3 depends on the common-mode impedance that vb and vaux present at the tone spacing, because the pair's second-order products at 1 to 50 MHz reach both nodes through the gate feeds (10 kOhm to each input gate, 20 kOhm to each auxiliary gate). Before this change vb was the reference diode's own node, about 1.2 to 1.4 kOhm at 10 MHz, and vaux came from the offset generator through its 3.9 kOhm resistor, 3.0 to 3.9 kOhm. Each node now has an amplifier that closes a diode connection of the generator's own reference device, so that its offset moves only that device's drain. vb lies under 111 ohm and vaux under 258 ohm at 10 MHz at every corner (Results).

## vb

The reference device (xmref, two fingers of 2.5 um) keeps its drain on the SoC's iref pin, and its gate is vb. The amplifier senses the drain with xvbs and drives a pfet mirror (xvbd, xvbo) into a diode (xvbk) on vb. The sense device and the diode are equal and both sit at the reference's gate level, so they carry the same current with no tail, and the loop settles where the reference carries exactly iref. A mismatch between them shifts only the reference's drain, whose voltage barely moves its current, so the mirror ratio to the input pair holds. The closed loop makes vb's conductance about gm x (1 + T), where T is the reference's gain at its drain, 18 at tt.

| Device | Size | Reason |
|---|---|---|
| xvbs, xvbk | 4 fingers of 4 um / 0.5 um | about 100 uA a branch at tt sets the node's conductance, under 150 ohm at 10 MHz; 0.5 um keeps the drain offset from the two drains' different levels under 12 mV |
| xvbd, xvbo | 20 um / 0.35 um, 4 fingers | the mirror |
| xrcvb, xccvb | 3 kOhm res_high_po and 0.8 pF MIM in series from the drain to vss | dominant pole at the drain, and a zero that holds the margin when fast-charge loads vb |
| xpdr | 1 um nfet | holds the drain at vss in power-down |

The boost diode, its feed and the fast-charge bypass stay on vb, as before. During the boost the amplifier cannot overcome the boost diode's conductance, and after the boost is removed it brings vb to its level within about 20 ns.

## vaux

The offset generator keeps its law. A replica leg and a pfet mirror of four feed the offset reference (xmx, four fingers of 2.5 um), and vaux lies below the reference's gate by the current of the offset sinks through the level-shift resistor. The sinks are units of 0.5 um at vb, two always on and one, two and four switched by lin_code, and their narrow-width current sets the step at each corner.

The amplifier senses xmx's drain and drives vaux, with the lower device's gate on xmx's gate, so xmx keeps its drain at its gate as the former diode did. The resistor's current must then come from a source and not from the amplifier, or the amplifier's offset would reach vaux through the resistor. A copy of the sinks, switched by the same code, sets that current through a low-threshold pfet mirror into the resistor's top. The copy's drains are held at vaux by a cascode, because the narrow units change by about 8 % for 100 mV of drain voltage. One unit of the mirror feeds the cascode's own diode on vaux, and another lowers the replica leg's diode current by a quarter of the offset current, so that the mirror of four into xmx carries 100 uA less the offset current, as before. The sinks on vaux take the resistor's current back, and the amplifier only carries the difference between the two sets of units.

| Device | Size | Reason |
|---|---|---|
| xaxs, xaxk | 2 fingers of 2.5 um / 0.15 um | about 30 uA a branch at tt; the offset only moves xmx's drain |
| xaxd, xaxo | 10 um / 0.35 um, 2 fingers | the mirror |
| xrcx, xccx | 2.3 kOhm and 0.8 pF from the drain to vss | as for vb |
| xcbase to xck2 | the sinks' units and switches | the copy |
| xcc, xcr | low-threshold nfet 8 um / 1 um, four and one | the cascode and its diode; low-threshold so that the gate stays 0.2 V under vdd at ss_cold |
| xcmd, xcmo, xcmc, xcmr | low-threshold pfet 20 um / 2 um units, 4, 4, 1, 1 | the mirror; low-threshold so that its diode lies above vaux at ss_cold |
| xcen | 10 um / 0.35 um pfet | cuts the low-threshold mirror off when the mode is off |
| xcsp, xcsn, xcs | minimum devices, the pfet 2 um long | start the copy from zero current |
| xcrsw | 2 um nfet | keeps the replica leg's pulled-up diode from feeding the mirror |

## Operation

| State | vb amplifier | vaux amplifier and copy |
|---|---|---|
| Power-down (bias_on low) | off, vb and the drain held at vss | off, vaux and xmx's drain held at vss, the copy's supply open |
| Normal mode (lin_on low) | on | off as in power-down |
| Linearity mode | on | on |

Every amplifier is biased from vb or from the reference drain, so none draws current without iref and bias_on, and each starts from iref alone (the start-up bench's third case).

## Loop gain

The bias bench (benches/bias.py) breaks each loop at its sense device's gate, where the reference drain drives it, in a copy of lna_bias made from the run's own netlist. A 0 V probe runs from the drain to the gate and a current source injects into the drain. Two AC runs, one with 1 V in the probe and one with 1 A into the drain, give the voltage and current loop gains, which combine into Middlebrook's loop gain (tools/biasmeas.py). The margin is read at every downward unity crossing, and a loop gain that stays under 1 everywhere has no crossing, which the bench prints as 180 degrees. The vb loop runs in both modes, because in the normal mode the auxiliary MIMs load the gate nodes to vss, and each loop runs in three states:

- settled, the stage running;
- fast-charge with the boost on, as the wake starts, with the gate nodes (or the auxiliary gates) on the node through lna_core's bypass;
- fast-charge after the boost is removed, the two cycles before release. This state has the bypass's load without the boost diode's conductance, and it sets the compensation.

## Results

From the bias and bias_startup benches (`signoff sim signoff/nemwakelna.toml bias --corner C`, runs g1_bias_C, and `... bias_startup --corner C`, runs h1_bias_startup_C, 2026-12-24), lna_core and trim_bank extracted, every other block as schematic, at each corner's table code of lin_trim:

| Figure | Row | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| Input pair's current, normal mode (mA a side) | printed, against 2.64 (52.8 x 50 uA) | 2.73 | 2.26 | 2.46 | 3.30 |
| Reference drain above vb (mV) | | 2.6 | 12.2 | 6.3 | -5.6 |
| vb at 1, 10, 50 MHz, linearity mode (ohm) | at most 150 at 10 MHz | 47, 88, 257 | 33, 69, 189 | 46, 110, 295 | 64, 106, 318 |
| vaux at 1, 10, 50 MHz (ohm) | at most 1000 at 10 MHz | 123, 170, 489 | 129, 217, 635 | 151, 257, 742 | 134, 164, 444 |
| vb loop's margin: settled, fast-charge, after the boost (deg) | at least 60 | 92, 116, 92 | 78, 121, 83 | 89, 116, 112 | 116, 126, 81 |
| vaux loop's margin: settled, fast-charge, after the boost (deg) | at least 60 | 94, 105, 101 | 95, 111, 103 | 113, 118, 117 | 113, 87, 78 |
| vb amplifier's supply current (uA) | | 193 | 254 | 214 | 164 |
| vaux amplifier and copy, linearity mode (uA) | | 58 + 48 | 46 + 31 | 48 + 57 | 66 + 71 |
| Enable to vb within 1 mV: early enable, late enable, bias_on alone (ns) | early and alone at most 125 | 72, 105, 60 | 76, 108, 61 | 76, 111, 61 | 83, 101, 61 |
| Enable to vaux within 1 mV, the same (ns) | early and alone at most 125 | 90, 118, 88 | 86, 120, 93 | 91, 128, 93 | 94, 107, 88 |

The vb amplifier runs in both modes and the vaux amplifier and copy only in the linearity mode. In the normal mode the input pair's current is 3.4 % above 52.8 times iref at tt, the reference's drain at vb against the pair's drain at the cascode's source. The amplifiers add 0.35 mW at tt in the linearity mode, whose power is 11.85 mW against 12 mW (run g1_wake_lin_tt), and 0.35 mW in the normal mode, 10.27 mW (run g1_wake_tt). In the start-up runs the reference current ramps from zero at enable to its full value 60 ns later, the latest that the reference may arrive. Late enable comes 1 ns after a clock edge, so the sequence starts a cycle later and its times include that wait; the rows take early enable and bias_on alone, whose earliest release is 125 ns after enable. At release both nodes lie within 0.4 mV of their settled levels in both enable phases at tt (run h1_bias_startup_tt). Power-down current with lin high at ff_hot is 0.338 uA (run h1_pd_ff_hot).
