.subckt peak_det inp inn det vdd vss

* FOLLOWERS
* small gates load the tank with a few fF; the larger side wins on each half cycle
xmfp vdd inp det vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfn vdd inn det vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* HOLD CAPACITOR
* 1 pF against the 25 uA leg keeps the droop near 5 mV a half cycle
xchold det vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* ESTIMATED WIRE LOADS
cw_det det vss 20f
.ends peak_det
