# Test mux loss into the tester load

The test mux passes vb or the detector to atest through a transmission gate, and the tester reads the pad with 2 pF and 1 MOhm. Both signals sit near mid-rail (0.7 to 1.2 V), where at ss_cold and 1.62 V the nfet and the pfet of the gate are both close to threshold.

## What we saw

The first model bench runs read vb at the pad as 0.729 V at ss_cold, lower than at tt (0.764 V), although the reference diode itself sits at 0.834 V there. An operating point of the model bench's detector deck with the tester load gave 0.834 V at vb and 0.732 V at atest, so the 1/2 um gate was about 140 kOhm. With the pad's 2 pF that is a time constant near 280 ns, longer than the detector block's 200 ns transient, and the detector slope at the pad read 0.183 at ss_cold against 0.243 at tt.

## Fix

The gates are now 8 um nfets and 16 um pfets, two fingers each. The same operating point at ss_cold gives 0.8106 V at the pad, and the model bench (`make model`, 2026-12-24, lna_core and trim_bank extracted) reads these figures.

| Corner | vb at the pad, before and after (V) | Detector slope, before and after | det_mv_per_0p1db, before and after |
|---|---|---|---|
| tt | 0.7638, 0.7663 | 0.2433, 0.2523 | 0.203, 0.211 |
| ss_cold | 0.7290, 0.8106 | 0.1833, 0.2859 | 0.147, 0.230 |
| ss_hot | 0.7595, 0.7731 | 0.2012, 0.2304 | 0.145, 0.166 |
| ff_hot | 0.7125, 0.7134 | 0.2306, 0.2312 | 0.199, 0.200 |

The trim program's pick was the same code before and after at every corner. The wider gates add 0.0006 uA of off leakage to the power-down current at ff_hot (0.0039 to 0.0045 uA for the analog part, pd bench).
