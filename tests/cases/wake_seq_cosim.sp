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

* MODE
* lin and lin_trim are 1 and 101 until 200 ns, 0 and 010 until 450 ns, then 1 and 110, so each
* wake sees a change while en is high and the first power-down after it sees the new value
vlin lin_source 0 pwl(0 {vdd} 200n {vdd} 201n 0 450n 0 451n {vdd})
vlin_trim2 lin_trim2_source 0 pwl(0 {vdd} 200n {vdd} 201n 0 450n 0 451n {vdd})
vlin_trim1 lin_trim1_source 0 pwl(0 0 200n 0 201n {vdd})
vlin_trim0 lin_trim0_source 0 pwl(0 {vdd} 200n {vdd} 201n 0)
rlin lin_source lin 50
rlin_trim2 lin_trim2_source lin_trim2 50
rlin_trim1 lin_trim1_source lin_trim1 50
rlin_trim0 lin_trim0_source lin_trim0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 600n 0 50p
wrdata wake_seq_cosim.txt clk en tsel0 tsel1 lin lin_trim0 lin_trim1 lin_trim2 bias_on boost fc mute sel_det
+ sel_vb ready lin_on lin_code0 lin_code1 lin_code2
.endc
.end
