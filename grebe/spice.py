"""ngspice runs of the command benches"""

import re
import subprocess
from pathlib import Path

# Any of these in ngspice's output voids a run.
FAILED = re.compile(r".*(\berror\b|checkvalid|timestep too small|transient op|singular matrix).*", re.I)


def trim_held_open(tank="TANK"):
    """Deck lines for the trim pins at the run's code (kit inverters, benches/trim_pins.inc), the
    trim latch held open and running and the bank on the tank node with its route. A deck that
    starts from a running operating point holds the latch open, since no DC solution knows what a
    holding latch holds."""
    return f"""xtrimpins TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VDD 0 trim_pins
* trim latch held open and running (LE high, PD low, each from a kit inverter): the deck starts
* from a running operating point, where no DC solution knows what a holding latch holds
vle_n le_n 0 0
xleinv le le_n VDD 0 sg13g2_inv_1
vpdl_n pdl_n 0 {{vdd}}
xpdlinv pdl pdl_n VDD 0 sg13g2_inv_1
xtrim VDD 0 pdl le TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 s0 s1 s2 s3 s4 s5 pdbt trim_latch
xbank {tank} 0 pdbt s0 s1 s2 s3 s4 s5 trim_bank
xw_tank_trim {tank} 0 cparasitic c=5f
"""


def running_blocks(root):
    """Deck lines for the macro's blocks on TANK as the osc bench holds them, running from the
    operating point: the supply, the reference current with 1 Mohm across its source, PD_N high
    through a kit inverter, bias, core, detector and converter (into a kit inverter), 20 fF of
    TANK route, and the trim latch held open with the bank at the run's code."""
    return f""".include {root}/cells/osc_core.spice
vdd VDD 0 {{vdd}}
* reference: iref with 1 Mohm across the source
iref VDD IREF dc {{iref}}
rref VDD IREF 1meg
* running: PD_N high through a kit inverter
vpdin pdn_in 0 dc 0
xpdinv PD_N pdn_in VDD 0 sg13g2_inv_1
* blocks on the tank, as the osc bench
xbias VDD 0 IREF PD_N vtg vbg idet pd pdb fs bias
xcore VDD 0 TANK vbg vtg pd fs osc_core
xdet VDD 0 TANK idet pd vpk vth peak_det
xs2c VDD 0 TANK pd ck sine2cmos
xckload ckb ck VDD 0 sg13g2_inv_1
* TANK route (estimate)
xw_tank TANK 0 cparasitic c=20f
* the trim latch and bank at the code
{trim_held_open()}"""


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
