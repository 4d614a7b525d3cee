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
The benches in `benches/` are plain ngspice decks. `doc/datasheet.rst` describes the macro, `doc/design_review.rst`
the faults found in its plan and the runs that cover them, and `doc/failures.rst` the design failures met.

## Results

All figures come from one `signoff run signoff/harvester.toml` of this revision on the schematic (no block is drawn
yet), with the corners of the locked limits: tt (tt, 3.0 V, 27 C), slow (ss, 2.5 V, 0 C) and fast (ff, 3.0 V, 70 C).
Rows at 2.5 V and 3.0 V were run at both supplies at every corner.

| row | limit | tt | slow | fast | status |
|---|---|---|---|---|---|
| first flyback from Vres = Vs = 2.5 V (ms) | at most 20 | 15.6 | 17.8 | 14.3 | met |
| highest Vs during start-up (V) | at most 5.0 | 4.00 | 3.99 | 3.99 | met |
| net gain over five flybacks from 3.0 V (pJ) | at least 0 | 420 | 360 | 229 | met |
| switch opening from the current peak (% of T/4) | -12 to 12 | 1.0 to 8.5 | 6.1 to 7.0 at 3.0 V, no value at 2.5 V | 0.2 to 6.8 at 3.0 V, no value at 2.5 V | open at 2.5 V |
| quiescent current at 3.0 V (nA) | at most 0.6 | 0.82 | | | missed |
| flyback efficiency at 2.5 V and 3.0 V (%) | at least 88 | 91.1, 91.2 | 91.8, 92.1 | 85.7, 87.6 | missed at fast |
| on-event ratio, 30 samples | 1.536 to 1.664 | 1.500 to 1.632 | 1.572 to 1.638 | 1.500 to 1.614 | missed: 7 false sets |
| detector offset, mean and 3 sigma of 30 samples (mV) | -80 to 80 | -13.0 to 13.3 | -12.9 to 13.0 | -11.4 to 16.6 | met on the schematic |
| detector response at 1.5 V/us (ns) | at most 40 | 31.0 | 31.8 | 31.1 | met |
| pump alone from 2.5 V to 4.0 V (ms) | at most 19 | 15.4 | 17.4 | 14.2 | met |

The model and the sequencer's logic rows are not built yet. `signoff/pending` lists every open row with its
reason.

## Use

On a fresh machine of this project's kind, from the project's root:

| command | what it does |
|---|---|
| `make system` | the main job: five flybacks of the whole macro at the typical corner (`signoff sim`) |
| `make test` | the tests: the measurement code's unit tests, then `signoff run` on `signoff/harvester.toml` |

`bash .ci/run` installs what the tests need and runs `make test`, as CI does. On a clean clone of this revision
with 8 cores it took 40.8 minutes (2447 s), over the 30-minute aim. The 90 ratio and 90 offset mismatch runs take
most of it, and the reference's 333 devices most of each ratio run.

## Sign-off

The project needs the sign-off tool `signoff`, which is installed on the machine and is not part of this
repository. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failure is listed in `signoff/pending` with its reason. The limits of the specification are the locked file
`signoff/harvester.limits.toml`, which the project copies and never edits.
