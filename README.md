# Synchronous piezo rectifier for SKY130

A full-wave active-diode bridge for a self-powered vibration sensor. It turns
the current of a thin-film PZT harvester (50 uA peak at 500 Hz, 2 nF, 1 Mohm)
into a DC rail of 1.2 to 1.8 V across 0 to 70 C, on 1.8 V devices of the
SKY130 kit. Two PMOS forward switches and two NMOS clamp switches are each
closed by their own continuous-time common-gate comparator with a 4-bit
offset trim. A passive bridge of low-threshold devices charges the rail from
0 V until a beta-multiplier bias wakes the comparators.

```
            ina ──┬──────────────────────────────────────────────┐
   piezo          ├─ forward_core a (comparator, trim, logic, PMOS) ── vrect
  Ip, Cp, Rp      ├─ clamp_core a   (comparator, trim, logic, NMOS) ── pgnd
                  │                                                │
            inb ──┼─ forward_core b ───────────────────────────── vrect
                  ├─ clamp_core b ─────────────────────────────── pgnd
                  └─ coldstart_bridge (4 diode-connected LVT devices)

   vrect ── 20 pF MIM ── 470 nF + 1 ohm (board) ── load
   bias (beta multiplier, start-up, ready) ── en, vdd, vss
```

## Results at typical

The table below gives the figures of the schematic (not an extracted layout)
at tt, 27 C. Each names the bench that made it, run by
`signoff sim signoff/rectifier.toml BENCH --corner tt` on the tree as
committed.

| Figure | Value | Limit | Bench |
|---|---|---|---|
| Rail after cold start into 60 kohm, mean of the last 2 cycles at 100 ms | 1.427 V | 1.2 to 1.8 V | `typical` |
| Efficiency, rated source into 60 kohm, after trim | 94.21 % | at least 70 % | `rated` |
| Rail, rated source into 60 kohm, after trim | 1.484 V | 1.2 to 1.8 V | `rated` |
| Reverse charge, rated point | 0.002 % | at most 2 % | `rated` |
| Gate edges of every switch per cycle | 2 | exactly 2 | `rated` |
| Trim codes (forward a, b; clamp a, b) | 8, 8, 8, 8 | 0 to 15 | `rated` |
| Quiescent current at 1.8 V | 0.668 uA | at most 1.5 uA | `quiescent` |
| Bias reference current | 70.9 nA | 60 to 80 nA | `bias_startup` |
| Wake level of `ready` | 1.084 V | 0.95 to 1.15 V | `bias_startup` |
| Bias loop gain margin | 7.95 dB | above 0 dB | `bias_loop` |

Across the three corners (tt at 1.5 V and 27 C, slow at ss, 1.2 V and 0 C,
fast at ff, 1.8 V and 70 C) the sign-off run of CI gave the worst figures
below, also from the schematic.

| Figure | Worst | Where | Limit | Bench |
|---|---|---|---|---|
| Efficiency with the rail held at 1.2 V and 1.8 V, after trim | 91.5 % | fast, 1.2 V | at least 55 % | `efficiency` |
| Reverse charge, after trim | 0.215 % | fast, 1.8 V | at most 2 % | `efficiency` |
| Rail, rated source into 60 kohm | 1.479 V | fast | 1.2 to 1.8 V | `rated` |
| Passive rail from 0 V into 120 kohm | 1.300 V at the stop | slow | at least 1.2 V | `coldstart` |
| Takeover from 0 V into 120 kohm | every switch, 10 cycles | slow | once a cycle | `coldstart` |
| Bias loop gain margin | 7.28 dB | fast | above 0 dB | `bias_loop` |

At 100 ms the rail still rises by 12 mV in 10 ms toward about 1.48 V, the
rated rail of the `rated` bench. The cold start is plotted in
`doc/typical_coldstart.png` (made by `make plots`): the active bridge takes
over near 38 ms, when the passive bridge has lifted the rail past the wake
level of the bias, and from then on every switch closes and opens once a
cycle.

The efficiency row is required with the forward cores extracted; no layout is
drawn yet, so the figure above is schematic only. Every row that is not met,
and every part not built yet, is listed with its reason in `signoff/pending`.

## Sign-off

The project needs the sign-off command `signoff`, which is installed on the
machine and is not part of this repository. It judges every row of
`signoff/rectifier.toml` against the locked limits. Its last line is the
verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is on the pending list.

## Use

Two commands do all the set-up and running:

| Command | What it does |
|---|---|
| `make typical` | the whole rectifier from cold start into the rated load at tt |
| `.ci/run` | installs the Python packages, runs the tests (`python3 -m pytest`), then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |

`.ci/run` needs ngspice, the SKY130 kit under `$PDK_ROOT` and `signoff` on the
machine; it installs numpy, pytest, matplotlib and gdstk from PyPI. Its wall
time on 8 cores is recorded in section "CI time" below. Other targets:
`make tables` regenerates the gm/ID and delay tables, `make coldstart`,
`make quiescent` and `make bias` run single benches.

## Files

| Folder | Contents |
|---|---|
| `cells/` | one block a file: `forward_core`, `clamp_core`, `bias`, `coldstart_bridge`, and the top `rectifier` |
| `benches/` | ngspice decks, the piezo source and board, the trim bench and the measurement code |
| `tables/` | gm/ID and driver delay tables with their generator |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design notes |
| `tests/` | tests of the measurement code, planted faults |

## CI time

`.ci/run` on a clean clone with an empty `HOME` took 1005 s (16.8 min) of
wall time on 8 cores, for commit "Add fixed-code and unequal-terminal runs
for the review findings". Most of it is the two 100 ms cold starts of
`typical` (tt and fast), at about 13 s of CPU for each simulated ms of the
whole rectifier. On 2 cores the same run is expected to take about four
times as long.
