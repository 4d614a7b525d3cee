Design failures
===============

Each entry gives what failed, its cause and its fix. Entries are in the order in which they were met.

Pump
----

Ceiling stack of diode-connected MOS
   A plain stack could not leak under 10 pA at 5.0 V and still sink 10.8 nA below 7 V. Both device types fall only
   0.1 V to 0.17 V per decade each, against the 0.66 V per decade that the two points need. The stack is now a
   string of long pfets over an off nfet sink, which gates a clamp nfet from vs to vss.

Ceiling sink of an off pfet
   Its femtoamp leakage left the string's node at gmin-level currents at the slow corner. The sink is an off nfet
   of 40/0.5, whose leakage tracks the string over process and temperature.

Well-junction diodes of the kit
   Transients of the pump with the p-well/deep-n-well and deep-n-well/substrate junctions took minutes for
   microseconds, and the pump did not pump. Measured alone with the combined models, the kit's pw2dn diode shows no
   capacitance, ps2dn shows kilofarads for 320 um2, and the n+/p-well diode used in their place sank about 40 nA to
   ground from each floating well and hung an operating point. The junctions are left out of the schematic, and the
   wells are held by their body switches alone. The well current row reads the body-switch currents.

Ceiling leakage read through the rectifiers
   The first ceiling bench tied cv1 and cv2 to vs with vres at vdd, so the reverse leakage of two rectifiers was
   read as 39 pA of ceiling current. The ceiling bench now ties vres, cv1 and cv2 to vs, and reads 1.5 pA at tt.

Benches and simulator
---------------------

Transducer kick at a start with uic
   The charge-based transducer written with ddt() has no starting state under uic, so cv1 and cv2 jumped to tens of
   volts in the first nanoseconds. The transducer now keeps its charge as a voltage on a 1 pF capacitor that starts
   at the starting charge, and mirrors that capacitor's current onto the electrode.

Step limit set by the print step
   The flyback bench ran for over 15 minutes, because a print step of 5 ns also capped the internal step over the
   whole 1.2 ms. The print step is 100 ns in the flyback bench and 20 us in the system and start-up benches.

Events passed over by large steps
   With 20 us steps between flybacks, one step went from on low to the arm latch cleared with the flyback latch
   never set, and the macro locked up with on high. chgtol = 1e-16 and trtol = 1 make the step shrink at every
   logic edge, which costs about a factor of two in run time. With the reference as drawn, 20 us steps still gave
   a false closing 0.2 ms after power-up, which steps of 5 us and 2 us did not, so the system and start-up benches
   cap the step at 5 us.

Sequencer
---------

Low-side window too long
   A first window of 0.65 us outlasted the 0.59 us freewheel, and the inductor current reversed. The window delay
   capacitor was cut from 30 um2 to 20 um2, which gives 0.45 us at tt.

Blanking and reset pulse too long
   At first sizes the blanking was 0.47 us and the on_detector reset pulse 0.25 us. The delay capacitors were cut
   to 12 um2 and 8 um2.

Reference
---------

Self-cascode with one gate node
   A self-cascode reference with every gate on one node defines no current, because series devices on one gate
   act as one transistor. A weak-inversion pair (the gain diode and an 8 times partner) now sets the voltage of a
   separately gated self-cascode.

No operating point with a short self-cascode
   The gain diode's moderate inversion raised the loop gain so far that the loop had no operating point. The
   self-cascode is longer than the diode (60 over 180 stacked L = 20 devices).

Dead start-up state
   A start-up that pushed current into vbn alone left the self-cascode gate uncharged and the reference off. The
   start-up device now pulls vbp down and turns on all three branches.

Start-up switched off early
   The start-up sensed a node charged by the mirror that it was forcing, so it stopped after 5 us and the core fell
   back to zero. A weak charger of four L = 20 pfets and a 0.8 pF kick capacitor hold it on.

vbn overshoot after power-up (open)
   The kick drives vbn to the rail, and its 1 pF of stacked gates is discharged by tens of picoamps, so vbn is
   1.07 V at 0.3 ms and within 30 mV of its final 0.77 V only after 2 ms, while ok rises at 16 us. With vbn at the
   rail every delay cell and the detector tail run at hundreds of microamps, and a flyback in that time is cut to
   nothing. A ramp on 75 fF from one mirror branch, meant to hold ok low for 2 ms, charged in 20 us because vbp also
   overshoots, and was taken out again. The flyback bench reaches the trip 4.5 ms after power-up. A second pass
   that aimed at about 40 devices did not produce a working loop: with 16 long nfets the loop's return ratio moved
   only from 0.187 to 0.141 over two decades of current.

On-event detector
-----------------

False set after the clear
   2 of 30 mismatch samples set about 48 us after clr fell, because the latch node was held only by tens of
   picoamps and flipped within one large step. Wire loads of 2 fF on the latch nodes, a limiter four times
   stronger and a 1 us step cap left 2 of 30 failing, and a stronger hold is the next change.

Off-event detector
------------------

Slow restart of the vdd-side mirror
   The delay was 150 ns, because the vdd-side mirror cut off before the crossing and had to restart. The vdd side of
   the pair now feeds the comparison node directly, which leaves one mirror in the signal path.

Large swing of the comparison node
   A delay of 50 ns to 70 ns remained, because the comparison node swung about 1 V before tripping. A clamp pfet
   holds it just above the trip and returns the surplus current to the tail.

False fire at the start of the burst
   6 of 30 samples fired at en rising, because x undershot while the clamp settled. The detector arms only on a
   clean low, fires only on a clean high, and the arming threshold is about 10 nA.

Reverse conduction into reset devices
   45 nA flowed with en low, because the trip-stage sinks on the switched tail node conducted backwards into their
   reset devices. Those sinks go to vss and the reset devices were removed.

Idle current read during settling
   The first idle reading of 447 pA was taken 1 us after power-up, inside the 1/t settling of nodes charged through
   subthreshold devices. The idle window is now 100 us to 200 us after power-up, and reads 3.6 pA at tt.

Crowbar current in the arm gate
   The burst drew 1.9 uA, 0.7 uA of it crowbar current in a gate driven by the slowly falling similarity node. The
   arm pull-down is now a 10 nA sink at vbn with pfet pull-ups.

Delay over budget
   The response was 42 ns, because node x (about 30 fF) had to fall 0.3 V on a difference current that grows at
   13 nA/ns. The correlator units were narrowed to W = 1 and the trip pfets on x to W = 1, which gives 31 ns.

Common mode left to the charge of power-up
   In the whole macro started onto a charged Cres, the divider mid nodes began at 0 V, the pair could not conduct,
   and every flyback ended by timeout. Two followers from vdd, gated by rst, now set the common mode a threshold
   below vdd whenever it is lower, and the equalizer closes with about a volt of overdrive.

Mid nodes apart by 0.4 V at the first flyback
   The whole-macro benches started lx at 0 V, so the lx-side mid node was raised by 0.85 times vdd when lx rose to
   Cres, and the equalizer at a common mode near 2.5 V could not remove it. The off-event came 0.3 us late, just
   before the timeout. lx is joined to Cres by the inductor, so the benches now start it at Vres. A pulse that
   pulled both mid nodes to vss at every reset also cured it, but drew about 15 pC from vdd a flyback, and was
   taken out.

Damping switch closed on the freewheel tail
   With the off-event at the current peak, 44 uA still flowed when the low-side window ended, and the damping
   switch, closing at once, shorted that current round through Cres, where it decayed in the inductor's resistance.
   Efficiency fell to 86.3 % at tt. The damping switch now waits 0.3 us more, so the freewheel diode carries the
   tail into Cres, and efficiency is 91.2 % at tt and 3.0 V.

Whole macro at the corners
--------------------------

Lock-up at 2.5 V at slow and fast (open)
   In the system bench from 2.5 V, the macro stops after its first flyback at slow and after its second at fast.
   Vs then rises past the trip to the ceiling stack, so the next on-event is never acted on. At tt and 2.5 V, and
   at every corner at 3.0 V, five flybacks run. The cause has not been found. The on_detector's vs-side series pfet
   now follows Vs only once Vs exceeds Vres by a pfet threshold, which leaves a thin margin at the 2.5 V trip, and
   is the first suspect.

Efficiency at fast (open)
   The flyback delivers 85.7 % at fast and 2.5 V and 87.6 % at fast and 3.0 V, against 91 % to 92 % at tt and
   slow. The loss has not been broken down yet. The first suspect is the delay cells, which run faster at fast, so
   the low-side window and the damping delay may end before the freewheel does.

Ceiling stack at the corners (open)
   The stack leaks 25.8 pA at 5.0 V at fast and 70 C, and holds Vs at 7.30 V at slow and 0 C, against 10 pA and
   7 V. At tt it leaks 1.5 pA and holds 6.67 V.
