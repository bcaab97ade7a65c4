#!/usr/bin/env python3
import argparse
import sys

import numpy as np

import wrdata

VECTORS = ("vdrv1", "vload1", "idrv1", "iload1", "vdrv2", "vload2", "idrv2", "iload2")


def fail(message):
    sys.exit(f"loopgain: {message}")


def read_loop(path):
    lines = wrdata.read_lines(path, "loopgain")

    # HEADER
    # With wr_singlescale and wr_vecnames, wrdata writes the frequency once and then the
    # real and imaginary parts of every complex vector under its name repeated.
    header = lines[0]
    names = header[1::2]
    if (header[0] != "frequency" or len(header) != 1 + 2 * len(VECTORS)
            or header[2::2] != names or sorted(names) != sorted(VECTORS)):
        fail(f"{path}: header must be frequency and the complex vectors {' '.join(VECTORS)}")

    data = wrdata.parse_rows(lines[1:], len(header), path, "loopgain", "frequencies")
    frequency = data[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        fail(f"{path}: frequency must be positive and increasing")
    vectors = {name: data[:, 1 + 2 * i] + 1j * data[:, 2 + 2 * i] for i, name in enumerate(names)}
    return frequency, vectors


def unit_responses(vectors, path):
    # Both runs are solved together for the response to a unit voltage and a unit current
    # injection, so a run whose other source was left on is still measured correctly.
    v = vectors
    excitation = np.array([[v["vload1"] - v["vdrv1"], v["vload2"] - v["vdrv2"]],
                           [v["iload1"] - v["idrv1"], v["iload2"] - v["idrv2"]]])
    response = np.array([[v["vload1"], v["vload2"]],
                         [v["idrv1"], v["idrv2"]]])
    excitation = np.moveaxis(excitation, -1, 0)
    response = np.moveaxis(response, -1, 0)
    determinant = np.linalg.det(excitation)
    scale = np.maximum(abs(excitation[:, 0, 0] * excitation[:, 1, 1]),
                       abs(excitation[:, 0, 1] * excitation[:, 1, 0]))
    if np.any(~(abs(determinant) > 1e-6 * scale)):
        fail(f"{path}: the two runs do not inject independently (p and n in phase, or one run repeated)")
    return response @ np.linalg.inv(excitation)


def tian_gain(unit):
    # Load voltage and driver current per unit voltage (d, b) and per unit current (c, a)
    d, c = unit[:, 0, 0], unit[:, 0, 1]
    b, a = unit[:, 1, 0], unit[:, 1, 1]
    cross = a * d - b * c
    return (d - a + 2 * cross) / (1 + a - d - 2 * cross)


def voltage_gain(unit):
    return 1 / unit[:, 0, 0] - 1


def current_gain(unit):
    a = unit[:, 1, 1]
    return -a / (1 + a)


def phase_degrees(gain):
    # Phase starts in (-270, 90] degrees, so a loop that is positive feedback at low
    # frequency starts near -180 and its margin comes out negative.
    phase = np.unwrap(np.angle(gain))
    if phase[0] > np.pi / 2:
        phase -= 2 * np.pi
    return np.degrees(phase)


def crossings(frequency, gain):
    phase = phase_degrees(gain)
    level = 20 * np.log10(abs(gain))
    result = []
    for k in np.nonzero((level[:-1] > 0) != (level[1:] > 0))[0]:
        fraction = level[k] / (level[k] - level[k + 1])
        log_frequency = np.log10(frequency[k]) + fraction * np.log10(frequency[k + 1] / frequency[k])
        margin = 180 + phase[k] + fraction * (phase[k + 1] - phase[k])
        result.append((margin, 10 ** log_frequency))
    return result


def gain_margins(frequency, gain):
    # Phase crossings of -180 + 360 k degrees, as (margin, frequency). Unwrapped phase moves
    # less than half a turn a step, so a step crosses one boundary at most.
    turns = (phase_degrees(gain) + 180) / 360
    level = 20 * np.log10(abs(gain))
    result = []
    for k in np.nonzero(np.floor(turns[:-1]) != np.floor(turns[1:]))[0]:
        boundary = max(np.floor(turns[k]), np.floor(turns[k + 1]))
        fraction = (boundary - turns[k]) / (turns[k + 1] - turns[k])
        log_frequency = np.log10(frequency[k]) + fraction * np.log10(frequency[k + 1] / frequency[k])
        result.append((-level[k] - fraction * (level[k + 1] - level[k]), 10 ** log_frequency))
    return result


def measure(label, path):
    frequency, vectors = read_loop(path)
    unit = unit_responses(vectors, path)
    gain = tian_gain(unit)
    if not np.all(np.isfinite(gain)) or np.any(gain == 0):
        fail(f"{path}: loop gain not finite")

    # A probe turned round still gives the same T, because the formula is symmetric in the
    # two directions, but the voltage-run ratio falls below one, so it is refused here.
    if abs(gain[0]) > 1 and abs(voltage_gain(unit)[0]) < 1:
        fail(f"{path}: probe turned round (driver and load terminals swapped)")

    found = crossings(frequency, gain)
    if not found:
        fail(f"{label}: |T| never crosses 0 dB between {frequency[0]:g} and {frequency[-1]:g} Hz")
    margin, xover = min(found)
    start = found[0][1]
    phase_crossings = gain_margins(frequency, gain)

    # GAIN MARGIN
    # A crossover past -180 deg makes the loop unstable, and its margin is the negative one at
    # the last -180 deg crossing below it. Crossings above are then ignored, because a phase
    # that floors near -540 deg in the GHz range crosses again where |T| is far below 0 dB.
    # Otherwise only crossings above the first crossover count, so a conditionally stable
    # loop that dips past -180 deg with gain to spare keeps its upper margin. A record with
    # neither is refused rather than passed without a margin.
    unstable = [crossover for crossover_margin, crossover in found if crossover_margin < 0]
    margins = []
    for crossover in unstable:
        below = [item for item in phase_crossings if item[1] < crossover]
        if not below:
            fail(f"{label}: phase never crosses -180 deg below the unstable 0 dB crossing at"
                 f" {crossover:g} Hz between {frequency[0]:g} and {frequency[-1]:g} Hz ({path})")
        margins.append(below[-1])
    if not unstable:
        margins = [item for item in phase_crossings if item[1] >= start]
    if not margins:
        fail(f"{label}: phase never crosses -180 deg above the 0 dB crossing at {start:g} Hz"
             f" between {frequency[0]:g} and {frequency[-1]:g} Hz ({path})")
    gain_margin, gain_frequency = min(margins)

    # LOWER GAIN MARGIN
    # The gain a conditionally stable loop may lose before a dip below its crossover reaches
    # 0 dB, as a positive figure, or None where the phase does not dip there.
    dips = [(-item[0], item[1]) for item in phase_crossings if item[1] < start and item[0] < 0]
    lower = min(dips) if dips and not unstable else None
    return margin, xover, 20 * np.log10(abs(gain[0])), gain_margin, gain_frequency, lower


def main(argv=None):
    parser = argparse.ArgumentParser(description="Loop gain, phase and gain margins from Tian probe files.")
    parser.add_argument("loops", nargs="+", metavar="LABEL=FILE",
                        help="loop file of one operating point; a relative FILE is taken in $SIGNOFF_DIR")
    parser.add_argument("--gain", default="", metavar="LABELS",
                        help="comma list of labels whose low-frequency gain is printed as gain_db")
    args = parser.parse_args(argv)

    # ARGUMENTS
    loops = wrdata.labelled_files(args.loops, "loopgain")
    gain_labels = [label for label in args.gain.split(",") if label]
    for label in gain_labels:
        if label not in loops:
            fail(f"--gain label {label} has no file")

    # FIGURES
    results = {label: measure(label, path) for label, path in loops.items()}
    for label, (margin, xover, gain_db, gain_margin, gain_frequency, lower) in results.items():
        print(f"pm_{label}_deg = {margin:.6g}")
        print(f"xover_{label}_mhz = {xover / 1e6:.6g}")
        print(f"gain_{label}_db = {gain_db:.6g}")
        print(f"gm_{label}_db = {gain_margin:.6g}")
        print(f"gm_{label}_mhz = {gain_frequency / 1e6:.6g}")
        if lower:
            print(f"gm_low_{label}_db = {lower[0]:.6g}")
            print(f"gm_low_{label}_mhz = {lower[1] / 1e6:.6g}")
    margin, xover = min(result[:2] for result in results.values())
    print(f"pm_deg = {margin:.6g}")
    print(f"xover_mhz = {xover / 1e6:.6g}")
    gain_margin, gain_frequency = min(result[3:5] for result in results.values())
    print(f"gm_db = {gain_margin:.6g}")
    print(f"gm_mhz = {gain_frequency / 1e6:.6g}")
    lowers = [result[5] for result in results.values() if result[5]]
    if lowers:
        lower_margin, lower_frequency = min(lowers)
        print(f"gm_low_db = {lower_margin:.6g}")
        print(f"gm_low_mhz = {lower_frequency / 1e6:.6g}")
    if gain_labels:
        print(f"gain_db = {min(results[label][2] for label in gain_labels):.6g}")


if __name__ == "__main__":
    main()
