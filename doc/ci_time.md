# CI time and planted faults once the whole macro was drawn

## What failed

A clean clone's `.ci/run` on commit ae958f7, beside a copy of the shared folder with an empty
HOME on 8 cores, took 44.8 minutes (2688 s) against the 30 minutes that CI aims at, and ended
SIGNOFF FAIL on signoff/nemwakelna.toml (2026-12-25):

- The main configuration's spec group took 1471 s and its faults group 790 s, one after the
  other; the other configurations ran in series with it, the macro's own row alone 299 s.
- Two planted faults were no longer caught: `aux_replica_wide` (spec:power_lin) and
  `bank_bits_reversed` (spec:model_gain). Each patched only a schematic, spice/lna_bias.spice
  and spice/nemwakelna_analog.spice. Once lna_bias and the analog top were drawn, every bench
  simulated their extracted layouts, so the slip never reached a bench and no row moved.

## Where the time went

From the run folders of that CI run, each bench at each corner on one core, all eight cores
busy for most of the spec group: wake 754 to 793 s a corner and wake_lin 575 to 644 s (two
transients each, 370 ns at a 20 ps step on the extracted macro with its routed sequencer);
iip3_lin 361 to 441 s; model 298 to 361 s and model_lin 260 to 313 s, of which about 5 minutes
was the detector deck; everything else under 2 minutes. The group was bound by the cores, not
by its longest run: about 11 000 core-seconds over 8 cores.

KLU in place of ngspice's default solver was tried on the first 60 ns of the wake deck at tt:
the same waveforms to 1e-7 V, but 62 s against 63 s run one after the other, since device
evaluation, not the matrix, takes the time. It was not taken.

## Fixes

- The model bench's detector deck held five copies of lna_bias, peak_det and test_mux for
  200 ns at 10 ps: three with the tester's tones and two that read vb at the pad with no tone.
  The two reference copies hold their operating point, so they now run in a deck of their own
  for 50 ns at a 1 ns step. The model bench at tt printed the same output, line for line
  (`signoff sim` at tt, 2.5 minutes in all against about 5 under CI's load).
- The iip3_lin bench ran the linearity mode's two levels at every corner, but only tt's row
  judges the higher level (-26 dBm a tone). It now runs the higher level at tt alone; the
  other corners run -32 dBm, which gave the same -78.188 dBc at ss_hot, and
  `make im3-lin-corners` runs both levels there (the bench iip3_lin_both). This is the corner's
  second level moved to a make target.
- `make signoff` runs every configuration at once, each into build/signoff/NAME.run.log,
  and prints the logs in turn, so the macro's row and the blocks' checks run beside the main
  configuration instead of before and after it.
- `bank_bits_reversed` reverses the trim straps in layout/nemwakelna.py as well as in the
  analog top's schematic, and is built with `make macro`. On a patched copy LVS of the analog
  top and of the macro still matched, and the model bench at ss_cold gave model_gain 5.386 dB
  (pick_err_steps 2).
- `aux_replica_wide` moved to signoff/lna_bias.toml, where it adds a replica unit in
  layout/lna_bias.py as well as in the schematic, and is caught by that block's new row
  aux_offset (vb minus vaux at lin_trim code 0, 20 to 60 mV): 38.9 mV falls to -7.3 mV at tt
  on a patched copy, with LVS still matching. The block's row takes seconds where power_lin's
  wake_lin run takes ten minutes.

The wake benches kept both enable phases at every corner, which the wake rows judge, and
their 20 ps step, since a coarser step would move the tanks' resonance in the transient.

## Second pass

A clean clone's `.ci/run` on commit f46fa52, run the same way, passed (exit 0) in 34.7 minutes
(2083 s): 406 unit tests passed, every configuration ended SIGNOFF PASS but the main one, which
ended SIGNOFF OPEN with only its pending IM3 rows unmet and 5 of 5 faults caught. Its spec group
took 1514 s and its faults group 460 s after it. Three things kept it long:

- The wake_lin rows stood after the model rows in the configuration, and wake_lin's runs
  (about 690 s each) started 11 minutes into the spec group, which ended with four cores idle.
- Each fault runs its row's corners one after another, so `bank_bits_reversed` and
  `det_gate_on_supply` each ran the model bench four times in a row, and the model bench ran
  its seven decks one after another, the detector deck (three tone copies, 200 ns at 10 ps)
  taking 39 of its 66 s at tt on an idle machine.
- The wake benches ran their two enable phases one after another, 370 ns each.

Fixes, each checked by `signoff sim` at tt against the code before it, in a second checkout of
the same commit:

- The wake_lin rows come first among the project's rows.
- The model bench gives each detector tone copy a deck of its own and runs every block deck,
  and beside them the transistors' trim search, at once, one single-threaded ngspice each. The
  detector copies run 150 ns in place of 200 ns: on the records of the CI run on f46fa52, the
  levels at 150 ns were within 0.1 uV of those at 200 ns at every corner. A 20 ps step was
  tried and not taken: it read the tone amplitude 0.6 % low and moved the detector's slope by
  as much. The model bench at tt printed the same output line for line in 24 s against 69 s,
  and model_lin in 27 s against 106 s.
- The wake benches run their two enable phases at once, and record 280 ns after enable in place
  of 320 ns. Wake ends by 176 ns at every corner and the settled window is the last 40 ns; on
  the records of the CI run on f46fa52 cut at 280 ns, every wake time was unchanged, gain moved
  by at most 0.001 dB, power by 0.01 mW and the gate errors by 0.06 mV (aux_gate_error at
  ss_cold 2.551 to 2.550 mV). At 280 ns, the wake bench at tt with both phases at once printed
  the same output line for line as with one after the other, in 223 s against 410 s.

A clean clone's `.ci/run` on commit ffffc3d, run the same way on 2026-12-25, passed (exit 0) in
24.1 minutes (1448 s): 406 unit tests passed, lna_bias, lna_core, macro, peak_det, test_mux and
trim_bank ended SIGNOFF PASS, and nemwakelna ended SIGNOFF OPEN with 45 of 48 rows met, the
three unmet being the pending IM3 rows, and 5 of 5 faults caught. Its spec group took 1280 s and
its faults group 93 s; the macro configuration's spec group, beside it, took 727 s. wake_lin's
runs started 2 minutes into the spec group. Under CI's load a wake run at a corner took about
12.5 minutes with its two phases at once, against 3.7 minutes alone, so the spec group is bound
by the cores that all its runs share. The run's figures were not compared line by line with
those of the run on f46fa52, whose folders are gone; aux_gate_error at ss_cold is 2.551 mV in
both. Against the README's figures (`make datasheet` on commit b669637, which recorded 320 ns
after enable), the wake times in both modes and the normal mode's gains after wake agree to their
last digit, the powers moved by at most 0.01 mW (10.281 against 10.29 mW at tt), and the
auxiliary gates' error by at most 0.04 mV (1.515 against 1.48 mV at ff_hot), the settled level
now being read 40 ns earlier.
