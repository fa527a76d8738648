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
* About 5 kOhm: the feed sets the common-mode impedance that the pair's second-order products
* at the tone spacing see at the gates, and halving it from 10 kOhm lowers the linearity mode's
* IM3 by 3.5 dB for 0.08 dB of noise figure at ss_hot (doc/gate_feeds.md)
xrb_p vb gp vss sky130_fd_pr__res_high_po w=0.35 l=5.25
xrb_n vb gn vss sky130_fd_pr__res_high_po w=0.35 l=5.25

* INPUT PAIR
* 88 fingers of 3 um at 52.8 times iref, 2.6 mA near an inversion coefficient of 2.5
xm1p dp gp sp vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.435 as=0.435 pd=3.29 ps=3.29 mult=88 m=88
xm1n dn gn sn vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.435 as=0.435 pd=3.29 ps=3.29 mult=88 m=88

* EXPLICIT GATE-SOURCE CAPACITANCE
* 7 um with Lg of 5.8 nH, chosen on the extracted core with the auxiliary pair's load on gp;
* a larger MIM lowers wT and costs noise figure at ss_hot
xcgs_p gp sp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcgs_n gn sn sky130_fd_pr__cap_mim_m3_1 w=7 l=7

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
* shorts each Rb and Rf while fc is high so that vb and vaux charge the gate nodes directly.
* In the normal mode each Ca holds the whole gate voltage, so the gate bypass is two fingers
* of 6 um.
xfci1n fcb fc vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfci1p fcb fc vdd vdd sky130_fd_pr__pfet_01v8 l=0.35 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfci2n fcd fcb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfci2p fcd fcb vdd vdd sky130_fd_pr__pfet_01v8 l=0.35 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfcp vb fcd gp vss sky130_fd_pr__nfet_01v8 l=0.15 w=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xfcn vb fcd gn vss sky130_fd_pr__nfet_01v8 l=0.15 w=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xfap vaux fcd gauxp vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfan vaux fcd gauxn vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* AUXILIARY PAIR
* The source is on vss, so the gate sees gp and not gp less sp. With the source on sp its
* third-order current came out a sixth of the size for the same bias and did not cancel.
* 48 fingers of the pair's 3 um: 16 took 2 dB off IM3 and 96 detuned the input match by
* more than they cancelled
xmap dp gauxp vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.435 as=0.435 pd=3.29 ps=3.29 mult=48 m=48
xman dn gauxn vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.435 as=0.435 pd=3.29 ps=3.29 mult=48 m=48

* AUXILIARY GATE COUPLING AND FEED
* About 2 pF, ten times Ma's gate, because Ma's third-order current goes as the cube of the
* divider. 3 pF gave 1.7 dB more cancellation, but in the normal mode Ca holds the whole gate
* voltage and its charge left the input gates 60 mV short at release at ss_cold. The met3
* plate is on gaux, off the matched gate node. About 10 kOhm, halved with the gate feeds for the
* same common-mode impedance at the tone spacing, still keeps the feed's noise off the gate node;
* the fast-charge bypass above settles it.
xca_p gp gauxp sky130_fd_pr__cap_mim_m3_1 w=31.4 l=31.4
xca_n gn gauxn sky130_fd_pr__cap_mim_m3_1 w=31.4 l=31.4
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
