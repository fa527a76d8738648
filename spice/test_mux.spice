.subckt test_mux det vb atest sel_det sel_vb vdd vss

* SELECT DRIVERS
* pfets of 0.35 um, because an off pfet of 0.15 um leaks about 37 nA at ff_hot
xdi1n sdb sel_det vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdi1p sdb sel_det vdd vdd sky130_fd_pr__pfet_01v8 l=0.35 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdi2n sd sdb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdi2p sd sdb vdd vdd sky130_fd_pr__pfet_01v8 l=0.35 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvi1n svb sel_vb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvi1p svb sel_vb vdd vdd sky130_fd_pr__pfet_01v8 l=0.35 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvi2n sv svb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvi2p sv svb vdd vdd sky130_fd_pr__pfet_01v8 l=0.35 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* TRANSMISSION GATES
* Near mid-rail at ss_cold and 1.62 V both devices sit close to threshold, and a 1/2 um gate
* lost 102 mV of vb into the tester's 1 MOhm. At 8/16 um the loss is 24 mV there, with vb at
* 0.835 V. The detector's pfet is 0.35 um long, because det is parked at vdd whenever the tester
* does not read it, and at 0.15 um the off pfet leaked 0.33 uA from det into the pad's 1 MOhm at
* ff_hot, in power-down too.
xtdn det sd atest vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xtdp det sdb atest vdd sky130_fd_pr__pfet_01v8 l=0.35 w=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xtvn vb sv atest vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xtvp vb svb atest vdd sky130_fd_pr__pfet_01v8 l=0.15 w=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

.ends test_mux
