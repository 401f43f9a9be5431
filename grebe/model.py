"""Describing-function model of the core: its fit from block simulations, and the model bench"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import raw
from .measure import SETTLED_STEP, MeasureError
from .osc import figures as osc_figures
from .spice import SpiceError, run, trim_held_open

ROOT = Path(__file__).resolve().parent.parent

# Take the external tank of every bench.
L_TANK = 5e-9
R_TANK = 940.0
# Drive the core and the loads at the tank frequency.
F_DRIVE = 2.5e9
# Bracket the expected swing with the drive amplitudes, V peak at TANK.
DRIVE_AMPLITUDES = (0.4, 0.5)
# Fit at the centre, the ends of each range and the corner's own point: six points for the
# six terms of each quadratic in (V - 1.2, T - 27).
STAR = ((1.2, 27.0), (1.08, 27.0), (1.32, 27.0), (1.2, -40.0), (1.2, 105.0))
# Integrate the conduction region in as many Simpson intervals as the Verilog-A.
N_SIMPSON = 32
# List the Verilog-A model's parameters in its order.
PARAMETERS = ("ib", "vmax", "kdiv", "gds2", "grb1", "gload", "ctank")


class ModelError(SpiceError):
    """A block simulation failed, or its output can't be read or fitted."""


def progress(message):
    print(f"grebe.model: {message}", file=sys.stderr, flush=True)


# ---- describing function: "Describing Function Analysis of an LC Oscillator Structure", section 2 ----

def id2_norm(v_in):
    """Eq. 10: I_d2 / I_B at v_in = v_i / v_max, 1 below -1 and 0 above 1."""
    v_in = np.asarray(v_in, dtype=float)
    inside = np.clip(v_in, -1.0, 1.0)
    mid = 0.5 - inside / math.sqrt(2.0) * np.sqrt(1.0 - inside ** 2 / 2.0)
    return np.where(v_in <= -1.0, 1.0, np.where(v_in >= 1.0, 0.0, mid))


def fourier_terms(a, n=N_SIMPSON):
    """Eqs. 13 and 14 with eq. 10's form: (I_dc / I_B, I_1 / I_B) at a = V_A / v_max.

    Over half a cycle (the current is even in theta): 0 from 0 to theta_off, eq. 10 from
    theta_off to theta_on (Simpson's rule, n intervals), 1 from theta_on to pi.
    """
    theta_off = math.acos(1.0 / a) if a > 1.0 else 0.0
    theta_on = math.pi - theta_off
    theta = np.linspace(theta_off, theta_on, n + 1)
    weight = np.where(np.arange(n + 1) % 2 == 1, 4.0, 2.0)
    weight[0] = weight[-1] = 1.0
    h = (theta_on - theta_off) / n
    mid = id2_norm(a * np.cos(theta))
    s_dc = h / 3.0 * np.sum(weight * mid)
    s_1 = h / 3.0 * np.sum(weight * mid * np.cos(theta))
    i_dc = (s_dc + (math.pi - theta_on)) / math.pi
    i_1 = 2.0 * (s_1 - math.sin(theta_on)) / math.pi
    return i_dc, i_1


def df_conductance(v_out, i_b, v_max, k_div):
    """The core's negative conductance at V_out: I_B |I_1(a)| / V_out."""
    a = k_div * v_out / v_max
    return -i_b * fourier_terms(a)[1] / v_out


def df_amplitude(p, g_rp=1.0 / R_TANK):
    """V_out at which the describing function's conductance equals the tank's, by bisection.

    Returns 0 where the core can't start (small-signal conductance under the tank's).
    """
    g_tank = g_rp + p["gds2"] + p["gload"] + p["grb1"]
    excess = lambda v: df_conductance(v, p["ib"], p["vmax"], p["kdiv"]) - g_tank
    low, high = 1e-4, 5.0
    if excess(low) <= 0:
        return 0.0
    if excess(high) > 0:
        raise ModelError("the describing function gives no amplitude under 5 V")
    for _ in range(60):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if excess(middle) > 0 else (low, middle)
    return 0.5 * (low + high)


# ---- fits ----

def fit_pair(v_i, i_d2):
    """Least squares of eq. 10 to a DC sweep: (I_B, v_max, offset).

    I_d2 = I_B id2_norm((v_i - offset) / v_max); I_B is linear, v_max and offset are searched
    on a grid that is refined three times.
    """
    v_i, i_d2 = np.asarray(v_i, float), np.asarray(i_d2, float)
    if len(v_i) < 10 or len(v_i) != len(i_d2) or not np.all(np.isfinite(i_d2)):
        raise ModelError("the pair's DC sweep is too short or holds non-numbers")
    if not (i_d2[0] > 0.9 * i_d2.max() and i_d2[-1] < 0.1 * i_d2.max()):
        raise ModelError("the pair's DC sweep does not switch the tail from M2 to M1")
    best = None
    centre_vmax, span_vmax = 0.25, 0.24
    centre_off, span_off = 0.0, 0.1
    for _ in range(4):
        for v_max in np.linspace(centre_vmax - span_vmax, centre_vmax + span_vmax, 41):
            if v_max <= 0.01:
                continue
            for offset in np.linspace(centre_off - span_off, centre_off + span_off, 41):
                shape = id2_norm((v_i - offset) / v_max)
                i_b = float(shape @ i_d2 / (shape @ shape))
                error = float(np.sum((i_b * shape - i_d2) ** 2))
                if best is None or error < best[0]:
                    best = (error, i_b, v_max, offset)
        centre_vmax, centre_off = best[2], best[3]
        span_vmax, span_off = span_vmax / 8, span_off / 8
    error, i_b, v_max, offset = best
    rms = math.sqrt(error / len(v_i))
    if rms > 0.05 * i_b:
        raise ModelError(f"eq. 10 misses the pair's DC sweep by {rms / i_b:.1%} of I_B rms")
    return i_b, v_max, offset


def phasor(time, value, frequency, periods):
    """Complex amplitude of value at frequency over its last whole periods, on the simulator's
    own steps, none of which may exceed the settled step there: gear's derivative at 4 ps reads
    the core's capacitance 0.13 % high."""
    start = time[-1] - periods / frequency
    first = int(np.searchsorted(time, start, side="right"))
    if first < 1 or len(time) - first < 16 * periods:
        raise ModelError("too few points in the driven run's window")
    # the window starts between two steps: interpolate there, so that it spans whole periods
    t = np.concatenate([[start], time[first:]])
    x = np.concatenate([[np.interp(start, time, value)], value[first:]])
    largest = float(np.max(np.diff(time[first - 1:])))
    if largest > SETTLED_STEP * (1 + 1e-6):
        raise ModelError(f"a step of {largest * 1e12:.2f} ps in the driven run's window, over the "
                         f"settled {SETTLED_STEP * 1e12:g} ps")
    span = t[-1] - t[0]
    return 2.0 / span * np.trapezoid(x * np.exp(-2j * math.pi * frequency * t), t)


def fit_poly(points, values):
    """Quadratic in (V - 1.2, T - 27) through the points: (p, p_v, p_t, p_vv, p_tt, p_vt)."""
    rows = [[1.0, v - 1.2, t - 27.0, (v - 1.2) ** 2, (t - 27.0) ** 2, (v - 1.2) * (t - 27.0)]
            for v, t in points]
    coefficients, *_ = np.linalg.lstsq(np.array(rows), np.array(values, float), rcond=None)
    return coefficients


def poly_value(coefficients, v, t):
    dv, dt = v - 1.2, t - 27.0
    return float(np.dot(coefficients, [1.0, dv, dt, dv * dv, dt * dt, dv * dt]))


# ---- decks ----

def header(vdd, temp):
    """The corner's header without its supply and temperature, then this point's."""
    lines = Path(os.environ["SIGNOFF_HEADER"]).read_text().splitlines()
    kept = [line for line in lines
            if not re.match(r"\s*\.temp\b", line, re.I) and not re.match(r"\s*\.param\s+vdd\s*=", line, re.I)]
    # trim and iref: the centre code and 50 uA unless the run's header sets them, which comes later and wins
    return (".param trim=0\n.param iref=50u\n" + "\n".join(kept) + f"\n.temp {temp:g}\n.param vdd={vdd:g}\n"
            f".include {os.environ['SIGNOFF_NETLIST']}\n.include {ROOT}/benches/trim_pins.inc\n")


SUPPLY = """vdd VDD 0 {vdd}
iref VDD IREF dc {iref}
rref VDD IREF 1meg
xbias VDD 0 IREF VDD vtg vbg idet pd_b pdb_b fs_b bias
vpd pd 0 0
vfs fs 0 0
"""


def deck_dc(vdd, temp):
    """Pair DC sweep (TANK at VDD, G1 = VBG + v_i with FB on G1) and the loads' admittance, the trim
    bank and its latch at the code among them."""
    return f"""* Core pair and loads, DC and AC
{header(vdd, temp)}{SUPPLY}
vt TANK 0 dc {{vdd}}
vin g1 vbg dc 0
xloop VDD 0 TANK g1 g1 vbg vtg pd fs osc_loop
vl TL 0 dc {{vdd}} ac 1
xdet VDD 0 TL idet pd_b vpk vth peak_det
xs2c VDD 0 TL pd_b ck sine2cmos
xckload ckb ck VDD 0 sg13g2_inv_1
xw_tank TL 0 cparasitic c=20f
{trim_held_open("TL")}.control
op
echo "op_vbg = $&v(vbg)"
echo "op_fs = $&v(fs_b)"
echo "op_pd = $&v(pd_b)"
ac lin 1 {F_DRIVE:g} {F_DRIVE:g}
let y = -i(vl)
let g = real(y)
let c = imag(y) / (2 * pi * {F_DRIVE:g})
echo "load_g = $&g"
echo "load_c = $&c"
dc vin -0.6 0.6 0.005
wrdata pair.txt -i(vt) i(vin)
.endc
.end
"""


def deck_driven(vdd, temp):
    """The core driven at TANK, its own divider on G1, at each drive amplitude."""
    runs = "".join(f"""alter @vt[sin] = [ {vdd:g} {amplitude:g} {F_DRIVE:g} 0 0 0 ]
tran 2p 6n 0 4p
wrdata driven_{index}.txt -i(vt) v(tank) v(xcore.g1)
destroy all
""" for index, amplitude in enumerate(DRIVE_AMPLITUDES))
    return f"""* Core driven at TANK
{header(vdd, temp)}{SUPPLY}
.include cells/osc_core.spice
vt TANK 0 dc {{vdd}} sin({{vdd}} 0.1 {F_DRIVE:g} 0 0 0)
xcore VDD 0 TANK vbg vtg pd fs osc_core
* frequency window: two isolated sines in quadrature, each on its own 1 pF, from 4.2 ns hold
* gear to steps of 1.1 to 2.1 ps over the phasors' last four periods (T1)
vpace1 pace1 0 sin(0 1 20g 4.2n 0 0)
vpace2 pace2 0 sin(0 1 20g 4.2n 0 90)
cpace1 pace1 0 1p
cpace2 pace2 0 1p
.save i(vt) v(tank) v(xcore.g1)
.control
{runs}.endc
.end
"""


def table(path, columns):
    """wrdata output: columns (x, y) pairs; return x and the y of each pair."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelError(f"{path}: {error}") from None
    if data.shape[1] != 2 * columns or len(data) < 10:
        raise ModelError(f"{path}: {data.shape[1]} columns, {2 * columns} expected")
    return data[:, 0], [data[:, 2 * i + 1] for i in range(columns)]


# ---- one point ----

def point_parameters(folder, vdd, temp):
    """Block simulations at one supply and temperature point: the model's parameters there."""
    folder.mkdir(parents=True, exist_ok=True)
    values = run(folder, "dc", deck_dc(vdd, temp))
    for key in ("op_vbg", "op_fs", "op_pd", "load_g", "load_c"):
        if key not in values or not math.isfinite(values[key]):
            raise ModelError(f"{folder.name}/dc: no value for {key}")
    if values["op_fs"] > 0.1 * vdd or values["op_pd"] > 0.1 * vdd:
        raise ModelError(f"{folder.name}/dc: the bias is not in its running state (FS or PD high)")

    # Fit eq. 10 to the pair's sweep, and take RB1 from the current into G1.
    v_i, (i_d2, i_g1) = table(folder / "pair.txt", 2)
    i_b, v_max, offset = fit_pair(v_i, i_d2)
    r_b1 = 1.0 / abs(np.polyfit(v_i, i_g1, 1)[0])

    # Take the driven core's conductance and capacitance at TANK at each amplitude.
    run(folder, "driven", deck_driven(vdd, temp))
    amplitudes, conductances, capacitances, ratios = [], [], [], []
    for index in range(len(DRIVE_AMPLITUDES)):
        time, (i_tank, v_tank, v_g1) = table(folder / f"driven_{index}.txt", 3)
        v = phasor(time, v_tank - vdd, F_DRIVE, 4)
        y = phasor(time, i_tank, F_DRIVE, 4) / v
        amplitudes.append(abs(v))
        conductances.append(y.real)
        capacitances.append(y.imag / (2 * math.pi * F_DRIVE))
        ratios.append((phasor(time, v_g1, F_DRIVE, 4) / v).real)
    k_div = float(np.mean(ratios))
    g_rb1 = k_div ** 2 / r_b1

    # Take g_ds2 in large signal as what the driven core's conductance holds beyond the pair's
    # describing function and RB1.
    g_ds2 = [g + df_conductance(a, i_b, v_max, k_div) - g_rb1 for a, g in zip(amplitudes, conductances)]

    # Evaluate g_ds2 and C at the amplitude that the model then gives (a few fixed-point passes).
    p = {"ib": i_b, "vmax": v_max, "kdiv": k_div, "grb1": g_rb1, "gload": values["load_g"]}
    amplitude = DRIVE_AMPLITUDES[1]
    for _ in range(6):
        p["gds2"] = float(np.interp(amplitude, amplitudes, g_ds2))
        amplitude = df_amplitude(p)
        if amplitude <= 0:
            raise ModelError(f"{folder.name}: the fitted core does not start")
    p["ctank"] = float(np.interp(amplitude, amplitudes, capacitances)) + values["load_c"]
    p["offset"] = offset
    p["rb1"] = r_b1
    p["df_swing"] = amplitude
    return p


# ---- the model run ----

def model_card(name, coefficients):
    """A .model card of the Verilog-A core with each parameter's quadratic."""
    suffixes = ("", "_v", "_t", "_vv", "_tt", "_vt")
    words = [f"{key}{suffix}={value:.6e}" for key in PARAMETERS
             for suffix, value in zip(suffixes, coefficients[key])]
    lines = [f".model {name} grebe_core"]
    for start in range(0, len(words), 6):
        lines.append("+ " + " ".join(words[start:start + 6]))
    return "\n".join(lines) + "\n"


def deck_model(card, vdd, temp, stop_ns=40):
    """The Verilog-A core on the tank, kicked by a 0.1 ns current pulse. With no header the
    deck integrates by ngspice's default, trapezoidal: at steps of 2 ps it reads within 0.01 %
    of the converged frequency (T1)."""
    return f"""* Core model on the tank
.temp {temp:g}
vdd VDD 0 {vdd:g}
ltank TANK VDD {L_TANK:g}
rtank TANK VDD {R_TANK:g}
ikick VDD TANK pulse(0 1m 0 10p 10p 100p 1)
{card}ncore VDD 0 TANK core
.control
tran 2p {stop_ns}n 0 2p
write model.raw v(vdd) v(tank)
meas tran idd avg i(vdd) from={stop_ns * 0.75:g}n to={stop_ns:g}n
.endc
.end
"""


def run_model(folder, card, vdd, temp):
    """The model's swing, frequency and supply current at one point."""
    folder.mkdir(parents=True, exist_ok=True)
    values = run(folder, "model", deck_model(card, vdd, temp))
    try:
        figures = osc_figures(raw.read(folder / "model.raw"))
    except (raw.RawError, MeasureError) as error:
        raise ModelError(f"{folder.name}: model run: {error}") from None
    if "idd" not in values:
        raise ModelError(f"{folder.name}: model run gave no supply current")
    figures["idd_ma"] = -values["idd"] * 1e3
    return figures


def deck_transistors(vdd, temp):
    """The osc bench's deck at a point, under this run's header. The deck's own defaults of trim
    and iref are left out: they would follow the header and override the run's values, and
    header() already gives the same defaults where the run sets none."""
    body = [line for line in (ROOT / "benches/osc.sp").read_text().splitlines()[1:]
            if not re.match(r"\s*\.param\s+(trim|iref)\s*=", line, re.I)]
    return f"* Core oscillation on transistors\n{header(vdd, temp)}" + "\n".join(body) + "\n"


def run_transistors(folder, vdd, temp):
    """The free-running extracted core with its blocks: the osc bench's deck."""
    run(folder, "osc", deck_transistors(vdd, temp))
    try:
        return osc_figures(raw.read(folder / "osc.raw"))
    except (raw.RawError, MeasureError) as error:
        raise ModelError(f"osc run: {error}") from None


def fit_corner(folder, points):
    """Block simulations at every point and the quadratic of each parameter."""
    fitted = {}
    for vdd, temp in points:
        progress(f"block runs at {vdd:g} V, {temp:g} C")
        fitted[(vdd, temp)] = point_parameters(folder / f"v{vdd:g}_t{temp:g}", vdd, temp)
    coefficients = {key: fit_poly(points, [fitted[q][key] for q in points]) for key in PARAMETERS}
    keys = list(next(iter(fitted.values())))
    lines = ["vdd,temp," + ",".join(keys)]
    lines += [f"{v:g},{t:g}," + ",".join(f"{fitted[(v, t)][k]:.6g}" for k in keys) for v, t in points]
    (folder / "points.csv").write_text("\n".join(lines) + "\n")
    return fitted, coefficients


def operating_point(folder, vdd, temp):
    """The model fitted at one point alone, and its run there: swing, frequency, R_eff, Q."""
    p = point_parameters(folder / f"v{vdd:g}_t{temp:g}", vdd, temp)
    card = model_card("core", {key: [p[key], 0, 0, 0, 0, 0] for key in PARAMETERS})
    figures = run_model(folder / "model", card, vdd, temp)
    r_eff = 1.0 / (1.0 / R_TANK + p["gds2"] + p["gload"] + p["grb1"])
    f0 = figures["f_ghz"] * 1e9
    return {"swing_v": figures["swing_v"], "f0": f0, "r_eff": r_eff,
            "q_loaded": r_eff / (2 * math.pi * f0 * L_TANK)}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        print("grebe.model: SIGNOFF_VDD and SIGNOFF_TEMP must be set", file=sys.stderr)
        return 1
    points = list(STAR)
    if (vdd, temp) not in points:
        points.append((vdd, temp))
    else:
        points.append((1.08, -40.0))
    try:
        fitted, coefficients = fit_corner(folder, points)
        card = model_card("core", coefficients)
        (folder / "grebe_core.mod").write_text(
            f"* grebe_core parameters at corner {os.environ.get('SIGNOFF_CORNER', '?')}, "
            "generated by grebe.model from block simulations\n" + card)
        progress("model on the tank")
        model = run_model(folder / "model", card, vdd, temp)
        progress("free-running extracted core with its blocks")
        transistors = run_transistors(folder, vdd, temp)
    except SpiceError as error:
        print(f"grebe.model: {error}", file=sys.stderr)
        return 1
    here = fitted[(vdd, temp)]
    g_total = 1.0 / R_TANK + here["gds2"] + here["gload"] + here["grb1"]
    r_eff = 1.0 / g_total
    q_loaded = r_eff / (2 * math.pi * model["f_ghz"] * 1e9 * L_TANK)
    figures = {
        "swing_v": model["swing_v"],
        "f_ghz": model["f_ghz"],
        "amp_err_pct": 100.0 * abs(model["swing_v"] - transistors["swing_v"]) / transistors["swing_v"],
        "tran_swing_v": transistors["swing_v"],
        "tran_f_ghz": transistors["f_ghz"],
        "df_swing_v": here["df_swing"],
        "ib_ma": here["ib"] * 1e3,
        "vmax_v": here["vmax"],
        "kprime_wl_ma_v2": 2e3 * here["ib"] / here["vmax"] ** 2,
        "offset_mv": here["offset"] * 1e3,
        "kdiv": here["kdiv"],
        "gds2_ms": here["gds2"] * 1e3,
        "gload_ms": here["gload"] * 1e3,
        "grb1_ms": here["grb1"] * 1e3,
        "ctank_pf": here["ctank"] * 1e12,
        "r_eff_ohm": r_eff,
        "q_loaded": q_loaded,
        "idd_core_ma": model["idd_ma"],
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
