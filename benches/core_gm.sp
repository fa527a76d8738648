* input pair transconductance of lna_core at 2.44 GHz, outputs held at vdd

* DEVICE UNDER TEST
xdut inp inn outp outn 0 0 vb 0 bias_on fc mute vdd 0 lna_core

* SUPPLY
vsup vdd 0 {vdd}

* BIAS
* the reference diode of lna_bias, two fingers of 2.5 um, fed 50 uA, with its decoupling
iiref vdd vb 50u
xmref vb vb 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2.5 nf=1 ad=0.3625 as=0.3625 pd=2.79 ps=2.79 mult=2 m=2
xcvb vb 0 sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* CONTROLS
vctl_bias_on ctl_bias_on 0 dc {vdd}
rctl_bias_on ctl_bias_on bias_on 1k
vctl_fc ctl_fc 0 dc 0
rctl_fc ctl_fc fc 1k
vctl_mute ctl_mute 0 dc 0
rctl_mute ctl_mute mute 1k

* DIFFERENTIAL DRIVE
* 50 ohm a side; the gate voltage is read at the gate node itself, so the source only sets a level
vsrc_p src_p 0 dc 0 ac 1
vsrc_n src_n 0 dc 0 ac 1 180
rsrc_p src_p inp 50
rsrc_n src_n inn 50

* HELD OUTPUTS
* the current that each cascode draws from vdd flows through a zero-volt source
vout_p vdd outp 0
vout_n vdd outn 0

.control
set num_threads=1
save v(xdut.gp) v(xdut.gn) i(vout_p) i(vout_n) v(vb)
op
let vb_v = v(vb)
let id_ma = 1000 * i(vout_p)
print vb_v
print id_ma
ac lin 1 2.44g 2.44g
let gm_p = 1000 * mag(i(vout_p)) / mag(v(xdut.gp))
let gm_n = 1000 * mag(i(vout_n)) / mag(v(xdut.gn))
let pair_gm_ms = gm_p
let pair_gm_n_ms = gm_n
print pair_gm_ms
print pair_gm_n_ms
.endc
.end
