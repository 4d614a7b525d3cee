Design review
=============

The plan was reviewed before any circuit existed, by working concrete cases through it against the specification
alone. Each fault below was shown with a failing case. The plan was changed as the fix column states, and no limit
was eased. A second reading of the plan against the specification added the cases S1 to S5, which were not
simulated when they were found.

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
     - A flyback run with the off-event path cut by a planted fault. Not planted yet.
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
     - ``pump`` prints ceiling_leak_pa and ceiling_vs_v. The startup run with the on-event path cut by a planted
       fault is not planted yet.
   * - R8
     - Releasing the detector reset, closing the switch and enabling the tail together makes the detector fire
       within 75 ns.
     - serious
     - Ordered steps, each after the one before has taken effect, and break-before-make between every pair of
       switches.
     - ``flyback`` at 2.5 V and 3.0 V. The RTL ordering cases and the skewed-reset fault wait for the RTL and the
       fault.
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
     - ``ratio`` applies one reset before its ramp. A mismatch run of the whole flyback is not built yet.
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
