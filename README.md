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

RESULTS_TABLE

## Use

On a fresh machine of this project's kind, from the project's root:

| command | what it does |
|---|---|
| `make system` | the main job: five flybacks of the whole macro at the typical corner (`signoff sim`) |
| `make test` | the tests: the measurement code's unit tests, then `signoff run` on `signoff/harvester.toml` |

`bash .ci/run` installs what the tests need and runs `make test`, as CI does.

## Sign-off

The project needs the sign-off tool `signoff`, which is installed on the machine and is not part of this
repository. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failure is listed in `signoff/pending` with its reason. The limits of the specification are the locked file
`signoff/harvester.limits.toml`, which the project copies and never edits.
