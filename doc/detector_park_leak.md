# The parked detector leaking into the test pad

Parking the detector holds det at vdd through a small pfet whenever sel_det is low, in power-down too. The test mux's detector gate then has det on one side and atest on the other, and its off pfet, 16 um wide and 0.15 um long, passed 0.33 uA from det into the pad's 1 MOhm at ff_hot. `make datasheet` on commit 451828e read 0.338 uA of power-down current at ff_hot (run datasheet_pd_ff_hot), against 0.0099 uA for the first revision: within the 2 uA limit, but 34 times more. An operating point of that deck, with every device's drain current listed, named the parking pfet and the mux's pfet as the only devices above 0.5 nA.

The mux's detector pfet is now 0.35 um long. The same deck then draws 0.0061 uA, and the pd bench reads 0.0107 uA at ff_hot (`signoff sim signoff/nemwakelna.toml pd --corner ff_hot`, run k1_pd_ff_hot). The detector's reading at the pad moves little: 0.216 mV for 0.1 dB of output at tt against 0.221 mV before (model bench, runs k1_model_tt and datasheet_model_tt), and the tester's pick is unchanged at tt and ss_cold (runs k1_model_tt and k1_model_ss_cold).
