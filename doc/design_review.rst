Design review
=============

The plan was reviewed before any circuit existed, by working concrete cases through it against the specification
alone. Each fault below was shown with a failing case. The plan was changed as the fix column states, and no limit
was eased. A second reading of the plan against the specification added the cases S1 to S5, which were not
simulated when they were found. The first whole circuit was then reviewed at the corners (D1 to D13), and the
revised plan was read once more (P1 to P6), and the circuit that first met most rows at the corners was reviewed
again (C1 to C11). These tables follow the first.

Runs named here are benches of ``signoff/harvester.toml``. Where the covering run needs a part that does not exist
yet, the row says so, and the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Start-up at the slow corner. Diode-connected PMOS rectifiers drop 0.8 V to 1.0 V at 30 nA to 45 nA, so the
       first flyback comes at 26 ms to 58 ms.
     - serious
     - NMOS rectifiers in isolated p-wells over a deep n-well at vs, each well switched to the lower terminal.
       Budget of 19 ms for the pump alone from 2.5 V to 4.0 V with at most 0.5 pF per transducer pin.
     - ``pump`` (pump_rise_ms at every corner, vdd = 2.5 V), then ``startup`` at every corner.
   * - R2
     - Offset at any corner. A bump circuit that fires at a similarity threshold fires 60 mV to 80 mV early, and a
       threshold near the peak can miss.
     - serious
     - The bump only arms the detector. The off-event is the crossing of the two mirrored branch currents. k is at
       least 0.8.
     - ``offset`` with 30 samples at every corner, on the schematic now. The extracted view waits for the layout.
       The sign is shown by a ramp crossing early, which gives an early off-event.
   * - R3
     - The on_detector reset NMOS and the vs-side series PMOS conduct together, a DC path from vs to ground at
       power-up and after each flyback.
     - serious
     - No reset at power-up. The reset pulse lies inside the flyback while sw_b holds the series PMOS open, and the
       vs-side reset path has an NMOS gated by sw_b in series.
     - ``startup`` prints vs_min_v before the first flyback. ``flyback`` prints vs_other_pc, the charge that leaves
       vs other than through the switch.
   * - R4
     - With both divider tops grounded the comparator output stays high, and the sequencer closes the switch again.
     - serious
     - clr clears the comparator. The sequencer masks on while the switch is on and re-arms only after seeing on
       low.
     - ``system`` prints closures_per_trip, which must be one. The RTL bench case with on still high when off falls
       waits for the sequencer RTL.
   * - R5
     - A missed off-event with a timeout at three quarter periods opens the switch on a reversed current.
     - serious
     - Timeout between 1.85 us and 3.29 us after closing.
     - The planted fault off_event_cut ties the flyback latch's off input to vss, and flyback_timeouts and
       flyback_switch_timing must see the timeout end the flyback. ``sequencer`` prints timeout_us at every corner
       and both supplies.
   * - R6
     - The substrate diode carries the whole freewheel, and lx then rings above vs into the switch's drain-well
       junction.
     - serious
     - Timed low-side NMOS for 0.45 us, the diode only for the tail, and a damping PMOS from lx to vres with its
       well at vs.
     - ``flyback`` prints lx_over_vs_v, lx_min_v and diode_pc.
   * - R7
     - Vs at a +4 % trip reaches 5.08 V, and without on-events Vs runs past the drain rating.
     - serious
     - Every vdd-driven NMOS whose drain reaches vs is cascoded at vdd. A passive ceiling stack holds Vs within 7 V.
     - ``ceiling`` prints ceiling_leak_pa and ceiling_vs_v at every corner. The planted fault on_event_held_low
       holds the on_detector's output low, and the recovery comparator must force the flybacks.
   * - R8
     - Releasing the detector reset, closing the switch and enabling the tail together makes the detector fire
       within 75 ns.
     - serious
     - Ordered steps, each after the one before has taken effect, and break-before-make between every pair of
       switches.
     - ``flyback`` at 2.5 V and 3.0 V, and logic_slack. The planted fault late_detector_reset releases the
       off_detector reset with the tail enable. The RTL ordering cases wait for the RTL.
   * - R9
     - At the slow corner and 2.5 V a switch sized at Vs = 4.0 V is 940 ohm at the current peak, and efficiency
       falls to 87.9 %.
     - serious
     - Switch sized for 500 ohm at Vgs = -2.5 V at the slow corner, and the low-side NMOS takes the freewheel.
     - ``flyback`` efficiency_pct at 2.5 V and 3.0 V at every corner.
   * - R10
     - The locked rows first ran the mismatch rows at typical only, and start-up and net gain at the wrong supply.
     - serious
     - Mismatch rows name all corners. Start-up at 2.5 V, net gain at 3.0 V, timing and efficiency at both.
     - ``signoff lock`` in every run, and every deck takes its supply from {vdd}.
   * - R11
     - ngspice's default gmin puts 3 pA across every reverse-biased junction, 150 pA to 180 pA over the control.
     - serious
     - gmin = 1e-15 in the project's simulator options.
     - ``leakage`` prints leak_fa for idle inverters with the project's options.
   * - R12
     - lx takes 17 ns to 26 ns to fall to 0 V, which leaves no margin in the timing budget.
     - minor
     - Budget restated with 25 ns for the lx fall.
     - switch_timing_pct from ``system`` at 2.5 V and 3.0 V.
   * - R13
     - With slow rectifiers the fifth flyback can come after 120 ms.
     - minor
     - The system run is long enough for five flybacks, at most 200 ms.
     - net_gain_pj at every corner.
   * - R14
     - Readings of Cres at the flyback scatter by 22 pJ to 32 pJ, because the pump is still drawing.
     - minor
     - Cres is read at the first zero of the transducer phase after each flyback.
     - net_gain_pj, and a unit test of the reading.
   * - R15
     - Near Vs = Vres the well switches have less than one threshold across them, so the wells float and recharge
       through junctions.
     - minor
     - The plan no longer claims that no junction is ever forward-biased, and the well current is bounded.
     - ``pump`` prints well_current_na.
   * - S1
     - The comparator released before both dividers are back can set falsely on the 0.94 V overdrive, and on then
       stays high for good.
     - serious
     - clr is separate from the plate grounding. It stays high from the flyback until 0.45 us after the switch has
       opened, when both dividers are reconnected, and falls before the detector re-arms.
     - ``ratio`` clears in the sequencer's order before its ramp. flyback_mismatch rows run the whole flyback with
       10 samples at slow and 2.5 V and print switch_timing_pct, timeouts and rearmed.
   * - S2
     - The comparator latch is not cleared at power-up, so a false first flyback passes the start-up row.
     - serious
     - clr is held while ok is low. first_flyback_ms counts only a flyback whose Vs/Vres lies between 1.536 and
       1.664 when the switch closes. ok should also wait until the comparator's bias has settled, which the
       reference does not do yet (ok rises at 16 us, the bias settles in about 2 ms), and that part is open.
     - ``startup`` prints first_flyback_ms and false_flybacks, and a unit test covers the counting rule in both
       orders.
   * - S3
     - The on_detector reset grounds only the top plates, so charge on the floating mid nodes survives every
       flyback.
     - serious
     - rst_on grounds both mid nodes with the top plates.
     - ``ratio`` starts with mid nodes at +0.3 V and -0.2 V and applies one reset before the ramp.
   * - S4
     - offset_mv read on a ramp of the real slope includes the detector delay, which can hide an offset well over
       80 mV.
     - serious
     - The offset is read on a ramp slow enough that the delay adds under 2 mV, and the delay at the real slope is
       printed apart.
     - ``offset`` prints offset_mv and delay_ns.
   * - S5
     - A trip in the other half of the vibration period leaves one pump draw more on Cs at one reading than at the
       other, about 43 pJ.
     - serious
     - Both readings are corrected for the charge held on Cs, valued at Vres.
     - net_gain_pj, and a unit test of the correction.

Review of the first circuit
---------------------------

The first whole circuit was read against its netlists and benches, its corners were worked through by hand, and the
system bench was run at the slow corner and 2.5 V with and without its stop-and-resume control. Only faults shown
by a waveform, a device model or a worked case are kept.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - System bench at slow and 2.5 V. The deck with stop-and-resume gave one flyback in 200 ms, and the same circuit
       in a plain run gave a second at 34.17 ms, so a state was decided by an event shorter than a step.
     - serious
     - The deciding state was the arm latch. on rising removed the latch's own set input (rdy) in the step that
       needed its output, so the latch fell into reset, and it could not set again while on stayed high. rdy now
       also needs arm low, the arm latch and the on_detector are cleared only once the damping switch is seen open,
       en follows the blanking delay of the switch state alone, and a request or a loss of ok must last about 0.1 us.
       A later false flyback at power-up came from the reference's long stack draining after its start-up kick, so
       ok is now held low until that stack has drained, and the latches stay in reset until then.
     - ``system`` at 2.5 V at every corner, a plain run with no stop-and-resume, prints five flybacks and
       false_flybacks. One run outside CI at slow and 2.5 V with the step cap halved (datasheet, Verification).
   * - D2
     - A lost on-event, or an on_detector that never sets, stops the flybacks, and Vs parks at the ceiling stack
       with up to 7.3 V across the vs-domain gates.
     - serious
     - The recovery path: on high for about 3 us while unarmed clears the on_detector and re-arms, and a recovery
       comparator at about 1.72 Vres (its own dividers, block ``recovery``) forces a flyback.
     - ``recovery`` prints the trip ratio and the block's current. ``lost_event`` holds the arm latch low at the
       first on-event after power-up and prints the recovery's clear, the delay to the next flyback and the highest
       Vs at every corner. The planted fault on_event_held_low holds the on_detector's output low in the whole macro.
   * - D3
     - Slow, 2.5 V. Every delay was a subthreshold current from vbn, which drifted 20 mV between two flybacks. The
       low-side window grew from 0.50 us to 0.70 us, outlasted the freewheel, and lx rose 0.86 V above vs. The timeout
       fell near 1.66 us at 2.5 V.
     - serious
     - Delay cells discharge a MIM ramp through long nfets whose gates sit at vdd, so no delay rests on vbn. The
       low-side window starts once lx has fallen below about 1 V, and the damping switch closes on lx back above
       about 1 V or after its own maximum delay.
     - ``sequencer`` prints timeout_us and lowside_window_us at every corner and both supplies. ``flyback`` and
       ``system`` print timeouts, il_lowside_off_ua and lx_over_vs_v, and ``flyback`` prints sequencer_slack_ns.
   * - D4
     - Quiescent at tt and 3.0 V. The figure read only the current into vdd, while the off low-side nfet leaked about
       88 pA from Cres through the inductor, and 0.27 nA of the 0.82 nA read had no named consumer.
     - serious
     - quiescent_na adds the inductor current outside the flybacks to the vdd current. The low-side nfet is two
       10/1 devices in place of one 10/0.5.
     - ``quiescent`` feeds each block's vdd pin through its own ammeter and prints the breakdown at tt. A unit test
       reads a known resistor from lx to vss back from the inductor current.
   * - D5
     - Reference at slow and 2.5 V. vbn was still falling at 45 ms, each burst kicked it by about 20 mV, and ok rose
       at 16 us. The flyback bench hid it by tripping 4 ms after power-up.
     - serious
     - ok only once the bias has settled, a bias that the bursts do not move, the reference within 80 pA.
       Not reached: four designs of a smaller reference failed (doc/failures.rst), and the reference stands.
     - ``iref`` prints bias_error_pct, iref_settle_ms, iref_pa and vbn_burst_mv at every corner and both supplies.
       The rows are open in ``signoff/pending``.
   * - D6
     - The pump's well junctions were left out, and the freewheel diode was a 2 um2 diode of about 1.5 fF.
     - serious
     - Each deep n-well to substrate junction is in the pump with its drawn area and perimeter. The freewheel diode
       is 100 um2 with a 40 um perimeter. The p-well to deep n-well junctions stall the transient (the kit model's
       picohm series resistance on a floating p-well) and stay open.
     - ``pump`` and ``startup`` at every corner.
   * - D7
     - on_event_ratio, 7 of 90 samples set falsely after the clear.
     - serious
     - Seed 10 at tt: after the clear the comparison node rested at 0.16 mV on picoamps inside the regenerative
       loop, and flipped within one step with no input moving. The latch now holds on set_b, which the limiter holds
       with nanoamps. The ratio bench clears in the sequencer's order after the bias has settled.
     - ``ratio`` with 30 samples at every corner.
   * - D8
     - The sensed switch states flip near 1.0 V on the sensed gate, while the pfets conduct until about
       Vres - abs(Vtp), so every break-before-make gap was a few gate delays and unmeasured.
     - serious
     - The locked row logic_slack, read from drain currents. The flyback bench holds its step near 3 ns from the
       closing through the low-side window, because with coarser steps the whole opening fell inside one step and
       the pair of the switch and the low side read -1.9 ns where the resolved gap is about 19 ns.
     - ``flyback`` prints sequencer_slack_ns at slow and fast, both supplies, from ``benches/slack.py``, which has
       its own unit tests.
   * - D9
     - After the freewheel pulls lx below vss, the lx-side mid node of the off_detector gains charge that the
       followers cannot remove.
     - minor
     - A reset that sets both mid nodes from either side (C6): the equalizer's gate is bootstrapped above vdd
       while rst is high, so a node above the other is pulled down to their mean at any common level.
     - ``system`` prints mid_difference_mv at each closing, and ``mid_reset`` in ``signoff/off_detector.toml``
       starts the drawn block with its mid nodes 0.6 V apart in both orders.
   * - D10
     - CI took 40.8 minutes against the 30-minute aim, mostly 90 ratio runs each carrying the reference.
     - serious
     - Shorter ratio runs that stop once on rises. The offset rows run on the drawn block in its own configuration.
     - CI's wall time and each bench's time in ``build/signoff/*/report.json``.
   * - D11
     - Vs at a +4 % trip at 3.0 V reaches 5.08 V, and no row read the highest Vs of a running macro.
     - minor
     - An own row.
     - ``system`` prints vs_max_v at both supplies at every corner.
   * - D12
     - The switch and damping level shifters were written out twice.
     - minor
     - One subcircuit serves both.
     - ``circuits/flyback_switch.spice``.
   * - D13
     - The datasheet called 7 V on Vs safe, which holds for drains only.
     - minor
     - The absolute-limits table gives each rating with its source.
     - ``doc/datasheet.rst``.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - P1
     - A sensed end of the freewheel errs by tens of microamps at lx, so a late sample opens on a reversed current.
     - serious
     - A low-side window that ends before the current can reverse at every corner, and the freewheel diode for the
       tail.
     - ``flyback`` and ``system`` print il_lowside_off_ua at every corner and both supplies, and ``sequencer``
       prints lowside_window_us.
   * - P2
     - A flyback that opens at low current never pulls lx to vss, so an edge-sensed end never comes.
     - serious
     - The damping switch closes on lx above about 1 V or after a maximum delay, and the low-side window always
       ends.
     - The planted fault off_event_cut, in which the timeout ends the flyback.
   * - P3
     - If the on_detector never sets, no on-event goes unanswered, and Vs climbs to the ceiling.
     - serious
     - on high while unarmed clears and re-arms, and Vs above about 1.72 Vres forces a flyback. The datasheet states
       the highest Vs in operation and after a lost event against the device rating.
     - The planted fault on_event_held_low, which closing_ratio sees close at the recovery trip, ``lost_event`` and
       ``recovery``.
   * - P4
     - logic_slack as first worded passed any positive gap, and sensed states flip before the pfets stop.
     - serious
     - Both delays from the first device's command edge, by drain current at 1 % of the on current, the early path
       derated by 0.95 and the late by 1.05.
     - logic_slack, and ``tests/test_slack.py`` with two gate ramps of known overlap.
   * - P5
     - switch_timing ran with no mismatch and detector_offset with no flyback. The offset bench biased the detector
       from a bench current.
     - moderate
     - A mismatch run of the whole flyback at slow and 2.5 V, and the offset bench biased from the reference's
       schematic.
     - flyback_mismatch rows with 10 samples, and ``offset`` in ``signoff/off_detector.toml``.
   * - P6
     - Summing the vres current adds the pump's 13.7 nA to the quiescent figure.
     - minor
     - The vdd current plus the inductor current outside the flybacks, with the vres share stated as a bound.
     - ``quiescent`` and its known-answer unit test.

Review of the circuit at the corners
------------------------------------

The revision that first closed most rows at the corners was read against its netlists, pending list and failure
notes, run once on a clean clone, and its system bench rerun at fast and 3.0 V with the step cap halved. Only
faults shown by a run, a model file or a worked case are kept.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - System bench at fast and 3.0 V. With a 5 us cap one closing opened after 18 ns and net gain read 91.0 pJ. With
       the cap halved five full flybacks gave 190.3 pJ. The blanking delay was solved fired inside one 6.6 ns step.
     - serious
     - Every whole-circuit bench holds its step near 3 ns from each on-event or recovery trip until the damping
       switch is seen closed again (``step_hold`` in ``benches/board.spice``). The delay cell's feedback acts only
       once its ramp has passed the detector's threshold.
     - ``system`` at every corner and both supplies, and ``make halved`` (the table under Verification outside CI
       in the datasheet).
   * - C2
     - Quiescent current at tt and 3.0 V: 0.96 nA in the system bench and 1.16 nA by block. The sequencer takes
       5.1 pC a flyback and the burst 4.4 pC against 2.3 pC and 1.5 pC.
     - serious
     - Each block's charge per flyback and continuous draw cut toward the budgets of the plan, with no met row given
       up. Three attempts recorded.
     - quiescent_current and quiescent_by_block, and the breakdown in pC per flyback and pA between flybacks that
       the quiescent bench prints.
   * - C3
     - The reference's bias settles within 5 % only 27 ms after power-up, while ok rises at 1.1 ms to 1.3 ms with
       the tail 187 % to 429 % high, and the benches wait for it.
     - serious
     - A reference whose bias settles before ok rises, and benches that trip as soon as ok allows.
     - reference_settling, reference_bias_error and reference_ok at every corner, and the flyback bench's simulated
       time.
   * - C4
     - CI took 75 to 88 minutes, about 10 hours of summed run time, and more parts are to come.
     - serious
     - Shorter benches, each planted fault aimed at the shortest bench whose row shows it, the two configurations
       run at once, and the system bench ended 2.2 ms after its fifth closing.
     - CI's wall time and the summed run time, given with each CI run.
   * - C5
     - The pump's p-well junctions are left out, because the kit's pw2dn stalls the transient, so the pins carry no
       well capacitance.
     - moderate
     - Each p-well junction is an estimated capacitor from the kit's pw2dn coefficients at 1 V reverse, scaled by
       the process corner.
     - pump_pin_capacitance and pump_rise at every corner.
   * - C6
     - After a power-up that rings lx the lx-side mid node stays 548 mV above the other, and the flybacks end by the
       timeout.
     - serious
     - A reset that sets both mid nodes to one level from either side.
     - ``mid_reset``, which starts the detector with its mid nodes 0.6 V apart in both orders.
   * - C7
     - The failure notes had grown to 55 kB of narrative.
     - moderate
     - One short note for each failure.
     - ``doc/failures.rst``.
   * - C8
     - The recovery comparator compares four copies of its vs branch with two copies of its tail, so it has at most
       a factor of two in hand, and its row runs no mismatch.
     - serious
     - The on_detector's comparator structure, with a tail that holds the trip against leakage at 70 C.
     - recovery_trip with 30 samples at every corner.
   * - C9
     - The dividers' mid nodes float from each reset to the next trip. Held at 1.5 Vres for 100 ms, the trip moved
       by +0.43 % at tt and +0.33 % at fast.
     - minor
     - None needed at the specification's conditions. The datasheet states the drift.
     - ``make float``, outside CI.
   * - C10
     - A loss of ok of 0.1 us while the switch is closed forces the damping switch on before the switch is open.
     - moderate
     - The forced damping waits for the switch to be seen open.
     - ``sequencer``.
   * - C11
     - At fast and 3.0 V the control draws 1.8 nA to 2.0 nA, and with a weaker transducer five flybacks left Cres
       83.5 pJ poorer.
     - serious
     - Every device that holds off vdd or Cres sized against its leakage at 70 C.
     - quiescent_fast, at most 1.0 nA at fast and 3.0 V.
   * - C12
     - A third of the reference's mismatch samples at tt and slow drained for seconds with ok high, leaving the
       detectors unbiased.
     - serious
     - A pair ratio well above the self-cascode's, and a long, well matched mirror.
     - reference_settled_tail and reference_settled_drift over 30 samples a corner, and the held-bias band rows.
   * - C13
     - At ff, 0 C and 3.0 V the timeout (1.42 us) ended each flyback before its off-event.
     - moderate
     - The timeout waits for both a ramp emptied by a tap of the reference and the long-nfet ramp.
     - flyback_timeouts_cold and flyback_switch_timing_cold; ``make timeouts``.
   * - C14
     - A supply rise of 10 ms or more left the reference dead with ok high.
     - serious
     - The kick lasts until a two-nfet detector sees the self-cascode gate near the supply.
     - The reference_rise and startup_rise rows.
   * - C15
     - At ff, 0 C, 3.0 V, with the bias still settling, the timeout (1.42 us) ended the first flyback.
     - moderate
     - The long-nfet ramp on gate oxide with a pfet gate, at least 1.87 us.
     - The startup_rise_cold rows.
