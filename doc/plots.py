#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE), str(HERE.parent / "benches" / "post")]

import figures  # noqa: E402
import loopgain  # noqa: E402
import sine  # noqa: E402
import wrdata  # noqa: E402

SIZE = (6.4, 4.2)
DPI = 100
THD_HEADER = ["amplitude_vpp", "model_thd_dbc", "transistor_thd_dbc"]


def fail(message):
    sys.exit(f"plots: {message}")


def bench_folder(run, bench):
    path = os.path.join(run, "spec", bench)
    if not os.path.isdir(path):
        fail(f"{path}: no such bench folder")
    return path


def corners(folder):
    # process corners only, no mismatch samples
    found = sorted(name for name in os.listdir(folder)
                   if os.path.isdir(os.path.join(folder, name)) and "_sample_" not in name)
    if not found:
        fail(f"{folder}: no corner folder")
    return found


def worst_corner(run):
    spec = os.path.join(run, "spec")
    values = figures.read_values(spec)
    if "cm_error" not in values:
        fail(f"{spec}/values.csv has no cm_error row")
    where, _ = max(values["cm_error"]["lines"], key=lambda line: line[1])
    return where.replace(" ", "_")


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


# OUTPUTS AT THE WORST CORNER
def plot_outputs(run, out, frequency):
    corner = worst_corner(run)
    path = os.path.join(bench_folder(run, "sine"), corner, "sine.dat")
    record = sine.read_record(path)
    try:
        part, _ = sine.window(record, frequency, 2)
    except SystemExit as error:
        fail(f"{path}: {error.code}")
    time = part["time"] * 1e6
    error = 1e3 * ((part["outp"] + part["outn"]) / 2 - part["vref"])

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=SIZE, dpi=DPI,
                                         gridspec_kw={"height_ratios": [3, 2]})
    top.plot(time, part["outp"], label="outp", linewidth=1)
    top.plot(time, part["outn"], label="outn", linewidth=1)
    top.set_ylabel("voltage (V)")
    top.set_title(f"{run}, sine at {corner} (worst cm_error)", fontsize=9)
    top.legend(loc="upper right", fontsize=8)
    bottom.plot(time, error, color="tab:green", label="common mode less vref", linewidth=1)
    bottom.set_xlabel("time (us)")
    bottom.set_ylabel("error (mV)")
    bottom.legend(loc="upper right", fontsize=8)
    for axes in (top, bottom):
        axes.grid(True, alpha=0.3)
    save(figure, os.path.join(out, "outputs_worst.png"))


# LOOP GAIN
def loop_gain(path):
    frequency, vectors = loopgain.read_loop(path)
    gain = loopgain.tian_gain(loopgain.unit_responses(vectors, path))
    if not np.all(np.isfinite(gain)) or np.any(gain == 0):
        fail(f"{path}: loop gain not finite")

    # Phase is shifted by whole turns so that it starts in (-270, 90] degrees, as the
    # margins are read by loopgain.py.
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * np.ceil((phase[0] - 90) / 360)
    return frequency, 20 * np.log10(abs(gain)), phase


def plot_loops(run, out):
    folders = {"common mode": bench_folder(run, "cmloop"), "differential": bench_folder(run, "dmloop")}
    found = {kind: corners(folder) for kind, folder in folders.items()}
    shared = [name for name in found["common mode"] if name in found["differential"]]
    if not shared:
        fail(f"no corner has both {folders['common mode']} and {folders['differential']} folders")
    for kind, names in found.items():
        for name in sorted(set(names) - set(shared)):
            print(f"plots: {kind} corner {name} has no folder in the other loop bench, left out of loop_gain.png")

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=SIZE, dpi=DPI)
    for index, corner in enumerate(shared):
        for kind, style in (("common mode", "-"), ("differential", "--")):
            frequency, level, phase = loop_gain(os.path.join(folders[kind], corner, "loop_bal.dat"))
            options = dict(color=f"C{index}", linestyle=style, linewidth=1)
            top.semilogx(frequency, level, label=f"{kind}, {corner}", **options)
            bottom.semilogx(frequency, phase, **options)
    top.set_ylabel("loop gain (dB)")
    top.set_title(f"{run}, balanced outputs", fontsize=9)
    top.legend(loc="upper right", fontsize=7, ncol=2)
    bottom.set_xlabel("frequency (Hz)")
    bottom.set_ylabel("phase (deg)")
    for axes in (top, bottom):
        axes.grid(True, which="both", alpha=0.3)
    save(figure, os.path.join(out, "loop_gain.png"))


# NOISE
def read_noise(path):
    # The model bench writes the output noise (von) beside the gate-series figure.
    lines = wrdata.read_lines(path, "plots")
    if lines[0] not in (["frequency", "vn"], ["frequency", "vn", "von"]):
        fail(f"{path}: header must be frequency vn, or frequency vn von, found {' '.join(lines[0])}")
    data = wrdata.parse_rows(lines[1:], len(lines[0]), path, "plots", "frequencies")
    frequency, density = data[:, 0], data[:, 1]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        fail(f"{path}: frequency must be positive and increasing")
    if np.any(density <= 0):
        fail(f"{path}: vn must be positive")
    return frequency, density


def plot_noise(run, out):
    folder = bench_folder(run, "model")
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner in corners(folder):
        frequency, density = read_noise(os.path.join(folder, corner, "noise.dat"))
        axes.loglog(frequency, 1e9 * density, label=corner, linewidth=1)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred noise (nV/rtHz)")
    axes.set_title(f"{run}, OTA input-referred noise", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, os.path.join(out, "noise.png"))


# THD AGAINST AMPLITUDE
def read_thd(path):
    # A point that model/sweeps.py recorded as failed is left out of the plot.
    def value(text, line):
        if not text.strip() or text.startswith("failed"):
            return np.nan
        return figures.number(text, path, line)

    rows = []
    for line, fields in enumerate(figures.read_csv(path, THD_HEADER, fail), start=2):
        if not fields:
            continue
        if len(fields) != len(THD_HEADER):
            fail(f"{path} line {line}: {len(fields)} fields, expected {len(THD_HEADER)}")
        amplitude = figures.number(fields[0], path, line)
        model = value(fields[1], line)
        transistor = value(fields[2], line)
        if amplitude <= 0:
            fail(f"{path} line {line}: amplitude must be positive")
        rows.append((amplitude, model, transistor))
    if len(rows) < 2:
        fail(f"{path}: fewer than two amplitudes")
    return np.array(sorted(rows))


def plot_thd(records, out):
    path = os.path.join(records, "thd_amplitude.csv")
    data = read_thd(path)
    amplitude, model, transistor = data.T
    measured = np.isfinite(transistor)

    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.plot(amplitude, model, label="model", linewidth=1)
    axes.plot(amplitude[measured], transistor[measured], "o", label="transistors", markersize=5)
    axes.set_xlabel("differential output amplitude (Vpp)")
    axes.set_ylabel("THD (dBc)")
    axes.set_title(path, fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, os.path.join(out, "thd_amplitude.png"))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Curves of the datasheet from a sign-off run.")
    parser.add_argument("--run", required=True, help="run folder of signoff run signoff/integrator.toml")
    parser.add_argument("--records", required=True, help="folder with thd_amplitude.csv")
    parser.add_argument("--out", required=True, help="folder for the PNG files")
    parser.add_argument("--freq", type=float, default=1e6, help="sine input frequency in Hz")
    args = parser.parse_args(argv)
    if not os.path.isdir(args.run):
        fail(f"{args.run}: no such run folder")
    if not os.path.isdir(args.out):
        fail(f"{args.out}: no such output folder")
    if args.freq <= 0:
        fail("--freq must be positive")

    # PLOTS
    # Each plot is tried, so one missing input still leaves the others written.
    plots = {
        "outputs_worst.png": lambda: plot_outputs(args.run, args.out, args.freq),
        "loop_gain.png": lambda: plot_loops(args.run, args.out),
        "noise.png": lambda: plot_noise(args.run, args.out),
        "thd_amplitude.png": lambda: plot_thd(args.records, args.out),
    }
    missed = []
    for name, draw in plots.items():
        try:
            draw()
        except SystemExit as error:
            plt.close("all")
            print(error.code, file=sys.stderr)
            missed.append(name)
            continue
        print(f"plots: wrote {os.path.join(args.out, name)}")
    if missed:
        fail(f"{len(missed)} of {len(plots)} plots not written: {', '.join(missed)}")


if __name__ == "__main__":
    main()
