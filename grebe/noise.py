"""Noise current at the tank and the phase-noise estimate"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import model, spice

ROOT = Path(__file__).resolve().parent.parent
K_B = 1.380649e-23

# band around the tank frequency, 2 MHz steps
BAND = (2.3e9, 2.7e9)
POINTS = 201
OFFSET_HZ = 1e6

# resistor check: the core's RB1 and the bias's stretch resistor, at 1 MHz
CHECKED = {"rhigh": "w=1u l=40u", "rppd": "w=0.5u l=30u"}
LEAST_RATIO = 0.5

# blocks on the tank besides the core, which the bench's cell list has signoff supply
BLOCKS = ("bias", "peak_det", "sine2cmos", "trim_bank", "trim_latch")


class NoiseError(Exception):
    """A run failed, a figure is missing, or a check did not hold."""


def estimate_dbc(in2, amp_v, r_eff, q_loaded, f0, offset):
    """Phase noise L(offset) in dBc/Hz, 1/f^2 region.

    Near resonance the tank's impedance is Z = r_eff / (1 + j 2 q_loaded offset / f0); in a
    running oscillator the core cancels r_eff, leaving the lossless |Z| = r_eff f0 / (2 q offset)
    (= pi f0^2 L / offset). A noise current of one-sided density in2 (A^2/Hz) gives a voltage
    density vn2 = in2 |Z|^2 at f0 +- offset. Additive noise splits evenly into amplitude and
    phase, and the limiting removes the amplitude half, so the sideband's phase part is vn2 / 2
    against the carrier's amp_v^2 / 2:
        L = 10 log10(in2 (r_eff f0 / (2 q_loaded offset))^2 / amp_v^2).
    With in2 = 4kT/R alone this is Leeson's 10 log10(2kT/P (f0 / (2 Q offset))^2).
    Assumes white noise, stationary at the DC operating point: the pair's cyclostationary
    switching and the tail's flicker up-conversion are not in it, so it is an estimate.
    """
    vn2 = in2 * (r_eff * f0 / (2.0 * q_loaded * offset)) ** 2
    return 10.0 * math.log10(vn2 / amp_v ** 2)


# ngspice

def run(name, deck):
    """Run a deck in the run folder; return its 'name = value' lines as {name: float}."""
    return spice.run(os.environ.get("SIGNOFF_DIR", "."), name, deck)


def need(values, key, run_name):
    if key not in values or not math.isfinite(values[key]):
        raise NoiseError(f"{run_name}: no value for {key}")
    return values[key]


def head():
    """The deck's first lines: title, the centre trim code and 50 uA of reference, corner header (a
    trim or iref there wins), sparse (KLU breaks .noise)."""
    return f"* {{title}}\n.param trim=0\n.param iref=50u\n.include {Path(os.environ['SIGNOFF_HEADER']).resolve()}\n.options sparse\n"


# resistor check

def resistor_ratios(temp_c):
    """Thermal noise of one resistor of each kind against 4kT/R, at the corner's temperature."""
    kinds = list(CHECKED)
    lines = [head().format(title="kit resistor noise")]
    for kind in kinds:
        lines.append(f"x{kind} n_{kind} 0 0 {kind} {CHECKED[kind]} b=0\ni{kind} 0 n_{kind} dc 0 ac 1\n")
    lines.append(".control\n")
    for kind in kinds:
        # |Z| at 1 MHz is R; a one-point noise run leaves its spectrum the current plot
        lines.append(f"ac lin 1 1meg 1meg\nlet r = mag(v(n_{kind}))\necho \"r_{kind} = $&r\"\n"
                     f"noise v(n_{kind}) i{kind} lin 1 1meg 1meg\n"
                     f"let vn = onoise_spectrum\necho \"vn_{kind} = $&vn\"\n")
    lines.append(".endc\n.end\n")
    values = run("rcheck", "".join(lines))
    four_kt = 4 * K_B * (temp_c + 273.15)
    ratios = {}
    for kind in kinds:
        r = need(values, f"r_{kind}", "rcheck")
        vn = need(values, f"vn_{kind}", "rcheck")
        ratios[kind] = vn ** 2 / (four_kt * r)
    return ratios


# the core at its operating point

def circuit():
    """Bias, core, detector and converter on the tank, as the osc bench, PD_N held high."""
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    supplied = {m.lower() for m in re.findall(r"^\.subckt\s+(\S+)", netlist.read_text(), re.I | re.M)}
    missing = [b for b in ("osc_loop",) + BLOCKS + ("sg13g2_inv_1",) if b not in supplied]
    if missing:
        raise NoiseError(f"{netlist} holds no {', '.join(missing)}: list them in the bench's cell")
    return f""".include {netlist}
.include {ROOT}/benches/trim_pins.inc
{spice.running_blocks(ROOT)}* tank: 5 nH || 940 ohm
ltank TANK VDD 5n
rtank TANK VDD 940
* input: 1 A across the tank
iin VDD TANK dc 0 ac 1
"""


def band(body, vdd):
    """Operating point, |Z| and inoise across the band."""
    span = f"lin {POINTS} {BAND[0]:g} {BAND[1]:g}"
    deck = head().format(title="tank noise across the band") + body + f""".control
op
echo "op_tail_v = $&v(xcore.xloop.tail)"
echo "op_vbg_v = $&v(vbg)"
echo "op_pd_v = $&v(pd)"
echo "op_fs_v = $&v(fs)"
ac {span}
let zmag = mag(v(tank) - v(vdd))
wrdata z.txt zmag
noise v(tank, vdd) iin {span}
wrdata inoise.txt noise1.inoise_spectrum
.endc
.end
"""
    values = run("band", deck)
    tail, vbg = need(values, "op_tail_v", "band"), need(values, "op_vbg_v", "band")
    pd, fs = need(values, "op_pd_v", "band"), need(values, "op_fs_v", "band")
    if not (pd < 0.1 * vdd and fs < 0.1 * vdd and 0.3 < vbg < vdd - 0.2 and 0.05 < tail < vbg):
        raise NoiseError(f"operating point not running: PD {pd:.3g} V, FS {fs:.3g} V, VBG {vbg:.3g} V, "
                         f"tail {tail:.3g} V")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    z = np.loadtxt(folder / "z.txt", ndmin=2)
    inoise = np.loadtxt(folder / "inoise.txt", ndmin=2)
    if len(z) != POINTS or len(inoise) != POINTS:
        raise NoiseError("band: z.txt or inoise.txt is short")
    return {"tail": tail, "vbg": vbg}, z[:, 0], z[:, 1], inoise[:, 1]


def peak(freq, zmag):
    """Frequency of the largest |Z|, refined by a parabola through three points."""
    k = int(np.argmax(zmag))
    if k in (0, len(zmag) - 1):
        raise NoiseError(f"|Z| peaks at the band's edge ({freq[k] / 1e9:.3f} GHz)")
    a, b, c = zmag[k - 1:k + 2]
    return freq[k] + 0.5 * (a - c) / (a - 2 * b + c) * (freq[1] - freq[0])


def roles(netlist):
    """Core devices by what they are, from their nets: {instance: role}."""
    text = Path(netlist).read_text()
    block = re.search(r"^\.subckt\s+osc_loop\b.*?^\.ends", text, re.I | re.M | re.S).group(0)
    gates = {"g1": "m1", "fb": "m1", "g2": "m2", "vtg": "tail", "pdn": "footer"}
    found = {}
    for line in block.splitlines():
        words = line.lower().split()
        if len(words) < 5 or not words[0].startswith("x"):
            continue
        if words[5:6] and words[5].startswith("sg13_lv"):
            found[words[0]] = gates.get(words[2], "core_other")
        elif words[4] == "rhigh":
            found[words[0]] = "rb1" if "fb" in words[1:3] else "rb2"
    return found


def contributions(body, f0):
    """inoise at f0 and each group's share of the output noise power there, in %."""
    deck = head().format(title="tank noise at f0") + body + f""".control
noise v(tank, vdd) iin lin 1 {f0:.6g} {f0:.6g} 1
setplot noise1
print all
.endc
.end
"""
    values = run("f0", deck)
    total = need(values, "onoise_spectrum", "f0") ** 2
    inoise = need(values, "inoise_spectrum", "f0")
    names = {k for k in values if k.startswith("onoise_") and k != "onoise_spectrum"}
    # a device's total is a name that no shorter name extends with '_generator'
    devices = [n for n in names if not any(n[:i] in names for i, c in enumerate(n) if c == "_")]
    core = roles(os.environ["SIGNOFF_NETLIST"])
    blocks = {"xbias": "bias", "xdet": "peak_det", "xs2c": "sine2cmos", "xbank": "trim_bank", "xtrim": "trim_latch", "rtank": "tank"}
    shares = dict.fromkeys(["tank", "m1", "m2", "tail", "rb1", "rb2", "footer", "core_other",
                            "bias", "peak_det", "sine2cmos", "trim_bank", "trim_latch", "other"], 0.0)
    for name in devices:
        path = name[len("onoise_"):].removeprefix("n.").split(".")
        if path[0] == "xcore" and len(path) > 2:
            group = core.get(path[2], "other")
        else:
            group = blocks.get(path[0], "other")
        shares[group] += 100 * values[name] ** 2 / total
    if abs(sum(shares.values()) - 100) > 2:
        raise NoiseError(f"f0: the devices' noise adds up to {sum(shares.values()):.1f} % of the total")
    return inoise, shares


def main():
    try:
        vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
        ratios = resistor_ratios(temp)
        for kind, ratio in ratios.items():
            print(f"{kind}_noise_ratio = {ratio:.3f}")
        weak = [k for k, r in ratios.items() if not r >= LEAST_RATIO]
        if weak:
            raise NoiseError(f"{', '.join(weak)} make less than {LEAST_RATIO} of 4kT/R in .noise: "
                             "no noise figure can be trusted")
        body = circuit()
        op, freq, zmag, inoise_band = band(body, vdd)
        f0 = peak(freq, zmag)
        inoise, shares = contributions(body, f0)
        in_band = inoise_band * 1e12
        print(f"op_tail_v = {op['tail']:.4g}")
        print(f"op_vbg_v = {op['vbg']:.4g}")
        print(f"f0_ghz = {f0 / 1e9:.5g}")
        print(f"z_peak_ohm = {zmag.max():.4g}")
        print(f"in_tank_pa_rthz = {inoise * 1e12:.4g}")
        print(f"in_band_min_pa_rthz = {in_band.min():.4g}")
        print(f"in_band_max_pa_rthz = {in_band.max():.4g}")
        for group, share in sorted(shares.items(), key=lambda item: -item[1]):
            print(f"share_{group}_pct = {share:.3g}")
        # the model's amplitude, loaded resistance and Q, fitted at this point
        core = model.operating_point(Path(os.environ.get("SIGNOFF_DIR", ".")) / "model", vdd, temp)
        print(f"model_swing_v = {core['swing_v']:.4g}")
        print(f"model_f_ghz = {core['f0'] / 1e9:.5g}")
        print(f"r_eff_ohm = {core['r_eff']:.4g}")
        print(f"q_loaded = {core['q_loaded']:.4g}")
        pn = estimate_dbc(inoise ** 2, core["swing_v"], core["r_eff"], core["q_loaded"], core["f0"], OFFSET_HZ)
        print(f"pn_1mhz_dbc = {pn:.4g}")
    except (NoiseError, spice.SpiceError, KeyError, OSError, ValueError) as error:
        print(f"grebe.noise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
