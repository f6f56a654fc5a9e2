# Synchronous piezo rectifier for SKY130

A full-wave active-diode bridge for a self-powered vibration sensor. It turns
the current of a thin-film PZT harvester (50 uA peak at 500 Hz, 2 nF, 1 Mohm)
into a DC rail of 1.2 to 1.8 V across 0 to 70 C, on 1.8 V devices of the
SKY130 kit. Two PMOS forward switches and two NMOS clamp switches are each
closed by their own continuous-time common-gate comparator with a 4-bit
offset trim. A passive bridge of low-threshold devices charges the rail from
0 V until a beta-multiplier bias wakes the comparators, and its forward
devices are cut off the terminals once `ready` is asserted. The trim pins are
decoded with bit 3 low-active, so a part with every pin low runs at mid
code 8.

```
            ina ──┬─ forward_core a* (comparator, trim DAC, PMOS) ── vrect
   piezo          │    └─ forward_driver a (one-shot, interlock, gate drive)
  Ip, Cp, Rp      ├─ clamp_core a*   (comparator, trim DAC, NMOS) ─── pgnd
                  │    └─ clamp_driver a
            inb ──┼─ forward_core b*, forward_driver b ──────────── vrect
                  ├─ clamp_core b*, clamp_driver b ──────────────── pgnd
                  └─ coldstart_bridge* (4 diode-connected LVT devices, forward pair cut by ready)

   vrect ── 20 pF MIM ── 470 nF + 1 ohm (board) ── load
   bias* (beta multiplier, start-up, ready) ── en, vdd, vss

   * drawn in layout/ and simulated from its extraction
```

## Results

The figures below come from the final clean-clone CI run under "CI time",
of the commit "Wait 150 us for the drawn bias in the block runs and
fixtures, rerun the crossings, and record the drawn blocks in the README,
datasheet, review and notes", unless a row names another run. In that run
the forward cores, the clamp cores, the bias and the passive bridge are
simulated from their drawn layout, extracted by Magic with its parallel
units merged, and the four drivers from their schematic.

The rated point at tt (1.5 V, 27 C) is given below.

| Figure | Drawn blocks extracted | Limit | Bench |
|---|---|---|---|
| Efficiency, rated source into 60 kohm, after trim | 93.03 % | at least 70 % (stretch 80 %) | `rated` |
| Rail, rail settled to its own level | 1.4451 V | 1.2 to 1.8 V | `rated` |
| Remaining rail drift a cycle | 0.13 mV | under 1 mV | `rated` |
| Time points a steady-state cycle | 988 | about 1,000 | `rated` |
| Reverse charge, sum over the conduction paths | 0.0095 % | at most 2 % | `rated` |
| Rail after cold start into 60 kohm, 100 ms | 1.4238 V | 1.2 to 1.8 V | `typical` |
| Quiescent current at 1.8 V | 0.875 uA | at most 1.5 uA | `quiescent` |

Across the three corners (tt at 1.5 V and 27 C, slow at ss, 1.2 V and 0 C
with high R and C, fast at ff, 1.8 V and 70 C with low R and C) the same
run gave the worst figures below.

| Figure | Worst, drawn blocks extracted | Where | Limit | Bench |
|---|---|---|---|---|
| Efficiency with the rail held at 1.2 V and 1.8 V, after trim | 90.58 % | slow, 1.2 V | at least 55 % | `efficiency` |
| Reverse charge, sum over the conduction paths, after trim | 1.747 % | fast, 1.8 V | at most 2 % | `efficiency` |
| Rail, rated source into 60 kohm | 1.4330 V to 1.4476 V | fast, slow | 1.2 to 1.8 V | `rated` |
| Gate edges of every switch a cycle | 2 | every corner and rail | exactly 2 | `efficiency` |
| Passive rail from 0 V into 120 kohm | 1.300 V at the stop | slow | at least 1.2 V | `coldstart` |
| Takeover from 0 V into 120 kohm | every switch, once a cycle | slow | once a cycle | `coldstart` |
| Bias loop gain margin | 7.08 dB | fast | above 0 dB | `bias_loop` |
| Late clamp released by its twin, lag to its partner | 0 held cycles, 0.008 us | fast | 0 cycles, 1 us | `twin_release` |

The reverse charge is the sum of the backward charge of each conduction
path (each forward switch, each clamp and the passive bridge), read by an
ammeter on every conduction device in a copy of the netlist that the bench
writes. In the worst case 1.503 % of it is leakage of the passive bridge
from the rail into the low terminal, and the rail pin, which nets that
leak against the other terminal's forward current, reads 0.339 %. The
drawn bridge leaks more than its schematic did (design note 1.36).

The bridge must start into every load that holds the rail inside its range
once active. The rows below cover start-up and the weak source, from the
same run.

| Figure | Drawn blocks extracted | Where | Limit | Bench |
|---|---|---|---|---|
| Wake level of the bias on `vdd` | 1.026 V, 0.977 V, 0.896 V | slow, tt, fast | at most 1.04 V | `bias_startup` |
| Start from 0 V into 48 kohm: `ready` at, highest rail | 1.016 V, 1.211 V | slow | rail at least 1.2 V, every switch once a cycle | `heavy_start` |
| Restart after a 20 ms source gap: lowest rail, `ready` fell and rose | 0.695 V and 0.697 V, both | tt, slow | `ready` falls and rises, every switch once a cycle | `restart` |
| Every trim pin low, 15 uA source, rail held at 1.4 V | 2 gate edges a cycle | every corner | exactly 2 | `unprogrammed_weak` |
| Every comparator at code 0, 15 uA source, rail held at 1.4 V | 0 gate edges, pair held closed | tt | exactly 2 (open) | `latest_codes_weak` |

The heaviest load into which the bridge starts from 0 V is 45.0 kohm at
slow, 41.5 kohm at tt and 36.7 kohm at fast, and the load that holds 1.2 V
once active at slow is 47.4 kohm (`make start-load`, run outside CI on the
commit "Simulate each drawn block from its extraction with the parallel
units merged, and plant the layout slips in the block configurations",
whose circuits and benches of the whole rectifier are those of the CI
run).

Mismatch is run at tt over 20 fixed seeds in one-core fixtures, each seed
in one run that holds the trim procedure and every threshold reading. The
figures below are from the same run. The static trip point and the
turn-off delay are means over both comparators of a type.

| Figure, drawn blocks extracted | Forward a | Forward b | Clamp a | Clamp b | Limit |
|---|---|---|---|---|---|
| Offset sigma before trim | 1.57 mV | 2.16 mV | 1.05 mV | 0.88 mV | reported |
| Sigma over the trim half range | 0.111 | 0.152 | 0.100 | 0.084 | at most 0.25 |
| Largest trimmed turn-off threshold, any comparator and seed | 2.10 mV (forward a, seed 19) | | | | at most 3 mV |
| Static trip point after trim, mean | +0.50 mV | | +0.53 mV | | |
| Turn-off delay at the rated slope, mean | 4.05 us | | 3.36 us | | |

The clamp's turn-off delay rose from 1.59 us on the schematic to 3.36 us
on the extraction, which the trim takes up.

Four blocks are drawn by hand-placed gdstk scripts in `layout/` and signed
off on their own, each in its configuration in `signoff/` with its locked
row, on Magic's extraction as it is. The same run gave the figures below,
and the drawings are shown in `doc/`.

| Block | Magic DRC errors | netgen LVS | Area | Own row | Figure | Limit |
|---|---|---|---|---|---|---|
| `forward_core` | 0 | match | 1115 um2 (48.6 x 23.0 um) | trimmed threshold in a half-bridge fixture, 20 seeds, tt | 1.64 mV worst (seed 5) | at most 3 mV |
| `clamp_core` | 0 | match | 1047 um2 (48.3 x 21.7 um) | as above | 0.96 mV worst (seed 19) | at most 3 mV |
| `bias` | 0 | match | 6514 um2 (138.6 x 47.0 um) | start-up on supply ramps of 20 ms and 10 us, every corner | starts; wake 1.023, 0.977, 0.896 V (slow, tt, fast) | starts |
| `coldstart_bridge` | 0 | match | 832 um2 (29.3 x 28.4 um) | passive rail from 0 V into 120 kohm, bridge alone, slow | 1.300 V at the stop, 32.7 ms | at least 1.2 V |

The estimated wire loads of the nets of the drawn blocks are no longer in
the top, so the routes between blocks are in no figure until the top is
drawn. With them put back, `rated` at tt moved by 0.0006 points (review
row R21).

The loss model (`model/`) takes its parameters from block runs at the
same corner and predicts the rated point at tt as below, beside a
transistor run of the whole rectifier at the codes that the model's own
trim picked (bench `model`, in the same run).

| Figure | Model | Transistors, drawn blocks extracted | Limit |
|---|---|---|---|
| Efficiency | 93.42 % | 93.03 % | within 3 points of each other |
| Rail | 1.457 V | 1.445 V | |
| Trim codes (forward a, b, clamp a, b) | 8, 8, 8, 8 | accepted, no miss | no miss (stretch) |

The datasheet is `doc/datasheet.rst`. Its curves were made on the commit
named above, with the drawn blocks extracted, by the steps of
`make datasheet` (`model_curves` at tt, slow and fast, the 20-seed offset
run and the cold start at tt, each run in its own clone at once, then
`doc/plot_datasheet.py`).

Range crossings outside the sign-off corners (ss at 70 C and 1.2 V, ff at
0 C and 1.8 V, ff at 70 C and 1.2 V, and the resistor and capacitor corner
against the transistors) are recorded in `doc/corners.rst`, each with the
command that made it. They were run again outside CI (`make crossings`)
on the same commit as the start-up load study: 30 runs, 60 rows judged,
one missed. The drawn bias
wakes at 1.0436 V at ss, 1.2 V and 0 C with low resistors and capacitors,
over the 1.04 V of the project row `wake_level`, and the case is listed in
`signoff/pending`. The integration setting was checked against a run with
ten times tighter tolerances (`make reference`, outside CI) on the design
before the clamp cores, the bias and the bridge were drawn, and that
check was not repeated on this design.

Every row that is not met, and every part not built yet, is listed with its
reason in `signoff/pending`.

## Sign-off

The project needs the sign-off command `signoff`, which is installed on the
machine and is not part of this repository. It judges every row of
`signoff/rectifier.toml` and of the four block configurations
(`forward_core`, `clamp_core`, `bias` and `coldstart_bridge`) against the
locked limits. Its last line is the verdict, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is on the
pending list. The rectifier simulates the merged extraction that
`layout/merge_units.py` writes from `signoff extract`, which the
configuration names with its `extracted` key, and the block configurations
simulate Magic's netlist as it is.

Three planted faults, each a patch in `tests/faults/` that the sign-off
applies to a copy, check that the checks can fail. Each patches a layout
script, because a slip in a schematic of a drawn block would reach only
the reference of LVS (design note 1.37). The table below lists them with
the item that each must turn from passing to failing.

| Patch | Slip | Configuration | Item that fails |
|---|---|---|---|
| `bias_startup_slip.patch` | start-up injector's gate wired to `vgn` in the drawn bias | `bias` | `bias_startup` at slow |
| `diode_column_typo.patch` | a diode column of the shared current array typed as a reference column | `clamp_core` | LVS |
| `swapped_steering_buses.patch` | the two trim steering buses of the forward core swapped | `forward_core` | LVS |

On Magic's extraction of the patched cores, outside CI, the diode column typo
also raised the quiescent current to 1.87 uA at 1.8 V and tt.

## Use

The commands below build and check the design.

| Command | What it does |
|---|---|
| `.ci/run` | installs the Python packages, runs the tests (`python3 -m pytest`), draws and extracts the four drawn blocks, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |
| `make typical` | the whole rectifier from cold start into the rated load at tt, after installing the Python packages and drawing the blocks |
| `make setup` | installs numpy, pytest, matplotlib and gdstk from PyPI once, which every target below does first |
| `make start-load` | the heaviest start-up load at tt, slow and fast, and the load that holds 1.2 V once active at slow, kept in `build/start_load/` |
| `make layout` | draws the forward core, clamp core, bias and passive bridge into `build/layout/`, extracts each (`signoff extract`) and writes the extraction with its parallel units merged into `build/merged/` |
| `make layout-plot` | redraws the four layout plots in `doc/` |
| `make signoff` | draws the blocks and signs off every configuration |
| `make corners` | the sign-off of every configuration, the range crossings and the reference run |
| `make crossings` | the range crossings alone, written to `doc/corners.rst` |
| `make reference` | the integration setting against its reference at tt, slow and fast |
| `make model` | the model bench with its curves and transistor end points at tt, slow and fast, kept in `build/model/` |
| `make datasheet` | the model, the 20-seed offset run, the cold start and the layout plots, then the datasheet's curves in `doc/` |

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
| `layout/` | the gdstk scripts of the forward core, clamp core, bias and passive bridge, their shared drawing and core parts, the unit merger and the plot script |
| `model/` | the loss and error model and its trim procedure |
| `tables/` | gm/ID and driver delay tables with their generator |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `doc/` | datasheet, design review, design notes, range crossings, plots and their scripts |
| `tests/` | tests of the measurement code, planted faults |

## CI time

`.ci/run` on a clean clone with an empty `HOME` and a read-only copy of
`shared/` beside it, measured with `/usr/bin/time`, took 16.4 minutes of
wall time and 80.8 CPU-minutes (4,805 s user and 43 s system) on 8 cores
for the commit named in "Results". The rectifier was signed off five jobs
at a time, with the four block configurations beside it on one job each.
It ended in `SIGNOFF OPEN`, with `latest_codes_weak_release` as the only
failing row, which is on the pending list, and the four block
configurations ended in `SIGNOFF PASS`. The table below splits the run's
time by bench. Each figure is the sum of the wall times of the bench's
runs, read from the run folders, and each run holds one thread, so the sum
stands for its CPU time.

| Work | Minutes |
|---|---|
| `offset`, 20 seeds in one-core fixtures at tt | 15.5 |
| `typical` at tt and fast | 13.0 |
| `efficiency` at 3 corners and 2 rails | 12.8 |
| `rated` at 3 corners | 9.7 |
| `heavy_start` at slow | 6.1 |
| `core_trim` of the clamp core and of the forward core, 20 seeds each | 8.6 |
| `model` at tt | 3.9 |
| `coldstart` at slow | 3.4 |
| `restart` at tt and slow | 2.9 |
| fixed-code, unequal-terminal, twin-release and weak-source benches | 7.8 |
| `quiescent`, bias benches, the bridge, planted faults, tests, layout, DRC, LVS and extraction | under 1 |

The rectifier simulates each drawn block from its extraction with the
parallel units merged (design note 1.38). With Magic's netlists as they
are, one run of every configuration took 255 CPU-minutes. `CI_JOBS` sets
the number of jobs. On 2 cores the run is expected to take about
45 minutes.
