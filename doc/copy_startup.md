# The offset copy's zero-current state

The offset copy's cascode takes its gate from a diode on vaux that the copy's own mirror feeds, and the mirror's diode takes its current through that cascode. With no current anywhere, the cascode's gate sits at vss and nothing turns it on, so the loop has a second stable state. The operating point always found the working state, but the first wake transients did not.

In the first wake_lin runs with the amplifiers (the macro with lna_core and trim_bank extracted, `signoff sim signoff/nemwakelna.toml wake_lin --corner C`, runs w1_wake_lin_ss_cold and w1_wake_lin_ss_hot), the copy never started. With no current in the level-shift resistor vaux sat at the offset reference's gate, the auxiliary gates settled 17 mV below the input gates instead of the code's 135 mV at ss_hot, and the mode's power rose from 8.7 to 12.2 mW there. The auxiliary gates' error at release read 16.1 mV at ss_cold.

A pfet diode of 0.42 um by 2 um from the mirror's source to the cascode's gate, as a start-up current, lifted the gate too slowly: in a scratch transient at ss_cold the copy started 590 ns after enable.

The fix is an inverter on the cascode's gate. While the gate lies under about 0.6 V, the inverter turns on a 0.42 um nfet that pulls the mirror's diode down, the mirror then lifts the gate, and the inverter releases the pull-down. Once the copy runs, the gate sits 0.2 to 0.8 V under the mirror's source, so the inverter's pfet, 2 um long, passes a few nA. With it the copy starts within about 20 ns of enable at ss_cold.

The pull-down's surge, while it runs, drives every output of the mirror at once: more current into the resistor's top, and a quarter of it into the replica leg's diode, which throttles the mirror that feeds the offset reference. With a pull-down of 0.15 um the auxiliary gates' error at release at ss_cold was 3.24 mV (`signoff sim signoff/nemwakelna.toml wake_lin --corner ss_cold`, run c5_wake_lin_ss_cold on commit 2018295), over the 3 mV row. At 0.5 um it is 2.77 mV (run varC_wake_lin_ss_cold, the same netlist as commit 20808e4). A pull-down that lifts the cascode's gate in place of pulling the mirror down, tried in a scratch transient at ss_cold, released as soon as the gate passed the inverter's threshold, and the copy then took some 400 ns to reach its level, because the mirror's 4 pF gate node charged from the copy's own small current.
