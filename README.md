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

From one `bash .ci/run` on a clean clone of commit e01a5db (its `signoff run` of `signoff/harvester.toml` and of
`signoff/off_detector.toml`). The whole-circuit benches simulate the schematic of every block except the
off_detector, whose drawn layout is extracted (capacitance only) and put in its place. The corners are those of the
locked limits: tt (tt, 3.0 V, 27 C), slow (ss, 2.5 V, 0 C) and fast (ff, 3.0 V, 70 C). Every row with its worst
corner is in `doc/results.rst`, included by the datasheet. The last four rows of the table come instead from
`signoff sim` runs of the current revision, whose reference holds its operating point in every mismatch sample;
the detector response there is measured from the operating point, at the settled bias.

| row | limit | worst | where | status |
|---|---|---|---|---|
| first flyback from Vres = Vs = 2.5 V (ms) | at most 20 | 17.68 | slow | met |
| false flybacks before the first at the trip | 0 | 0 | every corner | met |
| net gain over five flybacks (pJ) | at least 0 | 91.0 | fast, 3.0 V | met |
| switch opening from the current peak, every system flyback (% of T/4) | -12 to 12 | 9.63 (30 values from 1.62) | fast, 3.0 V | met |
| flyback efficiency (%) | at least 88 | 89.48 | fast, 3.0 V | met |
| quiescent current (nA) | at most 0.6 | 0.96 | tt, 3.0 V | missed |
| logic slack (ns) | at least 0 | 1.90 | fast, 3.0 V | met |
| on-event ratio, 90 samples | 1.536 to 1.664 | 1.580 to 1.635 | every corner | met |
| low-side current at turn-off, system (uA) | at least 0 | -21.6 (one cut flyback) | fast, 3.0 V | missed |
| V(lx) - V(vs) after each system opening (V) | at most 0.3 | 0.65 (the same flyback) | fast, 3.0 V | missed |
| whole flyback over mismatch, 10 samples (% of T/4) | -12 to 12, no timeout, re-armed | 6.49 to 7.59, 0, every sample | slow, 2.5 V | met |
| detector offset on the drawn block, 30 samples (mV) | -80 to 80 | -17.4 to 20.5 (mean and 3 sigma) | tt, slow, fast | met |
| detector response on the drawn block (ns) | at most 40 | 37.96 | slow | met |
| reference current (pA) | at most 80 | 70.6 | tt | met |
| reference settling to 5 % (ms) | at most 5 | 206.1 | tt, 2.5 V | missed |
| settled tail current, 30 samples a corner (uA) | 0.35 to 2.0 | 0.54 to 1.58 | slow, fast | met |

The model and the sequencer's logic rows are not built yet. `signoff/pending` lists every open row with its reason.

## Use

On a fresh machine of this project's kind, from the project's root:

| command | what it does |
|---|---|
| `make system` | the main job: builds the layout, then runs the whole macro from Vres = Vs = 3.0 V to the phase zero after its fifth flyback at the typical corner (`signoff sim ... system --corner tt`) |
| `make test` | the tests: the measurement code's unit tests, the layout, then `signoff run` on each configuration in `signoff/` |
| `make layout` | draws the off_detector into `build/layout/off_detector.gds` |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges, outside CI |
| `make timeouts` | the sequencer bench at each corner's process and passives, at 0 C, 27 C and 70 C and at 2.5 V and 3.0 V, printing the timeout of each run, outside CI |
| `make float` | the ratio bench at tt and fast with Vs held at 1.5 Vres for 100 ms before its ramp, against the plain bench, outside CI |
| `make halved` | the system bench at tt, slow and fast at 3.0 V and at slow at 2.5 V, each with its own step cap and with the cap halved, and the table of their closings and timings (`doc/halved_step.rst`), outside CI |

`make system` prints each figure of the system bench (net gain, switch timing of each flyback, quiescent current,
timeouts, the inductor current at low-side turn-off, V(lx) - V(vs), the highest Vs, the divider mid-node difference)
and then one line per row of the configuration that it feeds, met or missed. It runs the system bench at 2.5 V and 3.0 V in parallel, about 10 to 15 minutes.
Its exit status is 0 when every row that it prints is met, and 1 (make's Error 1) when one is missed or has no
value. In the clean-clone CI run of commit e01a5db the tt system run at 3.0 V missed the quiescent current (see
Results), so it exits with 1.

`bash .ci/run` installs what the tests need and runs `make test`, as CI does. The CI run of commit 87fe55a when it
landed passed in 6832 s (114 minutes, against the 120-minute limit), and a clean-clone run of commit 79e0560 on 8
cores passed in 5440 s (91 minutes). CI stays over its 30-minute aim and its 3
hours of summed run time (`ci_time` in `signoff/pending`).

## Sign-off

The project needs the sign-off tool `signoff`, which is installed on the machine and is not part of this
repository. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failure is listed in `signoff/pending` with its reason. The limits of the specification are the locked files
`signoff/harvester.limits.toml` (the whole macro, kind models) and `signoff/off_detector.limits.toml` (the drawn
off_detector, kind analog), which the project copies and never edits.

The stock OpenROAD flow is not run. The kit here has no 5 V standard cells, and its 1.8 V cells leak more than the
whole quiescent budget (the kit's Liberty gives a sky130_fd_sc_hd__inv_1 7.6 nW at ff, 100 C and 1.95 V), so the
sequencer is hand-drawn transistors and logic_slack judges its timing on them.
