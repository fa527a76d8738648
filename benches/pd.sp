Power-down current of the macro with its routed sequencer, en low and the clock running

.include $ROOT/benches/input_network.spice

* SUPPLY
vsup vdd 0 {vdd}

* DEVICE UNDER TEST
xdut vdd 0 g_p g_n s_p s_n rfout_p rfout_n iref clk en trim0 trim1 trim2 trim3
+ tsel0 tsel1 lin lin_trim0 lin_trim1 lin_trim2 atest ready nemwakelna

* COILS AND GATE RESISTANCE
xin rfin_p rfin_n g_p g_n s_p s_n 0 input_network
xllp vdd rfout_p coil l=3n
xlln vdd rfout_n coil l=3n

* RF PORT
rsrc_p emf_p rfin_p 50 temp=16.85
rsrc_n emf_n rfin_n 50 temp=16.85
rdc_p emf_p 0 1g
rdc_n emf_n 0 1g
vemf emf_p emf_n 0

* LOADS
* mixer on rfout, tester on atest, one SoC input on ready
cmix_p rfout_p 0 150f
cmix_n rfout_n 0 150f
cpad atest 0 2p
rpad atest 0 1meg
cready ready 0 5f

* REFERENCE OFF
* the 10 MOhm shunt stands for the reference's own source impedance
iiref 0 iref 0
rref iref 0 10meg

* CONTROLS
* trim code 7 is tied to vdd, so any current into the trim pins counts in idd
rtrim0 vdd trim0 1k
rtrim1 vdd trim1 1k
rtrim2 vdd trim2 1k
rtrim3 trim3 0 1k
rtsel0 tsel0 0 1k
rtsel1 tsel1 0 1k
* The SoC asks for the linearity mode at lin_trim 101, which the sequencer passes
* to the macro while en is low, so power-down is shown with the mode pins high.
rlin vdd lin 1k
rlin_trim2 vdd lin_trim2 1k
rlin_trim1 lin_trim1 0 1k
rlin_trim0 vdd lin_trim0 1k
ven en_source 0 0
ren en_source en 1k

* CLOCK
vclk clk_source 0 pulse(0 {vdd} 0 1n 1n 14.625n 31.25n)
rclk clk_source clk 50

.control
set num_threads=1

* AVERAGE OVER 16 CLOCK PERIODS AFTER 200 NS
* A failed meas keeps the value set before it, so impossible values are set
* first and checked afterwards.
tran 100p 700n
let supply_mean = 1
let vref_mean = 1e3
meas tran supply_mean avg i(vsup) from=200n to=700n
meas tran vref_mean avg v(iref) from=200n to=700n
if time[length(time)-1] < 700n
  echo "Error: the transient ends before its averaging window"
end
if supply_mean >= 0
  echo "Error: no supply current was measured"
end
if vref_mean > 10
  echo "Error: no reference pin voltage was measured"
end

* FIGURES
* idd_ua is the macro's whole supply current, analog and logic
* iref_na is the current that leaves the reference pin into its 10 MOhm shunt
let idd_ua = -supply_mean*1e6
let iref_na = vref_mean/10e6*1e9
print idd_ua
print iref_na

* MODE PINS
* the macro's lin_on and lin_code must be the held 1 and 101, or the figure is not in the mode
let supply_v = -1
let lin_on_v = -1
let lin_code2_v = -1
let lin_code1_v = 1e3
let lin_code0_v = -1
meas tran supply_v avg v(vdd) from=200n to=700n
meas tran lin_on_v avg v(xdut.lin_on) from=200n to=700n
meas tran lin_code2_v avg v(xdut.lin_code2) from=200n to=700n
meas tran lin_code1_v avg v(xdut.lin_code1) from=200n to=700n
meas tran lin_code0_v avg v(xdut.lin_code0) from=200n to=700n
if supply_v < 1
  echo "Error: no supply voltage was measured"
end
if lin_on_v < 0.9*supply_v
  echo "Error: lin_on is not high in power-down"
end
if lin_code2_v < 0.9*supply_v
  echo "Error: lin_code2 is not high in power-down"
end
if lin_code1_v > 0.1*supply_v
  echo "Error: lin_code1 is not low in power-down"
end
if lin_code0_v < 0.9*supply_v
  echo "Error: lin_code0 is not high in power-down"
end
.endc
