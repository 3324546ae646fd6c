"""The characterizer's own arithmetic for issue 16 (omwell/liberty.py and its modules), without a
simulation: how the slew index maps to the driver-shaped input edge, the table loads up to
max_capacitance, the limit's rounding, and each table point's edge times and step."""
import pytest

from omwell import liberty, sequential, stimulus, tables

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
    wave = _wave(stimulus._pwl("A", 0, [("tq", 1.2, "ts"), ("tq+4n", 0, "ts")], SHAPE), tq=2e-9, ts=slew)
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
    slew = sequential.PULSE_NARROWEST
    at, _ = _wave(stimulus._pwl("A", 0, [("tq", 1.2, "ts"), ("tq+ts", 0, "ts")], SHAPE), tq=2e-9, ts=slew)
    peak = max(at(2e-9 + slew * k / 100) for k in range(-100, 200))
    assert 0.6 < peak < 1.2 * 0.95
    assert at(2e-9 + 4 * slew) == pytest.approx(0.0, abs=1e-12)


def test_table_loads_end_at_max_capacitance():
    loads = tables.output_loads(123.4e-15)
    assert loads[-1] == pytest.approx(123.4e-15, abs=1e-21)
    assert loads == sorted(loads) and loads[0] == pytest.approx(0.005 * 123.4e-15, abs=1e-17)
    assert tables.SLEWS[-1] == stimulus.MAX_TRANSITION == sequential.CSLEWS[-1]


def test_max_capacitance_is_the_least_over_the_arcs_rounded_down():
    key = ("omw_x", "tt", "zero", "limit")
    found = [(key + ("Y", "arc", "A"), (150.06e-15, 1e-11, 2e-11, 3e-11)),
             (key + ("Y", "arc", "B"), (140.09e-15, 1e-11, 2e-11, 3e-11)),
             (key + ("Z", "arc", "A"), (99.99e-15, 1e-11, 2e-11, 3e-11))]
    cmax = liberty.max_capacitances(found)[("omw_x", "tt", "zero")]["cmax"]
    assert cmax["Y"] == pytest.approx(140.0e-15, abs=1e-21)  # not 140.1: rounded down
    assert cmax["Z"] == pytest.approx(99.9e-15, abs=1e-21)


@pytest.mark.parametrize("slew", tables.SLEWS)
@pytest.mark.parametrize("fraction", tables.LOAD_FRACTIONS)
def test_every_table_point_leaves_room_for_its_edges(slew, fraction):
    """The input edge starts after the bench's start and has ended before the run stops,
    and the step is at most an eighth of the shortest output edge (here 12 ps near no load)
    and samples the input edge EDGE_SAMPLES times."""
    bench = tables.Bench("c", None, "Y", "c", (), (), "rise", 0.1e-9, 0.2e-9, shortest=(12e-12, 60e-12))
    t = tables._timing(bench, SHAPE, slew, fraction * 100e-15, 100e-15)
    lead, tail = stimulus._lead(SHAPE) * slew, stimulus._tail(SHAPE) * slew
    assert t["t1"] - lead >= bench.t_start
    assert t["stop"] >= t["t1"] + tail
    mt = stimulus.MAX_TRANSITION
    shortest = max(12e-12 + 48e-12 * (slew - tables.SLEWS[0]) / (mt - tables.SLEWS[0]), 0.4 * mt * fraction)
    assert t["step"] <= max(shortest / tables.STEP_PER_EDGE, tables.MIN_STEP) + 0.05e-12
    assert t["step"] <= slew / stimulus.EDGE_SAMPLES + 0.05e-12
    assert tables.MIN_STEP <= t["step"] <= tables.MAX_STEP


def test_each_constraint_point_is_predicted_from_its_neighbours():
    """3 x 3 grid (clock slew rows, data slew columns) in row order: the first point has no
    prediction, the rest of the first row and column their one neighbour, the others the
    left plus the upper minus the upper-left."""
    points = sequential._constraint_points()
    assert sequential._predictions(points) == [None, "r0", "r1", "r0", "r3 + r1 - r0", "r4 + r2 - r1",
                                            "r3", "r6 + r4 - r3", "r7 + r5 - r4"]
    assert sequential._predictions([(sequential.PULSE_SLEW, sequential.PULSE_SLEW)]) == [None]


@pytest.mark.parametrize("cs, ds", [(0.02e-9, 0.02e-9), (0.02e-9, 1e-9), (1e-9, 0.2e-9)])
def test_the_search_resolution_is_the_nine_halvings_of_its_range(cs, ds):
    """A constraint's range widens by 1.2 x the slower slew on both sides; its resolution is
    the range / 2^9, as the bisection it replaced: 2.44 ps at 20 ps slews, 7.03 ps at 1 ns."""
    probe = sequential.Probe(None, (), "rise", lo=-0.3e-9, hi=0.9e-9)
    lo, hi, res = sequential.search_range(probe, cs, ds)
    w = 1.2 * max(cs, ds)
    assert (lo, hi) == pytest.approx((-0.3e-9 - w, 0.9e-9 + w), abs=1e-21)
    assert res == pytest.approx((1.2e-9 + 2 * w) / 512, rel=1e-12)
    pulse = sequential.Probe(None, (), "rise", lo=sequential.PULSE_NARROWEST, hi=0.85e-9, widen=False)
    assert sequential.search_range(pulse, cs, ds)[:2] == (sequential.PULSE_NARROWEST, 0.85e-9)
