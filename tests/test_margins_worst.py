import re
from pathlib import Path

import pytest

from ngspice_case import bench_excerpt, run_case

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "margins.sp"
CASE = ROOT / "tests" / "cases" / "margins_worst.sp"


def bench_loops():
    # The margins bench's own search for the least margin, over all devices and over the feed
    return bench_excerpt(BENCH, r"^  let worst = 10\n.*?^  let feed_all\[index\] = worst\*1000\n")


def simulate(tmp_path, edits=()):
    output = run_case(tmp_path, CASE.read_text(), [("BENCH_LOOPS", bench_loops())] + list(edits))
    values = {}
    for name in ("sat_margin_mv", "feed_margin_mv", "misses"):
        found = re.findall(rf"^(?:\w+\.)?{name}\s*=\s*(\S+)", output, re.MULTILINE)
        assert len(found) == 1, output
        values[name] = float(found[0])
    return values


def test_least_margins(tmp_path):
    values = simulate(tmp_path)
    assert values["sat_margin_mv"] == pytest.approx(50.0, abs=0.5)
    assert values["feed_margin_mv"] == pytest.approx(100.0, abs=0.5)
    assert values["misses"] == 0


def test_least_margins_in_other_order(tmp_path):
    values = simulate(tmp_path, [("set devices = ( m1 m2 m3 )", "set devices = ( m3 m2 m1 )"),
                                 ("set feed = ( m1 m2 )", "set feed = ( m2 m1 )")])
    assert values["sat_margin_mv"] == pytest.approx(50.0, abs=0.5)
    assert values["feed_margin_mv"] == pytest.approx(100.0, abs=0.5)


def test_feed_holds_the_least_device(tmp_path):
    values = simulate(tmp_path, [("set feed = ( m1 m2 )", "set feed = ( m1 m3 )")])
    assert values["feed_margin_mv"] == pytest.approx(50.0, abs=0.5)


def test_unknown_device_is_a_miss(tmp_path):
    values = simulate(tmp_path, [("set devices = ( m1 m2 m3 )", "set devices = ( m1 m9 m3 )")])
    assert values["misses"] == 1
