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

RESULTS_TABLE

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
and then one line per row of the configuration that it feeds, met or missed. It takes SYSTEM_TIME on 8 cores.
Its exit status is 0 when every row that it prints is met at tt and 3.0 V, and 1 (make's Error 1) when one is
missed, as quiescent_current is now.

`bash .ci/run` installs what the tests need and runs `make test`, as CI does. CI_TIME

## Sign-off

The project needs the sign-off tool `signoff`, which is installed on the machine and is not part of this
repository. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failure is listed in `signoff/pending` with its reason. The limits of the specification are the locked files
`signoff/harvester.limits.toml` (the whole macro, kind models) and `signoff/off_detector.limits.toml` (the drawn
off_detector, kind analog), which the project copies and never edits.

The stock OpenROAD flow is not run. The kit here has no 5 V standard cells, and its 1.8 V cells leak more than the
whole quiescent budget (the kit's Liberty gives a sky130_fd_sc_hd__inv_1 7.6 nW at ff, 100 C and 1.95 V), so the
sequencer is hand-drawn transistors and logic_slack judges its timing on them.
