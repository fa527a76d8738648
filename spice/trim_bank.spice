.subckt trim_bank out trim0 trim1 trim2 trim3 vb vdd vss

* FIXED TANK CAPACITANCE
* Sets the resonance at 2.44 GHz near code 7 with the stage and mixer loads. The bottom
* plate (second terminal) is on vss, which takes its capacitance to substrate.
xc0 out vss sky130_fd_pr__cap_mim_m3_1 w=19.34 l=19.34

* UNIT CAPACITORS
* 32 fF units, each about 1 % of the tank's frequency. The top plate is on out and the
* bottom plate on bK, so the plate's capacitance to substrate is switched with the unit.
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
* Two 4 um fingers per unit, about 50 ohm against the unit's 2 kOhm. With one finger the
* on switches' loss favoured lower codes in the trim search. Both fingers share a drain of
* their own, so every unit sees the same junction, and neighbouring units share a source.
xs0 b0 t0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2 ad=1.6 as=3.2 pd=8.8 ps=17.6
xs1a b1 t1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2 ad=1.6 as=2.4 pd=8.8 ps=13.2
xs1b b1 t1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2 ad=1.6 as=2.4 pd=8.8 ps=13.2
xs2a b2 t2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2 ad=1.6 as=2.4 pd=8.8 ps=13.2
xs2b b2 t2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
xs2c b2 t2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
xs2d b2 t2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2 ad=1.6 as=2.4 pd=8.8 ps=13.2
xs3a b3 t3 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2 ad=1.6 as=2.4 pd=8.8 ps=13.2
xs3b b3 t3 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
xs3c b3 t3 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
xs3d b3 t3 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2 ad=1.6 as=2.4 pd=8.8 ps=13.2
xs3e b3 t3 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2 ad=1.6 as=2.4 pd=8.8 ps=13.2
xs3f b3 t3 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
xs3g b3 t3 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
xs3h b3 t3 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2 ad=1.6 as=2.4 pd=8.8 ps=13.2

* OFF-STATE DRAIN BIAS
* An off switch's drain is held at vb, not vdd, because its MIM carries most of the
* output swing onto it: from vdd it peaked at 2.32 V at -20 dBm and ff_hot. Two nfets
* select vb or vss for each bit, so the bias draws no current from vb. Each bit's
* resistor is two 25 um halves of about 23 kOhm, folded so both heads sit under its switches.
xh0 bias0 tb0 vb vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.126 as=0.21 pd=1.02 ps=1.84
xl0 bias0 t0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.126 as=0.168 pd=1.02 ps=1.64
xh1 bias1 tb1 vb vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.126 as=0.21 pd=1.02 ps=1.84
xl1 bias1 t1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.126 as=0.168 pd=1.02 ps=1.64
xh2 bias2 tb2 vb vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.126 as=0.21 pd=1.02 ps=1.84
xl2 bias2 t2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.126 as=0.168 pd=1.02 ps=1.64
xh3 bias3 tb3 vb vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.126 as=0.21 pd=1.02 ps=1.84
xl3 bias3 t3 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.126 as=0.168 pd=1.02 ps=1.64
xr0a b0 mid0 vss sky130_fd_pr__res_high_po w=0.35 l=25
xr0b mid0 bias0 vss sky130_fd_pr__res_high_po w=0.35 l=25
xr1a b1 mid1 vss sky130_fd_pr__res_high_po w=0.35 l=25
xr1b mid1 bias1 vss sky130_fd_pr__res_high_po w=0.35 l=25
xr2a b2 mid2 vss sky130_fd_pr__res_high_po w=0.35 l=25
xr2b mid2 bias2 vss sky130_fd_pr__res_high_po w=0.35 l=25
xr3a b3 mid3 vss sky130_fd_pr__res_high_po w=0.35 l=25
xr3b mid3 bias3 vss sky130_fd_pr__res_high_po w=0.35 l=25

* BIT BUFFERS
* pfets of 0.35 um, because an off pfet of 0.15 um leaks about 37 nA at ff_hot
xi0n tb0 trim0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.189 as=0.168 pd=1.74 ps=1.64
xi0p tb0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.35 w=0.84 nf=1 ad=0.336 as=0.336 pd=2.48 ps=2.48
xj0n t0 tb0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.189 as=0.168 pd=1.74 ps=1.64
xj0p t0 tb0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.35 w=0.84 nf=1 ad=0.336 as=0.336 pd=2.48 ps=2.48
xi1n tb1 trim1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.189 as=0.168 pd=1.74 ps=1.64
xi1p tb1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.35 w=0.84 nf=1 ad=0.336 as=0.336 pd=2.48 ps=2.48
xj1n t1 tb1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.189 as=0.168 pd=1.74 ps=1.64
xj1p t1 tb1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.35 w=0.84 nf=1 ad=0.336 as=0.336 pd=2.48 ps=2.48
xi2n tb2 trim2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.189 as=0.168 pd=1.74 ps=1.64
xi2p tb2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.35 w=0.84 nf=1 ad=0.336 as=0.336 pd=2.48 ps=2.48
xj2n t2 tb2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.189 as=0.168 pd=1.74 ps=1.64
xj2p t2 tb2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.35 w=0.84 nf=1 ad=0.336 as=0.336 pd=2.48 ps=2.48
xi3n tb3 trim3 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.189 as=0.168 pd=1.74 ps=1.64
xi3p tb3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 l=0.35 w=0.84 nf=1 ad=0.336 as=0.336 pd=2.48 ps=2.48
xj3n t3 tb3 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.189 as=0.168 pd=1.74 ps=1.64
xj3p t3 tb3 vdd vdd sky130_fd_pr__pfet_01v8 l=0.35 w=0.84 nf=1 ad=0.336 as=0.336 pd=2.48 ps=2.48
.ends trim_bank
