# Synchronous piezo rectifier for SKY130

A full-wave active-diode bridge for a self-powered vibration sensor. It turns
the current of a thin-film PZT harvester (50 uA peak at 500 Hz, 2 nF, 1 Mohm)
into a DC rail of 1.2 to 1.8 V across 0 to 70 C, on 1.8 V devices of the
SKY130 kit. Two PMOS forward switches and two NMOS clamp switches are each
closed by their own continuous-time common-gate comparator with a 4-bit
offset trim. A passive bridge of low-threshold devices charges the rail from
0 V until a beta-multiplier bias wakes the comparators. The trim pins are
decoded with bit 3 low-active, so a part with every pin low runs at mid
code 8.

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
sign-off five jobs at a time with the longest project rows first and the
drawn core beside it; datasheet start-up, trim decoding and model
sections" (`signoff run`), unless a row names another run. The final
clean-clone CI run, of the commit "State the measured hysteresis beside
the wake stack", printed the same value for every row. In that run the
two forward cores are simulated from their drawn and extracted layout and
every other block from its schematic.

The rated point at tt (1.5 V, 27 C) is given below.

| Figure | Forward cores extracted | Limit | Bench |
|---|---|---|---|
| Efficiency, rated source into 60 kohm, after trim | 93.03 % | at least 70 % (stretch 80 %) | `rated` |
| Rail, rail settled to its own level | 1.4457 V | 1.2 to 1.8 V | `rated` |
| Remaining rail drift a cycle | 0.053 mV | under 1 mV | `rated` |
| Time points a steady-state cycle | 1,040 | about 1,000 | `rated` |
| Reverse charge, sum over the conduction paths | 0.0095 % | at most 2 % | `rated` |
| Rail after cold start into 60 kohm, 100 ms | 1.4241 V | 1.2 to 1.8 V | `typical` |
| Quiescent current at 1.8 V | 0.875 uA | at most 1.5 uA | `quiescent` |

Across the three corners (tt at 1.5 V and 27 C, slow at ss, 1.2 V and 0 C
with high R and C, fast at ff, 1.8 V and 70 C with low R and C) the same CI
run gave the worst figures below.

| Figure | Worst | Where | Limit | Bench |
|---|---|---|---|---|
| Efficiency with the rail held at 1.2 V and 1.8 V, after trim | 90.54 % | fast, 1.2 V | at least 55 % | `efficiency` |
| Reverse charge, sum over the conduction paths, after trim | 1.657 % | fast, 1.8 V | at most 2 % | `efficiency` |
| Rail, rated source into 60 kohm | 1.4306 V to 1.4501 V | fast, slow | 1.2 to 1.8 V | `rated` |
| Gate edges of every switch a cycle | 2 | every corner and rail | exactly 2 | `efficiency` |
| Passive rail from 0 V into 120 kohm | 1.300 V at the stop | slow | at least 1.2 V | `coldstart` |
| Takeover from 0 V into 120 kohm | every switch, once a cycle | slow | once a cycle | `coldstart` |
| Bias loop gain margin | 7.28 dB | fast | above 0 dB | `bias_loop` |
| Late clamp released by its twin, lag to its partner | 0 held cycles, 0.009 us | fast | 0 cycles, 1 us | `twin_release` |

The reverse charge is the sum of the backward charge of each conduction
path (each forward switch, each clamp and the passive bridge), read by an
ammeter on every conduction device in a copy of the netlist that the bench
writes. In the worst case 1.444 % of it is leakage of the passive bridge
from the rail into the low terminal, and the rail pin, which nets that
leak against the other terminal's forward current, reads 0.332 %.

The bridge must start into every load that holds the rail inside its range
once active. The rows below cover start-up and the weak source, from the
same run.

| Figure | Value | Where | Limit | Bench |
|---|---|---|---|---|
| Wake level of the bias on `vdd` | 1.013 V, 0.975 V, 0.905 V | slow, tt, fast | at most 1.04 V | `bias_startup` |
| Start from 0 V into 48 kohm: `ready` at, highest rail | 1.009 V, 1.212 V | slow | rail at least 1.2 V, every switch once a cycle | `heavy_start` |
| Restart after a 20 ms source gap: lowest rail, `ready` fell and rose | 0.695 V and 0.698 V, both | tt, slow | `ready` falls and rises, every switch once a cycle | `restart` |
| Every trim pin low, 15 uA source, rail held at 1.4 V | 2 gate edges a cycle | every corner | exactly 2 | `unprogrammed_weak` |
| Every comparator at code 0, 15 uA source, rail held at 1.4 V | 0 gate edges, pair held closed | tt | exactly 2 (open) | `latest_codes_weak` |

The heaviest load into which the bridge starts from 0 V is 44.4 kohm at
slow, 41.5 kohm at tt and 37.2 kohm at fast (`make start-load`, run outside
CI on the commit "Close the threshold-reading item on the fixture
evidence"), and the load that holds 1.2 V once active at slow is
47.2 kohm.

Mismatch is run at tt over 20 fixed seeds in one-core fixtures, each seed
in one run that holds the trim procedure and every threshold reading. The
figures below are from the same CI run. The static trip point and the
turn-off delay are means over both comparators of a type.

| Figure | Forward a | Forward b | Clamp a | Clamp b | Limit |
|---|---|---|---|---|---|
| Offset sigma before trim | 1.66 mV | 1.75 mV | 1.23 mV | 0.80 mV | reported |
| Sigma over the trim half range | 0.117 | 0.121 | 0.117 | 0.077 | at most 0.25 |
| Largest trimmed turn-off threshold, any comparator and seed | 1.53 mV (forward b, seed 11) | | | | at most 3 mV |
| Static trip point after trim, mean | +0.56 mV | | +0.37 mV | | |
| Turn-off delay at the rated slope, mean | 4.17 us | | 1.59 us | | |

One forward core (comparator, local bias, trim DAC and power switch) is
drawn by `layout/forward_core.py` and signed off on its own in
`signoff/forward_core.toml`. The same CI run gave the figures below, and
the drawing is shown in `doc/forward_core_layout.png`.

| Figure | Value | Limit |
|---|---|---|
| Magic DRC errors | 0 | 0 |
| netgen LVS | match | match |
| Area | 1115 um2 (48.6 x 23.0 um) | |
| Trimmed threshold, extracted core in a half-bridge fixture, 20 seeds | 0.86 mV worst (seed 7) | at most 3 mV |

The loss model (`model/`) takes its parameters from block runs at the
same corner and predicts the rated point at tt as below, beside a
transistor run of the whole rectifier at the codes that the model's own
trim picked (bench `model`, in the same CI run).

| Figure | Model | Transistors, forward cores extracted | Limit |
|---|---|---|---|
| Efficiency | 93.42 % | 93.03 % | within 3 points of each other |
| Rail | 1.457 V | 1.446 V | |
| Trim codes (forward a, b, clamp a, b) | 8, 8, 8, 8 | accepted, no miss | no miss (stretch) |

The datasheet is `doc/datasheet.rst`, with its curves made by
`make model datasheet`.

Range crossings outside the sign-off corners (ss at 70 C and 1.2 V, ff at
0 C and 1.8 V, ff at 70 C and 1.2 V, and the resistor and capacitor corner
against the transistors) are recorded in `doc/corners.rst`, each with the
command that made it. They were run again outside CI (`make crossings`)
on the commit "State that the four-job CI run shared the machine", whose
circuits are those of the CI run: 30 runs, 60 rows judged, none missed.
The integration setting is checked against a run with ten times tighter
tolerances (`make reference`, outside CI), repeated on this design: gate
edges within 0.036 us and efficiencies within 0.013 points at tt, slow and
fast (section 2 of `doc/design_notes.rst`).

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
at tt on a patched copy of the commit named in "Results", outside CI, the
quiescent current rose to 1.68 uA at 1.8 V, the control loss from 1.18 to
2.18 uW, and the model efficiency from 93.42 % to 90.48 % (transistors
89.02 %).

## Use

The commands below build and check the design.

| Command | What it does |
|---|---|
| `.ci/run` | installs the Python packages, runs the tests (`python3 -m pytest`), draws the forward core, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |
| `make typical` | the whole rectifier from cold start into the rated load at tt, after installing the Python packages and drawing the forward core |
| `make setup` | installs numpy, pytest, matplotlib and gdstk from PyPI once, which every target below does first |
| `make start-load` | the heaviest start-up load at tt, slow and fast, and the load that holds 1.2 V once active at slow, kept in `build/start_load/` |
| `make layout` | draws the forward core into `build/layout/forward_core.gds` |
| `make layout-plot` | redraws `doc/forward_core_layout.png` |
| `make signoff` | draws the core and signs off both configurations |
| `make corners` | the sign-off of both configurations, the range crossings and the reference run |
| `make crossings` | the range crossings alone, written to `doc/corners.rst` |
| `make reference` | the integration setting against its reference at tt, slow and fast |
| `make model` | the model bench with its curves and transistor end points at tt, slow and fast, kept in `build/model/` |
| `make datasheet` | the model, the 20-seed offset run, the cold start and the layout plot, then the datasheet's curves in `doc/` |

`.ci/run` and `make` need ngspice, the SKY130 kit under `$PDK_ROOT` and
`signoff` on the machine, and install numpy, pytest, matplotlib and gdstk
from PyPI. On a fresh clone with an empty `HOME`, `make typical` ran to its
figures in 9.1 minutes (commit "Name the commit of the crossing run and
state that the reference run was not repeated").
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
`/usr/bin/time`, took 21.9 minutes of wall time and 102.8 CPU-minutes
(6,125 s user and 41 s system) on 8 cores for the commit "State the
measured hysteresis beside the wake stack", and 22.3 minutes and
105.5 CPU-minutes for the commit named in "Results". The rectifier was
signed off five jobs at a time, with the drawn core's configuration beside
it on one job. It ended in `SIGNOFF OPEN`, with `latest_codes_weak_release`
as the only failing row, which is on the pending list, and `forward_core`
ended in `SIGNOFF PASS`. The table below splits the final run's time by
bench. Each figure is the sum of the wall times of the bench's runs, read
from the run folders, and each run holds one thread, so the sum stands for
its CPU time.

| Work | Minutes |
|---|---|
| `efficiency` at 3 corners and 2 rails | 19.6 |
| `offset`, 20 seeds in one-core fixtures at tt | 19.3 |
| `typical` at tt and fast | 18.9 |
| `rated` at 3 corners | 13.5 |
| `heavy_start` at slow | 7.7 |
| `model` at tt | 4.5 |
| `restart` at tt and slow | 4.0 |
| `coldstart` at slow | 3.8 |
| `core_trim`, 20 seeds of the extracted core | 3.4 |
| fixed-code, unequal-terminal, twin-release and weak-source benches | 9.1 |
| `quiescent`, bias benches, planted faults, tests, layout, DRC, LVS and extraction | 0.3 |

The run before it, of the commit "Add a make target for the start-up load
studies" with the same benches at four jobs in the old row order, took
122.2 CPU-minutes and 35.9 minutes. The heaviest start-up bench ran last
in it, and for its first 11 minutes it shared the machine with a
`model_curves` run outside CI, so its CPU time is not a clean measure. The rows of the longest project benches now come first, and
section 2 of `doc/design_notes.rst` gives the cost of parallel runs.
`CI_JOBS` sets the number of jobs. On 2 cores the run is expected to take
about 55 minutes.
