Wake sequencer alone through its bridges, 32 MHz clock

.param vdd=1.8
.param period=31.25n
.param edge=1n

* SEQUENCER
* The test copies the compiled sequencer beside this deck and replaces $ROOT with the
* project root. ngspice lowercases model parameters, so the module is named relative.
.model wake_seq_cosim d_cosim simulation="ivlng" sim_args=["./wake_seq.vvp"] delay=100p
.include $ROOT/benches/wake_seq.spice

* CLOCK
* rising edges cross mid-supply at k * period + 0.5 ns
vclk clk_source 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
rclk clk_source clk 50

* ENABLE
* first wake 1 ns before a rising edge (124.5 ns), second 1 ns after one (376.5 ns)
ven en_source 0 pwl(0 0 124n 0 125n {vdd} 330n {vdd} 331n 0 376n 0 377n {vdd} 560n {vdd} 561n 0)
ren en_source en 50

* TEST SELECT
* 01 before the first wake, 10 from 300 ns, back to 01 in power-down at 350 ns
vtsel0 tsel0_source 0 pwl(0 {vdd} 300n {vdd} 301n 0 350n 0 351n {vdd})
vtsel1 tsel1_source 0 pwl(0 0 300n 0 301n {vdd} 350n {vdd} 351n 0)
rtsel0 tsel0_source tsel0 50
rtsel1 tsel1_source tsel1 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 600n 0 50p
wrdata wake_seq_cosim.txt clk en tsel0 tsel1 bias_on boost fc mute sel_det sel_vb ready
.endc
.end
