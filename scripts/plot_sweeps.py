#!/usr/bin/env python3
"""Plot the model's tank frequency and swing against supply at three temperatures, each corner."""

import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

PROCESS = {"tt": "tt", "ss_cold": "ss, wcs passives", "ff_hot": "ff, bcs passives"}
TEMPERATURES = {-40.0: ":", 47.0: "--", 105.0: "-"}


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_sweeps.py SWEEPS.csv OUT.png")
    with open(sys.argv[1]) as handle:
        rows = [row for row in csv.DictReader(line for line in handle if not line.startswith("#"))
                if row["status"] == "ok"]
    figure, (freq, swing) = plt.subplots(1, 2, figsize=(9, 3.6))
    for (corner, label), colour in zip(PROCESS.items(), ("C0", "C1", "C2")):
        for temp, style in TEMPERATURES.items():
            chosen = [r for r in rows if r["corner"] == corner and float(r["temp"]) == temp]
            volts = [float(r["vdd"]) for r in chosen]
            freq.plot(volts, [float(r["f_ghz"]) for r in chosen], style, color=colour,
                      label=f"{label}, {temp:g} C")
            swing.plot(volts, [float(r["swing_v"]) for r in chosen], style, color=colour)
    freq.set_xlabel("supply (V)")
    freq.set_ylabel("tank frequency (GHz)")
    swing.set_xlabel("supply (V)")
    swing.set_ylabel("tank swing, peak (V)")
    swing.axhspan(0.30, 0.50, color="green", alpha=0.08)
    for axis in (freq, swing):
        axis.grid(alpha=0.3)
    freq.legend(fontsize=6, ncol=1)
    figure.suptitle("Describing-function model (make sweeps), fitted per corner from block runs", fontsize=9)
    figure.tight_layout()
    figure.savefig(sys.argv[2], dpi=90)
    print(f"plot_sweeps.py: wrote {sys.argv[2]}")


if __name__ == "__main__":
    main()
