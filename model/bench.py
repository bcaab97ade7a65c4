#!/usr/bin/env python3
import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
from numpy.polynomial import chebyshev

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "post"))
import sine  # noqa: E402
from common_mode import Conversion, waveform  # noqa: E402
from integrator import Integrator, distortion  # noqa: E402
from ota import Ota, fit_residual, noise_fit, norton, output_charge, pair_curve, pole_frequency  # noqa: E402
from records import (ModelError, admittances, at_frequency, coverage, printed, shorted_curve,  # noqa: E402
                     static_curve, table)

# BLOCK RUNS
# Each deck is run at the corner that signoff gives, with its models and cells,
# and in the band that SIGNOFF_LP gives (lp = 0 when it is unset).
CM_LEVELS = 9            # levels of the common-mode conversion deck and of the output drive at swing
DECKS = {
    "transfer": ("benches/model/transfer.sp", ["transfer_40k.dat", "transfer_160k.dat", "transfer_short.dat"]),
    "core_ac": ("benches/model/core_ac.sp", ["core_gate.dat", "core_out.dat", "core_fold.dat"]
                + [f"core_swing_{i}.dat" for i in range(1, CM_LEVELS + 1)]),
    "core_noise": ("benches/model/core_noise.sp", ["noise.dat", "noise_fold.dat"]),
    "passives": ("benches/model/passives.sp", []),
    "cm_swing": ("benches/model/cm_swing.sp", [f"cm_swing_{i}.dat" for i in range(1, CM_LEVELS + 1)]),
    "sine": ("benches/sine.sp", ["sine.dat"]),
}
TRANSFER_LOADS = {"transfer_40k.dat": 40e3, "transfer_160k.dat": 160e3}  # differential, as in the deck
SWING = 0.8              # V differential, the most of the transfer that is fitted
LEAST_SWING = 0.6        # V differential, the least: the sine's peak and its harmonics
TARGET = 0.5             # V peak differential, 1.0 Vpp
FIT_TOLERANCE = 0.001    # largest misfit of the Norton current, share of its range
NOISE_TOLERANCE = 0.1    # largest misfit of the noise spectrum, share of its power
NOISE_AT = 1e6           # Hz, where vn_nv is read in both bands (row model_noise)
OUT_1M = 1e6             # Hz, where dr_out1m_db puts 1.0 Vpp out
CM_HARMONICS = 8         # lines of the output common mode that the model sums

# BANDS
# Full band: the sine at 1 MHz, unity gain near 2 MHz. lp (Rin doubled, every
# bias current halved): the sine at 500 kHz, unity gain near 1 MHz. The sine
# bench's start (2.6 periods) and the band's upper edge follow.
BANDS = {
    0: {"frequency": 1e6, "sine_start": 2.6e-6, "band": (1e3, 2e6), "params": {"lp": "0", "fin": "1e6"}},
    1: {"frequency": 5e5, "sine_start": 5.2e-6, "band": (1e3, 1e6), "params": {"lp": "1", "fin": "5e5"}},
}
FREQUENCY = BANDS[0]["frequency"]     # Hz, the sine bench's, set by select_band
SINE_START = BANDS[0]["sine_start"]   # s, the sine bench's start and pulse, which the window must follow
BAND = BANDS[0]["band"]               # Hz, the dynamic range's band


def select_band(value):
    # SIGNOFF_LP as signoff gives it: unset or empty is full band
    global FREQUENCY, SINE_START, BAND
    text = (value or "0").strip()
    try:
        number = float(text)
    except ValueError:
        fail(f"SIGNOFF_LP={value} is not 0 or 1")
    if number not in (0.0, 1.0):
        fail(f"SIGNOFF_LP={value} is not 0 or 1")
    lp = int(number)
    FREQUENCY, SINE_START, BAND = (BANDS[lp][key] for key in ("frequency", "sine_start", "band"))
    return lp


def fail(message):
    sys.exit(f"model: {message}")


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        fail(f"{' '.join(missing)} not set; the bench runs under signoff")
    return {name: os.environ[name] for name in names}


def assemble(deck, header, netlist, params=None):
    # Title line, then the corner's header and the cells, then the deck less its
    # own supply parameter, which the header sets. Each of params replaces the
    # deck's own ".param NAME=..." line, which must be there, for lp and fin.
    lines = (ROOT / deck).read_text().splitlines()
    body = [text for text in lines[1:] if not text.replace(" ", "").lower().startswith(".paramvdd=")]
    for name, value in (params or {}).items():
        found = [i for i, text in enumerate(body) if text.replace(" ", "").lower().startswith(f".param{name}=")]
        if name == "fin" and not found:
            continue     # only the sine bench takes fin
        if len(found) != 1:
            fail(f"{deck} has {len(found)} lines .param {name}=, one expected")
        body[found[0]] = f".param {name}={value}"
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body]) + "\n"


def simulate(name, folder, header, netlist, params=None):
    deck, outputs = DECKS[name]
    path = Path(folder) / f"{name}.sp"
    path.write_text(assemble(deck, header, netlist, params))
    for output in outputs:
        (Path(folder) / output).unlink(missing_ok=True)
    with open(Path(folder) / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (Path(folder) / f"{name}.log").read_text()
    if result.returncode != 0:
        fail(f"ngspice failed on {name} (exit {result.returncode}), see {name}.log")
    for marker in ("Error", "error:", "singular matrix", "Timestep too small"):
        if marker in text:
            fail(f"{name}.log reports '{marker}'")
    for output in outputs:
        if not (Path(folder) / output).is_file():
            fail(f"{name} did not write {output}")
    return text


# THE MODEL FROM THE BLOCK RUNS
def build(folder, passives_log, temperature):
    records = {name: table(Path(folder) / name, ("time", "vg", "vd", "vcm")) for name in TRANSFER_LOADS}
    swing = min([SWING] + [coverage(record) for record in records.values()])
    if swing < LEAST_SWING:
        fail(f"the transfer covers +/-{swing:.3f} V, +/-{LEAST_SWING} V needed")
    grid = np.linspace(-swing, swing, 161)
    curves = {name: static_curve(record, grid) for name, record in records.items()}
    (gate_low, common_low), (gate_high, _) = curves["transfer_40k.dat"], curves["transfer_160k.dat"]

    # PAIR, THEN OUTPUT STAGE
    # The two loads are fitted against the pair's drive p(vg), not the gate
    # voltage, so that gm(vd) and I0(vd) hold only what the swing does.
    short_run = table(Path(folder) / "transfer_short.dat", ("time", "vg", "iout"))
    gate_span, gate_curve, pair_misfit = pair_curve(*shorted_curve(short_run))
    if pair_misfit > FIT_TOLERANCE:
        fail(f"the pair's curve misfits the shorted transfer by {100 * pair_misfit:.2f} % of its range")
    if max(np.max(abs(gate_low)), np.max(abs(gate_high))) > gate_span:
        fail(f"the loaded transfers reach gate voltages beyond the shorted one's +/-{1e3 * gate_span:.2f} mV")
    drive_low, drive_high = (chebyshev.chebval(gate / gate_span, gate_curve) for gate in (gate_low, gate_high))
    transconductance, zero_input = norton(grid, drive_low, TRANSFER_LOADS["transfer_40k.dat"],
                                          drive_high, TRANSFER_LOADS["transfer_160k.dat"])
    misfit = fit_residual(grid, drive_low, TRANSFER_LOADS["transfer_40k.dat"], transconductance, zero_input)
    if misfit > FIT_TOLERANCE:
        fail(f"the Norton current misfits the transfer by {100 * misfit:.2f} % of its range")

    gate_run = table(Path(folder) / "core_gate.dat", ("frequency", "igate", "iout"))
    output_run = table(Path(folder) / "core_out.dat", ("frequency", "iout"))
    fold_run = table(Path(folder) / "core_fold.dat", ("frequency", "iout"))
    small = admittances(gate_run, output_run, 1.0)
    charge_span, charge = output_charge(*swing_capacitance(folder, FREQUENCY))
    gm_pair = pair_transconductance(gate_run, fold_run, FREQUENCY)

    # NOISE, ONE REFERRAL
    # The model's noise is input-shorted: the output noise over the transfer of
    # the pair's drain current, divided by the pair's gm, a source that charges
    # no gate capacitance. The integrator's noise gain then counts Cin once, in
    # the gate node's admittance (integrator.py). The gate-series referral of
    # the noise bench (vn_series_nv) already carries the pair's Cgg share, and
    # fed through the same gain it counted Cin twice, about 18 percent high.
    spectrum = table(Path(folder) / "noise.dat", ("frequency", "vn", "von"))
    fold_noise = table(Path(folder) / "noise_fold.dat", ("frequency", "fold"))
    shorted = input_shorted(spectrum, fold_noise, gm_pair)
    white, corner, exponent, noise_misfit = noise_fit(spectrum["frequency"], shorted, *BAND)
    if noise_misfit > NOISE_TOLERANCE:
        fail(f"white and flicker noise misfit the spectrum by {100 * noise_misfit:.1f} %")

    # The benches' servo takes out the offset, and so does the model: its gate
    # voltage is shifted so that no current flows at balance.
    x = grid / swing
    gm = chebyshev.chebval(x, transconductance)
    zero = chebyshev.chebval(x, zero_input)
    offset = np.interp(0.0, grid, zero / gm)

    ota = Ota(
        swing=swing,
        transconductance=transconductance,
        zero_input_current=zero_input,
        offset=offset,
        gate_span=gate_span,
        gate_curve=gate_curve,
        input_capacitance=at_frequency(small["frequency"], small["cin"], FREQUENCY),
        output_capacitance=at_frequency(small["frequency"], small["cout"], FREQUENCY),
        charge_span=charge_span,
        output_charge=charge,
        pole=pole_frequency(small["frequency"], small["gm"], 10e6),
        white_noise=white,
        flicker_corner=corner,
        flicker_exponent=exponent,
        common_mode=chebyshev.chebfit(x, common_low, 10),
    )
    noise_points = {
        "series": at_frequency(spectrum["frequency"], spectrum["vn"], NOISE_AT),
        "shorted": at_frequency(spectrum["frequency"], shorted, NOISE_AT),
        "gm_pair": gm_pair,
    }

    values = printed(passives_log, ("rin_ohm", "rload_ohm", "rsource_ohm", "cf_pf", "cload_pf", "cnode_pf"),
                     "passives.log")
    integrator = Integrator(
        ota=ota,
        rin=values["rin_ohm"],
        rsource=values["rsource_ohm"],
        cf=values["cf_pf"] * 1e-12,
        cnode=(values["cnode_pf"] - values["cf_pf"]) * 1e-12,
        rload=values["rload_ohm"],
        cload=values["cload_pf"] * 1e-12,
        temperature=temperature + 273.15,
    )
    return integrator, misfit, noise_misfit, noise_points


def swing_capacitance(folder, frequency):
    # Output capacitance a side at each differential level, from the output
    # drive's admittance as admittances() reads it
    levels, capacitance = [], []
    for i in range(1, CM_LEVELS + 1):
        run = table(Path(folder) / f"core_swing_{i}.dat", ("frequency", "level_v", "iout"))
        admittance = -2 * run["iout"]
        levels.append(run["level_v"][0])
        capacitance.append(at_frequency(run["frequency"], admittance.imag / (2 * np.pi * run["frequency"]),
                                        frequency))
    return levels, capacitance


def pair_transconductance(gate_run, fold_run, frequency):
    # The gate run drives 1 V across the gates and the fold run +/-0.5 A into the
    # folding nodes, both into shorted outputs, so the ratio of their output
    # currents is the pair's gm (per device, as noise_groups' gm_pair).
    if not np.array_equal(gate_run["frequency"], fold_run["frequency"]):
        raise ModelError("the gate and folding-node runs are not at the same frequencies")
    ratio = abs(gate_run["iout"] / fold_run["iout"])
    if not np.all(np.isfinite(ratio)):
        raise ModelError("the folding-node run gives no output current")
    return at_frequency(gate_run["frequency"], ratio, frequency)


def input_shorted(spectrum, fold_run, gm_pair):
    # Output noise over the output per volt of an ideal gate voltage, gm_pair times
    # the output per +/-0.5 A into the folding nodes
    if not np.array_equal(spectrum["frequency"], fold_run["frequency"]):
        raise ModelError("the noise and folding-node runs are not at the same frequencies")
    if not gm_pair > 0:
        raise ModelError(f"the pair's gm is {gm_pair:g} S")
    return spectrum["von"] / (gm_pair * abs(fold_run["fold"]))


def conversion(folder):
    # The common-mode conversion deck's runs, one file per level
    runs = [table(Path(folder) / f"cm_swing_{i}.dat", ("frequency", "level_v", "common_v", "ratio"))
            for i in range(1, CM_LEVELS + 1)]
    frequency = runs[0]["frequency"]
    for run in runs[1:]:
        if not np.array_equal(run["frequency"], frequency):
            raise ModelError("the common-mode runs are not at the same frequencies")
    return Conversion(levels=[run["level_v"][0] for run in runs], static=[run["common_v"][0] for run in runs],
                      frequency=frequency, ratio=[run["ratio"] for run in runs])


def common_mode(folder, output):
    # The model's output common mode along its own sine: the 2f line and the
    # largest error over the period, harmonics 0 to CM_HARMONICS
    lines = conversion(folder).lines(output, FREQUENCY, CM_HARMONICS)
    return abs(lines[2]), np.max(abs(waveform(lines)))


def ratio_db(model, transistors):
    if not (model > 0 and transistors > 0):
        raise ModelError(f"a common-mode figure is not positive ({model:g}, {transistors:g})")
    return 20 * np.log10(model / transistors)


def gain_droop(ota, rload, peak):
    # The lower of the two peaks' loaded gains, against balance, in dB
    balanced = ota.gain(0.0, rload)
    return 20 * np.log10(min(ota.gain(peak, rload), ota.gain(-peak, rload)) / balanced)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model bench: block runs, the OTA model, the transistor sine.")
    parser.parse_args(argv)
    env = environment()
    folder = env["SIGNOFF_DIR"]
    try:
        temperature = float(env["SIGNOFF_TEMP"])
    except ValueError:
        fail(f"SIGNOFF_TEMP={env['SIGNOFF_TEMP']} is not a number")
    lp = select_band(os.environ.get("SIGNOFF_LP"))
    params = BANDS[lp]["params"]

    logs = {name: simulate(name, folder, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], params) for name in DECKS}

    try:
        integrator, misfit, noise_misfit, noise_points = build(folder, logs["passives"], temperature)
        ota = integrator.ota
        output, _, amplitude = integrator.sine(TARGET, FREQUENCY)
        model_thd = distortion(output)
        fundamental = np.fft.rfft(output)[1]
        phase_error = sine.wrap(np.degrees(np.angle(fundamental)) - 90)
        cm_line, cm_static = common_mode(folder, output)
        # FULL SCALE
        # dr_db: the full scale is 1.0 Vpp differential at the input, which the
        # integrator turns into 1.0 Vpp out at the band's upper edge (2 MHz, 1 MHz
        # in lp), where its gain is 1 at tt. At other corners the edge's gain is
        # not 1, and the input that gives 1.0 Vpp out there is the full scale
        # (fs_in_vpp). dr_out1m_db puts 1.0 Vpp out at 1 MHz over the same band.
        low, high = BAND
        dynamic_range = integrator.dynamic_range(low, high, TARGET)
        full_scale_in = 2 * TARGET / abs(integrator.transfer(high))
        dynamic_range_1m = integrator.dynamic_range(low, high, TARGET, OUT_1M)
        ugf = integrator.unity_gain_frequency()
        vn_model = ota.noise_density(NOISE_AT)
    except ModelError as error:
        fail(str(error))

    # TRANSISTORS
    record = sine.read_record(str(Path(folder) / "sine.dat"))
    transistors = sine.sine_figures(record, FREQUENCY, 2, 2 * TARGET, start_after=SINE_START)
    try:
        cm_line_error = ratio_db(cm_line, 1e-3 * transistors["cm_2f_mv"])
        cm_static_error = ratio_db(cm_static, 1e-3 * transistors["cm_error_mv"])
    except ModelError as error:
        fail(str(error))

    figures = {
        "thd_error_db": model_thd - transistors["thd_dbc"],
        "dr_db": dynamic_range,
        "fs_in_vpp": full_scale_in,
        "dr_out1m_db": dynamic_range_1m,
        "thd_dbc": model_thd,
        "sine_thd_dbc": transistors["thd_dbc"],
        "phase_error_deg": phase_error,
        "sine_phase_error_deg": transistors["phase_error_deg"],
        "ugf_mhz": ugf / 1e6,
        "source_amplitude_v": amplitude,
        "gain_db": 20 * np.log10(ota.gain(0.0, integrator.rload)),
        "gain_droop_db": gain_droop(ota, integrator.rload, TARGET),
        "cm_line_model_mv": 1e3 * cm_line,
        "cm_line_tran_mv": transistors["cm_2f_mv"],
        "cm_line_error_db": cm_line_error,
        "cm_static_model_mv": 1e3 * cm_static,
        "cm_static_tran_mv": transistors["cm_error_mv"],
        "cm_static_error_db": cm_static_error,
        "vn_nv": 1e9 * vn_model,
        "vn_shorted_nv": 1e9 * noise_points["shorted"],
        "vn_series_nv": 1e9 * noise_points["series"],
        "gm_pair_ms": 1e3 * noise_points["gm_pair"],
        "flicker_corner_khz": ota.flicker_corner / 1e3,
        "flicker_exponent": ota.flicker_exponent,
        "gm_ms": -1e3 * ota.gm(0.0),
        "cin_pf": 1e12 * ota.input_capacitance,
        "cout_pf": 1e12 * ota.output_capacitance,
        "pole_mhz": ota.pole / 1e6,
        "rin_kohm": integrator.rin / 1e3,
        "cf_pf": 1e12 * integrator.cf,
        "swing_v": ota.swing,
        "fit_misfit_pct": 100 * misfit,
        "noise_misfit_pct": 100 * noise_misfit,
        "lp": lp,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
