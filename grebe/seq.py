"""Sequencer bench and reset test in Icarus"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/missing-PDK_ROOT")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell"
LIBERTY = KIT / "lib/sg13g2_stdcell_typ_1p20V_25C.lib"
CELLS = [KIT / "verilog/sg13g2_stdcell.v", KIT / "verilog/sg13g2_udp.v"]
RTL = [ROOT / "rtl/wake_seq.sv"]
BENCH = [ROOT / "rtl/tb/analog_model.sv", ROOT / "rtl/tb/wake_seq_tb.sv"]
RESET = [ROOT / "rtl/tb/wake_seq_reset_tb.sv"]
RUN_DIR = ROOT / "build/seq"


class SeqError(Exception):
    """A compile or run that failed, or bench output that can't be read."""


def parse(text, figure, tag):
    """N from the last line 'FIGURE = N', where each line before it is a 'scenario' note or
    one of exactly N lines that start with TAG."""
    lines = text.splitlines()
    if not lines:
        raise SeqError(f"no output where '{figure} = N' was due")
    last = re.fullmatch(rf"{figure} = (\d+)", lines[-1])
    if not last:
        raise SeqError(f"the bench did not reach its end: its last line is {lines[-1]!r}")
    tagged = 0
    for line in lines[:-1]:
        if line.startswith(tag + " "):
            tagged += 1
        elif not line.startswith("scenario "):
            raise SeqError(f"unparsed line {line!r}")
    if int(last[1]) != tagged:
        raise SeqError(f"'{lines[-1]}' after {tagged} lines of {tag}")
    return tagged


def figures(benches, resets):
    """The summed counts of the benches' outputs and the reset tests' outputs."""
    return {
        "failures": sum(parse(text, "failures", "FAIL") for text in benches),
        "unknowns": sum(parse(text, "unknowns", "UNKNOWN") for text in resets),
    }


def run(command, folder, **env):
    """stdout of a command run in folder; SeqError where it can't start or exits non-zero."""
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, env={**os.environ, **env})
    except OSError as error:
        raise SeqError(f"{command[0]}: {error}") from error
    if done.returncode:
        raise SeqError(f"{' '.join(command)} exited {done.returncode}: {done.stderr.strip()[-2000:]}")
    return done.stdout


def icarus(folder, name, sources):
    """Compile and run one bench; its output, also kept as NAME.log."""
    run(["iverilog", "-g2012", "-o", f"{name}.vvp", *map(str, sources)], folder)
    output = run(["vvp", "-n", f"{name}.vvp"], folder)
    (folder / f"{name}.log").write_text(output)
    return output


def synthesise(folder):
    """The sequencer mapped by rtl/synth.tcl in a folder of its own, written as Verilog."""
    work = folder / "synth"
    (work / "rtl").mkdir(parents=True, exist_ok=True)
    (work / "build/rtl").mkdir(parents=True, exist_ok=True)
    for name in ("wake_seq.sv", "synth.tcl"):
        shutil.copy(ROOT / "rtl" / name, work / "rtl" / name)
    run(["yosys", "-q", "-p", "tcl rtl/synth.tcl; write_verilog -noattr wake_seq.v"], work, LIBERTY=str(LIBERTY))
    return work / "wake_seq.v"


def simulate(folder):
    """Both benches on the RTL and on the netlist: (bench outputs, reset test outputs)."""
    folder.mkdir(parents=True, exist_ok=True)
    designs = {"rtl": RTL, "gates": [synthesise(folder), *CELLS]}
    benches = [icarus(folder, f"bench_{name}", [*BENCH, *sources]) for name, sources in designs.items()]
    resets = [icarus(folder, f"reset_{name}", [*RESET, *sources]) for name, sources in designs.items()]
    return benches, resets


def main(argv=None):
    """Print failures and unknowns, or nothing and return 1. With two files, read the bench's
    and the reset test's outputs from them instead of simulating."""
    argv = sys.argv[1:] if argv is None else argv
    try:
        if argv:
            if len(argv) != 2:
                raise SeqError("usage: python3 -m grebe.seq [BENCH_OUTPUT RESET_OUTPUT]")
            benches, resets = [Path(argv[0]).read_text()], [Path(argv[1]).read_text()]
        else:
            benches, resets = simulate(Path(os.environ.get("SIGNOFF_DIR") or RUN_DIR).resolve())
        values = figures(benches, resets)
    except (SeqError, OSError) as error:
        print(f"grebe.seq: no figures: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
