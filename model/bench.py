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
import loopgain  # noqa: E402
import sine  # noqa: E402
from integrator import Integrator, distortion, line  # noqa: E402
from ota import Ota, fit_residual, noise_fit, norton, pole_frequency  # noqa: E402
from records import ModelError, admittances, at_frequency, coverage, printed, static_curve, table  # noqa: E402

# BLOCK RUNS
# Each deck is run at the corner that signoff gives, with its models and cells.
DECKS = {
    "transfer": ("benches/model/transfer.sp", ["transfer_40k.dat", "transfer_160k.dat"]),
    "core_ac": ("benches/model/core_ac.sp", ["core_gate.dat", "core_out.dat"]),
    "core_noise": ("benches/model/core_noise.sp", ["noise.dat"]),
    "passives": ("benches/model/passives.sp", []),
    "cmloop": ("benches/cmloop.sp", ["loop_bal.dat"]),
    "sine": ("benches/sine.sp", ["sine.dat"]),
}
TRANSFER_LOADS = {"transfer_40k.dat": 40e3, "transfer_160k.dat": 160e3}  # differential, as in the deck
SWING = 0.8              # V differential, the most of the transfer that is fitted
LEAST_SWING = 0.6        # V differential, the least: the sine's peak and its harmonics
FREQUENCY = 1e6          # Hz, the sine bench's
SINE_START = 2.6e-6      # s, the sine bench's start and pulse, which the window must follow
TARGET = 0.5             # V peak differential, 1.0 Vpp
BAND = (1e3, 2e6)        # Hz, the dynamic range's band
FIT_TOLERANCE = 0.001    # largest misfit of the Norton current, share of its range
NOISE_TOLERANCE = 0.1    # largest misfit of the noise spectrum, share of its power


def fail(message):
    sys.exit(f"model: {message}")


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        fail(f"{' '.join(missing)} not set; the bench runs under signoff")
    return {name: os.environ[name] for name in names}


def assemble(deck, header, netlist):
    # Title line, then the corner's header and the cells, then the deck less its
    # own supply parameter, which the header sets.
    lines = (ROOT / deck).read_text().splitlines()
    body = [text for text in lines[1:] if not text.replace(" ", "").lower().startswith(".paramvdd=")]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body]) + "\n"


def simulate(name, folder, header, netlist):
    deck, outputs = DECKS[name]
    path = Path(folder) / f"{name}.sp"
    path.write_text(assemble(deck, header, netlist))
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
    transconductance, zero_input = norton(grid, gate_low, TRANSFER_LOADS["transfer_40k.dat"],
                                          gate_high, TRANSFER_LOADS["transfer_160k.dat"])
    misfit = fit_residual(grid, gate_low, TRANSFER_LOADS["transfer_40k.dat"], transconductance, zero_input)
    if misfit > FIT_TOLERANCE:
        fail(f"the Norton current misfits the transfer by {100 * misfit:.2f} % of its range")

    gate_run = table(Path(folder) / "core_gate.dat", ("frequency", "igate", "iout"))
    output_run = table(Path(folder) / "core_out.dat", ("frequency", "iout"))
    small = admittances(gate_run, output_run, 1.0)

    spectrum = table(Path(folder) / "noise.dat", ("frequency", "vn"))
    white, corner, exponent, noise_misfit = noise_fit(spectrum["frequency"], spectrum["vn"], *BAND)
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
        input_capacitance=at_frequency(small["frequency"], small["cin"], FREQUENCY),
        output_capacitance=at_frequency(small["frequency"], small["cout"], FREQUENCY),
        pole=pole_frequency(small["frequency"], small["gm"], 10e6),
        white_noise=white,
        flicker_corner=corner,
        flicker_exponent=exponent,
        common_mode=chebyshev.chebfit(x, common_low, 10),
    )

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
    return integrator, misfit, noise_misfit


def common_mode_line(folder, ota, output):
    # The static error along the sine, its 2 MHz line carried to the output by the
    # closed common-mode loop, T/(1 + T) at 2 MHz, as a sensing error would be.
    frequency, vectors = loopgain.read_loop(str(Path(folder) / "loop_bal.dat"))
    gain = loopgain.tian_gain(loopgain.unit_responses(vectors, "loop_bal.dat"))
    closed = gain / (1 + gain)
    closed_2f = (at_frequency(frequency, closed.real, 2 * FREQUENCY)
                 + 1j * at_frequency(frequency, closed.imag, 2 * FREQUENCY))
    error = ota.common_mode_error(output)
    return np.max(abs(error)), line(error, 2) * abs(closed_2f)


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

    logs = {name: simulate(name, folder, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]) for name in DECKS}

    try:
        integrator, misfit, noise_misfit = build(folder, logs["passives"], temperature)
        ota = integrator.ota
        output, _, amplitude = integrator.sine(TARGET, FREQUENCY)
        model_thd = distortion(output)
        fundamental = np.fft.rfft(output)[1]
        phase_error = sine.wrap(np.degrees(np.angle(fundamental)) - 90)
        cm_static, cm_line = common_mode_line(folder, ota, output)
        dynamic_range = integrator.dynamic_range(*BAND, TARGET)
        ugf = integrator.unity_gain_frequency()
    except ModelError as error:
        fail(str(error))

    # TRANSISTORS
    record = sine.read_record(str(Path(folder) / "sine.dat"))
    transistors = sine.sine_figures(record, FREQUENCY, 2, 2 * TARGET, start_after=SINE_START)

    figures = {
        "thd_error_db": model_thd - transistors["thd_dbc"],
        "dr_db": dynamic_range,
        "thd_dbc": model_thd,
        "sine_thd_dbc": transistors["thd_dbc"],
        "phase_error_deg": phase_error,
        "sine_phase_error_deg": transistors["phase_error_deg"],
        "ugf_mhz": ugf / 1e6,
        "source_amplitude_v": amplitude,
        "gain_db": 20 * np.log10(ota.gain(0.0, integrator.rload)),
        "gain_droop_db": gain_droop(ota, integrator.rload, TARGET),
        "cm_static_mv": 1e3 * cm_static,
        "cm_2f_mv": 1e3 * cm_line,
        "sine_cm_2f_mv": transistors["cm_2f_mv"],
        "vn_nv": 1e9 * ota.noise_density(FREQUENCY),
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
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
