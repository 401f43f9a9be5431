"""Frequency trim: code order, the bank's figures from its AC runs, the search over codes, and the
trimac and trim benches"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from . import model, raw
from .measure import MeasureError, crossings, envelope
from .spice import SpiceError, run, running_blocks

ROOT = Path(__file__).resolve().parent.parent

# TRIM[5:0] is a two's-complement code; inside, the MSB is inverted, so the switches take code + 32.
CODES = tuple(range(-32, 32))
BITS = 6
CENTRE = 0
# Take the bank's capacitance and loss at the tank frequency.
F_AC = 2.5e9
# Search for the target at 1.2 V and 27 C with each inductor, Rp kept.
TARGET_HZ = 2.5e9
INDUCTORS = (4.9e-9, 5.0e-9, 5.1e-9)
R_TANK = 940.0
POINT = (1.2, 27.0)
# Power-down current at the centre and both extreme codes.
PD_CODES = (0, -32, 31)
# The swing at both extreme codes, on the 5 nH tank at the corner's own supply and temperature.
EXTREME_CODES = (-32, 31)
# Transistor runs start from the running operating point with a kick; the tank has settled
# within 0.01 % of its converged frequency 14 ns after it (tt), and the window is paced at FP (T1)
# and read from 0.5 ns after its start: 2.25 ns, at least 4 periods.
KICK_NS = 0.5
WINDOW_NS = (16.0, 18.75)
PACE_HZ = 20e9
LEAST_PERIODS = 4


class TrimError(SpiceError):
    """A trim run failed, its output is missing or garbled, or the bank cannot be trimmed."""


def progress(message):
    print(f"grebe.trim: {message}", file=sys.stderr, flush=True)


# ---- code order ----

def check_code(code):
    if code not in CODES:
        raise TrimError(f"trim code {code} is outside -32 to 31")
    return code


def pins(code):
    """TRIM0 to TRIM5 at a code: its two's complement in six bits."""
    word = check_code(code) & (2 ** BITS - 1)
    return tuple((word >> bit) & 1 for bit in range(BITS))


def switches(code):
    """S0 to S5 at a code: the bits of code + 32, which is the pins with the MSB inverted."""
    word = check_code(code) + 2 ** (BITS - 1)
    return tuple((word >> bit) & 1 for bit in range(BITS))


def units_on(code):
    """Unit capacitors joined to TANK at a code: 32 + code."""
    return sum(state << bit for bit, state in enumerate(switches(code)))


# ---- the bank's figures ----

def bank_table(values, vdd=None):
    """The AC run's c_uNN and g_uNN (NN = code + 32): capacitance and conductance in signed code order.
    With vdd, the switch gates sN_uNN at each code are checked against the code too."""
    c, g = [], []
    for code in CODES:
        key = f"{units_on(code):02d}"
        if vdd is not None:
            for bit, state in enumerate(switches(code)):
                level = values.get(f"s{bit}_u{key}")
                if level is None or not math.isfinite(level):
                    raise TrimError(f"bank AC run: no level of S{bit} at code {code}")
                if not ((level > 0.9 * vdd) if state else (level < 0.1 * vdd)):
                    raise TrimError(f"bank AC run: S{bit} is {level:.3g} V at code {code}")
        for name, into in (("c_u", c), ("g_u", g)):
            value = values.get(name + key)
            if value is None or not math.isfinite(value):
                raise TrimError(f"bank AC run: no value for {name}{key} (code {code})")
            into.append(value)
    c, g = np.array(c), np.array(g)
    if np.any(c <= 0) or np.any(c > 1e-11):
        raise TrimError("bank AC run: a capacitance is not between 0 and 10 pF")
    return c, g


def relative_frequency(c_bank, c_tank):
    """f(code) / f(centre) for the bank's capacitances (signed order) on a tank of c_tank at the centre."""
    if not c_tank > 0:
        raise TrimError("the tank's capacitance at the centre code is not positive")
    c_bank = np.asarray(c_bank, float)
    return np.sqrt(c_tank / (c_tank + c_bank - c_bank[CODES.index(CENTRE)]))


def steps_pct(frequency):
    """Each step between adjacent codes in signed order, in % of the lower code's frequency."""
    frequency = np.asarray(frequency, float)
    return 100.0 * np.diff(frequency) / frequency[:-1]


def monotonic(frequency):
    """1 if every step up in code lowers the frequency, else 0."""
    return int(bool(np.all(steps_pct(frequency) < 0)))


def bank_figures(c_bank, g_bank, c_tank):
    """Range, steps, monotonicity, all-on load and capacitances from the bank's AC figures."""
    f = relative_frequency(c_bank, c_tank)
    steps = steps_pct(f)
    g_on = g_bank[CODES.index(31)]
    if not g_on > 0:
        raise TrimError("the bank with every bit on shows no loss")
    return {
        "down_pct": 100.0 * (f[CODES.index(31)] - 1.0),
        "up_pct": 100.0 * (f[CODES.index(-32)] - 1.0),
        "step_pct": float(np.max(np.abs(steps))),
        "step_min_pct": float(np.min(np.abs(steps))),
        "monotonic": monotonic(f),
        "load_kohm": 1e-3 / g_on,
        "lsb_ff": 1e15 * (c_bank[CODES.index(-31)] - c_bank[CODES.index(-32)]),
        "centre_ff": 1e15 * c_bank[CODES.index(CENTRE)],
        "tank_centre_ff": 1e15 * c_tank,
    }


def write_codes(path, c_bank, g_bank, c_tank):
    """The code table: the bank's capacitance and conductance and f / f(centre) at every code."""
    f = relative_frequency(c_bank, c_tank)
    lines = ["code,c_bank_ff,g_bank_us,f_rel"]
    lines += [f"{code},{1e15 * c:.4f},{1e6 * g:.4f},{r:.6f}" for code, c, g, r in zip(CODES, c_bank, g_bank, f)]
    Path(path).write_text("\n".join(lines) + "\n")


# ---- the search ----

def lc_frequency(inductance, capacitance):
    return 1.0 / (2.0 * math.pi * math.sqrt(inductance * capacitance))


def search(c_core, c_bank, inductance, target=TARGET_HZ):
    """The code whose frequency on the model lies nearest the target, and that frequency.

    c_core: the model's tank capacitance apart from the bank's change from the centre code;
    c_bank: the bank's capacitance at each code in signed order. A bank whose frequency does not
    fall with every step up in code is refused, since a code found on it need not be unique.
    """
    c_bank = np.asarray(c_bank, float)
    if len(c_bank) != len(CODES):
        raise TrimError(f"{len(c_bank)} bank capacitances, {len(CODES)} needed")
    total = c_core + c_bank - c_bank[CODES.index(CENTRE)]
    if np.any(total <= 0):
        raise TrimError("the tank's capacitance is not positive at every code")
    frequency = np.array([lc_frequency(inductance, c) for c in total])
    if not monotonic(frequency):
        raise TrimError("the bank's frequency does not fall with every step up in code")
    best = int(np.argmin(np.abs(frequency - target)))
    return CODES[best], float(frequency[best])


# ---- decks ----

def header(vdd, temp):
    return model.header(vdd, temp)


PIN_SOURCES = "".join(f"vpin{bit} pin{bit}_n 0 0\nxpin{bit} TRIM{bit} pin{bit}_n VDD 0 sg13g2_inv_1\n" for bit in range(BITS))


def deck_bank_ac(vdd, temp):
    """The bank and its latch, held open at each code in turn (pins from kit inverters), PD low, TANK
    driven: the bank's admittance at every code."""
    runs = []
    for code in CODES:
        for bit, level in enumerate(pins(code)):
            runs.append(f"alter vpin{bit} dc={vdd * (1 - level):g}")
        key = f"{units_on(code):02d}"
        checks = "\n".join(f"echo \"s{bit}_u{key} = $&v(s{bit})\"" for bit in range(BITS))
        runs.append(f"op\n{checks}\ndestroy all\n"
                    f"ac lin 1 {F_AC:g} {F_AC:g}\nlet y = -i(vt)\nlet c = imag(y) / (2 * pi * {F_AC:g})\n"
                    f"let g = real(y)\necho \"c_u{key} = $&c\"\necho \"g_u{key} = $&g\"\ndestroy all")
    return f"""* Trim bank at every code
{header(vdd, temp)}vdd VDD 0 {{vdd}}
vt TANK 0 dc {{vdd}} ac 1
* PD low and LE high, each from a kit inverter
vpdn pdn 0 {{vdd}}
xpdinv pdl pdn VDD 0 sg13g2_inv_1
vle_n le_n 0 0
xleinv le le_n VDD 0 sg13g2_inv_1
{PIN_SOURCES}xtrim VDD 0 pdl le TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 s0 s1 s2 s3 s4 s5 pdbt trim_latch
xbank TANK 0 pdbt s0 s1 s2 s3 s4 s5 trim_bank
.control
""" + "\n".join(runs) + "\n.endc\n.end\n"


BLOCKS = running_blocks(ROOT)


def deck_tank(vdd, temp, code=CENTRE):
    """The blocks on the 5 nH tank at a code, the loop opened at M1's gate by a Tian probe as in the
    loop bench: the loop gain's zero-phase frequency, which gives the tank's capacitance."""
    return f"""* Tank capacitance at the centre code
{header(vdd, temp)}.param trim={check_code(code)}
{BLOCKS.replace("xcore VDD 0 TANK vbg vtg pd fs osc_core", "xcore VDD 0 TANK g1 fb vbg vtg pd fs osc_loop")}ltank TANK VDD 5n
rtank TANK VDD {R_TANK:g}
* Tian probe, fb to g1
vx fb g1 dc 0 ac 0
ix 0 fb dc 0 ac 0
.control
op
echo "op_pd = $&v(pd)"
echo "op_fs = $&v(fs)"
echo "op_s5 = $&v(s5)"
alter vx acmag=1
alter ix acmag=0
ac lin 601 2g 3g
let lv = v(fb)/v(g1)
alter vx acmag=0
alter ix acmag=1
ac lin 601 2g 3g
let li = 1 - 1/i(vx)
let lg = (ac1.lv*li - 1)/(ac1.lv + li - 2)
let lre = real(lg)
let lim = imag(lg)
let fr = real(frequency)
let n = length(lg)
let k = 1
let found = 0
while k < n
  let a = lim[k-1]
  let b = lim[k]
  if (found = 0) & (a*b <= 0) & (lre[k] > 0)
    let t = a/(a-b)
    let f0 = fr[k-1] + t*(fr[k]-fr[k-1])
    let found = 1
  end
  let k = k + 1
end
if found = 1
  echo "f0 = $&f0"
end
.endc
.end
"""


def pd_schedule(code):
    """Pins and power-down over the latch run: power-down at code, release, the pins turned over while
    running, power-down again and release: (events, checks). Each check is (time_ns, what, the switch
    gates' levels, PDBT's level)."""
    other = -code - 1
    events = {"pd": [(0, 1), (100, 0), (200, 1), (250, 0)],
              "pins": [(0, pins(code)), (150, pins(other))]}
    checks = [(95, "in power-down", (0,) * BITS, 0), (145, "after release", switches(code), 1),
              (195, "held", switches(code), 1), (245, "in power-down again", (0,) * BITS, 0),
              (295, "after the second release", switches(other), 1)]
    return events, checks


def pwl(points, vdd, invert=True):
    """A PWL with 50 ps edges from (time_ns, level) points; inverted for a kit inverter's input."""
    words, last = [], None
    for time, level in points:
        value = vdd * (1 - level if invert else level)
        if last is not None:
            words.append(f"{time:g}n {last:g}")
        words.append(f"{time + (0.05 if time else 0):g}n {value:g}")
        last = value
    return f"pwl({' '.join(words)})"


def deck_pd(vdd, temp, code):
    """Latch and bank: power-down current at the code, then release, hold and a second release."""
    events, checks = pd_schedule(code)
    lines = [f"* Trim latch and bank in power-down at code {code}", header(vdd, temp).rstrip(),
             "* latch and bank supply apart from the bench's", "vdd VDD 0 {vdd}", "vaux AUX 0 {vdd}",
             "* TANK at VDD through Rp", "vtank tank_src 0 {vdd}", f"rtank tank_src TANK {R_TANK:g}",
             "* PD from a kit inverter", f"vpdn pdn 0 {pwl(events['pd'], vdd)}", "xpdinv pd pdn AUX 0 sg13g2_inv_1"]
    for bit in range(BITS):
        points = [(time, levels[bit]) for time, levels in events["pins"]]
        lines += [f"vpin{bit} pin{bit}_n 0 {pwl(points, vdd)}", f"xpin{bit} TRIM{bit} pin{bit}_n AUX 0 sg13g2_inv_1"]
    lines += ["xtrim VDD 0 pd pd TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 s0 s1 s2 s3 s4 s5 pdbt trim_latch",
              "xbank TANK 0 pdbt s0 s1 s2 s3 s4 s5 trim_bank",
              ".save i(vdd) i(vtank) " + " ".join(f"v(s{bit}) v(xbank.d{bit})" for bit in range(BITS)) + " v(pdbt)",
              ".control", "tran 0.1n 300n 0 1n",
              "meas tran i_vdd avg i(vdd) from=50n to=100n", "meas tran i_tank avg i(vtank) from=50n to=100n",
              "let pd_ua = -(i_vdd + i_tank) * 1e6", 'echo "pd_ua = $&pd_ua"']
    for index, (time, *_) in enumerate(checks):
        for bit in range(BITS):
            lines.append(f"meas tran s{bit}_c{index} find v(s{bit}) at={time}n")
        lines.append(f"meas tran pdbt_c{index} find v(pdbt) at={time}n")
    # the off bits' nodes while held: the drop from PDBT by their switches' leakage
    for bit in range(BITS):
        lines.append(f"meas tran d{bit}_held find v(xbank.d{bit}) at=195n")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def latch_errors(values, code, vdd):
    """Wrong switch gates or PDBT over the latch run's checks: (count, the first few in words)."""
    _, checks = pd_schedule(code)
    wrong = []
    for index, (time, what, levels, running) in enumerate(checks):
        for bit, level in enumerate(levels):
            value = values.get(f"s{bit}_c{index}")
            if value is None or not math.isfinite(value):
                raise TrimError(f"latch run at code {code}: no value of S{bit} at {time} ns")
            if (value > 0.9 * vdd) if level else (value < 0.1 * vdd):
                continue
            wrong.append(f"S{bit} {value:.2f} V {what}")
        pdbt = values.get(f"pdbt_c{index}")
        if pdbt is None or not math.isfinite(pdbt):
            raise TrimError(f"latch run at code {code}: no value of PDBT at {time} ns")
        if not ((pdbt > 0.9 * vdd) if running else (pdbt < 0.1 * vdd)):
            wrong.append(f"PDBT {pdbt:.2f} V {what}")
    return len(wrong), wrong[:4]


def deck_transistors(code, inductance, vdd=POINT[0], temp=POINT[1]):
    """The blocks on the tank at a code, from the running operating point with a kick, window paced."""
    start, stop = WINDOW_NS
    return f"""* Core on the tank at code {code}, L {inductance * 1e9:g} nH
{header(vdd, temp)}.param trim={check_code(code)}
{BLOCKS}ltank TANK VDD {inductance:g}
rtank TANK VDD {R_TANK:g}
* start: 1 mA for 0.2 ns into TANK
ikick VDD TANK pulse(0 1m {KICK_NS:g}n 50p 50p 0.2n 1)
* settled window: two isolated sines in quadrature pace the steps from its start
vpace1 pace1 0 sin(0 1 {PACE_HZ:g} {start:g}n 0 0)
vpace2 pace2 0 sin(0 1 {PACE_HZ:g} {start:g}n 0 90)
cpace1 pace1 0 1p
cpace2 pace2 0 1p
.save v(TANK) v(VDD)
.control
tran 5p {stop:g}n 0 10p
write run.raw v(vdd) v(tank)
.endc
.end
"""


def deck_model(card, inductance, vdd=POINT[0], temp=POINT[1]):
    """The Verilog-A core on the tank, kicked, its window paced as the transistors'."""
    start, stop = WINDOW_NS
    return f"""* Core model on the tank, L {inductance * 1e9:g} nH
.temp {temp:g}
vdd VDD 0 {vdd:g}
ltank TANK VDD {inductance:g}
rtank TANK VDD {R_TANK:g}
ikick VDD TANK pulse(0 1m 0 10p 10p 100p 1)
{card}ncore VDD 0 TANK core
vpace1 pace1 0 sin(0 1 {PACE_HZ:g} {start:g}n 0 0)
vpace2 pace2 0 sin(0 1 {PACE_HZ:g} {start:g}n 0 90)
cpace1 pace1 0 1p
cpace2 pace2 0 1p
.control
tran 2p {stop:g}n 0 10p
write model.raw v(vdd) v(tank)
.endc
.end
"""


def code_card(p, c_core, c_change, g_change):
    """The model's card at a code: the calibrated tank with the bank's change from the centre code."""
    at_code = dict(p, ctank=c_core + c_change, gload=p["gload"] + g_change)
    if at_code["gload"] < 0:
        raise TrimError("the loads' conductance falls below zero at a code")
    return model.model_card("core", {key: [at_code[key], 0, 0, 0, 0, 0] for key in model.PARAMETERS})


def window_figures(path):
    """Frequency and swing of TANK in the paced window of a run."""
    try:
        record = raw.read(path)
    except raw.RawError as error:
        raise TrimError(str(error)) from None
    time = record["time"]
    names = {name.lower(): name for name in record}
    try:
        vdd, tank = (record[names[key]] if key in names else record[names[f"v({key})"]] for key in ("vdd", "tank"))
    except KeyError:
        raise TrimError(f"{path}: no TANK or VDD") from None
    start, stop = (1e-9 * t for t in WINDOW_NS)
    edges = crossings(time, tank - vdd, 0.0, rising=True)
    edges = edges[(edges >= start + 0.5e-9) & (edges <= stop)]
    if len(edges) < LEAST_PERIODS + 1 or time[-1] < stop * 0.999:
        raise TrimError(f"{path}: {max(len(edges) - 1, 0)} periods in the window, {LEAST_PERIODS} needed")
    period = (edges[-1] - edges[0]) / (len(edges) - 1)
    try:
        _, swing = envelope(time, tank, vdd, edges)
    except MeasureError as error:
        raise TrimError(f"{path}: {error}") from None
    return {"f_hz": 1.0 / period, "swing_v": float(np.mean(swing))}


# ---- benches ----

def corner():
    try:
        return float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise TrimError("SIGNOFF_VDD and SIGNOFF_TEMP must be set") from None


def bank_ac(folder, vdd, temp):
    """The bank's capacitance and conductance at every code, in signed order."""
    return bank_table(run(folder, "bank_ac", deck_bank_ac(vdd, temp)), vdd)


def tank_capacitance(folder, vdd, temp):
    """The tank's capacitance at the centre code: 1 / (w0^2 L) at the loop gain's zero-phase frequency,
    which reads about 1 % above the running tank's, so range figures lean low by about 1 % of themselves."""
    values = run(folder, "tank", deck_tank(vdd, temp))
    for key in ("op_pd", "op_fs", "op_s5", "f0"):
        if key not in values or not math.isfinite(values[key]):
            raise TrimError(f"tank run: no value for {key}")
    if values["op_pd"] > 0.1 * vdd or values["op_fs"] > 0.1 * vdd or values["op_s5"] < 0.9 * vdd:
        raise TrimError("tank run: the operating point is not running at the centre code")
    return 1.0 / ((2 * math.pi * values["f0"]) ** 2 * 5e-9)


def main_ac():
    """trimac: the bank's AC at every code, the tank at the centre code, the latch and bank in power-down."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd, temp = corner()
    progress("bank at every code")
    c_bank, g_bank = bank_ac(folder, vdd, temp)
    progress("tank at the centre code")
    c_tank = tank_capacitance(folder, vdd, temp)
    figures = bank_figures(c_bank, g_bank, c_tank)
    write_codes(folder / "codes.csv", c_bank, g_bank, c_tank)
    worst, errors, drop = None, 0, 0.0
    for code in PD_CODES:
        progress(f"latch and bank in power-down at code {code}")
        values = run(folder, f"pd_{code + 32:02d}", deck_pd(vdd, temp, code))
        if "pd_ua" not in values or not math.isfinite(values["pd_ua"]):
            raise TrimError(f"power-down run at code {code}: no current")
        worst = values["pd_ua"] if worst is None else max(worst, values["pd_ua"])
        count, wrong = latch_errors(values, code, vdd)
        if count:
            progress(f"latch at code {code}: {', '.join(wrong)}")
        errors += count
        for bit, state in enumerate(switches(code)):
            held = values.get(f"d{bit}_held")
            if held is None or not math.isfinite(held):
                raise TrimError(f"latch run at code {code}: no value of d{bit}")
            if not state:
                drop = max(drop, vdd - held)
    figures |= {"pd_bank_ua": worst, "latch_errors": errors, "hold_drop_mv": 1e3 * drop}
    return figures


def run_model(folder, card, inductance):
    folder.mkdir(parents=True, exist_ok=True)
    run(folder, "model", deck_model(card, inductance))
    return window_figures(folder / "model.raw")


def run_transistors(folder, code, inductance, vdd=POINT[0], temp=POINT[1]):
    folder.mkdir(parents=True, exist_ok=True)
    run(folder, "run", deck_transistors(code, inductance, vdd, temp))
    return window_figures(folder / "run.raw")


def code_name(code):
    """m32 for -32, p31 for 31: a code in a figure's name."""
    return f"{'m' if check_code(code) < 0 else 'p'}{abs(code)}"


def extreme_figures(results):
    """Swing and frequency at each extreme code, and the least and the greatest of the two swings;
    results maps each code to its window's figures."""
    figures, swings = {}, []
    for code in EXTREME_CODES:
        if code not in results:
            raise TrimError(f"no run at the extreme code {code}")
        swing, frequency = results[code].get("swing_v"), results[code].get("f_hz")
        if swing is None or frequency is None or not (math.isfinite(swing) and swing > 0) \
                or not (math.isfinite(frequency) and frequency > 0):
            raise TrimError(f"the run at code {code} gives no swing or frequency")
        figures[f"swing_{code_name(code)}_v"] = swing
        figures[f"f_{code_name(code)}_ghz"] = frequency / 1e9
        swings.append(swing)
    figures["extreme_swing_min_v"] = min(swings)
    figures["extreme_swing_max_v"] = max(swings)
    return figures


def main_search():
    """trim: the model fitted at 1.2 V and 27 C, calibrated on one transistor run at the centre
    code, the search for each inductor, transistor runs at the chosen codes, and the extreme codes'
    swing at the corner's own supply and temperature."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    corner_vdd, corner_temp = corner()
    vdd, temp = POINT
    progress("bank at every code, 1.2 V 27 C")
    c_bank, g_bank = bank_ac(folder, vdd, temp)
    centre = CODES.index(CENTRE)
    progress("core model, block runs at 1.2 V 27 C")
    p = model.point_parameters(folder / "model", vdd, temp)

    # the model and the transistors on the 5 nH tank at the centre code
    progress("model at the centre code, 5 nH")
    on_model = run_model(folder / "model_c0_l5v0", code_card(p, p["ctank"], 0.0, 0.0), 5e-9)
    progress("transistors at the centre code, 5 nH")
    measured = run_transistors(folder / "tran_c0_l5v0", CENTRE, 5e-9)
    figures = {"model_ctank_ff": 1e15 * p["ctank"], "model_f_centre_ghz": on_model["f_hz"] / 1e9,
               "tran_f_centre_ghz": measured["f_hz"] / 1e9,
               "model_err_pct": 100.0 * (on_model["f_hz"] - measured["f_hz"]) / measured["f_hz"]}
    # The model runs below its tank's LC resonance by a share that its harmonics set; the
    # calibration gives its tank the capacitance that puts the centre code on the measurement.
    share = on_model["f_hz"] / lc_frequency(5e-9, p["ctank"])
    c_core = 1.0 / ((2 * math.pi * measured["f_hz"] / share) ** 2 * 5e-9)
    figures["model_share"] = share
    figures["calibration_ff"] = 1e15 * (c_core - p["ctank"])

    errors = []
    confirmed = {(CENTRE, 5e-9): measured}
    for inductance in INDUCTORS:
        name = f"{inductance * 1e9:.1f}".replace(".", "v")
        code, predicted = search(c_core, c_bank, inductance, TARGET_HZ / share)
        # the calibrated model on the tank at the chosen code, with the bank's change in C and loss
        progress(f"model at code {code}, {inductance * 1e9:g} nH")
        card = code_card(p, c_core, c_bank[CODES.index(code)] - c_bank[centre],
                         g_bank[CODES.index(code)] - g_bank[centre])
        on_model = run_model(folder / f"model_l{name}", card, inductance)
        if (code, inductance) not in confirmed:
            progress(f"transistors at code {code}, {inductance * 1e9:g} nH")
            confirmed[(code, inductance)] = run_transistors(folder / f"tran_l{name}", code, inductance)
        result = confirmed[(code, inductance)]
        errors.append(100.0 * abs(result["f_hz"] - TARGET_HZ) / TARGET_HZ)
        figures[f"code_l{name}"] = code
        figures[f"f_l{name}_ghz"] = result["f_hz"] / 1e9
        figures[f"model_f_l{name}_ghz"] = on_model["f_hz"] / 1e9
        figures[f"search_f_l{name}_ghz"] = share * predicted / 1e9
        figures[f"swing_l{name}_v"] = result["swing_v"]
        figures[f"model_swing_l{name}_v"] = on_model["swing_v"]
    figures["error_pct"] = max(errors)

    # the extreme codes on the 5 nH tank at the corner's supply and temperature
    extremes = {}
    for code in EXTREME_CODES:
        if (corner_vdd, corner_temp) == POINT and (code, 5e-9) in confirmed:
            extremes[code] = confirmed[(code, 5e-9)]
            continue
        progress(f"transistors at code {code}, 5 nH, {corner_vdd:g} V {corner_temp:g} C")
        extremes[code] = run_transistors(folder / f"tran_{code_name(code)}_corner", code, 5e-9,
                                         corner_vdd, corner_temp)
    figures |= extreme_figures(extremes)
    return figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    benches = {"ac": main_ac, "search": main_search}
    if len(argv) != 1 or argv[0] not in benches:
        print("usage: python3 -m grebe.trim ac|search", file=sys.stderr)
        return 2
    try:
        figures = benches[argv[0]]()
    except (SpiceError, MeasureError, OSError, KeyError, ValueError) as error:
        print(f"grebe.trim: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
