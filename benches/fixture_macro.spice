* DEVICE UNDER TEST
xdut vdd 0 g_p g_n s_p s_n rfout_p rfout_n iref clk en trim0 trim1 trim2 trim3
+ tsel0 tsel1 lin lin_trim0 lin_trim1 lin_trim2 atest ready nemwakelna

* COILS AND GATE RESISTANCE
* the SoC's coils of the datasheet's coil requirement
xin rfin_p rfin_n g_p g_n s_p s_n 0 input_network
xllp vdd rfout_p coil l=3n
xlln vdd rfout_n coil l=3n

* RF PORT
* 50 ohm a side at 290 K, so that the noise figure refers to the standard source temperature
rsrc_p emf_p rfin_p 50 temp=16.85
rsrc_n emf_n rfin_n 50 temp=16.85
rdc_p emf_p 0 1g
rdc_n emf_n 0 1g

* LOADS
* mixer on rfout, tester on atest, one SoC input on ready
cmix_p rfout_p 0 150f
cmix_n rfout_n 0 150f
cpad atest 0 2p
rpad atest 0 1meg
cready ready 0 5f
