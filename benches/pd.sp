Power-down current with en low and the clock running

.include $ROOT/spice/nemwakelna.spice
.include $ROOT/benches/fixture.spice
.model wake_seq_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/wake_seq.vvp"] delay=100p
.include $ROOT/benches/wake_seq.spice

* SUPPLY
vsup vdd 0 {vdd}

* REFERENCE OFF
* the 10 MOhm shunt stands for the reference's own source impedance
iiref 0 iref 0
rref iref 0 10meg

* RF SOURCE AT ZERO
vemf emf_p emf_n 0

* CONTROLS
* trim code 7 is tied to vdd, so any current into the trim pins counts in idd
rtrim0 vdd trim0 1k
rtrim1 vdd trim1 1k
rtrim2 vdd trim2 1k
rtrim3 trim3 0 1k
rtsel0 tsel0 0 1k
rtsel1 tsel1 0 1k
ven en_source 0 0
ren en_source en 1k

* CLOCK
vclk clk_source 0 pulse(0 {vdd} 0 1n 1n 14.625n 31.25n)
rclk clk_source clk 50

* The sequencer runs in d_cosim and draws no supply current, so the logic's share
* of the power-down current is not in this figure until the synthesised sequencer
* replaces it.

.control
set num_threads=1

* AVERAGE OVER 16 CLOCK PERIODS AFTER 200 NS
* A failed meas keeps the value set before it, so impossible values are set
* first and checked afterwards.
tran 100p 700n
let idd_mean = 1
let vref_mean = 1e3
meas tran idd_mean avg i(vsup) from=200n to=700n
meas tran vref_mean avg v(iref) from=200n to=700n
if time[length(time)-1] < 700n
  echo "Error: the transient ends before its averaging window"
end
if idd_mean >= 0
  echo "Error: no supply current was measured"
end
if vref_mean > 10
  echo "Error: no reference pin voltage was measured"
end

* FIGURES
* iref_na is the current that leaves the reference pin into its 10 MOhm shunt
let idd_ua = -idd_mean*1e6
let iref_na = vref_mean/10e6*1e9
print idd_ua
print iref_na
.endc
