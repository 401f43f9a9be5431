#!/usr/bin/env python3
"""Print the CPU time of every ngspice run under a sign-off output folder."""

import re
import sys
from pathlib import Path


def main():
    top = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff")
    logs = sorted(top.glob("**/spec/*/*/run.log"))
    if not logs:
        print(f"bench_times: no run logs under {top}")
        return 1
    total = 0.0
    for log in logs:
        text = log.read_text(errors="replace")
        found = re.findall(r"Total (?:CPU|elapsed) time \(seconds\) = +([\d.]+)", text)
        seconds = float(found[-1]) if found else float("nan")
        total += seconds if found else 0.0
        print(f"{seconds:9.1f} s  {log.parent.relative_to(top)}")
    print(f"{total:9.1f} s  in all")
    return 0


if __name__ == "__main__":
    sys.exit(main())
