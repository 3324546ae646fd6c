"""The characterizer's own arithmetic for issue 16 (omwell/liberty.py), without a
simulation: how the slew index maps to the driver-shaped input edge, the table loads up to
max_capacitance, the limit's rounding, and each table point's edge times and step."""
import dataclasses

import pytest

from omwell import liberty

# a driver's edge as the characterizer stores it: (k, fraction of the swing) with the 50 %
# point at k = 0 and the 20-80 % span one unit long
SHAPE = {"rise": ((-0.95, 0.0), (-0.6, 0.1), (-0.45, 0.2), (0.0, 0.5), (0.55, 0.8), (0.9, 0.9), (2.5, 1.0)),
         "fall": ((-1.0, 0.0), (-0.7, 0.1), (-0.49, 0.2), (0.0, 0.5), (0.51, 0.8), (0.78, 0.9), (2.4, 1.0))}


def _wave(source: str, **params):
    """The voltage of a source line (`B... V = pwl(time, ...)*(step) + ... + level`) as a
    function of time, its points' times evaluated with params, and the times of its
    points (it is linear between them)."""
    import re

    def number(text: str) -> float:
        expr = text.strip().strip("{}")
        for name, value in params.items():
            expr = expr.replace(name, repr(value))
        return eval(expr.replace("n", "e-9").replace("p", "e-12"))

    body = source[source.index("V = ") + 4:]
    edges = []
    for points, step in re.findall(r"pwl\(time, (.*?), 1, 1\)\*\((.*?)\)", body):
        values = [number(x) for x in points.split(",")]
        edges.append((list(zip(values[::2], values[1::2])) + [(1.0, 1.0)], float(step)))
    first = float(body.rsplit("+", 1)[1])

    def at(t: float) -> float:
        v = first
        for points, step in edges:
            assert all(b[0] > a[0] for a, b in zip(points, points[1:]))  # pwl() times increase
            v += step * next(ua + (ub - ua) * (t - ta) / (tb - ta) for (ta, ua), (tb, ub)
                             in zip(points, points[1:]) if ta <= t <= tb)
        return v
    return at, sorted({t for points, _ in edges for t, _ in points})


def _crossing(wave, level: float, begin: float, end: float) -> float:
    at, times = wave
    ts = [begin] + [t for t in times if begin < t < end] + [end]
    for t0, t1 in zip(ts, ts[1:]):
        v0, v1 = at(t0), at(t1)
        if min(v0, v1) <= level <= max(v0, v1) and v0 != v1:
            return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    raise AssertionError(f"no crossing of {level}")


@pytest.mark.parametrize("slew", [20e-12, 0.3e-9, 1e-9])
def test_the_slew_index_is_the_shaped_edges_20_80_time(slew):
    """An edge at 2 ns of slew s: 50 % at 2 ns, 20 % to 80 % in s, on the rising and the
    falling edge; a source from 0 V starts there and ends at its last level."""
    wave = _wave(liberty._pwl("A", 0, [("tq", 1.2, "ts"), ("tq+4n", 0, "ts")], SHAPE), tq=2e-9, ts=slew)
    assert wave[0](0.0) == 0.0 and wave[0](6e-9 + 3 * slew) == pytest.approx(0.0, abs=1e-12)
    rise = lambda u: _crossing(wave, u, 2e-9 - 1.5 * slew, 2e-9 + 3 * slew)
    fall = lambda u: _crossing(wave, u, 6e-9 - 1.5 * slew, 6e-9 + 3 * slew)
    assert rise(0.6) == pytest.approx(2e-9, abs=1e-15)
    assert rise(0.96) - rise(0.24) == pytest.approx(slew, rel=1e-9)
    assert fall(0.6) == pytest.approx(6e-9, abs=1e-15)
    assert fall(0.24) - fall(0.96) == pytest.approx(slew, rel=1e-9)


def test_overlapping_edges_add_up():
    """A pulse one slew wide: its two edges overlap and it stays a runt (the narrowest
    pulse a pulse-width search starts from), back on its first level after it."""
    slew = liberty.PULSE_NARROWEST
    at, _ = _wave(liberty._pwl("A", 0, [("tq", 1.2, "ts"), ("tq+ts", 0, "ts")], SHAPE), tq=2e-9, ts=slew)
    peak = max(at(2e-9 + slew * k / 100) for k in range(-100, 200))
    assert 0.6 < peak < 1.2 * 0.95
    assert at(2e-9 + 4 * slew) == pytest.approx(0.0, abs=1e-12)


def test_table_loads_end_at_max_capacitance():
    loads = liberty.output_loads(123.4e-15)
    assert loads[-1] == pytest.approx(123.4e-15, abs=1e-21)
    assert loads == sorted(loads) and loads[0] == pytest.approx(0.005 * 123.4e-15, abs=1e-17)
    assert liberty.SLEWS[-1] == liberty.MAX_TRANSITION == liberty.CSLEWS[-1]


def test_max_capacitance_is_the_least_over_the_arcs_rounded_down():
    key = ("omw_x", "tt", "zero", "limit")
    found = [(key + ("Y", "arc", "A"), (150.06e-15, 1e-11, 2e-11, 3e-11)),
             (key + ("Y", "arc", "B"), (140.09e-15, 1e-11, 2e-11, 3e-11)),
             (key + ("Z", "arc", "A"), (99.99e-15, 1e-11, 2e-11, 3e-11))]
    cmax = liberty.max_capacitances(found)[("omw_x", "tt", "zero")]["cmax"]
    assert cmax["Y"] == pytest.approx(140.0e-15, abs=1e-21)  # not 140.1: rounded down
    assert cmax["Z"] == pytest.approx(99.9e-15, abs=1e-21)


@pytest.mark.parametrize("slew", liberty.SLEWS)
@pytest.mark.parametrize("fraction", liberty.LOAD_FRACTIONS)
def test_every_table_point_leaves_room_for_its_edges(slew, fraction):
    """The next input edge starts after the last has ended, and the step is at most an
    eighth of the shortest output edge (here 12 ps near no load) and samples the input
    edge EDGE_SAMPLES times."""
    bench = liberty.Bench("c", None, "Y", "c", (), (), ("rise", "fall"), ((0, 1), (1, None)), 1, 0.1e-9,
                          0.2e-9, shortest=(12e-12, 60e-12))
    t = liberty._timing(bench, SHAPE, slew, fraction * 100e-15, 100e-15)
    lead, tail = liberty._lead(SHAPE) * slew, liberty._tail(SHAPE) * slew
    assert t["t1"] - lead >= bench.t_start
    assert t["gap"] >= lead + tail
    assert t["stop"] >= t["t1"] + t["gap"] + tail
    mt = liberty.MAX_TRANSITION
    shortest = max(12e-12 + 48e-12 * (slew - liberty.SLEWS[0]) / (mt - liberty.SLEWS[0]), 0.4 * mt * fraction)
    assert t["step"] <= max(shortest / liberty.STEP_PER_EDGE, liberty.MIN_STEP) + 0.05e-12
    assert t["step"] <= slew / liberty.EDGE_SAMPLES + 0.05e-12
    assert liberty.MIN_STEP <= t["step"] <= liberty.MAX_STEP


@pytest.mark.parametrize("slew", [liberty.SLEWS[0], liberty.MAX_TRANSITION])
def test_a_bench_with_a_hold_keeps_its_edges_that_far_apart(slew):
    """The sense latch's clock stays high SENSE_HOLD before its precharge edge: the gap
    between the edges is at least the hold, and the run ends a response after it."""
    bench = liberty.Bench("c", None, "Q", "c", (), (), ("fall", "rise"), ((0, 1), (1, None)), 1, 0.3e-9,
                          0.5e-9, hold=liberty.SENSE_HOLD)
    t = liberty._timing(bench, SHAPE, slew, 10e-15, 100e-15)
    free = liberty._timing(dataclasses.replace(bench, hold=0.0), SHAPE, slew, 10e-15, 100e-15)
    assert t["gap"] == max(free["gap"], liberty.SENSE_HOLD)
    assert t["stop"] - t["gap"] == pytest.approx(free["stop"] - free["gap"], abs=1e-18)
