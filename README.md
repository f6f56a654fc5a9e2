# Synchronous piezo rectifier for SKY130

A full-wave active-diode bridge for a self-powered vibration sensor. It turns
the current of a thin-film PZT harvester (50 uA peak at 500 Hz, 2 nF, 1 Mohm)
into a DC rail of 1.2 to 1.8 V across 0 to 70 C, on 1.8 V devices of the
SKY130 kit. Two PMOS forward switches and two NMOS clamp switches are each
closed by their own continuous-time common-gate comparator with a 4-bit
offset trim. A passive bridge of low-threshold devices charges the rail from
0 V until a beta-multiplier bias wakes the comparators.

```
            ina ──┬─ forward_core a (comparator, trim DAC, PMOS) ── vrect
   piezo          │    └─ forward_driver a (one-shot, interlock, gate drive)
  Ip, Cp, Rp      ├─ clamp_core a   (comparator, trim DAC, NMOS) ─── pgnd
                  │    └─ clamp_driver a
            inb ──┼─ forward_core b, forward_driver b ──────────── vrect
                  ├─ clamp_core b, clamp_driver b ──────────────── pgnd
                  └─ coldstart_bridge (4 diode-connected LVT devices)

   vrect ── 20 pF MIM ── 470 nF + 1 ohm (board) ── load
   bias (beta multiplier, start-up, ready) ── en, vdd, vss
```

## Results

The figures below come from the clean-clone CI run of the commit "Run the
sign-off four jobs at a time to keep CI inside its CPU budget"
(`signoff run`), unless a row names another run. In that run the two forward cores are simulated
from their drawn and extracted layout and every other block from its
schematic. The schematic column comes from
`signoff sim signoff/rectifier.toml rated --corner tt --schematic` on the
same tree.

The rated point at tt (1.5 V, 27 C) is given below.

| Figure | Schematic | Forward cores extracted | Limit | Bench |
|---|---|---|---|---|
| Efficiency, rated source into 60 kohm, after trim | 93.12 % | 93.13 % | at least 70 % (stretch 80 %) | `rated` |
| Rail, rail settled to its own level | 1.4448 V | 1.4452 V | 1.2 to 1.8 V | `rated` |
| Remaining rail drift a cycle | 0.075 mV | 0.278 mV | under 1 mV | `rated` |
| Time points a steady-state cycle | 971 | 997 | at most 1,000 | `rated` |
| Reverse charge, rated point | 0.0017 % | | at most 2 % | `rated` |
| Rail after cold start into 60 kohm, 100 ms | | 1.4207 V | 1.2 to 1.8 V | `typical` |
| Quiescent current at 1.8 V | | 0.875 uA | at most 1.5 uA | `quiescent` |

Across the three corners (tt at 1.5 V and 27 C, slow at ss, 1.2 V and 0 C
with high R and C, fast at ff, 1.8 V and 70 C with low R and C) the same CI
run gave the worst figures below, with the forward cores extracted.

| Figure | Worst | Where | Limit | Bench |
|---|---|---|---|---|
| Efficiency with the rail held at 1.2 V and 1.8 V, after trim | 90.73 % | fast, 1.2 V | at least 55 % | `efficiency` |
| Reverse charge, after trim | 0.331 % | fast, 1.8 V | at most 2 % | `efficiency` |
| Rail, rated source into 60 kohm | 1.4289 V to 1.4502 V | fast, slow | 1.2 to 1.8 V | `rated` |
| Gate edges of every switch a cycle | 2 | every corner and rail | exactly 2 | `efficiency` |
| Passive rail from 0 V into 120 kohm | 1.300 V at the stop | slow | at least 1.2 V | `coldstart` |
| Takeover from 0 V into 120 kohm | every switch, once a cycle | slow | once a cycle | `coldstart` |
| Bias loop gain margin | 7.28 dB | fast | above 0 dB | `bias_loop` |
| Late clamp released by its twin, lag to its partner | 0 held cycles, 0.008 us | fast | 0 cycles, 1 us | `twin_release` |

Mismatch is run at tt over 20 fixed seeds, each seed in one run that holds
the trim procedure and every threshold reading. The figures below are from
the same CI run.

| Figure | Forward a | Forward b | Clamp a | Clamp b | Limit |
|---|---|---|---|---|---|
| Offset sigma before trim | 1.65 mV | 1.99 mV | 1.34 mV | 1.27 mV | reported |
| Sigma over the trim half range | 0.114 | 0.137 | 0.127 | 0.120 | at most 0.25 |
| Largest trimmed threshold, any comparator and seed | 1.65 mV (seed 18) | | | | at most 3 mV |

One forward core (comparator, local bias, trim DAC and power switch) is
drawn by `layout/forward_core.py` and signed off on its own in
`signoff/forward_core.toml`. The same CI run gave the figures below, and
the drawing is shown in `doc/forward_core_layout.png`.

| Figure | Value | Limit |
|---|---|---|
| Magic DRC errors | 0 | 0 |
| netgen LVS | match | match |
| Area | 1104 um2 (48 x 23 um) | |
| Trimmed threshold, extracted core in a half-bridge fixture, 20 seeds | 1.71 mV worst (seed 18) | at most 3 mV |

The loss model (`model/`) takes its parameters from block runs at the
same corner and predicts the rated point at tt as below, beside a
transistor run of the whole rectifier at the codes that the model's own
trim picked (bench `model`, in the same CI run).

| Figure | Model | Transistors, forward cores extracted | Limit |
|---|---|---|---|
| Efficiency | 93.53 % | 93.13 % | within 3 points of each other |
| Rail | 1.457 V | 1.445 V | |
| Trim codes (forward a, b, clamp a, b) | 8, 8, 8, 8 | accepted, no miss | no miss (stretch) |

The datasheet is `doc/datasheet.rst`, with its curves made by
`make model datasheet`.

Range crossings outside the sign-off corners (ss at 70 C and 1.2 V, ff at
0 C and 1.8 V, ff at 70 C and 1.2 V, and the resistor and capacitor corner
against the transistors) are recorded in `doc/corners.rst`, each with the
command that made it. The integration setting is checked against a run
with ten times tighter tolerances in section 2 of `doc/design_notes.rst`.

Every row that is not met, and every part not built yet, is listed with its
reason in `signoff/pending`.

## Sign-off

The project needs the sign-off command `signoff`, which is installed on the
machine and is not part of this repository. It judges every row of
`signoff/rectifier.toml` and `signoff/forward_core.toml` against the locked
limits. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is on the pending list.

Three planted faults, each a patch in `tests/faults/` that the sign-off
applies to a copy, check that the checks can fail. The table below lists
them with the row that each must turn from met to failing.

| Patch | Slip | Row that fails |
|---|---|---|
| `bias_startup_slip.patch` | start-up injector gate tied to its source | `bias_startup` at slow |
| `clamp_diode_units.patch` | clamp core's local bias diode entered with 2 units in place of 8 | `quiescent` |
| `swapped_steering_buses.patch` | the two trim steering buses of the drawn core swapped in the layout script | LVS of `forward_core` |

The clamp diode slip also moves the model. In a run of the `model` bench
at tt on a patched copy, outside CI, the quiescent current rose to 1.68 uA
at 1.8 V, the control loss from 1.18 to 2.18 uW, and the model efficiency
from 93.53 % to 90.59 % (transistors 89.16 %).

## Use

The commands below build and check the design.

| Command | What it does |
|---|---|
| `.ci/run` | installs the Python packages, runs the tests (`python3 -m pytest`), draws the forward core, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |
| `make typical` | the whole rectifier from cold start into the rated load at tt |
| `make layout` | draws the forward core into `build/layout/forward_core.gds` |
| `make layout-plot` | redraws `doc/forward_core_layout.png` |
| `make signoff` | draws the core and signs off both configurations |
| `make corners` | the sign-off of both configurations, the range crossings and the reference run |
| `make crossings` | the range crossings alone, written to `doc/corners.rst` |
| `make reference` | the integration setting against its reference at tt, slow and fast |
| `make model` | the model bench with its curves and transistor end points at tt, slow and fast, kept in `build/model/` |
| `make datasheet` | the model, the 20-seed offset run, the cold start and the layout plot, then the datasheet's curves in `doc/` |

`.ci/run` needs ngspice, the SKY130 kit under `$PDK_ROOT` and `signoff` on
the machine, and installs numpy, pytest, matplotlib and gdstk from PyPI.
`make tables` regenerates the gm/ID and delay tables, and `make coldstart`,
`make quiescent` and `make bias` run single benches. The trim codes are
pins, so the design has no logic block, and there is no RTL or OpenROAD
flow.

## Files

| Folder | Contents |
|---|---|
| `cells/` | one block a file: `forward_core`, `clamp_core`, `forward_driver`, `clamp_driver`, `bias`, `coldstart_bridge`, and the top `rectifier` |
| `benches/` | ngspice decks, command benches (trim, offset, core trim, reference, crossings), the piezo source and board, and the measurement code |
| `layout/` | the forward core's gdstk script and its plot |
| `model/` | the loss and error model and its trim procedure |
| `tables/` | gm/ID and driver delay tables with their generator |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `doc/` | datasheet, design review, design notes, range crossings, plots and their scripts |
| `tests/` | tests of the measurement code, planted faults |

## CI time

`.ci/run` on a clean clone with an empty `HOME`, measured with
`/usr/bin/time` for the commit named in "Results", took 35.9 minutes of
wall time and 130.4 CPU-minutes (7,786 s user and 40 s system) on 8 cores,
with the sign-off running four jobs at a time. Both configurations ended
in `SIGNOFF PASS`. The table below splits the CPU time by bench, from the
run folders of that run.

| Work | CPU-minutes |
|---|---|
| `offset`, 20 seeds at tt | 68.0 |
| `typical` at tt and fast | 17.0 |
| `efficiency` at 3 corners and 2 rails | 16.8 |
| `rated` at 3 corners | 12.1 |
| fixed-code, unequal-terminal and twin-release benches | 5.9 |
| `coldstart` at slow | 4.0 |
| `model` at tt | 3.0 |
| `core_trim`, 20 seeds of the extracted core | 2.9 |
| `quiescent`, bias benches and planted faults | 0.2 |
| tests, layout, DRC, LVS and extraction | 0.4 |

With eight jobs the same benches took 173 CPU-minutes in 28 minutes,
because eight parallel ngspice runs each cost about 1.5 times the CPU of a
run alone, against about 1.3 times for four (section 2 of
`doc/design_notes.rst`). `CI_JOBS` sets the number of jobs. On 2 cores the
run is expected to take about 65 minutes.
