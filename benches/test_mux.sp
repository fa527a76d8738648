vb error of test_mux into the tester load, vb selected and det parked at vdd

* DEVICE UNDER TEST
xdut det vb atest sel_det sel_vb vdd 0 test_mux

* SUPPLY
vsup vdd 0 {vdd}

* INPUTS
* vb at the level that the whole macro's bias bench gives at each corner, picked by supply
* and temperature: 0.768 V at tt, 0.835 V at ss_cold, 0.776 V at ss_hot, 0.715 V at ff_hot
bvb vb 0 v = vdd > 1.9 ? 0.715 : (vdd > 1.7 ? 0.768 : (temper < 0 ? 0.835 : 0.776))
vdet det 0 {vdd}
vsel_det sel_det 0 0
vsel_vb sel_vb 0 {vdd}

* TESTER
rpad atest 0 1meg

.control
op
let vb_v = v(vb)
let atest_v = v(atest)
let err_mv = 1000 * abs(v(atest) - v(vb))
print vb_v
print atest_v
print err_mv
.endc
.end
