import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "post" / "step.py"
OMEGA = 2 * np.pi * 20e6
SAMPLE = 0.2e-9

specification = importlib.util.spec_from_file_location("step", SCRIPT)
step = importlib.util.module_from_spec(specification)
specification.loader.exec_module(step)


# RESPONSES
def second_order(zeta):
    damped = OMEGA * np.sqrt(1 - zeta ** 2)
    return lambda t: 1 - np.exp(-zeta * OMEGA * t) / np.sqrt(1 - zeta ** 2) * np.sin(damped * t + np.arccos(zeta))


def first_order(t):
    return 1 - np.exp(-t / 10e-9)


def undershoot(t):
    # dips to -0.21 first and then creeps up to one without passing it
    x = t / 10e-9
    return 1 - (1 + 2 * x) * np.exp(-x)


def write_record(path, shape, initial=0.0, size=1.0, before=None, step_at=100e-9, stop=1e-6,
                 header="time resp"):
    # Same layout as ngspice wrdata: one name line, then one sample a line
    time = np.arange(int(round(stop / SAMPLE)) + 1) * SAMPLE
    delay = np.clip(time - step_at, 0, None)
    level = initial if before is None else before
    response = np.where(time < step_at, level, initial + size * shape(delay))
    lines = ["".join(f" {name:<15}" for name in header.split())]
    lines += [f" {t:.8e}  {v:.8e} " for t, v in zip(time, response)]
    path.write_text("\n".join(lines) + "\n")
    return path


def figures(capsys, *arguments):
    step.main([str(argument) for argument in arguments])
    output = capsys.readouterr().out
    return {name: float(value) for name, value in (line.split(" = ") for line in output.splitlines())}


def refused(*arguments):
    with pytest.raises(SystemExit) as caught:
        step.main([str(argument) for argument in arguments])
    assert caught.value.code not in (0, None)
    message = str(caught.value.code)
    assert message.startswith("step: ") and "\n" not in message
    return message


# KNOWN ANSWERS
@pytest.mark.parametrize("zeta, overshoot, margin", [(0.5, 16.3, 51.8), (0.7, 4.6, 65.2)])
@pytest.mark.parametrize("initial, size", [(0.0, 1.0), (0.9, 0.2), (1.2, -0.3), (-0.4, -1.0)])
def test_second_order_step(tmp_path, capsys, zeta, overshoot, margin, initial, size):
    path = write_record(tmp_path / "dm.dat", second_order(zeta), initial=initial, size=size)
    result = figures(capsys, f"dm={path}")
    assert result["overshoot_dm_pct"] == pytest.approx(overshoot, abs=0.3)
    assert result["pm_step_dm_deg"] == pytest.approx(margin, abs=0.5)


@pytest.mark.parametrize("shape", [first_order, undershoot])
def test_no_overshoot_gives_the_bound(tmp_path, capsys, shape):
    # 73.84 degrees is the margin of a second-order loop with 0.1 % overshoot
    result = figures(capsys, f"cm={write_record(tmp_path / 'cm.dat', shape)}")
    assert result["overshoot_cm_pct"] == 0
    assert result["pm_step_cm_deg"] == pytest.approx(73.84, abs=0.01)


def test_double_amplitude_keeps_the_overshoot(tmp_path, capsys):
    single = figures(capsys, f"dm={write_record(tmp_path / 'single.dat', second_order(0.5), size=0.1)}")
    double = figures(capsys, f"dm={write_record(tmp_path / 'double.dat', second_order(0.5), size=0.2)}")
    assert double["overshoot_dm_pct"] == pytest.approx(single["overshoot_dm_pct"], abs=1e-4)


def test_initial_level_comes_from_the_pre_step_samples(tmp_path, capsys):
    # The response starts from 0 but the samples before the step sit at 0.1, so the
    # overshoot is (1.163 - 0.1) / 0.9 - 1 = 18.1 %.
    path = write_record(tmp_path / "dm.dat", second_order(0.5), before=0.1)
    result = figures(capsys, f"dm={path}")
    assert result["overshoot_dm_pct"] == pytest.approx(18.1, abs=0.3)


def test_initial_level_is_the_mean(tmp_path, capsys):
    # Pre-step samples alternate 0.1 V either side of zero, so only their mean is zero
    path = write_record(tmp_path / "dm.dat", second_order(0.5))
    lines = path.read_text().splitlines()
    for number in range(1, 501):
        time, value = lines[number].split()
        lines[number] = f" {time}  {float(value) + (0.1 if number % 2 else -0.1):.8e} "
    path.write_text("\n".join(lines) + "\n")
    assert figures(capsys, f"dm={path}")["overshoot_dm_pct"] == pytest.approx(16.3, abs=0.3)


def test_step_at_is_used(tmp_path, capsys):
    path = write_record(tmp_path / "dm.dat", second_order(0.5), step_at=250e-9)
    result = figures(capsys, f"dm={path}", "--step-at", 250e-9)
    assert result["overshoot_dm_pct"] == pytest.approx(16.3, abs=0.3)
    late = figures(capsys, f"dm={write_record(tmp_path / 'early.dat', second_order(0.5))}", "--step-at", 150e-9)
    assert late["overshoot_dm_pct"] < 10


def test_settle_window_is_used(tmp_path, capsys):
    # A sag of 50 mV from 700 ns on lowers the final level of the default window to 0.95,
    # so the default gives 1.163 / 0.95 - 1 = 22.4 % and 400 to 600 ns gives 16.3 %.
    sagging = lambda t: second_order(0.5)(t) - np.where(t > 600e-9, 0.05, 0.0)
    path = write_record(tmp_path / "dm.dat", sagging)
    assert figures(capsys, f"dm={path}")["overshoot_dm_pct"] == pytest.approx(22.4, abs=0.3)
    result = figures(capsys, f"dm={path}", "--settle-from", 400e-9, "--settle-to", 600e-9)
    assert result["overshoot_dm_pct"] == pytest.approx(16.3, abs=0.3)


@pytest.mark.parametrize("order", [("dm", "cm"), ("cm", "dm")])
def test_each_label_has_its_own_figure(tmp_path, capsys, order):
    files = {"dm": write_record(tmp_path / "dm.dat", second_order(0.5)),
             "cm": write_record(tmp_path / "cm.dat", second_order(0.7), initial=0.9, size=-0.05)}
    step.main([f"{label}={files[label]}" for label in order])
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == [
        name for label in order for name in (f"overshoot_{label}_pct", f"pm_step_{label}_deg")]
    result = {name: float(value) for name, value in (line.split(" = ") for line in lines)}
    assert result["overshoot_dm_pct"] == pytest.approx(16.3, abs=0.3)
    assert result["pm_step_dm_deg"] == pytest.approx(51.8, abs=0.5)
    assert result["overshoot_cm_pct"] == pytest.approx(4.6, abs=0.3)
    assert result["pm_step_cm_deg"] == pytest.approx(65.2, abs=0.5)


def test_ngspice_wrdata_file(tmp_path, capsys):
    # Series RLC with zeta 0.5 at 20 MHz, stepped from 0.9 to 1.1 V at 100 ns
    deck = "\n".join([
        "series RLC step response",
        "vin in 0 pwl(0 0.9 100n 0.9 100.01n 1.1)",
        "r1 in a 125.66",
        "l1 a out 1u",
        "c1 out 0 63.326p",
        ".ic v(out)=0.9",
        ".control",
        "set num_threads=1",
        "tran 0.5n 600n 0 0.5n uic",
        "linearize v(out)",
        "let resp = v(out)",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata step.dat resp",
        ".endc",
        ".end",
    ])
    (tmp_path / "rlc.sp").write_text(deck + "\n")
    run = subprocess.run(["ngspice", "-b", "rlc.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    result = figures(capsys, f"rlc={tmp_path / 'step.dat'}")
    assert result["overshoot_rlc_pct"] == pytest.approx(16.3, abs=0.3)
    assert result["pm_step_rlc_deg"] == pytest.approx(51.8, abs=0.5)


# REFUSED INPUT
def test_missing_file(tmp_path):
    assert "cannot read" in refused(f"dm={tmp_path / 'absent.dat'}")


def test_empty_file(tmp_path):
    (tmp_path / "dm.dat").write_text("\n")
    assert "empty" in refused(f"dm={tmp_path / 'dm.dat'}")


@pytest.mark.parametrize("header", ["time v(resp)", "time out", "time resp resp", "resp time", "time"])
def test_wrong_header(tmp_path, header):
    path = write_record(tmp_path / "dm.dat", second_order(0.5), header=header)
    assert "header" in refused(f"dm={path}")


@pytest.mark.parametrize("bad", ["abc", "nan", "inf", "", "1.0 2.0"])
def test_garbled_value(tmp_path, bad):
    path = write_record(tmp_path / "dm.dat", second_order(0.5))
    lines = path.read_text().splitlines()
    fields = lines[700].split()
    fields[1] = bad
    lines[700] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    assert "line 701" in refused(f"dm={path}")


def test_non_uniform_step(tmp_path):
    path = write_record(tmp_path / "dm.dat", second_order(0.5))
    lines = path.read_text().splitlines()
    del lines[900]
    path.write_text("\n".join(lines) + "\n")
    assert "uniform" in refused(f"dm={path}")


def test_pre_step_needs_five_samples(tmp_path, capsys):
    # Samples fall every 0.2 ns from zero
    path = write_record(tmp_path / "five.dat", second_order(0.5), step_at=1e-9)
    assert figures(capsys, f"dm={path}", "--step-at", 1e-9)["overshoot_dm_pct"] == pytest.approx(16.3, abs=0.3)
    path = write_record(tmp_path / "four.dat", second_order(0.5), step_at=0.8e-9)
    assert "before the step" in refused(f"dm={path}", "--step-at", 0.8e-9)


@pytest.mark.parametrize("start, stop", [(800e-9, 1.2e-6), (-50e-9, 50e-9), (1.1e-6, 1.2e-6)])
def test_settle_window_outside_the_record(tmp_path, start, stop):
    path = write_record(tmp_path / "dm.dat", second_order(0.5))
    # The = form keeps argparse from taking a negative time for an option
    assert "outside the record" in refused(f"dm={path}", f"--settle-from={start}", f"--settle-to={stop}")


def test_settle_window_needs_five_samples(tmp_path, capsys):
    path = write_record(tmp_path / "dm.dat", second_order(0.5))
    result = figures(capsys, f"dm={path}", "--settle-from", 900e-9, "--settle-to", 900.8e-9)
    assert result["overshoot_dm_pct"] == pytest.approx(16.3, abs=0.3)
    assert "settle window" in refused(f"dm={path}", "--settle-from", 900e-9, "--settle-to", 900.6e-9)


def test_settle_window_before_the_step(tmp_path):
    path = write_record(tmp_path / "dm.dat", second_order(0.5))
    assert "not after the step" in refused(f"dm={path}", "--settle-from", 50e-9, "--settle-to", 300e-9)


@pytest.mark.parametrize("options", [["--settle-from", 800e-9], ["--settle-to", 1e-6],
                                     ["--settle-from", 900e-9, "--settle-to", 800e-9],
                                     ["--settle-from", "nan", "--settle-to", 1e-6], ["--step-at", "inf"]])
def test_bad_options(tmp_path, options):
    refused(f"dm={write_record(tmp_path / 'dm.dat', second_order(0.5))}", *options)


def test_no_step(tmp_path):
    path = write_record(tmp_path / "dm.dat", second_order(0.5), initial=0.9, size=0.0)
    assert "too small" in refused(f"dm={path}")


def test_overshoot_beyond_a_second_order_loop(tmp_path):
    # peaks at 3.5 times the step, 30 ns after it
    bump = lambda t: 1 + 2.5 * (t / 30e-9) * np.exp(1 - t / 30e-9)
    assert "second-order" in refused(f"dm={write_record(tmp_path / 'dm.dat', bump)}")


@pytest.mark.parametrize("arguments", [["dm"], ["dm="], ["1dm={a}"], ["dm={a}", "dm={b}"]])
def test_bad_labels(tmp_path, arguments):
    files = {"a": write_record(tmp_path / "a.dat", second_order(0.5)),
             "b": write_record(tmp_path / "b.dat", second_order(0.7))}
    assert "LABEL=FILE" in refused(*[argument.format(**files) for argument in arguments]) or len(arguments) == 2


def test_command_line_exit_status(tmp_path):
    environment = {"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}
    run = subprocess.run([sys.executable, str(SCRIPT), "dm=dm.dat"], cwd=ROOT, capture_output=True, text=True,
                         env=environment)
    assert run.returncode != 0 and run.stderr.startswith("step: cannot read")
    write_record(tmp_path / "dm.dat", second_order(0.5))
    run = subprocess.run([sys.executable, str(SCRIPT), "dm=dm.dat"], cwd=ROOT, capture_output=True, text=True,
                         env=environment)
    assert run.returncode == 0, run.stderr
    assert [line.split(" = ")[0] for line in run.stdout.splitlines()] == ["overshoot_dm_pct", "pm_step_dm_deg"]
