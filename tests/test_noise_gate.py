import math
import re
from pathlib import Path

import pytest

from ngspice_case import run_case

CASE = Path(__file__).resolve().parent / "cases" / "noise_gate.sp"
BOLTZMANN = 1.380649e-23


def resistor_nv(ohms, celsius=27.0):
    return math.sqrt(4 * BOLTZMANN * (celsius + 273.15) * ohms) * 1e9


def simulate(tmp_path, edits=()):
    output = run_case(tmp_path, CASE.read_text(), edits)
    found = re.findall(r"^vn_nv\s*=\s*(\S+)", output, re.MULTILINE)
    assert len(found) == 1, output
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
