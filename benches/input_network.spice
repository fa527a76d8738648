.subckt input_network rfin_p rfin_n g_p g_n s_p s_n vss ls_k=0.6

* COILS
* Lg and Ls resonate the gate-source capacitance in series with Cin at 2.44 GHz. Ls is one
* centre-tapped coil whose coupled halves give the sources a quarter of the differential
* inductance in common mode, where the pair's products at twice the carrier flow.
xlgp rfin_p lgp coil l=5.8n
xlgn rfin_n lgn coil l=5.8n
xls s_p s_n vss coil_ct l=1n k={ls_k}

* INPUT PAIR GATE RESISTANCE
* 2.15 ohm from the drawn core at typical sheet and contact resistance, held here because the
* extraction carries no resistance: 0.91 ohm in the poly of 88 fingers of 3 um contacted at both
* ends (Rsh W / (12 L nf)), 0.55 ohm in 264 poly contacts of 145 ohm, and about 0.7 ohm in the
* bars' mcons, the four met2 and met3 gate buses, their vias and the met4 strap. The contact
* and metal shares are folded into the poly's length, so they follow the poly at the corners.
xrgp lgp g_p sky130_fd_pr__res_generic_po w=67 l=3
xrgn lgn g_n sky130_fd_pr__res_generic_po w=67 l=3
.ends input_network
