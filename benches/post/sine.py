#!/usr/bin/env python3
import argparse
import os
import sys

import numpy as np

import wrdata

COLUMNS = ("time", "outp", "outn", "vref", "vind")


def fail(message):
    sys.exit(f"sine: {message}")


def default_file():
    folder = os.environ.get("SIGNOFF_DIR")
    return os.path.join(folder, "sine.dat") if folder else None


def read_record(path):
    if not path:
        fail("no --file given and SIGNOFF_DIR is not set")
    lines = wrdata.read_lines(path, "sine")

    # HEADER
    # wrdata with wr_singlescale and wr_vecnames writes one name line, time first
    header = lines[0]
    if header[0] != "time" or sorted(header[1:]) != sorted(COLUMNS[1:]):
        fail(f"{path}: header must be time followed by {' '.join(COLUMNS[1:])}, found {' '.join(header)}")

    data = wrdata.parse_rows(lines[1:], len(header), path, "sine")
    return {name: data[:, i] for i, name in enumerate(header)}


def window(record, frequency, periods, start_after=None):
    time = record["time"]
    step = wrdata.uniform_step(time, "record", "sine")
    points = 1 / (frequency * step)
    if points < 50:
        fail(f"{points:.1f} points per period, at least 50 needed")
    start = time[-1] - periods / frequency
    if start < time[0] - 0.01 * step:
        fail(f"record holds {(time[-1] - time[0]) * frequency:.2f} periods, {periods} needed")
    if start_after is not None and start < start_after:
        fail(f"the window starts at {start * 1e6:.3f} us, before {start_after * 1e6:.3f} us, "
             f"where the bench's own start ends")

    # The window starts exactly N periods before the end, on an interpolated sample when
    # the step does not divide the period.
    start = max(start, time[0])
    inside = time > start
    result = {"time": np.concatenate(([start], time[inside]))}
    for name in COLUMNS[1:]:
        first = np.interp(start, time, record[name])
        result[name] = np.concatenate(([first], record[name][inside]))
    return result, points


def harmonic(time, signal, frequency, k):
    # complex amplitude at k times the fundamental, DC for k = 0
    duration = time[-1] - time[0]
    value = np.trapezoid(signal * np.exp(-2j * np.pi * k * frequency * time), time) / duration
    return value if k == 0 else 2 * value


def mean_between(time, signal, start, stop):
    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, signal)
    span = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([edges[0]], signal[inside], [edges[1]]))
    return np.trapezoid(values, span) / (stop - start)


def wrap(degrees):
    return -((180 - degrees) % 360 - 180)


def sine_figures(record, frequency, periods, target_vpp, harmonics=9, start_after=None):
    part, points = window(record, frequency, periods, start_after)
    if 2 * harmonics >= points:
        fail(f"harmonic {harmonics} is not below half the sample rate")
    time = part["time"]

    differential = part["outp"] - part["outn"]
    common = (part["outp"] + part["outn"]) / 2
    spectrum = {k: harmonic(time, differential, frequency, k) for k in range(harmonics + 1)}
    fundamental = spectrum[1]
    drive = harmonic(time, part["vind"], frequency, 1)
    if abs(fundamental) == 0 or abs(drive) == 0:
        fail(f"no fundamental at {frequency:g} Hz in outp - outn or vind")

    # THD
    # The floor keeps the figure finite for a record with no distortion at all.
    distortion = np.sqrt(sum(abs(spectrum[k]) ** 2 for k in range(2, harmonics + 1)))
    thd = 20 * np.log10(max(distortion / abs(fundamental), 1e-15))

    # DRIFT
    # Mean differential output of the last period less that of the one before,
    # so a slow mode still decaying in the window shows up.
    split = time[-1] - 1 / frequency
    drift = (mean_between(time, differential, split, time[-1])
             - mean_between(time, differential, split - 1 / frequency, split))

    # FIGURES
    out_vpp = 2 * abs(fundamental)
    return {
        "cm_error_mv": 1e3 * np.max(abs(common - part["vref"])),
        "thd_dbc": thd,
        "phase_error_deg": wrap(np.degrees(np.angle(fundamental) - np.angle(drive)) - 90),
        "out_vpp": out_vpp,
        "amp_error_pct": 100 * (out_vpp - target_vpp) / target_vpp,
        "dm_mean_mv": 1e3 * harmonic(time, differential, frequency, 0).real,
        "cm_2f_mv": 1e3 * abs(harmonic(time, common, frequency, 2)),
        "dm_drift_mv": 1e3 * drift,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the integrator sine transient.")
    parser.add_argument("--file", default=default_file(), help="wrdata file (default $SIGNOFF_DIR/sine.dat)")
    parser.add_argument("--freq", type=float, default=1e6, help="input frequency in Hz")
    parser.add_argument("--periods", type=int, default=2, help="whole periods at the end of the record to judge")
    parser.add_argument("--target-vpp", type=float, default=1.0, help="intended differential output in Vpp")
    parser.add_argument("--harmonics", type=int, default=9, help="highest harmonic counted in the THD")
    start = parser.add_mutually_exclusive_group()
    start.add_argument("--start-after", type=float, help="earliest time in s at which the window may start")
    start.add_argument("--start-after-periods", type=float, metavar="PERIODS",
                       help="the same earliest time in periods of --freq")
    args = parser.parse_args(argv)
    if args.freq <= 0 or args.periods < 2 or args.target_vpp <= 0 or args.harmonics < 2:
        fail("--freq and --target-vpp must be positive, --periods at least 2, --harmonics at least 2")
    if args.start_after is not None and not (np.isfinite(args.start_after) and args.start_after >= 0):
        fail("--start-after must be a time of 0 s or more")
    if args.start_after_periods is not None:
        if not (np.isfinite(args.start_after_periods) and args.start_after_periods >= 0):
            fail("--start-after-periods must be 0 or more")
        args.start_after = args.start_after_periods / args.freq

    record = read_record(args.file)
    figures = sine_figures(record, args.freq, args.periods, args.target_vpp, args.harmonics, args.start_after)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
