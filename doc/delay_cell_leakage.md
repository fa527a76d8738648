# Hold-repair delay cell leaking at the slow corner

In the first routed sequencer, hold repair put a sky130_fd_sc_hd__dlygate4sd3_1 on en ahead of the flops' clear. The pd bench then gave a logic current of 0.39 uA at ss_hot and 0.018 uA at ss_cold, against 0.0029 uA at ff_hot and 0.0004 uA at tt. A leakage that grows at the slow corner has no physical cause, so we looked for the cell.

A copy of the deck with an ammeter in each cell's supply (scratch, not kept) put 0.389 uA of the 0.39 uA in that one cell, in both input states. In single-device runs at ss, 1.62 V and 85 C, an off pfet_01v8_hvt of W 0.42 um and L 0.5 um leaks 0.397 uA, while every other size that we tried (W 0.42, 0.64 and 1 um against L 0.15 to 1 um) leaks about 2 pA, as the same device does at tt. It is a fault of the kit's model at that one size and the ss corner. The dlygate4sd3_1 is the only cell of sky130_fd_sc_hd with a pfet_01v8_hvt of that size, and the analog blocks use no hvt device.

Fix: flow/config.mk adds dlygate4sd3_1 to the flow's unused cells. Hold repair now takes a clkdlybuf4s50_1, the slack is unchanged (worst hold 0.105 ns, fast corner), and the logic draws 0.0003 uA at ss_hot and 0.0003 uA at ss_cold (doc/sequencer.md).
