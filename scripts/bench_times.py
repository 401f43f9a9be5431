#!/usr/bin/env python3
"""Print the run time of every bench run under a sign-off output folder."""

# Each deck run is one ngspice process on one thread, and each command bench runs its
# simulations one after another (the flow on two threads). A run's time is taken from the
# moment signoff wrote its command line to the last write of its log: wall time. Where more runs
# than the machine's cores ran at once, or runs slowed each other on shared cores, it exceeds the
# run's CPU time (.ci/run prints the CPU time of all of them together).

import sys
from pathlib import Path


def main():
    top = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff")
    logs = sorted(list(top.glob("**/spec/*/*/run.log")) + list(top.glob("**/spec/*/*/command.log")))
    if not logs:
        print(f"bench_times: no run logs under {top}")
        return 1
    benches = {}
    for log in logs:
        started = log.with_name(log.name + ".cmd")
        if not started.exists():
            print(f"bench_times: {log} has no {started.name}")
            return 1
        seconds = log.stat().st_mtime - started.stat().st_mtime
        print(f"{seconds:8.1f} s  {log.parent.relative_to(top)}")
        bench = log.parent.parent.name
        benches[bench] = benches.get(bench, 0.0) + seconds
    for bench, seconds in sorted(benches.items()):
        print(f"{seconds / 60:8.2f} min  {bench}, all runs")
    print(f"{sum(benches.values()) / 60:8.2f} min  in all")
    return 0


if __name__ == "__main__":
    sys.exit(main())
