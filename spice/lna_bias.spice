.subckt lna_bias vb det bias_on boost vdd vss

* REFERENCE DIODE
* two fingers of 2.5 um against the input pair's 88 of 3 um, so each side runs at 52.8 times
* iref (2.64 mA); the extra current over a ratio of 44 buys noise figure margin at ss_hot
xmref vb vb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2.5 nf=1 ad=0.3625 as=0.3625 pd=2.79 ps=2.79 mult=2 m=2
xcvb vb vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* POWER-DOWN
* pfets of 0.35 um, because at 0.15 um the off boost source alone leaked 0.47 uA at ff_hot
xpdi1n bias_off bias_on vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdi1p bias_off bias_on vdd vdd sky130_fd_pr__pfet_01v8 l=0.35 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpd vb bias_off vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* FAST-CHARGE BOOST
* 20 fingers of the reference's 2.5 um at about ten times iref hold its current density,
* so vb starts near its final value when the boost is removed
xbi1n boostb boost vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbi1p boostb boost vdd vdd sky130_fd_pr__pfet_01v8 l=0.35 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbi2n boostd boostb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbi2p boostd boostb vdd vdd sky130_fd_pr__pfet_01v8 l=0.35 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbsrc bfeed boostb vdd vdd sky130_fd_pr__pfet_01v8 l=0.35 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xrboost bfeed vb vss sky130_fd_pr__res_high_po w=1 l=5.3
xbsw vb boostd bdrain vss sky130_fd_pr__nfet_01v8 l=0.15 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmboost bdrain vb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2.5 nf=1 ad=0.3625 as=0.3625 pd=2.79 ps=2.79 mult=20 m=20

* DETECTOR BIAS LEG
* one finger of 3 um, about 30 uA for the peak detector's followers
xmdet det vb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* ESTIMATED WIRE LOADS
cw_vb vb vss 30f
cw_bfeed bfeed vss 5f
cw_bdrain bdrain vss 10f
.ends lna_bias
