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
* a few kOhm is plenty into the tester's 2 pF and 1 MOhm
xtdn det sd atest vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtdp det sdb atest vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtvn vb sv atest vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtvp vb svb atest vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ESTIMATED WIRE LOADS
cw_atest atest vss 50f
.ends test_mux
