.subckt lna_core inp inn outp outn sp sn vb vaux bias_on fc mute vdd vss

* INPUT DC BLOCKS
* 4 pF, 16 ohm at 2.44 GHz, absorbed into Lg
* top plate on the gate, so that the met3 plate's capacitance to the substrate loads the input pad
xcin_p1 gp inp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcin_p2 gp inp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcin_p3 gp inp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcin_p4 gp inp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcin_n1 gn inn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcin_n2 gn inn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcin_n3 gn inn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcin_n4 gn inn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* GATE FEEDS
* 10 kOhm keeps the feed's noise under 0.1 dB
xrb_p vb gp vss sky130_fd_pr__res_high_po w=0.35 l=10.5
xrb_n vb gn vss sky130_fd_pr__res_high_po w=0.35 l=10.5

* INPUT PAIR
* 88 fingers of 3 um at 52.8 times iref, 2.6 mA near an inversion coefficient of 2.5
xm1p dp gp sp vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.435 as=0.435 pd=3.29 ps=3.29 mult=88 m=88
xm1n dn gn sn vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.435 as=0.435 pd=3.29 ps=3.29 mult=88 m=88

* EXPLICIT GATE-SOURCE CAPACITANCE
* about 0.35 pF with the drawn core's 50 fF of gate-source wiring, beside the pair's 0.13 pF,
* so that wT*Ls with Ls = 1 nH matches the port at every corner; a larger MIM lowers wT and
* costs noise figure at ss_hot
xcgs_p gp sp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcgs_n gn sn sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* CASCODES
* 64 fingers, two thirds of the input pair, to keep the drain node light
xm3p outp cg dp vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.435 as=0.435 pd=3.29 ps=3.29 mult=64 m=64
xm3n outn cg dn vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.435 as=0.435 pd=3.29 ps=3.29 mult=64 m=64

* CASCODE GATE DRIVE
* every driver pfet in this block is 0.35 um long, because at 0.15 um an off pfet leaks
* about 37 nA a finger at ff_hot and these drivers are static
* cg low with bias_on low keeps both branches off in power-down
* cg is also held low during mute, when the steering cascodes below carry the pair's current
xcgi1n cgm bias_on vss vss sky130_fd_pr__nfet_01v8 l=0.35 w=0.84 nf=1 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
xcgi1m cgb muteb cgm vss sky130_fd_pr__nfet_01v8 l=0.35 w=0.84 nf=1 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
xcgi1p cgb bias_on vdd vdd sky130_fd_pr__pfet_01v8 l=0.35 w=0.84 nf=1 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xcgi1q cgb muteb vdd vdd sky130_fd_pr__pfet_01v8 l=0.35 w=0.84 nf=1 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xcgi2n cg cgb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcgi2p cg cgb vdd vdd sky130_fd_pr__pfet_01v8 l=0.35 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xccg cg vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* FAST-CHARGE BYPASS
* shorts each Rb while fc is high so that vb charges the gate nodes directly
xfci1n fcb fc vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfci1p fcb fc vdd vdd sky130_fd_pr__pfet_01v8 l=0.35 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfci2n fcd fcb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfci2p fcd fcb vdd vdd sky130_fd_pr__pfet_01v8 l=0.35 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfcp vb fcd gp vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfcn vb fcd gn vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* AUXILIARY PAIR
* the source is on vss, not sp: on sp its third-order current adds nearly in quadrature
* with the pair's and leaves IM3 where it was
* 16 fingers of the pair's 3 um, some 0.1 mA a side in weak inversion at the default code;
* 32 fingers took 0.8 dB more off IM3 but cost the normal mode 0.3 dB of noise figure
xmap dp gauxp vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.435 as=0.435 pd=3.29 ps=3.29 mult=16 m=16
xman dn gauxn vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.435 as=0.435 pd=3.29 ps=3.29 mult=16 m=16

* AUXILIARY GATE COUPLING AND FEED
* 1 pF, some twenty times Ma's gate, so the gate sees nearly all of gp; at 0.25 pF the
* mode took only 0.9 dB off IM3 against 2.1 dB. The met3 plate is on gaux, off the matched
* gate node. 10 kOhm with 1 pF settles in about 10 ns, so the fast-charge bypass leaves it out
xca_p gp gauxp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xca_n gn gauxn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xrf_p vaux gauxp vss sky130_fd_pr__res_high_po w=0.35 l=10.5
xrf_n vaux gauxn vss sky130_fd_pr__res_high_po w=0.35 l=10.5

* MUTE
* The pair's current is steered to vdd through a second cascode a side while cg is low, so
* the pair stays biased and its gate charge is undisturbed. Off, the steering devices sit on
* the cascode sources with vdd on their drains, and nothing is left across the outputs.
xmui1n muteb mute vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmui1p muteb mute vdd vdd sky130_fd_pr__pfet_01v8 l=0.35 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmui2n steer muteb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmui2p steer muteb vdd vdd sky130_fd_pr__pfet_01v8 l=0.35 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 10 fingers of 6 um hold dp within 80 mV of its level behind the main cascode
xmsp vdd steer dp vss sky130_fd_pr__nfet_01v8 l=0.15 w=6 nf=1 ad=0.87 as=0.87 pd=6.29 ps=6.29 mult=10 m=10
xmsn vdd steer dn vss sky130_fd_pr__nfet_01v8 l=0.15 w=6 nf=1 ad=0.87 as=0.87 pd=6.29 ps=6.29 mult=10 m=10
* about 20 fF a side, the output capacitance of the former mute switch, so that the tank
* keeps its centre
xcout_p outp vdd sky130_fd_pr__cap_mim_m3_1 w=1.4 l=7.15
xcout_n outn vdd sky130_fd_pr__cap_mim_m3_1 w=1.4 l=7.15

.ends lna_core
