.subckt peak_det inp inn det vdd vss

* FOLLOWERS
* small gates load the tank with a few fF; the larger side wins on each half cycle
xmfp vdd inp det vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfn vdd inn det vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DUMMIES
* the outer gates of the drawn row, off with both sides on det, so that each follower sees
* the same poly and diffusion edges
xmdp det vss det vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.53 as=0.56 pd=4.53 ps=4.56
xmdn det vss det vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.53 as=0.56 pd=4.53 ps=4.56

* HOLD CAPACITOR
* 1 pF against the 30 uA leg keeps the droop near 6 mV a half cycle
xchold det vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
.ends peak_det
