"""LSB step of the bank bench against banks of known capacitors"""

from pathlib import Path

import pytest

from grebe import spice

ROOT = Path(__file__).resolve().parent.parent
DECK = (ROOT / "benches/bank_lsb.sp").read_text()

# the kit's inverter as an ideal one: these tests judge the measurement, not the drive
INVERTER = """
.subckt sg13g2_inv_1 Y A VDD VSS
by Y VSS v=v(VDD, VSS) - v(A, VSS)
.ends sg13g2_inv_1
"""


def bank(step_f, on_adds=True):
    """A bank of 100 fF fixed and one switched capacitor that S0 joins to VSS (or lets go of)."""
    on = "v(S0, VSS) > 0.6" if on_adds else "v(S0, VSS) < 0.6"
    return f"""
.subckt trim_bank TANK VSS PDB S0 S1 S2 S3 S4 S5
cfix TANK VSS 100f
cu TANK d0 {step_f}f
bsw d0 VSS i=v(d0, VSS) * ({on} ? 1 : 1e-12)
.ends trim_bank
"""


def run(tmp_path, cells, deck=DECK):
    text = deck.replace("\n.end\n", cells + INVERTER + "\n.end\n")
    text = text.replace("\n", "\n.param vdd=1.2\n", 1)
    return spice.run(tmp_path, "bank_lsb", text)


@pytest.mark.parametrize("step_f", [3.0, 6.0])
def test_known_step(tmp_path, step_f):
    assert run(tmp_path, bank(step_f))["lsb_ff"] == pytest.approx(step_f, rel=2e-3)


def test_a_step_that_removes_capacitance_is_negative(tmp_path):
    assert run(tmp_path, bank(3.0, on_adds=False))["lsb_ff"] == pytest.approx(-3.0, rel=2e-3)


def test_a_missing_second_code_fails(tmp_path):
    lines = DECK.splitlines(keepends=True)
    second = max(i for i, line in enumerate(lines) if line.startswith("ac "))
    with pytest.raises(spice.SpiceError):
        run(tmp_path, bank(3.0), "".join(lines[:second] + lines[second + 1:]))


def test_a_missing_bank_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        run(tmp_path, "")
