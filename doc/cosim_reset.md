# Sequencer flops unknown in d_cosim

The first sequencer reset its flops only on the falling edge of en. In ngspice through d_cosim (Icarus, simulation="ivlng"), the inputs are 0 before any process starts, so that edge is never seen when en is low from time zero. The flops stayed unknown, and after en rose, boost, fc and mute sat at the output bridge's undefined level (vdd/2).

Fix: the flops reset on the falling edge of a copy of en made by `always_comb`, which runs once at time zero after the flops wait on their reset, so they clear at the start. In synthesis it is a wire. tests/test_wake_seq_cosim.py runs the sequencer in ngspice through the bridges and fails on any output that is not at a rail.
