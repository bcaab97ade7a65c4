import importlib.util
import shutil
import struct
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "doc" / "plots.py"
CASES = ROOT / "tests" / "cases" / "plots"
PLOTS = ["outputs_worst.png", "loop_gain.png", "noise.png", "thd_amplitude.png"]

# The case files are written by tests/cases/plots/generate.py.

specification = importlib.util.spec_from_file_location("plots", SCRIPT)
plots = importlib.util.module_from_spec(specification)
specification.loader.exec_module(plots)


def draw(out, run=CASES / "run", records=CASES / "records"):
    plots.main(["--run", str(run), "--records", str(records), "--out", str(out)])


def refused(out, capsys, **folders):
    with pytest.raises(SystemExit) as caught:
        draw(out, **folders)
    assert caught.value.code not in (0, None)
    return str(caught.value.code) + capsys.readouterr().err


def copy(tmp_path):
    shutil.copytree(CASES, tmp_path / "cases")
    return tmp_path / "cases" / "run", tmp_path / "cases" / "records"


# PICTURES
def test_every_plot_is_written(tmp_path, capsys):
    draw(tmp_path)
    assert capsys.readouterr().out.count("plots: wrote") == len(PLOTS)
    for name in PLOTS:
        image = (tmp_path / name).read_bytes()
        assert image[:8] == b"\x89PNG\r\n\x1a\n"
        assert struct.unpack(">II", image[16:24]) == (640, 420)
        assert 1000 < len(image) < 150_000


# WORST CORNER
@pytest.mark.parametrize("order", [("tt", "ff_hot", "ss_cold"), ("ff_hot", "ss_cold", "tt"),
                                   ("ss_cold", "tt", "ff_hot")])
def test_worst_corner_in_any_order(tmp_path, order):
    values = {"tt": 0.950226, "ss_cold": 0.923706, "ff_hot": 1.44125}
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        "cm_error_mismatch,tt sample 1,4.5,mV,schematic\n"
        + "".join(f"cm_error,{corner},{values[corner]},mV,schematic\n" for corner in order))
    assert plots.worst_corner(tmp_path) == "ff_hot"


def test_outputs_come_from_the_worst_corner(tmp_path, capsys):
    # The case holds a sine record at ff_hot only, the corner of the largest cm_error
    run, records = copy(tmp_path)
    values = run / "spec" / "values.csv"
    values.write_text(values.read_text().replace("cm_error,tt,0.950226", "cm_error,tt,1.950226"))
    assert f"{run / 'spec' / 'sine' / 'tt' / 'sine.dat'}" in refused(tmp_path, capsys, run=run, records=records)
    assert not (tmp_path / "outputs_worst.png").exists()
    assert (tmp_path / "loop_gain.png").exists()


# KNOWN LOOP
def test_loop_level_and_phase():
    # A0 of 1e4 (cmloop, tt) and 4500 (dmloop, ss_cold), poles at 100 Hz or 1 kHz and 20 MHz
    for path, a0, pole in ((CASES / "run" / "spec" / "cmloop" / "tt" / "loop_bal.dat", 1e4, 100.0),
                           (CASES / "run" / "spec" / "dmloop" / "ss_cold" / "loop_bal.dat", 4500.0, 1e3)):
        frequency, level, phase = plots.loop_gain(str(path))
        gain = a0 / ((1 + 1j * frequency / pole) * (1 + 1j * frequency / 20e6))
        assert level == pytest.approx(20 * np.log10(abs(gain)), abs=0.01)
        assert phase == pytest.approx(np.degrees(np.angle(gain)), abs=0.1)
        assert phase[-1] < -170


def test_mismatch_samples_are_left_out():
    # tt_sample_1 holds a file that cannot be read, so reading it would fail
    assert plots.corners(str(CASES / "run" / "spec" / "cmloop")) == ["ss_cold", "tt"]


# REFUSED INPUT
def test_missing_run(tmp_path, capsys):
    assert "no such run folder" in refused(tmp_path, capsys, run=tmp_path / "absent")
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("part, plot", [
    ("run/spec/values.csv", "outputs_worst.png"),
    ("run/spec/sine/ff_hot/sine.dat", "outputs_worst.png"),
    ("run/spec/dmloop", "loop_gain.png"),
    ("run/spec/cmloop/tt/loop_bal.dat", "loop_gain.png"),
    ("run/spec/model", "noise.png"),
    ("run/spec/model/tt/noise.dat", "noise.png"),
    ("records/thd_amplitude.csv", "thd_amplitude.png"),
])
def test_missing_input(tmp_path, capsys, part, plot):
    run, records = copy(tmp_path)
    path = tmp_path / "cases" / part
    shutil.rmtree(path) if path.is_dir() else path.unlink()
    out = tmp_path / "out"
    out.mkdir()
    message = refused(out, capsys, run=run, records=records)
    assert str(path) in message and f"1 of 4 plots not written: {plot}" in message
    assert sorted(item.name for item in out.iterdir()) == sorted(set(PLOTS) - {plot})


@pytest.mark.parametrize("part, old, new, message", [
    ("records/thd_amplitude.csv", "amplitude_vpp,", "amplitude,", "header"),
    ("records/thd_amplitude.csv", "1.0,-80.0,-80.6", "1.0,-80.0,-8O.6", "not a number"),
    ("records/thd_amplitude.csv", "1.0,-80.0,-80.6", "1.0,-80.0", "2 fields"),
    ("run/spec/model/tt/noise.dat", "frequency vn", "frequency onoise", "header"),
    ("run/spec/model/tt/noise.dat", "1.000000e+05 ", "1.000000e+05 x", "not a number"),
    ("run/spec/sine/ff_hot/sine.dat", "vind", "vin", "header"),
], ids=["thd header", "thd number", "thd fields", "noise header", "noise number", "sine header"])
def test_garbled_input(tmp_path, capsys, part, old, new, message):
    run, records = copy(tmp_path)
    path = tmp_path / "cases" / part
    assert old in path.read_text()
    path.write_text(path.read_text().replace(old, new, 1))
    result = refused(tmp_path, capsys, run=run, records=records)
    assert str(path) in result and message in result


def test_noise_with_the_output_column(tmp_path):
    # the model bench's record carries von beside vn, and vn is what is drawn
    path = tmp_path / "noise.dat"
    path.write_text(" frequency vn von\n1e5 2e-8 5e-6\n1e6 1e-8 4e-6\n")
    frequency, density = plots.read_noise(str(path))
    assert list(frequency) == [1e5, 1e6]
    assert list(density) == [2e-8, 1e-8]


def test_noise_with_a_short_row_is_refused(tmp_path):
    path = tmp_path / "noise.dat"
    path.write_text(" frequency vn von\n1e5 2e-8 5e-6\n1e6 1e-8\n")
    with pytest.raises(SystemExit):
        plots.read_noise(str(path))
