#!/usr/bin/env python3
"""Plot tank frequency and swing against temperature and supply from fstab bench records."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, ".")
from grebe import osc, raw  # noqa: E402
from grebe.fstab import POINTS as NAMED  # noqa: E402

# record index: (supply, temperature), for the runs at fixed points
POINTS = {index: place for index, place in enumerate(NAMED.values()) if place}
PROCESS = {"tt": "tt", "ss_cold": "ss, wcs passives", "ff_hot": "ff, bcs passives"}


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_pvt.py SIGNOFF_OUT OUT.png")
    top, out = Path(sys.argv[1]), sys.argv[2]
    figure, (freq, swing) = plt.subplots(1, 2, figsize=(9, 3.6))
    for corner, label in PROCESS.items():
        folder = top / "spec" / "fstab" / corner
        values = {index: osc.figures(raw.read(folder / f"fstab{index}.raw")) for index in POINTS}
        for vdd, style in ((1.08, "--"), (1.32, "-")):
            chosen = [index for index, (volts, _) in POINTS.items() if volts == vdd]
            temps = [POINTS[index][1] for index in chosen]
            freq.plot(temps, [values[index]["f_ghz"] for index in chosen], style, marker="o",
                      label=f"{label}, {vdd} V")
            swing.plot(temps, [values[index]["swing_v"] for index in chosen], style, marker="o")
        freq.plot([27], [values[1]["f_ghz"]], "k*")
        swing.plot([27], [values[1]["swing_v"]], "k*")
    freq.set_xlabel("temperature (C)")
    freq.set_ylabel("tank frequency (GHz)")
    swing.set_xlabel("temperature (C)")
    swing.set_ylabel("tank swing, peak (V)")
    swing.axhspan(0.30, 0.50, color="green", alpha=0.08)
    for axis in (freq, swing):
        axis.grid(alpha=0.3)
    freq.legend(fontsize=6)
    figure.suptitle("Extracted core, bench fstab; star: 1.2 V, 27 C", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    print(f"plot_pvt.py: wrote {out}")


if __name__ == "__main__":
    main()
