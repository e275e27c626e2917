import numpy as np
import pytest

from measure import core
from measure.__main__ import main

HVDD, HVSS = 5.0, -5.0
NS = 1e-9
TIME = np.arange(0, 400e-9, 0.05e-9)


def ramp(points):
    """Piecewise-linear waveform through (time in ns, value) points."""
    times, values = zip(*points)
    return np.interp(TIME, np.array(times) * NS, values)


def command(spans, on, off):
    points = [(0, off)]
    for start, stop in spans:
        points += [(start, off), (start + 0.5, on), (stop, on), (stop + 0.5, off)]
    return ramp(points + [(400, off)])


def burst(cycles):
    """Vectors of RZ cycles, each given as the full 0-100% times (ns) of its rise, return from high,
    fall and return from low. A linear edge's 10-90% time is 0.8 of its full time."""
    ups, downs, out = [], [], [(0, 0.0)]
    for index, (rise, back_high, fall, back_low) in enumerate(cycles):
        start = 10 + 160 * index
        ups.append((start, start + 30))
        downs.append((start + 80, start + 110))
        out += [(start + 5, 0.0), (start + 5 + rise, HVDD), (start + 35, HVDD), (start + 35 + back_high, 0.0),
                (start + 85, 0.0), (start + 85 + fall, HVSS), (start + 115, HVSS), (start + 115 + back_low, 0.0)]
    out.append((400, 0.0))
    return {"time": TIME, "v(out)": ramp(out), "v(pg)": command(ups, 0.0, HVDD), "v(ng)": command(downs, 0.0, HVSS)}


def test_each_edge_kind_has_its_own_time():
    found = core.edges(burst([(10, 15, 5, 20)]), HVDD, HVSS)
    assert found["edge_rise_ns"] == pytest.approx(8.0, rel=0.01)
    assert found["edge_return_from_high_ns"] == pytest.approx(12.0, rel=0.01)
    assert found["edge_fall_ns"] == pytest.approx(4.0, rel=0.01)
    assert found["edge_return_from_low_ns"] == pytest.approx(16.0, rel=0.01)
    assert found["edge_max_ns"] == pytest.approx(16.0, rel=0.01)


@pytest.mark.parametrize("cycles", [[(10, 10, 10, 10), (20, 10, 10, 10)], [(20, 10, 10, 10), (10, 10, 10, 10)]])
def test_the_slowest_cycle_counts_in_either_order(cycles):
    found = core.edges(burst(cycles), HVDD, HVSS)
    assert found["edge_rise_ns"] == pytest.approx(16.0, rel=0.01)
    assert found["edge_max_ns"] == pytest.approx(16.0, rel=0.01)
    assert found["edge_spread_pct"] == pytest.approx(100.0, rel=0.02)


def leak_case(first, second):
    """Ground-pin current: first (A) through the MP command's second half, second through the MN one's."""
    vectors = burst([(10, 10, 10, 10)])
    vectors["i(vgnd_sense)"] = ramp([(0, 0), (25, 0), (25.1, first), (40, first), (40.1, 0),
                                     (105, 0), (105.1, second), (120, second), (120.1, 0), (400, 0)])
    return vectors


@pytest.mark.parametrize("first, second", [(3e-6, -12e-6), (-12e-6, 3e-6)])
def test_pair_leak_takes_the_worst_phase(first, second):
    assert core.pair_leak(leak_case(first, second), HVDD, HVSS) == pytest.approx(12.0, rel=0.02)


def test_a_missing_pulse_fails():
    vectors = burst([(10, 10, 10, 10)])
    vectors["v(out)"] = np.minimum(vectors["v(out)"], 1.0)
    with pytest.raises(core.FigureError):
        core.edges(vectors, HVDD, HVSS)


def test_missing_vectors_fail():
    vectors = burst([(10, 10, 10, 10)])
    with pytest.raises(core.FigureError):
        core.pair_leak(vectors, HVDD, HVSS)
    del vectors["v(ng)"]
    with pytest.raises(ValueError):
        core.edges(vectors, HVDD, HVSS)


def test_garbled_raw_fails(tmp_path):
    (tmp_path / "run.sp").write_text("* core\n.param vdd=1.8 hvdd=5 hvss=-5\n.end\n")
    (tmp_path / "core.raw").write_bytes(b"Title: core\nNo. Variables: 2\nNo. Points: 9\nVariables:\n\t0\ttime\n")
    assert main(["core", "--dir", str(tmp_path)]) == 1
    (tmp_path / "core.raw").unlink()
    assert main(["core", "--dir", str(tmp_path)]) == 1
