* INPUT BRIDGE
* one threshold at mid-supply, so the logic never sees an unknown level
aseq_in [clk en tsel1 tsel0 lin lin_trim2 lin_trim1 lin_trim0]
+ [clk_d en_d tsel1_d tsel0_d lin_d lin_trim2_d lin_trim1_d lin_trim0_d] wake_seq_in
.model wake_seq_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p

* SEQUENCER
* The including deck supplies .model wake_seq_cosim d_cosim, with delay=100p and
* the path to the compiled sequencer, because each kind of deck writes that path
* its own way. d_cosim takes the module's inputs and then its outputs, each in
* declaration order with a vector's MSB first, so tsel1 comes before tsel0 and
* lin_code2 before lin_code0.
aseq [clk_d en_d tsel1_d tsel0_d lin_d lin_trim2_d lin_trim1_d lin_trim0_d]
+ [bias_on_d boost_d fc_d mute_d sel_det_d sel_vb_d ready_d lin_on_d lin_code2_d lin_code1_d lin_code0_d]
+ wake_seq_cosim

* OUTPUT BRIDGE
* each block buffers its control pins with its own CMOS inverters, so the
* bridge drives only their gates
aseq_out [bias_on_d boost_d fc_d mute_d sel_det_d sel_vb_d ready_d lin_on_d lin_code2_d lin_code1_d lin_code0_d]
+ [bias_on boost fc mute sel_det sel_vb ready lin_on lin_code2 lin_code1 lin_code0] wake_seq_out
* delays and edges of a small standard cell, set because the XSPICE default
* of 1 ns would shift every edge of the wake sequence
.model wake_seq_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=200p t_fall=200p
