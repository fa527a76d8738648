# Macro layout

layout/nemwakelna.py places every drawn block and the sequencer that the stock flow routes, and joins them with straps that the script draws itself. It writes two cells. The analog top (nemwakelna_analog) holds lna_core, both trim banks, lna_bias, peak_det, test_mux, the supply rings and every strap between them, with the sequencer's control nets as pins at the places where the sequencer's pins will lie. The macro (nemwakelna) holds the analog top, the routed sequencer (wake_seq from the flow's GDS), the sequencer's own pin straps and its supply stripes' joints to the rings. layout/abstract.py writes the macro's LEF from its GDS at build time (build/lef/nemwakelna.lef).

The macro is 207.0 by 301.0 um (62 307 um^2). signoff/macro.toml judges it: DRC in KLayout and Magic, LVS of the analog top against spice/nemwakelna_analog.spice and of the macro against spice/nemwakelna.spice (the analog top and the sequencer's routed netlist of kit cells), the extraction, the abstract, and the gain after wake on the extracted macro at tt.

![The macro](nemwakelna_layout.png)

## Floorplan

Coordinates below are from the lower left corner of the macro. x = 112 um is the centre line, on which the input pair's centroid lies. The outputs and inputs are mirror images about it.

| Block | Lower left (um) | Size (um) |
|---|---|---|
| lna_core | 40.0, 137.3 | 144.0 by 95.6 |
| trim_bank, p side | 39.8, 247.0 | 48.2 by 43.6 |
| trim_bank, n side, mirrored | 136.0, 247.0 | 48.2 by 43.6 |
| peak_det | 100.5, 239.0 | 23.0 by 30.2 |
| lna_bias | 88.4, 11.7 | 47.2 by 115.3 |
| test_mux | 156.0, 11.7 | 10.8 by 15.6 |
| wake_seq (routed sequencer) | 12.0, 31.0 | 60.0 by 60.0 |

- lna_core sits in the middle with its input pair on the centre line. The banks sit above it, each beside the output it loads, and peak_det sits between them, right over the core's outputs, so that its inputs rise straight from the core's output pins.
- lna_bias sits under the core on the centre line, so that vaux and vb rise from its top edge into the core's pins, and the reference diode lies on the same line as the input pair's centroid.
- test_mux sits to the right of lna_bias, and atest leaves on the right edge.
- The sequencer sits in the lower left corner, with its control pins facing lna_bias across a channel of m2 tracks, and clk and ready leaving on the left edge.

## Supplies

vss is a ring on met4 around the macro and vdd a ring on met5 inside it, 2 um wide each. Because the two rings lie on different metals, every feeder from one crosses the other freely. Each block's rail takes a via stack to its ring's metal at its outer end: lna_core's vdd and vss pins (inside the core) rise on met4 above the core to the left rings, the banks and peak_det take their outer edges, lna_bias takes vss from the left under the sequencer and vdd from the right, and test_mux joins lna_bias's vss rail on met1 and takes vdd from the right. The sequencer's met5 stripes reach the rings to their left. The macro's vdd pin is on met5 and its vss pin on met4, both on the left edge.

## Straps

| Net | Route |
|---|---|
| rfout_p, rfout_n | from the core's output pins on met5 (1.6 um) over the core's top to a column beside peak_det, up past the bank's met4 output and out of the top edge on met3 |
| peak_det inputs | met4 straight up from the core's output pins, 9 um |
| vb | met3 from lna_bias's top into the gap under the core, met5 (3 um) up the centre line to the core's vb bar, and met4 across the gap to met5 columns to both banks and test_mux |
| vaux | met3 straight up from lna_bias's top into the core, 14 um |
| det | met4 down from peak_det's left side, met5 down beside the centre line to the gap, met4 across and met5 down the right of lna_bias to the bias leg and test_mux |
| g_p, g_n | met3 from the core's input pins to the left and right edges, 40 and 23 um |
| s_p, s_n | met5 (1.6 um) from the core's source pins down over lna_bias and out of the bottom edge on met2 |
| trim0 to trim3 | met3 from the left edge across the top of the core, with met2 drops to each bank's trim pins |
| fc, mute, bias_on, boost | met2 tracks on the left edge from the sequencer's left pins, met3 across the top of the core with met2 drops to its pins, and met3 into lna_bias's left edge |
| lin_on, lin_code, sel_det, sel_vb, bias_on | met2 tracks in the channel between the sequencer and lna_bias, met3 into their pins; sel_det and sel_vb pass under lna_bias on met3 to test_mux |
| en, tsel, lin, lin_trim | met2 from the bottom edge up the same channel to the sequencer's right pins |

## Control lines and the RF nodes

The sequencer is 19.0 um from the nearest RF strap (s_p, on met5, to its right), 46.3 um below the core's bottom edge, where the source MIMs lie, and 116 um below the g_p strap. clk leaves on the left edge 143 um below g_p and never enters the analog part. The control lines that the sequencer drives switch only at enable and release, and they cross RF straps in three places, each at right angles on other metals: the fc, mute, bias_on and boost tracks cross g_p on the left edge (met2 under met3), the fc, mute and bias_on lines over the core's top cross the rfout_p column (met3 under met5), and the static trim lines cross both output columns and the peak_det inputs (met3 under met5 and met4).

## The mirror across two blocks

The mirror's reference diode (xmref) lies in lna_bias's top row on the centre line, at y = 122.9 um, and the input pair's centroid at y = 188.0 um on the same line, 65 um away. The kit gives no threshold gradient, so we take 1 mV/mm as an assumption. Over 65 um that is 0.07 mV, which at the pair's gm/I of about 12.5 V^-1 (37.3 mS at 2.98 mA, the gm bench of lna_core at tt) moves the pair's current by about 0.08 %, 2 uA a side. Both devices are units of the same 0.15 um finger in the same orientation.

## Which parasitics each bench sees

The extraction holds capacitance only. The input pair's gate resistance stays as an explicit resistor in the fixture's input network (benches/input_network.spice), where the netlist can carry it.

| Bench | Netlist |
|---|---|
| rf, rf_lin, iip3, iip3_lin, stability, model (its whole-circuit sweep), mute, swing, and the make targets' level, spacing and scan benches | the analog top extracted: every block and every strap between them |
| wake, wake_lin, pd, and macro.toml's wake_late | the macro extracted: the analog top and the sequencer's kit cells and routes |
| bias, bias_startup | each block extracted, in the analog top's schematic, so without the straps, because the loop-gain runs break lna_bias's loops at its own devices |
| the model's block runs, gm, bank, and each block's own row | the block alone, extracted |

An AC or noise operating point cannot clock the sequencer, and with en high and clk still three of its four states hold fc and mute high, so the AC benches drive the analog top's control pins directly and only the benches that drive en and clk use the macro with its sequencer. Inside an extraction the nets keep the schematic's names with the levels joined by '_' (xcore_gp in the analog top, xanalog_xcore_gp in the macro), and benches/common.py picks the name that the netlist in use holds.

## Checks

| Check | Result |
|---|---|
| DRC, KLayout and Magic | no violation, both cells (antenna and density rules not run) |
| LVS, analog top and macro | match |
| Abstract | size, pins on their nets' metal and every other metal under OBS, passed by signoff |
| Planted fault: a trim strap landing on the next bit | caught by LVS (tests/faults/macro_trim_strap_slip.patch) |

## Pins

| Pin | Direction | Edge | Metal | Centre (um) |
|---|---|---|---|---|
| vdd | supply | left | met5 | 0.50, 175.80 |
| vss | supply | left | met4 | 1.50, 172.00 |
| g_p | RF in | left | met3 | 0.50, 207.50 |
| g_n | RF in | right | met3 | 206.50, 207.50 |
| s_p | RF | bottom | met2 | 91.80, 0.50 |
| s_n | RF | bottom | met2 | 132.20, 0.50 |
| rfout_p | out | top | met3 | 90.30, 300.50 |
| rfout_n | out | top | met3 | 133.70, 300.50 |
| iref | in | bottom | met2 | 112.00, 0.50 |
| clk | in | left | met3 | 0.50, 63.98 |
| ready | out | left | met3 | 0.50, 59.90 |
| en | in | bottom | met2 | 79.90, 0.50 |
| tsel0, tsel1 | in | bottom | met2 | 80.80 and 81.70, 0.50 |
| lin | in | bottom | met2 | 82.60, 0.50 |
| lin_trim0 to lin_trim2 | in | bottom | met2 | 83.50, 84.40 and 85.30, 0.50 |
| trim0 to trim3 | in | left | met3 | 0.25, 234.30 to 236.40 in 0.7 um steps |
| atest | out | right | met3 | 206.50, 26.77 |
