# libflyback

libflyback is a self-sustaining SKY130 interface macro for a MEMS comb-drive electrostatic vibration harvester in a
battery-free condition-monitoring node. A double charge pump moves charge from the reservoir Cres onto the storage
capacitor Cs through two antiphase transducer capacitors. When Vs reaches 1.6 Vres, a high-side switch returns the
energy of Cs to Cres through an external 10 mH flyback inductor, and a bump circuit opens the switch again at the
inductor-current peak. All control runs from Cres, and every device is a 5 V g5v0d10v5 transistor, a kit junction
diode or a MIM capacitor.

```
            cv1   cv2                          lx
             |     |                           |          L 10 mH (external)
 vres ---+--[ pump ]--- vs --+--[ flyback_switch ]--+--/\/\/--+-- Cres
         |                   |    ^ drive   | fb    |         |
 vdd ----+---[ iref ]        +--[ on_detector ]     +--[ off_detector ]
             bias, ok              | on                  | off
                      [ sequencer ]<-----------------------+
```

The circuits are hand-written SPICE in `circuits/`, one block a file, and `circuits/harvester.spice` joins them.
The off_detector is also drawn, by `layout/off_detector.tcl` in Magic from the kit's device generators, and every
whole-circuit bench simulates its capacitance extraction. The benches in `benches/` are plain ngspice decks.
`doc/datasheet.rst` describes the macro, `doc/design_review.rst` the faults found in its plan and first circuit and
the runs that cover them, and `doc/failures.rst` the design failures met.

## Results

All figures come from one `bash .ci/run` on a clean clone of this revision (its `signoff run` of
`signoff/harvester.toml` and of `signoff/off_detector.toml`). The whole-circuit benches simulate the schematic of
every block except the off_detector, whose drawn layout is extracted (capacitance only) and put in its place. The
corners are those of the locked limits: tt (tt, 3.0 V, 27 C), slow (ss, 2.5 V, 0 C) and fast (ff, 3.0 V, 70 C).

| row | limit | tt | slow | fast | status |
|---|---|---|---|---|---|
| first flyback from Vres = Vs = 2.5 V (ms) | at most 20 | 15.97 | 18.30 | 14.55 | met |
| highest Vs during start-up (V) | at most 5.0 | 3.93 | 3.97 | 3.95 | met |
| false flybacks before the first at the trip | 0 | 1 | 1 | 1 | missed |
| net gain over five flybacks from 3.0 V (pJ) | at least 0 | no value | no value | no value | open |
| switch opening from the current peak, system (% of T/4) | -12 to 12 | no value | no value | no value | open |
| switch opening from the current peak, flyback bench at 2.5 V and 3.0 V (% of T/4) | -12 to 12 | 1.15, 1.16 | 9.05, 8.81 | 1.11, 1.23 | met |
| quiescent current at 3.0 V (nA) | at most 0.6 | no value | | | open |
| flyback efficiency at 2.5 V and 3.0 V (%) | at least 88 | 89.4, 86.9 | 90.9, 88.3 | 88.4, 86.3 | missed at 3.0 V |
| logic slack at 2.5 V and 3.0 V (ns) | at least 0 | | 2.82, 2.19 | -3.30, -3.16 | missed at fast |
| timeout after closing (us) | 1.85 to 3.29 | 2.59, 2.07 | 2.97, 2.32 | 2.47, 2.02 | met |
| low-side window (us) | 0.30 to 0.55 | 0.458, 0.350 | 0.534, 0.398 | 0.426, 0.336 | met |
| on-event ratio, 30 samples | 1.536 to 1.664 | 90 samples from 1.557 to 1.649 | | | met |
| recovery trip (Vs/Vres) | 1.664 to 1.767 | 1.743 | 1.753 | 1.745 | met |
| detector offset on the drawn block, mean and 3 sigma of 30 samples (mV) | -80 to 80 | no value (8 void) | no value (20 void) | no value (1 void) | open |
| detector response on the drawn block at 1.5 V/us (ns) | at most 40 | -8.5 (fires before the crossing) | no value | -24.4 | open at slow |
| pump alone from 2.5 V to 4.0 V (ms) | at most 19 | 15.38 | 17.44 | 14.24 | met |
| reference current at tt (pA) | at most 80 | 101.7 | | | missed |
| reference settling to 5 % (ms) | at most 5 | 27.1 | 27.1 | 27.1 | missed |

The system bench gives no value in this revision: its post refuses every run, because the drawn detector's reset
net falls in the same step as the switch closes instead of before it (`doc/failures.rst`). The model and the
sequencer's logic rows are not built yet. `signoff/pending` lists every open row with its reason.

## Use

On a fresh machine of this project's kind, from the project's root:

| command | what it does |
|---|---|
| `make system` | the main job: builds the layout, then runs the whole macro from Vres = Vs = 3.0 V to the phase zero after its fifth flyback at the typical corner (`signoff sim ... system --corner tt`) |
| `make test` | the tests: the measurement code's unit tests, the layout, then `signoff run` on each configuration in `signoff/` |
| `make layout` | draws the off_detector into `build/layout/off_detector.gds` |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges, outside CI |

`make system` prints each figure of the system bench (net gain, switch timing of each flyback, quiescent current,
timeouts, the inductor current at low-side turn-off, V(lx) - V(vs), the highest Vs, the divider mid-node difference)
and then one line per row of the configuration that it feeds, met or missed. It runs the system bench at 2.5 V and 3.0 V in parallel, about 10 to 15 minutes.
Its exit status is 0 when every row that it prints is met, and 1 (make's Error 1) when one is missed or has no
value, as in this revision, whose system post refuses the run (see Results).

`bash .ci/run` installs what the tests need and runs `make test`, as CI does. The clean-clone run of this revision took 4953 s (82.6 minutes) on 8 cores, over the 30-minute aim: the harvester's spec check took 42.5 minutes (2552 s) and its planted faults 31.2 minutes (1874 s), most of it in flyback benches of about 8 to 10 minutes each with their 100 ns step cap.

## Sign-off

The project needs the sign-off tool `signoff`, which is installed on the machine and is not part of this
repository. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failure is listed in `signoff/pending` with its reason. The limits of the specification are the locked files
`signoff/harvester.limits.toml` (the whole macro, kind models) and `signoff/off_detector.limits.toml` (the drawn
off_detector, kind analog), which the project copies and never edits.

The stock OpenROAD flow is not run. The kit here has no 5 V standard cells, and its 1.8 V cells leak more than the
whole quiescent budget (the kit's Liberty gives a sky130_fd_sc_hd__inv_1 7.6 nW at ff, 100 C and 1.95 V), so the
sequencer is hand-drawn transistors and logic_slack judges its timing on them.
