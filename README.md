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
of the commit "Take the twin-release lag as printed, drop the weak-source
lock row that now passes, and list the CI time over its CPU budget",
unless a row names another run. In that run
the forward cores, the clamp cores, the bias and the passive bridge are
simulated from their drawn layout, extracted by Magic with its parallel
units merged, and the four drivers from their schematic.

The rated point at tt (1.5 V, 27 C) is given below.

| Figure | Drawn blocks extracted | Limit | Bench |
|---|---|---|---|
| Efficiency, rated source into 60 kohm, after trim | 93.24 % | at least 70 % (stretch 80 %) | `rated` |
| Rail, rail settled to its own level | 1.4477 V | 1.2 to 1.8 V | `rated` |
| Remaining rail drift a cycle | 0.06 mV | under 1 mV | `rated` |
| Time points a steady-state cycle | 1,048 | about 1,000 | `rated` |
| Reverse charge, sum over the conduction paths | 0.0005 % | at most 2 % | `rated` |
| Rail after cold start into 60 kohm, 100 ms | 1.4266 V | 1.2 to 1.8 V | `typical` |
| Quiescent current at 1.8 V, terminals held at the rail and `pgnd` | 1.087 uA | at most 1.5 uA | `quiescent` |
| Control current, averaged over the rated cycles | 0.903 uA (0.801 from `vdd`, 0.102 from the terminals) | reported | `rated` |

Across the three corners (tt at 1.5 V and 27 C, slow at ss, 1.2 V and 0 C
with high R and C, fast at ff, 1.8 V and 70 C with low R and C) the same
run gave the worst figures below.

| Figure | Worst, drawn blocks extracted | Where | Limit | Bench |
|---|---|---|---|---|
| Efficiency with the rail held at 1.2 V and 1.8 V, after trim | 90.71 % | slow, 1.2 V | at least 55 % | `efficiency` |
| Reverse charge, sum over the conduction paths, after trim | 0.134 % | fast, 1.8 V | at most 2 % | `efficiency` |
| Rail, rated source into 60 kohm | 1.4467 V to 1.4497 V | fast, slow | 1.2 to 1.8 V | `rated` |
| Gate edges of every switch a cycle | 2 | every corner and rail | exactly 2 | `efficiency` |
| Passive rail from 0 V into 120 kohm | 1.300 V at the stop | slow | at least 1.2 V | `coldstart` |
| Takeover from 0 V into 120 kohm | every switch, once a cycle | slow | once a cycle | `coldstart` |
| Bias loop gain margin | 7.08 dB | fast | above 0 dB | `bias_loop` |
| Late clamp released by its twin, lag to its partner | 0 held cycles, 0.0001 us | fast | 0 cycles, 1 us | `twin_release` |

The reverse charge is the sum of the backward charge of each conduction
path (each forward switch, each clamp and the passive bridge), read by an
ammeter on every conduction device in a copy of the netlist that the bench
writes. In the worst case the four switches carry 0.033 % each and the
passive bridge 0.0037 %, because its forward devices are cut off the
terminals once `ready` is high (design note 1.43). Before that cut the
bridge alone took 1.503 %. The rail pin, which nets the leaks against the
other terminal's forward current, reads 0.065 %.

The quiescent bench drives each terminal straight from a source, the high
one at the rail and the low one at `pgnd`, then swapped, and counts only
the drawn part of the current of `vdd`, the rail and each terminal, so the
current that a clamp comparator pushes into its low terminal is never
subtracted. The control current beside it is averaged over the rated
cycles at tt from ammeters on `vdd` and on the comparators' terminal
branches, in the copy of the netlist that `rated` writes.

The bridge must start into every load that holds the rail inside its range
once active. The rows below cover start-up and the weak source, from the
same run.

| Figure | Drawn blocks extracted | Where | Limit | Bench |
|---|---|---|---|---|
| Wake level of the bias on `vdd` | 0.996 V, 0.943 V, 0.851 V | slow, tt, fast | at most 1.04 V | `bias_startup` |
| Start from 0 V into 48 kohm: `ready` at, highest rail | 0.985 V (42.0 ms), 1.212 V | slow | rail at least 1.2 V, every switch once a cycle | `heavy_start` |
| Restart after a 20 ms source gap: lowest rail, `ready` fell and rose | 0.697 V and 0.699 V, both | tt, slow | `ready` falls and rises, every switch once a cycle | `restart` |
| Every trim pin low, 15 uA source, rail held at 1.4 V | 2 gate edges a cycle | every corner | exactly 2 | `unprogrammed_weak` |
| Every comparator at code 0, 15 uA source, rail held at 1.4 V | 2 gate edges a cycle, 29 % back in each switch | tt | exactly 2 | `latest_codes_weak` |

The heaviest load into which the bridge starts from 0 V is 42.62 kohm at
slow, 38.73 kohm at tt and 33.32 kohm at fast, and the load that holds
1.2 V once active at slow is 47.4 kohm, so the heaviest start at slow is
11 % heavier (goal at least 10 %). These come
from `make start-load` outside CI, run one corner at a time with
`signoff sim benches/studies.toml start_load --corner C` on the circuits
of the CI run (the held load on the bias branch, commit "Run the active
bridge on a held rail down to the sleep level in the start-load study").
The study's sleep run holds the rail 50 mV over the wake level and takes
it down at 10 mV/ms, and every switch closes and opens once a cycle until
`ready` falls at the sleep level.

Mismatch is run at tt over 20 fixed seeds in one-core fixtures, each seed
in one run that holds the trim procedure and every threshold reading. The
figures below are from the same run. The static trip point and the
turn-off delay are means over both comparators of a type.

| Figure, drawn blocks extracted | Forward a | Forward b | Clamp a | Clamp b | Limit |
|---|---|---|---|---|---|
| Offset sigma before trim | 2.01 mV | 2.10 mV | 0.93 mV | 0.85 mV | reported |
| Sigma over the trim half range | 0.202 | 0.208 | 0.167 | 0.150 | at most 0.25 |
| Largest trimmed turn-off threshold, any comparator and seed | 0.746 mV (forward b, seed 2) | | | | at most 3 mV |
| Step at the kept code, largest | 1.618 mV | 1.701 mV | 0.839 mV | 0.879 mV | bounds the residual |
| Static trip point after trim, mean | +0.53 mV | | +0.32 mV | | |
| Turn-off delay at the rated slope, mean | 6.69 us | | 6.55 us | | |

The trim units are now series pairs of W 0.74 / L 4 um, with nominal steps
of 1.33 mV (forward) and 0.75 mV (clamp), so the trim half range is about
10 mV and 5.6 mV and the sigma over it rose towards its limit (design note
1.44). The turn-off delay rose from 4.05 and 3.36 us with these units and
the drivers' first stages at L 8 um (design note 1.41), and the trim takes
it up.
The trim-step study (`make trim-steps`, outside CI, 200 copies of each
core type at tt on the merged extraction, commit "Merge branch
'margin-dac'") puts the largest step, from code 7 to 8, at 2.406 mV at
4.5 sigma for the forward core (goal at most 2.5 mV) and 1.252 mV for the
clamp core, against 3.54 mV reached by the old forward step in 20 seeds.

Four blocks are drawn by hand-placed gdstk scripts in `layout/` and signed
off on their own, each in its configuration in `signoff/` with its locked
row, on Magic's extraction as it is. The same run gave the figures below,
and the drawings are shown in `doc/`.

| Block | Magic DRC errors | netgen LVS | Area | Own row | Figure | Limit |
|---|---|---|---|---|---|---|
| `forward_core` | 0 | match | 1331 um2 (58.0 x 23.0 um) | trimmed threshold in a half-bridge fixture, 20 seeds, tt | 0.957 mV worst (seed 19) | at most 3 mV |
| `clamp_core` | 0 | match | 1251 um2 (57.7 x 21.7 um) | as above | 0.524 mV worst (seed 12) | at most 3 mV |
| `bias` | 0 | match | 6792 um2 (138.6 x 49.0 um) | start-up on supply ramps of 20 ms and 10 us, every corner | starts; wake 0.996, 0.943, 0.851 V (slow, tt, fast) | starts |
| `coldstart_bridge` | 0 | match | 1023 um2 (29.3 x 34.9 um) | passive rail from 0 V into 120 kohm, bridge alone, `ready` low, slow | 1.300 V at the stop, 32.9 ms | at least 1.2 V |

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
| Efficiency | 93.55 % | 93.24 % | within 3 points of each other |
| Rail | 1.458 V | 1.448 V | |
| Trim codes (forward a, b, clamp a, b) | 8, 8, 9, 9 | accepted, no miss | no miss (stretch) |

The datasheet is `doc/datasheet.rst`. Its curves were made by the steps of
`make datasheet` (`model_curves` at tt, slow and fast, the 20-seed offset
run and the cold start at tt, then `doc/plot_datasheet.py`) on the commit
"Wait 150 us for the drawn bias in the block runs and fixtures, rerun the
crossings, and record the drawn blocks in the README, datasheet, review
and notes", before the trim units, the bridge, the bias and the drivers
changed. They have not been remade, so they show the earlier design.

Range crossings outside the sign-off corners (ss at 70 C and 1.2 V, ff at
0 C and 1.8 V, ff at 70 C and 1.2 V, and the resistor and capacitor corner
against the transistors) are recorded in `doc/corners.rst`, each with the
command that made it. They were run again outside CI (`make crossings`)
on the commit "Merge branch 'margin-dac'", whose circuits and benches are
those of the CI run: 30 runs, 60 rows judged, none missed. The drawn bias
wakes at 1.0132 V at ss, 1.2 V and 0 C with low resistors and capacitors,
under the 1.04 V of the project row `wake_level`, and the reverse charge
at ff, 1.8 V and 70 C with high resistors and capacitors is 0.221 %. The integration setting was checked against a run with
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
| `make trim-steps` | the trim-step study, ten samples of 20 copies of each core at tt, and its summary |
| `make reference` | the integration setting against its reference at tt, slow and fast |
| `make model` | the model bench with its curves and transistor end points at tt, slow and fast, kept in `build/model/` |
| `make datasheet` | the model, the 20-seed offset run, the cold start and the layout plots, then the datasheet's curves in `doc/` |

`.ci/run` and `make` need ngspice, the SKY130 kit under `$PDK_ROOT` and
`signoff` on the machine, and install numpy, pytest, matplotlib and gdstk
from PyPI. On a fresh clone with an empty `HOME`, `make typical` ran to its
figures in 9.7 minutes (commit "Record the final CI run, the trim-step
study, the start-load study and the margins of R22 to R26 in the README,
datasheet, review and notes", rail 1.4266 V and takeover met).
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
`shared/` beside it, measured with `/usr/bin/time`, took 26.8 minutes of
wall time and 129.6 CPU-minutes (7,714 s user and 59 s system) on 8 cores
for the commit named in "Results". Both are over the budget of 25 minutes
and 110 CPU-minutes, and the item stands in `signoff/pending`
(`ci_cpu_minutes`). The run before it, of the commit "Rerun the range
crossings on the merged margins, close the wake item at ss_rc_low, list
R25 as open, and enter R22 to R26 and their design notes", whose circuits
are the same, took 23.6 minutes and 114.7 CPU-minutes. The cause is the
series-pair trim units, which do not merge (design notes 1.44 and section
2). The rectifier was signed off five jobs at a time, with the four block
configurations beside it on one job each, and every configuration ended in
`SIGNOFF PASS`. The table below splits the run's time by bench. Each
figure is the sum of the wall times of the bench's runs, read from the run
folders, and each run holds one thread, so the sum stands for its CPU
time.

| Work | Minutes |
|---|---|
| `offset`, 20 seeds in one-core fixtures at tt | 28.6 |
| `efficiency` at 3 corners and 2 rails | 25.0 |
| `typical` at tt and fast | 20.9 |
| `rated` at 3 corners | 16.9 |
| `heavy_start` at slow | 7.1 |
| `core_trim` of the clamp core and of the forward core, 20 seeds each | 11.9 |
| `model` at tt | 5.3 |
| `coldstart` at slow | 4.2 |
| `restart` at tt and slow | 3.0 |
| fixed-code, unequal-terminal, twin-release and weak-source benches | 10.9 |
| `quiescent`, bias benches, the bridge, planted faults, tests, layout, DRC, LVS and extraction | under 2 |

The rectifier simulates each drawn block from its extraction with the
parallel units merged (design note 1.38). With Magic's netlists as they
are, one run of every configuration took 255 CPU-minutes. `CI_JOBS` sets
the number of jobs. On 2 cores the run is expected to take about
70 minutes, from its 130 CPU-minutes.
