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
   microseconds. A one-device AC run with the combined models (tt, 2 V reverse, area 320 um2, perimeter 72 um) gives
   92.7 fF for pw2dn and 54.6 fF for ps2dn, so the models themselves are sound, and the earlier reason (no
   capacitance, kilofarads) was not reproduced. Each deep n-well to substrate junction (ps2dn, area 368 um2,
   perimeter 108 um, from a 46 um by 8 um deep n-well) is now in the pump, and the pump rises as before. With pw2dn
   in, a pump deck driven through 1 Mohm does not reach 0.1 us in 60 s, while the same deck without it runs 0.2 ms in
   0.26 s. Both models carry a series resistance of a few picohms. On ps2dn its end is vss, on pw2dn it is the
   p-well, which the body switches leave floating near Vs = Vres, so the matrix holds a link of about 1e11 S on a node
   otherwise tied by femtosiemens. Attempts: all eight junctions, ps2dn alone (kept), pw2dn alone (stalls). The
   p-well junctions stay out and are listed as open. A later rerun of the pump bench's deck at ff with high
   passives and 2.5 V, with the four pw2dn junctions (194 um2, 95 um) added to a copy of the pump, took 62643 steps
   to reach 5.06 ns, where the transient ended; the same deck without them runs its 25 ms in 2 s.

Ceiling leakage read through the rectifiers
   The first ceiling bench tied cv1 and cv2 to vs with vres at vdd, so the reverse leakage of two rectifiers was
   read as 39 pA of ceiling current. The ceiling bench now ties vres, cv1 and cv2 to vs, and reads 1.5 pA at tt.

Benches and simulator
---------------------

On-event ratio read past the end of the run
   Three of 90 ratio runs (slow sample 20, tt samples 20 and 25) gave no on_event_ratio, so the sign-off marked the
   row not measured at slow and tt. on rose inside the last step before the deck's stop, and Vs was then read at
   the interpolated crossing time, which rounded past the last point of the run. The bench now reads Vs and Vres
   where on crosses, and the same three decks read 1.616, 1.601 and 1.592.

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

Delays from vbn
   Every delay was a subthreshold current from vbn, which drifted by 20 mV between two flybacks at slow and 2.5 V,
   so the low-side window grew from 0.50 us to 0.70 us and the current reversed. Attempt 1, a MIM ramp discharged by
   three 0.42/20 nfets with their gates at vdd into a plain inverter: 0.293 us at slow and 2.5 V against 0.154 us at
   fast and 3.0 V, a spread of 1.90 against the 1.78 that the timeout window allows. Attempt 2, the same ramp into
   an nfet-heavy detector whose trip sits near Vtn, with a snap-back nfet: a spread of 1.49 to 1.55, kept. Without
   hysteresis on the detector its output gave a second edge 2 ns to 3 ns after the first, and a pfet now holds it.

Timeout near T/2 at slow
   With a timeout capacitor of 13.5 the timeout at slow and 2.5 V came at 3.43 us, past T/2, and the fixed low-side
   window then reversed the current by 101 uA. The capacitor is 12.6, which gives 2.97 us at slow and 2.5 V and
   2.02 us at the fastest point.

Swapped open state
   In the first netlist of the new sequencer the NOR output was named as its complement, so the damping switch never
   released the on_detector clear and no flyback came at tt. The names were corrected.

Low side conducting before its command
   logic_slack read -1.84 ns at slow and 3.0 V for the switch and the low side, because the low-side nfet conducts
   with lx as its source as lx falls below vss, whatever its gate does. Attempt 1, two slow inverters ahead of its
   gate: -1.91 ns, taken out. Attempt 2, a source forcing 0.2 ns steps over the opening: the trip moved by 25 us and
   the window missed the opening. Attempt 3, the window moved to the new opening: the switch stops 17.5 ns before the
   low side conducts and the least pair reads +2.2 ns. The whole opening falls inside one accepted 14 ns step of the
   bench, so the bench's figure does not resolve the order. With the flyback latch's Muller element (below) the
   bench reads +2.1 ns at slow and 3.0 V, +2.8 ns at slow and 2.5 V, +2.4 ns at fast and 2.5 V and +1.9 ns at fast
   and 3.0 V, the least pair being the on_detector's series and reset devices on vs, but the fall of fly, the switch
   turning off and most of the fall of lx still lie in one accepted step of about 20 ns. The flyback bench now holds
   its step near 3 ns from the closing until about 0.1 us after the low-side window, with a 50 MHz sine on a bench
   capacitor gated by the switch state and the window, so the trip itself is not moved. signoff sim of the merged
   revision then reads +18.9 ns for the switch and the low side at slow and 3.0 V and at fast and 2.5 V, and +18.6 ns
   at tt and 3.0 V, and the least pair, the on_detector's series and reset devices on vs, +2.1 ns, +2.3 ns and
   +2.0 ns. The opening no longer moves with the bench's step cap: copies of the deck at tt and 3.0 V with a 50 ns,
   100 ns and 200 ns cap give switch timings of 6.43 %, 6.39 % and 6.40 % and the same least pair within 2 ps.

Low-side window at power-up
   With the flyback latch's Muller element and the new on_detector merged, the system bench at slow and 2.5 V read
   switch timings of 31 % to 38 % of T/4 and lx 0.62 V to 0.73 V above vs after each opening. From the start of the
   run ls_on was high and the low side held lx at 5 mV while the inductor current grew to -23 uA, because the open
   state is the switch command and the sensed switch both low, which is also the state of power-up, and the window
   ran until its delay ended. When the window ended the current lifted lx, and the lx-side mid node of the
   off_detector was left 476 mV above the vdd side, where its reset cannot reach it (design review D9), so every
   crossing came about 0.45 us late. The window now also needs ok. With it the same run (signoff sim at slow and
   2.5 V) gives 1.6 % to 8.6 %, lx at most 0.21 V over vs and a mid-node difference of 1.4 mV to 1.6 mV.

Quiescent breakdown read under the wrong names
   The first breakdown read the six block ammeters in a different order from the one the deck writes them, so the
   sequencer's 5.3 pC a flyback was read as the switch block's. The post now reads the deck's order, and a unit test
   compares the two lists.

Delay cells' draw per flyback at 3.0 V
   The flyback bench gave 86.96 % at tt and 3.0 V. In a copy of the sequencer bench with an ammeter on every delay
   cell, the sequencer drew 7.54 pC a flyback at tt and 3.0 V, 5.78 pC of it in the six delay cells that cycle.
   Only about half of each cell's charge went into its ramp capacitor. The rest was the precharge pfet fighting
   the feedback nfet that still held the ramp low, the crowbar current of the detector's long pfet while the ramp
   passed through, and that of the first inverter while the weak pfet lifted its input. The feedback nfet now
   empties the ramp through the cell's input switch, so it lets go with the input, the pull-up is two 0.42/20 pfets
   in series, the first inverter has 0.42/2 and 0.42/4 devices, and the detector nfet is 1/1 in place of 4/1. At
   equal delay this draws 29 % to 32 % less a cell. The timeout ramp now starts at the end of the blanking and the
   damping backstop at the end of the low-side window, so both have run for less time when an off-event ends the
   flyback. The sequencer now draws 5.67 pC a flyback in the same copy, and the flyback bench gives 88.01 % at tt
   and 87.45 % at fast at 3.0 V.

Weaker sinks with smaller ramps
   A sink three times weaker (thirty 0.42/20 nfets for the timeout) with a third of the capacitor gave a timeout of
   0.54 us in place of 2.07 us at tt and 3.0 V. The stack's channel, about 0.7 pF, takes the ramp's charge at
   once, so the ramp falls to a shared level and then decays through the line. With larger capacitors the delay
   grew steeply with their size (1.38 us at 9 um, 2.69 us at 11 um) and saved about 0.5 pC. Not taken.

Low-side window shorter at 3.0 V
   The window shrank from 0.46 us at 2.5 V to 0.35 us at 3.0 V at tt, because the sink's current rises faster with
   vdd than the ramp's swing. At 3.0 V the window ended at 0.30 us in the flyback bench and left 79 uA to 81 uA for
   the freewheel diode, 8.1 pC to 8.3 pC a flyback. A 12/9.6 pfet with its gate on the window ramp and the rest of
   its pins at vdd adds capacitance only below vdd less its threshold, so it slows more of the swing at 3.0 V than
   at 2.5 V. The sequencer bench now gives 0.419 us at tt and 3.0 V, 0.445 us at fast and 3.0 V and 0.525 us at
   slow and 2.5 V (9.4 uA left at turn-off), and a scratch run at fast and 2.5 V gave 0.530 us (8.4 uA). The
   diode carries 2.3 pC at tt and 3.0 V.

Blanking delay from the end of the reset pulse
   A blanking delay started at the end of the reset pulse, to share its ramp time, gave 0.30 us of blanking at tt
   and 3.0 V in place of 0.24 us. The off-event then came 0.12 us later, 1.74 us after the closing, and the switch
   timing read 7.9 % of T/4 in place of 0.9 %. The blanking delay starts at the closing again.

Second closing after an off-event passed in one step
   In one flyback run at tt and 3.0 V the whole opening fell inside one accepted 11 ns step: the off pulse, the
   flyback latch's reset, the switch seen open, the end of en and the fall of off. The latch output was left at
   1.58 V with its reset released, resolved high, and the switch closed again with Vs at 1.03 Vres. The same deck
   with ammeters in the block supplies took other steps and read one flyback, with the latch reset held 18 ns
   after the latch output fell. Runs of the final sizes read one flyback at tt and fast. The reset of the flyback
   latch ends on a chain that starts at the latch output crossing the switch command's threshold, so it does not
   wait for the latch to settle. The latch output now waits for both of its sides (next entry).

Flyback cut after 48 ns at tt and 3.0 V
   In the system bench at tt and 3.0 V the third flyback opened 48 ns after its closing with 20 uA in the inductor,
   and the low-side window that followed ended on -30.8 uA, because a window sized for a full flyback outlasts the
   short freewheel of a cut one. At fast and 2.5 V one flyback had opened 0.16 us after a true trip in the same way,
   with the latch solved set in one 155 ns step and reset in the next with none of its reset inputs high. A copy of
   the tt deck with the latch nodes saved took other steps and gave seven full flybacks, so the event itself could
   not be read. Both ends of the latch had the fault of the second closing above: the set request fell once arm
   was cleared and the reset request once en fell, and both chains started at the latch output crossing the
   threshold of the next gate, so a step could release either request while the latch was still near its balance
   point. fly is now the output of a Muller element on q and the inverse of qb, which moves only once both sides
   have crossed and holds through the balance point, so a request is never released to a latch still deciding.
   The arm latch keeps its plain form, because the lost_event bench forces its output. The system bench now gives
   five full flybacks at tt and 3.0 V (1.61 us to 1.74 us, 61.8 uA at low-side turn-off) and at fast and 2.5 V
   (19.2 uA), and a copy of the tt deck with the step cap halved to 2.5 us gives the same five closings within
   0.014 ms. The same copy at fast and 2.5 V also gives five full flybacks, but its first closing comes 0.20 ms
   earlier at the same 1.571 Vres. Vs over Vres is the same in both runs up to that point and no flyback has yet
   taken place, so the difference lies ahead of the flyback latch and was not traced. The set side is still decided
   inside one step in the system bench. At the one closing read in each of two runs, old latch and new, the step
   that sets the latch starts and ends with on and go low (10 ns long in the old run, 0.9 ns in the new run with
   the halved cap, after a step of 0.42 us), although go can only rise 0.1 us after on. The sequencer bench, with
   steps of 2 ns, gives the order as drawn: go rises, then qb falls, q rises 0.25 ns later and fly 0.75 ns after q,
   and go falls 12 ns after fly.

Quiescent draw at 3.0 V (open)
   The quiescent bench at tt and 3.0 V, read over one flyback period by its own post, gave 1495 pA before the
   delay cells were changed and 1235 pA after, against 600 pA. The run after the change had a false flyback
   0.17 ms after power-up, so its post refused it, and the figures were read from its waveforms from 2 ms on.

   .. list-table::
      :header-rows: 1

      * - consumer
        - before (pA)
        - after (pA)
      * - off_detector
        - 633.3
        - 622.8
      * - sequencer
        - 575.4
        - 339.9
      * - on_detector
        - 167.6
        - 169.0
      * - reference
        - 112.1
        - 112.4
      * - recovery
        - 45.3
        - 52.7
      * - flyback_switch
        - -39.0
        - -61.3
      * - inductor outside the flybacks
        - 0.4
        - -0.2

   Without the sequencer the other blocks already draw about 0.9 nA, most of it the off_detector's burst.

   In the clean-clone CI run of commit e01a5db the same bench reads 1158 pA: 391 pA in the sequencer, 393 pA in the
   off_detector, 135 pA in the on_detector, 114 pA in the reference, 80 pA in the flyback_switch and 45 pA in the
   recovery, and the system bench reads 0.96 nA. Attempts so far: the delay cells' precharge and crowbar paths
   (sequencer 575 pA to 340 pA), the detector's arm and trip nodes cleared by en low (37.2 pJ to 8.2 pJ a burst),
   and the sequencer's leakage, which is only 6.5 pA between flybacks. The wider tail that meets the detector's
   response then doubled its share. Both shares are almost all charge taken in each flyback (the sequencer's is
   5.1 pC in the sequencer bench, the detector's burst 13.3 pJ at 3.0 V in the offset bench), so the row needs far
   less charge per flyback in both blocks, not less leakage.

Flybacks ended by the timeout in the quiescent bench
   At tt and 3.0 V the quiescent bench read 460 pA in the inductor outside the flybacks, which the system bench at
   the same corner did not show. Both flybacks of that run lasted 2.09 us and opened at 160 uA, so each was ended by
   the timeout and not by its off-event, and the current left in the inductor after the late opening was read
   outside the flyback. A rerun of that deck with the off_detector's nodes saved shows why no off-event came. In the
   first 60 ns after the start lx fell to 5 mV and then rang up to 3.35 V while rst was still low, and the lx-side
   mid node was left at 3.59 V against 2.01 V on the vdd side. The followers only raise a mid node, and the
   equalizer conducts only below about vdd less a threshold, so the two were still 548 mV apart at the first closing
   (14.5 ms). The detector armed 580 ns after the closing, but the mid nodes did not cross before the timeout, Cs was
   left 0.59 V below Cres, and the high-side switch's drain-to-well junction then carried Cres charge into Cs for
   about 1 ms. Which switch pulled lx down at the start was not saved. The same deck with a 1 ns print step took lx up
   to 3.32 V instead, and the system bench, the same circuit without the block ammeters, kept lx within 10 mV of
   Cres, so the start state of the switch drives is decided within the first steps. This is the residue of design
   review D9, for which the mid-node difference at the system bench's closings was taken as the bound. A reset that
   sets both mid nodes from either side is still needed (open). A pfet equalizer would forward-bias its drain to the
   vdd well when the closing lifts the lx-side node by 0.6 Vres, and a pulse to vss at every reset drew about 15 pC
   a flyback (off-event detector, mid nodes apart by 0.4 V). The same deck with only the flyback latch's Muller
   element added had no excursion of lx at the start, opens both flybacks on the off-event at 1.73 us and 176 uA,
   and reads as follows over one flyback period.

   .. list-table::
      :header-rows: 1

      * - consumer
        - before (pA)
        - after (pA)
      * - inductor outside the flybacks
        - 466.9
        - 0.3
      * - sequencer
        - 356.9
        - 336.5
      * - off_detector
        - 193.6
        - 205.1
      * - on_detector
        - 143.9
        - 146.3
      * - reference
        - 109.1
        - 111.4
      * - recovery
        - 41.7
        - 46.7
      * - flyback_switch
        - 47.0
        - 43.5
      * - total
        - 1359.1
        - 889.9

   Between flybacks the sequencer draws 6.5 pA. The rest of its share is the 5.08 pC that it draws in each flyback
   (6.21 pC before, when the timeout ramp ran to its end), so its leakage is not where its draw can be cut. A copy
   of the sequencer bench at tt and 3.0 V with an ammeter on each delay cell and latch gives 5.64 pC for a flyback
   ended by off. The low-side window takes 1.07 pC, the timeout 0.68 pC, the blanking 0.65 pC, the damping backstop
   0.56 pC, the reset pulse 0.49 pC, the request delay 0.33 pC, the flyback latch 0.26 pC and the arm latch
   0.13 pC, and the gates and drivers the remaining 1.47 pC.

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

Smaller reference with a settled ok (open)
   The reference takes 102 pA at tt and 3.0 V against its own 80 pA, ok rises at 16 us while the tail current that
   vbn sets reaches 5 % of its final value only after 27 ms, and its 333 devices slow every run that carries it.
   Attempt 1, a self-cascode core sized from the EKV relations with a pair ratio of 50: the loop first ran the wrong
   way, then had a false state at 3 uA, and once mended sat at 10 pA with vbn still moving 90 mV over 19 ms on 1.3 pF
   of gate. Attempt 2, a shorter pair device (2.1/4): a second stable state at 8 nA to 14 nA, and with the vbn diode
   fed from the core a dead state with vbn at the rail. Attempt 3, sizing from open-loop runs with ideal branch
   currents: the ratio of the pair's currents is flat at 1.03 to 1.12 below 30 pA and defines a current only where
   the self-cascode leaves weak inversion, which at 20 pA a branch takes about 180 plus 90 long units, the size of
   the present reference, and about 6 pF of gate at picoamps, which settles in about 10 ms. Attempt 4, a core set by
   the leakage of an off nfet: the tail would move by a factor of 340 over the corners. The kit's combined models
   bin this nfet only up to L = 20.2 um, so a longer device cannot shorten the stacks. The present reference stands,
   and its rows are open.

On-event detector
-----------------

False set after the clear
   2 of 30 mismatch samples set about 48 us after clr fell, because the latch node was held only by tens of
   picoamps and flipped within one large step. Wire loads of 2 fF on the latch nodes, a limiter four times
   stronger and a 1 us step cap left 2 of 30 failing. The sample of seed 10 at tt was then traced from its
   waveforms: after the release the comparison node sat at 0.16 mV, where its two pull-downs carried 0.02 pA to
   0.3 pA against 2.2 pA from the pull-up copies, inside the regenerative loop from decide through set_b. decide
   went from 0.16 mV to 3 V in one 1 us step with no input moving, a 0.1 us step cap gave no set, and a 5 us cap set
   it earlier. The regeneration now acts on set_b, which the limiter holds with nanoamps, so no picoamp node is
   bistable, and the sample reads 1.622 with either step cap.

Output stages drawing from vdd before the trip
   With the latch on set_b, the state inverter followed a slowly falling set_b and drew 82 pC from vdd in the 50 us
   before each trip, and the flyback lost its off-event. The state and on_b stages now draw through vbp-gated
   limiters, regenerate between themselves, and on_b is pulled up at full strength during the clear.

Trip high at slow
   With 30 samples at slow, 3 read above 1.664, because the comparator's response at picoamps adds 0.8 % to the trip
   at tt and 1.8 % at slow on the 100 V/s ramp. One vs-top unit and one vdd-bottom unit are drawn 5.15 um square, so
   the trip by unit count is 1.58, and every sample at every corner now lies within 1.557 to 1.650.

Flyback bench still ramping after the trip (open)
   The flyback bench's vs source keeps ramping through 10 Mohm, and with the trip 1.2 % lower it reached the trip a
   second time at fast and 2.5 V with the first sequencer, so the bench saw two flybacks. With the present sequencer
   each corner gives one flyback before the run ends at 5.5 ms, but the source is unchanged.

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

Lock-up at 2.5 V at slow and fast
   In the system bench from 2.5 V the macro stopped after its first flyback at slow and after its second at fast.
   The same circuit run without the deck's stop-and-resume gave a second flyback at slow, so a state was decided by
   an event shorter than a step. With the sequencer's nodes saved, on rose within one 1.2 ns step at the second trip,
   and in the same step rdy, which needs on low, fell and the arm latch that rdy held set was solved into reset. go
   never rose, and arm could not set again while on stayed high. In the first flyback the whole off-event fell inside
   one 21 ns step with off never sampled high. rdy now also needs arm low, so it falls only after arm has answered,
   the arm latch and the on_detector are cleared only once the damping switch is seen open, en follows the blanking
   delay of the switch state alone, and a request or a loss of ok must last about 0.1 us. The system deck now runs
   plainly to 110 ms, and five flybacks come at every corner at 2.5 V. A run at slow and 2.5 V with the step cap
   halved gave the same first three closings within 0.02 ms.

False and cut flybacks after the race was mended
   One false flyback at 0.59 ms at slow and 2.5 V and a fifth flyback cut after 27 ns at tt and 3.0 V remained, in
   each of which the flyback latch flipped inside one step with none of its inputs high at either end. Attempt 1,
   the request and ok qualification above, removed a cut flyback at tt and 2.5 V and two false flybacks at fast and
   2.5 V. With the final detectors and recovery block neither event came again (slow 2.5 V and tt 3.0 V, plain runs
   with every latch node saved), so the mechanism was not found.

Efficiency at fast
   The flyback delivered 85.7 % at fast and 2.5 V and 87.6 % at fast and 3.0 V. With the low-side window started
   by lx falling below 1 V and the damping switch closed on lx back above 1 V, the flyback bench gives 89.2 % to
   91.0 % at every corner and supply.

Reset released at the closing with the drawn detector
   With the drawn off_detector's extraction in the whole circuit, the system bench refused every run at every
   corner, because the off_detector's reset net fell in the same step as the switch closed, not before it. rst is
   buffered from the damping switch's sensed state in parallel with the switch command, and the extraction's wiring
   on rst slows its fall. The switch command now takes rst itself through an inverter, so the closing waits for the
   reset to have fallen at the detector's own net. In the system bench at slow and 2.5 V (signoff sim, this
   revision) the reset then falls about 2 ns before the closing, inside one accepted step of about 4 ns that holds
   both edges, so the post accepts a fall inside the step that holds the closing and refuses a later one.

Off-event never armed at slow in the whole circuit
   After the reset was ordered, every flyback of the system bench at slow and 2.5 V ended by the timeout (switch
   timing 84 % to 87 %, lx 0.96 V above vs). The detector's nodes, saved in a run to the first flyback, showed the
   crossing at 1.65 us after the closing, but sim fell from 2.48 V at 0.4 us to 1.56 V only at 1.6 us (about
   0.8 V/us, its 10 nA threshold sink on about 13 fF), so arm reached only 0.9 V before xc rose and cut its pull-up,
   and qa never set. The threshold sink and the correlator's series pair now have 1.3 um gates instead of 4 um
   (about 30 nA and three times the bump current, the same ratio), so sim falls three times faster. The system bench
   at slow and 2.5 V then gives five flybacks, no timeout, net gain 241.5 pJ and switch timing 9.4 % to 12.4 %.

Detector output solved high in a coarse step
   With the stronger threshold the offset bench read the response as 97 ns early at tt. Its waveforms showed off
   rising within one 29 ns step after a 129 ns step while qob, the gate of off's inverter, stayed at 3.0 V, a solution
   that the circuit cannot hold. The bench's breakpoint pulses were 2 ns apart, under ngspice's least breakpoint
   spacing of 5e-5 of the step cap (2.5 ns with the 50 us cap), so they were dropped. A run with a 2 ns PWL grid and
   one with the pulses 10 ns apart both put off's rise at 1.670 us, 70 ns after the crossing. The pulses are now
   10 ns apart. Figures of the offset bench before this change, including the -8.5 ns response at tt, carry the
   artifact.

False flyback at power-up with the drawn detector
   With the drawn off_detector in the whole circuit, a flyback closed about 0.5 ms after power-up with Vs at about
   1.03 Vres at every corner, in the start-up bench and in the system bench, and with the system bench's step cap
   halved. The schematic detector gave none in the same benches. In a start-up run at tt and 2.5 V to 1 ms with every
   node saved, the flyback latch and the arm latch flipped together at 414.8 us inside one 2.2 ns step that followed
   a 1.07 us step, with none of their inputs high at either end of it and ok high. Every sharp cut of the step in
   that run (nine between 0.2 ms and 0.65 ms) follows a long step in which one inner node of the reference's
   self-cascode is solved between 1.6 V and 2.9 V, above both of its neighbours and above scm. The kick leaves scm
   near vdd and the stack's inner nodes near 1.7 V, and the stack then drains one node after another from the bottom,
   the draining node barely conducting to either side. A step retried after such a step can start far from the last
   solution, and in a short step a latch's own gates outweigh its node capacitance, so either state solves it. A hold
   node with regeneration, tried first, flipped the same way: in the iref bench at the last cut, and at slow in the
   start-up bench with its sink on, because the flipped state also opened the sink's switch.

   ok is now held low until the top inner node of the self-cascode has come down, so the flyback and arm latches are
   held in reset with a single solution while the stack drains. A small pfet copy of the branch current, switched off
   while vbn is above about 1 V, charges the hold node, a long nfet whose gate is the top inner node holds it low,
   and the hold node has no regeneration. In start-up runs at 2.5 V with every node saved, the last cut comes at
   0.63 ms at tt and 0.60 ms at slow, and ok rises at 0.98 ms at slow. The start-up bench at 2.5 V gives no false
   flyback at tt (ok at 0.94 ms, first flyback at 15.39 ms, the same with the step cap halved) and at slow (ok at
   0.98 ms, first flyback at 17.51 ms). At fast and 2.5 V and at tt and 3.0 V the start-up bench gives none either
   (ok at 1.19 ms and 0.83 ms).

   The system bench at tt and 2.5 V gives five flybacks and none below the trip ratio, a net gain of 209.9 pJ, switch
   timing of 6.0 % to 11.4 % and 0.94 nA of quiescent draw. Two runs of the same bench with earlier sizes of the
   hold, whose only effect after ok is the load on vbp and a hold path leak of 1.3 pA or less, gave 216.2 pJ and
   210.8 pJ, up to 11.3 % and 12.4 %, and 0.93 nA and 0.98 nA. At slow and 2.5 V the system bench gives five
   flybacks, none below the trip ratio, 235.2 pJ, 9.5 % to 13.0 % and 0.70 nA. The charge drawn from vdd around each
   closing varies from 11.2 pC to 14.1 pC between the flybacks of one run, so the system figures move by that much
   with the step sequence. In the iref bench at 2.5 V ok rises at 1.12 ms at tt, 1.29 ms at fast and 1.19 ms at slow,
   and the reference takes 88.1 pA at tt (101.6 pA at 3.0 V), as before. The quiescent bench, which refused its run
   before because of the false flyback, gives 954.4 pA at tt and 2.5 V against 600 pA, 96.8 pA of it in the
   reference.

Efficiency at 3.0 V with the drawn detector
   With the drawn off_detector, and its trip stage made three times stronger, the flyback bench gives 86.9 % at tt
   and 86.3 % at fast at 3.0 V, against 89.2 % and 89.8 % with the schematic and the first trip stage. The low-side
   window at 3.0 V is 0.30 us to 0.31 us, so 79 uA is left for the freewheel diode, which carries 8.1 pC, and about
   15 pJ more leave Cs in the flyback than before. An ammeter on every block's pins in copies of the flyback deck
   at tt (closing less 0.5 us to opening plus 3 us) gives 87.15 % at 3.0 V and 89.40 % at 2.5 V. Of the 727.5 pJ
   leaving Cs at 3.0 V, the off_detector draws 24.4 pJ from vdd (8.8 pJ at 2.5 V), the sequencer 21.3 pJ (14.1 pJ),
   the inductor's resistance 15.7 pJ and the high-side switch 6.2 pJ, while the low side and the freewheel diode
   together take about 5 pJ. The window therefore is not the main loss; the detector's and the sequencer's draw per
   flyback at 3.0 V is. With the delay cells' draw cut and the flyback bench's step held through the flyback, the
   clean-clone CI run of commit e01a5db gives 89.5 % to 90.5 % at every corner and supply, with the wider detector
   tail included.

Ceiling stack at the corners
   The stack leaked 25.8 pA at 5.0 V at fast and 70 C, and the bench read 7.30 V at slow and 0 C, against 10 pA
   and 7 V. At fast the leakage was 14.6 pA of string current and 11.2 pA of the clamp nfet (2/1) with 5 mV on its
   gate. At slow the bench's 300 V/s ramp was more than twice what the pump can deliver (137 V/s at 5 V), and the
   string's picoamps at 0 C could not follow it. Attempt 1, a clamp of L = 2, 4 and 8: 17.7, 14.8 and 14.7 pA at fast.
   Attempt 2, two clamps in series: 24.6 pA. Attempt 3, ten string pfets, a 2/0.5 sink and a 0.42/4 clamp: 5.2 pA at
   fast. The bench now charges Cs with the pump's own current law, and the stack holds 6.52 V at tt, 6.93 V at slow
   and 6.71 V at fast.

Second trip in the flyback bench
   In a mismatch run of the flyback bench at slow and 2.5 V, 4 of 10 samples gave no value, because the post
   refused any run with more than one flyback. The 10 Mohm feed from a source at about 1.6 Vres charges Cs at about
   1.5 kV/s once the flyback has emptied it, so a second trip can come before the run ends. A constant feed of
   11 nA (100 V/s before and after) was tried at slow and 2.5 V: efficiency 90.63 % and switch timing 8.1 %, but
   the slack pair reset_series_vs found no edge, because the vs-side series device then carries no current at the
   reconnection. The feed stays, and the post judges the first flyback and refuses only a closing within 20 us of
   the opening.

On-event lost while unarmed
   A start-up run at tt and 2.5 V with the arm latch held low while on is high, until the recovery has cleared once
   (benches/lost_event.sp), shows the recovery clear 2.4 us after the lost on-event, at Vs = 1.594 Vres, and the
   sequencer armed again at once. The on_detector does not set again at that Vs. It sets only once the pump has
   raised Vs to 1.621 Vres, 536 us later, and that flyback is normal. So the harvester goes on after a lost event
   with Vs at most 4.01 V, but a true trip does not set the detector again at once, as the architecture has it. The
   row reads the delay against one vibration period. In the first sign-off of the bench the hold was an ideal
   switch, which acts on the control of the last accepted step, so at tt an on-event that rose and was answered
   inside one step went through and the post found no lost event. The hold is now a smooth conductance, and the
   bench gives 387 us at tt, 1250 us at slow and 445 us at fast.

On-event never set in one mismatch sample
   In the sign-off's mismatch run of the whole flyback at slow and 2.5 V, sample 5 of 10 gave no flyback in 5.5 ms.
   Its waveforms, rerun with the on_detector's nodes saved, show the divider mid nodes crossing at Vs = 1.58 Vres, as
   in the other samples, but decide rising only to 0.03 V at the crossing and 0.47 V at Vs = 1.68 Vres, with the mid
   nodes then 71 mV apart, short of the set stage's threshold. The device currents of that run show the cause. The
   decide node compared four pfet copies of the vs branch against two nfet copies of the tail, so its margin could
   never exceed a factor of two, reached only with the whole tail in the vs branch. In weak inversion at 0 C the
   pfet's slope factor of about 1.7 turns 28 mV of threshold mismatch into that factor, and in this sample the four
   copies stood 21 mV above their diode. With 59 mV at the inputs they gave 89 pA against 85 pA from the tail copies.
   The comparator is now a mirror of the vdd branch onto the vs branch, whose output (left) drives a pfet second
   stage over a sink copied from the bias, so any mismatch of the mirror only moves the trip and the gain stays. The
   left node is held at vdd while cleared, because the mid node reset kicks it low and the vdd branch's diode,
   recharged with picoamps after each reconnection, would pull it back up only a millisecond later, past the release.
   The wide diode that joined the vs branch during the clear is no longer needed and was removed. With the new
   comparator sample 5 trips at 1.613 with a switch timing of 1.7 %, and the mismatch run at slow and 2.5 V gives a
   value in every sample (trip 1.586 to 1.627, switch timing 1.7 % to 8.7 %, no timeout, re-armed in each). The ratio
   bench gives 1.593 to 1.635 over 30 samples at slow, 1.582 to 1.614 at tt and 1.580 to 1.609 at fast, and 92.0 pA
   at tt and 3.0 V. In three of those 90 runs (sample 20 at slow, samples 20 and 25 at tt) on rose within the last
   step before the bench's stop, and the bench's find of Vs at t_on fell outside the run. The same decks, with Vs
   found at the crossing of on itself, read 1.616, 1.601 and 1.592. The system bench at tt and 2.5 V with the new
   comparator (signoff sim) closed the switch at 31.652 ms with Vs = 1.611 Vres and opened it 40 ns later with no
   low-side window, and the next flyback came 0.56 ms later. A rerun of the deck to 32.3 ms with the on_detector
   saved gave the same closing. decide had risen over 50 us to 0.53 V with set_b at 1.63 V, and within the next
   single 32 ns step, after steps of 10 us, the switch closed and clr came high with on never seen high. It has the
   signature of the flyback cut at fast and 2.5 V below. Not mended.

Flyback cut after 0.1 us at fast and 2.5 V (open)
   The system bench at fast and 2.5 V (signoff sim, this revision) gave a sixth closing at 74.722 ms that opened
   0.16 us later at 26 uA, and the low-side window that followed, sized for a full freewheel, ended on -70.7 uA.
   A rerun of the same deck with the sequencer's nodes saved, under the sign-off's ngspice start-up file, gave the
   same closings. Vs was at 1.602 Vres, so the trip was true. In one 155 ns step the flyback latch was solved set
   with on, want, wantq and go low at both ends, the switch closed, and clr reset the arm latch; in the next 45 ns
   step the flyback latch was solved reset with off, tmo and okl low. It is the signature of the false flyback
   at power-up, met here at a true trip. The flyback latch now drives the switch command through a Muller element
   (above), and the system runs at fast and 2.5 V gave no cut flyback since. In the clean-clone CI run of commit
   e01a5db, though, the second of six closings at fast and 3.0 V (27.480 ms, Vs at 1.605 Vres) opened 18 ns later:
   the off_detector's output was already high in the first step after the closing, 7.7 ns later, while en is meant
   to stay low for the 0.3 us blanking. The low-side window that followed ended on -21.6 uA, and lx rose 0.65 V
   above vs. A rerun of that deck with the sequencer's and the detector's nodes saved, under the sign-off's ngspice
   start-up file, gave the same cut closing. In the first accepted step after the closing (6.6 ns, from 3.5 ns before
   it) the blanking delay's output d300 was solved high at 2.93 V, so en rose with the switch, the detector armed
   (qa at 2.83 V) while lx jumped, and off followed 13 ns later. The delay cell's feedback nfet empties the ramp once
   the output rises, through the input switch that the rising input has just closed, so while the input is high the
   cell has a second consistent state with the ramp empty and the output high, and a step that spans the input edge
   can land in it. The cell needs an output that cannot rise within one step of its input, or feedback that acts only
   once the ramp has passed the detector's threshold. Not mended.

Low-side window past the freewheel at fast and 2.5 V
   With the low-side window held near 0.42 us at 3.0 V by a pfet gate on its ramp, the system bench at fast and
   2.5 V turned the low side off at -4.0 uA, lx rose 0.31 V to 0.43 V above vs, and the off_detector's mid nodes
   kept 71 mV to 212 mV of residue that the equalizer, near threshold at 2.5 V, could not remove. Switch timing went
   to 14.3 % to 23.9 %. The window was 0.53 us there against about 0.55 us of freewheel. The window's capacitor and
   pfet gate are now smaller: the sequencer bench gives 0.465 us and 24.3 uA left at fast and 2.5 V, 0.467 us and
   24.0 uA at slow and 2.5 V, and 0.357 us with 62.9 uA left for the diode at tt and 3.0 V.

Drawn off_detector
------------------

DRC of the first drawing
   One-point metal 3 trunks, diffusion over 15 um from a tap, tap contacts crossing and the thick-oxide marker drawn
   around each device apart broke the kit's rules. Trunks are at least 0.6 um long, a tap strip runs under every
   row, tap contacts stop short of the well tap, and the GDS is written from a flattened copy so that the marker
   merges.

Side trunks on nanoamp nodes
   On the first extraction off never rose, because side trunks put 34 fF to 46 fF on nodes that 10 nA sinks slew.
   Attempt 1, rows facing each other across shared channels with local metal 3 risers: 12 fF to 19 fF on those
   nodes and a response of 36.7 ns with the bench current. Attempt 2, stages regrouped and channels packed: 67 ns
   with the bench's operating-point start (32 ns on the schematic), and removing the wiring from the extraction
   gives back 32 ns. Attempt 3, the output stage moved beside xc: 75 ns, taken out.

Operating point of the floating mid nodes
   An offset bench that started from the operating point left the divider mid nodes at levels set by leakage (1.56 V
   and 2.01 V at slow), and the detector never fired. The bench powers up as the macro does.

Bursts that disturbed each other
   Three bursts 6 us to 8 us apart disagreed, because each freewheel dip let the followers recharge the lx-side mid
   node and each burst kicked vbn. The bursts are 2 ms apart and lx returns to vdd without the dip.

Bursts before the bias settled
   With the bursts 5 ms after power-up, vbn was still far above its settled value. They now start at 30 ms.

Measures at 7 digits
   ngspice keeps a measure's result to 7 significant digits, 10 ns at 30 ms, so the delay read exactly 100 ns or
   -10 ns. Each edge is now read as the inductor voltage at the edge, and the delay is that voltage over the slope.

Slow trip stage on the drawn block
   With the trip stage's sinks and pfets three times stronger the response is 58 ns at tt in a quick deck (80 ns
   before), and 40 ns only with the wiring of x and xc removed. A stronger correlator and threshold made slow fire
   at 83 ns and tt 92 ns early, and was not taken. The response was met later by the tail and its switch (response
   of the drawn block, below), not by the trip stage.

First burst void at low tail current
   On the drawn block 8 of 30 first bursts at tt, 20 at slow and 1 at fast never fired. Each had a tail of 0.21 uA
   to 0.65 uA from the reference's mismatch, and the similarity node, pulled down by a sink of about 1 % of the tail,
   fell too slowly to arm the detector before the crossing. With the threshold and the correlator three times
   stronger (above) and the 10 ns breakpoint grid, the sign-off of the drawn block (clean clone of this revision,
   30 samples a corner) puts the offset within -38.8 mV to 53.2 mV at mean and 3 sigma at tt, slow and fast, with
   no void burst.

Response of the drawn block
   The early edge at fast (-109.1 ns) was a solver artifact. The bench's breakpoint pulses stopped after their first
   period, because ngspice chains a pulse's breakpoints by comparing the time within the period to a few ulps, which
   fails 30 ms after power-up. The bursts therefore ran in steps of up to 270 ns, and in one 42 ns step after a 267 ns
   step the off latch (qo, qob) was solved in its other state while fb stayed at 3.0 V and no input moved. The bench
   now holds the step near 3 ns through each burst with a 50 MHz sine on a capacitor, gated by a window whose corners
   are breakpoints. The first drawn block then gives 70.2 ns at tt, 72.2 ns at fast and 81.6 ns at slow, and the
   offset at zero slope moves from 15.0 mV to -0.8 mV at tt, so earlier offset figures of this bench carry the
   artifact.

   The delay was in the trip stage. Near the crossing the tail carried 0.6 uA, so the branch difference grew at
   about 5 nA/ns, and x (about 30 fF) had to fall 0.24 V below its clamp level before xpq2 could lift xc (17 fF of
   wiring) to the trip of fb. The tail is now three times wider, and the trip is taken from xb, the gate of the
   clamp, which starts to rise at the crossing. A detector on xb with its pull-down returned to the tail stays off
   while xb rests at the clamp level, and drives xbb to the arm and fb gates. xpq is narrowed to 1 um to unload x,
   and the clamp's sink is three times stronger so that the clamp has settled by the crossing at slow. On the
   schematic-level estimate this gives 39 ns at tt, but the drawn block gives 48.6 ns at tt and 44.2 ns at fast,
   because xb, xbn and xbb carry 11 fF, 6 fF and 16 fF of wiring. At slow it gives 66.8 ns.

   Much of the rest came from the bias. The tail switch sat at the sources of the tail units, which rose to about
   0.9 V while idle, and their fall when en rose pulled vbn down by 44 mV at tt for the whole burst. The tail then
   carried 1.45 uA instead of about 3 uA, and the clamp's sink a third of its value, which is also why the clamp was
   still settling at the crossing at slow. The switch is now on the drain side, where the drains of the tail units
   rest at vss while idle, and the small sinks keep a switch of their own at the source. In decks built from the
   drawn block's netlist, removing the wiring of x saved 12 ns at tt and removing that of x, xb, xbn and xbb together
   saved 21 ns, while the sizes of xpq, xnq, xpcl and the xbn inverter moved the response by 1 ns or less. The rows
   are reordered so that the vdd-side units of the pair sit together (A S1 B B A B A S2, one centroid a side), xpq
   sits between xp30 and xpcl, and xpg2, xnbs and xnbr sit beside xpbb. The channel track of x fell from 22 um to
   12 um and that of xbb from 17 um to 5 um, but the extracted wiring of x only from 12.9 fF to 11.5 fF, because much
   of it is the contact metal on the wide drains. The pair's gates are now 1 um and the mirror's 2 um long.

   A pair with 0.5 um gates or a narrower mirror gave up to 16 ns more, but moved the offset at zero slope by 14 mV
   to 42 mV in the direction of an early trip, which accounts for the gain, so neither was taken. A second trip
   stage on x (a quarter-size copy of xpq against a sink like xnq, then an inverter) was as fast per unit of charge
   drawn as a wider tail and more sensitive to its own wiring (7 ns at slow for 6 fF), and was not taken either.
   The response is therefore bought with tail current. Four tail units of 5.25 um (about 3 uA at tt) give 28.1 ns at
   tt, 37.7 ns at slow and 29.3 ns at fast in the offset bench (signoff sim, this revision, no mismatch), with the
   offset at zero slope at 4.3 mV, 2.6 mV and 0.0 mV. Three units of 5 um, with a wider switch, gave 33.8 ns at tt
   and 45.0 ns at slow. xstop cuts the tail once off is latched, which removes about a sixth of the burst's draw in
   a deck built from the drawn netlist and does not move the response. The cost in draw is under "Draw per flyback
   at 3.0 V".

First burst void at slow with the xb trip
   A mismatch run at slow (30 samples) puts the offset at -0.1 mV mean and 5.8 mV sigma (-17.5 mV to 17.3 mV at
   3 sigma), but 4 first bursts never fired, so the run gives no figure. Their tails were 0.37 uA to 0.56 uA from
   the reference's mismatch, and in sample 2 the clamp never engaged: xb fell from vdd by only 0.1 V in 1.3 us, x
   stayed at vdd, xbn stayed low and xbb high, so the detector never armed. The responses of the other 26 lie
   between 31.8 ns and 142.4 ns. A copy that keeps the xc stage (with the tail three times wider, xpq and xpq2 at
   1 um and the resets on enb) also left 4 of 30 first bursts void with the same seeds (tails of 0.39 uA to 0.61 uA),
   gave 68.8 ns at slow without mismatch and 33.7 ns to 121.1 ns with it, so it was not taken. Whether the first
   block would also miss these bursts with the bench's step held is not known.

   The clamp's sink took its current from vbn after the dip that the tail switch caused at en (see "Response of the
   drawn block"), so in a sample whose reference already ran low it passed a few nanoamps and xb barely moved. With
   the switch on the drain side and the sink three times wider, the same mismatch run at slow (30 samples, the same
   seeds) fires every first burst. The offset is 2.3 mV mean and 5.8 mV sigma (-15.0 mV to 19.7 mV at 3 sigma), and
   the responses lie between 19.7 ns and 56.0 ns. Sample 2, whose tail is now 0.92 uA, gives 8.8 mV and 54.8 ns.
   At tt (30 samples) every first burst fires too, with the offset at 3.9 mV mean and 5.5 mV sigma (-12.7 mV to
   20.5 mV at 3 sigma) and responses of 13.8 ns to 44.0 ns. The mismatch run at fast has not been made.

Draw per flyback at 3.0 V
   The offset bench's first burst, integrated from 0.5 us before the burst to 8 us after it, drew 37.2 pJ from vdd at
   tt and 44.8 pJ at fast at 3.0 V. Most of it came after en fell, when arm decayed through its 10 nA sink and xc
   through its 90 nA sinks, each passing slowly through the trip of a static gate (7.3 pC in the second microsecond
   after en fell). The crowbar current of these gates is far lower at 2.5 V, which fits the flyback breakdown's
   8.8 pJ at 2.5 V against 24.4 pJ at 3.0 V. en is now inverted in the block, and enb clears arm and xbb at once. The
   same integral gives 8.2 pJ at tt and 10.1 pJ at fast with the drawn block, the wider tail included.

   With the switch moved to the drain side, so that the tail carries its design current, the same integral gives
   13.3 pJ at tt. The whole circuit draws more than this bench, because vbn rests at 0.79 V there against 0.756 V
   in the offset bench. An ammeter on the off_detector's vdd pin in copies of the flyback deck at tt and 3.0 V
   (closing less 0.5 us to opening plus 3 us) read 8.0 pJ before the change, with vbn pulled from 0.790 V to
   0.726 V by the old switch, and 20.6 pJ with the switch moved and the tail uncut, when the flyback bench gave
   88.4 % against 90.0 %. With xstop, and the two series switches at 1 um by 1 um, the flyback bench gives 89.7 %,
   switch timing of 5.9 % (1.1 % before), no timeout and a sequencer slack of 2.0 ns. The draw per flyback remains
   above its former value, and the off_detector's share of the quiescent current (192 pA at tt and 3.0 V) will grow
   with it. The quiescent bench has not been run with this revision.
