.subckt trim_bank out trim0 trim1 trim2 trim3 vb vdd vss

* FIXED TANK CAPACITANCE
* sets the resonance at 2.44 GHz near code 7 with the stage and mixer loads
xc0 out vss sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95

* UNIT CAPACITORS
* 32 fF units, each about 1 % of the tank's frequency
xu0 out b0 sky130_fd_pr__cap_mim_m3_1 w=3.85 l=3.85
xu1a out b1 sky130_fd_pr__cap_mim_m3_1 w=3.85 l=3.85
xu1b out b1 sky130_fd_pr__cap_mim_m3_1 w=3.85 l=3.85
xu2a out b2 sky130_fd_pr__cap_mim_m3_1 w=3.85 l=3.85
xu2b out b2 sky130_fd_pr__cap_mim_m3_1 w=3.85 l=3.85
xu2c out b2 sky130_fd_pr__cap_mim_m3_1 w=3.85 l=3.85
xu2d out b2 sky130_fd_pr__cap_mim_m3_1 w=3.85 l=3.85
xu3a out b3 sky130_fd_pr__cap_mim_m3_1 w=3.85 l=3.85
xu3b out b3 sky130_fd_pr__cap_mim_m3_1 w=3.85 l=3.85
xu3c out b3 sky130_fd_pr__cap_mim_m3_1 w=3.85 l=3.85
xu3d out b3 sky130_fd_pr__cap_mim_m3_1 w=3.85 l=3.85
xu3e out b3 sky130_fd_pr__cap_mim_m3_1 w=3.85 l=3.85
xu3f out b3 sky130_fd_pr__cap_mim_m3_1 w=3.85 l=3.85
xu3g out b3 sky130_fd_pr__cap_mim_m3_1 w=3.85 l=3.85
xu3h out b3 sky130_fd_pr__cap_mim_m3_1 w=3.85 l=3.85

* SWITCHES
* one 4 um finger per unit, about 100 ohm against the unit's 2 kOhm
xs0 b0 t0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs1 b1 t1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=0.58 as=0.58 pd=4.29 ps=4.29 mult=2 m=2
xs2 b2 t2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=0.58 as=0.58 pd=4.29 ps=4.29 mult=4 m=4
xs3 b3 t3 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=0.58 as=0.58 pd=4.29 ps=4.29 mult=8 m=8

* OFF-STATE DRAIN BIAS
* An off switch's drain is held at vb, not vdd, because its MIM carries most of the
* output swing onto it: from vdd it peaked at 2.32 V at -20 dBm and ff_hot. Two nfets
* select vb or vss for each bit, so the bias draws no current from vb.
xh0 bias0 tb0 vb vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl0 bias0 t0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh1 bias1 tb1 vb vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl1 bias1 t1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh2 bias2 tb2 vb vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl2 bias2 t2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh3 bias3 tb3 vb vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl3 bias3 t3 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr0 bias0 b0 vss sky130_fd_pr__res_high_po w=0.35 l=50
xr1 bias1 b1 vss sky130_fd_pr__res_high_po w=0.35 l=50
xr2 bias2 b2 vss sky130_fd_pr__res_high_po w=0.35 l=50
xr3 bias3 b3 vss sky130_fd_pr__res_high_po w=0.35 l=50

* BIT BUFFERS
* pfets of 0.35 um, because an off pfet of 0.15 um leaks about 37 nA at ff_hot
xi0n tb0 trim0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi0p tb0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.35 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xj0n t0 tb0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xj0p t0 tb0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.35 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi1n tb1 trim1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi1p tb1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.35 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xj1n t1 tb1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xj1p t1 tb1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.35 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi2n tb2 trim2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi2p tb2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.35 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xj2n t2 tb2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xj2p t2 tb2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.35 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi3n tb3 trim3 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi3p tb3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 l=0.35 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xj3n t3 tb3 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xj3p t3 tb3 vdd vdd sky130_fd_pr__pfet_01v8 l=0.35 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ESTIMATED WIRE LOADS
cw_out out vss 20f
cw_b0 b0 vss 2f
cw_b1 b1 vss 3f
cw_b2 b2 vss 4f
cw_b3 b3 vss 6f
.ends trim_bank
