#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# core_trim_bench.py    Trim and trimmed threshold of one forward core
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import measure, tester, trim_pins  # noqa: E402
from benches.ngspice_session import Session, SimulationError  # noqa: E402
from benches.trim_bench import OPTIONS  # noqa: E402

# ============================================================================
# Conditions
# ============================================================================
RAIL            = 1.5
TEMP            = 27.0
METER_WINDOW    = 2e-6
PROBES          = ["v(in)", "v(vrect)", "v(gate)", "i(vsense_r)"]


def deck(header, netlist):
    trims = "".join(f"vtrim{bit} trim{bit}_drive 0 dc 0\nrtrim{bit} trim{bit}_drive trim{bit} 10k\n" for bit in (3, 2, 1, 0))
    ramp = " ".join(f"{value:g}" for value in tester.ramp_points(RAIL, 1.0))
    return f"""* half-bridge fixture of one forward core
.include {header}
.include {netlist}
.include {ROOT}/cells/forward_driver.spice
.include {ROOT}/cells/bias.spice
{OPTIONS}

* rail and control supply held by the tester
vhold    hold 0 dc {RAIL}
rhold    hold vrect 100
vsense_r vrect_pin vrect 0
vsense_d vrect vdd 0
ren      vdd en 100k

* bias, core and driver; the partner clamp is stood in for by a request
* held high, and no twin or terminal partner takes part
xbias    vdd 0 en ready bias_f bias_unused_b bias_unused_c bias_unused_d bias
xcore    in vrect_pin vdd 0 bias_f trim3 trim2 trim1 trim0 out gate forward_core
xdriver  out gate vdd 0 bias_f ready 0 0 0 0 vdd on req forward_driver
{trims}
* tester on the terminal through its output resistance
vtest    tester 0 pwl({ramp})
rtest    tester in {tester.RESISTOR:g}
.save {' '.join(PROBES)}
.end
"""


class Fixture:
    def __init__(self, folder):
        self.session = Session(echo=False)
        path = folder / "core_trim.sp"
        path.write_text(deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]))
        self.session.source(path)
        self.session.command(f"option temp={TEMP}")

    def ramp(self, code):
        for bit, level in zip(trim_pins.BITS, trim_pins.levels(code, RAIL)):
            self.session.command(f"alter vtrim{bit} = {level}")
        self.session.command("destroy all")
        self.session.run(f"tran 0.5u {tester.RUN_TIME:g} 0 1u uic")
        return {name: self.session.vector(name) for name in ["time", *PROBES]}


# ============================================================================
# Decision and reading
# ============================================================================
def reads_late(data):
    """Reverse current below the limit through the tester's meter, from the
    start of the ramp to the end of the run."""
    time = data["time"]
    current = measure.moving_average(time, data["i(vsense_r)"], METER_WINDOW)
    return measure.reads_late(time, current, tester.RAMP_LEAD, time[-1])


def threshold(data):
    """in to vrect when the switch begins to open during the ramp."""
    closed = measure.closed_fraction(data["v(gate)"], data["v(vrect)"], True)
    sensed = data["v(in)"] - data["v(vrect)"]
    _, value, _ = measure.opening_reading(data["time"], sensed, closed, np.ones_like(closed), tester.RAMP_LEAD / 2)
    return value


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        fixture = Fixture(folder)
        search = measure.TrimSearch()
        while not search.done:
            code = search.trial()
            late = reads_late(fixture.ramp(code))
            search.record(late)
            print(f"core_trim: trial code {code:2d} reads {'late' if late else 'early'}")
        code = search.final()
        value = threshold(fixture.ramp(code))
    except (SimulationError, ValueError) as error:
        print(f"core_trim: failed: {error}")
        return 1
    print(f"code = {code}")
    print(f"threshold_mv = {1e3 * value:.4f}")
    print(f"offset_mv = {1e3 * abs(value):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
