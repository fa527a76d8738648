# nemwakelna

nemwakelna is a duty-cycled 2.44 GHz differential low-noise amplifier hard macro in SKY130 for the receiver of a low-power radio SoC. Each side is an inductively degenerated nfet_01v8 cascode with an explicit MIM gate-source capacitor, so that Ls = 1 nH and Lg = 6.2 nH match 50 ohm. A tail mirror fed by the SoC's 50 uA reference sets the current, a 4-bit binary MIM bank on each load tank is the production trim, and a source-follower peak detector with a transmission-gate mux lets a tester read the output level. A small sequencer wakes the stage within 250 ns of enable.

```
 rfin_p -- Lg -- Rg -+                                +-- LL -- vdd
                     |  +------------------------+    |
                     +--| lna_core               |----+-- rfout_p --+-- trim_bank (p)
                        |  Cin, M1/M2, M3/M4,    |                  +-- peak_det --+
 rfin_n -- Lg -- Rg ----|  Cgs, Rb, fast-charge, |----+-- rfout_n --+-- trim_bank (n)
                        |  mute                  |    |                   |        |
                        +--+-----------------+---+    +-- LL -- vdd       |   test_mux -- atest
                           Ls   Ls           | vb                          |        |
                           |    |       lna_bias <-- iref           vb ---+--------+
                          vss  vss           ^
               clk, en --> wake_seq ---------+ bias_on, boost, fc, mute, sel_det, sel_vb, ready
```

## Results

Figures of the schematic (no block is drawn yet), from `signoff run signoff/nemwakelna.toml` and, for the corners that no row judges, `make corners`, both run on 2026-12-23. Gain is from the differential source EMF at the 100 ohm port to the differential output, at the code that the trim search picks.

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| Trimmed code | | 7 | 3 | 3 | 13 |
| Gain at 2.44 GHz (dB) | at least 10 | 18.48 | 18.14 | 17.15 | 18.74 |
| Noise figure (dB) | at most 4.5 | 2.81 | 2.56 | 3.79 | 2.95 |
| S11 (dB) | at most -7 | -26.0 | -26.8 | -22.3 | -19.3 |
| Gain peak, trimmed code (GHz) | 2.40 to 2.48 | 2.474 | 2.468 | 2.467 | 2.458 |
| Gain peak, code 7 (GHz) | reported | 2.474 | 2.353 | 2.353 | 2.603 |
| Wake, en to within 1 dB (ns) | at most 250 | 157.8 | 157.8 | 157.8 | 157.8 |
| Gain after wake, transient (dB) | at least 10 | 18.52 | 18.17 | 17.17 | 18.70 |
| Enabled power (mW) | at most 12 at tt | 8.37 | 6.12 | 6.73 | 11.07 |
| Power-down current (uA) | at most 2 at ff_hot | 0.005 | 0.0003 | 0.013 | 0.957 |
| IIP3, -35 dBm a tone (dBm) | at least -12 at tt (stretch) | 3.3 | | | |

The iip3 deck holds trim code 7, the trimmed code of tt, so only its tt figure is at the trimmed code. doc/corners.md keeps the whole output of `make corners`.

Every row of the specification that is measured so far is met on the schematic. The specification judges gain, noise figure, S11 and IIP3 on the extracted core, which is not drawn yet. The power-down current holds the analog part only, because the sequencer runs in d_cosim there. What is still open is listed in signoff/pending.

## Set-up and use

The project needs ngspice 45, Icarus Verilog 13, GNU make, Python 3 with NumPy and pytest, the sky130A PDK under `$PDK_ROOT`, and `signoff`, the workplace's sign-off command. On a fresh machine:

```
python3 -m pip install numpy pytest
make sequencer
```

Then `make` runs the main job (the whole-circuit wake bench and the rf bench at tt) and prints their figures as a table, and `make test` runs the unit tests and `signoff run` on every configuration in signoff/, then prints signoff/pending. `make corners` runs every bench at every corner. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. This project ends SIGNOFF OPEN for now, with every open item in signoff/pending.

## Ports

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.8 V (1.62 to 1.98 V) |
| rfin_p, rfin_n | in | 100 ohm differential RF port |
| rfout_p, rfout_n | out | to the mixer, 150 fF a side |
| iref | in | 50 uA sourced into the pin, 0 in power-down; must be within 1 % of 50 uA no later than 60 ns after en rises, and may start earlier |
| clk | in | 32 MHz clock, may run in power-down |
| en | in | asynchronous enable, active high |
| trim[3:0] | in | load tank code, 0 is the lowest capacitance |
| tsel[1:0] | in | atest source: 00 off, 01 detector, 10 vb |
| atest | out | test pad |
| ready | out | high once the mute is released |

The analog macro (spice/nemwakelna.spice) takes bias_on, boost, fc, mute, sel_det and sel_vb from the sequencer (rtl/wake_seq.sv), which decodes them from clk, en and tsel.

## Wake sequence

En asserts bias, boost, fast-charge and mute at once. During fast-charge each gate feed resistor is bypassed and a boost diode of 20 fingers, fed about 0.5 mA from vdd, holds vb at its final value, so the 9.6 pF of gate nodes charge in a few ns. A two-flop synchroniser starts a counter on the gated clock. The boost is removed one cycle before release, and after 3 counted cycles fast-charge and mute fall and ready rises, 125 to 156 ns after en at 32 MHz. The gate error at release is under 3.5 mV at every corner (`gate_error_early_mv`, `gate_error_late_mv` of the wake bench).

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | one subcircuit a file, hand-written |
| rtl/ | the wake sequencer |
| benches/ | ngspice decks and the command benches (rf, wake) |
| tools/ | gain, peak, code pick, reflection, noise figure, wake and IIP3 measurements |
| tests/ | unit tests, with their inputs in tests/cases/ |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review findings and notes on design failures |
