import re
from pathlib import Path

import numpy as np
import pytest

import sine
from ngspice_case import run_case

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "sine.sp"
STAND_INS = ROOT / "tests" / "cases" / "lossy_integrator.sp"
RIN, RSOURCE, CF = 40e3, 500.0, 1.88e-12  # a side, as in the stand-in and the fixture


def source_drive():
    # The fixture's own source and held servo, without the kit devices of the rest of the file
    text = (ROOT / "benches" / "lib" / "fixture.sp").read_text()
    block = re.search(r"^\.subckt source_drive_held .*?^\.ends source_drive_held$", text, re.S | re.M)
    assert block, "no source_drive_held in the fixture"
    return block.group(0) + "\n"


def run_bench(folder, **parameters):
    (folder / "source_drive.sp").write_text(source_drive())
    edits = [(".include cells/integrator.sp", f".include {STAND_INS}"),
             (".include benches/lib/fixture.sp", ".include source_drive.sp")]
    deck = DECK.read_text()
    fresh = {}
    for name, value in parameters.items():
        # a parameter that the deck sets is replaced where it stands
        found = re.search(rf"^\.param {name}=\S+$", deck, re.M)
        if found:
            edits.append((found.group(0), f".param {name}={value}"))
        else:
            fresh[name] = value
    if fresh:
        line = " ".join(f"{name}={value}" for name, value in fresh.items())
        edits.append((".param vpp=1.0", f".param vpp=1.0\n.param {line}"))
    return run_case(folder, deck, edits)


def printed(output, name):
    values = re.findall(rf"^{name} = (\S+)$", output, re.M)
    assert len(values) == 1, f"{name} printed {len(values)} times"
    return float(values[0])


def test_lossy_integrator_starts_settled(tmp_path):
    gain, rectify = 89, 2e-3
    output = run_bench(tmp_path, gain=gain, rectify=rectify)
    tau = (1 + gain) * (RIN + RSOURCE) * CF
    assert printed(output, "slow_tau_us") == pytest.approx(tau * 1e6, rel=0.005)

    record = sine.read_record(str(tmp_path / "sine.dat"))
    figures = sine.sine_figures(record, 1e6, 2, 1.0, start_after=2.6e-6)

    # The squared input offsets the gate by rectify a^2/2 on average, with a the
    # input amplitude at the resistor's end, and the lossy integrator multiplies it by -gain.
    part, _ = sine.window(record, 1e6, 2)
    source = abs(sine.harmonic(part["time"], part["vind"], 1e6, 1))
    settled = -gain * rectify * (source * RIN / (RIN + RSOURCE)) ** 2 / 2
    assert figures["dm_mean_mv"] == pytest.approx(1e3 * settled, rel=0.01)
    assert abs(figures["dm_drift_mv"]) < 0.01
    assert figures["out_vpp"] == pytest.approx(1.0, abs=0.005)

    # With the start at the right phase only the offset is left for the pulse,
    # the part of it that the slow pole has not covered by 2.5 us.
    left = settled * np.exp(-2.5e-6 / tau)
    assert printed(output, "slow_step_mv") == pytest.approx(1e3 * left, rel=0.03)


def test_linear_integrator_needs_no_pulse(tmp_path):
    output = run_bench(tmp_path, rectify=0)
    assert abs(printed(output, "slow_step_mv")) < 0.01
    figures = sine.sine_figures(sine.read_record(str(tmp_path / "sine.dat")), 1e6, 2, 1.0)
    assert abs(figures["dm_mean_mv"]) < 0.01
    assert abs(figures["dm_drift_mv"]) < 0.002


def test_pole_in_the_right_half_plane_stops_the_bench(tmp_path):
    (tmp_path / "source_drive.sp").write_text(source_drive())
    with pytest.raises(AssertionError, match="slow pole is not in the left half-plane"):
        run_bench(tmp_path, gain=-3)
    assert not (tmp_path / "sine.dat").exists()


def test_half_frequency_scales_every_time(tmp_path):
    # At 500 kHz every stop, the pulse and the step scale with the period, so
    # the settled lossy integrator gives the same figures at twice the time.
    gain, rectify, fin = 89, 2e-3, 5e5
    output = run_bench(tmp_path, gain=gain, rectify=rectify, fin=fin)
    tau = (1 + gain) * (RIN + RSOURCE) * CF
    assert printed(output, "slow_tau_us") == pytest.approx(tau * 1e6, rel=0.005)

    record = sine.read_record(str(tmp_path / "sine.dat"))
    assert record["time"][-1] == pytest.approx(4.7 / fin, rel=1e-3)
    figures = sine.sine_figures(record, fin, 2, 1.0, start_after=2.6 / fin)
    part, _ = sine.window(record, fin, 2)
    source = abs(sine.harmonic(part["time"], part["vind"], fin, 1))
    settled = -gain * rectify * (source * RIN / (RIN + RSOURCE)) ** 2 / 2
    assert figures["dm_mean_mv"] == pytest.approx(1e3 * settled, rel=0.01)
    assert abs(figures["dm_drift_mv"]) < 0.01
    assert figures["out_vpp"] == pytest.approx(1.0, abs=0.005)
    # the input for 1.0 Vpp out is twice as large as at 1 MHz, for an integrator
    assert source * RIN / (RIN + RSOURCE) == pytest.approx(
        0.5 * 2 * 3.14159265 * fin * (RIN + RSOURCE) * CF * RIN / (RIN + RSOURCE), rel=0.03)
