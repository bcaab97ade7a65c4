import re
from pathlib import Path

import pytest

from ngspice_case import bench_excerpt, run_case

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "margins.sp"
CASE = ROOT / "tests" / "cases" / "vcmref_current.sp"


def bench_lines():
    # The margins bench's own reading of the vcmref current and its check
    lines = bench_excerpt(BENCH, r"^  let vcmref_all\[index\] = .*?\n  end\n")
    assert "misses" in lines
    return lines


def simulate(tmp_path, edits=()):
    output = run_case(tmp_path, CASE.read_text(), [("BENCH_READING", bench_lines())] + list(edits))
    found = re.findall(r"^vcmref_na\s*=\s*(\S+)", output, re.MULTILINE)
    assert len(found) == 3, output
    return [float(value) for value in found]


def test_drawn_and_pushed_currents(tmp_path):
    # 81.3 nA drawn, 40 nA pushed in, 20 nA drawn: each read as its magnitude
    assert simulate(tmp_path) == pytest.approx([81.3, 40.0, 20.0], rel=1e-3)


def test_points_in_other_order(tmp_path):
    values = simulate(tmp_path, [("foreach load 81.3n -40n 20n", "foreach load 20n 81.3n -40n")])
    assert values == pytest.approx([20.0, 81.3, 40.0], rel=1e-3)


def test_printed_at_every_point(tmp_path):
    # signoff judges each printed value, so all three points must be printed
    text = BENCH.read_text()
    loop = text[text.index("while index < 3"):]
    assert "print icorr_ua mc_kohm vcmref_na" in loop
    assert "let vcmref_na = vcmref_all[index]" in loop


def test_missing_source_fails(tmp_path):
    with pytest.raises(AssertionError):
        simulate(tmp_path, [("vcmr    vrs    0      0.6", "vother  vrs    0      0.6")])
