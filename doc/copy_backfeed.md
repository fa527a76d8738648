# The offset copy fed backwards in power-down

The pd bench at ff_hot (`signoff sim signoff/nemwakelna.toml pd --corner ff_hot`, run c1_pd_ff_hot) read 66.3 uA for the analog part with the amplifiers, against 0.33 uA before, and 2 uA is the limit. The lin_trim code is held at 101 and lin high in that bench, so the mode's circuits see bias_on low with lin_on high.

Device currents in a copy of that deck showed the path. With the mode off, the replica leg's own pull-up holds its pfet diode at vdd. One unit of the low-threshold copy mirror ends on that diode, to lower its current by a quarter of the offset current when the mode is on. With the mode off, the mirror's source node was open, so that unit ran backwards: 65 uA flowed from the pull-up through it into the mirror's source node, and from there through the mirror's diode into the start-up pull-down (28.6 uA), into vaux's pull-down (29.4 uA) and into the cascode gate's pull-down (7.4 uA). The same path ran in the normal mode.

An nfet switch now sits between that unit and the replica leg's diode, on lin_en, so the diode's pull-up has no way into the mirror. The pd bench then reads 0.3379 uA at ff_hot (run c2_pd_ff_hot), against 0.3370 uA for the design before the amplifiers in the same bench.
