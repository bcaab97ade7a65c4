#!/usr/bin/env python3
import argparse
import csv
import re
import sys
from pathlib import Path

import numpy as np

import bench
from integrator import distortion
from records import ModelError

AMPLITUDES = (0.2, 0.4, 0.6, 0.7, 0.8, 1.0, 1.2, 1.3, 1.4)      # Vpp differential
FREQUENCIES = (0.1e6, 0.2e6, 0.5e6, 1e6, 1.5e6, 2e6)           # Hz
BANDS = (0.25e6, 0.5e6, 1e6, 2e6, 4e6)                         # Hz, upper edge


def fail(message):
    sys.exit(f"sweeps: {message}")


def run_temperature(folder):
    # The .temp line of the header that signoff wrote for the model run
    header = Path(folder) / "header.spice"
    found = re.findall(r"^\.temp\s+(\S+)\s*$", header.read_text(), re.MULTILINE) if header.is_file() else []
    if len(found) != 1:
        fail(f"{header}: no single .temp line")
    try:
        return float(found[0])
    except ValueError:
        fail(f"{header}: .temp {found[0]} is not a number")


def transistor_thd(folder):
    # thd_dbc of each sine run at an amplitude, from its post log; a run
    # that printed none is recorded as failed.
    runs = sorted(Path(folder).glob("tt_vpp_*"))
    if not runs:
        fail(f"{folder} holds no tt_vpp_* sine run")
    results = {}
    for run in runs:
        amplitude = float(run.name.removeprefix("tt_vpp_"))
        log = run / "post.log"
        found = re.findall(r"^thd_dbc\s*=\s*(\S+)", log.read_text(), re.MULTILINE) if log.is_file() else []
        results[amplitude] = float(found[0]) if len(found) == 1 else "failed: no thd_dbc in post.log"
    return results


def write(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)
    print(f"wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Long records from the model: THD and dynamic range.")
    parser.add_argument("--model-run", required=True, help="run folder of the model bench at tt")
    parser.add_argument("--sine-runs", help="folder holding the sine bench's tt_vpp_* runs")
    parser.add_argument("--out", required=True, help="folder for the CSV records")
    args = parser.parse_args(argv)
    folder = Path(args.model_run)
    if not (folder / "passives.log").is_file():
        fail(f"{folder} holds no model bench run (passives.log missing)")
    Path(args.out).mkdir(parents=True, exist_ok=True)

    try:
        integrator = bench.build(folder, (folder / "passives.log").read_text(), run_temperature(folder))[0]
    except ModelError as error:
        fail(str(error))

    # THD AGAINST AMPLITUDE
    transistors = transistor_thd(args.sine_runs) if args.sine_runs else {}
    rows = []
    for amplitude in sorted(set(AMPLITUDES) | set(transistors)):
        try:
            model = f"{distortion(integrator.sine(amplitude / 2, bench.FREQUENCY)[0]):.2f}"
        except ModelError as error:
            model = f"failed: {error}"
        measured = transistors.get(amplitude, "")
        rows.append([amplitude, model, f"{measured:.2f}" if isinstance(measured, float) else measured])
    write(Path(args.out) / "thd_amplitude.csv", ["amplitude_vpp", "model_thd_dbc", "transistor_thd_dbc"], rows)

    # THD AGAINST FREQUENCY
    rows = []
    for frequency in FREQUENCIES:
        try:
            rows.append([frequency, f"{distortion(integrator.sine(bench.TARGET, frequency)[0]):.2f}"])
        except ModelError as error:
            rows.append([frequency, f"failed: {error}"])
    write(Path(args.out) / "thd_frequency.csv", ["frequency_hz", "model_thd_dbc"], rows)

    # DYNAMIC RANGE AGAINST BAND
    # Full scale stays 1.0 Vpp out at 2 MHz, where the gain is 1.
    rows = [[band, f"{integrator.dynamic_range(bench.BAND[0], band, bench.TARGET, bench.BAND[1]):.2f}"]
            for band in BANDS]
    write(Path(args.out) / "dr_band.csv", ["band_hz", "dr_db"], rows)


if __name__ == "__main__":
    main()
