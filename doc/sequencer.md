# Wake sequencer

The sequencer (rtl/wake_seq.sv) wakes the LNA from clk, en and tsel. En is asynchronous and en low is the reset. With en high through the supply ramp, ready can rise before the supply is in range, fast-charge does not run, and the mode latch can hold the linearity mode with lin low until en first falls, so en must be low while vdd ramps up. While en is low every output is low and the flops are held cleared. When en rises, bias_on, boost, fc and mute rise at once. A two-flop synchroniser on the gated clock then starts a two-bit Gray counter, so one flop changes per clock and no decoded output can glitch.

| Counter | boost | fc, mute | ready |
|---|---|---|---|
| 00 (start) | 1 | 1 | 0 |
| 01 (boost off) | 0 | 1 | 0 |
| 11 | 0 | 1 | 0 |
| 10 (release, held) | 0 | 0 | 1 |

bias_on is en, and sel_det and sel_vb decode tsel (01 and 10) while en is high. The first counted edge is the first rising clk edge after en, and the release comes four edges later, so en to ready is 4 to 5 clock periods, 125 to 156.25 ns at 32 MHz. Boost falls two periods before the release, 62.5 to 93.75 ns after en, so the reference (within 1 % of 50 uA by 60 ns after en) has settled when vb is left to its own diode. The second period lets the gate nodes and the auxiliary MIMs, which in the normal mode hold the whole gate voltage, follow vb's step at the boost's removal before the mute falls.

## Mode latch

The SoC selects the linearity mode with lin and its auxiliary bias code with lin_trim[2:0]. Four latches, transparent while en is low, pass them to the macro as lin_on and lin_code[2:0] and hold them while en is high. A change therefore takes effect at the next wake, behind fast-charge and the mute. Changing the auxiliary bias of a running stage would pull the gate node through the auxiliary coupling capacitor, a dip in gain of some 4 dB for about 55 ns with ready high.

| Input | Output | en low | en high |
|---|---|---|---|
| lin | lin_on | follows lin | lin at en's rise |
| lin_trim[2:0] | lin_code[2:0] | follows lin_trim | lin_trim at en's rise |

The outputs are not gated by en. In power-down bias_on is low, which pulls the auxiliary bias to vss whatever lin_on is. The SoC must hold lin and lin_trim steady from before en rises until en falls. They are static configuration, so the SDC times no path from them.

## Clock gate

The clock runs in power-down, so whatever clk reaches toggles there. We gate clk with `clk | ~en`, one sky130_fd_sc_hd__or2b_1 with clk on its A pin, and nothing else sits on clk. With en low the gate's output and the whole gated clock tree sit high, so clk moves one input of one cell. With en high the gate passes clk.

En rising gives the gated clock at most a falling edge, because the gate's output is already high. The flops see their first rising edge at the next clk edge, as they would behind a latch clock gate, so the release window is the same as with a latch gate. An en that rises just before a clk edge leaves a narrow low pulse on the gated clock, and that edge may be missed by sync[0] or make it metastable. The second flop absorbs this, and the release then comes one period later, just past 156.25 ns by the pulse's width. En falling while clk is low gives a rising edge at the same moment as the asynchronous clear, which wins in every flop.

The RTL places the kit cell by name under `SYNTHESIS`, because a trial synthesis of the `assign` alone mapped it to a nand2b_1 with clk on its inverting input A_N. That inverter would toggle in power-down, about 0.47 uA by the Liberty below. Simulation uses the `assign`.

### Power-down budget

The gate was chosen before synthesis from the ff Liberty at 100 C and 1.95 V (sky130_fd_sc_hd__ff_100C_1v95), with clk at 32 MHz, en low and the pd bench's 1 ns clock edge (0.6 ns between 20 and 80 %). The clock pin's share is its internal rise plus fall energy per cycle, times 32 MHz, over 1.95 V. The flops' clocks are static behind every one of these gates.

| Item | dlclkp_1 latch gate | and2_0, clk & en | or2b_1, clk \| ~en |
|---|---|---|---|
| Clock pin (uA) | 0.82 (0.51 at a 10 ps edge) | 0.010 | 0.0003 |
| Gate leakage (uA) | 0.013 | 0.004 | 0.003 (states with en low) |
| Four dfrtp_1 flops (uA) | 0.073 | 0.073 | 0.073 |
| About eight decode and counter gates (uA) | 0.03 | 0.03 | 0.03 |
| Logic in all (uA) | 0.94 | 0.12 | 0.11 |
| Release after en at 32 MHz (ns) | 125 to 156.25 | 109.4 to 156.25 | 125 to 156.25 |

The latch gate alone misses the 0.5 uA aimed at for the logic. The AND meets it, but en rising while clk is high makes a runt rising edge at en that sync[0] can count, so the release could come up to half a period early, where the gate error at release has not been checked. The OR keeps the window at about a tenth of the aim.

After the flow the routed netlist holds 20 logic cells and 30 taps. Its Liberty leakage at the same corner sums to 0.142 uA, with the clock pin's 0.0003 uA on top. The kit's SPICE models, with junction areas, leak far less than the Liberty says. In a one-off run of single extracted cells at ff, 1.95 V and 100 C (a scratch deck, not kept), an inv_1 with its input high drew 0.19 nA against 8.7 nA in the Liberty, and a dfrtp_1 held in reset 0.6 nA against 18 nA. The dynamic share agreed: a dlclkp_1 with clk running and its gate low drew 0.76 uA.

## Flow

flow/run.sh runs the stock OpenROAD flow ($FLOW_HOME, platform sky130hd) on rtl/wake_seq.sv into build/flow, with flow/config.mk and flow/wake_seq.sdc. `make flow` runs it and writes the cell netlist for the pd bench. Nothing of the flow is copied into the repository.

| Setting | Value |
|---|---|
| Timing corners | slow: ss_n40C_1v60, fast: ff_n40C_1v95 (ss at -40 C is the slower ss view) |
| Clock | clk, 31.25 ns, uncertainty 0.25 ns setup and 0.1 ns hold, propagated once the tree is built |
| Derate | 5 % (`set_timing_derate -early 0.95`, `-late 1.05`) |
| Inputs and outputs | en and tsel at 2 ns after clk, outputs 2 ns before the next edge with 20 fF |
| Mode inputs | lin and lin_trim false paths, static configuration |
| Hold repair | HOLD_SLACK_MARGIN 0.1 ns, timing repaired after the tree with the tree's latencies |
| Clock tree | built on the gated clock alone (`-clk_nets gated_clk`), clkbuf_2, no port buffers |
| Cells left out | dlygate4sd3_1 (doc/delay_cell_leakage.md) |
| Floorplan | 60 um square die, about 10 % of the core in cells |

En is timed as if the SoC launched it from clk. This times the gate's enable against clk (the gating check at the OR), and en as the flops' clear (recovery and removal). An en with no relation to clk is left to the synchroniser. Yosys maps the mode latch to four dlxtn_1, whose GATE_N is en. No clock reaches them, so OpenSTA reports their four D pins and the four mode outputs as unconstrained endpoints, which is intended. After the route flow/final.tcl writes the worst slack at each corner and a netlist that keeps taps, decaps and fill with their supplies.

The flow bench (flow/report.py) reads the slack report, the detailed route's violation count and the final netlist. It fails if a report is missing or unread, and if clk reaches anything other than the gate's A pin.

| Figure, `make flow` and `signoff sim signoff/nemwakelna.toml flow`, 2026-12-24, with the mode latch | slow | fast |
|---|---|---|
| Setup slack (ns), the gating check at the OR | 13.374 | 13.374 |
| Hold slack (ns), sync[0] to sync[1] | 0.610 | 0.109 |
| Detailed-route violations | 0 | |
| Cells on clk | 1 (or2b_1, A) | |

The rows seq_routed, seq_setup and seq_hold take the worst of the two corners: 0 violations, 13.374 ns and 0.109 ns. The netlist holds four dfrtp_1, four dlxtn_1 of the mode latch, the or2b_1 gate, three clkbuf_2 of the gated clock tree, one clkdlybuf4s50_1 that hold repair put on en, eleven logic gates and ties, 30 taps and no decaps.

## Testbench and reset test

The seq bench (benches/seq.py) compiles the RTL with Icarus in its run folder and runs two testbenches.

tb/wake_seq_tb.sv runs the sequencer inside the real-number model (model/nemwakelna_model.sv) with the model's tt parameters, a 5 mV EMF at 2.44 GHz and trim code 7. It counts failed checks and prints `failures = N`. For en 1 ns before and 1 ns after a rising clk edge, and for 32 phases of en over one period, it checks:

- every output low and unchanged with en low and the clock running, for every tsel code, and vout at 0
- bias_on, boost, fc and mute high and ready low right after en rises, and vout at 0 while muted
- the release within 4 to 5 periods of en and at exactly the edge that the phase gives, fc and mute falling with it, and boost falling two periods before
- no output change after the release with en high, and the tsel decode there
- the model's vout at the first clk edge after ready within 1 dB of its value twelve periods later
- every output low and vout at 0 right after en falls, at a phase that differs from case to case
- lin_on and lin_code following lin and lin_trim through all 16 values with en low
- lin_on and lin_code equal to the value present at en's rise, which is set 0.01 ns before en and inverted 0.01 ns after it, and unmoved while lin and lin_trim step through all 16 values during the count and again after the release, with no other output moving then

Each wake holds a different mode value, so every value of lin and lin_trim is held at least twice.

tb/wake_seq_reset_tb.sv runs five sequencers and prints `unknown_outputs = N`, the output bits (eleven, with lin_on and lin_code) that are ever x or z after their case's reset. It looks at every output on each change and every 0.25 ns from the time step after the reset. The cases are en low from time zero and never falling before the first wake, every input unknown until en falls (lin and lin_trim are driven from that moment), en high from time zero with the flops and the mode latch unknown, and en falling mid-count with the clock stopped high and stopped low. Each case then wakes and resets again.

| Figure, `signoff sim signoff/nemwakelna.toml seq`, 2026-12-24, with the mode latch | Value |
|---|---|
| failures | 0 |
| unknown_outputs | 0 |
| Release, en 1 ns before an edge (ns) | 126.000 |
| Release, en 1 ns after an edge (ns) | 155.250 |
| Release over the phase sweep (ns) | 125.977 to 156.250 |
| vout at the first edge after ready, of settled | 1.0000 |

The model's envelope settles in a few ns, so the last check has a wide margin on this model. The planted fault tests/faults/counter_short.patch skips the counter's first state. Applied to a scratch copy of rtl/, tb/, model/ and benches/ with the mode latch in, the seq bench printed `failures = 67` and `unknown_outputs = 0`, with every case releasing one period early. signoff's own fault run was not made here. Two scratch edits of the latch (not kept) were also run: a latch open at every time gave `failures = 170`, and one open while clk is low gave `failures = 1152`.

## Power-down with the routed sequencer

The pd bench (benches/pd.sp) runs the routed sequencer as transistors, with clk at 32 MHz through 50 ohm and en low through 1 kOhm. The SoC's lin is high and lin_trim is 101, so the macro's lin_on and lin_code pins carry the mode from the sequencer's open latch, and the deck fails unless they sit at 1 and 101. flow/cell_netlist.py turns the flow's netlist into the subcircuit wake_seq_cells at build time (build/wake_seq_cells.spice, not committed). Each kit cell in it has a `[[cell]]` entry with `parasitics = "c"` in flow/sequencer_cells.toml, which signoff/nemwakelna.toml and crossings/nemwakelna.toml include, so signoff simulates it as extracted from the kit's layout, with junction areas. Taps stay in, and fill cells, which hold no device, are left out. The writer stops if the netlist holds a cell without such an entry. When the boost moved to two cycles before release, the flow mapped the new decode to sky130_fd_sc_hd__nor3b_2 in place of nor2b_1, and the build stopped at that check until the list followed. A change of the RTL can change the cell list, so the list is read again after each one. The sequencer's layout joins bias_on to en and mute to fc, so the deck places the macro with those nets rather than through benches/fixture.spice. Its mixer loads, tester pad, reference and trim pins are the fixture's.

The logic has its own supply source at {vdd}. logic_ua is its current, analog_ua that of the rest, and idd_ua their sum, averaged over 16 clock periods.

| `signoff sim signoff/nemwakelna.toml pd --corner ...`, 2026-12-24, lin high, lin_trim 101 | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| analog_ua | 0.00036 | 0.00027 | 0.00081 | 0.0045 |
| logic_ua | 0.00044 | 0.00033 | 0.00039 | 0.0039 |
| idd_ua | 0.00080 | 0.00060 | 0.0012 | 0.0084 |

lna_core and trim_bank are extracted, the other analog blocks are schematic and the sequencer's cells are extracted from the kit's layouts. The pd_current row (2 uA at ff_hot) is met by a wide margin, and the logic draws 46 % of the total there. The four latches add 0.001 uA of logic current at ff_hot against the run before them (0.0029 uA). In these runs the macro's mode pins still drive no block, because lna_bias has no auxiliary bias yet, so the analog share in the mode is the normal mode's and the run must be repeated once lna_bias takes lin_on and lin_code.

A one-off copy of this deck at tt with en raised at 48 ns (not kept) checked the cell netlist's wiring: ready rose 141 ns after en, boost fell 31.4 ns before it, and sel_det followed tsel = 01. The wake bench still runs the RTL in d_cosim. The wake bench at tt gave the same figures after the change of gate (`signoff sim signoff/nemwakelna.toml wake --corner tt`: release at 126.3 and 155.6 ns, wake 158.2 ns, 19.20 dB, 10.00 mW).
