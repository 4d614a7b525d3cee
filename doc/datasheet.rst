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

.. list-table::
   :header-rows: 1

   * - item
     - limit
     - note
   * - Vres
     - 3.0 V
     - The node's load must hold Vres at or below 3.0 V. Above 3.06 V the trip at 1.6 Vres can pass 5.0 V.
   * - Vs
     - 5.1 V in operation, 7 V with flybacks stopped
     - A passive ceiling stack holds Vs within 7 V if flybacks stop, below the 10.5 V drain rating.
   * - gate to channel
     - 5.0 V
     - Every vdd-driven nfet whose drain reaches vs is cascoded at vdd.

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
     - 40 um high-side pfet, cross-coupled level shifters for the switch and the damping pfet, timed low-side nfet,
       freewheel diode, and the switch and damping states fed back to the vdd domain
   * - off_detector
     - matched MIM dividers (k = 0.85) on lx and vdd, a bump circuit whose tail runs only during the flyback, and
       the crossing of its two branch currents as the off-event
   * - on_detector
     - MIM dividers of 5/16 on vs and 8/16 on vdd, reset during each flyback, and a subthreshold comparator with a
       starved regenerative output
   * - iref
     - self-biased MOS-only picoamp reference with start-up, a tap for the on_detector, and a static gate bias
       with built-in gain for the burst tail and the delay cells
   * - sequencer
     - static 5 V gates and current-starved delays that order the eleven steps of a flyback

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
   clocked. The on_detector runs continuously on about 70 pA, and the off_detector's tail runs only for the
   1.5 us of each flyback, from a static gate bias switched at its source, so it costs about 100 pA on average.

Off-event at the current crossing
   The published bump circuit fired where its similarity current crossed a threshold. At the specified offset that
   fires 60 mV to 80 mV early. Here the bump output only arms the detector, and the off-event is the crossing of
   the pair's two mirrored branch currents, which lies at zero inductor voltage apart from mismatch.

Timed freewheel
   A low-side nfet carries the freewheel for 0.45 us, so the substrate diode takes only the tail of the current,
   and a damping pfet keeps lx from ringing above vs afterwards.

Results
-------

All figures come from one ``signoff run signoff/harvester.toml`` of this revision on the schematic (no block is drawn
yet), with the corners of the locked limits: tt (tt, 3.0 V, 27 C), slow (ss, 2.5 V, 0 C) and fast (ff, 3.0 V, 70 C).
Rows at 2.5 V and 3.0 V were run at both supplies at every corner.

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
     - 15.6
     - 17.8
     - 14.3
     - met
   * - highest Vs during start-up (V)
     - at most 5.0
     - 4.00
     - 3.99
     - 3.99
     - met
   * - net gain over five flybacks from 3.0 V (pJ)
     - at least 0
     - 420
     - 360
     - 229
     - met
   * - switch opening from the current peak (% of T/4)
     - -12 to 12
     - 1.0 to 8.5
     - 6.1 to 7.0 at 3.0 V, no value at 2.5 V
     - 0.2 to 6.8 at 3.0 V, no value at 2.5 V
     - open at 2.5 V
   * - quiescent current at 3.0 V (nA)
     - at most 0.6
     - 0.82
     - 
     - 
     - missed
   * - flyback efficiency at 2.5 V and 3.0 V (%)
     - at least 88
     - 91.1, 91.2
     - 91.8, 92.1
     - 85.7, 87.6
     - missed at fast
   * - on-event ratio, 30 samples
     - 1.536 to 1.664
     - 1.500 to 1.632
     - 1.572 to 1.638
     - 1.500 to 1.614
     - missed: 7 false sets
   * - detector offset, mean and 3 sigma of 30 samples (mV)
     - -80 to 80
     - -13.0 to 13.3
     - -12.9 to 13.0
     - -11.4 to 16.6
     - met on the schematic
   * - detector response at 1.5 V/us (ns)
     - at most 40
     - 31.0
     - 31.8
     - 31.1
     - met
   * - pump alone from 2.5 V to 4.0 V (ms)
     - at most 19
     - 15.4
     - 17.4
     - 14.2
     - met

The model and the sequencer's logic rows are not built yet. ``signoff/pending`` lists every open row with its
reason.

.. figure:: system_tt.png

   Five flybacks at tt and 3.0 V, system bench of the same sign-off run, schematic.

.. figure:: flyback_tt.png

   One flyback at tt and 3.0 V, flyback bench of the same sign-off run, schematic.

Known limitations
-----------------

The open items of the sign-off are listed in ``signoff/pending`` with their reasons. The ones that a user of the
macro should know are these.

* The reference's ok rises 16 us after power-up, while vbn settles to within 30 mV of its final value only after
  about 2 ms. A trip inside the first 2 ms gives a flyback with short delays.
* The junctions of the pump's isolated p-wells are not in the schematic, because the kit's models of those
  junctions do not simulate correctly here.
* No drawn layout exists yet.
