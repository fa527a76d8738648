.subckt lna_bias iref vb det vaux bias_on boost sel_det lin_on lin_code0 lin_code1 lin_code2 vdd vss

* REFERENCE
* two fingers of 2.5 um against the input pair's 88 of 3 um, so each side runs at 52.8 times
* iref (2.64 mA); the extra current over a ratio of 44 buys noise figure margin at ss_hot.
* The drain stays on the SoC's pin and the vb amplifier closes the diode, so the amplifier's
* offset moves the drain and not the ratio.
xmref iref vb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2.5 nf=1 ad=0.3625 as=0.3625 pd=2.79 ps=2.79 mult=2 m=2
* dummy units at the ends of the drawn array of reference, boost, replica and offset units
xmdummy vss vss vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2.5 nf=1 ad=0.3625 as=0.3625 pd=2.79 ps=2.79 mult=3 m=3

* vb AMPLIFIER
* The sense device on the reference drain drives a pfet mirror into a diode on vb. Both sit at
* the reference's gate level, so neither needs a tail, and the loop starts as soon as iref lifts
* the drain. 16 um at 0.5 um draw about 100 uA a branch at tt, which holds vb under 150 ohm at
* 10 MHz; the loop gain does not depend on the branch current, so the margin holds when
* fast-charge loads vb. At 0.5 um the sense and diode drains' different levels move the
* reference drain by 12 mV at most (ss_cold).
xvbs vbm iref vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=4 m=4
xvbd vbm vbm vdd vdd sky130_fd_pr__pfet_01v8 l=0.35 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xvbo vb vbm vdd vdd sky130_fd_pr__pfet_01v8 l=0.35 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xvbk vb vb vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=4 m=4

* vb LOOP COMPENSATION
* The reference drain is the dominant pole, about 0.8 pF. The zero of the 3 kOhm in series
* holds the phase margin when fast-charge puts some 5 pF of gate nodes on vb.
xrcvb iref vbc vss sky130_fd_pr__res_high_po w=1 l=8
xccvb vbc vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* POWER-DOWN
* pfets of 0.35 um, because at 0.15 um the off boost source alone leaked 0.47 uA at ff_hot
xpdi1n bias_off bias_on vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdi1p bias_off bias_on vdd vdd sky130_fd_pr__pfet_01v8 l=0.35 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpd vb bias_off vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdr iref bias_off vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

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
xmdet detsink vb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdetsw det sel_det detsink vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* DETECTOR PARK
* Unless the tester reads the detector, the leg is cut and det is held at vdd, so the
* followers stay off in both modes. On peaks they add an IM3 product near -73 dBc at -32 dBm
* a tone to the outputs, which partly cancelled the stage's own and bent the IM3 slope.
xdpark det sel_det vdd vdd sky130_fd_pr__pfet_01v8 l=0.35 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LINEARITY MODE ENABLE
* lin_on and bias_on, a static NAND and inverter with 0.35 um pfets
xlen1n lin_off lin_on lin_mid vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlen2n lin_mid bias_on vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlen1p lin_off lin_on vdd vdd sky130_fd_pr__pfet_01v8 l=0.35 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlen2p lin_off bias_on vdd vdd sky130_fd_pr__pfet_01v8 l=0.35 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xleni1n lin_en lin_off vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xleni1p lin_en lin_off vdd vdd sky130_fd_pr__pfet_01v8 l=0.35 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* AUXILIARY REPLICA LEG
* one finger of the reference's 2.5 um, so 25 uA, into a pfet mirror of four; the switch
* sits at the drain so that the leg's gate sees vb alone
xmrep repd vb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2.5 nf=1 ad=0.3625 as=0.3625 pd=2.79 ps=2.79
xrepsw pgate lin_en repd vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpd pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmpo xdrain pgate vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 mult=4 m=4
xpoff pgate lin_en vdd vdd sky130_fd_pr__pfet_01v8 l=0.35 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* OFFSET REFERENCE
* Four fingers of 2.5 um take the mirror's 100 uA less the offset current at the reference's
* density, so xgate sits near vb, and vaux lies below xgate by the offset current through the
* resistor. A step of one sink unit, 3.1 uA through 3.9 kOhm at tt, is 14 mV with the
* reference's own share, which moves the auxiliary device's weak-inversion current by about 1.5
* times. The vaux amplifier closes the device's diode connection.
xmx xdrain xgate vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2.5 nf=1 ad=0.3625 as=0.3625 pd=2.79 ps=2.79 mult=4 m=4
xroff xgate vaux vss sky130_fd_pr__res_high_po w=0.35 l=2.94
xxpd xdrain lin_off vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OFFSET SINKS
* units of 0.5 um from vb: two always on, and one, two and four switched by lin_code0..2.
* Their narrow-width current sets the bias law, and they take the resistor's current at vaux.
* dummy units at the ends of the drawn row of sinks and copies
xsdummy vss vss vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=2 m=2
xsbase vaux vb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=2 m=2
xsw0 vaux lin_code0 sk0 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsk0 sk0 vb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsw1 vaux lin_code1 sk1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2
xsk1 sk1 vb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=2 m=2
xsw2 vaux lin_code2 sk2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4
xsk2 sk2 vb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=4 m=4

* OFFSET COPY
* A copy of the sinks, switched by the same code, sets the resistor's current. Its drains are
* held at vaux by the cascode, whose gate comes from a diode of a quarter of its width on vaux
* at a quarter of its current, because the narrow units move 8 % for 100 mV of drain voltage.
xcbase cn vb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=2 m=2
xcw0 cn lin_code0 ck0 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xck0 ck0 vb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcw1 cn lin_code1 ck1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2
xck1 ck1 vb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=2 m=2
xcw2 cn lin_code2 ck2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4
xck2 ck2 vb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=4 m=4
* low-threshold and wide, because at ss_cold the cascode's gate must stay 0.2 V under vdd
xcc cp cg cn vss sky130_fd_pr__nfet_01v8_lvt l=1 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=4 m=4
xcr cg cg vaux vss sky130_fd_pr__nfet_01v8_lvt l=1 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcpd cg lin_off vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* COPY MIRROR
* Low-threshold pfets, because cp must sit above vaux by the cascode's drop at ss_cold, where a
* standard pfet's diode lies under 0.4 V. 2 um long, because their drains sit at four different
* levels and a 1 um mirror moved vaux by up to 14 mV at ff_hot. Units of 20 um: four into xgate,
* one to the cascode's diode and one into the replica leg's diode, so that the mirror of four into
* xdrain carries 100 uA less the offset current. The standard pfet above cuts them off, because a
* low-threshold pfet at zero gate voltage leaks about 1 nA a um at ff_hot even at 1 um.
xcen cs lin_off vdd vdd sky130_fd_pr__pfet_01v8 l=0.35 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xcmd cp cp cs cs sky130_fd_pr__pfet_01v8_lvt l=2 w=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=4 m=4
xcmo xgate cp cs cs sky130_fd_pr__pfet_01v8_lvt l=2 w=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=4 m=4
xcmc cg cp cs cs sky130_fd_pr__pfet_01v8_lvt l=2 w=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcmr crd cp cs cs sky130_fd_pr__pfet_01v8_lvt l=2 w=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* The switch keeps the replica leg's diode, which its own pull-up lifts to vdd whenever the mode is
* off, from feeding the mirror backwards through its unit: that path drew 66 uA in power-down.
xcrsw pgate lin_en crd vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* COPY START-UP
* The copy and its cascode hold each other off from zero current. While the cascode's gate lies
* under about 0.6 V, the inverter turns on the pull-down on the mirror, which lifts the gate.
* In operation the gate sits 0.2 to 0.8 V under cs, and the 2 um pfet passes a few nA. The
* pull-down is 0.5 um long, because at 0.15 um its surge through the mirror left the
* auxiliary gates 3.2 mV off at release at ss_cold.
xcsp cstart cg cs vdd sky130_fd_pr__pfet_01v8 l=2 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcsn cstart cg vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcs cp cstart vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* vaux AMPLIFIER
* The same shape as vb's, sensing the offset reference's drain, with its lower device's gate on
* xgate so that the reference keeps its drain at its gate. Its offset only moves that drain, so
* 0.15 um serves. 5 um draw about 30 uA a branch at tt and hold vaux under 260 ohm at 10 MHz.
xaxs axm xdrain vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2.5 nf=1 ad=0.3625 as=0.3625 pd=2.79 ps=2.79 mult=2 m=2
xaxd axm axm vdd vdd sky130_fd_pr__pfet_01v8 l=0.35 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xaxo vaux axm vdd vdd sky130_fd_pr__pfet_01v8 l=0.35 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xaxk vaux xgate vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2.5 nf=1 ad=0.3625 as=0.3625 pd=2.79 ps=2.79 mult=2 m=2

* vaux LOOP COMPENSATION
* as for vb, with 2.3 kOhm for the auxiliary gates' load through their bypass
xrcx xdrain xc vss sky130_fd_pr__res_high_po w=1 l=6
xccx xc vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* AUXILIARY BIAS OFF
* 4 um, because in the normal mode it takes the auxiliary MIMs' charge during fast-charge
xvpd vaux lin_off vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends lna_bias
