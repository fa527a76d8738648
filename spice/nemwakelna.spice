.subckt nemwakelna vdd vss rfin_p rfin_n rfout_p rfout_n iref trim0 trim1 trim2 trim3 atest
+ bias_on boost fc mute sel_det sel_vb lin_on lin_code0 lin_code1 lin_code2 ls_k=0.6

* INPUT MATCH
* Lg and Ls resonate the gate-source capacitance in series with Cin at 2.44 GHz. Ls is one
* centre-tapped coil whose coupled halves give the sources a quarter of the differential
* inductance in common mode, where the pair's products at twice the carrier flow.
xlgp rfin_p lgp coil l=5.8n
xlgn rfin_n lgn coil l=5.8n
xls sp sn vss coil_ct l=1n k={ls_k}

* INPUT PAIR GATE RESISTANCE
* 2.15 ohm from the drawn core at typical sheet and contact resistance, held here because the
* extraction carries no resistance: 0.91 ohm in the poly of 88 fingers of 3 um contacted at both
* ends (Rsh W / (12 L nf)), 0.55 ohm in 264 poly contacts of 145 ohm, and about 0.7 ohm in the
* bars' mcons, the four met2 and met3 gate buses, their vias and the met4 strap. The contact
* and metal shares are folded into the poly's length, so they follow the poly at the corners.
xrgp lgp inp sky130_fd_pr__res_generic_po w=67 l=3
xrgn lgn inn sky130_fd_pr__res_generic_po w=67 l=3

* LOAD COILS
xllp vdd rfout_p coil l=3n
xlln vdd rfout_n coil l=3n

* BLOCKS
xcore inp inn rfout_p rfout_n sp sn vb vaux bias_on fc mute vdd vss lna_core
xbankp rfout_p trim0 trim1 trim2 trim3 vb vdd vss trim_bank
xbankn rfout_n trim0 trim1 trim2 trim3 vb vdd vss trim_bank
xbias iref vb det vaux bias_on boost sel_det lin_on lin_code0 lin_code1 lin_code2 vdd vss lna_bias
xdet rfout_p rfout_n det vdd vss peak_det
xmux det vb atest sel_det sel_vb vdd vss test_mux

* ESTIMATED WIRE LOADS
* routes between the blocks; each block carries its own internal loads
cw_inp inp vss 20f
cw_inn inn vss 20f
cw_bias_on bias_on vss 10f
cw_boost boost vss 10f
cw_fc fc vss 10f
cw_mute mute vss 10f
cw_sel_det sel_det vss 10f
cw_sel_vb sel_vb vss 10f
cw_lin_on lin_on vss 10f
cw_lin_code0 lin_code0 vss 10f
cw_lin_code1 lin_code1 vss 10f
cw_lin_code2 lin_code2 vss 10f
cw_trim0 trim0 vss 15f
cw_trim1 trim1 vss 15f
cw_trim2 trim2 vss 15f
cw_trim3 trim3 vss 15f
.ends nemwakelna
