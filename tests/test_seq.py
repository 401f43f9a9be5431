"""Sequencer runner against stored bench outputs"""

import subprocess
import sys
from pathlib import Path

import pytest

from grebe import seq

CASES = Path(__file__).resolve().parent / "cases"
ROOT = CASES.parent.parent


def case(name):
    return str(CASES / f"seq_{name}.txt")


def test_good_outputs(capsys):
    assert seq.main([case("bench_good"), case("reset_good")]) == 0
    assert capsys.readouterr().out == "failures = 0\nunknowns = 0\n"


def test_failures_are_counted(capsys):
    assert seq.main([case("bench_failing"), case("reset_good")]) == 0
    assert capsys.readouterr().out == "failures = 279\nunknowns = 0\n"


@pytest.mark.parametrize("bench, reset", [
    ("bench_truncated", "reset_good"),
    ("bench_garbled", "reset_good"),
    ("bench_miscount", "reset_good"),
    ("bench_good", "reset_stuck"),
    ("bench_good", "missing"),
])
def test_bad_output_gives_no_figures(capsys, bench, reset):
    assert seq.main([case(bench), case(reset)]) == 1
    assert capsys.readouterr().out == ""


def test_empty_output_gives_no_figures(tmp_path, capsys):
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    assert seq.main([str(empty), case("reset_good")]) == 1
    assert capsys.readouterr().out == ""


def test_runner_exits_non_zero_on_truncated_output():
    done = subprocess.run([sys.executable, "-m", "grebe.seq", case("bench_truncated"), case("reset_good")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "did not reach its end" in done.stderr


def test_compile_failure_gives_no_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(seq, "BENCH", [tmp_path / "missing_tb.sv"])
    assert seq.main([]) == 1
    assert capsys.readouterr().out == ""
