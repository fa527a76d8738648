.subckt nemwakelna_analog vdd vss g_p g_n s_p s_n rfout_p rfout_n iref trim0 trim1 trim2 trim3 atest
+ bias_on boost fc mute sel_det sel_vb lin_on lin_code0 lin_code1 lin_code2

* BLOCKS
xcore g_p g_n rfout_p rfout_n s_p s_n vb vaux bias_on fc mute vdd vss lna_core
xbankp rfout_p trim0 trim1 trim2 trim3 vb vdd vss trim_bank
xbankn rfout_n trim0 trim1 trim2 trim3 vb vdd vss trim_bank
xbias iref vb det vaux bias_on boost sel_det lin_on lin_code0 lin_code1 lin_code2 vdd vss lna_bias
xdet rfout_p rfout_n det vdd vss peak_det
xmux det vb atest sel_det sel_vb vdd vss test_mux

.ends nemwakelna_analog
