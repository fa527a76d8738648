# Sequencer not loaded from a path with capitals

In the first clean-clone CI run the sequencer test failed: every output of the sequencer stayed at 0 V. The clone sat in a temporary folder whose name had capitals, and ngspice lowercases the parameters of a `.model` line, so d_cosim asked Icarus for a file that does not exist. Icarus printed "Unable to open input file" and ngspice ran on with no logic, reporting no error.

Fix: the wake bench and the test copy build/wake_seq.vvp beside their deck and name it relative (`./wake_seq.vvp`). The pd deck names `$ROOT/build/wake_seq.vvp`, which signoff replaces with a copy in the run folder. The bench runner and the test now also fail on "unable to open" in the ngspice log.
