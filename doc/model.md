# Real-number model and trim program

The model (model/nemwakelna_model.sv) is SystemVerilog with real arithmetic. It has the macro's pins, with the RF side reduced to amplitudes: the tone's differential EMF and frequency go in, and the differential output amplitude and the test pad voltage come out. It instantiates rtl/wake_seq.sv, so bias, mute, the mux selects, ready and the held mode (lin_on, lin_code) are the logic's own. The model bench takes every parameter from block runs at the corner and compares the model with a transistor sweep of all 16 codes.

## Equations

We write Gm for one side's short-circuit output current over the differential EMF. The two sides carry Gm x emf in opposite phase, each into its own tank impedance Z, so the differential output is twice one side's:

    vout = 2 |Gm(f)| |Z(code, f)| emf

The input network and core form a series resonance, and the drain current follows the gate voltage, which is the input current over jw Cgs:

    |Gm(f)| = GM0 sqrt(iref / IREF_NOMINAL) (F_IN / f) / |1 + j Q_IN (f / F_IN - F_IN / f)|

Without the factor F_IN / f the same three parameters miss the core's transconductance by 0.12 dB over 2.0 to 2.9 GHz at tt. With it the fit is within 0.012 dB at every corner.

One side's tank is the load coil as L with its series R, beside every capacitance and loss on the output node:

    1 / Z = 1 / (COIL_R + jw COIL_L) + G_FIXED + sum of G_BITk + G_NODE + jw (C_FIXED + sum of C_BITk + C_MIXER + C_NODE)

The sums run over the bits that are set in the code. C_NODE and G_NODE are the output node's own admittance (cascode drains, mute switch, detector gates, wiring), taken with the two outputs driven in opposite phase, so every element between the outputs is folded into one side. The conductances are held at their 2.44 GHz values. This is exact at 2.44 GHz, where gain_err_db is judged, and moves the peaks by a few MHz.

The noise factor adds the tank's loss to the core's own noise factor with its output shorted. Each side's coil and bank loss G makes 4kTG of current noise into the same impedance as the signal current, so referred to the 100 ohm port at 290 K:

    F = CORE_NOISE_FACTOR + TEMP_K (Re(1 / (COIL_R + jw COIL_L)) + G_FIXED + sum of G_BITk) / (2 x 290 x 100 x |Gm|^2)

G_NODE belongs to the core, and its noise is in the core's noise factor already.

In the linearity mode (lin_on high) the auxiliary pair changes the core's transconductance, its noise and its output node, while the tank, detector and bias stay as they are. The model then takes GM0, F_IN, Q_IN, CORE_NOISE_FACTOR, C_NODE and G_NODE from a second set with a _LIN suffix, taken from the core's block run in the mode at one lin_trim code, LIN_CODE. The same equations hold. The model uses that set at every lin_trim code, so its testbench stops with an error when it is asked to run the mode at another code.

The mute holds vout at 0. After the sequencer releases it, the output approaches its settled value as 1 - exp(-t / tau), with tau = 2C / G of the loaded tank (C and G being the sums above, the coil's conductance included), so 1 dB is reached 2.2187 tau after release. The model's wake time is release minus enable plus 2.2187 tau.

The detector reads offset plus slope times one side's amplitude (vout / 2) at the pad with tsel = 01. With tsel = 10 the pad reads vb, which follows the reference diode above its threshold:

    vb = VB_THRESHOLD + (VB_NOMINAL - VB_THRESHOLD) sqrt(iref / IREF_NOMINAL), and 0 with iref = 0

Both reads are 0 while en is low, because the sequencer's selects are. With no reference current the stage has no gain, so the detector reading is flat at its offset. The detector's offset and slope are not scaled with iref.

## Parameters

The defaults are the plan's first-cut values at tt where the plan gives them, so that a testbench with no corner can use the model as it stands. The model bench overrides every one of them.

| Parameter | Block run in the model bench | Default | From |
|---|---|---|---|
| C_FIXED, G_FIXED | trim bank alone at code 0, out held at vdd with AC 1 | 0.894 pF, 0 | 1.42 pF at code 7 less the bank, mixer and node |
| C_BITk, G_BITk | codes 1, 2, 4 and 8 less code 0 | 32 fF x 2^k, 0 | plan's unit |
| COIL_L, COIL_R | load coil alone, inductance of the fixture's xllp | 3 nH, 5.749 ohm | Q of 8 at 2.44 GHz |
| GM0, F_IN, Q_IN | core block: short-circuit output current, 2.0 to 2.9 GHz | 12.25 mS, 2.44 GHz, 1.0 | 24.5 mS per side's EMF, (Lg + Ls) w0 / 2Rs |
| C_NODE, G_NODE | core block: output admittance, outputs driven in opposite phase | 150 fF, 0.422 mS | about 150 fF; 320 ohm tank against the coil's 370 ohm |
| CORE_NOISE_FACTOR | core block: .noise of the difference of the shorted output currents | 1.9 | 3.0 dB target at tt less the tank's share |
| DET_OFFSET, DET_SLOPE | detector alone: line through 30, 60 and 90 mV a side | 0.9248 V, 0.2523 | tt block run (the plan gives none) |
| VB_NOMINAL, VB_THRESHOLD | vb at the pad at 50 and 12.5 uA | 0.7663 V, 0.5962 V | tt block run |
| C_MIXER | the specification's 150 fF | 150 fF | specification |
| IREF_NOMINAL, TEMP_K | 50 uA, the corner's temperature | 50 uA, 300.15 K | |
| LIN_CODE | the corner's lin_trim code from the datasheet's table | 4 | |
| GM0_LIN, F_IN_LIN, Q_IN_LIN, C_NODE_LIN, G_NODE_LIN, CORE_NOISE_FACTOR_LIN | core block with lin_on high and lin_code at LIN_CODE | the normal mode's defaults | |

The core block is spice/nemwakelna_analog.spice with xbankp and xbankn dropped by name (the bench fails if one is missing), so it follows the analog part. Its blocks are extracted one by one, so it lacks the straps between them, and the bench puts their wiring capacitance back to vss on rfout_p, rfout_n, g_p and g_n: the capacitance on each net in the analog top's flat extraction less that on the blocks' own nets that it joins (tools/strapmeas.py), about 15 fF on each output and 7 fF on each input at tt. Without it the model's gain error rose from 0.13 to 0.31 dB at tt and its pick at ss_cold and ss_hot fell one code from the transistors' best, once the macro was drawn (`make datasheet` on commit b669637). The core block has the fixture's input network (benches/input_network.spice), the detector, mux and the tester pad attached and the controls held as in the rf bench. It runs twice, in the normal mode and with the mode pins held at the corner's lin_trim code. The bank and detector runs instantiate lna_bias through one function of the bench (bias_instance), with bias_on, boost and the mode pins held low. The detector block is peak_det with lna_bias feeding its leg and test_mux with sel_det high into the pad's 2 pF and 1 MOhm. Each output sits at vdd through a load coil with the tone in series, and the reading is the mean over the last 25 ns of 150 ns (200 ns until the CI time was cut; on the extracted records of the CI run on commit f46fa52 the levels at 150 ns were within 0.1 uV of those at 200 ns at every corner). Each tone level is a deck of its own, and the two copies that read vb at the pad with no tone share a 50 ns deck at a 1 ns step; all the block decks run at once (doc/ci_time.md). The bench fails if that mean moved by more than 0.5 mV over the 25 ns before. The model is never fitted to the whole-circuit sweep.

Block values of the runs below (lna_core and trim_bank extracted, capacitance only):

| Parameter | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| C_FIXED (fF) | 876.44 | 975.85 | 976.58 | 781.77 |
| C_BIT0 to C_BIT3 (fF) | 26.34, 55.26, 111.94, 225.09 | 31.15, 65.15, 131.93, 265.19 | 30.94, 64.77, 131.10, 263.29 | 22.06, 46.45, 94.20, 189.62 |
| G_FIXED, G_BIT0 to G_BIT3 (uS) | 87.8, 12.6, 33.9, 79.0, 173.3 | 88.2, 20.4, 51.7, 115.3, 244.6 | 80.9, 35.2, 80.8, 175.0, 363.4 | 92.9, 5.3, 19.3, 50.3, 117.1 |
| C_NODE (fF), G_NODE (uS) | 154.15, 207.4 | 157.52, 162.5 | 159.26, 143.7 | 153.01, 274.6 |
| GM0 (mS), F_IN (GHz), Q_IN | 13.782, 2.5007, 0.950 | 13.211, 2.4225, 0.935 | 12.016, 2.4002, 0.972 | 14.375, 2.5792, 0.964 |
| CORE_NOISE_FACTOR | 1.9083 | 1.7991 | 2.3881 | 1.9601 |
| DET_OFFSET (V), DET_SLOPE | 0.92479, 0.2523 | 0.69442, 0.2859 | 0.74841, 0.2304 | 1.15070, 0.2312 |
| VB_NOMINAL, VB_THRESHOLD (V) | 0.7663, 0.5962 | 0.8106, 0.6954 | 0.7731, 0.5825 | 0.7134, 0.5234 |

The threshold is a square-law fit through two currents and is used only to scale vb with iref. Only vb at 50 uA and at 0 matters to the trim program.

## Trim program

The trim program (model/trim_tester.sv) is a synthesisable state machine on the tester's clock. It reads a 16-bit DC meter on atest, 0 to 2 V full scale. The testbench makes the meter from the model's atest by truncation, after adding a seeded Gaussian noise of METER_NOISE rms to each reading. We take one meter count, 30.5 uV rms, for METER_NOISE. The meter takes a fresh reading each tester clock.

1. On start it raises en with tsel = 10 and waits WAKE_CYCLES.
2. It reads vb and fails the part (vb_low, vb_high) outside VB_LOW to VB_HIGH.
3. It turns on the tone, 2.44 GHz at -35 dBm available from the 100 ohm port (15.905 mV of differential EMF), sets tsel = 01 and writes codes 0 to 15. SETTLE_CYCLES after each write it sums READINGS detector readings on consecutive clocks.
4. It keeps the code with the highest mean reading, and a higher code replaces the kept one only if its mean is more than STEP_MIN above the kept one's. If the means spread by less than SPREAD_MIN it fails the part (flat_detector), otherwise it writes the kept code, reports it with pass high, and drops en.

Of two codes whose means lie within one count the program keeps the lower. At two crossings of the ranges the transistors' two best codes differ by under 0.01 dB, a twentieth of a count at the detector's 0.17 to 0.23 mV per 0.1 dB. The meter cannot order such a pair, and a program that took the larger of two readings would let the last bit of noise or truncation decide, so the pick would change from one insertion of a part to the next. Either code is within one step of the best, and keeping the lower one makes the pick repeatable on a noise-free meter. The sums are compared without division, so the margin is READINGS x STEP_MIN in sum counts.

| Parameter | Value | Reason |
|---|---|---|
| WAKE_CYCLES | 16 | 1.6 us at the testbench's 10 MHz tester clock, against 158 ns of wake |
| SETTLE_CYCLES | 8 | |
| VB_LOW, VB_HIGH | 0.5 V, 1.0 V | vb at the pad is 0.71 to 0.81 V over the corners |
| READINGS | 16 | a fourfold cut of the meter noise, against one reading that already holds at one count rms (below) |
| SPREAD_MIN | 1 mV | normal parts spread 5.6 to 11.0 mV over the 16 codes |
| STEP_MIN | 1 count | the meter's resolution |

tests/test_trim_tester.py runs it in Icarus on the model and on tables of readings (tests/cases/tester_table_tb.sv). A normal part gets the model's highest-gain code, a part with its fixed capacitance three or four units off gets the shifted code, a detector of negative slope gets the lowest-gain code, and parts with no reference current (vb_low), a flat detector (DET_SLOPE = 0, flat_detector) or a high vb (vb_high) fail. On tables, a peaked table gives its peak, two codes within one count keep the lower whichever of them reads higher, two counts up take the higher, and an error that alternates in sign each clock moves a single-reading pick off the peak at one of its two phases but not a pick that averages two readings. With meter noise the same seed gives the same picks and another seed other picks. The same tests check the model's gain, noise figure, peak and wake time against its equations written out again in Python, and the mode's gain against the mode's own parameters.

## Model bench

`signoff sim signoff/nemwakelna.toml model --corner X --samples 0` makes the four block runs, writes the parameters into a one-part wrapper (tools/modelfit.py), compiles model/model_tb.sv in Icarus (any compiler output or any warning in the run fails), and runs the trim program and the model's own sweeps. It then sweeps the 16 codes of the whole circuit on transistors (the rf bench's trim search) and prints each code's gain at 2.44 GHz and peak for both side by side. When the trim program fails the part, the bench prints the reason and pick_err_steps = 16 and still exits 0.

| Figure | Meaning |
|---|---|
| gain_err_db | largest model-to-transistor gain difference at 2.44 GHz over the 16 codes (row model_gain, at most 1 dB) |
| pick_err_steps | distance of the trim program's pick on the model from the transistors' highest-gain code (row tester_pick, at most 1 code at ss_cold, ss_hot and ff_hot) |
| wake_ns | model, en to within 1 dB, the worse of en 1 ns before and 1 ns after a rising clock edge |
| nf_db | model, at the pick |
| det_mv_per_0p1db | model, change of the pad reading for 0.1 dB more output at the tone level, at the pick |

## Results

From the runs datasheet_model_X and datasheet_model_lin_X of `make datasheet` on 2026-12-24 (`signoff sim signoff/nemwakelna.toml model --corner X --samples 0`, and `model_lin` for the mode at the corner's lin_trim code), lna_core and trim_bank extracted, the other blocks as schematic, with the trim program averaging 16 readings a code on a meter of one count rms. The transistor noise figures are the rf and rf_lin benches' of the same make run.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| gain_err_db (worst code) | 0.135 (15) | 0.128 (15) | 0.129 (15) | 0.067 (15) |
| Trim program's pick on the model | 7 | 3 | 2 | 13 |
| Transistors' highest-gain code | 7 | 3 | 2 | 13 |
| pick_err_steps | 0 | 0 | 0 | 0 |
| Largest peak difference, model to transistors (MHz) | 4.1 | 4.7 | 5.9 | 4.1 |
| nf_db, model (transistors) | 2.942 (2.939) | 2.597 (2.595) | 3.870 (3.868) | 3.135 (3.132) |
| wake_ns, model (early case) | 157.17 (127.92) | 157.26 (128.01) | 157.24 (127.99) | 157.09 (127.84) |
| Detector spread over 16 codes, mean of 16 noisy readings (mV) | 5.89 | 11.87 | 8.56 | 7.29 |
| det_mv_per_0p1db | 0.223 | 0.248 | 0.178 | 0.206 |

In the linearity mode the model takes the mode's own block runs (the core with the auxiliary pair biased at the corner's lin_trim code):

| Figure, linearity mode | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| lin_trim code | 4 | 5 | 7 | 4 |
| gain_err_db (worst code), row model_gain_lin | 0.128 (15) | 0.124 (15) | 0.126 (15) | 0.061 (15) |
| Transistors' highest-gain code in the mode, and in the normal mode | 7, 7 | 3, 3 | 2, 2 | 13, 13 |
| Mode's gain peak at the trimmed code, transistors (GHz) | 2.4604 | 2.4458 | 2.4726 | 2.4536 |
| Largest peak difference, model to transistors (MHz) | 4.5 | 4.9 | 6.0 | 3.9 |
| nf_db, model (transistors) | 2.867 (2.865) | 2.533 (2.532) | 3.804 (3.803) | 3.064 (3.062) |

The trimmed code is the same in both modes at every corner, so the tester trims once in the normal mode. The model's wake is 4 to 18 ns shorter than the transistors' (131.6 to 175.0 ns). It holds only the release and the tank's envelope, with no term for the stage's own settling after release. A 0.1 dB step of the output moves the pad by 0.18 to 0.25 mV, five to eight counts of the 16-bit meter.

## Meter noise

The meter-noise bench (sweeps/meter_noise.toml, `make meter-noise`, outside CI) runs the trim program 50 times on the corner's model for each count of readings a code (1, 2, 4, 8, 16 and 32), each run on fresh noise of one count rms from the testbench's seed 1. It prints the runs whose pick lies within one step of the transistors' highest-gain code (`noise_within_one_rN`), the runs that pick that code itself (`noise_exact_rN`), and the fewest readings from which every larger count keeps all 50 runs within one step (`noise_readings`).

| Runs of 50 (`make meter-noise`, 2026-12-24, extracted, runs meter_noise_CORNER) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Within one step, 1 to 32 readings a code | 50 | 50 | 50 | 50 |
| On the best code, 1 reading a code | 50 | 44 | 47 | 46 |
| On the best code, 2 readings a code | 50 | 48 | 45 | 50 |
| On the best code, 4 readings a code | 50 | 50 | 49 | 50 |
| On the best code, 8 to 32 readings a code | 50 | 50 | 50 | 50 |
| noise_readings | 1 | 1 | 1 | 1 |

At one count rms a single reading a code already keeps every pick within one step at every corner. At ss_cold, ss_hot and ff_hot, where the best code leads a neighbour by little on the model, some single-reading picks land on that neighbour, and eight readings put every pick on the best code at every corner. The program averages 16 readings a code, which cuts the noise by four, so a meter four times noisier than the one taken here still sees less noise per code than the single readings above. The 16 readings add 240 tester clocks (24 us at 10 MHz) to the sweep. Noise of the detector itself and of the RF source was not modelled.

## Planted faults

| Fault | Patch | Caught by | Runs |
|---|---|---|---|
| Follower gates of peak_det on vdd | tests/faults/det_gate_on_supply.patch | tester_pick: flat_detector, pick_err_steps = 16 | ss_cold, ss_hot, ff_hot, each 16 |
| Trim bank bits in reverse order in the analog part | tests/faults/bank_bits_reversed.patch | model_gain | tt 2.698 dB, ss_cold 5.202 dB, ss_hot 5.300 dB, ff_hot 3.493 dB |

Both were checked by running the model bench at each of those corners in a patched copy of the tree, on 2026-12-24, the first while peak_det was still simulated as its schematic and the second while the analog top was a schematic. Since peak_det is drawn, the patch ties the gates in its layout script as well as its schematic, so that the slip reaches the extracted netlist; that patch was run at ss_cold alone (pick_err_steps 16). Since the analog top is drawn, the bank patch reverses the trim straps in the macro's layout script as well as in the analog top's schematic: on a patched copy of commit ae958f7, LVS of the analog top and of the macro still matched (`signoff run signoff/macro.toml --only lvs`), and the model bench at ss_cold gave model_gain 5.386 dB and pick_err_steps 2 (`signoff sim`, 2026-12-25). CI runs both at every corner of their rows as planted faults of signoff/nemwakelna.toml.
