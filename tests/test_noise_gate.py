import math
import re
import subprocess
from pathlib import Path

import pytest

CASE = Path(__file__).resolve().parent / "cases" / "noise_gate.sp"
BOLTZMANN = 1.380649e-23


def resistor_nv(ohms, celsius=27.0):
    return math.sqrt(4 * BOLTZMANN * (celsius + 273.15) * ohms) * 1e9


def simulate(tmp_path, edits=()):
    text = CASE.read_text()
    for old, new in edits:
        assert old in text
        text = text.replace(old, new)
    (tmp_path / "deck.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    found = re.findall(r"^vn_nv\s*=\s*(\S+)", result.stdout, re.MULTILINE)
    assert len(found) == 1, result.stdout
    return float(found[0])


def test_one_gate_resistor(tmp_path):
    assert simulate(tmp_path) == pytest.approx(resistor_nv(1e3), rel=2e-3)


def test_both_gate_resistors(tmp_path):
    both = simulate(tmp_path, [("{rn} noisy=0", "{rn}")])
    assert both == pytest.approx(math.sqrt(2) * resistor_nv(1e3), rel=2e-3)


def test_larger_resistor(tmp_path):
    assert simulate(tmp_path, [(".param rn=1k", ".param rn=4k")]) == pytest.approx(resistor_nv(4e3), rel=2e-3)


def test_reference_on_one_gate_only(tmp_path):
    # ngspice drives only the named source, so the antiphase half must come from it
    single = simulate(tmp_path, [("gate   0      -0.5", "gate   0      0")])
    assert single == pytest.approx(2 * resistor_nv(1e3), rel=2e-3)


def test_garbled_deck_fails(tmp_path):
    with pytest.raises(AssertionError):
        simulate(tmp_path, [("noise v(outp, outn) vgate", "noise v(outp, outn) vnone")])
