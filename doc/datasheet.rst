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
       and a static gate bias with built-in gain for the burst tail
   * - sequencer
     - static 5 V gates and delay cells that discharge MIM ramps through long nfets with their gates at vdd, so no
       delay rests on the reference, ordering the eleven steps of a flyback and the recovery path

Layout
------

The off_detector and its dividers are drawn by ``layout/off_detector.tcl`` in Magic from the kit's device
generators, and ``make layout`` writes ``build/layout/off_detector.gds``. The block measures 102.9 um by
121.2 um (12472 um2).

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

The sign-off extracts capacitance only (559 fF of wiring), and the whole-circuit benches of
``signoff/harvester.toml`` simulate that extraction in place of the schematic. The wiring on the two divider mid nodes is balanced to about 1 fF, and rst and en couple less than
0.5 fF into either. The trip stage's nodes carry 14 fF to 18 fF of wiring, which slows the response from 32 ns on
the schematic to 58 ns to 96 ns on the drawn block.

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

All figures come from one ``bash .ci/run`` on a clean clone of this revision (its ``signoff run`` of
``signoff/harvester.toml`` and of ``signoff/off_detector.toml``). The whole-circuit benches simulate the schematic
of every block except the off_detector, whose drawn layout is extracted (capacitance only) and put in its place. The
corners are those of the locked limits: tt (tt, 3.0 V, 27 C), slow (ss, 2.5 V, 0 C) and fast (ff, 3.0 V, 70 C).

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - slow
     - fast
     - status
   * - first flyback from Vres = Vs = 2.5 V (ms)
     - at most 20
     - 15.97
     - 18.30
     - 14.55
     - met
   * - highest Vs during start-up (V)
     - at most 5.0
     - 3.93
     - 3.97
     - 3.95
     - met
   * - false flybacks before the first at the trip
     - 0
     - 1
     - 1
     - 1
     - missed
   * - net gain over five flybacks from 3.0 V (pJ)
     - at least 0
     - no value
     - no value
     - no value
     - open
   * - switch opening from the current peak, system (% of T/4)
     - -12 to 12
     - no value
     - no value
     - no value
     - open
   * - switch opening from the current peak, flyback bench at 2.5 V and 3.0 V (% of T/4)
     - -12 to 12
     - 1.15, 1.16
     - 9.05, 8.81
     - 1.11, 1.23
     - met
   * - quiescent current at 3.0 V (nA)
     - at most 0.6
     - no value
     -  
     -  
     - open
   * - flyback efficiency at 2.5 V and 3.0 V (%)
     - at least 88
     - 89.4, 86.9
     - 90.9, 88.3
     - 88.4, 86.3
     - missed at 3.0 V
   * - logic slack at 2.5 V and 3.0 V (ns)
     - at least 0
     -  
     - 2.82, 2.19
     - -3.30, -3.16
     - missed at fast
   * - timeout after closing (us)
     - 1.85 to 3.29
     - 2.59, 2.07
     - 2.97, 2.32
     - 2.47, 2.02
     - met
   * - low-side window (us)
     - 0.30 to 0.55
     - 0.458, 0.350
     - 0.534, 0.398
     - 0.426, 0.336
     - met
   * - on-event ratio, 30 samples
     - 1.536 to 1.664
     - 90 samples from 1.557 to 1.649
     -  
     -  
     - met
   * - recovery trip (Vs/Vres)
     - 1.664 to 1.767
     - 1.743
     - 1.753
     - 1.745
     - met
   * - detector offset on the drawn block, mean and 3 sigma of 30 samples (mV)
     - -80 to 80
     - no value (8 void)
     - no value (20 void)
     - no value (1 void)
     - open
   * - detector response on the drawn block at 1.5 V/us (ns)
     - at most 40
     - -8.5 (fires before the crossing)
     - no value
     - -24.4
     - open at slow
   * - pump alone from 2.5 V to 4.0 V (ms)
     - at most 19
     - 15.38
     - 17.44
     - 14.24
     - met
   * - reference current at tt (pA)
     - at most 80
     - 101.7
     -  
     -  
     - missed
   * - reference settling to 5 % (ms)
     - at most 5
     - 27.1
     - 27.1
     - 27.1
     - missed

The system bench gives no value in this revision: its post refuses every run, because the drawn detector's reset net
falls in the same step as the switch closes instead of before it (``doc/failures.rst``). The model and the
sequencer's logic rows are not built yet. ``signoff/pending`` lists every open row with its reason.

.. figure:: system_tt.png

   Flybacks at tt and 3.0 V, system bench of the same run, with the drawn off_detector extracted. The run's post
   refused these waveforms for the reset ordering above, so no figure is read from them.

.. figure:: flyback_tt.png

   One flyback at tt and 3.0 V, flyback bench of the same run, with the drawn off_detector extracted.

Verification outside CI
-----------------------

The system bench at slow and 2.5 V was run once more with its step cap halved (2.5 us in place of 5 us) on this
revision, outside CI. Both runs give the same sequence of flybacks, closing within 0.06 ms of each other: a false
flyback at 0.50 ms and 0.58 ms, then 18.30 and 18.33 ms, 36.99 and 37.04 ms, 59.57 and 59.63 ms, 82.15 and 82.20 ms,
104.93 and 104.96 ms, the third to sixth ended by the timeout in both. No step-dependent state decides them.

The quiescent bench feeds each block's vdd pin through its own ammeter. Its one run at tt and 3.0 V that gave a
value was made before the drawn off_detector entered the whole circuit, with the schematic detector and its first
trip stage, and read 940 pA in all against the 600 pA of the specification:

.. list-table::
   :header-rows: 1

   * - consumer
     - mean (pA)
     - charge per flyback (pC)
   * - sequencer
     - 358.9
     - 5.29
   * - off_detector
     - 296.7
     - 4.49
   * - reference
     - 112.8
     - 0.02
   * - on_detector
     - 105.7
     - 0.07
   * - flyback_switch
     - 42.3
     - 0.62
   * - recovery
     - 21.9
     - 0.06

The crossings of the specification's ranges (``make crossings``) were not run for this revision.

Known limitations
-----------------

The open items of the sign-off are listed in ``signoff/pending`` with their reasons. The ones that a user of the
macro should know are these.

* The results table above is from a revision in which the switch command did not wait for the off_detector's
  reset. The switch now waits for the reset at the detector's own net, and the detector's arming threshold is three
  times stronger. One system run at slow and 2.5 V of the present revision gave five flybacks, no timeout, a net
  gain of 241.5 pJ and switch timing of 9.4 % to 12.4 % of T/4. At tt the same bench gave net gains of 217.4 pJ
  (2.5 V) and 222.3 pJ (3.0 V), switch timing up to 12.0 % and 10.7 %, and a quiescent draw of 1.67 nA at 3.0 V.
  Fast was not run.
* The off_detector responds 69.8 ns after the crossing at tt against the 40 ns budget, read with the offset
  bench's steps held to 10 ns (signoff sim of the offset bench, present revision). The -8.5 ns read before came
  from a step of 129 ns in which the detector's output was solved high with its driver still high.
* A false flyback comes about 0.5 ms after power-up at every corner, with Vs at about 1.03 Vres. The flyback and
  arm latches flip inside one short step after a long one with none of their inputs asserted, and a 0.5 us step
  cap removes it, so a state is decided inside one step. It is not mended.
* The reference's ok rises 16 us after power-up, while the bias that it sets reaches 5 % of its final value only
  after about 27 ms. The flyback bench trips about 4 ms after power-up for that reason.
* The control draws about 0.94 nA at tt and 3.0 V against the 0.6 nA of the specification, mostly the sequencer's
  delay ramps and the off_detector's burst.
* The junctions of the pump's isolated p-wells to their deep n-wells are not in the schematic.
* Vs reaches about 5.1 V in operation at Vres = 3.0 V and about 5.3 V after a lost on-event, above the 5.0 V gate
  rating (see Absolute limits).
