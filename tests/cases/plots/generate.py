#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE.parents[1]), str(HERE.parents[2] / "benches" / "post")]

from test_loopgain import write_loop  # noqa: E402

SPEC = HERE / "run" / "spec"


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


# CM_ERROR, LARGEST AT FF_HOT
write(SPEC / "values.csv", "row,where,value,unit,netlist\n"
      "cm_error,tt,0.950226,mV,schematic\n"
      "cm_error,ff_hot,1.44125,mV,schematic\n"
      "cm_error,ss_cold,0.923706,mV,schematic\n")

# SINE AT FF_HOT ONLY
# 1 MHz, 60 points a period, two periods, 1 mV of second harmonic on the common mode
time = np.arange(121) / 60e6
differential = 0.5 * np.sin(2 * np.pi * 1e6 * time)
common = 0.6 + 1e-3 * np.sin(4 * np.pi * 1e6 * time)
drive = 0.25 * np.cos(2 * np.pi * 1e6 * time)
lines = [" time outp outn vref vind"]
lines += [f"{t:.6e} {c + d / 2:.6e} {c - d / 2:.6e} {0.6:.6e} {v:.6e}"
          for t, c, d, v in zip(time, common, differential, drive)]
write(SPEC / "sine" / "ff_hot" / "sine.dat", "\n".join(lines) + "\n")

# LOOPS
# A0 of 1e4 (cmloop) or 3e3 (dmloop), 1.5 times that at ss_cold, poles at 100 Hz or 1 kHz and 20 MHz
frequency = np.logspace(0, 9, 28)
s = 2j * np.pi * frequency
for bench, a0, pole in (("cmloop", 1e4, 100.0), ("dmloop", 3e3, 1e3)):
    for corner, scale in (("tt", 1.0), ("ss_cold", 1.5)):
        gain = scale * a0 / ((1 + s / (2 * np.pi * pole)) * (1 + s / (2 * np.pi * 20e6)))
        (SPEC / bench / corner).mkdir(parents=True, exist_ok=True)
        write_loop(SPEC / bench / corner / "loop_bal.dat", frequency, gain)
write(SPEC / "cmloop" / "tt_sample_1" / "loop_bal.dat", "a mismatch sample, never read\n")

# NOISE
# white floor with a 1/f corner at 100 kHz
frequency = np.logspace(2, 8, 13)
for corner, white in (("tt", 8e-9), ("ss_cold", 7e-9)):
    density = white * np.sqrt(1 + 1e5 / frequency)
    lines = [" frequency vn"] + [f"{f:.6e} {v:.6e}" for f, v in zip(frequency, density)]
    write(SPEC / "model" / corner / "noise.dat", "\n".join(lines) + "\n")

# THD AGAINST AMPLITUDE
# made-up figures, transistor values at every other amplitude
write(HERE / "records" / "thd_amplitude.csv",
      "amplitude_vpp,model_thd_dbc,transistor_thd_dbc\n"
      "0.25,-104.1,\n0.5,-92.0,-91.4\n0.75,-85.0,\n1.0,-80.0,-80.6\n1.25,-75.9,\n1.5,-71.2,-70.1\n")
