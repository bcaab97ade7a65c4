import struct
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "post" / "plot_sine.py"


def plot(*argv):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, argv)], cwd=ROOT, capture_output=True, text=True)


def test_plot_size_and_format(tmp_path):
    time = np.arange(801) * 5e-9
    dm = 0.5 * np.cos(2 * np.pi * 1e6 * time + np.pi / 2)
    rows = [f"{t: .8e} {0.9 + d / 2: .8e} {0.9 - d / 2: .8e} {0.9: .8e} {0.25 * np.cos(2 * np.pi * 1e6 * t): .8e}"
            for t, d in zip(time, dm)]
    (tmp_path / "sine.dat").write_text("\n".join([" time outp outn vref vind"] + rows) + "\n")
    run = plot("--file", tmp_path / "sine.dat", "--out", tmp_path / "sine.png")
    assert run.returncode == 0, run.stderr
    image = (tmp_path / "sine.png").read_bytes()
    assert image[:8] == b"\x89PNG\r\n\x1a\n"
    assert struct.unpack(">II", image[16:24]) == (800, 500)
    assert len(image) < 100_000


def test_plot_of_missing_file_fails(tmp_path):
    run = plot("--file", tmp_path / "absent.dat", "--out", tmp_path / "sine.png")
    assert run.returncode != 0 and "cannot read" in run.stderr
    assert not (tmp_path / "sine.png").exists()
