libflyback datasheet
====================

libflyback is the interface macro of a battery-free vibration-harvesting node on SKY130. It takes energy from a
MEMS comb-drive electrostatic transducer, whose two antiphase capacitors swing between 2.156 pF and 8.624 pF, and
stores it in the node's reservoir capacitor Cres. It needs no supply other than Cres, and it reaches its own
operating point from Vres = Vs = 2.5 V, its reference starting after a supply rise of 10 us to 1 s (see Start-up
over supply rise).

A double charge pump moves charge from Cres onto the storage capacitor Cs through the transducer. When Vs reaches
1.6 Vres, a high-side switch connects Cs to an external inductor whose other end is Cres. The current rises for a
quarter of the resonance period, and the switch opens at its peak, where the inductor voltage is zero. A low-side
nfet then carries the freewheel current into Cres. A damping switch holds the switch node at Cres until the next
flyback.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - description
   * - vdd
     - supply
     - control supply and Cres sense, tied to Cres on the board
   * - vres
     - supply
     - pump input and damping-switch return, tied to Cres on the board
   * - vs
     - inout
     - storage node, Cs to vss
   * - lx
     - inout
     - switch node, inductor to Cres
   * - cv1, cv2
     - inout
     - transducer electrodes (the proof mass is vss)
   * - vss
     - ground
     - substrate and ground

vdd and vres carry the same voltage. They are separate pins so that the whole draw of the control is one branch.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - Vres
     - 2.5 V to 3.0 V
   * - temperature
     - 0 C to 70 C
   * - Cres, Cs
     - 10 nF, 110 pF
   * - inductor
     - 10 mH, 477 ohm series (Q = 20 at 1/sqrt(L Cs)), with 1 pF from lx to vss
   * - transducer
     - 2.156 pF to 8.624 pF at 500 Hz, two antiphase capacitors to vss
   * - supply rise
     - 10 us to 1 s, linear, from 0 V (see Start-up over supply rise)

Absolute limits
---------------

The ratings are those of the kit's devices. The g5v0d10v5 transistors are named for a 5.0 V gate oxide and a
10.5 V drain (SKY130 process design kit documentation, device naming of the MOS devices), and every device of the
macro is one of them, a kit junction diode or a MIM capacitor.

.. list-table::
   :header-rows: 1

   * - item
     - rating
     - source
     - in this macro
   * - gate to channel, every MOS
     - 5.0 V
     - g5v0d10v5 device rating
     - Vs at the trip, at most 1.664 Vres with mismatch, plus one pump step of up to 0.09 V: 5.08 V at Vres = 3.0 V,
       for the vs-domain gates of the level shifters and gate drivers. After an on-event is lost the recovery
       comparator forces a flyback at about 1.78 Vres, 5.3 V at 3.0 V, for a few milliseconds. Both exceed the
       rating by up to 6 %, which the node must accept or avoid by holding Vres lower.
   * - drain to source or body, every MOS
     - 10.5 V
     - g5v0d10v5 device rating
     - The passive ceiling stack holds Vs within 7 V if flybacks stop (6.52 V at tt, 6.93 V at slow, 6.71 V at fast,
       ceiling bench on the schematic, clean-clone CI run of commit e01a5db).
   * - Vres
     - 3.0 V
     - the trip arithmetic above: above 3.06 V a +4 % trip passes 5.0 V
     - The node's load must hold Vres at or below 3.0 V.
   * - temperature
     - 0 C to 70 C
     - the operating range of the specification, not a device rating
     - All corners lie within it.

Blocks
------

.. list-table::
   :header-rows: 1

   * - block
     - function
   * - pump
     - four diode-connected nfet rectifiers in isolated p-wells, each well switched to the lower terminal, and the
       ceiling stack
   * - flyback_switch
     - 40 um high-side pfet, one cross-coupled level shifter subcircuit for both the switch and the damping pfet,
       a low-side nfet of one 10/1 device (490 ohm at ss and 0 C), a 100 um2 freewheel diode, the switch and damping states fed back to the
       vdd domain, and the lx level sensed through an nfet whose gate is at vdd
   * - off_detector
     - matched MIM dividers (k = 0.85) on lx and vdd, whose mid nodes are set to one level from either side by
       followers and an equalizer bootstrapped above vdd while rst is high, a bump circuit whose tail runs only
       during the flyback and is cut once the off-event is latched, and the crossing of its two branch currents as
       the off-event. Drawn in Magic (see Layout)
   * - on_detector
     - MIM dividers of 5/16 on vs and 8/16 on vdd, reset during each flyback, and a subthreshold comparator that
       mirrors the vdd branch onto the vs branch and drives a pfet second stage, with a starved regenerative output
   * - recovery
     - MIM dividers of 10/27 on vs and 17/27 on vdd and the on_detector's comparator (the vdd branch mirrored onto
       the vs branch and a pfet gain stage), which forces a flyback once Vs passes about 1.71 Vres
   * - iref
     - self-biased MOS-only picoamp reference with start-up, a tap for the on_detector and the recovery comparator,
       a static gate bias with built-in gain for the burst tail, and ok, held low until the long stack of the
       reference has drained after the start-up kick. The kick lasts until the self-cascode's gate, held near the
       supply, stands two nfet thresholds up, so that it ends above the core's working point however slowly the
       supply rises. The pair's weak-inversion ratio of 8.9 stands well above the
       self-cascode's 5.7, so every mismatch sample that starts holds one operating point, near 22 pA a branch at
       tt. 3 s after power-up the tail current that vbn sets in a w=10 l=1 nfet is 0.97 uA at tt (0.73 uA to
       1.33 uA over 30 samples), 0.79 uA at slow (0.58 uA to 1.13 uA) and 1.24 uA at fast (1.00 uA to 1.62 uA), and
       it moves by at most 0.13 % from 2 s to 3 s (iref bench, schematic, clean-clone CI run of commit 79e0560). The bias still
       settles within 5 % only 130 ms to
       210 ms after power-up (see Known limitations)
   * - sequencer
     - static 5 V gates and delay cells that discharge MIM ramps through long nfets with their gates at vdd,
       ordering the eleven steps of a flyback and the recovery path. The timeout waits for two gate-oxide ramps,
       one that a tap of vbn empties and one of long nfets at vdd. The long-nfet ramp alone is never shorter than
       1.87 us over the ranges, past the off-event, and holds the timeout while the bias still settles after
       power-up; with the bias settled the timeout lies between 2.17 us and 3.94 us (``make timeouts``, no
       mismatch). A delay cell has
       no feedback onto its ramp, so it has one consistent state for each input. The flyback latch drives the
       switch command through a Muller element, which moves only once both sides of the latch have crossed, and a
       loss of ok forces the damping switch only once the switch is seen open

Layout
------

The off_detector and its dividers are drawn by ``layout/off_detector.tcl`` in Magic from the kit's device
generators, and ``make layout`` writes ``build/layout/off_detector.gds``. The block measures 112.1 um by
120.8 um (13548 um2).

.. list-table::
   :header-rows: 1

   * - part
     - arrangement
   * - dividers
     - a 6 by 6 array of the 8 um by 8 um MIM units. The inner 4 by 4 holds the lx and vdd dividers in a
       checkerboard with the two vss units beside the centre, and a ring of 20 dummies with both plates on vss
       surrounds it. Bottom plates are joined in metal 2 and top plates in metal 4.
   * - input pair
     - the units of both sides and the two correlator units in one row, A S1 B B A B A S2, one centroid a side,
       under the branch mirrors
   * - transistors
     - four rows (analog pfets, analog nfets, logic pfets, logic nfets), each nfet row facing its pfet row across
       one wiring channel, a substrate tap strip under every row and a guard ring around them
   * - ports
     - lx, vdd, vss, rst, en, vbn and off, labelled on metal 3 in the top cell

The sign-off extracts capacitance only (582 fF of wiring in the clean-clone CI run of commit e01a5db), and the
whole-circuit benches of ``signoff/harvester.toml`` simulate that extraction in place of the schematic. The
extraction puts 117.9 fF of wiring on the lx-side mid node and 113.9 fF on the vdd side, and rst and en couple at
most 0.41 fF into either. The trip stage's nodes x, xb, xbn and xbb carry 11.6 fF, 10.6 fF, 5.4 fF and 12.6 fF.

.. figure:: off_detector_layout.png

   The drawn off_detector, plotted by ``doc/layout_plot.py`` from ``build/layout/off_detector.gds`` of this revision.

Changes from the published design
---------------------------------

The design follows the double charge pump with a flyback path, the flip-flop level shifter and the bump-circuit
detection of the off-event in "Ultra-low power electronics for energy harvesting node" (T. N. Phan, 2015), sections
3.4 to 3.6. It differs as follows.

Capacitive dividers that fit 5 V gates
   The published design divided Vs to compare it with Vres, and compared the two inductor terminals directly,
   with a process whose devices took the full node voltages. Here Vs reaches 5.1 V and lx swings from 0 V to 5.1 V,
   while the gates are rated 5.0 V. Both detectors therefore see their inputs through matched MIM dividers. The
   on_detector's dividers are reset to zero during each flyback, while the switch holds its vs-side series pfet
   open, so no DC path runs from vs. The off_detector's mid nodes are set to one level and shorted while lx equals
   vdd, so the divider error falls out.

Event-gated detector bias
   The published design clocked its detectors at 50 Hz from an external clock (section 3.7.3). Here nothing is
   clocked. The on_detector runs continuously on 92 pA at tt and 3.0 V (ratio bench on the schematic, CI run of commit
   e01a5db), and the off_detector's tail runs only for the
   2 us of each flyback, from a static gate bias, switched at its drain so that the bias line does not sag when
   the burst starts, and it is cut as soon as the off-event is latched.

Off-event at the current crossing
   The published bump circuit fired where its similarity current crossed a threshold. At the specified offset that
   fires 60 mV to 80 mV early. Here the bump output only arms the detector, and the off-event is the crossing of
   the pair's two mirrored branch currents, which lies at zero inductor voltage apart from mismatch.

Freewheel window and level-sensed damping
   A low-side nfet carries the freewheel from the moment lx has fallen below about 1 V for a window of 0.36 us to
   0.47 us (sequencer bench on the schematic, CI run of commit e01a5db), which ends before the current can reverse at any corner, and the substrate diode takes the tail. The
   damping pfet then closes once lx is back above about 1 V, sensed through an nfet whose gate is at vdd, or after
   its own maximum delay, so lx never rings above vs and a flyback that opens at low current still ends. The window
   also needs ok, because at power-up the switch reads as just opened. Of the sequencer's delays only the timeout
   rests on the picoamp reference as well.

Recovery path
   The published design had no answer to a lost event. Here on high for about 3 us while the sequencer is not
   armed clears the on_detector and re-arms it, and a second comparator at about 1.72 Vres, with dividers of its
   own, forces a flyback, so no single lost or false event stops the harvester. The protection mode of "Single
   Inductor, Multiple Input, Multiple Output (SIMIMO) Power Mixer-Charger-Supply System" (Chen and Rincon-Mora,
   2007), section 3.5, follows the same idea of a coarse limit behind the regulating loop.

Results
-------

The tables below are the row tables of one ``bash .ci/run`` on a clean clone of commit e01a5db, written into
``doc/results.rst`` by ``doc/results_table.py``. The whole-circuit benches simulate the schematic of every block
except the off_detector, whose drawn layout is extracted (capacitance only) and put in its place, although the
sign-off's status column says "on the schematic" for the whole circuit. The corners are those of the locked limits:
tt (tt, 3.0 V, 27 C), slow (ss, 2.5 V, 0 C) and fast (ff, 3.0 V, 70 C), with the supply of each row given under
"where". The model and the sequencer's logic rows are not built yet. ``signoff/pending`` lists every open row with
its reason.

.. include:: results.rst

.. figure:: system_tt.png

   Flybacks at tt and 3.0 V, system bench of the clean-clone CI run of commit e01a5db, with the drawn
   off_detector extracted.

.. figure:: flyback_tt.png

   One flyback at tt and 3.0 V, flyback bench of the same run.

Start-up over supply rise
~~~~~~~~~~~~~~~~~~~~~~~~~

The rows reference_rise_tail, reference_rise_ok and reference_rise_ok_tail raise the supply of the reference alone
linearly from 0 V over 10 us to 1 s and read it 3 s after the start (iref bench); startup_rise_timing and
startup_rise_closing raise Cres and Cs of the whole macro together from 0 V to 2.5 V over 20 ms through 100 ohm
switches that open at the end of the rise (startup_rise bench). The start-up kick lets go at a supply of 1.65 V to
2.36 V over the corners (iref deck outside the sign-off, schematic of the reference of commit 79e0560, rises of 10 us
to 1 s), and ok stays low while it holds.

Reference alone, tail current that vbn sets 3 s after the start of the rise, and the lowest tail from ok's first
rise to then, in uA (``signoff sim`` of commit 79e0560's circuit, schematic, no mismatch):

.. list-table::
   :header-rows: 1

   * - rise
     - tt, 3.0 V
     - slow, 2.5 V
     - fast, 3.0 V
   * - 10 us
     - 0.971, 0.795
     - 0.793, 0.673
     - 1.244, 0.818
   * - 1 ms
     - 0.971, 0.971
     - 0.793, 0.730
     - 1.243, 1.106
   * - 3 ms
     - 0.971, 0.971
     - 0.793, 0.783
     - 1.244, 1.244
   * - 10 ms
     - 0.971, 0.971
     - 0.793, 0.793
     - 1.244, 1.244
   * - 100 ms
     - 0.971, 0.971
     - 0.793, 0.793
     - 1.244, 1.244
   * - 1 s
     - 0.971, 0.908
     - 0.793, 0.754
     - 1.244, 1.085

ok rises 1.9 ms to 4.1 ms after the start of a rise of up to 3 ms, and about 1 ms to 3 ms after the kick lets go in
a slower rise (70.2 ms, 90.3 ms and 62.1 ms into a 100 ms rise at tt, slow and fast). The tail current is then
2.4 to 40 times its settled value after rises of 1 ms to 1 s, against 1.4 to 5.4 times after a 10 us rise, and it
stays within 5 % of its settled value from 132 ms to 207 ms after the start of a 10 us rise and from 0.95 s to
1.09 s after the start of a 1 s rise (the same runs). After a 20 ms rise the 30 mismatch samples of each corner
settle at 0.733 uA to 1.335 uA at tt, 0.583 uA to 1.125 uA at slow and 1.005 uA to 1.617 uA at fast, moving by at
most 0.17 % from 2 s to 3 s (``signoff sim``, schematic, of the same reference netlist under the bench's 5 ms step cap alone,
before the step was held through the rise; the settled tail read 0.971 uA at tt after a 1 s rise under both).

Whole macro after a 20 ms rise to 2.5 V (startup_rise bench, ``signoff sim`` of commit 79e0560's circuit, schematic
with the drawn off_detector extracted, no mismatch):

.. list-table::
   :header-rows: 1

   * - corner
     - first flyback after the rise
     - Vs/Vres at the closing
     - switch opening from the current peak
     - ok after the start of the rise
     - highest draw while ok is low
   * - tt
     - 15.43 ms
     - 1.598
     - 7.18 % of T/4
     - 18.08 ms
     - 4.98 uA
   * - slow
     - 17.50 ms
     - 1.595
     - 7.55 % of T/4
     - 19.21 ms
     - 3.38 uA
   * - fast
     - 14.24 ms
     - 1.590
     - 6.78 % of T/4
     - 16.84 ms
     - 1.95 uA

The draw while ok is low is the reference's mirror and the blocks' bias taps held on by the kick, largest just
before it lets go; as ok rises the macro's logic takes about 0.4 nC at once (slow, from 18 ms to 20.1 ms).

The rows startup_rise_cold_efficiency, startup_rise_cold_timing and startup_rise_cold_timeouts run the same bench
to 3.0 V with the fast corner's process and passives at 0 C, where the timeout's long-nfet ramp is shortest. On
commit d246ca2 (``signoff sim``, schematic with the drawn off_detector extracted, no mismatch) ok rises 14.76 ms after
the start, and the first flyback, 14.54 ms after the rise at Vs/Vres = 1.584, opens on its off-event at 6.13 % of
T/4 and passes 88.88 % of the energy that Cs gives to Cres.

Verification outside CI
-----------------------

Every whole-circuit bench holds its step below 3 ns from an on-event or a recovery trip until about 0.1 us after
the damping switch is seen closed again, with a 50 MHz sine on a bench capacitor, and near 5 ns through the
on_detector's regeneration before that (its set_b leaving vdd), with a 12.5 MHz sine (``step_hold`` in
``benches/board.spice``). In ``signoff sim`` runs of the flyback bench of commit cb5227c at tt and 3.0 V and at slow
and 2.5 V (schematic, drawn off_detector extracted), no step from the on-event to 0.5 us after the opening exceeds
3 ns. ``make halved``
runs the system bench with its own 5 us cap and with the cap halved, and ``doc/halved_table.py`` compares the two
closing by closing. The table below comes from ``make halved`` on commit c93e9d7, on the schematic with the drawn
off_detector extracted. The aim is the same closings within 0.05 ms and the same switch timings within 0.5 % of T/4.

.. include:: halved_step.rst

At fast and 3.0 V the aim is missed by the third flyback alone, 6.655 % against 7.174 % of T/4. Its off-event and
opening agree within 0.2 ns in the two runs, but with the cap halved the step hold lapsed from about 1.15 us after
the closing, with steps up to 63.5 ns against at most 4.8 ns in every other flyback of the eight runs, so the
current peak was read 8.4 ns apart. The hold's gate stayed on; the steps outgrew the sine's period, where its
truncation error no longer binds them (pending step_hold_lapse). The quiescent current at tt
and 3.0 V reads 1.161 nA with the own cap and 1.141 nA with it halved.

The flyback bench uses the same hold and a 5 us cap outside it. At fast and 3.0 V its figures with the cap halved
to 2.5 us agree within 0.001 % in efficiency and 0.04 % of T/4 in switch timing (90.009 % against 90.009 %, 6.76 %
against 6.73 % of T/4), and its least sequencer slack reads 2.08 ns against 3.10 ns (signoff sim of this revision,
schematic with the drawn off_detector extracted, no mismatch).

The on_detector's divider mid nodes float from each reset to the next trip. With Vs held at 1.5 Vres for 100 ms
before its 100 V/s ramp (``make float`` on commit 0cf4408, schematic, no mismatch), the ratio bench trips at
1.6070 in place of 1.5999 at tt (+0.44 %) and at 1.6005 in place of 1.5952 at fast (+0.33 %). The drift is larger
at 27 C than at 70 C, so it is not junction leakage alone. Added to the widest mismatch sample it stays below the
1.664 limit. The float was measured over 100 ms; after a pause of the vibration of seconds the first on-event can
come far below 1.6 Vres (see Known limitations).

The lost-event bench (the arm latch held low at the first on-event after power-up) gives the next flyback 298.6 us
after the lost event at tt and 476.3 us at slow, both at 2.5 V, with Vs at most 3.99 V (signoff sim of the
recovery comparator of this revision). The on_detector is cleared and re-armed within about 3 us, but it sets again
only once the pump has raised Vs a little further.

Timeout and low-side window over the ranges
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make timeouts`` runs the sequencer bench at the process and passives of each corner, at 0 C, 27 C and 70 C and
at 2.5 V and 3.0 V (schematic, no mismatch, reference at its operating point, on commit d246ca2). The timeout ends
a flyback once two ramps have run out, one emptied by long nfets in strong inversion, which follow mobility and
supply, and one emptied by a tap of the reference. It lies between 2.17 us (ff, 0 C, 2.5 V) and 3.94 us (ss, 70 C,
2.5 V), and between 2.52 us and 3.17 us at the three corners, against its window of 1.85 us to 3.29 us after the
closing, which it exceeds only at 70 C, at tt and 2.5 V (3.51 us) and at ss (3.45 us at 3.0 V). The same points on
a copy whose timeout waits for the long-nfet ramp alone, as it does while the reference's bias still overshoots
after power-up, give 1.87 us (ff, 0 C, 3.0 V) to 3.94 us. The flyback bench at ff, 0 C and 3.0 V, a row of the
sign-off, opens on its off-event at 6.47 % of T/4 with no timeout, and so does the first flyback after a 20 ms
supply rise to 3.0 V there (see Start-up over supply rise; both ``signoff sim`` of commit d246ca2).

The same runs show the low-side window outside its 0.30 us to 0.55 us at two crossings: 0.28 us at ff, 0 C and
3.0 V, with 90.2 uA still flowing when the low side opens, and 0.64 us at ss, 70 C and 2.5 V, where the current has
reversed to -19.2 uA when it opens (see Known limitations).

Crossings
~~~~~~~~~

``make crossings`` runs each block's shortest bench at 2.5 V, without mismatch and on the schematic, at the two
process corners of the specification (slow: ss at 0 C with resistors and capacitors high, fast: ff at 70 C with
them low) and at the two crossings of the passives against the transistors (ss at 0 C with them low, ff at 70 C
with them high). ``doc/crossings_table.py`` writes the table below from those runs, made on commit e01a5db while and after its CI
ran. The iref run at slow first ran out of the sign-off's 30-minute time-out while CI held every core, and was run
again alone.

.. include:: crossings.rst

No block stops working at a crossing. The passives move the flyback rows little, the most the freewheel diode's
charge, 0.95 pC at ss with low passives against 0.44 pC at slow, far below its 10 pC limit. The
rows that miss there are those that miss at the corners too (the reference's current, bias error and settling) and
on_detector_current, which reads 194 pA at fast and 195 pA at ff with high passives against its limit of 100 pA at
tt. That current follows the reference's tap, which the reference sets higher at 70 C, and the specification
states the budget at tt only. The flyback rows are met at all four, and the pump's rows do not depend on the
passives, as the pump holds no resistor or capacitor of the kit.

Known limitations
-----------------

The open items of the sign-off are listed in ``signoff/pending`` with their reasons. The ones that a user of the
macro should know are these.

* The control draws 1.14 nA at tt and 3.0 V in the system bench (``signoff sim`` of commit d246ca2, schematic with
  the drawn off_detector extracted) against the 0.6 nA of the specification, most of it the charge that the
  sequencer's delay cells and the off_detector's burst take in each flyback.
* At fast and 3.0 V one flyback of six in a system run opened 18 ns after closing, because the off_detector's output
  was already high inside the blanking. Its low-side window then ended on -21.6 uA and lx rose 0.65 V above vs. The
  blanking delay cell was solved in its fired state in the first step after the closing, because its feedback
  makes it bistable while its input is high. It has not been mended.
* The off_detector's reset sets its mid nodes only from below. A disturbance of lx that lifts the lx-side node above
  about vdd less a threshold, seen once in the quiescent bench while it still started from power-up, leaves the two
  apart until leakage removes it, and the flybacks meanwhile end by the timeout.
* An on-event lost while unarmed is cleared within 3 us, but the on_detector sets again only once Vs has risen
  further, up to 0.6 ms later.
* The bias that the reference sets reaches 5 % of its final value only 130 ms to 210 ms after power-up, while ok
  rises at 2.2 ms to 3.9 ms, with the tail current 41 % to 437 % above its settled value (2.4 to 40 times it
  after a supply rise of 1 ms to 1 s). The block benches and the flyback and quiescent benches of the whole circuit
  therefore start from the operating point, with the bias settled; the system, startup, startup_rise and
  lost_event benches run from power-up, on a bias that is still moving.
* The junctions of the pump's isolated p-wells to their deep n-wells are not in the schematic, because the kit's
  model stops the transient.
* Vs reaches 4.83 V in operation at Vres = 3.0 V (system bench at slow). After a lost on-event at 3.0 V it is
  estimated at about 5.3 V, above the 5.0 V gate rating (see Absolute limits); the lost-event run is made at 2.5 V
  only.
* The timeout waits for a delay of C dV / I on the reference's current, so while the reference is not running it
  does not end a flyback that the off_detector misses.
* At 70 C the timeout's long-nfet ramp lasts past 3.29 us at tt and 2.5 V (3.51 us) and at ss (3.45 us at 3.0 V,
  3.94 us at 2.5 V), so a lost off-event there would open the switch on a current that has already reversed. While
  the reference's bias still overshoots after power-up the timeout rests on that ramp alone, at least 1.87 us
  (ff, 0 C, 3.0 V), past the off-event (``make timeouts`` of commit d246ca2 and its copy on that ramp alone).
* The low-side window, a delay of long nfets, lasts 0.64 us at ss, 70 C and 2.5 V, and the freewheel current has
  reversed to -19.2 uA when the low side opens; at ff, 0 C and 3.0 V it lasts 0.28 us (``make timeouts``, see
  Verification outside CI). Neither is a corner of the sign-off.
* The on_detector's divider float was measured over 100 ms. After a pause of the vibration of seconds, leakage
  moves the floating mid nodes, so the first on-event after the pause can come far below 1.6 Vres, near Vres when
  hot. The flyback that it starts resets the dividers, and the trips that follow are normal.
* While the start-up kick holds during a slow supply rise, the macro draws up to 5.0 uA from Cres (see Start-up
  over supply rise). A source that charges Cres with less than that stalls the rise below the kick's release; no
  run with such a source was made.
* The Python model and the sequencer's SystemVerilog are not built yet.
