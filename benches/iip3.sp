* two-tone intermodulation at 2.435 and 2.445 GHz
.include $ROOT/spice/nemwakelna.spice
.include $ROOT/benches/fixture.spice

* SUPPLY
vsup vdd 0 {vdd}

* TWO TONES
* ngspice 45 reads am(vo vmo vma fm fc), so vmo = 0 leaves exactly two tones of vma/2 at
* fc -/+ fm, rising from zero. Each tone is 15.9 mV of EMF, -35 dBm available from the
* 100 ohm port, in the first run and twice that, -29 dBm, in the second. Lower levels
* read a product near -86 dBc from the off mute pfet at Vds = 0, which grows more slowly
* than the cube of the input and flattens the slope, and higher ones steepen it.
.param tone_vma = 31.81m
vemf emf_p emf_n am(0 0 {tone_vma} 5meg 2.44g)

* REFERENCE CURRENT
iiref 0 iref 50u
rref iref 0 10meg

* STATIC CONTROLS
vctl_bias_on ctl_bias_on 0 dc {vdd}
rctl_bias_on ctl_bias_on bias_on 1k
vctl_boost ctl_boost 0 dc 0
rctl_boost ctl_boost boost 1k
vctl_fc ctl_fc 0 dc 0
rctl_fc ctl_fc fc 1k
vctl_mute ctl_mute 0 dc 0
rctl_mute ctl_mute mute 1k
vctl_sel_det ctl_sel_det 0 dc 0
rctl_sel_det ctl_sel_det sel_det 1k
vctl_sel_vb ctl_sel_vb 0 dc 0
rctl_sel_vb ctl_sel_vb sel_vb 1k

* NORMAL MODE
vctl_lin_on ctl_lin_on 0 dc 0
rctl_lin_on ctl_lin_on lin_on 1k
vctl_lin_code0 ctl_lin_code0 0 dc 0
rctl_lin_code0 ctl_lin_code0 lin_code0 1k
vctl_lin_code1 ctl_lin_code1 0 dc 0
rctl_lin_code1 ctl_lin_code1 lin_code1 1k
vctl_lin_code2 ctl_lin_code2 0 dc 0
rctl_lin_code2 ctl_lin_code2 lin_code2 1k

* TRIM CODE 7
* Code 7 is what the trim search picks at tt, the only corner of this row. Benches share
* no results, and a search here would cost little beside the transient, but it could only
* find the known tt code again.
vctl_trim0 ctl_trim0 0 dc {vdd}
rctl_trim0 ctl_trim0 trim0 1k
vctl_trim1 ctl_trim1 0 dc {vdd}
rctl_trim1 ctl_trim1 trim1 1k
vctl_trim2 ctl_trim2 0 dc {vdd}
rctl_trim2 ctl_trim2 trim2 1k
vctl_trim3 ctl_trim3 0 dc 0
rctl_trim3 ctl_trim3 trim3 1k

* TRANSIENT
* Each run starts from the operating point with the tones rising from zero, and 30 ns
* is ample for the start-up to die out. The measurement takes the last 200 ns, the
* common period of the tones and their IM3 products. A 10 ps step moves IM3 by under
* 0.1 dB against 2.5 ps.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rfout_p) v(rfout_n)
tran 10p 230n 0 10p
let vod = v(rfout_p) - v(rfout_n)
wrdata two_tone_low.txt vod

alterparam tone_vma = 63.47m
reset
tran 10p 230n 0 10p
let vod = v(rfout_p) - v(rfout_n)
wrdata two_tone_high.txt vod
.endc
.end
