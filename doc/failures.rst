Design failures
===============

Each note gives what was seen, its cause and its fix, or why there is none. The longer accounts of each failure,
with every run that traced it, are in the history of this file.

Pump
----

Ceiling stack of diode-connected MOS
   A plain stack could not leak under 10 pA at 5.0 V and still sink 10.8 nA below 7 V, because both device types fall
   only 0.1 V to 0.17 V per decade. The stack is a string of long pfets over an off nfet sink that gates a clamp.

Ceiling sink of an off pfet
   Its femtoamp leakage left the string's node at gmin-level currents at slow. The sink is an off nfet of 40/0.5,
   whose leakage tracks the string over process and temperature.

Well junctions that stall the transient
   With the kit's pw2dn on each rectifier's p-well the pump deck took 62643 steps to reach 5.06 ns at ff with high
   passives and 2.5 V. Both well diodes carry a series resistance of picohms, and the p-well floats near Vs = Vres on
   femtosiemens. The deep n-well junctions (ps2dn, whose end is vss) are in. Each p-well junction is an estimated
   capacitor from the kit's pw2dn coefficients at 1 V reverse, scaled by the corner (design review C5).

Ceiling leakage read through the rectifiers
   The first ceiling bench read the reverse leakage of two rectifiers as 39 pA of ceiling current. It now ties vres,
   cv1 and cv2 to vs, and reads 1.5 pA at tt.

Ceiling stack at the corners
   The stack leaked 25.8 pA at fast and the bench read 7.30 V at slow. A clamp of L = 2 to 8 and two clamps in
   series did not help. Ten string pfets, a 2/0.5 sink and a 0.42/4 clamp give 5.2 pA at fast, and the bench now
   charges Cs with the pump's own current law (6.52 V at tt, 6.93 V at slow, 6.71 V at fast).

Benches and simulator
---------------------

On-event ratio read past the end of the run
   Three of 90 ratio runs gave no value, because on rose inside the last step before the stop and Vs was read at an
   interpolated time past the run. The bench reads Vs and Vres where on crosses.

Transducer kick at a start with uic
   The ddt() transducer has no starting state under uic, so cv1 and cv2 jumped to tens of volts. Its charge is now
   a voltage on a 1 pF capacitor that starts at the starting charge.

Step limit set by the print step
   A 5 ns print step also capped the internal step, and the flyback bench ran over 15 minutes. The print step is
   100 ns in the flyback bench and 5 us in the whole-macro benches.

Events passed over by large steps
   With 20 us steps one step went from on low to the arm latch cleared with the flyback latch never set, and the
   macro locked up. chgtol = 1e-16 and trtol = 1 shrink the step at every logic edge.

Breakpoint pulses dropped or stopped
   In the offset bench, pulses 2 ns apart fell under ngspice's least breakpoint spacing, and a pulse train stopped
   after its first period 30 ms after power-up. Either left a burst in steps of hundreds of nanoseconds, in which
   the off latch was solved in a state that no input held. A 50 MHz sine on a bench capacitor, gated by a window,
   now holds the step near 3 ns through the truncation error.

Step hold kept on by a resting input
   The first step hold of the system bench scaled its sine by the on and damping states, so the few millivolts on a
   resting input kept a small sine, and the step, held down between flybacks. A run at fast and 3.0 V had not ended
   after 18 minutes. Each condition is now a tanh step that is exactly 0 or 1 away from its threshold.

Hold that started after the event
   With the hold started through its 0.1 us lag, the fifth closing of the system bench at tt and 3.0 V came in a
   10.8 ns step right after a 5 us step, the switch opened 16 ns later, and the low side turned off at -57 uA. The
   lag had not yet raised the sine. The hold now starts with its condition and only its end is lagged.

Trapezoidal ringing on the block ammeters
   After each flyback the block ammeters of the quiescent bench alternated sign from step to step by 0.1 uA to 3 uA,
   and the share of that ringing that fell inside the flyback window depended on the steps. The sequencer's current
   between flybacks read -37 pA and the switch block's share moved between 25 pA and 365 pA with no change to it. The
   quiescent bench integrates with gear, which at tt and 3.0 V gives 7.0 pA and 0.5 pA between flybacks for the two.

Step hold held by an unanswered on-event
   In the clean-clone CI run of commit 7cf2c42 the planted fault on_event_held_low (the sequencer's on input tied to
   vss) ran out of the sign-off's 60-minute limit, because the on_detector stayed set with nothing to clear it and
   the step hold kept 3 ns steps for the rest of the start-up run. The hold now lets go of an on_detector left deciding
   for over about 70 us or set for over about 7 us, well past the 20 us by which a decision leads its closing. This
   change was checked on a small deck only, not rerun in CI.

Brace expressions in a behavioural source
   A counter of the switch closings read 9 per closing in place of 1, because a/{10n*vdd} was evaluated as
   a/10n*vdd. A divisor in braces is written in parentheses. An integral of ddt() of the switch state read 0.035 per
   closing, and was not used.

Measures at 7 digits
   ngspice keeps a measure to 7 digits, 10 ns at 30 ms, so delays read 100 ns or -10 ns. Each edge is read as the
   inductor voltage at the edge, over the slope.

Sequencer
---------

Low-side window too long
   A first window of 0.65 us outlasted the 0.59 us freewheel. The window capacitor was cut from 30 um2 to 20 um2.

Blanking and reset pulse too long
   At first sizes the blanking was 0.47 us and the reset pulse 0.25 us. The delay capacitors were cut.

Delays from vbn
   Every delay rested on a subthreshold current from vbn, which drifted 20 mV between flybacks at slow, so the
   window grew from 0.50 us to 0.70 us and the current reversed. The ramps are now sunk by long nfets with their
   gates at vdd into an nfet-heavy detector with hysteresis (spread 1.49 to 1.55 over the corners).

Timeout near T/2 at slow
   The timeout came at 3.43 us at slow and 2.5 V, past T/2. The capacitor was cut (2.97 us at slow, 2.02 us at the
   fastest point).

Swapped open state
   A NOR output was named as its complement, so the damping switch never released the on_detector clear. The names
   were corrected.

Low side conducting before its command
   logic_slack read -1.84 ns at slow, because the low-side nfet conducts with lx as its source below vss whatever its
   gate does, and the opening fell inside one 14 ns step. The flyback bench holds its step near 3 ns from the
   closing through the window. The pair then reads +18.9 ns, and the opening is the same with a 50, 100 and 200 ns
   cap (6.43 %, 6.39 %, 6.40 %).

Low-side window at power-up
   At power-up the open state reads true, so the window ran and pulled lx to 0 V, and when it ended lx lifted the
   off_detector's lx-side mid node 476 mV above the other. Every crossing came 0.45 us late. The window needs ok.

Quiescent breakdown read under the wrong names
   The post read the block ammeters in another order than the deck writes them. It reads the deck's order, and a
   unit test compares the two.

Delay cells' draw per flyback
   The cells drew 5.78 pC of the sequencer's 7.54 pC a flyback, half of it in the precharge fighting the feedback
   nfet and in crowbar current. The feedback lets go with the input, the pull-up is two 0.42/20 pfets, and the first
   inverter is long. The sequencer then drew 5.67 pC.

Weaker sinks with smaller ramps
   A sink three times weaker with a third of the capacitor gave 0.54 us in place of 2.07 us, because the stack's own
   0.7 pF of channel takes the ramp's charge at once. Not taken.

Low-side window shorter at 3.0 V
   The window fell from 0.46 us at 2.5 V to 0.35 us at 3.0 V, and left 8.1 pC for the freewheel diode. A pfet gate on
   the ramp adds capacitance only below vdd less its threshold, which holds the window near 0.42 us at 3.0 V.

Low-side window past the freewheel at fast and 2.5 V
   The window was 0.53 us against a 0.55 us freewheel, the current reversed, and lx rose 0.43 V above vs. The
   capacitor and pfet gate are smaller (0.465 us and 24.3 uA left at fast and 2.5 V).

Blanking delay from the end of the reset pulse
   Started at the end of the reset pulse, the blanking moved the off-event 0.12 us later and the timing to 7.9 %.
   The blanking starts at the closing again.

Second closing after an off-event passed in one step
   The whole opening fell inside one 11 ns step, the latch was left at 1.58 V with its reset released, and the switch
   closed again at 1.03 Vres. The latch's reset chain did not wait for it to settle (next note).

Flyback cut after 48 ns
   In the system bench at tt and 3.0 V a flyback opened after 48 ns, and the window ended on -30.8 uA. Both requests
   of the flyback latch were released once its output crossed the next gate's threshold, while the latch was still
   deciding. fly is the output of a Muller element on q and the inverse of qb, which moves only once both sides have
   crossed.

Blanking delay solved fired in one step
   At fast and 3.0 V one closing opened after 18 ns, the low side turned off at -21.6 uA and lx rose 0.65 V above vs.
   In the first 6.6 ns step after the closing the blanking delay's output was solved high. The cell's feedback nfet
   emptied the ramp through the input switch, so while its input was high the cell had a second consistent state.
   The feedback is removed, so only the sink empties the ramp, and a lone cell draws no more without it (0.692 pC
   against 0.699 pC a cycle). The flyback bench at fast and 3.0 V gives 6.55 % and 6.54 % of T/4 with the step cap
   halved. The request, ok and recovery delays use the same cell and were mended with it.

Damping forced while the switch conducted
   With ok lost for 0.3 us while the switch was closed, the switch and the damping pfet both carried more than 1 % of
   their on current for 6.0 ns at tt and 8.4 ns at slow and 2.5 V, because the forced damping took okl two gates
   away while the switch opens through the latch, the level shifter and a 20 ns edge. The forced damping waits for
   the switch to be commanded and seen open, and starts 6.6 ns and 14.3 ns after the switch has stopped.

Short devices leaking at 70 C
   At ff and 70 C the sequencer leaked about 297 pA between flybacks and the 2 x 10/1 low-side nfet about 61 pA
   through lx. An off 0.42/1 nfet leaks 5.2 pA there, not the 0.2 pA of tt. Gate nfets are l = 2, gate pfets
   0.84/0.6, the cells' input switches 0.84/2, the sense pull-downs 0.42/2 and the low side one 10/1 (490 ohm at ss
   and 0 C). The sequencer then leaks 81 pA and the switch block 12 pA, and lx 34 pA.

Leakage read from a short transient
   A single device's off current read from a transient of 0.1 us to 200 us after uic was off by 3 to 60 times and
   drifted. Single-device leakage is read from an operating point.

Fewer ramps a flyback
   The reset pulse had its own 0.2 us delay cell (0.49 pC a flyback) and the damping backstop ran fully every flyback
   (0.57 pC). The reset pulse now ends with the blanking, and en waits for rst_on to be seen low, and the backstop runs
   only while lx is still low after the window (0.23 pC). The sequencer then draws 4.87 pC to 5.0 pC a flyback at tt
   and 3.0 V against 5.68 pC. About 50 fF of detector gate sits on every ramp, so a further cut needs weaker sinks, a
   smaller detector gate and retuned capacitors.

Reference
---------

Self-cascode with one gate node
   Series devices on one gate act as one transistor and define no current. A weak-inversion pair sets the voltage
   of a separately gated self-cascode.

No operating point with a short self-cascode
   The gain diode's moderate inversion gave the loop no operating point. The self-cascode is longer than the diode.

Dead start-up state
   A start-up into vbn alone left the self-cascode gate uncharged. The start-up pulls vbp down and turns on all three
   branches.

Start-up switched off early
   The start-up sensed a node charged by the mirror it forced, so it stopped after 5 us. A weak charger and a 0.8 pF
   kick capacitor hold it on.

False flyback at power-up from the draining stack
   With the drawn detector a flyback closed 0.5 ms after power-up at about 1.03 Vres at every corner. The kick leaves
   the self-cascode's inner nodes high, and while they drain one by one, a step retried after a long one can solve
   the flyback and arm latches in either state. ok is held low until the top inner node has come down.

Smaller reference with a settled ok
   The 333-device reference takes 102 pA at tt and 3.0 V against 80 pA, and the tail current that vbn sets settles
   within 5 % only 27 ms after power-up. Attempt 1, a core sized from the EKV relations with a pair ratio of 50, sat
   at 10 pA with vbn moving 90 mV over 19 ms. Attempt 2, a shorter pair device, had a second stable state at 8 nA to
   14 nA and a dead state. Attempt 3, sizing from open-loop runs, showed that the pair defines a current only where
   the self-cascode leaves weak inversion, about 270 long units at 20 pA a branch. Attempt 4, a core set by an off
   nfet's leakage, moved the tail by a factor of 340 over the corners.

Reference bench read a settling current as settled
   The iref bench read its settled tail and supply current at 25 ms to 29.9 ms, but the reference's slowest mode
   has a time constant of about 56 ms to 60 ms. At 30 ms the tail is 65 % above its settled value at tt and 3.0 V,
   and the supply current 101.6 pA against 66.6 pA settled. The bench now reads them at 250 ms to 290 ms. Every block
   bench that trips 6 ms after power-up therefore runs with the bias about 2.4 times its settled value, and the
   offset bench at 30 ms about 1.65 times. Not mended (next note).

Reference settling (attempt 5)
   The slow mode of the bare core after a 1 % current step is 60 ms at 66 pA and 21.9 ms with a self-cascode 1.5
   times shorter at 126 pA, about tau ~ I^-1.6. In weak inversion tau ~ W^2 Ispec Cox n Ut / I^2 whatever the
   inversion level, so fewer, larger devices at the same current buy no speed. A slow mode of 1.5 ms, which 5 ms of
   settling needs, takes about 0.7 nA, nine times the reference's 80 pA. A precharge from a replica of 7 units at ten
   times the current matches the 70-unit stack only within 2.5 mV, about 5 % of tail current. The circuit was not
   changed, and reference_settling and reference_bias_error stay open with five attempts.

Reference drained under mismatch with ok high
   Read 3 s after power-up, 9 of 30 samples at tt and 12 at slow drained toward a few nanoamps of tail while ok
   stayed high, and the samples that held settled anywhere from 0.07 uA to 3.0 uA. The pair's weak-inversion ratio
   of 7.8 stood 0.1 above the self-cascode's 7, and the mirror's l=10 pfets alone moved that margin by 0.11 at one
   sigma, so many samples had no operating point above leakage. The mirror is now 160 um2 a branch, the pair ratio
   8.9 against 5.7, and the self-cascode 450 units long to hold the current near 22 pA a branch; every sample holds.
   The short mirror also made the settled tail depend on the supply (0.373 uA at 2.5 V, 0.628 uA at 3.0 V at tt);
   with the long mirror it is 0.83 uA and 0.97 uA. The benches that carry the reference took about three times
   longer, so the ratio, recovery and offset benches now start from the operating point.

On-event detector
-----------------

Long reset nfets leave charge on the plates
   Reset nfets lengthened to l = 4 against leakage moved the trip at slow and 2.5 V from 1.615 to 1.650, and 6 of 30
   samples passed 1.664, because the vs-side middle device's gate reaches only vdd less a threshold and an l = 4
   device cannot empty the plate within the 0.2 us pulse. Both reset devices are w = 2, l = 1 (trip 1.616, vdd-side
   leakage at 70 C about 8 pA in place of 100 pA).

False set after the clear
   2 of 30 samples set 48 us after the clear, because decide, held by picoamps, flipped within one 1 us step. The
   regeneration acts on set_b, which the limiter holds with nanoamps.

Output stages drawing from vdd before the trip
   The state inverter followed a slowly falling set_b and drew 82 pC before each trip. The output stages draw
   through vbp-gated limiters.

Trip high at slow
   3 of 30 samples at slow read above 1.664, because the response at picoamps adds 1.8 % on the 100 V/s ramp. The
   trip by unit count is 1.58 (1.557 to 1.650 over every sample).

On-event never set in one mismatch sample
   In one sample at slow decide reached 0.47 V at 1.68 Vres. It compared four pfet copies of the vs branch against
   two copies of the tail, so its margin was a factor of two, which 28 mV of mismatch removed. The vdd branch is
   mirrored onto the vs branch into a pfet second stage, so mismatch moves the trip and never removes the gain.

On-event lost while unarmed
   After the recovery clears an on-event lost while unarmed, the on_detector sets again only once the pump has raised
   Vs further (182 us to 592 us later), not at once. The delay is held to one vibration period by lost_event_recovery.

Off-event detector
------------------

Slow restart of the vdd-side mirror
   The delay was 150 ns, because the vdd-side mirror cut off before the crossing. The vdd side feeds the comparison
   node directly.

Large swing of the comparison node
   The comparison node swung 1 V before the trip. A clamp holds it just above the trip.

False fire at the start of the burst
   6 of 30 samples fired at en, because x undershot while the clamp settled. The detector arms only on a clean low
   and fires only on a clean high.

Reverse conduction into reset devices
   45 nA flowed with en low through the trip-stage sinks into their resets. Those sinks go to vss.

Idle current read during settling
   An idle reading 1 us after power-up gave 447 pA. The window is later and reads 3.6 pA.

Crowbar current in the arm gate
   The burst drew 0.7 uA of crowbar current in a gate driven by the slow similarity node. The arm pull-down is a
   10 nA sink.

Common mode left to the charge of power-up
   With the mid nodes at 0 V at power-up the pair could not conduct. Two followers set the common mode while rst is
   high.

Mid nodes apart after an excursion of lx
   The benches that started lx at 0 V left the lx-side mid node 0.4 V high, and a power-up that rang lx left it
   548 mV high, so the flybacks ended by the timeout. The followers only raise a node, and the equalizer conducts only
   below vdd less a threshold (design review D9, C6). A pulse to vss at every reset drew 15 pC a flyback.

Damping switch closed on the freewheel tail
   Closing at once on 44 uA, the damping switch shorted it round Cres, and efficiency fell to 86.3 %. The damping
   switch waits for the window and lx above 1 V.

Off-event never armed at slow
   Every system flyback at slow and 2.5 V ended by the timeout, because sim fell at 0.8 V/us on its 10 nA threshold
   and arm never set before the crossing. The threshold sink and the series pair have 1.3 um gates.

Recovery comparator with a factor of two in hand
   The recovery comparator compared four copies of its vs branch with two copies of its tail, the comparison that
   left the on_detector unset in one mismatch sample (design review C8). It now has the on_detector's mirrored load
   and gain stage. With l = 4 resets and a 1/4 set device the trip read 1.7425 to 1.7699 over 30 samples at slow,
   above 1.767. The resets are l = 1, the set device 0.42/2 and one vs-top unit is drawn 3.35 um square, which gives
   1.708 to 1.735 at slow.

Recovery bench reading after the stop
   A find of Vs at the time of high failed when the stop ended the run inside the step where high rose. The bench
   reads Vs and Vres at the crossing.

Drawn off_detector
------------------

DRC of the first drawing
   Short trunks, diffusion far from a tap, crossing contacts and a split thick-oxide marker broke the rules. The
   drawing keeps trunks 0.6 um long, a tap strip under every row, and writes a flattened GDS.

Side trunks on nanoamp nodes
   Side trunks put 34 fF to 46 fF on nodes that 10 nA sinks slew, and off never rose. Rows face each other across
   shared channels with local risers.

Operating point of the floating mid nodes
   From an operating point the mid nodes sat at leakage levels and the detector never fired. The bench powers up as
   the macro does.

Bursts that disturbed each other
   Bursts 6 us apart disagreed through the followers and the kick on vbn. They are 2 ms apart.

Slow trip stage on the drawn block
   With the wiring of x and xc the response was 80 ns. A stronger correlator and threshold fired 83 ns to 92 ns early
   and were not taken.

Response of the drawn block
   The drawn block gave 70 ns to 82 ns. The branch difference grew at 5 nA/ns on a 0.6 uA tail, and the tail switch
   at the sources pulled vbn down 44 mV for the whole burst. The trip is taken from the clamp's gate xb, the tail
   switch is at the drains, and four tail units of 5.25 um give 28.1 ns, 37.7 ns and 29.3 ns at tt, slow and fast.
   A shorter pair or a narrower mirror gained speed only by an early trip.

First burst void at low tail current
   At slow 4 of 30 first bursts never fired. Their tails were 0.4 uA to 0.6 uA, and the clamp's sink passed a few
   nanoamps after the dip of vbn. With the tail switch at the drains every first burst fires.

Delayed tail under mismatch
   A tail started by a vbn-biased ramp cut the burst to 3.4 pC to 3.8 pC at tt and 2.0 pC to 2.6 pC at slow (three
   attempts), but 3 of 4 samples at slow gave no off-event. The ramp sink and the pfet copies that hold and settle
   sit in subthreshold, so their mismatch scales the delay exponentially, and larger sinks still left 1 of 4 failing.
   The tail follows en again. A later tail needs a delay that does not rest on small copies of vbn.

False fire at a late tail start
   With the precharges released at en, sim fell during the delay and the bump armed on the start transient of xbb.
   The precharges moved to the delayed enable, with hold-gated feedback. Gone with the delayed tail.

Couplings of the drawn boost capacitor and en
   The boost capacitor drawn beside the mid-node tracks put 3.6 fF from rst onto inp and moved the offset +12 mV at
   fast, and extra en tracks raised the en to vbn coupling from 2.0 fF to 7.2 fF, which lifted vbn 27 mV at en. The
   capacitor is a MIM unit in a dummy's place, and a vss trunk runs between the en and vbn trunks (about 4.7 fF).

Mid nodes set from either side
   The followers only raise a mid node. The equalizer's gate is now bootstrapped above vdd by a MIM unit while rst is
   high, so it conducts at any common mode and a node above the other is pulled down to their mean. A MOS boost
   capacitor lost its channel as rst rose and reached only rst at slow, leaving 597 mV. The mid_reset bench starts
   both orders 0.6 V apart and reads 0 mV left at the release and the first off-event within 6.4 mV at every corner.

Mid-reset bench operating point
   Started at full supply, the bench's operating point failed at slow and the transient began from nodes that were
   not apart. It ramps the supply from 0 V with the mid nodes set 0.3 V either side of 0 V.

Idle leakage at 70 C
   The en inverter's nfet, off with the full supply across it, leaked about 100 pA at fast. At l = 2 the idle draw
   falls from 141 pA to 37 pA.

Draw per burst
   The first burst drew 37.2 pJ, most of it after en fell while arm and xc decayed through static gates. enb clears
   them at once (8.2 pJ). The tail switch at the drains then gave 13.3 pJ, and xstop cuts the tail once off is
   latched.

Whole macro at the corners
--------------------------

Lock-up at 2.5 V
   The macro stopped after one or two flybacks, because rdy fell in the same step as on rose and the arm latch was
   solved into reset. rdy needs arm low, the clears wait for the damping switch, and a request or a loss of ok must
   last about 0.1 us.

False and cut flybacks after the race was mended
   A false flyback at 0.59 ms at slow and 2.5 V and a flyback cut after 27 ns at tt and 3.0 V remained, each with the
   flyback latch flipped inside one step and none of its inputs high. Neither came again with the final detectors,
   so the mechanism was not found. Later cuts of the same kind were traced to the latch and the blanking delay
   (sequencer notes above).

Efficiency at fast
   85.7 % at fast and 2.5 V. The window starts once lx is below 1 V and the damping switch closes on lx above 1 V.

Reset released at the closing with the drawn detector
   The extraction's wiring on rst slowed its fall, so the reset fell with the closing. The switch command takes rst
   itself.

Efficiency at 3.0 V with the drawn detector
   86.3 % to 86.9 % at 3.0 V, because the detector and the sequencer drew 24.4 pJ and 21.3 pJ in each flyback. With
   both draws cut, 89.5 % to 90.5 % at every corner.

Second trip in the flyback bench
   4 of 10 mismatch samples gave no value, because the feed charged Cs to a second trip. The post judges the first
   flyback and refuses a closing within 20 us of the opening.

Flybacks ended by the timeout in the quiescent bench
   Both flybacks timed out, with 460 pA read in the inductor, because a power-up excursion of lx left the mid nodes
   548 mV apart (see "Mid nodes apart after an excursion of lx").

Quiescent draw at 3.0 V
   The quiescent bench at tt and 3.0 V reads 1158 pA and the system bench 0.96 nA against 0.6 nA. Almost all of it
   is charge per flyback. Attempt 1, the delay cells' precharge and crowbar (sequencer 575 pA to 340 pA). Attempt 2,
   the detector's arm and trip nodes cleared by en low (37.2 pJ to 8.2 pJ a burst). Attempt 3, the sequencer's
   leakage, only 6.5 pA between flybacks. The wider tail that meets the response then doubled the detector's share.

CI past its time limit with the mended reference
   The first CI run with the 587-device reference did not finish within its 120 minutes: the harvester's spec took
   7754 s on 6 cores and 835 minutes of summed run time. The reference's start-up drains its stacks over about 7000
   steps and 80000 iterations, once in each iref run and in each whole-circuit run from power-up, and the step hold
   of each on-event lasts 60 us to 100 us at slow. The flyback and quiescent benches now start from the operating
   point with ok held low through it (2.4 times fewer CPU seconds for a flyback at tt and 3.0 V), and its run ends
   1.5 ms after its closing, before the feed brings vs to a second trip. The system bench stays a power-up run,
   because its operating point did not converge at slow and 2.5 V. A smaller kick capacitor (0.1 pF to 0.4 pF),
   looser trtol or chgtol, bypass, rshunt and vntol gave no saving that kept the start-up or its figures.

CI past its time limit with a planted fault on the start-up bench
   The clean-clone CI run of commit 02bc172 took 8889 s: the harvester's spec 5606 s, then its planted faults
   3267 s, of which on_event_held_low alone took 3266 s, because it reran startup_time, three power-up runs of the
   start-up bench one after another (1153 s to 2086 s each). That fault is now aimed at closing_ratio, the Vs/Vres
   of the flyback bench's closing, whose ramp rises on past the recovery trip so that a macro deaf to its on-event
   still closes within the run. The step hold held an on_detector left set and unanswered at 3 ns for 70 us, which
   made that fault's flyback run take about 18 minutes at tt and 2.5 V; an on-event left set for over about 7 us now
   ends the hold of the decision too, as it ended the hold of the set state (339 s for the same run, closing at
   1.7035 against 1.664). An answered on-event is cleared within 0.3 us, and one lost while unarmed within 3.5 us,
   so neither is touched: the flyback bench at tt and 3.0 V reads 7.05 % of T/4 against 7.09 %, and the lost_event
   bench at slow its next flyback 0.07 us earlier. At
   slow and 2.5 V the flyback bench closed at 6160.4 us against 6141.8 us (efficiency 91.26 % against 91.53 %,
   timing 7.98 % against 7.99 % of T/4); the earlier bench with the step cap halved also closes at 6160.3 us with
   91.26 %, so the earlier figure was the one that moved with the step: its on-event came inside steps of several
   microseconds, with no hold before the closing.
   Under the faults the flybacks at 3.0 V took twice the CPU time of those at 2.5 V
   (510 s against 250 s for off_event_cut), so each flyback row that a fault reruns has a row for each supply, and
   the faults rerun the one at 2.5 V. The harvester now takes every core, so that the cores of the off_detector's
   configuration, which ends first, do not stand idle. The clean-clone CI run of that commit (2b1a8d7) ended in
   6824 s with its faults in 509 s, but all six system runs passed signoff's 30-minute run limit with ten runs on
   eight cores (they had taken 23 to 27 minutes with nine), so their rows had no value. The harvester again takes all
   cores but one, the system bench may run for 60 minutes, and the rows of the longest whole-macro runs (lost_event,
   quiescent, the mismatch flybacks) come first, because signoff starts its runs in row order and those had started
   72 to 95 minutes into the spec check. Tried and dropped on the way: a coarser step hold (12 ns)
   through the on_detector's regeneration, with the 3 ns hold from the on-event on, let the flyback's own steps run
   past the 50 MHz sine (up to 85 ns) and moved the opening by 130 ns at tt and 3.0 V; the same hold started
   only once set_b is below 0.2 vdd gave the same figures but saved 6 % at tt and nothing at slow. In direct ngspice
   runs of the iref deck at tt and 3.0 V, gear (152 s against 108 s), KLU (113 s) and itl4 of 30 and 100 (the same
   iterations) gave the reference's start-up no saving, and trtol 3 moved its drift figure from 0.001 % to -0.127 %.

CI past its time limit after the timeout's reference tap
   The clean-clone CI run of commit 6a56747 had not ended after 143 minutes: the harvester's spec check took 127
   minutes, the off_detector's 114 minutes on two cores, and three planted faults were still running. The sequencer
   bench, which now carries the reference for the timeout's tap, ran its 80 us under a 2 ns cap (43646 steps, 565 s
   at tt and 3.0 V in that run), and long_freewheel_window reran it six times one after another. The whole-macro
   benches held the step near 1.3 ns through the on_detector's regeneration, over half of a system run's held
   steps, and the offset bench held it near 1 ns through its two slow ramps. Fix: the sequencer bench holds near
   2 ns only through each flyback and its low-side window (9810 steps), the regeneration is held near 5 ns by a
   12.5 MHz sine while the 50 MHz hold from the on-event on is as before, the offset bench's slow ramps are held
   near 3.5 ns and the reference bench's burst near 2 ns, the low-side window has a row for each supply so that its
   fault reruns three runs, and the reference bench runs tt at 3.0 V once. Unlike the 12 ns hold tried before, no
   step from the on-event to 0.5 us after the opening exceeds 3 ns. Old against new hold, ``signoff sim`` without
   mismatch: flyback at tt and 3.0 V 7.05 % and 7.01 % of T/4 (90.211 % both), at slow and 2.5 V 7.92 % and 7.89 %
   (91.127 % both); system at tt and 3.0 V the same five closings within 0.3 us, 6.73 % to 7.04 % and 6.79 % to
   7.01 %, 303.97 pJ and 303.96 pJ, and a quiescent current of 1.127 nA and 1.168 nA, a figure already known to move
   with the step; sequencer at tt and 3.0 V 2.7552 us and 2.7551 us; offset at slow -3.144 mV and -3.139 mV.
   The planted fault on_event_held_low had not applied in that run either, since the sequencer's instance line that
   it edits had gained the vbn pin; the patch now carries it. The clean-clone CI run of commit cb5227c passed in
   5726 s, with 722 minutes of summed run time, the off_detector's spec check in 45 minutes.

Reference dead after a slow supply rise
   With the supply raised linearly over 10 ms or more the reference died while ok rose: 3 s after a 20 ms rise the
   iref deck read a tail of 0.0019 uA at tt and 3.0 V against 0.97 uA (the same in mismatch samples 1 and 2), and
   the whole macro after a 20 ms rise at slow and 2.5 V opened its first switch on the timeout, at +88.8 % of T/4.
   The start-up kick ended as soon as the mirror had charged its capacitor, at a supply of 0.75 V to 1.2 V, with
   scm lifted only to 0.58 V against 0.92 V at the working point. Below about 0.7 V the core charges scm's 4 pF
   by only 0.02 pA to 0.1 pA (a DC sweep with the kick held), so it sinks toward its leakage state instead, and ok,
   which waited only for the kick, rose at 10 ms. Fix: the kick's charger now reaches the kick capacitor through a
   pfet that a detector of scm turns on, two nfets against a pfet pull-up supplied from kickb, so the kick, which
   also holds ok low, lasts until scm, held near the supply, stands two thresholds up; it lets go at a supply of
   1.65 V to 2.36 V over the corners. Attempt 1, a pull-up of w=0.42 l=20: after a 1 s rise at fast the reference
   was dead again, because near 0.6 V of supply that pull-up was weaker than the nfets' leak at ff and 70 C and
   the charger ended the kick at 0.59 V. Attempt 2, hold devices on the kick node itself (an nfet gated by the
   detector, the same with its source at the diode node, a long pull-down gated by kickb): the kick stuck on after
   a 20 ms rise at fast, or still ended near 0.6 V after a 1 s rise, or never ended. Attempt 3, the pull-up of
   w=1 l=2, holds at 0.6 V: all seven rises from 10 us to 1 s at tt, slow and fast end at the settled tail of a
   step, and the 30 mismatch samples of each corner after a 20 ms rise settle within the 0.35 uA to 2.0 uA band
   (runs of the iref deck outside the sign-off). The rows reference_rise_tail, reference_rise_ok,
   reference_rise_ok_tail, startup_rise_timing and startup_rise_closing now hold the case. Two bench faults came
   first: under the iref bench's 5 ms cap alone a linear rise gave the truncation error nothing to act on, and the
   lowest tail after ok read 0.195 uA after a 1 s rise at tt against 0.899 uA with a 1 ms cap, so the step is now
   held near 0.25 ms through the rise; and the startup_rise bench's step hold read the undefined logic levels below
   about 1 V of supply as a flyback under way and held 1.5 ns steps through the rise, so it now sees the macro only
   from the end of the rise. With the longer kick ok rises earlier after a step, at 2.2 ms to 3.9 ms, and the tail
   then stands 41 % to 437 % above its settled value, against 15 % to 286 % before (reference_bias_error, pending;
   clean-clone CI runs of commits 68a7c8e and 79e0560).

Step hold lapsed in one flyback with the cap halved
   ``make halved`` on commit c93e9d7: the system bench at fast and 3.0 V with its cap halved took steps up to
   63.5 ns inside its third flyback, from about 1.15 us after the closing, against at most 4.8 ns in every other
   flyback of the eight runs. Its off-event and opening agree with the own-cap run within 0.2 ns, but the current
   peak is read 8.4 ns apart, 0.519 % of T/4 against the 0.5 % aim. A rerun with the hold's nodes saved shows its
   gate on throughout, while the steps grew from 4 ns to 9 ns after about 20 ns to 63.5 ns at 1.2 us, with the
   50 MHz grid sampled at unrelated phases: once a step passes about a quarter of the sine's period, the truncation
   error of the grid capacitor appears to be estimated from aliased samples and no longer binds the step. Not
   mended (pending step_hold_lapse).

Timeout before the off-event at ff, 0 C and 3.0 V
   The timeout's ramp was emptied by long nfets with their gates at vdd, in strong inversion, whose current follows
   mobility and supply: the timeout read 1.42 us at ff, 0 C and 3.0 V and 4.07 us at ss, 70 C and 2.5 V, nearly
   three to one, against a window of 1.85 us to 3.29 us and a quarter period of 1.65 us (``make timeouts``). The
   corners run ff only at 70 C, so the cold fast case was never run; there the flyback bench, now with a row at the
   fast corner's process and passives at 0 C and 3.0 V, saw its flyback ended by the timeout (timeouts 1, flyback
   1.436 us). Attempt 1: the timeout's ramp emptied through a 4.4 Mohm xhigh poly resistor (four 150 um segments
   of res_xhigh_po_0p35) below the same switch. Its exponential fall depends on vdd only through ln(vdd / trip) and
   the resistor's negative temperature coefficient offsets most of the trip's fall, so the timeout lay between
   1.90 us and 3.44 us over the ranges (2.09 us to 3.20 us at the corners), and the flyback bench at ff, 0 C and
   3.0 V opened on its off-event at 6.48 % of T/4. In the clean-clone CI run of that revision (commit e74b9d4,
   7923 s, exit 2) one mismatch sample of the flyback bench at slow and 2.5 V (sample 7) did not finish in 30
   minutes: its operating point put the resistor's inner
   node at -869 V and the switch's source at -1.1 V, so the ramp drained between flybacks. The kit's model scales
   the body by 1 - bp2 + bp2 sqrt(1 + (bq2 |V| Efac)^2), which falls through zero above about 1.3 kV a segment, so
   a chain held only by resistors has spurious solutions with negative resistance. With the switch moved below the
   chain, so that the idle chain has one end, a direct operating point at ff, 0 C and 2.5 V still put a node at
   -1.4e15 V. The attempt was withdrawn. Attempt 2: the ramp a gate-oxide capacitor emptied by a w=3 l=2 tap of
   vbn alone. The reference's current moves less over the ranges than a long nfet's at vdd, and an l=2 tap follows
   the reference's long devices over the corners better than an l=1 tap (1.38 to 1 against 1.77 to 1 in direct
   runs of the cell), so ``make timeouts`` gave 2.17 us to 2.98 us over the ranges and the cold fast flyback opened
   on its off-event. Its clean-clone CI run (commit c1d2cbc, stopped after 40 minutes) showed one flyback of each
   system run ended by the timeout: the second, about 30 ms after power-up, at 1.68 us at tt and 3.0 V and 1.64 us
   at slow and 3.0 V, just before the off-event. The reference's bias is then still above its settled value
   (reference_bias_error), which shortens that ramp; vbn was not saved in those runs. Fix (attempt 3): the timeout
   ends a flyback only once both the tap's ramp and the long-nfet ramp have run out. ``make timeouts`` gives
   2.17 us to 4.07 us over the ranges, above 3.29 us only at ss and 2.5 V from 27 C up, and 2.50 us to 3.02 us at
   the corners. The flyback bench at ff, 0 C and 3.0 V opens on its off-event at 6.47 % of T/4 with no timeout.

Timeout before the off-event while the bias settles after power-up
   At ff, 0 C and 3.0 V with resistors and capacitors low, the first flyback after a 20 ms supply rise ended on the
   timeout 1.43 us after the closing, before its off-event, and passed 87.41 % of Cs's energy to Cres
   (startup_rise_cold_efficiency); a system run from a step of the supply there had two of its five flybacks ended
   by the timeout, the second, 29.5 ms in, at -5.58 % of T/4.
   While the reference's bias still overshoots, the tap's ramp runs out early and the timeout rests on its
   long-nfet ramp, a mim capacitor emptied by long nfets at vdd: 1.42 us there and 4.07 us at ss, 70 C and 2.5 V,
   2.9 to 1 against the 1.78 to 1 of the window. The same ramp made 1.3 times longer would have put the slow corner
   at 2.5 V at 3.9 us, past the 3.29 us of timeout_window. A gate-oxide capacitor on that ramp (cell runs outside
   the sign-off) left out the mim's corner spread, and with a pfet gate capacitor, which slows more of the swing at
   3.0 V than at 2.5 V, the ramp spreads 2.1 to 1. Fix: that ramp, sized for 1.87 us at ff, 0 C and 3.0 V. The
   flyback then opens on its off-event at 6.13 % of T/4 and passes 88.88 %, the system run has no timeout (6.37 %
   to 6.52 %), and with the bias settled the timeout lies between 2.17 us and 3.94 us, 2.52 us to 3.17 us at the
   corners (``make timeouts``).

Switch timing of an opening before the current peak
   switch_timing took the highest inductor current as the peak. A switch that the timeout opens early cuts the
   peak off, and the highest current is then the one at the opening, so the flyback above read +1.37 % of T/4.
   Fix: where the highest current lies within 50 ns of lx's fall, the peak is the one that the resonance of L and
   Cs would have reached, from the current and its slope just before; that flyback reads -9.64 %.
