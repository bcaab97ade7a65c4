import math
import os
import sys
from pathlib import Path

import numpy as np
import pytest
from numpy.polynomial import chebyshev

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import bench  # noqa: E402
from common_mode import Conversion, waveform  # noqa: E402
from integrator import Integrator, distortion, line  # noqa: E402
from ota import BOLTZMANN, Ota, noise_fit, norton, output_charge, pair_curve, pole_frequency  # noqa: E402
from records import ModelError, admittances, printed, shorted_curve, static_curve, table  # noqa: E402

from ngspice_case import run_case  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
SWING = 0.8
GATE_SPAN = 0.05


def gate_series(pair_cubic):
    # p(vg) = vg + pair_cubic vg^3 on vg / GATE_SPAN
    return chebyshev.poly2cheb([0.0, GATE_SPAN, 0.0, pair_cubic * GATE_SPAN ** 3])


def make_ota(gm=-1.2e-3, conductance=0.0, cubic=0.0, square=0.0, white=0.0, cin=0.0, cout=0.0, pole=1e15,
             pair_cubic=0.0, cout_square=0.0):
    # Norton current I = gm p(vg) - conductance vd - cubic vd^3 + square vd^2, per side, and
    # output capacitance cout + cout_square vd^2
    zero_input = chebyshev.poly2cheb([0.0, -conductance * SWING, square * SWING ** 2, -cubic * SWING ** 3])
    charge = chebyshev.poly2cheb([0.0, 0.0, 0.0, cout_square * SWING ** 3 / 3])
    return Ota(swing=SWING, transconductance=np.array([gm]), zero_input_current=zero_input, offset=0.0,
               gate_span=GATE_SPAN, gate_curve=gate_series(pair_cubic),
               input_capacitance=cin, output_capacitance=cout, charge_span=SWING, output_charge=charge,
               pole=pole, white_noise=white,
               flicker_corner=0.0, flicker_exponent=1.0, common_mode=np.array([0.0]))


def make_integrator(ota, cf=1.88e-12, rload=40e3, cload=2e-12):
    return Integrator(ota=ota, rin=40e3, rsource=500.0, cf=cf, cnode=0.0, rload=rload, cload=cload,
                      temperature=300.15)


# INTEGRATOR
def test_ideal_integrator_gain_and_unity_frequency():
    # With a transconductance of 1e3 A/V the integrator is 1/(s (Rs + Rin) Cf)
    integrator = make_integrator(make_ota(gm=-1e3))
    ideal = 1 / (2 * math.pi * 40.5e3 * 1.88e-12)
    assert abs(integrator.transfer(1e6)) == pytest.approx(ideal / 1e6, rel=1e-3)
    assert integrator.unity_gain_frequency() == pytest.approx(ideal, rel=1e-3)


def test_linear_steady_state_matches_small_signal():
    integrator = make_integrator(make_ota(conductance=1.3e-6, cin=0.8e-12, cout=1.3e-12, pole=140e6))
    out, _, amplitude = integrator.sine(0.5, 1e6)
    assert line(out, 1) == pytest.approx(0.5, rel=1e-9)
    assert amplitude == pytest.approx(0.5 / abs(integrator.transfer(1e6)), rel=1e-9)
    assert distortion(out) < -200


def test_memoryless_cubic_matches_direct_solution():
    # Without capacitors the circuit is memoryless: vg = vs, and 2 I(vs, vd) = vd/RL
    # is a cubic in vd at each instant, solved here directly.
    gm, cubic, rload = -1.2e-3, 2e-6, 40e3
    ota = make_ota(gm=gm, cubic=cubic)
    integrator = Integrator(ota=ota, rin=40e3, rsource=500.0, cf=0.0, cnode=0.0, rload=rload, cload=0.0,
                            temperature=300.15)
    amplitude = 0.005
    out, _ = integrator.steady_state(amplitude, 1e6, samples=64)
    source = amplitude * np.cos(2 * np.pi * np.arange(64) / 64)
    direct = []
    for vs in source:
        roots = np.roots([-2 * cubic, 0.0, -1 / rload, 2 * gm * vs])
        direct.append(min(roots[abs(roots.imag) < 1e-12].real, key=lambda root: abs(root - 2 * gm * rload * vs)))
    assert np.max(abs(out - np.array(direct))) < 1e-9
    assert distortion(out) == pytest.approx(distortion(np.array(direct)), abs=0.01)
    assert distortion(out) > -80


def test_cubic_distortion_grows_with_amplitude_squared():
    integrator = make_integrator(make_ota(conductance=1.3e-6, cubic=5e-6, cin=0.8e-12))
    small = distortion(integrator.sine(0.25, 1e6)[0])
    large = distortion(integrator.sine(0.5, 1e6)[0])
    assert large - small == pytest.approx(20 * math.log10(4), abs=0.3)


def test_output_charge_third_harmonic_matches_perturbation():
    # A linear OTA with an output capacitance of cout + a vd^2: the extra charge
    # a vd^3/3 of the fundamental, A^3 a/12 at 3f, drives the linear circuit's
    # output admittance there.
    a, amplitude, frequency = 0.05e-12, 0.5, 1e6
    ota = make_ota(conductance=1.3e-6, cin=0.8e-12, cout=1.3e-12, pole=140e6, cout_square=a)
    integrator = make_integrator(ota)
    out, _, _ = integrator.sine(amplitude, frequency)
    s = 2j * np.pi * 3 * frequency
    y_gate = 1 / 40.5e3 + s * (1.88e-12 + 0.8e-12)
    gm = -1.2e-3 / (1 + s / (2 * np.pi * 140e6))
    y_out = 2 * 1.3e-6 + 1 / 40e3 + s * (2e-12 + 1.3e-12 + 1.88e-12)
    admittance = y_out - (2 * gm + s * 1.88e-12) * s * 1.88e-12 / y_gate
    fundamental = np.fft.rfft(out)[1] * 2 / len(out)
    expected = -s * a * fundamental ** 3 / 12 / admittance
    third = np.fft.rfft(out)[3] * 2 / len(out)
    assert third == pytest.approx(expected, rel=0.02)
    assert distortion(out) > -100


def test_output_charge_from_capacitance_at_levels():
    levels = np.linspace(-0.6, 0.6, 9)
    span, series = output_charge(levels, 1.36e-12 + 0.2e-12 * levels ** 2 + 0.01e-12 * levels)
    assert span == pytest.approx(0.6)
    vd = np.array([-0.5, -0.2, 0.3, 0.55])
    expected = 0.2e-12 * vd ** 3 / 3 + 0.01e-12 * vd ** 2 / 2
    assert np.allclose(chebyshev.chebval(vd / span, series), expected, rtol=1e-9, atol=1e-25)
    with pytest.raises(ModelError, match="levels"):
        output_charge(levels[:5], np.full(5, 1.36e-12))
    with pytest.raises(ModelError, match="positive"):
        output_charge(levels, np.where(levels == 0, np.nan, 1.36e-12))


def test_swing_capacitance_reads_the_deck_files(tmp_path):
    frequency = np.geomspace(1e5, 1e7, 11)
    levels = np.linspace(-0.6, 0.6, 9)
    for i, level in enumerate(levels, start=1):
        capacitance = 1.36e-12 + 0.2e-12 * level ** 2
        current = -0.5j * 2 * np.pi * frequency * capacitance     # ngspice's sign, as in admittances()
        rows = [" frequency level_v iout iout"]
        rows += [f" {f:.8e} {level:.8e} {c.real:.8e} {c.imag:.8e}" for f, c in zip(frequency, current)]
        (tmp_path / f"core_swing_{i}.dat").write_text("\n".join(rows) + "\n")
    read_levels, capacitance = bench.swing_capacitance(tmp_path, 1e6)
    assert np.allclose(read_levels, levels)
    assert np.allclose(capacitance, 1.36e-12 + 0.2e-12 * levels ** 2, rtol=1e-6)
    (tmp_path / "core_swing_4.dat").write_text(" frequency level_v iout iout\n 1e5 -0.15 nan\n")
    with pytest.raises(SystemExit):
        bench.swing_capacitance(tmp_path, 1e6)


def test_output_charge_outside_its_runs_fails():
    ota = make_ota(cout_square=0.05e-12)
    ota.charge_span = 0.45
    with pytest.raises(ModelError, match="output capacitance"):
        make_integrator(ota).sine(0.5, 1e6)


def test_steady_state_outside_the_transfer_fails():
    with pytest.raises(ModelError, match="outside"):
        make_integrator(make_ota()).sine(0.9, 1e6)


def test_dynamic_range_of_resistors_alone():
    integrator = make_integrator(make_ota(gm=-1e3))
    band = 2e6 - 1e3
    noise = 2 * 4 * BOLTZMANN * 300.15 * 40e3 * band
    signal = (0.5 / abs(integrator.transfer(2e6))) ** 2 / 2
    assert integrator.dynamic_range(1e3, 2e6, 0.5) == pytest.approx(10 * math.log10(signal / noise), abs=0.01)


def test_dynamic_range_counts_ota_noise_over_signal_gain():
    quiet = make_integrator(make_ota(gm=-1e3))
    noisy = make_integrator(make_ota(gm=-1e3, white=40e-9))
    # 40 nV/rtHz at the gates reaches the input as 40 nV |1 + s (Rs + Rin) Cf|
    assert quiet.dynamic_range(1e3, 2e6, 0.5) - noisy.dynamic_range(1e3, 2e6, 0.5) > 3.0
    for frequency in (1e3, 2e6):
        gain = abs(1 + 2j * math.pi * frequency * 40.5e3 * 1.88e-12)
        expected = math.sqrt(2 * 4 * BOLTZMANN * 300.15 * 40e3 + (40e-9 * gain) ** 2)
        assert noisy.input_noise(np.array([frequency]))[0] == pytest.approx(expected, rel=1e-4)


def test_gain_droop_picks_the_lower_peak_either_way():
    upper = make_ota(conductance=1.3e-6, square=4e-6)
    lower = make_ota(conductance=1.3e-6, square=-4e-6)
    droop = [bench.gain_droop(ota, 40e3, 0.5) for ota in (upper, lower)]
    assert droop[0] == pytest.approx(droop[1], abs=1e-9)
    gains = [upper.gain(peak, 40e3) for peak in (0.5, -0.5)]
    assert droop[0] == pytest.approx(20 * math.log10(min(gains) / upper.gain(0.0, 40e3)), abs=1e-9)
    assert droop[0] < -0.1


def test_gain_of_a_known_norton():
    ota = make_ota(gm=-1.2e-3, conductance=1.3e-6)
    assert ota.gain(0.0, 40e3) == pytest.approx(1.2e-3 / (1 / 80e3 + 1.3e-6), rel=1e-9)


# NORTON FROM TWO LOADS
def test_norton_recovers_transconductance_and_output_current():
    grid = np.linspace(-SWING, SWING, 161)
    gm = -1.2e-3 * (1 - 0.05 * grid ** 2)
    zero = -1.1e-6 * grid - 2e-6 * grid ** 3 + 3e-7 * grid ** 2
    gates = [(grid / load - zero) / gm for load in (40e3, 160e3)]
    transconductance, zero_input = norton(grid, gates[0], 40e3, gates[1], 160e3)
    x = grid / SWING
    assert np.max(abs(chebyshev.chebval(x, transconductance) / gm - 1)) < 1e-6
    assert np.max(abs(chebyshev.chebval(x, zero_input) - zero)) < 1e-12
    swapped = norton(grid, gates[1], 160e3, gates[0], 40e3)
    assert np.allclose(swapped[0], transconductance) and np.allclose(swapped[1], zero_input)


def shorted_record(pair_cubic, gm=-1.2e-3, span=GATE_SPAN, points=4000):
    # The shorted transfer of a pair p(vg) = vg + pair_cubic vg^3, with an offset
    # current that the odd part must drop
    time = np.linspace(0, 52e-6, points)
    gate = np.interp(time, [0, 2e-6, 12e-6, 32e-6, 52e-6], [0, 0, -span, span, -span])
    return {"time": time, "vg": gate, "iout": gm * (gate + pair_cubic * gate ** 3) + 3e-8}


def balance(ota, vd, rload):
    # Gate voltage that drives vd into rload a side, from the Norton current
    current = vd / (2 * rload) - chebyshev.chebval(vd / SWING, ota.zero_input_current)
    gate = current / ota.gm(vd)
    for _ in range(30):
        gate = gate - (ota.current(gate, vd) - vd / (2 * rload)) / (ota.gm(vd) * (1 + 3 * PAIR_CUBIC * gate ** 2))
    return gate


PAIR_CUBIC = -40.0


def test_pair_curve_from_the_shorted_transfer():
    span, series, misfit = pair_curve(*shorted_curve(shorted_record(PAIR_CUBIC)))
    assert span == pytest.approx(GATE_SPAN, rel=1e-3)
    assert misfit < 1e-6
    gate = np.array([-0.03, -0.01, 0.005, 0.02])
    assert np.allclose(chebyshev.chebval(gate / span, series), gate + PAIR_CUBIC * gate ** 3, rtol=0, atol=1e-9)
    # the compression at 20 mV is 1.6 percent, and a halved or flipped k3 misses it
    compression = 1 - chebyshev.chebval(0.02 / span, series) / 0.02
    assert compression == pytest.approx(0.016, rel=1e-3)


def test_norton_against_the_pair_drive_leaves_a_flat_gm():
    # Transfers of a pair that compresses and an output stage with a flat gm: the
    # fit against the pair's drive returns that flat gm, and the fit against the
    # gate voltage alone puts the pair's compression into gm(vd)
    truth = make_ota(conductance=1.3e-6, cubic=2e-6, pair_cubic=PAIR_CUBIC)
    grid = np.linspace(-SWING, SWING, 161)
    gates = [np.array([balance(truth, vd, load / 2) for vd in grid]) for load in (40e3, 160e3)]
    span, series, _ = pair_curve(*shorted_curve(shorted_record(PAIR_CUBIC)))
    drives = [chebyshev.chebval(gate / span, series) for gate in gates]
    transconductance, zero_input = norton(grid, drives[0], 40e3, drives[1], 160e3)
    gm = chebyshev.chebval(grid / SWING, transconductance)
    assert np.max(abs(gm / -1.2e-3 - 1)) < 1e-6
    assert np.max(abs(chebyshev.chebval(grid / SWING, zero_input)
                      - chebyshev.chebval(grid / SWING, truth.zero_input_current))) < 1e-11
    lumped = chebyshev.chebval(grid / SWING, norton(grid, gates[0], 40e3, gates[1], 160e3)[0])
    assert lumped[-1] / lumped[80] < 0.995


def test_shorted_transfer_garbled_fails():
    record = shorted_record(PAIR_CUBIC)
    rising = {key: value[(record["time"] > 12e-6) & (record["time"] < 32e-6)] for key, value in record.items()}
    with pytest.raises(ModelError, match="rising and falling"):
        shorted_curve(rising)
    with pytest.raises(KeyError):
        shorted_curve({"time": record["time"], "vg": record["vg"], "vd": record["iout"]})
    with pytest.raises(ModelError, match="slope"):
        pair_curve(*shorted_curve(dict(record, iout=1e-3 * record["vg"] ** 2)))
    with pytest.raises(ModelError, match="cross balance"):
        shorted_curve(dict(record, vg=abs(record["vg"]) + 1e-3))


def test_current_through_the_pair_drive():
    ota = make_ota(gm=-1.2e-3, pair_cubic=PAIR_CUBIC)
    assert ota.current(0.02, 0.0) == pytest.approx(-1.2e-3 * 0.02 * (1 - 0.016), rel=1e-9)
    assert ota.current(-0.02, 0.3) == pytest.approx(1.2e-3 * 0.02 * (1 - 0.016), rel=1e-9)
    with pytest.raises(ModelError, match="pair"):
        ota.current(0.06, 0.0)


def test_gain_takes_the_pair_slope_at_balance():
    ota = make_ota(gm=-1.2e-3, conductance=1.3e-6, pair_cubic=PAIR_CUBIC)
    gate = balance(ota, 0.5, 40e3)
    expected = 1.2e-3 * (1 + 3 * PAIR_CUBIC * gate ** 2) / (1 / 80e3 + 1.3e-6)
    assert ota.gain(0.5, 40e3) == pytest.approx(expected, rel=1e-9)
    assert ota.gain(0.5, 40e3) / ota.gain(0.0, 40e3) == pytest.approx(1 + 3 * PAIR_CUBIC * gate ** 2, rel=1e-6)


def test_norton_with_equal_loads_fails():
    grid = np.linspace(-SWING, SWING, 11)
    with pytest.raises(ModelError):
        norton(grid, grid * 0.02, 40e3, grid * 0.02, 40e3)


# STATIC TRANSFER
def triangle_record(lag=0.0, span=0.02, points=4000):
    # Gate triangle down, up and down; the output is the static curve of a gate
    # voltage delayed by lag, as an output capacitance would make it.
    time = np.linspace(0, 52e-6, points)
    gate = np.interp(time, [0, 2e-6, 12e-6, 32e-6, 52e-6], [0, 0, -span, span, -span])
    delayed = np.interp(time - lag, time, gate)
    output = -50 * delayed - 800 * delayed ** 3
    return {"time": time, "vg": gate, "vd": output, "vcm": 1e-3 * output ** 2}


def test_static_curve_cancels_the_lag():
    grid = np.linspace(-0.8, 0.8, 41)
    exact = triangle_record()
    lagging = triangle_record(lag=50e-9)
    gate_exact, common_exact = static_curve(exact, grid)
    gate_lagging, _ = static_curve(lagging, grid)
    rising = {key: value[(lagging["time"] > 12e-6) & (lagging["time"] < 32e-6)] for key, value in lagging.items()}
    one_way = np.interp(grid, rising["vd"], rising["vg"])
    assert np.max(abs(one_way - gate_exact)) > 20e-6
    assert np.max(abs(gate_lagging - gate_exact)) < 0.5e-6
    assert np.max(abs(common_exact - 1e-3 * grid ** 2)) < 1e-5


def test_static_curve_too_short_fails():
    with pytest.raises(ModelError, match="covers"):
        static_curve(triangle_record(span=0.005), np.linspace(-0.8, 0.8, 41))


def test_static_curve_one_direction_fails():
    record = triangle_record()
    rising = {key: value[(record["time"] > 12e-6) & (record["time"] < 32e-6)] for key, value in record.items()}
    with pytest.raises(ModelError, match="rising and falling"):
        static_curve(rising, np.linspace(-0.5, 0.5, 11))


# SMALL SIGNAL, SIGNS FROM NGSPICE
def test_admittances_of_an_ideal_ota(tmp_path):
    run_case(tmp_path, (CASES / "model_admittance.sp").read_text())
    gate = table(tmp_path / "core_gate.dat", ("frequency", "igate", "iout"))
    out = table(tmp_path / "core_out.dat", ("frequency", "iout"))
    small = admittances(gate, out, 1.0)
    assert np.allclose(small["cin"], 0.8e-12, rtol=1e-6)
    assert np.allclose(small["gm"], -1.2e-3, rtol=1e-6)
    assert np.allclose(small["gout"], 2.5e-6, rtol=1e-6)
    assert np.allclose(small["cout"], 1.3e-12, rtol=1e-6)


def test_table_with_wrong_columns_fails(tmp_path):
    path = tmp_path / "noise.dat"
    path.write_text(" frequency vm\n 1e3 1e-8\n 1e4 1e-8\n")
    with pytest.raises(ModelError, match="columns"):
        table(path, ("frequency", "vn"))


def test_table_missing_fails(tmp_path):
    with pytest.raises(SystemExit):
        table(tmp_path / "absent.dat", ("frequency", "vn"))


def test_table_garbled_fails(tmp_path):
    path = tmp_path / "noise.dat"
    path.write_text(" frequency vn\n 1e3 1e-8\n 1e4 nine\n")
    with pytest.raises(SystemExit):
        table(path, ("frequency", "vn"))


def test_pole_from_phase():
    frequency = np.geomspace(1e4, 1e8, 41)
    gm = -1.2e-3 / (1 + 1j * frequency / 140e6)
    assert pole_frequency(frequency, gm, 10e6) == pytest.approx(140e6, rel=1e-6)
    with pytest.raises(ModelError, match="pole"):
        pole_frequency(frequency, np.conj(gm), 10e6)


# NOISE
def test_noise_fit_recovers_white_and_flicker():
    frequency = np.geomspace(100, 1e7, 51)
    density = 8e-9 * np.sqrt(1 + (250e3 / frequency) ** 0.83)
    white, corner, exponent, misfit = noise_fit(frequency, density, 1e3, 2e6)
    assert white == pytest.approx(8e-9, rel=1e-3)
    assert corner == pytest.approx(250e3, rel=0.02)
    assert exponent == pytest.approx(0.83, abs=0.006)
    assert misfit < 1e-3


def test_noise_fit_too_few_points_fails():
    with pytest.raises(ModelError, match="fewer"):
        noise_fit(np.array([1e3, 1e4, 1e7]), np.array([1e-8, 1e-8, 1e-8]), 1e3, 2e6)


# BENCH PLUMBING
def test_printed_values():
    text = "rin_ohm = 4.0e+04\ncf_pf = 1.887e+00\n"
    assert printed(text, ("rin_ohm", "cf_pf"), "log") == {"rin_ohm": 4e4, "cf_pf": 1.887}
    with pytest.raises(ModelError, match="0 times"):
        printed(text, ("cload_pf",), "log")
    with pytest.raises(ModelError, match="2 times"):
        printed(text + text, ("rin_ohm",), "log")
    with pytest.raises(ModelError, match="not a number"):
        printed("rin_ohm = forty\n", ("rin_ohm",), "log")


def test_assemble_puts_the_corner_first():
    text = bench.assemble("benches/model/core_noise.sp", "/run/header.spice", "/run/cells.spice")
    lines = text.splitlines()
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert not any(line.replace(" ", "").startswith(".paramvdd=") for line in lines)
    assert "{vdd}" in text


def test_bench_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit, match="not set"):
        bench.main([])
    assert "SIGNOFF_DIR" not in os.environ


def test_coverage_is_the_smaller_side_of_both_branches():
    from records import coverage
    record = triangle_record(span=0.01)
    reach = 50 * 0.01 + 800 * 0.01 ** 3
    assert coverage(record) == pytest.approx(reach, rel=2e-3)
    shifted = dict(record, vd=record["vd"] + 0.1)
    assert coverage(shifted) == pytest.approx(reach - 0.1, rel=3e-3)


# RECORDS FROM THE MODEL
def test_sweeps_reads_each_amplitude_and_marks_a_failed_run(tmp_path):
    import sweeps
    for amplitude, text in (("0.4", "thd_dbc = -97.9\n"), ("1.3", "thd_dbc = -66.6\n"), ("0.7", "cm_error_mv = 1\n")):
        (tmp_path / f"tt_vpp_{amplitude}").mkdir()
        (tmp_path / f"tt_vpp_{amplitude}" / "post.log").write_text(text)
    found = sweeps.transistor_thd(tmp_path)
    assert found[0.4] == -97.9 and found[1.3] == -66.6
    assert found[0.7].startswith("failed")


def test_sweeps_without_sine_runs_fails(tmp_path):
    import sweeps
    with pytest.raises(SystemExit, match="no tt_vpp_"):
        sweeps.transistor_thd(tmp_path)


def test_sweeps_takes_the_run_temperature(tmp_path):
    import sweeps
    (tmp_path / "header.spice").write_text("* ff_hot\n.option seed=1\n.temp 85\n.param vdd=1.98\n")
    assert sweeps.run_temperature(tmp_path) == 85.0
    (tmp_path / "header.spice").write_text("* ff_hot\n.param vdd=1.98\n")
    with pytest.raises(SystemExit, match="temp"):
        sweeps.run_temperature(tmp_path)


# COMMON MODE AGAINST SWING
def synthetic_conversion(static_a, charge_b, offset=2e-4, levels=None, frequency=None, pole=3e6):
    # Sensing error s = offset + a vd^2 + d/dt (b vd^2) through G = 1/(1 + s/wp):
    # R(v, jW) = G(jW) (2 a v + jW 2 b v), the static curve offset + a v^2.
    levels = np.linspace(-0.6, 0.6, 9) if levels is None else np.asarray(levels)
    frequency = np.geomspace(1e5, 1e7, 21) if frequency is None else frequency
    w = 2j * np.pi * frequency
    transfer = 1 / (1 + w / (2 * np.pi * pole))
    ratio = np.array([transfer * (2 * static_a * v + w * 2 * charge_b * v) for v in levels])
    conversion = Conversion(levels=levels, static=offset + static_a * levels ** 2, frequency=frequency, ratio=ratio)
    return conversion, pole


def test_common_mode_lines_of_a_known_sensing_error():
    a, b, f, amplitude = -2e-3, 3e-10, 1e6, 0.5
    conversion, pole = synthetic_conversion(a, b)
    samples = amplitude * np.cos(2 * np.pi * np.arange(64) / 64)
    lines = conversion.lines(samples, f, harmonics=8)
    # vd^2 = A^2/2 (1 + cos 2wt): line 2 is G(2jw) (a + 2jw b) A^2/2, DC offset + a A^2/2
    w2 = 2j * np.pi * 2 * f
    expected = (a + w2 * b) * amplitude ** 2 / 2 / (1 + w2 / (2 * np.pi * pole))
    assert lines[2] == pytest.approx(expected, rel=1e-3)     # the log interpolation of G between runs
    assert lines[0].real == pytest.approx(2e-4 + a * amplitude ** 2 / 2, rel=1e-6)
    assert np.max(abs(lines[[1, 3, 4, 5, 6, 7, 8]])) < 1e-12
    # a swapped sign of the static part moves the line, since the two add in quadrature with a phase
    flipped = synthetic_conversion(-a, b)[0].lines(samples, f)
    assert abs(flipped[2] - lines[2]) > 0.5 * abs(lines[2])
    # twice the charge term is not the same line
    doubled = synthetic_conversion(a, 2 * b)[0].lines(samples, f)
    assert abs(doubled[2]) / abs(lines[2]) > 1.3


def test_common_mode_waveform_and_largest_error():
    lines = np.array([1e-4, 0, 2e-4j, 0, 0])
    wave = waveform(lines, samples=400)
    # 1e-4 + Re(2e-4 j e^{2j theta}) = 1e-4 - 2e-4 sin 2 theta
    assert np.max(abs(wave)) == pytest.approx(3e-4, rel=1e-4)
    assert np.mean(wave) == pytest.approx(1e-4, rel=1e-9)


def test_common_mode_outside_the_levels_fails():
    conversion, _ = synthetic_conversion(-2e-3, 3e-10, levels=np.linspace(-0.4, 0.4, 9))
    with pytest.raises(ModelError, match="outside"):
        conversion.lines(0.5 * np.cos(2 * np.pi * np.arange(64) / 64), 1e6)


def test_common_mode_harmonic_beyond_the_sweep_fails():
    conversion, _ = synthetic_conversion(-2e-3, 3e-10, frequency=np.geomspace(1e5, 4e6, 11))
    with pytest.raises(ModelError, match="outside"):
        conversion.lines(0.5 * np.cos(2 * np.pi * np.arange(64) / 64), 1e6, harmonics=8)


def test_common_mode_too_few_or_repeated_levels_fail():
    frequency = np.geomspace(1e5, 1e7, 3)
    with pytest.raises(ModelError, match="levels"):
        Conversion(levels=[-0.5, 0, 0.5], static=[0, 0, 0], frequency=frequency, ratio=np.zeros((3, 3)))
    levels = [-0.6, -0.45, -0.3, 0, 0, 0.15, 0.3, 0.45, 0.6]
    with pytest.raises(ModelError, match="same level"):
        Conversion(levels=levels, static=np.zeros(9), frequency=frequency, ratio=np.zeros((9, 3)))
    garbled = np.zeros((9, 3), dtype=complex)
    garbled[4, 1] = np.nan
    with pytest.raises(ModelError, match="finite"):
        Conversion(levels=np.linspace(-0.6, 0.6, 9), static=np.zeros(9), frequency=frequency, ratio=garbled)


def test_conversion_reads_the_deck_files(tmp_path):
    conversion, _ = synthetic_conversion(-2e-3, 3e-10)
    for i, level in enumerate(conversion.levels, start=1):
        rows = [" frequency level_v common_v ratio ratio"]
        for k, f in enumerate(conversion.frequency):
            value = conversion.ratio[i - 1, k]
            rows.append(f" {f:.8e} {level:.8e} {conversion.static[i - 1]:.8e} {value.real:.8e} {value.imag:.8e}")
        (tmp_path / f"cm_swing_{i}.dat").write_text("\n".join(rows) + "\n")
    read = bench.conversion(tmp_path)
    assert np.allclose(read.levels, conversion.levels) and np.allclose(read.ratio, conversion.ratio, rtol=1e-7)
    (tmp_path / "cm_swing_9.dat").unlink()
    with pytest.raises(SystemExit):
        bench.conversion(tmp_path)


def test_ratio_db():
    assert bench.ratio_db(2e-4, 1e-4) == pytest.approx(6.0206, abs=1e-4)
    assert bench.ratio_db(1e-4, 2e-4) == pytest.approx(-6.0206, abs=1e-4)
    with pytest.raises(ModelError):
        bench.ratio_db(0.0, 1e-4)


# NOISE REFERRAL
def test_input_shorted_referral():
    frequency = np.geomspace(100, 1e7, 51)
    gm_pair = 0.6e-3
    fold = 2e3 * (1 + 0.1j) * np.ones_like(frequency)      # V out per +/-0.5 A
    output_noise = 8e-9 * gm_pair * abs(fold) * np.ones_like(frequency)
    spectrum = {"frequency": frequency, "vn": 9.5e-9 * np.ones_like(frequency), "von": output_noise}
    shorted = bench.input_shorted(spectrum, {"frequency": frequency, "fold": fold}, gm_pair)
    assert np.allclose(shorted, 8e-9, rtol=1e-12)
    with pytest.raises(ModelError, match="gm"):
        bench.input_shorted(spectrum, {"frequency": frequency, "fold": fold}, 0.0)
    with pytest.raises(ModelError, match="frequencies"):
        bench.input_shorted(spectrum, {"frequency": frequency[:-1], "fold": fold[:-1]}, gm_pair)


def test_pair_transconductance_is_the_ratio_of_gate_to_fold_current():
    frequency = np.geomspace(1e4, 1e8, 41)
    alpha = 0.98 / (1 + 1j * frequency / 300e6)               # cascode current gain
    gate = {"frequency": frequency, "iout": -0.5 * 1.3e-3 * alpha}
    fold = {"frequency": frequency, "iout": 0.5 * alpha}
    assert bench.pair_transconductance(gate, fold, 1e6) == pytest.approx(1.3e-3, rel=1e-9)
    with pytest.raises(ModelError, match="frequencies"):
        bench.pair_transconductance(gate, {"frequency": frequency[::2], "iout": fold["iout"][::2]}, 1e6)


def test_noise_gain_counts_cin_once():
    # An input-shorted vn with Cin in the gate node: with an ideal OTA the input-
    # referred OTA noise is vn |1 + s (Rs + Rin)(Cf + Cin)|, Cin counted once.
    integrator = make_integrator(make_ota(gm=-1e3, white=8e-9, cin=0.8e-12))
    quiet = make_integrator(make_ota(gm=-1e3, cin=0.8e-12))
    f = 2e6
    ota = np.sqrt(integrator.input_noise(np.array([f]))[0] ** 2 - quiet.input_noise(np.array([f]))[0] ** 2)
    expected = 8e-9 * abs(1 + 2j * math.pi * f * 40.5e3 * (1.88e-12 + 0.8e-12))
    assert ota == pytest.approx(expected, rel=1e-3)


# BANDS
def test_select_band(monkeypatch):
    assert bench.select_band(None) == 0 and bench.FREQUENCY == 1e6 and bench.BAND == (1e3, 2e6)
    assert bench.select_band("1") == 1
    assert (bench.FREQUENCY, bench.SINE_START, bench.BAND) == (5e5, 5.2e-6, (1e3, 1e6))
    assert bench.select_band("0.0") == 0 and bench.SINE_START == 2.6e-6
    with pytest.raises(SystemExit, match="SIGNOFF_LP"):
        bench.select_band("2")
    with pytest.raises(SystemExit, match="SIGNOFF_LP"):
        bench.select_band("high")
    bench.select_band("0")


def test_assemble_sets_the_band():
    text = bench.assemble("benches/sine.sp", "/run/h", "/run/c", {"lp": "1", "fin": "5e5"})
    lines = text.splitlines()
    assert ".param lp=1" in lines and ".param fin=5e5" in lines
    assert ".param lp=0" not in lines and ".param fin=1e6" not in lines
    for deck, _ in bench.DECKS.values():
        assert ".param lp=1" in bench.assemble(deck, "/run/h", "/run/c", {"lp": "1", "fin": "5e5"}).splitlines()


def test_assemble_without_the_param_line_fails(tmp_path, monkeypatch):
    deck = tmp_path / "benches" / "bare.sp"
    deck.parent.mkdir()
    deck.write_text("title\n.param vdd=1.8\nv1 a 0 1\n.end\n")
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    with pytest.raises(SystemExit, match="lp"):
        bench.assemble("benches/bare.sp", "/run/h", "/run/c", {"lp": "1"})
