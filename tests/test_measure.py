"""Measurements against synthetic records with known answers"""

import copy

import numpy as np
import pytest

from grebe import fstab, osc, raw, wake
from grebe.measure import MeasureError, crossings, worst
from synthetic import case, sine_record, wake_record, write


# sine of known frequency and amplitude

def test_sine_frequency_and_swing(tmp_path):
    spec = case("sine_tank")
    values = osc.figures(raw.read(write(tmp_path / "osc.raw", sine_record(spec))))
    print(f"measured {values['f_ghz']:.6f} GHz, {values['swing_v']:.5f} V")
    assert values["f_ghz"] == pytest.approx(spec["frequency_hz"] * 1e-9, rel=1e-5)
    assert values["swing_v"] == pytest.approx(spec["amplitude_v"], rel=5e-3)


@pytest.mark.parametrize("factor", [0.8, 2.0])
def test_sine_factor_is_seen(tmp_path, factor):
    spec = case("sine_tank")
    wrong = dict(spec, frequency_hz=spec["frequency_hz"] * factor, amplitude_v=spec["amplitude_v"] * factor)
    values = osc.figures(raw.read(write(tmp_path / "osc.raw", sine_record(wrong))))
    assert values["f_ghz"] == pytest.approx(spec["frequency_hz"] * factor * 1e-9, rel=1e-5)
    assert values["swing_v"] == pytest.approx(spec["amplitude_v"] * factor, rel=5e-3)


# the fine window

def test_frequency_comes_from_the_window_alone(tmp_path):
    # 0.7 % slow before the window, as gear at 10 ps reads the tank; the window's 2.5 GHz counts
    spec = dict(case("sine_tank"), early_frequency_hz=2.5e9 * (1 - 0.007))
    values = osc.figures(raw.read(write(tmp_path / "osc.raw", sine_record(spec))))
    assert values["f_ghz"] == pytest.approx(2.5, rel=1e-5)


@pytest.mark.parametrize("step", [1.0e-12, 2.15e-12])
def test_window_at_or_under_the_settled_step_is_read(tmp_path, step):
    spec = dict(case("sine_tank"), window_step_s=step)
    values = osc.figures(raw.read(write(tmp_path / "osc.raw", sine_record(spec))))
    assert values["f_ghz"] == pytest.approx(2.5, rel=1e-5)


@pytest.mark.parametrize("step", [2.3e-12, 10e-12])
def test_window_over_the_settled_step_fails(tmp_path, capsys, step):
    spec = dict(case("sine_tank"), window_step_s=step)
    path = write(tmp_path / "osc.raw", sine_record(spec))
    with pytest.raises(MeasureError, match="step"):
        osc.figures(raw.read(path))
    assert osc.main([str(path)]) == 1
    assert "=" not in capsys.readouterr().out


def test_one_coarse_step_in_the_window_fails(tmp_path):
    record = sine_record(case("sine_tank"))
    time = record["time"]
    # drop three points in the middle of the 1.75 ns window (1167 steps of 1.5 ps): one step of 6 ps
    keep = np.ones(len(time), dtype=bool)
    keep[len(time) - 600:len(time) - 597] = False
    record = {name: vector[keep] for name, vector in record.items()}
    with pytest.raises(MeasureError, match="step of 6.00 ps"):
        osc.figures(raw.read(write(tmp_path / "osc.raw", record)))


def test_window_opened_too_late_fails(tmp_path):
    # the paced window covers only the last 1 ns of the 1.75 ns read; steps of 10 ps before it
    spec = dict(case("sine_tank"), window_s=1e-9)
    with pytest.raises(MeasureError, match="step"):
        osc.figures(raw.read(write(tmp_path / "osc.raw", sine_record(spec))))


def test_window_with_too_few_periods_fails(tmp_path, capsys):
    # 1.2 GHz gives 1 or 2 periods in the 1.75 ns window, under the 3 needed
    spec = dict(case("sine_tank"), frequency_hz=1.2e9)
    path = write(tmp_path / "osc.raw", sine_record(spec))
    with pytest.raises(MeasureError, match="periods"):
        osc.figures(raw.read(path))
    assert osc.main([str(path)]) == 1
    assert "=" not in capsys.readouterr().out


def test_record_without_the_tank_fails(tmp_path):
    record = sine_record(case("sine_tank"))
    del record["v(tank)"]
    path = write(tmp_path / "osc.raw", record)
    assert osc.main([str(path)]) == 1


# edges and signs

def test_rising_and_falling_edges_are_not_swapped():
    time = np.linspace(0, 10, 10001)
    square = np.where((time % 4) < 1, 1.0, 0.0)
    rising = crossings(time, square, 0.5, rising=True)
    falling = crossings(time, square, 0.5, rising=False)
    assert rising[0] == pytest.approx(4.0, abs=2e-3)
    assert falling[0] == pytest.approx(1.0, abs=2e-3)


def test_wake_time_has_the_right_sign_and_size(tmp_path):
    spec = case("wake_one_release")
    values = wake.figures(raw.read(write(tmp_path / "wake.raw", wake_record(spec))))
    print(values)
    assert values["t_ready_ns"] == pytest.approx(spec["releases"][0]["ready_after_s"] * 1e9, abs=0.05)
    assert values["ratio"] == pytest.approx(4.0, rel=1e-3)
    assert values["early_edges"] == 0
    assert 0.15 < values["det_swing_v"] < 0.22
    assert values["ready_swing_v"] == pytest.approx(spec["final_swing_v"], rel=0.02)
    assert values["period_err_pct"] < 0.5
    assert values["gate_settle_ns"] == pytest.approx(spec["gate_settle_s"] * 1e9, abs=1.0)
    assert values["pulse_ns"] == pytest.approx(0.8, abs=0.03)


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_wake_time_factor_is_seen(tmp_path, factor):
    spec = copy.deepcopy(case("wake_one_release"))
    spec["releases"][0]["ready_after_s"] *= factor
    spec["end_s"] = spec["releases"][0]["release_s"] + spec["releases"][0]["ready_after_s"] + 12e-9
    values = wake.figures(raw.read(write(tmp_path / "wake.raw", wake_record(spec))))
    assert values["t_ready_ns"] == pytest.approx(100 * factor, abs=0.05)


# the worst figure, wherever it stands

@pytest.mark.parametrize("values", [[3.0, 1.0, 2.0], [1.0, 2.0, 3.0]])
def test_worst_in_either_order(values):
    assert worst(values) == 3.0
    assert worst(values, highest=False) == 1.0


def test_early_clock_edges_are_counted(tmp_path):
    spec = case("wake_one_release")
    record = wake_record(spec)
    time, vdd = record["time"], spec["vdd_v"]
    glitch = (time > 30e-9) & (time < 30.3e-9)
    record["v(clk_out)"] = np.where(glitch, vdd, record["v(clk_out)"])
    values = wake.figures(raw.read(write(tmp_path / "wake.raw", record)))
    assert values["early_edges"] == 1


# inputs that must fail

def test_truncated_file_fails(tmp_path):
    path = write(tmp_path / "osc.raw", sine_record(case("sine_tank")))
    data = path.read_bytes()
    path.write_bytes(data[: len(data) - 1000])
    with pytest.raises(raw.RawError, match="truncated"):
        raw.read(path)
    assert osc.main([str(path)]) == 1


def test_garbled_file_fails(tmp_path):
    path = write(tmp_path / "osc.raw", sine_record(case("sine_tank")))
    data = path.read_bytes().replace(b"No. Points:", b"No. P#ints;", 1)
    path.write_bytes(data)
    with pytest.raises(raw.RawError):
        raw.read(path)
    assert osc.main([str(path)]) == 1


def test_missing_file_fails(tmp_path):
    with pytest.raises(raw.RawError):
        raw.read(tmp_path / "absent.raw")


def test_ready_that_never_rises_fails(tmp_path, capsys):
    spec = case("wake_one_release")
    record = wake_record(spec)
    record["v(ready)"] = np.zeros_like(record["time"])
    record["v(clk_out)"] = np.zeros_like(record["time"])
    path = write(tmp_path / "wake.raw", record)
    with pytest.raises(MeasureError):
        wake.figures(raw.read(path))
    assert wake.main([str(path)]) == 1
    assert "=" not in capsys.readouterr().out


def test_too_few_periods_fail(tmp_path):
    spec = dict(case("sine_tank"), duration_s=2.5e-9, window_s=2.5e-9)
    with pytest.raises(MeasureError, match="periods|shorter"):
        osc.figures(raw.read(write(tmp_path / "osc.raw", sine_record(spec))))


def test_detection_on_a_runt_swing_fails(tmp_path):
    spec = dict(case("wake_one_release"), det_threshold_v=0.05)
    path = write(tmp_path / "wake.raw", wake_record(spec))
    assert wake.main([str(path)]) == 1


def test_second_release_fails(tmp_path, capsys):
    # the wake bench releases once; a record with a power-down after it is another bench's
    spec = copy.deepcopy(case("wake_one_release"))
    spec["releases"][0]["power_down_s"] = 130e-9
    spec["releases"].append({"release_s": 145e-9, "ready_after_s": 100e-9, "power_down_s": None})
    spec["end_s"] = 257e-9
    path = write(tmp_path / "wake.raw", wake_record(spec))
    with pytest.raises(MeasureError, match="release"):
        wake.figures(raw.read(path))
    assert wake.main([str(path)]) == 1
    assert "=" not in capsys.readouterr().out


@pytest.mark.parametrize("name", ["det", "gate"])
def test_wake_record_without_a_probe_fails(tmp_path, capsys, name):
    record = wake_record(case("wake_one_release"))
    del record[name]
    path = write(tmp_path / "wake.raw", record)
    assert wake.main([str(path)]) == 1
    assert "=" not in capsys.readouterr().out


def test_run_that_ends_inside_the_final_window_fails(tmp_path):
    # READY 5 ns before the end: the last 10 ns would take CLK_OUT while it is still gated
    spec = dict(case("wake_one_release"), end_s=115e-9)
    with pytest.raises(MeasureError, match="final"):
        wake.figures(raw.read(write(tmp_path / "wake.raw", wake_record(spec))))


# frequency drift over supply and temperature

@pytest.mark.parametrize("worst_at", [0, 5])
def test_drift_picks_the_worst_point_first_or_last(tmp_path, worst_at):
    spec = case("sine_tank")
    offsets = [0.002, 0.0, -0.003, 0.001, -0.002, 0.004]
    offsets[worst_at] = -0.008
    records = []
    for index, offset in enumerate(offsets):
        point = dict(spec, frequency_hz=spec["frequency_hz"] * (1 + offset))
        records.append(raw.read(write(tmp_path / f"fstab{index}.raw", sine_record(point))))
    values = fstab.figures(records)
    print(values)
    assert values["dev_pct"] == pytest.approx(0.8, abs=0.01)
    assert values["f_ref_ghz"] == pytest.approx(2.5, rel=1e-4)


def test_drift_with_a_missing_record_fails(tmp_path):
    spec = case("sine_tank")
    for index in range(5):
        write(tmp_path / f"fstab{index}.raw", sine_record(spec))
    assert fstab.main([str(tmp_path)]) == 1


@pytest.mark.parametrize("spoilt", [0, 3])
def test_drift_with_one_unpaced_record_fails(tmp_path, capsys, spoilt):
    spec = case("sine_tank")
    for index in range(6):
        point = dict(spec, window_step_s=10e-12) if index == spoilt else spec
        write(tmp_path / f"fstab{index}.raw", sine_record(point))
    assert fstab.main([str(tmp_path)]) == 1
    assert "=" not in capsys.readouterr().out


def test_drift_with_a_garbled_record_fails(tmp_path, capsys):
    spec = case("sine_tank")
    for index in range(6):
        write(tmp_path / f"fstab{index}.raw", sine_record(spec))
    path = tmp_path / "fstab4.raw"
    path.write_bytes(path.read_bytes().replace(b"Variables:", b"Variablez:", 1))
    assert fstab.main([str(tmp_path)]) == 1
    assert "=" not in capsys.readouterr().out
