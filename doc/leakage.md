# Power-down leakage of the static drivers

The clock runs in power-down, so the sequencer's cells need much of the 2 uA that the specification allows at ff_hot. In the first cut the analog part alone drew 0.957 uA there (pd bench, schematic). Almost all of it was subthreshold leakage of off pfets of 0.15 um in the static drivers.

A single pfet_01v8 of 0.84 um, off with 1.98 V across it at ff_hot, leaks 37 nA at L = 0.15 um and 3 to 4 pA at L = 0.35, 0.5 or 1 um. Two 0.15 um devices in series leak 1.1 nA. The off nfet of the same inverters leaks 13 pA. These drivers switch at most once per wake, so we lengthened every driver pfet to 0.35 um and kept the widths. The mute pfet and the transmission-gate pfets of the mux keep 0.15 um, because they carry signal and have no supply voltage across them in power-down.

## Per device at ff_hot

Drain current of each pfet, averaged from 200 to 700 ns of the pd deck at ff_hot (schematic, `@m...[id]` probes added to a copy of the deck, 2026-12-23). Trim code 7 is held, so bits 0 to 2 are on and bit 3 is off. Devices not listed leak under 0.02 nA in both runs.

| Device | Before (nA) | After (nA) |
|---|---|---|
| lna_bias boost source pfet (w 10 um) | 469 | 0.0002 |
| lna_core cascode-gate driver pfet (w 4 um) | 262 | 0.0003 |
| lna_core fast-charge driver pfet | 37 | 0.0001 |
| lna_bias boost driver pfet | 37 | 0.0001 |
| test_mux select driver pfets, two | 37 each | 0.0001 each |
| trim_bank bit buffer pfets, four a bank, eight in all | 37 each | 0.0001 each |
| trim_bank bit 3 input inverter pfet, each bank | 3.0 | 0.015 |
| test_mux detector gate pfet | 0.11 | 0.11 |

The copy of the deck with device probes gave 1.19 uA in total before the change, against 0.957 uA from the pd bench itself. We did not find out why the two runs differ, so the totals below come from the pd bench alone.

| Run (`signoff sim signoff/nemwakelna.toml pd --corner ff_hot`, schematic) | idd_ua |
|---|---|
| first cut | 0.957 |
| driver pfets at 0.35 um | 0.0098 |
| and the trim bank's off-drain bias taken from vb (doc/large_signal.md) | 0.0039 |
| and the test mux's gates at 8/16 um (doc/test_mux_loss.md), analog part | 0.0045 |

The rf and wake benches at tt and ss_cold gave the same figures as before within 0.02 dB and 0.5 ns. The gate error at release at ss_cold rose from 3.3 to 4.4 mV in the early case, against the 10 mV that the wake sequence allows.
