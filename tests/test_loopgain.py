import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ngspice_case import run_case

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "post" / "loopgain.py"
CASES = ROOT / "tests" / "cases"
PROBE = ROOT / "benches" / "lib" / "tian_probe.sp"

specification = importlib.util.spec_from_file_location("loopgain", SCRIPT)
loopgain = importlib.util.module_from_spec(specification)
specification.loader.exec_module(loopgain)

# ANALYTIC LOOPS
# Values of the .param lines in tests/cases/loop_single.sp and loop_diff.sp
SINGLE = dict(a0=1000, r1=1e3, c1=159.155e-9, r2=1e3, c2=7.95775e-12, rs=1e3, conductance=1 / 1e3, cl=318.31e-12)
DIFFERENTIAL = dict(SINGLE, conductance=1 / 2e3 + 2 / 2e3)

# Pole of tests/cases/loop_triple.sp, whose three sections each have a time constant of 1k by 159.155p
TRIPLE_POLE = 1 / (2 * np.pi * 1e3 * 159.155e-12)


def analytic_gain(frequency, a0, r1, c1, r2, c2, rs, conductance, cl):
    s = 2j * np.pi * frequency
    load = 1 / (conductance + s * cl)
    return a0 / (1 + s * r1 * c1) / (1 + s * r2 * c2) * load / (rs + load)


def bisect(above, low=1.0, high=1e10):
    # frequency where above turns from true to false
    for _ in range(200):
        middle = np.sqrt(low * high)
        low, high = (middle, high) if above(middle) else (low, middle)
    return low


def analytic(**values):
    # Phase margin, crossover, DC gain, gain margin and its frequency of the three-pole loop.
    # |T| falls through one once, and the phase falls through -180 deg once, where Im T turns positive.
    xover = bisect(lambda frequency: abs(analytic_gain(frequency, **values)) > 1)
    margin = 180 + np.degrees(np.angle(analytic_gain(xover, **values)))
    gain_frequency = bisect(lambda frequency: analytic_gain(frequency, **values).imag < 0)
    gain_margin = -20 * np.log10(abs(analytic_gain(gain_frequency, **values)))
    return margin, xover, 20 * np.log10(abs(analytic_gain(0.0, **values))), gain_margin, gain_frequency


# SIMULATION
@pytest.fixture(scope="module")
def simulate(tmp_path_factory):
    done = {}

    def run(case, params=None, edits=()):
        key = (case, tuple(sorted((params or {}).items())), tuple(edits))
        if key in done:
            return done[key]
        folder = tmp_path_factory.mktemp(case)
        text = (CASES / f"loop_{case}.sp").read_text().replace("../../benches/lib/tian_probe.sp", str(PROBE))
        for name, value in (params or {}).items():
            text, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", text, count=1)
            assert count == 1
        run_case(folder, text, edits)
        done[key] = folder / f"loop_{case}.dat"
        return done[key]

    return run


def figures(capsys, *argv):
    loopgain.main([str(item) for item in argv])
    output = capsys.readouterr().out
    return {name: float(value) for name, value in (line.split(" = ") for line in output.splitlines())}


def refused(*argv):
    with pytest.raises(SystemExit) as caught:
        loopgain.main([str(item) for item in argv])
    assert caught.value.code not in (0, None)
    return str(caught.value.code)


# KNOWN LOOPS
def test_single_break_matches_analytic(simulate, capsys):
    margin, xover, gain, gain_margin, gain_frequency = analytic(**SINGLE)
    result = figures(capsys, f"cm={simulate('single')}", "--gain", "cm")
    assert result["pm_deg"] == pytest.approx(margin, abs=0.5)
    assert result["pm_cm_deg"] == pytest.approx(margin, abs=0.5)
    assert result["gain_db"] == pytest.approx(gain, abs=0.1)
    assert result["gain_cm_db"] == pytest.approx(gain, abs=0.1)
    assert result["xover_mhz"] == pytest.approx(xover / 1e6, rel=0.01)
    assert result["gm_cm_db"] == result["gm_db"] == pytest.approx(gain_margin, abs=0.1)
    assert result["gm_cm_mhz"] == result["gm_mhz"] == pytest.approx(gain_frequency / 1e6, rel=0.02)


def test_single_break_needs_both_injections(simulate):
    # At this break neither injection alone gives T, so the case can tell a wrong formula.
    # The loop is taken without its third pole (c2 of 0), which leaves no gain margin but keeps
    # the voltage-injection gain above 0 dB over the whole sweep.
    margin = analytic(**dict(SINGLE, c2=0))[0]
    frequency, vectors = loopgain.read_loop(simulate("single", {"c2": 0}))
    unit = loopgain.unit_responses(vectors, "single")
    assert min(loopgain.crossings(frequency, loopgain.tian_gain(unit)))[0] == pytest.approx(margin, abs=0.5)
    # Voltage injection alone never crosses 0 dB here, and current injection alone is 5 degrees high
    assert loopgain.crossings(frequency, loopgain.voltage_gain(unit)) == []
    assert min(loopgain.crossings(frequency, loopgain.current_gain(unit)))[0] > margin + 3


def test_double_gain_is_6db_higher(simulate, capsys):
    base = figures(capsys, f"cm={simulate('single')}", "--gain", "cm")
    double = figures(capsys, f"cm={simulate('single', {'a0': 2000})}", "--gain", "cm")
    margin, xover = analytic(**dict(SINGLE, a0=2000))[:2]
    assert double["gain_db"] - base["gain_db"] == pytest.approx(20 * np.log10(2), abs=0.1)
    assert double["xover_mhz"] > 1.2 * base["xover_mhz"]
    assert double["xover_mhz"] == pytest.approx(xover / 1e6, rel=0.01)
    assert double["pm_deg"] == pytest.approx(margin, abs=0.5)


def test_differential_break_matches_analytic(simulate, capsys):
    margin, xover, gain, gain_margin, gain_frequency = analytic(**DIFFERENTIAL)
    result = figures(capsys, f"dm={simulate('diff')}", "--gain", "dm")
    assert result["pm_deg"] == pytest.approx(margin, abs=0.5)
    assert result["gain_db"] == pytest.approx(gain, abs=0.1)
    assert result["xover_mhz"] == pytest.approx(xover / 1e6, rel=0.01)
    assert result["gm_db"] == pytest.approx(gain_margin, abs=0.1)
    assert result["gm_mhz"] == pytest.approx(gain_frequency / 1e6, rel=0.02)


def test_differential_break_in_phase_is_refused(simulate):
    path = simulate("diff", edits=[("[acphase] = 180", "[acphase] = 0")])
    assert "independently" in refused(f"dm={path}")


# WRONG PROBES AND LOOPS
def test_turned_round_probe_is_refused(simulate):
    path = simulate("single", edits=[("xtian x y tian_probe", "xtian y x tian_probe")])
    assert "turned round" in refused(f"cm={path}")


def test_positive_feedback_gives_negative_margin(simulate):
    # The same loop with the sign of a0 flipped: its margin is the healthy one less 180.
    # Its phase starts at -180 deg and only falls from there, so the script refuses it.
    path = simulate("single", {"a0": -1000})
    frequency, vectors = loopgain.read_loop(path)
    margin = min(loopgain.crossings(frequency, loopgain.tian_gain(loopgain.unit_responses(vectors, path))))[0]
    assert margin == pytest.approx(analytic(**SINGLE)[0] - 180, abs=0.5)
    assert margin < 0
    assert "never crosses -180 deg" in refused(f"cm={path}")


@pytest.mark.parametrize("order", [("bal", "peak"), ("peak", "bal")])
def test_worst_margin_and_lowest_gain_in_both_orders(simulate, capsys, order):
    # The peak label has the worse margin but the higher gain
    values = {"bal": dict(SINGLE), "peak": dict(SINGLE, a0=2000, cl=4 * 318.31e-12)}
    files = {"bal": simulate("single"), "peak": simulate("single", {"a0": 2000, "cl": "1273.24p"})}
    expected = {label: analytic(**values[label]) for label in order}
    result = figures(capsys, *[f"{label}={files[label]}" for label in order], "--gain", ",".join(order))
    for label in order:
        assert result[f"pm_{label}_deg"] == pytest.approx(expected[label][0], abs=0.5)
        assert result[f"xover_{label}_mhz"] == pytest.approx(expected[label][1] / 1e6, rel=0.01)
        assert result[f"gain_{label}_db"] == pytest.approx(expected[label][2], abs=0.1)
        assert result[f"gm_{label}_db"] == pytest.approx(expected[label][3], abs=0.1)
        assert result[f"gm_{label}_mhz"] == pytest.approx(expected[label][4] / 1e6, rel=0.02)
    assert expected["peak"][0] < expected["bal"][0] - 10
    assert result["pm_deg"] == pytest.approx(expected["peak"][0], abs=0.5)
    assert result["xover_mhz"] == pytest.approx(expected["peak"][1] / 1e6, rel=0.01)
    assert result["gain_db"] == pytest.approx(expected["bal"][2], abs=0.1)


# GAIN MARGIN
# The three-pole loop reaches -180 deg at sqrt(3) times its pole, where |T| is an eighth of a0 rl / (rs + rl)
@pytest.mark.parametrize("a0", [8, 4])
def test_three_equal_poles(simulate, capsys, a0):
    result = figures(capsys, f"cm={simulate('triple', {'a0': a0})}")
    assert result["gm_cm_db"] == result["gm_db"] == pytest.approx(20 * np.log10(8 / (a0 / 2)), abs=0.1)
    assert result["gm_cm_mhz"] == result["gm_mhz"] == pytest.approx(np.sqrt(3) * TRIPLE_POLE / 1e6, rel=0.02)


def test_shelf_above_0db_gives_negative_margin(simulate, capsys):
    # A coupling corner at 1 kHz makes |T| rise through 0 dB near 60 Hz and stay above it past
    # the -180 deg point. The corner moves the margin by less than 0.01 dB.
    result = figures(capsys, f"cm={simulate('triple', {'a0': 32, 'ch': '159.155p'})}")
    assert result["gm_db"] == pytest.approx(20 * np.log10(8 / 16), abs=0.1)
    assert result["gm_mhz"] == pytest.approx(np.sqrt(3) * TRIPLE_POLE / 1e6, rel=0.02)
    assert result["pm_deg"] < 0


def test_unstable_three_poles_gives_negative_margin(simulate, capsys):
    # At a0 = 32 (16 at DC behind the divider), |T| falls through 0 dB only after the
    # -180 deg point, where it is 16/8, so the loop needs 6 dB less gain
    result = figures(capsys, f"cm={simulate('triple', {'a0': 32})}")
    assert result["pm_deg"] < 0
    assert result["gm_db"] == pytest.approx(20 * np.log10(8 / 16), abs=0.1)
    assert result["gm_mhz"] == pytest.approx(np.sqrt(3), rel=0.02)


def test_two_poles_is_refused(simulate):
    path = simulate("single", {"c2": 0})
    message = refused(f"cm={path}")
    assert "cm: phase never crosses -180 deg" in message
    assert "between 10 and 1e+09 Hz" in message and str(path) in message


@pytest.mark.parametrize("order", [("three", "peak"), ("peak", "three")])
def test_worst_gain_margin_in_both_orders(simulate, capsys, order):
    # The three-pole label has the worse gain margin, the peak label the worse phase margin
    files = {"three": simulate("triple", {"a0": 4}), "peak": simulate("single", {"a0": 2000, "cl": "1273.24p"})}
    peak = analytic(**dict(SINGLE, a0=2000, cl=4 * 318.31e-12))
    three = 20 * np.log10(4)
    result = figures(capsys, *[f"{label}={files[label]}" for label in order])
    assert result["gm_three_db"] == pytest.approx(three, abs=0.1)
    assert result["gm_peak_db"] == pytest.approx(peak[3], abs=0.1)
    assert peak[3] > three + 10
    assert result["gm_db"] == result["gm_three_db"]
    assert result["gm_mhz"] == result["gm_three_mhz"] == pytest.approx(np.sqrt(3) * TRIPLE_POLE / 1e6, rel=0.02)
    assert result["pm_deg"] == result["pm_peak_deg"] < result["pm_three_deg"] - 10


# SEVERAL CROSSINGS
def rational(frequency, a0, poles, zero_pair, zeros=()):
    # T and its phase, the latter summed from factors that are continuous in frequency
    s = 2j * np.pi * frequency
    gain, phase = a0 + 0j, 0.0
    for pole in poles:
        gain, phase = gain / (1 + s / (2 * np.pi * pole)), phase - np.angle(1 + s / (2 * np.pi * pole))
    for zero in zeros:
        gain, phase = gain * (1 + s / (2 * np.pi * zero)), phase + np.angle(1 + s / (2 * np.pi * zero))
    omega, quality = 2 * np.pi * zero_pair[0], zero_pair[1]
    pair = 1 + s / (quality * omega) + (s / omega) ** 2
    return gain * pair, np.degrees(phase + np.arctan2(pair.imag, pair.real))


def rational_crossings(**values):
    grid = np.logspace(0, 10, 20001)
    level = 20 * np.log10(abs(rational(grid, **values)[0]))
    result = []
    for k in np.nonzero((level[:-1] > 0) != (level[1:] > 0))[0]:
        low, high, rising = grid[k], grid[k + 1], level[k] <= 0
        for _ in range(100):
            middle = np.sqrt(low * high)
            low, high = (middle, high) if (abs(rational(middle, **values)[0]) > 1) != rising else (low, middle)
        result.append((180 + rational(low, **values)[1], low))
    return result


def write_loop(path, frequency, gain, source=1e3, load=1e3):
    # Runs of a unilateral break: the driver is -A v(load) behind source, the load is a resistor
    forward = gain * (source + load) / load
    vload1 = 1 / (1 + forward + source / load)
    vload2 = 1 / (1 / load + (1 + forward) / source)
    vectors = {"vdrv1": vload1 - 1, "vload1": vload1, "idrv1": vload1 / load, "iload1": vload1 / load,
               "vdrv2": vload2, "vload2": vload2, "idrv2": vload2 / load - 1, "iload2": vload2 / load}
    header = " frequency" + "".join(f" {name} {name}" for name in vectors)
    rows = [f"{value: .8e}" + "".join(f" {vector[i].real: .8e} {vector[i].imag: .8e}" for vector in vectors.values())
            for i, value in enumerate(frequency)]
    path.write_text("\n".join([header] + rows) + "\n")
    return path


@pytest.mark.parametrize("values, worst", [
    (dict(a0=1e3, poles=[1e3, 30e6, 30e6, 30e6, 3e9], zero_pair=(3e6, 0.5)), 2),
    (dict(a0=1e3, poles=[1e3, 0.8e6, 100e6, 100e6, 100e6, 3e9], zero_pair=(3e6, 0.5), zeros=[3e6]), 0),
], ids=["worst last", "worst first"])
def test_worst_of_several_crossings(tmp_path, capsys, values, worst):
    # The pole at 3 GHz takes the phase through -180 deg inside the band, so the record has a gain margin
    expected = rational_crossings(**values)
    assert len(expected) == 3 and min(expected) == expected[worst]
    assert sorted(margin for margin, _ in expected)[1] > expected[worst][0] + 10
    frequency = np.logspace(0, 10, 401)
    path = write_loop(tmp_path / "loop.dat", frequency, rational(frequency, **values)[0])
    result = figures(capsys, f"cm={path}")
    assert result["pm_cm_deg"] == pytest.approx(expected[worst][0], abs=0.5)
    assert result["xover_cm_mhz"] == pytest.approx(expected[worst][1] / 1e6, rel=0.01)
    assert result["pm_deg"] == pytest.approx(expected[worst][0], abs=0.5)


def piecewise(frequency, phase, level, knots=(0, 0.5, 1, 2, 3, 4, 5, 10)):
    # T with phase and dB linear in log frequency between knots, so interpolation is exact
    x = np.log10(frequency)
    return 10 ** (np.interp(x, knots, level) / 20) * np.exp(1j * np.radians(np.interp(x, knots, phase)))


# The phase dips through -180 deg at 2.5 and 4 Hz while |T| is far above 0 dB, which must not
# count, then crosses -180 deg at 10 ** 2.5, 10 ** 3.5 and 10 ** 4.5 Hz.
@pytest.mark.parametrize("level, margin, frequency", [
    ([40, 30, 10, -10, -20, -30, -40, -90], 15, 10 ** 2.5),
    ([40, 30, 10, -10, -50, -40, -10, -10], 25, 10 ** 4.5),
], ids=["worst first", "worst last"])
def test_worst_of_several_phase_crossings(tmp_path, capsys, level, margin, frequency):
    grid = np.logspace(0, 10, 1001)
    gain = piecewise(grid, [-100, -200, -100, -150, -210, -150, -210, -210], level)
    result = figures(capsys, f"cm={write_loop(tmp_path / 'loop.dat', grid, gain)}")
    assert result["gm_cm_db"] == result["gm_db"] == pytest.approx(margin, abs=0.1)
    assert result["gm_cm_mhz"] == result["gm_mhz"] == pytest.approx(frequency / 1e6, rel=0.02)


# UNSTABLE LOOPS WITH FAR POLES
def poles_gain(frequency, a0, poles):
    # T of real poles, with its phase summed from continuous factors
    ratio = np.multiply.outer(np.atleast_1d(frequency), 1 / np.asarray(poles, dtype=float))
    return a0 / np.prod(1 + 1j * ratio, axis=-1), -np.degrees(np.arctan(ratio).sum(axis=-1))


def phase_crossing(a0, poles, degrees):
    return bisect(lambda frequency: poles_gain(frequency, a0, poles)[1][0] > degrees)


@pytest.mark.parametrize("a0", [16, 64])
def test_unstable_three_poles_past_540(tmp_path, capsys, a0):
    # Three poles at 1 MHz and four at 1 GHz: the phase passes -180 deg near 1.7 MHz, where |T|
    # is above 0 dB, and again passes -540 deg near 2.4 GHz, where |T| is 150 dB down. The
    # margin is the negative one at 1.7 MHz.
    poles = [1e6] * 3 + [1e9] * 4
    low, high = phase_crossing(a0, poles, -180), phase_crossing(a0, poles, -540)
    expected = -20 * np.log10(abs(poles_gain(low, a0, poles)[0][0]))
    assert expected < -5 and -20 * np.log10(abs(poles_gain(high, a0, poles)[0][0])) > 100
    frequency = np.logspace(0, 10.5, 421)
    result = figures(capsys, f"cm={write_loop(tmp_path / 'loop.dat', frequency, poles_gain(frequency, a0, poles)[0])}")
    assert result["pm_deg"] < 0
    assert result["gm_cm_db"] == result["gm_db"] == pytest.approx(expected, abs=0.1)
    assert result["gm_db"] == pytest.approx(20 * np.log10(8 / a0), abs=0.2)
    assert result["gm_mhz"] == pytest.approx(low / 1e6, rel=0.02)
    assert "gm_low_db" not in result


def test_unstable_second_label_sets_gain_margin(tmp_path, capsys):
    poles = [1e6] * 3 + [1e9] * 4
    frequency = np.logspace(0, 10.5, 421)
    stable = write_loop(tmp_path / "stable.dat", frequency, poles_gain(frequency, 4, poles)[0])
    unstable = write_loop(tmp_path / "unstable.dat", frequency, poles_gain(frequency, 16, poles)[0])
    result = figures(capsys, f"bal={stable}", f"hi={unstable}")
    assert result["gm_bal_db"] == pytest.approx(20 * np.log10(2), abs=0.2)
    assert result["gm_hi_db"] == result["gm_db"] == pytest.approx(20 * np.log10(0.5), abs=0.2)


# LOWER GAIN MARGIN
# The phase dips through -180 deg twice below the crossover and comes back, and crosses
# -180 deg once more at 10 ** 4.5 Hz. Each dip is read where |T| is least.
DIPS = [-100, -200, -100, -200, -100, -150, -210, -210]


@pytest.mark.parametrize("level, lower, frequency", [
    ([40, 30, 20, 10, -10, -30, -40, -90], 6, 10 ** 2.2),
    ([8, 10, 30, 30, -10, -30, -40, -90], 9.6, 10 ** 0.4),
], ids=["worst last", "worst first"])
def test_lower_gain_margin(tmp_path, capsys, level, lower, frequency):
    grid = np.logspace(0, 10, 1001)
    result = figures(capsys, f"cm={write_loop(tmp_path / 'loop.dat', grid, piecewise(grid, DIPS, level))}")
    assert result["pm_deg"] > 0
    assert result["gm_low_cm_db"] == result["gm_low_db"] == pytest.approx(lower, abs=0.1)
    assert result["gm_low_cm_mhz"] == result["gm_low_mhz"] == pytest.approx(frequency / 1e6, rel=0.02)
    assert result["gm_db"] == pytest.approx(35, abs=0.1)
    assert result["gm_mhz"] == pytest.approx(10 ** 4.5 / 1e6, rel=0.02)


@pytest.mark.parametrize("order", [("deep", "shallow", "plain"), ("plain", "shallow", "deep")])
def test_lowest_lower_gain_margin_in_both_orders(tmp_path, capsys, order):
    grid = np.logspace(0, 10, 1001)
    gains = {"deep": piecewise(grid, DIPS, [40, 30, 20, 10, -10, -30, -40, -90]),
             "shallow": piecewise(grid, DIPS, [8, 10, 30, 30, -10, -30, -40, -90]),
             "plain": analytic_gain(grid, **SINGLE)}
    files = [f"{label}={write_loop(tmp_path / f'{label}.dat', grid, gains[label])}" for label in order]
    result = figures(capsys, *files)
    assert result["gm_low_deep_db"] == pytest.approx(6, abs=0.1)
    assert result["gm_low_shallow_db"] == pytest.approx(9.6, abs=0.1)
    assert "gm_low_plain_db" not in result
    assert result["gm_low_db"] == result["gm_low_deep_db"]
    assert result["gm_low_mhz"] == result["gm_low_deep_mhz"]


# REFUSED INPUT
def test_missing_file(tmp_path):
    assert "cannot read" in refused(f"cm={tmp_path / 'absent.dat'}")


def edited(simulate, tmp_path, change):
    lines = simulate("single").read_text().splitlines()
    path = tmp_path / "loop.dat"
    path.write_text("\n".join(change(lines)) + "\n")
    return path


def replace_field(line, index, value):
    fields = line.split()
    fields[index] = value
    return " ".join(fields)


@pytest.mark.parametrize("change", [
    lambda lines: [],
    lambda lines: [lines[0].replace("vload2", "vout2")] + lines[1:],
    lambda lines: [lines[0].replace("frequency", "time")] + lines[1:],
    lambda lines: lines[:1],
    lambda lines: lines[:50] + [replace_field(lines[50], 3, "abc")] + lines[51:],
    lambda lines: lines[:50] + [replace_field(lines[50], 3, "nan")] + lines[51:],
    lambda lines: lines[:50] + [" ".join(lines[50].split()[:-1])] + lines[51:],
    lambda lines: lines[:1] + lines[1:][::-1],
], ids=["empty", "renamed", "time", "no rows", "text", "nan", "short row", "reversed"])
def test_garbled_file(simulate, tmp_path, change):
    refused(f"cm={edited(simulate, tmp_path, change)}")


def test_no_crossing_in_range(simulate, tmp_path):
    path = edited(simulate, tmp_path, lambda lines: [line for line in lines if line.split()[0] == "frequency"
                                                     or float(line.split()[0]) < 1e4])
    assert "|T| never crosses 0 dB" in refused(f"cm={path}")


def test_no_phase_crossing_in_range(simulate, tmp_path):
    # Cut at 2 MHz, the record passes 0 dB near 0.45 MHz but stops short of -180 deg near 4.5 MHz
    path = edited(simulate, tmp_path, lambda lines: [line for line in lines if line.split()[0] == "frequency"
                                                     or float(line.split()[0]) < 2e6])
    frequency = loopgain.read_loop(path)[0]
    message = refused(f"cm={path}")
    assert "cm: phase never crosses -180 deg" in message
    assert f"between 10 and {frequency[-1]:g} Hz" in message


def test_bad_arguments(simulate):
    path = simulate("single")
    assert "LABEL=FILE" in refused(str(path))
    assert "twice" in refused(f"cm={path}", f"cm={path}")
    assert "no file" in refused(f"cm={path}", "--gain", "dm")


def test_command_line(simulate, tmp_path):
    path = simulate("single")
    environment = {"SIGNOFF_DIR": str(path.parent), "PATH": "/usr/bin:/bin"}
    run = subprocess.run([sys.executable, str(SCRIPT), f"cm={path.name}", "--gain", "cm"], cwd=ROOT,
                         capture_output=True, text=True, env=environment)
    assert run.returncode == 0, run.stderr
    assert [line.split(" = ")[0] for line in run.stdout.splitlines()] == [
        "pm_cm_deg", "xover_cm_mhz", "gain_cm_db", "gm_cm_db", "gm_cm_mhz",
        "pm_deg", "xover_mhz", "gm_db", "gm_mhz", "gain_db"]
    run = subprocess.run([sys.executable, str(SCRIPT), "cm=absent.dat"], cwd=ROOT,
                         capture_output=True, text=True, env=environment)
    assert run.returncode != 0 and "cannot read" in run.stderr
