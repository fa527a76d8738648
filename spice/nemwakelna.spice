.subckt nemwakelna vdd vss g_p g_n s_p s_n rfout_p rfout_n iref clk en trim0 trim1 trim2 trim3
+ tsel0 tsel1 lin lin_trim0 lin_trim1 lin_trim2 atest ready

* ANALOG PART
* The sequencer's layout joins bias_on to en and mute to fc.
xanalog vdd vss g_p g_n s_p s_n rfout_p rfout_n iref trim0 trim1 trim2 trim3 atest
+ en boost fc fc sel_det sel_vb lin_on lin_code0 lin_code1 lin_code2 nemwakelna_analog

* SEQUENCER
* the routed netlist of kit cells from the flow
xseq vdd vss clk en tsel1 tsel0 lin lin_trim2 lin_trim1 lin_trim0 boost fc sel_det sel_vb ready
+ lin_on lin_code2 lin_code1 lin_code0 wake_seq_cells
.ends nemwakelna
