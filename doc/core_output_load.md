# Trimmed code after extraction of the core

With lna_core drawn and extracted, the trim search picks codes two steps higher than on the first-cut schematic: 9 at tt (was 7), 4 at ss_hot (was 3) and 15 at ff_hot (was 13). Code 15 is the end of the bank, so the trim_headroom row (codes 1 to 14) misses at ff_hot, and a fast part would have no code to spare. These come from the rf bench on the extracted core, with a scratch copy of signoff/nemwakelna.toml that gives lna_core its layout key (`signoff sim ... rf --corner ff_hot --samples 0`), while trim_bank was still its schematic.

## Cause

Three runs of the rf bench, all with trim_bank as its schematic, pick these codes:

| Core | tt | ss_hot | ff_hot |
|---|---|---|---|
| first-cut schematic: estimated wire loads (25 fF on each output), 13 um Cgs, 0.91 ohm gate resistor | 7 | 3 | 13 |
| schematic without wire loads, 12 um Cgs, 2.07 ohm gate resistor | 10 | 5 | 15 |
| extracted core | 9 | 4 | 15 |

The extraction puts about 43 fF of wiring and coupling on each output, 23 fF of it to dp and 5 fF to the other output, and its drain junctions on outp are close to the schematic's (32 um2 against 31 um2). Dropping the schematic's estimated loads and changing the input network moved the codes up by two or three steps, and the extraction brought back about one. We have not separated how much of the move comes from the output node and how much from the input network, whose response also enters the search for the highest gain at 2.44 GHz.

## Fix

The architecture expects the fixed tank capacitance of trim_bank to be re-centred after extraction. About 30 fF more on each output would bring ff_hot back to code 13 and tt to code 7. That change belongs to trim_bank and has not been made here, so the row stays missed until it is.
