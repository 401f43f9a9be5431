"""Restart measurements against synthetic records with known answers"""

import copy

import numpy as np
import pytest

from grebe import raw, restart
from grebe.measure import MeasureError
from synthetic import case, write
from synthetic_restart import restart_record, restart_schedule


def measure(tmp_path, spec, record=None):
    path = write(tmp_path / "restart.raw", restart_record(spec) if record is None else record)
    return restart.figures(raw.read(path))


def deviation(spec, index):
    return abs(spec["releases"][index]["swing_v"] / spec["settled_swing_v"] - 1) * 100


# known answers

def test_known_record(tmp_path):
    spec = case("restart_four_pulses")
    values = measure(tmp_path, spec)
    print(values)
    slowest = max(entry["ready_after_s"] for entry in spec["releases"][1:]) * 1e9
    assert values["t_ready_ns"] == pytest.approx(slowest, abs=0.05)
    assert values["early_edges"] == 0
    assert values["swing_dev_pct"] == pytest.approx(max(deviation(spec, k) for k in range(5)), abs=0.05)
    assert values["settled_swing_v"] == pytest.approx(spec["settled_swing_v"], rel=1e-3)
    assert values["pulse_min_ns"] == pytest.approx(0.5, abs=0.02)
    assert values["pulse_max_ns"] == pytest.approx(300, abs=0.02)
    assert 0.12 < values["det_swing_v"] <= spec["det_threshold_v"]
    assert values["ready_swing_v"] == pytest.approx(0.41, rel=0.01)
    assert values["gate_settle_ns"] == pytest.approx(spec["gate_settle_s"] * 1e9, abs=1.0)
    # the first pulse comes 0.4 ns after ck4 rises: half of CLK_OUT's 0.8 ns pulse
    assert values["pd_pulse_ns"] == pytest.approx(0.4, abs=0.03)
    assert values["pulse_ns"] == pytest.approx(0.8, abs=0.03)


def test_wake_after_each_pulse_in_order(tmp_path):
    spec = copy.deepcopy(case("restart_four_pulses"))
    for entry, after in zip(spec["releases"][1:], [91e-9, 62e-9, 75e-9, 68e-9]):
        entry["ready_after_s"] = after
    values = measure(tmp_path, spec)
    assert [values[f"t_ready_pulse{k}_ns"] for k in (1, 2, 3, 4)] == pytest.approx([91, 62, 75, 68], abs=0.05)


def test_two_pulses_as_the_bench_runs_them(tmp_path):
    spec = case("restart_two_pulses")
    values = measure(tmp_path, spec)
    assert values["t_ready_pulse1_ns"] == pytest.approx(66, abs=0.05)
    assert values["t_ready_pulse2_ns"] == pytest.approx(69, abs=0.05)
    assert "t_ready_pulse3_ns" not in values
    assert values["t_ready_ns"] == pytest.approx(69, abs=0.05)
    assert values["pulse_min_ns"] == pytest.approx(15, abs=0.02)
    assert values["pulse_max_ns"] == pytest.approx(300, abs=0.02)
    assert values["swing_dev_pct"] == pytest.approx(max(deviation(spec, k) for k in range(3)), abs=0.05)


def test_a_pulse_more_than_the_deck_says_fails(tmp_path, capsys):
    spec = copy.deepcopy(case("restart_two_pulses"))
    spec["releases"].append({"pulse_s": 2e-9, "ready_after_s": 70e-9, "swing_v": 0.42})
    path = write(tmp_path / "restart.raw", restart_record(spec))
    with pytest.raises(MeasureError, match="releases"):
        restart.figures(raw.read(path))
    assert restart.main([str(path)]) == 1
    assert "=" not in capsys.readouterr().out


@pytest.mark.parametrize("count", [0.0, 2.5, -2.0])
def test_a_pulse_count_that_is_no_whole_number_fails(tmp_path, capsys, count):
    record = restart_record(case("restart_two_pulses"))
    record["v(npulses)"] = np.full_like(record["time"], count)
    path = write(tmp_path / "restart.raw", record)
    with pytest.raises(MeasureError, match="pulse count"):
        restart.figures(raw.read(path))
    assert restart.main([str(path)]) == 1
    assert "=" not in capsys.readouterr().out


def test_wake_is_timed_from_the_rise_of_pd_n(tmp_path):
    # the slowest wake follows the 300 ns pulse; timed from PD_N's fall it would read 368 ns
    spec = copy.deepcopy(case("restart_four_pulses"))
    for entry, after in zip(spec["releases"][1:], [60e-9, 61e-9, 62e-9, 68e-9]):
        entry["ready_after_s"] = after
    assert measure(tmp_path, spec)["t_ready_ns"] == pytest.approx(68, abs=0.05)


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_factor_of_two_is_seen(tmp_path, factor):
    spec = copy.deepcopy(case("restart_four_pulses"))
    base = measure(tmp_path, spec)
    for entry in spec["releases"][1:]:
        entry["ready_after_s"] *= factor
    spec["releases"][1]["swing_v"] = spec["settled_swing_v"] * (1 - 0.02381 * factor)
    values = measure(tmp_path, spec)
    assert values["t_ready_ns"] == pytest.approx(base["t_ready_ns"] * factor, rel=2e-3)
    assert values["swing_dev_pct"] == pytest.approx(base["swing_dev_pct"] * factor, rel=0.02)


def test_first_ready_counts_against_the_settled_swing(tmp_path):
    spec = copy.deepcopy(case("restart_four_pulses"))
    spec["releases"][0]["swing_v"] = 0.39
    values = measure(tmp_path, spec)
    assert values["swing_dev_pct"] == pytest.approx(deviation(spec, 0), abs=0.05)
    assert values["settled_swing_v"] == pytest.approx(spec["settled_swing_v"], rel=1e-3)


# the worst, wherever it stands

@pytest.mark.parametrize("slow_at", [1, 4])
def test_slowest_release_first_or_last(tmp_path, slow_at):
    spec = copy.deepcopy(case("restart_four_pulses"))
    for index, entry in enumerate(spec["releases"][1:], start=1):
        entry["ready_after_s"] = 110e-9 if index == slow_at else 60e-9 + index * 1e-9
    assert measure(tmp_path, spec)["t_ready_ns"] == pytest.approx(110, abs=0.05)


@pytest.mark.parametrize("worst_at", [1, 4])
@pytest.mark.parametrize("sign", [-1, 1])
def test_worst_swing_first_or_last_and_either_side(tmp_path, worst_at, sign):
    spec = copy.deepcopy(case("restart_four_pulses"))
    settled = spec["settled_swing_v"]
    for index, entry in enumerate(spec["releases"][1:], start=1):
        share = 0.06 if index == worst_at else 0.01 * index
        entry["swing_v"] = settled * (1 + (sign if index == worst_at else -sign) * share)
    assert measure(tmp_path, spec)["swing_dev_pct"] == pytest.approx(6.0, abs=0.05)


@pytest.mark.parametrize("worst_at", [0, 4])
def test_lowest_detection_swing_first_or_last(tmp_path, worst_at):
    spec = copy.deepcopy(case("restart_four_pulses"))
    spec["releases"][worst_at]["det_threshold_v"] = 0.10
    assert 0.07 < measure(tmp_path, spec)["det_swing_v"] <= 0.10
    assert measure(tmp_path, case("restart_four_pulses"))["det_swing_v"] > 0.12


@pytest.mark.parametrize("worst_at", [0, 4])
def test_slowest_gate_first_or_last(tmp_path, worst_at):
    spec = copy.deepcopy(case("restart_four_pulses"))
    spec["releases"][worst_at]["gate_settle_s"] = 30e-9
    assert measure(tmp_path, spec)["gate_settle_ns"] == pytest.approx(30, abs=1.0)


@pytest.mark.parametrize("delay", [0.2e-9, 0.6e-9])
def test_cut_pulse_follows_the_power_down(tmp_path, delay):
    spec = dict(case("restart_four_pulses"), ck4_delay_s=delay)
    assert measure(tmp_path, spec)["pd_pulse_ns"] == pytest.approx(delay * 1e9, abs=0.03)


# clock edges while READY is low

def test_early_clock_edges_are_counted(tmp_path):
    spec = case("restart_four_pulses")
    record = restart_record(spec)
    releases, readies, downs = restart_schedule(spec)
    time, vdd = record["time"], spec["vdd_v"]
    for moment in (releases[2] + 20e-9, downs[3] + 100e-9):
        glitch = (time > moment) & (time < moment + 0.3e-9)
        record["v(clk_out)"] = np.where(glitch, vdd, record["v(clk_out)"])
    assert measure(tmp_path, spec, record)["early_edges"] == 2


# inputs that must fail

@pytest.mark.parametrize("missing", [0, 2, 4])
def test_ready_that_never_rises_fails(tmp_path, capsys, missing):
    spec = case("restart_four_pulses")
    record = restart_record(spec)
    releases, readies, downs = restart_schedule(spec)
    stop = downs[missing] if missing < len(downs) else np.inf
    lost = (record["time"] >= releases[missing]) & (record["time"] < stop)
    record["v(ready)"] = np.where(lost, 0.0, record["v(ready)"])
    record["v(clk_out)"] = np.where(lost, 0.0, record["v(clk_out)"])
    path = write(tmp_path / "restart.raw", record)
    with pytest.raises(MeasureError, match="READY"):
        restart.figures(raw.read(path))
    assert restart.main([str(path)]) == 1
    assert "=" not in capsys.readouterr().out


def test_first_power_down_with_ck4_low_fails(tmp_path, capsys):
    # 1 ns after ck4 rises it is low again: the clock gate's reset would go unexercised
    spec = dict(case("restart_four_pulses"), ck4_delay_s=1.0e-9)
    path = write(tmp_path / "restart.raw", restart_record(spec))
    with pytest.raises(MeasureError, match="ck4"):
        restart.figures(raw.read(path))
    assert restart.main([str(path)]) == 1
    assert "=" not in capsys.readouterr().out


def test_detection_on_a_runt_swing_fails(tmp_path, capsys):
    spec = copy.deepcopy(case("restart_four_pulses"))
    spec["releases"][2]["det_threshold_v"] = 0.05
    path = write(tmp_path / "restart.raw", restart_record(spec))
    assert restart.main([str(path)]) == 1
    assert "=" not in capsys.readouterr().out


def test_detector_held_through_a_pulse_fails(tmp_path, capsys):
    # DET stays high through the 2 ns pulse, as a hold cap kept through power-down would hold it
    spec = case("restart_four_pulses")
    record = restart_record(spec)
    releases, readies, downs = restart_schedule(spec)
    held = (record["time"] >= downs[1]) & (record["time"] < readies[2])
    record["det"] = np.where(held, spec["vdd_v"], record["det"])
    path = write(tmp_path / "restart.raw", record)
    with pytest.raises(MeasureError, match="DET"):
        restart.figures(raw.read(path))
    assert restart.main([str(path)]) == 1
    assert "=" not in capsys.readouterr().out


@pytest.mark.parametrize("name", ["det", "ck4", "gate", "v(npulses)"])
def test_record_without_a_probe_fails(tmp_path, capsys, name):
    record = restart_record(case("restart_four_pulses"))
    del record[name]
    path = write(tmp_path / "restart.raw", record)
    assert restart.main([str(path)]) == 1
    assert "=" not in capsys.readouterr().out


def test_missing_pulse_fails(tmp_path, capsys):
    spec = copy.deepcopy(case("restart_four_pulses"))
    del spec["releases"][-1]
    path = write(tmp_path / "restart.raw", restart_record(spec))
    with pytest.raises(MeasureError, match="releases"):
        restart.figures(raw.read(path))
    assert restart.main([str(path)]) == 1
    assert "=" not in capsys.readouterr().out


def test_truncated_file_fails(tmp_path, capsys):
    path = write(tmp_path / "restart.raw", restart_record(case("restart_four_pulses")))
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    with pytest.raises(raw.RawError, match="truncated"):
        raw.read(path)
    assert restart.main([str(path)]) == 1
    assert "=" not in capsys.readouterr().out


def test_garbled_file_fails(tmp_path, capsys):
    path = write(tmp_path / "restart.raw", restart_record(case("restart_four_pulses")))
    path.write_bytes(path.read_bytes().replace(b"No. Variables:", b"No. Varia#les;", 1))
    with pytest.raises(raw.RawError):
        raw.read(path)
    assert restart.main([str(path)]) == 1
    assert "=" not in capsys.readouterr().out


def test_missing_file_fails(tmp_path, capsys):
    assert restart.main([str(tmp_path / "absent.raw")]) == 1
    assert "=" not in capsys.readouterr().out
