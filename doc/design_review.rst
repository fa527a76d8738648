Design review findings
======================

The plan was reviewed before the first circuit was drawn up, by reading the
specification and the plan and working concrete cases by hand. Each finding
below is kept with the fix that the design carries and the bench figure that
shows it. Rows 16 to 19 come from a second reading of the plan, rows 20
to 24 from a reading of the linearity mode's plan after the specification was
built, rows 25 to 28 from a reading of the mode's second revision, and row 29
from a reading of the plan to draw the whole macro, all made by hand
arithmetic with no simulation.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Fast-charge fed from the 50 uA reference alone needs about 125 ns to
       charge the 9.6 pF of gate nodes to 0.65 V. At ss_cold with an early
       release the output settles after the 250 ns limit.
     - high
     - A boost diode of 20 fingers (ten times the reference) is switched onto
       vb during fast-charge and fed about 0.5 mA from vdd, so vb keeps its
       final value and the gates charge in a few ns.
     - wake bench, ``gate_error_early_mv`` and ``gate_error_late_mv`` at
       release and ``wake_ns``, every corner
   * - 2
     - Only enable just after a clock edge was simulated (release at
       156 ns). The earliest release (125 ns) is the hard case when charging
       is slow.
     - high
     - The wake bench runs en 1 ns before and 1 ns after a rising clock edge
       and reports the worse.
     - wake bench, ``wake_early_ns`` and ``wake_late_ns``
   * - 3
     - A 100 um input pair at 2.5 mA sits near an inversion coefficient of
       7.5, so gm/Id is near 8. At ss_hot this costs gain and pushes the noise
       figure over 4.5 dB.
     - high
     - The pair is 88 fingers of 3 um at L 0.15 um (264 um), so gm/Id stays
       above 12 at every corner.
     - rf bench, ``m1_gm_ms``, ``m1_gm_over_id`` and ``m1_cgs_ff`` at every
       corner, and ``nf_db`` at ss_hot
   * - 4
     - A free-running 32 MHz clock toggles the sequencer's flops in
       power-down, about 0.6 uA a flop at ff_hot.
     - high
     - The gate is ``clk | ~en`` in one or2b_1, which holds the gated clock
       high in power-down, so no flop or tree buffer moves. The pd bench runs
       the routed sequencer as transistors on a supply of its own, with clk
       at 32 MHz.
     - pd bench, ``logic_ua`` and ``idd_ua`` at every corner
       (``signoff sim signoff/nemwakelna.toml pd``, 2026-12-24: 0.0029 and
       0.0075 uA at ff_hot), recorded in doc/sequencer.md
   * - 5
     - The wake bench ran at the mid code, which at the cap-high corners
       loses 2 to 3 dB at 2.44 GHz.
     - high
     - The wake bench runs the same 16-code trim search as the rf bench and
       runs its transients at the picked code.
     - wake bench, ``trim_code`` and ``gain_db`` at ss_cold and ss_hot
   * - 6
     - A model with the fixed tank capacitance at its design value picks
       code 6 to 7 at cap high against 1 to 3 on transistors.
     - medium
     - The model takes C0 and each bit's capacitance from block runs at the
       corner and models the coil as L with its series R.
     - model bench (``signoff sim ... model``, 2026-12-24, doc/model.md):
       C0 of 781.77 to 976.58 fF and each bit from the bank's own run at
       each corner, ``gain_err_db`` 0.070 to 0.132 over all 16 codes,
       ``pick_err_steps`` 0 at every corner, model and transistor peaks
       per code side by side within 4.6 MHz
   * - 7
     - A 27 fF trim unit runs out of range at cap low, where ff_hot needs
       code 15.
     - medium
     - Unit of about 32 fF (3.85 um square), tt near code 7.
     - rf bench, ``trim_code`` at every corner and in the mismatch samples
   * - 8
     - With no reference current the detector is flat over all 16 codes and
       the tester would report its tie-break code.
     - medium
     - The tester checks vb through the mux against a window and requires a
       minimum spread of the detector readings.
     - tests/test_trim_tester.py on the model in Icarus: no reference
       current fails on vb (``vb_low``), a flat detector fails on its
       spread (``flat_detector``); fault ``det_gate_on_supply`` fails
       tester_pick at ss_cold, ss_hot and ff_hot
   * - 9
     - No bench saw the input pair's gate resistance, because the kit's
       nfet_01v8 has no gate resistance model and the extraction is
       capacitance only.
     - medium
     - Fingers of 3 um contacted at both ends, and an explicit 0.91 ohm
       resistor in series with each Lg in the parent, from
       Rsh W / (12 L nf).
     - rf bench, ``nf_db`` with the resistor in place. The resistor is now
       2.15 ohm, computed from the drawn fingers, their poly contacts and
       the gate buses of lna_core's layout.
   * - 10
     - An off trim switch's drain receives most of the output swing through
       its MIM and can exceed 1.98 V at -20 dBm input.
     - low
     - With the drain held at vdd the run at -20 dBm gave 2.32 V across an
       off switch at ff_hot. The off drains are now held at vb (about
       0.6 V) through two nfets a bit, and the worst pair is near 1.1 V.
     - ``make large-signal`` (the swing bench at tt and ff_hot), recorded in
       doc/large_signal.md
   * - 11
     - The time by which iref must be valid after enable was not defined. A
       reference that settles 300 ns after en leaves vb discharging after
       the boost is removed, while ready is high. A run of the wake bench
       with iref reaching 50 uA only at en + 300 ns gave a gate error at
       release of 40 to 53 mV at tt and ss_cold, against under 4 mV when it
       settles by en + 100 ns.
     - high
     - iref must be within 1 % of 50 uA no later than 60 ns after en rises,
       and may start earlier. The wake bench starts iref at 0 when en rises
       and ramps it to 50 uA at en + 60 ns through a 10 MOhm source
       impedance.
     - wake bench, ``wake_ns`` and ``gain_db`` of both enable cases
   * - 12
     - The trimmed code's gain peak lies above 2.44 GHz, because the search
       keeps the code with the highest gain there and the coils have a fixed
       series loss. At tt the first cut peaked at 2.4738 GHz, 6 MHz inside
       the 2.48 GHz limit. Switch loss biases the search toward lower codes,
       so at some tuning phases at ss_hot the peak reached 2.492 GHz.
     - high
     - The bound is worked out in doc/peak_offset.md. Each unit's switch
       went from 4 to 8 um to cut the bias, and the fixed tank MIM was
       re-centred on the extracted blocks.
     - rf bench, ``peak_ghz``, ``peak_offset_mhz`` and ``step_mhz`` at every
       corner, the peak_mismatch row, and a sweep of the fixed MIM over one
       code step in doc/trim_switch_width.md
   * - 13
     - IM3 grew by 10.3 dB for 6 dB of input between -35 and -29 dBm, so the
       intercept read at -35 dBm was not an intercept.
     - medium
     - The floor comes from the off mute pfet at Vds = 0 in the kit's
       model. The two-tone run is made at -32 and -26 dBm and the intercept
       read where the slope is near 3 (doc/iip3_slope.md).
     - iip3 bench, ``im3_slope`` and the iip3_slope row at tt
   * - 14
     - The rf bench read M1's gm, Id and Cgs by device probes. The extracted
       core renumbers its devices, so the bench would stop and every rf row
       would fail once lna_core is drawn.
     - high
     - No bench of a drawn block probes a device. The pair's gm is measured
       by AC in lna_core's own bench, and the schematic's device figures
       stay in doc/corners.md.
     - rf bench on the extracted core at every corner, and lna_core's
       pair_gm row
   * - 15
     - The extracted core holds one device a finger, several times the first
       cut's instances, so every transient slows and CI could pass 30
       minutes.
     - medium
     - One extracted wake run at ss_cold was timed before the benches were
       keyed to the layouts: 2 minutes for the trim search and both
       transients. No bench needed splitting.
     - CI wall time, recorded with each landing
   * - 16
     - Both planned circuit faults sat in the parent, and the Cgs-to-ground
       slip in lna_core would be caught by LVS rather than by S11 once the
       core is drawn.
     - medium
     - The S11 fault is a slip in the parent (Ls given Lg's 5.8 nH). The
       layout fault drops one input-pair drain in layout/lna_core.py. The
       fault that moves a figure of the model ties the detector's follower
       gates to vdd in peak_det, which the model reads from its own block
       run, so the tester fails the part on a flat detector.
     - faults in signoff/nemwakelna.toml: ``ls_given_lg`` (spec:s11),
       ``det_gate_on_supply`` (spec:tester_pick, pick_err_steps 16 at
       ss_cold, ss_hot and ff_hot), ``bank_bits_reversed``
       (spec:model_gain, 2.7 to 5.3 dB; in the macro's layout script and
       the analog top's schematic since both are drawn, 5.4 dB at ss_cold)
       and ``counter_short``
       (spec:seq_bench, 67 failures); the dropped drain (lvs) in
       signoff/lna_core.toml
   * - 17
     - The first cut drew 0.957 uA at ff_hot in power-down with the clock
       running, almost all of it in off pfets of 0.15 um in static drivers,
       leaving little of the 2 uA for the sequencer's cells.
     - high
     - Every static driver pfet is 0.35 um long (doc/leakage.md).
     - pd bench, ``idd_ua`` at ff_hot
   * - 18
     - The model's tank held only C0, the bank and the 150 fF mixer load.
       The output node's own capacitance (cascode drains, mute switch,
       detector gates, wiring) is about 150 fF, five code steps, so the
       model would resonate four to five codes high at every corner.
     - high
     - The model bench takes the output node's admittance from a run of the
       biased core with its input network, detector and mux and no bank,
       load coils or mixer load (153 to 159 fF and 144 to 275 uS over the
       corners).
     - model bench (2026-12-24, doc/model.md): ``gain_err_db`` and
       ``pick_err_steps`` (model_gain, tester_pick), and the model and
       transistor peak of each code printed side by side
   * - 19
     - A latch clock gate's clock pin draws about 0.5 uA at 32 MHz at ff
       100 C 1.95 V, and a clock-tree or port buffer ahead of the gate 0.3 to
       3.6 uA. The kit's cell SPICE has no junction areas, so a bench built on
       it would read low.
     - high
     - The gate was chosen from a Liberty budget before synthesis
       (doc/sequencer.md): 0.94 uA for the logic with a latch gate, 0.11 uA
       with the OR. The flow places no port buffer and builds its tree on
       the gated clock alone. The pd bench takes the kit's cells extracted
       from their layouts, with junction areas.
     - flow bench, which fails unless the gate's A pin is the only load on
       clk (``signoff sim signoff/nemwakelna.toml flow``, 2026-12-24), and
       the pd bench at ff_hot as in row 4
   * - 20
     - The mode's intercept could not be measured at the planned levels.
       Tones of -22 to -17 dBm put the normal mode's IM3 slope at 4.75, with
       the cascode out of saturation and junctions conducting, and below
       -29 dBm the off mute pfet's -86 dBc floor sat at the IM3 that the
       mode needs.
     - high
     - The normal mode keeps -35 and -29 dBm. The mode is judged at -32 and
       -26 dBm. The stage mutes by steering the pair's current to vdd, with
       nothing left across the outputs (doc/mute_steering.md).
     - ``make mute-floor``: the mute's off devices add -104.5 dBc at
       -32 dBm (tt, extracted, the final core); the iip3_lin rows im3_lin and im3_lin_high
       at tt, -72.6 and -59.9 dBc, which stay unmet (doc/linearity_mode.md)
   * - 21
     - One default bias code could not hold the cancellation at every
       corner, because a weak-inversion device's g3 at a fixed current falls
       faster with temperature than the pair's term.
     - high
     - The bias law was chosen from DC sweeps of g3 of the pair's finger and
       the auxiliary candidates at the four corners. lin_trim has three bits
       of about 1.5 times a step, and the datasheet gives the code for each
       process corner and temperature from a two-tone scan of every code.
     - ``make g3`` and ``make lin-scan`` (doc/linearity_mode.md); the
       im3_lin_corners row at each corner's code, which stays unmet
   * - 22
     - The mode's wake was judged by gain, which cannot see the auxiliary
       bias, and a lin change while enabled got no fast-charge or mute.
     - medium
     - The sequencer latches lin and lin_trim while en is low and holds them
       while en is high. The wake bench in the mode prints the auxiliary
       gates' error at release, which must be within 3 mV.
     - seq bench (a change while enabled changes no output); wake_lin's
       ``aux_gate_error_mv``, 1.46 to 1.83 mV over the corners on the second
       revision, within its 3 mV (extracted, runs datasheet_wake_lin_CORNER),
       against 3.48 to 12.77 mV on the first
   * - 23
     - One pair of two-tone levels for both modes would break the normal
       mode's iip3_slope row (slope 4.75 at -26 and -20 dBm).
     - medium
     - The normal mode keeps its levels and figure names, and the mode has
       its own (im3_dbc and im3_high_dbc of bench iip3_lin).
     - iip3_slope at tt, from the iip3 bench
   * - 24
     - Neither example fault for the mode would be caught: lin_trim's bits
       reversed read the same at the default code, and a replica fed from vb
       is the intended connection.
     - low
     - A slip that moves vaux at the code the rows use: the auxiliary
       replica leg drawn with two units where it has one.
     - ``aux_replica_wide`` in signoff/lna_bias.toml, aimed at that block's
       aux_offset row (vb minus vaux at lin_trim code 0, 20 to 60 mV). Since
       lna_bias is drawn, the patch adds the unit in its layout script as
       well as its schematic; on a patched copy of commit ae958f7 the offset
       at tt fell from 38.9 to -7.3 mV and LVS still matched (``signoff
       sim`` of the mirror bench and ``signoff run --only lvs``,
       2026-12-25). It was first aimed at the macro's power_lin, because
       im3_lin misses without the fault: while lna_bias was a schematic,
       the patched copy drew 13.48 mW against 11.36 mW at tt (the faults
       check of ``signoff run signoff/nemwakelna.toml``, 2026-12-24), and
       with the bias amplifiers 13.89 mW against 11.67 mW (a copy of commit
       2018295, ``signoff sim`` of wake_lin at tt). Once lna_bias was drawn,
       that schematic patch no longer reached the benches, and the
       block's own row catches the slip in seconds where wake_lin takes ten
       minutes. On the schematic of the 3 pF design the slip also moved IM3
       at -32 dBm from -75.6 to -69.9 dBc
   * - 25
     - A buffer between the reference diode and the gate feeds breaks the
       mirror ratio: the pair runs at gm/Id of 14 to 15 per volt, so 10 mV
       of buffer error moves its current by about 15 %, and a follower's
       gain error at ss_hot would use the whole noise-figure margin.
     - high
     - Each bias amplifier closes its reference device's own diode
       connection and drives the gate and the gate feeds together, so its
       offset moves only that device's drain (doc/bias_amplifiers.md).
     - the bias bench prints the input pair's current in the normal mode at
       every corner, 2.73, 2.26, 2.46 and 3.30 mA at tt, ss_cold, ss_hot
       and ff_hot against 2.64 mA, with the reference drain 2.6 to 12.2 mV
       from vb (runs g1_bias_CORNER); power_lin, 11.85 mW at tt (run
       g1_wake_lin_tt); the noise figure at ss_hot, 3.872 dB, as before the
       amplifiers (run h1_rf_ss_hot), and 3.943 dB once the gate feeds were
       halved (run datasheet_rf_ss_hot); each with lna_core and trim_bank
       extracted
   * - 26
     - A follower cannot give vb at 1.62 V, and the one stage that fits
       reaches only about 450 ohm on the power that is left.
     - high
     - Followers were dropped. The impedance that vb and vaux need was found
       first on scratch copies with a resistor in series with an ideal
       bypass: at most about 150 ohm on vb from 5 to 20 MHz and 1 kOhm on
       vaux. Each node then got an amplifier around its reference device,
       the vb amplifier at about 100 uA a branch.
     - the diagnosis table in doc/linearity_mode.md; rows bias_z_vb (at
       most 150 ohm at 10 MHz: 69 to 110 ohm) and bias_z_vaux (at most
       1 kOhm: 164 to 257 ohm) at every corner (runs g1_bias_CORNER)
   * - 27
     - A buffer in the fast-charge path reopens row 1: the gate nodes and
       both auxiliary MIMs hold about 11 pC at ss_cold, which a buffer of
       tens of uA cannot deliver within the wake, and closing the bypasses
       multiplies its load some 27 times.
     - high
     - The boost diode and its feed stay on vb, which the bypass switches
       tap. Each amplifier's margin is shown settled, in fast-charge with the
       boost on, and after the boost is removed, and its start-up from
       power-down with the reference current ramped from zero at enable to
       its full value 60 ns later.
     - wake at ss_cold, 175.4 ns with the gates 4.0 mV short at release (run
       h1_wake_ss_cold); wake_lin at ss_cold, 177.1 ns with the auxiliary
       gates 2.7 mV off (run h1_wake_lin_ss_cold); rows bias_pm_vb,
       bias_pm_vb_fc, bias_pm_vb_fc_late, bias_pm_vaux, bias_pm_vaux_fc and
       bias_pm_vaux_fc_late, 78 to 126 degrees at every corner (runs
       g1_bias_CORNER); rows bias_startup_vb, bias_startup_vaux and their
       bias_on-alone twins, 60 to 94 ns against 125 ns (runs
       h1_bias_startup_CORNER)
   * - 28
     - The normal mode's iip3_slope, a met row, is lost with the coupled
       coil (2.61 at k = 0.6 in scratch runs) while the detector's followers
       run, because their own IM3 partly cancels the stage's.
     - medium
     - The detector is parked whenever the tester does not read it, in both
       modes, and a row shows that the trimmed code is the same with it read
       and parked.
     - iip3_slope at tt in CI, 2.93 with the coil and the amplifiers (run
       h1_iip3_tt); row trim_code_detector at every corner in CI
   * - 29
     - Every bench on the extracted macro fails once the sequencer is inside
       the top cell: bias_on, boost, fc, mute and the mode pins become
       internal nets, and an AC operating point cannot clock the counter.
       With en high and clk still, three of its four states hold fc and mute
       high, and rf would read about -16.5 dB.
     - medium
     - Two extracted views. The analog top holds every drawn analog block and
       the straps between them, with the control nets as pins, and serves the
       AC, noise, two-tone, stability and model benches. The macro with the
       routed sequencer serves LVS, the abstract and the benches that drive en
       and clk (doc/macro_layout.md).
     - rf, iip3 and model on the analog top, extracted (runs datasheet_rf_CORNER,
       datasheet_iip3_CORNER and datasheet_model_CORNER of ``make datasheet``
       on commit b669637: gain 18.16 to 19.33 dB, no -16.5 dB); wake and pd on
       the macro with its routed sequencer, extracted (runs
       datasheet_wake_CORNER, 164.8 to 173.8 ns, and datasheet_pd_CORNER,
       0.0107 uA at ff_hot); LVS of both cells in signoff/macro.toml, with the
       planted strap slip that LVS catches
