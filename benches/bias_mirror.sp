* lna_bias alone: the mirror into one side of the input pair, and vaux at each lin_trim code

* DEVICE UNDER TEST
xdut iref vb det vaux bias_on boost sel_det lin_on lin_code0 lin_code1 lin_code2 vdd 0 lna_bias

* SUPPLY
vsup vdd 0 {vdd}

* REFERENCE CURRENT
iiref 0 iref dc 50u
rref iref 0 10meg

* INPUT PAIR SIDE
* one side of lna_core's pair, 88 fingers of 3 um, its drain held at the cascode's source
xpair dpair vb 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=88 m=88
vpair dhold dpair 0
vdrain dhold 0 0.9

* CONTROLS
* enabled, boost off, detector parked; the mode and the code are parameters for alterparam
.param lin=0 code0=0 code1=0 code2=0
vbias_on bias_on 0 {vdd}
vboost boost 0 0
vsel_det sel_det 0 0
vlin_on lin_on 0 {lin*vdd}
vcode0 lin_code0 0 {code0*vdd}
vcode1 lin_code1 0 {code1*vdd}
vcode2 lin_code2 0 {code2*vdd}

.control
set num_threads=1
save v(vb) v(vaux) i(vpair)

* NORMAL MODE
op
let pair_ma = 1000 * i(vpair)
let vb_v = v(vb)
print pair_ma
print vb_v

* LINEARITY MODE, EACH CODE
alterparam lin=1
alterparam code0=0
alterparam code1=0
alterparam code2=0
reset
op
let pair_lin_ma = 1000 * i(vpair)
print pair_lin_ma
let vaux_code0_v = v(vaux)
let offset_code0_mv = 1000 * (v(vb) - v(vaux))
print vaux_code0_v
print offset_code0_mv
alterparam code0=1
reset
op
let vaux_code1_v = v(vaux)
let offset_code1_mv = 1000 * (v(vb) - v(vaux))
print vaux_code1_v
print offset_code1_mv
alterparam code0=0
alterparam code1=1
reset
op
let vaux_code2_v = v(vaux)
let offset_code2_mv = 1000 * (v(vb) - v(vaux))
print vaux_code2_v
print offset_code2_mv
alterparam code0=1
reset
op
let vaux_code3_v = v(vaux)
let offset_code3_mv = 1000 * (v(vb) - v(vaux))
print vaux_code3_v
print offset_code3_mv
alterparam code0=0
alterparam code1=0
alterparam code2=1
reset
op
let vaux_code4_v = v(vaux)
let offset_code4_mv = 1000 * (v(vb) - v(vaux))
print vaux_code4_v
print offset_code4_mv
alterparam code0=1
reset
op
let vaux_code5_v = v(vaux)
let offset_code5_mv = 1000 * (v(vb) - v(vaux))
print vaux_code5_v
print offset_code5_mv
alterparam code0=0
alterparam code1=1
reset
op
let vaux_code6_v = v(vaux)
let offset_code6_mv = 1000 * (v(vb) - v(vaux))
print vaux_code6_v
print offset_code6_mv
alterparam code0=1
reset
op
let vaux_code7_v = v(vaux)
let offset_code7_mv = 1000 * (v(vb) - v(vaux))
print vaux_code7_v
print offset_code7_mv
.endc
.end
