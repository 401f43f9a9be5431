"""Frequency drift over supply and temperature from the fstab bench's raw files"""

import os
import sys

from . import raw
from .measure import MeasureError, report, worst
from .osc import frequency as osc_frequency

# fstab0 is the corner's own point, fstab1 the 1.2 V, 27 C reference, fstab2-5 the crossings,
# in the order of the deck's runs: name, supply (V) and temperature (C), None for the corner's own
POINTS = {
    "own": None,
    "ref": (1.2, 27),
    "1v08_m40c": (1.08, -40),
    "1v08_105c": (1.08, 105),
    "1v32_m40c": (1.32, -40),
    "1v32_105c": (1.32, 105),
}


def figures(records):
    """records: raw records in the order of POINTS. Returns dev_pct and each frequency."""
    if len(records) != len(POINTS):
        raise MeasureError(f"{len(records)} records, {len(POINTS)} needed")
    frequency = {point: osc_frequency(record) for point, record in zip(POINTS, records)}
    reference = frequency["ref"]
    deviation = [abs(value - reference) / reference * 100 for point, value in frequency.items() if point != "ref"]
    values = {"dev_pct": worst(deviation)}
    values |= {f"f_{point}_ghz": value for point, value in frequency.items()}
    return values


def main(argv=None):
    def measure(folder):
        return figures([raw.read(os.path.join(folder, f"fstab{index}.raw")) for index in range(len(POINTS))])

    return report("grebe.fstab", sys.argv[1:] if argv is None else argv, "", measure)


if __name__ == "__main__":
    sys.exit(main())
