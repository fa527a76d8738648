* drain current of the input pair's finger and the auxiliary candidates against gate voltage

* SUPPLY
vsup vdd 0 {vdd}

* REFERENCE DIODE
* the mirror's reference of lna_bias at the SoC's 50 uA, for vb at the corner
iiref vdd vb 50u
xmref vb vb 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2.5 nf=1 ad=0.3625 as=0.3625 pd=2.79 ps=2.79 mult=2 m=2

* CASCODE REPLICA
* one cascode finger at its share of 2.64 mA, gate at vdd, sets the pair's drain voltage
icas dcas 0 41.25u
xmcas vdd vdd dcas 0 sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.435 as=0.435 pd=3.29 ps=3.29

* SWEPT DEVICES
* one input pair finger, and one finger of each auxiliary length, every drain held at the
* replica's drain voltage through its own zero-volt source
vgate gate 0 dc 0.5
vdrain drain 0 dc 1
vmain drain dmain 0
xmain dmain gate 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.435 as=0.435 pd=3.29 ps=3.29
vaux15 drain daux15 0
xaux15 daux15 gate 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.145 as=0.145 pd=2.29 ps=2.29
vaux50 drain daux50 0
xaux50 daux50 gate 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=1 nf=1 ad=0.145 as=0.145 pd=2.29 ps=2.29

* KNOWN CUBIC
* 1 mA/V^3 times the cube of the gate voltage, to check the derivative on the same sweep
vcubic drain dcubic 0
bcubic dcubic 0 i = 1m * v(gate) * v(gate) * v(gate)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option reltol=1e-7 abstol=1e-16 vntol=1e-10
op
let vb_v = v(vb)
let vds_v = v(dcas)
print vb_v
print vds_v
alter vdrain dc = $&vds_v
dc vgate 0.2 1.1 1m
let imain = i(vmain)
let iaux15 = i(vaux15)
let iaux50 = i(vaux50)
let icubic = i(vcubic)
let vb_sweep = v(vb)
wrdata g3_sweep.txt imain iaux15 iaux50 icubic vb_sweep
.endc
.end
