#!/usr/bin/env python3
"""Write the datasheet's trim code table and plot from a sign-off run."""

# The tank frequency at each code and corner is the osc bench's centre-code frequency (transistors,
# extracted core and bank, settled window) times f / f(centre) of that code from the trimac bench
# (AC of the extracted bank, with the tank's capacitance at the centre code).

import csv
import sys
from pathlib import Path

sys.path.insert(0, ".")
from grebe import osc, raw  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")


def table(top):
    """{corner: {code: f_ghz}} from the run's osc and trimac folders."""
    result = {}
    for corner in CORNERS:
        centre = osc.figures(raw.read(top / "spec" / "osc" / corner / "osc.raw"))["f_ghz"]
        path = top / "spec" / "trimac" / corner / "codes.csv"
        with open(path) as stream:
            rows = list(csv.DictReader(stream))
        if len(rows) != 64:
            sys.exit(f"trim_codes: {path} holds {len(rows)} codes, 64 expected")
        result[corner] = {int(row["code"]): centre * float(row["f_rel"]) for row in rows}
    return result


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: trim_codes.py SIGNOFF_OUT OUT.csv OUT.png")
    top, out_csv, out_png = Path(sys.argv[1]), sys.argv[2], sys.argv[3]
    frequency = table(top)
    print(f"trim_codes: {top} read at {', '.join(CORNERS)}")
    lines = ["TRIM,tt (GHz),ss_cold (GHz),ff_hot (GHz)"]
    lines += [f"{code}," + ",".join(f"{frequency[c][code]:.4f}" for c in CORNERS) for code in range(-32, 32)]
    Path(out_csv).write_text("\n".join(lines) + "\n")
    print(f"trim_codes: wrote {out_csv}")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axis = plt.subplots(figsize=(6, 3.6))
    codes = list(range(-32, 32))
    for corner in CORNERS:
        axis.plot(codes, [frequency[corner][code] for code in codes], marker=".", label=corner)
    axis.axhline(2.5, color="k", linewidth=0.5)
    axis.set_xlabel("TRIM (two's complement)")
    axis.set_ylabel("tank frequency (GHz)")
    axis.legend()
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out_png, dpi=100)
    print(f"trim_codes: wrote {out_png}")


if __name__ == "__main__":
    main()
