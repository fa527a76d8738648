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

The wake benches were left as they are: both enable phases at every corner are what the
wake rows judge, and a coarser step would move the tanks' resonance in the transient.
