import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "post" / "sine.py"
FREQ = 1e6
OMEGA = 2 * np.pi * FREQ

specification = importlib.util.spec_from_file_location("sine", SCRIPT)
sine = importlib.util.module_from_spec(specification)
specification.loader.exec_module(sine)


def cosine(amplitude, harmonic=1, degrees=0.0):
    return lambda t: amplitude * np.cos(harmonic * OMEGA * t + np.radians(degrees))


def zero(t):
    return 0 * t


def write_record(path, dm=cosine(0.5, degrees=90), cm=zero, vind=cosine(0.25),
                 periods=4.0, points=200, header="time outp outn vref vind"):
    # Same layout as ngspice wrdata: one name line, then one sample a line
    time = np.arange(int(round(periods * points)) + 1) / (points * FREQ)
    vref = 0.9 + zero(time)
    common = vref + cm(time)
    columns = [time, common + dm(time) / 2, common - dm(time) / 2, vref, vind(time)]
    lines = ["".join(f" {name:<15}" for name in header.split())]
    lines += ["".join(f"{value: .8e} " for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


def figures(capsys, path, *options):
    sine.main(["--file", str(path), *options])
    output = capsys.readouterr().out
    return {name: float(value) for name, value in (line.split(" = ") for line in output.splitlines())}


def refused(path, *options):
    with pytest.raises(SystemExit) as caught:
        sine.main(["--file", str(path), *options])
    assert caught.value.code not in (0, None)
    return str(caught.value.code)


# KNOWN ANSWERS
def test_clean_integrator_output(tmp_path, capsys):
    result = figures(capsys, write_record(tmp_path / "sine.dat"))
    assert result["out_vpp"] == pytest.approx(1.0, abs=1e-6)
    assert result["amp_error_pct"] == pytest.approx(0.0, abs=1e-4)
    assert result["phase_error_deg"] == pytest.approx(0.0, abs=1e-4)
    assert result["cm_error_mv"] == pytest.approx(0.0, abs=1e-5)
    assert result["dm_mean_mv"] == pytest.approx(0.0, abs=1e-6)
    assert result["thd_dbc"] < -150


def test_second_harmonic_gives_thd(tmp_path, capsys):
    dm = lambda t: cosine(0.5, degrees=90)(t) + cosine(0.5e-3, 2, 40)(t)
    result = figures(capsys, write_record(tmp_path / "sine.dat", dm=dm))
    assert result["thd_dbc"] == pytest.approx(-60.0, abs=0.01)


def test_harmonics_add_in_power_up_to_the_limit(tmp_path, capsys):
    dm = lambda t: cosine(0.5, degrees=90)(t) + cosine(0.3e-3, 3)(t) + cosine(0.4e-3, 9)(t) + cosine(5e-3, 10)(t)
    path = write_record(tmp_path / "sine.dat", dm=dm)
    assert figures(capsys, path)["thd_dbc"] == pytest.approx(-60.0, abs=0.01)
    assert figures(capsys, path, "--harmonics", "3")["thd_dbc"] == pytest.approx(20 * np.log10(0.6e-3), abs=0.01)


@pytest.mark.parametrize("lead", [2.0, -2.0])
def test_phase_lead_and_lag(tmp_path, capsys, lead):
    result = figures(capsys, write_record(tmp_path / "sine.dat", dm=cosine(0.5, degrees=90 + lead)))
    assert result["phase_error_deg"] == pytest.approx(lead, abs=1e-3)


def test_non_inverting_output_is_off_by_180(tmp_path, capsys):
    result = figures(capsys, write_record(tmp_path / "sine.dat", dm=cosine(0.5, degrees=-90)))
    assert abs(result["phase_error_deg"]) == pytest.approx(180.0, abs=1e-3)


def test_double_amplitude_is_caught(tmp_path, capsys):
    result = figures(capsys, write_record(tmp_path / "sine.dat", dm=cosine(1.0, degrees=90)))
    assert result["out_vpp"] == pytest.approx(2.0, abs=1e-6)
    assert result["amp_error_pct"] == pytest.approx(100.0, abs=1e-3)
    result = figures(capsys, write_record(tmp_path / "sine.dat"), "--target-vpp", "0.8")
    assert result["amp_error_pct"] == pytest.approx(25.0, abs=1e-3)


def bump(peak, centre, width=20e-9):
    return lambda t: peak * np.exp(-(((t - centre) / width) ** 2))


@pytest.mark.parametrize("first, second", [(3e-3, -4e-3), (-4e-3, 3e-3)])
def test_common_mode_error_is_the_largest_in_the_window(tmp_path, capsys, first, second):
    # The -10 mV bump lies in the first period, before the last two, and must not count
    cm = lambda t: bump(first, 2.3e-6)(t) + bump(second, 3.6e-6)(t) + bump(-10e-3, 0.5e-6)(t)
    result = figures(capsys, write_record(tmp_path / "sine.dat", cm=cm))
    assert result["cm_error_mv"] == pytest.approx(4.0, abs=1e-6)


def test_offset_and_common_mode_ripple(tmp_path, capsys):
    dm = lambda t: cosine(0.5, degrees=90)(t) + 7e-3
    cm = cosine(2e-3, 2, 30)
    result = figures(capsys, write_record(tmp_path / "sine.dat", dm=dm, cm=cm))
    assert result["dm_mean_mv"] == pytest.approx(7.0, abs=1e-4)
    assert result["cm_2f_mv"] == pytest.approx(2.0, abs=1e-4)
    assert result["thd_dbc"] < -150


@pytest.mark.parametrize("slope", [0.2e-3, -0.2e-3])
def test_drift_of_the_mean_across_the_window(tmp_path, capsys, slope):
    # A differential ramp of 0.2 mV per microsecond moves the mean by 0.2 mV a period
    dm = lambda t: cosine(0.5, degrees=90)(t) + slope * t / 1e-6
    result = figures(capsys, write_record(tmp_path / "sine.dat", dm=dm))
    assert result["dm_drift_mv"] == pytest.approx(slope * 1e3, rel=1e-3)


def test_settled_record_has_no_drift(tmp_path, capsys):
    dm = lambda t: cosine(0.5, degrees=90)(t) + 3e-3
    result = figures(capsys, write_record(tmp_path / "sine.dat", dm=dm, periods=2.3, points=237.3))
    assert result["dm_drift_mv"] == pytest.approx(0.0, abs=1e-4)


def test_window_not_on_a_sample(tmp_path, capsys):
    # 2.3 periods of 237.3 points: the window start falls between samples
    dm = lambda t: cosine(0.5, degrees=92)(t) + cosine(0.5e-3, 2)(t)
    path = write_record(tmp_path / "sine.dat", dm=dm, periods=2.3, points=237.3)
    result = figures(capsys, path)
    assert result["phase_error_deg"] == pytest.approx(2.0, abs=1e-3)
    assert result["out_vpp"] == pytest.approx(1.0, abs=1e-4)
    assert result["thd_dbc"] == pytest.approx(-60.0, abs=0.05)


def test_ngspice_wrdata_file(tmp_path, capsys):
    deck = ROOT / "tests" / "cases" / "sine_ideal.sp"
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    result = figures(capsys, tmp_path / "sine.dat")
    assert result["phase_error_deg"] == pytest.approx(0.0, abs=0.05)
    assert result["out_vpp"] == pytest.approx(1.0, abs=0.005)
    assert result["cm_error_mv"] < 0.1


def test_window_after_the_bench_start(tmp_path, capsys):
    # Four periods end at 4 us, so the last two start at 2 us and the last three at 1 us
    path = write_record(tmp_path / "sine.dat")
    assert figures(capsys, path, "--start-after", "1.99e-6")["out_vpp"] == pytest.approx(1.0, abs=1e-6)
    assert "before 2.010 us" in refused(path, "--start-after", "2.01e-6")
    assert "window starts at 1.000 us" in refused(path, "--periods", "3", "--start-after", "1.5e-6")


def test_window_after_the_bench_start_in_periods(tmp_path, capsys):
    # The same bound in periods of --freq: 1.99 periods of 1 MHz pass, 2.01 do not,
    # and at half the frequency 2.01 periods of 1 us would be 4.02 us
    path = write_record(tmp_path / "sine.dat")
    assert figures(capsys, path, "--start-after-periods", "1.99")["out_vpp"] == pytest.approx(1.0, abs=1e-6)
    assert "before 2.010 us" in refused(path, "--start-after-periods", "2.01")
    assert "before 4.020 us" in refused(path, "--freq", "5e5", "--start-after-periods", "2.01")


# REFUSED INPUT
def test_missing_file(tmp_path):
    assert "cannot read" in refused(tmp_path / "absent.dat")


def test_empty_file(tmp_path):
    (tmp_path / "sine.dat").write_text("")
    assert "empty" in refused(tmp_path / "sine.dat")


@pytest.mark.parametrize("header", ["time v(outp) v(outn) vref vind", "time outp outn vref",
                                    "time outp outn vref vind vind", "outp time outn vref vind"])
def test_wrong_header(tmp_path, header):
    path = tmp_path / "sine.dat"
    write_record(path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join([header] + lines[1:]) + "\n")
    assert "header" in refused(path)


@pytest.mark.parametrize("bad", ["abc", "nan", "inf", ""])
def test_garbled_value(tmp_path, bad):
    path = write_record(tmp_path / "sine.dat")
    lines = path.read_text().splitlines()
    fields = lines[300].split()
    fields[2] = bad
    lines[300] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    refused(path)


@pytest.mark.parametrize("bad", ["-1e-6", "nan", "abc"])
def test_garbled_start_after(tmp_path, bad):
    refused(write_record(tmp_path / "sine.dat"), "--start-after", bad)


@pytest.mark.parametrize("bad", ["-1", "nan", "abc"])
def test_garbled_start_after_periods(tmp_path, bad):
    refused(write_record(tmp_path / "sine.dat"), "--start-after-periods", bad)


def test_both_start_bounds_refused(tmp_path):
    refused(write_record(tmp_path / "sine.dat"), "--start-after", "1e-6", "--start-after-periods", "1")


def test_non_uniform_step(tmp_path):
    path = write_record(tmp_path / "sine.dat")
    lines = path.read_text().splitlines()
    del lines[400]
    path.write_text("\n".join(lines) + "\n")
    assert "uniform" in refused(path)


def test_too_short_a_record(tmp_path):
    path = write_record(tmp_path / "sine.dat", periods=1.9)
    assert "periods" in refused(path)
    assert "periods" in refused(write_record(tmp_path / "sine.dat", periods=2.9), "--periods", "3")


def test_too_few_points_per_period(tmp_path):
    assert "points per period" in refused(write_record(tmp_path / "sine.dat", points=40))


def test_no_input_signal(tmp_path):
    assert "fundamental" in refused(write_record(tmp_path / "sine.dat", vind=zero))


def test_command_line_exit_status(tmp_path):
    run = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, capture_output=True, text=True,
                         env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert run.returncode != 0 and "cannot read" in run.stderr
    write_record(tmp_path / "sine.dat")
    run = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, capture_output=True, text=True,
                         env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert run.returncode == 0, run.stderr
    assert [line.split(" = ")[0] for line in run.stdout.splitlines()] == [
        "cm_error_mv", "thd_dbc", "phase_error_deg", "out_vpp", "amp_error_pct", "dm_mean_mv", "cm_2f_mv",
        "dm_drift_mv"]
