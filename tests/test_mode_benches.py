import math
import re
from pathlib import Path

import pytest

from ngspice_case import run_case

ROOT = Path(__file__).resolve().parents[1]
STAND_INS = ROOT / "tests" / "cases" / "mode_stand_ins.sp"
BAND = 0.005


def run_bench(folder, name, lp=0, **parameters):
    deck = (ROOT / "benches" / f"{name}.sp").read_text()
    edits = [(".include cells/integrator.sp", f".include {STAND_INS}"),
             (".include benches/lib/fixture.sp", "")]
    line = " ".join(f"{key}={value}" for key, value in parameters.items())
    edits.append((".param lp=0", f".param lp={lp}\n.param {line}" if line else f".param lp={lp}"))
    return run_case(folder, deck, edits)


def printed(output, name):
    values = re.findall(rf"^{name} = (\S+)$", output, re.M)
    assert len(values) == 1, f"{name} printed {len(values)} times"
    return float(values[0])


def settle_us(amplitude, tau_us):
    # a first-order error amplitude exp(-t/tau) inside the band
    return tau_us * math.log(amplitude / BAND)


# OFF STATE
def test_off_state_currents_and_level(tmp_path):
    output = run_bench(tmp_path, "offstate", ioff="0.5u", offlevel="3m")
    assert printed(output, "idd_off_ua") == pytest.approx(0.5, rel=0.01)
    assert printed(output, "iref_supply_ua") == pytest.approx(10, rel=0.01)
    assert printed(output, "out_off_mv") == pytest.approx(3, rel=0.01)
    assert printed(output, "iref_pin_mv") == pytest.approx(1000, rel=0.01)


def test_off_state_takes_the_higher_output(tmp_path):
    # a negative level on both outputs reads as its magnitude
    output = run_bench(tmp_path, "offstate", offlevel="-7m")
    assert printed(output, "out_off_mv") == pytest.approx(7, rel=0.01)


# WAKE-UP
@pytest.mark.parametrize("tdm_us", [0.5, 2.0])
def test_wake_up_is_the_slower_of_common_mode_and_differential(tmp_path, tdm_us):
    output = run_bench(tmp_path, "wakeup", tcm="1u", tdm=f"{tdm_us}u", dmv=0.1, tbp="0.5u", tvmc="0.8u")
    cm, dm = settle_us(0.6, 1.0), settle_us(0.1, tdm_us)
    assert printed(output, "cm_us") == pytest.approx(cm, abs=0.03)
    assert printed(output, "dm_us") == pytest.approx(dm, abs=0.03)
    assert printed(output, "wake_up_us") == pytest.approx(max(cm, dm), abs=0.03)
    assert printed(output, "vbp_settle_us") == pytest.approx(settle_us(0.6, 0.5), abs=0.03)
    assert printed(output, "vmc_settle_us") == pytest.approx(settle_us(0.8, 0.8), abs=0.03)


def test_wake_up_still_moving_prints_no_time(tmp_path):
    output = run_bench(tmp_path, "wakeup", tcm="5u")
    assert "still out of its 5 mV band" in output
    assert not re.search(r"^wake_up_us = ", output, re.M)


# LP TOGGLE
@pytest.mark.parametrize("lp", [0, 1])
def test_toggle_settles_in_both_directions(tmp_path, lp):
    # lp rising pushes the common mode up and lp falling pulls it down, and both read the same
    output = run_bench(tmp_path, "toggle", lp=lp, tbump="0.5u", bumpv=0.2)
    assert printed(output, "toggle_us") == pytest.approx(settle_us(0.2, 0.5), abs=0.03)
    assert printed(output, "cm_peak_mv") == pytest.approx(200, rel=0.03)


def test_toggle_still_moving_prints_no_time(tmp_path):
    output = run_bench(tmp_path, "toggle", tbump="8u", bumpv=0.2)
    assert "still out of their 5 mV band" in output
    assert not re.search(r"^toggle_us = ", output, re.M)
