import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "post"))
import wrdata  # noqa: E402

TOOL = "model"


class ModelError(Exception):
    pass


def table(path, columns):
    # A wrdata file written with wr_singlescale and wr_vecnames: the scale, then the
    # named vectors, complex ones as two columns under one repeated name.
    lines = wrdata.read_lines(path, TOOL)
    header = lines[0]
    names = [name for i, name in enumerate(header) if i == 0 or name != header[i - 1]]
    if names != list(columns):
        raise ModelError(f"{path}: columns must be {' '.join(columns)}, found {' '.join(names)}")
    data = wrdata.parse_rows(lines[1:], len(header), path, TOOL)
    result = {}
    index = 0
    for name in names:
        width = header.count(name)
        if width == 1:
            result[name] = data[:, index]
        else:
            result[name] = data[:, index] + 1j * data[:, index + 1]
        index += width
    return result


def printed(text, names, source):
    # Values that a deck printed as "name = number", each exactly once.
    values = {}
    for name in names:
        found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise ModelError(f"{source}: {name} printed {len(found)} times, expected once")
        try:
            value = float(found[0])
        except ValueError:
            raise ModelError(f"{source}: {name} = {found[0]} is not a number") from None
        if not np.isfinite(value):
            raise ModelError(f"{source}: {name} is not finite")
        values[name] = value
    return values


# STATIC TRANSFER
def branches(record, names=("vg", "vd", "vcm")):
    # The gate triangle runs down, up and down again: the longest rising and the
    # longest falling branch, each as a tuple of the named columns, the gate
    # first and the second column the one measured for length.
    gate = record[names[0]]
    slope = np.sign(np.diff(gate))
    turns = np.flatnonzero(np.diff(slope) != 0) + 1
    edges = np.concatenate(([0], turns, [len(gate) - 1]))
    rising, falling = [], []
    for start, stop in zip(edges[:-1], edges[1:]):
        if stop - start < 10 or slope[start] == 0:
            continue
        part = slice(start, stop + 1)
        branch = tuple(record[name][part] for name in names)
        (rising if slope[start] > 0 else falling).append(branch)
    if not rising or not falling:
        raise ModelError("the transfer record holds no rising and falling branch of the gate triangle")
    return [max(group, key=lambda branch: np.ptp(branch[1])) for group in (rising, falling)]


def coverage(record):
    # Largest |vd| that both branches reach on both sides
    return min(min(-np.min(branch[1]), np.max(branch[1])) for branch in branches(record))


def static_curve(record, grid):
    # Each branch is read as gate voltage against output, and the rising and falling
    # branches are averaged, so the lag of the output capacitance, equal and
    # opposite in the two, cancels.
    curves = []
    for gate_part, output_part, common_part in branches(record):
        order = np.argsort(output_part)
        output_part = output_part[order]
        if np.any(np.diff(output_part) <= 0):
            raise ModelError("the output is not monotonic in the gate voltage along a branch")
        if grid[0] < output_part[0] or grid[-1] > output_part[-1]:
            raise ModelError(f"the transfer covers {output_part[0]:.3f} to {output_part[-1]:.3f} V, "
                             f"{grid[0]:.3f} to {grid[-1]:.3f} V needed")
        curves.append((np.interp(grid, output_part, gate_part[order]),
                       np.interp(grid, output_part, common_part[order])))
    gate_mean = (curves[0][0] + curves[1][0]) / 2
    common_mean = (curves[0][1] + curves[1][1]) / 2
    return gate_mean, common_mean


def shorted_curve(record, points=401):
    # Output current against gate voltage with the outputs shorted, the two
    # branches averaged, over the gate range that both cover. Only the odd part
    # is kept, because the servo takes out the offset and the Norton fit holds
    # what is even in the output.
    parts = branches(record, ("vg", "iout"))
    reach = min(min(-np.min(gate), np.max(gate)) for gate, _ in parts)
    if not reach > 0:
        raise ModelError("the shorted transfer does not cross balance")
    grid = np.linspace(-reach, reach, points)
    curves = []
    for gate, current in parts:
        order = np.argsort(gate)
        if np.any(np.diff(gate[order]) <= 0):
            raise ModelError("the gate voltage repeats along a branch of the shorted transfer")
        curves.append(np.interp(grid, gate[order], current[order]))
    mean = (curves[0] + curves[1]) / 2
    return grid, (mean - mean[::-1]) / 2


# SMALL SIGNAL
def admittances(gate_record, output_record, gate_volts):
    # Gate run: vgp drives vip with gate_volts/2 against vin, the outputs are held
    # together. Output run: 1 V across the outputs, the gates held. ngspice gives a
    # source's current flowing into its positive terminal from the circuit.
    frequency = gate_record["frequency"]
    if not np.array_equal(frequency, output_record["frequency"]):
        raise ModelError("the gate and output runs are not at the same frequencies")
    omega = 2 * np.pi * frequency
    input_capacitance = -gate_record["igate"].imag / (omega * gate_volts / 2)
    transconductance = gate_record["iout"] / gate_volts
    output_admittance = -2 * output_record["iout"]
    return {
        "frequency": frequency,
        "cin": input_capacitance,
        "gm": transconductance,
        "gout": output_admittance.real,
        "cout": output_admittance.imag / omega,
    }


def at_frequency(frequency, values, target):
    if not frequency[0] <= target <= frequency[-1]:
        raise ModelError(f"{target:g} Hz lies outside the run's {frequency[0]:g} to {frequency[-1]:g} Hz")
    return np.interp(np.log(target), np.log(frequency), values)
