.subckt nemwakelna vdd vss rfin_p rfin_n rfout_p rfout_n iref trim0 trim1 trim2 trim3 atest
+ bias_on boost fc mute sel_det sel_vb

* INPUT MATCH
* Lg and Ls resonate the 0.8 pF gate-source capacitance with Cin at 2.44 GHz
xlgp rfin_p lgp coil l=5.4n
xlgn rfin_n lgn coil l=5.4n
xlsp sp vss coil l=1n
xlsn sn vss coil l=1n

* INPUT PAIR GATE RESISTANCE
* Rsh Wf / (12 L nf) for 88 fingers of 3 um at L 0.15 um, contacted at both ends
xrgp lgp inp sky130_fd_pr__res_generic_po w=158.4 l=3
xrgn lgn inn sky130_fd_pr__res_generic_po w=158.4 l=3

* LOAD COILS
xllp vdd rfout_p coil l=3n
xlln vdd rfout_n coil l=3n

* BLOCKS
xcore inp inn rfout_p rfout_n sp sn iref bias_on fc mute vdd vss lna_core
xbankp rfout_p trim0 trim1 trim2 trim3 vdd vss trim_bank
xbankn rfout_n trim0 trim1 trim2 trim3 vdd vss trim_bank
xbias iref det bias_on boost vdd vss lna_bias
xdet rfout_p rfout_n det vdd vss peak_det
xmux det iref atest sel_det sel_vb vdd vss test_mux
.ends nemwakelna
