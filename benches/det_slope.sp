* peak_det slope at the tester's level: det against the differential output amplitude at 2.44 GHz

* SUPPLY
vsup vdd 0 {vdd}

* DEVICES UNDER TEST
* one copy at the output level of a -35 dBm tone (145 mV peak differential), one 10 % above
xlow outp_low outn_low det_low vdd 0 peak_det
xhigh outp_high outn_high det_high vdd 0 peak_det

* DETECTOR LEG
* lna_bias sinks about 30 uA from det while the tester reads it
ileg_low det_low 0 30u
ileg_high det_high 0 30u

* OUTPUTS
* Each output sits at vdd through its load coil (3 nH, Q of 8 at 2.44 GHz), with the tone in
* series. The followers' gates draw a few fF, so the output follows the tone within 0.2 %.
vtone_p_low tone_p_low 0 dc {vdd} sin({vdd} 72.5m 2.44g 0 0 0)
vtone_n_low tone_n_low 0 dc {vdd} sin({vdd} 72.5m 2.44g 0 0 180)
vtone_p_high tone_p_high 0 dc {vdd} sin({vdd} 80m 2.44g 0 0 0)
vtone_n_high tone_n_high 0 dc {vdd} sin({vdd} 80m 2.44g 0 0 180)
lcoil_p_low tone_p_low coil_p_low 3n
rcoil_p_low coil_p_low outp_low 5.75
lcoil_n_low tone_n_low coil_n_low 3n
rcoil_n_low coil_n_low outn_low 5.75
lcoil_p_high tone_p_high coil_p_high 3n
rcoil_p_high coil_p_high outp_high 5.75
lcoil_n_high tone_n_high coil_n_high 3n
rcoil_n_high coil_n_high outn_high 5.75

.control
set num_threads=1
save v(det_low) v(det_high)

* MEAN OVER 40 CARRIER PERIODS
* The hold MIM settles in about ten of its 1 ns time constants. The mean is taken over whole
* periods from 30 ns on, where it moves by under 1 uV from the mean after 80 ns.
tran 2p 46.5n 0 2p
meas tran det_low_mean avg v(det_low) from=30n to=46.3934n
meas tran det_high_mean avg v(det_high) from=30n to=46.3934n
let det_slope_mv_per_mv = (det_high_mean - det_low_mean) / (0.160 - 0.145)
print det_slope_mv_per_mv
.endc
.end
