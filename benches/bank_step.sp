Trim bank capacitance at out over the 16 codes

* SUPPLY
vsup vdd 0 {vdd}

* DEVICE UNDER TEST
xdut out trim0 trim1 trim2 trim3 vb vdd 0 trim_bank

* OUT HELD AT VDD
* No coil here, so the out node is held at vdd through a DC source and the AC current into
* out per volt of the AC source is the bank's admittance.
vout_dc out_dc 0 {vdd}
vout_ac out out_dc dc 0 ac 1

* BIAS NODE
* 50 uA into a reference diode of two 2.5 um fingers, as in the stage's mirror
ivb 0 vb dc 50u
xref vb vb 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2.5 nf=1 ad=0.3625 as=0.3625 pd=2.79 ps=2.79 mult=2 m=2

* TRIM PINS
vctl_trim0 ctl_trim0 0 dc 0
rctl_trim0 ctl_trim0 trim0 1k
vctl_trim1 ctl_trim1 0 dc 0
rctl_trim1 ctl_trim1 trim1 1k
vctl_trim2 ctl_trim2 0 dc 0
rctl_trim2 ctl_trim2 trim2 1k
vctl_trim3 ctl_trim3 0 dc 0
rctl_trim3 ctl_trim3 trim3 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* SWEEP OF THE CODES
let high = @vsup[dc]
let code = 0
while code < 16
  alter vctl_trim0 dc = (code - 2*floor(code/2))*high
  alter vctl_trim1 dc = (floor(code/2) - 2*floor(code/4))*high
  alter vctl_trim2 dc = (floor(code/4) - 2*floor(code/8))*high
  alter vctl_trim3 dc = floor(code/8)*high
  ac lin 5 2.40g 2.48g
  set code_plot$&code = $curplot
  let code = code + 1
end

* ADMITTANCE OF EACH CODE
let y0 = -{$code_plot0}.i(vout_ac)
let y1 = -{$code_plot1}.i(vout_ac)
let y2 = -{$code_plot2}.i(vout_ac)
let y3 = -{$code_plot3}.i(vout_ac)
let y4 = -{$code_plot4}.i(vout_ac)
let y5 = -{$code_plot5}.i(vout_ac)
let y6 = -{$code_plot6}.i(vout_ac)
let y7 = -{$code_plot7}.i(vout_ac)
let y8 = -{$code_plot8}.i(vout_ac)
let y9 = -{$code_plot9}.i(vout_ac)
let y10 = -{$code_plot10}.i(vout_ac)
let y11 = -{$code_plot11}.i(vout_ac)
let y12 = -{$code_plot12}.i(vout_ac)
let y13 = -{$code_plot13}.i(vout_ac)
let y14 = -{$code_plot14}.i(vout_ac)
let y15 = -{$code_plot15}.i(vout_ac)
wrdata bank_admittance.txt y0 y1 y2 y3 y4 y5 y6 y7 y8 y9 y10 y11 y12 y13 y14 y15
.endc
.end
