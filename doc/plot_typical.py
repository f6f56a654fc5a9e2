#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_typical.py    Cold-start plot of the datasheet from a typical run
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import measure  # noqa: E402


def main(run_folder, output):
    data = measure.read_wrdata(Path(run_folder) / "typical.dat")
    time = data["time"] * 1e3
    figure, axes = plt.subplots(2, 1, figsize=(7, 4.5))

    axes[0].plot(time, data["v(vrect)"], lw=1)
    axes[0].set(xlabel="time (ms)", ylabel="vrect (V)")
    axes[0].set_title("Cold start into 60 kohm, tt, forward cores extracted (bench typical)", fontsize=9)
    axes[0].grid(alpha=0.3)

    # last two cycles, gates scaled and offset so the four traces do not overlap
    last = time > time[-1] - 4
    axes[1].plot(time[last], data["v(ina)"][last], lw=1, label="ina")
    axes[1].plot(time[last], data["v(inb)"][last], lw=1, label="inb")
    axes[1].plot(time[last], 0.3 * data["v(xdut.gate_forward_a)"][last] + 2.0, lw=1, label="forward a gate (scaled)")
    axes[1].plot(time[last], 0.3 * data["v(xdut.gate_clamp_b)"][last] - 0.9, lw=1, label="clamp b gate (scaled)")
    axes[1].set(xlabel="time (ms)", ylabel="V")
    axes[1].legend(fontsize=7, loc="upper right", ncol=2)
    axes[1].grid(alpha=0.3)

    figure.tight_layout()
    figure.savefig(output, dpi=80)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
