# The offset copy's accuracy

Once the vaux amplifier drives vaux, the level-shift resistor's current has to come from a current source at its top, because any share from the amplifier would carry the amplifier's offset into vaux. We first fed it from a copy of the offset sinks into a standard pfet mirror, and then from low-threshold mirrors of two lengths. Each first cut moved vaux away from the bias law by more than the few mV that the lin_trim table allows.

All figures below are from scratch copies of lna_bias in the macro with lna_core and trim_bank extracted, in plain ngspice without signoff's settings, and compare vaux at each of the eight codes with the committed design before the amplifiers, run the same way.

## The copy's drain voltage

The sinks are units of 0.5 um, whose current falls to 1.7 uA at ss_cold against 3.1 uA at tt, and that narrow-width current is the bias law. The same units change by about 8 % for 100 mV of drain voltage at 0.15 um. The sinks on vaux sit at vaux, but the copy's units sat under the mirror's diode, 0.37 V at ss_cold and 0.75 V at ff_hot against vaux of 0.76 and 0.59 V. vaux came out 14.5 mV high at ss_cold (code 5), 13 mV high at ss_hot (code 7) and 15 mV low at ff_hot (code 4).

A cascode now holds the copy's drains at vaux. Its gate comes from a diode of a quarter of its width whose source is vaux, fed a quarter of the copy's current from the same mirror, so the two run at one current density at every code. With standard nfets the diode's gate had to sit 0.8 V over vaux (body effect), above what the mirror could give at ss_cold, so both are low-threshold devices of 1 um. A standard pfet's diode lies under 0.4 V at ss_cold, under vaux, so the mirror uses low-threshold pfets too.

## The mirror's length

The mirror's four outputs end at four different levels (the resistor's top, the cascode's diode, the replica leg's diode and its own diode), 0.4 to 1.3 V below its source. With 1 um devices the channel-length modulation moved vaux by up to 14 mV at ff_hot (code 7). At 2 um vaux stays within 2.6 mV of the law at every code and corner in these scratch runs, and at 3 um within 2 mV, for 50 % more area. We chose 2 um. In the bias bench at each corner, with signoff's settings, vaux lies within 1.8 mV of the former design at every code (doc/bias_amplifiers.md).

## Leakage

A low-threshold pfet of 1 um with no gate voltage leaks about 1.2 nA a um at ff_hot, against 3 pA for a standard pfet of 0.35 um. The mirror's sources therefore hang from a standard pfet that is off unless the mode is on.
