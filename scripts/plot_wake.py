#!/usr/bin/env python3
"""Plot a wake bench record: tank swing, DET, READY and CLK_OUT against time."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, ".")
from grebe import raw  # noqa: E402
from grebe.measure import vector  # noqa: E402


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: plot_wake.py WAKE.raw OUT.png TITLE")
    path, out, title = sys.argv[1:]
    record = raw.read(path)
    time = record["time"] * 1e9
    rows = [("TANK - VDD (V)", vector(record, "tank") - vector(record, "vdd")),
            ("PD_N (V)", vector(record, "pd_n")),
            ("DET (V)", vector(record, "det")),
            ("READY (V)", vector(record, "ready")),
            ("CLK_OUT (V)", vector(record, "clk_out"))]
    figure, axes = plt.subplots(len(rows), 1, sharex=True, figsize=(8, 7))
    for axis, (label, values) in zip(axes, rows):
        axis.plot(time, values, linewidth=0.5)
        axis.set_ylabel(label, fontsize=8)
        axis.grid(alpha=0.3)
    axes[0].set_title(title, fontsize=9)
    axes[-1].set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    print(f"plot_wake.py: wrote {out}")


if __name__ == "__main__":
    main()
