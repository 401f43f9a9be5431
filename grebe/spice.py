"""ngspice runs of the command benches"""

import re
import subprocess
from pathlib import Path

# Any of these in ngspice's output voids a run.
FAILED = re.compile(r".*(\berror\b|checkvalid|timestep too small|transient op|singular matrix).*", re.I)


class SpiceError(Exception):
    """An ngspice run failed or could not start."""


def run(folder, name, deck):
    """Run deck as NAME.sp in folder; return its 'name = value' lines as {name: float}."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise SpiceError(f"ngspice: {error.strerror}") from None
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    # Skip the OSDI loader's debug lines, which name its error handling.
    text = "\n".join(line for line in (done.stdout + done.stderr).splitlines() if "OSDI(debug)" not in line)
    bad = FAILED.search(text)
    if done.returncode or bad:
        reason = bad.group(0).strip() if bad else f"exit {done.returncode}"
        raise SpiceError(f"{folder / name}.sp: ngspice failed ({reason}); see {name}.log")
    values = {}
    for line in done.stdout.splitlines():
        key, sep, value = line.partition(" = ")
        if sep:
            try:
                values[key.strip()] = float(value.split()[0])
            except (ValueError, IndexError):
                pass
    return values
