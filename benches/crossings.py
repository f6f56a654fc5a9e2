#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# crossings.py    Range-crossing runs and their datasheet page
# ----------------------------------------------------------------------------
import argparse
import dataclasses
import os
import re
import shlex
import shutil
import signal
import subprocess
import sys
import textwrap
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT     = Path(__file__).resolve().parent.parent
CONFIG   = "benches/studies.toml"
DOCUMENT = "doc/corners.rst"
KEPT     = "build/crossings"
PARALLEL = 3

# signoff ends a run at its bench's own minutes (60 at most here); this only
# catches a wrapper that hangs
RUN_LIMIT = 75 * 60

# bench, block, supply as run, and the rail given with --at: "own" writes
# the corner's vdd out, None gives no --at
BENCHES = (
    ("efficiency",   "cores and drivers",           "trim at 27 C and 1.5 V, rail held at the corner's vdd", "own"),
    ("twin_release", "cores and drivers",           "clamp b at code 0, rail held at the corner's vdd",      None),
    ("coldstart",    "passive bridge and takeover", "rail from 0 V into 120 kOhm, no supply",                None),
    ("quiescent",    "control circuits at idle",    "1.8 V at every corner",                                 1.8),
    ("bias_startup", "bias",                        "supply ramp to the corner's vdd",                       None),
    ("bias_loop",    "bias",                        "the corner's vdd",                                      None),
)

# ============================================================================
# Printed lines
# ============================================================================
FIGURES_LINE = re.compile(r"(?P<bench>\S+) (?P<corner>\S+)(?P<changes>(?: [\w.+-]+=\S+)*): (?P<summary>.*)")
ROW_LINE     = re.compile(r"row (?P<name>[\w.+-]+), (?P<status>[^:]+): (?P<detail>.*)")
FIGURE       = re.compile(r"(?P<name>[\w.+-]+)=(?P<value>\S+)")
NUMBER       = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
VERDICTS     = ("met", "missed", "measured", "not measured")


class OutputError(ValueError):
    pass


@dataclasses.dataclass
class Reading:
    figures: dict
    rows: list
    fault: str = ""


def read_figures(summary):
    """Figures of a summary, or None where it is a fault text."""
    # signoff lists the first 30 figures of a run and counts the rest
    summary = re.sub(r" and \d+ more$", "", summary)
    figures = {}
    for word in summary.split(", "):
        match = FIGURE.fullmatch(word)
        if not match:
            return None
        value = match["value"]
        if value == "none":
            figures[match["name"]] = None
        elif NUMBER.fullmatch(value):
            figures[match["name"]] = float(value)
        else:
            return None
    return figures


def read_output(bench, corner, text):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines:
        raise OutputError("nothing was printed")

    summaries = []
    rows = []
    for line in lines:
        if line.startswith("row "):
            match = ROW_LINE.fullmatch(line)
            if not match:
                raise OutputError(f"unreadable row line: {line}")
            status = match["status"].removesuffix(" on the schematic")
            if status not in VERDICTS:
                raise OutputError(f"unknown verdict '{match['status']}' in: {line}")
            rows.append((match["name"], status, match["detail"]))
            continue
        match = FIGURES_LINE.fullmatch(line)
        if match and match["bench"] == bench and match["corner"] == corner:
            summaries.append(match["summary"])

    if len(summaries) != 1:
        raise OutputError(f"{len(summaries)} lines of figures for {bench} at {corner}")
    if not lines[-1].startswith("Not a sign-off."):
        raise OutputError(f"output ends early: {lines[-1]}")

    # a summary that is no list of figures is the run's fault
    summary = summaries[0]
    figures = read_figures(summary)
    if figures is None:
        return Reading({}, rows, summary)
    return Reading(figures, rows)


# ============================================================================
# Runs
# ============================================================================
@dataclasses.dataclass
class Run:
    bench: str
    corner: str
    command: list
    figures: dict = dataclasses.field(default_factory=dict)
    rows: list = dataclasses.field(default_factory=list)
    failure: str = ""
    seconds: float = 0.0

    @property
    def command_line(self):
        return shlex.join(self.command)


def crossing_corners():
    with open(ROOT / CONFIG, "rb") as stream:
        return tomllib.load(stream)["corner"]


def command(bench, corner, rail):
    words = ["signoff", "sim", CONFIG, bench, "--corner", corner["name"]]
    if rail == "own":
        rail = corner["vdd"]
    if rail is not None:
        words += ["--at", f"vdd={rail:g}"]
    return words


def keep(run):
    # signoff empties its run folder at the next start, so the deck and log
    # of each corner are copied away first
    source = ROOT / "build/signoff" / f"studies.sim.{run.bench}" / "spec"
    target = ROOT / KEPT / run.bench / run.corner
    shutil.rmtree(target, ignore_errors=True)
    target.mkdir(parents=True)
    if (source / run.bench).is_dir():
        for folder in (source / run.bench).iterdir():
            shutil.copytree(folder, target / folder.name)
    for name in ("table.md", "values.csv"):
        if (source / name).is_file():
            shutil.copy2(source / name, target / name)
    return target


def simulate(bench, corner, rail):
    run = Run(bench, corner["name"], command(bench, corner, rail))
    start = time.monotonic()
    try:
        process = subprocess.Popen(run.command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                                   text=True, start_new_session=True)
    except OSError as error:
        run.failure = f"could not start signoff: {error}"
        return run
    try:
        output, errors = process.communicate(timeout=RUN_LIMIT)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGTERM)
        output, errors = process.communicate()
        run.failure = f"timed out after {RUN_LIMIT // 60} min"
    run.seconds = time.monotonic() - start
    target = keep(run)
    (target / "output.txt").write_text(output + errors)
    (target / "seconds.txt").write_text(f"{run.seconds:.1f}\n")
    if run.failure:
        return run

    try:
        reading = read_output(bench, run.corner, output)
    except OutputError as error:
        last = errors.strip().splitlines()[-1:] or ["no error text"]
        run.failure = f"unreadable output (exit {process.returncode}): {error}; {last[0]}"
        return run
    run.figures, run.rows, run.failure = reading.figures, reading.rows, reading.fault
    return run


def kept(bench, corner, rail):
    """A run of an earlier study, read back from its kept output."""
    run = Run(bench, corner["name"], command(bench, corner, rail))
    folder = ROOT / KEPT / bench / corner["name"]
    try:
        output = (folder / "output.txt").read_text()
        run.seconds = float((folder / "seconds.txt").read_text())
    except (OSError, ValueError) as error:
        run.failure = f"no kept run to read: {error}"
        return run
    try:
        reading = read_output(bench, run.corner, output)
    except OutputError as error:
        run.failure = f"unreadable kept output: {error}"
        return run
    run.figures, run.rows, run.failure = reading.figures, reading.rows, reading.fault
    return run


def series(bench, rail, corners, log):
    # the corners of one bench run one after another, as each start of
    # signoff sim empties the bench's folder
    runs = []
    for corner in corners:
        run = simulate(bench, corner, rail)
        verdict = run.failure or ", ".join(f"{name} {status}" for name, status, _ in run.rows) or "figures only"
        log(f"{bench} {corner['name']}: {verdict} ({run.seconds / 60:.1f} min)")
        runs.append(run)
    return runs


# ============================================================================
# Document
# ============================================================================
def title(text, rule):
    return [text, rule * len(text), ""]


def paragraph(text):
    return [textwrap.fill(text, 76), ""]


def plain(text):
    # printed text may hold rst markup characters (paths ending in _, *)
    return re.sub(r"([\\*`|]|_(?!\w))", r"\\\1", text)


def cell(lines):
    """A list-table cell of one or more lines."""
    if not lines:
        return ["     -"]
    if len(lines) == 1:
        return [f"     - {lines[0]}"]
    return [f"     - | {lines[0]}", *(f"       | {line}" for line in lines[1:])]


def figure_text(name, value):
    return f"{name} = none" if value is None else f"{name} = {value:.5g}"


def verdicts(run):
    failure = [f"run failed: {plain(run.failure)}"] if run.failure else []
    return failure + [f"``{name}``: {status}, {plain(detail)}" for name, status, detail in run.rows]


def bench_table(runs):
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 12 30 40 30", "",
             "   * - Corner", "     - Command", "     - Figures", "     - Rows judged"]
    for run in runs:
        lines += [f"   * - ``{run.corner}``", f"     - ``{run.command_line}``"]
        lines += cell([figure_text(name, value) for name, value in run.figures.items()])
        lines += cell(verdicts(run))
    return lines + [""]


def count(number, word):
    return f"{number} {word}" + "s" * (number != 1)


def document(corners, results):
    runs = [run for _, _, runs in results for run in runs]
    minutes = sum(run.seconds for run in runs) / 60
    failed = [run for run in runs if run.failure]
    missed = [(run, name) for run in runs for name, status, _ in run.rows if status == "missed"]
    rows = sum(len(run.rows) for run in runs)

    # banner and study
    lines = [
        ".. " + "-" * 76,
        ".. corners.rst    Range-crossing study, generated file",
        ".. " + "-" * 76,
        ".. Written by benches/crossings.py through 'make crossings'. Edit the",
        ".. generator, not this file.",
        "",
        *title("Range crossings", "="),
        *title("1. Study", "="),
        *paragraph("The sign-off corners move process, supply, temperature and the resistor and capacitor "
                   "corner together. The ranges of the specification also allow them to be combined "
                   "otherwise, as in the crossings below. This study runs the shortest bench of each block "
                   "at every crossing with signoff sim, and it is run outside CI. The "
                   "sign-off corners (tt, slow and fast) are judged in CI and are not repeated here."),
        *paragraph("Every figure below comes from the forward and clamp cores, the bias and the passive bridge "
                   "extracted from their drawn layout and the four drivers as schematic, from the run whose "
                   "command line stands in "
                   "its table row, and each row is held to its sign-off limit. The deck, log and printed "
                   f"output of each run are kept in ``{KEPT}/BENCH/CORNER/``."),
        *paragraph("The crossings are defined in ``benches/studies.toml`` as follows."),
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Process",
        "     - vdd (V)",
        "     - Temperature (C)",
        "     - Resistors and capacitors",
    ]
    for corner in corners:
        lines += [f"   * - ``{corner['name']}``", f"     - {corner['process']}", f"     - {corner['vdd']:g}",
                  f"     - {corner['temp']:g}", f"     - {corner['res']}"]

    # benches
    lines += ["", *title("2. Benches", "="), *paragraph("The following benches are run at each crossing."),
              ".. list-table::", "   :header-rows: 1", "", "   * - Bench", "     - Block", "     - Conditions"]
    for bench, block, conditions, _ in BENCHES:
        lines += [f"   * - ``{bench}``", f"     - {block}", f"     - {conditions}"]

    # results
    lines += ["", *title("3. Results", "=")]
    lines += paragraph(f"The study made {count(len(runs), 'run')}, {minutes:.0f} minutes of run time in all. Of "
                       f"these, {len(runs) - len(failed)} printed figures and {len(failed) or 'none'} failed. "
                       f"Of the {count(rows, 'row')} judged, {len(missed) or 'none'} "
                       f"{'was' if len(missed) == 1 else 'were'} missed. A missed row is a result of the "
                       "study, and a failed run is never counted as a pass.")
    for number, (bench, block, runs) in enumerate(results, 1):
        lines += title(f"3.{number} {bench}", "-")
        lines += paragraph(f"The ``{bench}`` bench ({block}) gave the following results.")
        lines += bench_table(runs)
    return "\n".join(lines).rstrip() + "\n"


# ============================================================================
# Study
# ============================================================================
def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--bench", choices=[bench for bench, *_ in BENCHES],
                        help="rerun this bench alone and read the others from their kept runs")
    arguments = parser.parse_args()
    corners = crossing_corners()
    start = time.monotonic()

    def log(text):
        print(text, flush=True)

    def study(bench, rail):
        if arguments.bench in (None, bench):
            return series(bench, rail, corners, log)
        return [kept(bench, corner, rail) for corner in corners]

    with ThreadPoolExecutor(PARALLEL) as pool:
        futures = [(bench, block, pool.submit(study, bench, rail)) for bench, block, _, rail in BENCHES]
        results = [(bench, block, future.result()) for bench, block, future in futures]

    minutes = (time.monotonic() - start) / 60
    (ROOT / DOCUMENT).write_text(document(corners, results))
    failed = [run for _, _, runs in results for run in runs if run.failure]
    log(f"{DOCUMENT} written; {sum(len(runs) for *_, runs in results)} runs, {minutes:.1f} min, {len(failed)} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
