libflyback datasheet
====================

libflyback is the interface macro of a battery-free vibration-harvesting node on SKY130. It takes energy from a
MEMS comb-drive electrostatic transducer, whose two antiphase capacitors swing between 2.156 pF and 8.624 pF, and
stores it in the node's reservoir capacitor Cres. It needs no supply other than Cres, and it reaches its own
operating point from Vres = Vs = 2.5 V.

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
     - The passive ceiling stack holds Vs within 7 V if flybacks stop (6.5 V at tt, 6.9 V at slow, 6.7 V at fast).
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
       a low-side nfet of two 10/1 devices, a 100 um2 freewheel diode, the switch and damping states fed back to the
       vdd domain, and the lx level sensed through an nfet whose gate is at vdd
   * - off_detector
     - matched MIM dividers (k = 0.85) on lx and vdd, a bump circuit whose tail runs only during the flyback, and
       the crossing of its two branch currents as the off-event. Drawn in Magic (see Layout)
   * - on_detector
     - MIM dividers of 5/16 on vs and 8/16 on vdd, reset during each flyback, and a subthreshold comparator with a
       starved regenerative output
   * - recovery
     - MIM dividers of 10/27 on vs and 17/27 on vdd and a comparator like the on_detector's, which forces a flyback
       once Vs passes about 1.72 Vres
   * - iref
     - self-biased MOS-only picoamp reference with start-up, a tap for the on_detector and the recovery comparator,
       a static gate bias with built-in gain for the burst tail, and ok, held low until the long stack of the
       reference has drained after the start-up kick (about 1.1 ms at tt)
   * - sequencer
     - static 5 V gates and delay cells that discharge MIM ramps through long nfets with their gates at vdd, so no
       delay rests on the reference, ordering the eleven steps of a flyback and the recovery path

Layout
------

The off_detector and its dividers are drawn by ``layout/off_detector.tcl`` in Magic from the kit's device
generators, and ``make layout`` writes ``build/layout/off_detector.gds``. The block measures 104.6 um by
122.8 um (12848 um2).

.. list-table::
   :header-rows: 1

   * - part
     - arrangement
   * - dividers
     - a 6 by 6 array of the 8 um by 8 um MIM units. The inner 4 by 4 holds the lx and vdd dividers in a
       checkerboard with the two vss units beside the centre, and a ring of 20 dummies with both plates on vss
       surrounds it. Bottom plates are joined in metal 2 and top plates in metal 4.
   * - input pair
     - the units of both sides and the two correlator units in one row, A B B S1 A S2 A B, about one centroid,
       under the branch mirrors
   * - transistors
     - four rows (analog pfets, analog nfets, logic pfets, logic nfets), each nfet row facing its pfet row across
       one wiring channel, a substrate tap strip under every row and a guard ring around them
   * - ports
     - lx, vdd, vss, rst, en, vbn and off, labelled on metal 3 in the top cell

The sign-off extracts capacitance only (581 fF of wiring), and the whole-circuit benches of
``signoff/harvester.toml`` simulate that extraction in place of the schematic. The extraction puts 118.5 fF of
wiring on the lx-side mid node and 114.3 fF on the vdd side, and rst and en couple less than 0.5 fF into either. The trip stage's nodes xb,
xbn and xbb carry 11 fF, 6 fF and 16 fF of wiring, which slows the response from about 39 ns without it to
44 ns to 67 ns on the drawn block (offset bench, signoff sim at each corner).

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
   clocked. The on_detector runs continuously on about 100 pA, and the off_detector's tail runs only for the
   2 us of each flyback, from a static gate bias switched at its source.

Off-event at the current crossing
   The published bump circuit fired where its similarity current crossed a threshold. At the specified offset that
   fires 60 mV to 80 mV early. Here the bump output only arms the detector, and the off-event is the crossing of
   the pair's two mirrored branch currents, which lies at zero inductor voltage apart from mismatch.

Freewheel window and level-sensed damping
   A low-side nfet carries the freewheel from the moment lx has fallen below about 1 V for a window of 0.34 us to
   0.54 us, which ends before the current can reverse at any corner, and the substrate diode takes the tail. The
   damping pfet then closes once lx is back above about 1 V, sensed through an nfet whose gate is at vdd, or after
   its own maximum delay, so lx never rings above vs and a flyback that opens at low current still ends. No delay of
   the sequencer rests on the picoamp reference.

Recovery path
   The published design had no answer to a lost event. Here on high for about 3 us while the sequencer is not
   armed clears the on_detector and re-arms it, and a second comparator at about 1.72 Vres, with dividers of its
   own, forces a flyback, so no single lost or false event stops the harvester. The protection mode of "Single
   Inductor, Multiple Input, Multiple Output (SIMIMO) Power Mixer-Charger-Supply System" (Chen and Rincon-Mora,
   2007), section 3.5, follows the same idea of a coarse limit behind the regulating loop.

Results
-------

The tables below are the row tables of one ``bash .ci/run`` on a clean clone of commit 6ba8e77, written into
``doc/results.rst`` by ``doc/results_table.py``. The whole-circuit benches simulate the schematic of every block
except the off_detector, whose drawn layout is extracted (capacitance only) and put in its place, although the
sign-off's status column says "on the schematic" for the whole circuit. The corners are those of the locked limits:
tt (tt, 3.0 V, 27 C), slow (ss, 2.5 V, 0 C) and fast (ff, 3.0 V, 70 C), with the supply of each row given under
"where".

The two lost-event rows read "not measured" in that run, because the bench's hold then let an on-event inside one
step through. With the hold amended (the next commit), signoff sim of the bench gives 387 us, 1250 us and 445 us to
the next flyback at tt, slow and fast, and Vs at most 3.99 V, 4.05 V and 3.99 V, all met. The model and the
sequencer's logic rows are not built yet. ``signoff/pending`` lists every open row with its reason.

.. include:: results.rst

.. figure:: system_tt.png

   Flybacks at tt and 3.0 V, system bench of the clean-clone CI run of commit 6ba8e77, with the drawn
   off_detector extracted. The flyback near 45 ms ends its low-side window on -30.8 uA.

.. figure:: flyback_tt.png

   One flyback at tt and 3.0 V, flyback bench of the same run.

Verification outside CI
-----------------------

The start-up bench at tt and 2.5 V was run with its step cap halved (2.5 us in place of 5 us) on the revision
that holds ok until the reference's stack has drained, outside CI. Both runs give no false flyback and the first
flyback at 15.39 ms. An earlier revision, before that hold, ran the system bench at slow and 2.5 V with the step cap
halved: both runs gave the same closings within 0.06 ms, a false flyback at 0.50 ms and 0.58 ms among them. The
system bench at fast and 2.5 V still gave one flyback of this kind at a true trip (``doc/failures.rst``, flyback cut
after 0.1 us), so not every latch state is yet free of the step.

A start-up run with the first on-event after power-up lost (``lost_event``, the arm latch held low while on is
high) was run at every corner at 2.5 V with signoff sim on this revision. The recovery clears the on_detector 2.3 us
to 2.7 us later, and the next flyback comes only once the pump has raised Vs further: 387 us later at tt, 1250 us
at slow and 445 us at fast, with Vs at most 4.05 V (1.636 Vres at slow).

The quiescent bench feeds each block's vdd pin through its own ammeter and reads one flyback period from
1 ms before the first closing. At tt and 3.0 V in the clean-clone CI run of commit 6ba8e77 it reads 1359.6 pA in all against the
600 pA of the specification:

.. list-table::
   :header-rows: 1

   * - consumer
     - mean (pA)
   * - inductor outside the flyback
     - 460.5
   * - sequencer
     - 361.3
   * - off_detector
     - 192.3
   * - on_detector
     - 149.4
   * - reference
     - 109.1
   * - recovery
     - 43.7
   * - flyback_switch
     - 43.2

The inductor's share has not been traced. The system bench's own figure over five flybacks at the same corner is
0.94 nA.

The crossings of the specification's ranges (``make crossings``) were not run for this revision.

Known limitations
-----------------

The open items of the sign-off are listed in ``signoff/pending`` with their reasons. The ones that a user of the
macro should know are these.

* The control draws 0.94 nA at tt and 3.0 V in the system bench against the 0.6 nA of the specification.
* The off_detector responds 44 ns to 67 ns after the crossing against the 40 ns budget. At slow, 4 of 30 mismatch
  samples with a low tail current never fire at the real slope, so those flybacks would end by the timeout.
* One of ten mismatch samples of the whole flyback at slow and 2.5 V never sets its on_detector before Vs passes
  1.68 Vres; only the recovery trip near 1.72 Vres would end its charging.
* An on-event lost while unarmed is cleared within 3 us, but the on_detector sets again only once Vs has risen
  further, up to 1.25 ms later at slow.
* At fast and 2.5 V one flyback of a system run opened 0.16 us after closing, with the flyback latch solved set and
  then reset in two long steps with its inputs low, and at tt and 3.0 V one flyback of five ended its low-side window
  on -30.8 uA. Neither has been mended.
* The reference takes 102 pA against its own 80 pA, and the bias that it sets reaches 5 % of its final value only
  about 27 ms after power-up, while ok rises at about 1.1 ms. The flyback bench trips about 4 ms after power-up for
  that reason.
* logic_slack reads -1.9 ns at slow and 3.0 V, because the whole opening falls inside one accepted step.
* The junctions of the pump's isolated p-wells to their deep n-wells are not in the schematic.
* Vs reaches 4.81 V in operation at Vres = 3.0 V (system bench at tt). After a lost on-event at 3.0 V it is
  estimated at about 5.3 V, above the 5.0 V gate rating (see Absolute limits); the lost-event run is made at 2.5 V
  only.
* The Python model and the sequencer's SystemVerilog are not built yet.
