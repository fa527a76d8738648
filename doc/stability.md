# Stability of the differential two-port

The stage has no feedback amplifier and no self-biased block, so we show its stability by the mu-factor (Edwards and Sinsky) of the differential two-port. Port 1 is the 100 ohm differential input at rfin_p and rfin_n, at the macro's pins after the source. Port 2 is the differential output at rfout_p and rfout_n, with the 150 fF mixer loads and the tester pad of benches/fixture.spice inside the two-port. Both ports refer to 100 ohm differential. A mu above 1 at every frequency means that no passive source or load makes the stage oscillate, and mu is the distance from the centre of the load's Smith chart to the nearest load that would.

## Bench

The stability bench (benches/stability.py) runs one ngspice deck with two AC sweeps a code, from 0.1 to 10 GHz at 100 points a decade, at trim codes 0, 8 and 15:

- In the first sweep a 1 V EMF drives port 1 through the fixture's 50 ohm a side, and port 2 ends in 50 ohm a side. The output termination floats, so the outputs keep their DC level.
- In the second sweep the EMF moves into the output termination and port 1 ends in the source resistors.

The measurement (tools/stabilitymeas.py) turns the port voltages into S-parameters (S11 = 2 V1 - 1 and S21 = 2 V2 for a 1 V EMF at port 1, and the same for port 2), computes mu = (1 - |S11|^2) / (|S22 - D conj(S11)| + |S12 S21|) with D = S11 S22 - S12 S21, and prints the least value with its frequency and code. Its tests check a unilateral two-port (mu = 1/|S22|), a matched 6 dB attenuator (mu = 4), a bilateral two-port against the largest output reflection over passive sources, and the least code in both orders.

## Results

Schematic, `signoff sim signoff/nemwakelna.toml stability --corner CORNER --out build/signoff/corners_stability_CORNER` on commit cbccc42 with the stability bench added, run on 2026-12-24. No block was drawn in these runs.

| Corner | Code 0 | Code 8 | Code 15 | Least mu | At (GHz) |
|---|---|---|---|---|---|
| tt | 1.0057 | 1.0346 | 1.0480 | 1.0057 | 10.0 |
| ss_cold | 1.0048 | 1.0363 | 1.0505 | 1.0048 | 10.0 |
| ss_hot | 1.0048 | 1.0442 | 1.0638 | 1.0048 | 10.0 |
| ff_hot | 1.0069 | 1.0331 | 1.0455 | 1.0069 | 10.0 |

The code columns give each code's least mu over the sweep, and every one of them falls at 10 GHz. The project row `stability_mu` (at least 1) is met at every corner.

## Why the margin is small

The least mu sits at the top of the sweep, where the stage has little gain left. There |S12 S21| is about 1e-4, so mu is 1/|S22| to within 1e-4, and |S22| is close to 1 because the output is the tank capacitance behind the load coil with very little loss. At tt and code 0 the output impedance at 10 GHz is 0.31 - 29.5j ohm differential. Code 0 is the lowest because its off switches leave the bank's units nearly lossless, while at code 15 the on switches add series loss (2.45 - 21.7j ohm at 10 GHz).

In a probe run outside the bench, the same deck swept from 1 to 40 GHz at tt, mu kept falling slowly towards 1 (1.0011 at 40 GHz, code 0) without crossing it. The real part of the output impedance stayed positive (0.057 ohm differential or more). The margin is that of a low-loss capacitive port, not of a loop close to oscillation. A negative output resistance from the extracted cascode node would show here as mu below 1.

## Not covered

- The conversion between the differential and the common mode was not run.
- Codes 0, 8 and 15 only, with no mismatch.
- The extracted core is not in these figures. The bench probes only top-level nodes, so it runs unchanged once lna_core and trim_bank carry their layout keys.

## Extracted blocks

With lna_core and trim_bank extracted (the other blocks schematic), `make test` of 2026-12-24 gave a least mu of 1.0013 at tt, 1.0008 at ss_cold, 1.0006 at ss_hot and 1.0020 at ff_hot, each at 10 GHz and code 0. The extraction adds capacitance with no loss to the outputs, so the output port comes closer still to a lossless capacitor. At ss_hot and code 0 the differential output impedance at 10 GHz is 0.035 - 26.9j ohm, against 2.2 - 23.3j ohm at code 8 and 3.3 - 20.7j ohm at code 15.

To see whether the real part turns negative above the row's band, we ran a copy of that run's stability deck at ss_hot from 1 to 60 GHz. The real part of the output impedance at code 0 fell to 4.5 mohm at 17.9 GHz and rose again above it, and mu fell to 1.00005 at 17 GHz without crossing 1. At codes 8 and 15 it stayed above 1.0036 up to 60 GHz. This wider sweep is not part of the bench.

## Common mode and the linearity mode

The bench now also drives both inputs in phase and takes the common-mode two-port (each port referred to 25 ohm, the two sides in parallel), and it runs both two-ports in the normal mode and in the linearity mode at the corner's lin_trim code, at codes 0, 8 and 15. `stability_mu` takes the least of the four. With lna_core and trim_bank extracted (runs datasheet_stability_CORNER of `make datasheet`, 2026-12-24):

| Corner | Differential, normal | Common, normal | Differential, mode | Common, mode | Least mu |
|---|---|---|---|---|---|
| tt | 1.0024 | 1.0133 | 1.0031 | 1.0153 | 1.0024 |
| ss_cold | 1.0016 | 1.0110 | 1.0020 | 1.0121 | 1.0016 |
| ss_hot | 1.0015 | 1.0109 | 1.0018 | 1.0116 | 1.0015 |
| ff_hot | 1.0036 | 1.0160 | 1.0047 | 1.0193 | 1.0036 |

Every least value falls at 10 GHz and code 0, as in the differential runs above. The common-mode two-port keeps more margin at every corner.
