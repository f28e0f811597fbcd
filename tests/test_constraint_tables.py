# Refinement of the setup and hold tables on stand-in surfaces
import pytest

from oxsyncsheet.measure import constraint_tables, constraints

from test_constraints import FlipFlop

PS = 1e-12
BASE = constraints.SLEWS
LAST = (BASE[1] + BASE[2]) / 2
FIRST = (BASE[0] + BASE[1]) / 2


def planar(clock, data):
    return 50 * PS + 0.1 * clock - 0.2 * data


class Surface:
    """Stand-in for the cell: each table's boundary is a function of clock and data slew, and every run is counted."""

    def __init__(self, functions):
        self.functions = {arc: functions.get(arc, planar) for arc in constraint_tables.ARCS}
        self.runs = []

    def base(self, bench, clock_slews, data_slews, load):
        result = {"load": load, "push_out": constraints.PUSH_OUT, "glitch": constraints.GLITCH, "resolution": constraints.RESOLUTION,
                  "nominal_rise": [300 * PS] * len(clock_slews), "nominal_fall": [310 * PS] * len(clock_slews)}
        for arc in constraint_tables.ARCS:
            result[f"{arc[0]}_{arc[1]}"] = [[self.functions[arc](clock, data) for data in data_slews] for clock in clock_slews]
        return result

    def probe(self, owner):
        surface = self

        class Probe(constraint_tables.Probe):
            def passes(self, value):
                if value not in self.known:
                    surface.runs.append((self.kind, self.edge, self.clock_slew, self.data_slew, value))
                    self.known[value] = value >= surface.functions[(self.kind, self.edge)](self.clock_slew, self.data_slew)
                return self.known[value]
        return Probe


class Holder:
    pace = 1.0

    class cell:
        name = "stand-in"


def measured(monkeypatch, functions):
    surface = Surface(functions)
    monkeypatch.setattr(constraints, "measure", surface.base)
    monkeypatch.setattr(constraint_tables, "Probe", surface.probe(constraint_tables))
    monkeypatch.setattr(constraint_tables, "nominal_at", lambda bench, clock, data: {"rise": 300 * PS, "fall": 310 * PS})
    return surface, constraint_tables.measure(Holder(), 3.43e-15)


def test_a_planar_surface_adds_nothing(monkeypatch):
    print("a surface that is linear in both slews")
    surface, result = measured(monkeypatch, {})
    for kind, edge in constraint_tables.ARCS:
        table = result[f"{kind}_{edge}"]
        assert table["index_clock_slew"] == BASE and table["index_data_slew"] == BASE
        assert table["added"] == {"clock_slew": [], "data_slew": []} and table["rounds"] == 1

    # each halfway point of each line and each centre is tested by two runs, one each side of half the bound
    assert len(surface.runs) == 4 * 2 * (2 * 3 + 2 * 3 + 2 * 2)
    for kind, edge, clock, data, value in surface.runs:
        assert abs(value - planar(clock, data)) == pytest.approx(max(0.025 * abs(value), 1 * PS), rel=1e-6)


def bent_in_last_data_interval(miss):
    """10 ps, plus a bump of the given height at the last data interval's halfway point, on the middle clock row only."""
    def function(clock, data):
        return 10 * PS + (miss if (clock, data) == (BASE[1], LAST) else 0.0)
    return function


@pytest.mark.parametrize("miss, added", [(1.01 * PS, True), (0.99 * PS, False), (-1.01 * PS, True), (-0.99 * PS, False)])
def test_a_miss_on_an_inner_row_just_past_half_the_picosecond_bound(monkeypatch, miss, added):
    print(f"setup of falling data {miss / PS:+.2f} ps off the line at clock 122.5 ps, data {LAST / PS:.2f} ps")
    # 2.5% of about 10 ps is below 1 ps, so half the bound is 1 ps
    _, result = measured(monkeypatch, {("setup", "fall"): bent_in_last_data_interval(miss)})
    table = result["setup_fall"]
    assert (LAST in table["index_data_slew"]) == added
    assert table["index_clock_slew"] == BASE
    assert all(result[f"{kind}_{edge}"]["index_data_slew"] == BASE for kind, edge in constraint_tables.ARCS if (kind, edge) != ("setup", "fall"))
    if added:
        row, column = table["index_clock_slew"].index(BASE[1]), table["index_data_slew"].index(LAST)
        assert table["values"][row][column] == pytest.approx(10 * PS + miss, abs=constraints.RESOLUTION)


@pytest.mark.parametrize("sign, share, added", [(1, 0.0252, True), (1, 0.0248, False), (-1, 0.0252, True), (-1, 0.0248, False)])
def test_a_miss_just_past_half_the_percent_bound(monkeypatch, sign, share, added):
    print(f"hold of rising data whose straight line of 400 ps misses by {sign * share:+.2%} of the value, "
          f"at the first clock interval's halfway point on the last data line")

    # a straight-line value of 400 ps that is share of the value below or above it
    def function(clock, data):
        return 400 * PS / (1 - sign * share) if (clock, data) == (FIRST, BASE[2]) else 400 * PS

    _, result = measured(monkeypatch, {("hold", "rise"): function})
    table = result["hold_rise"]
    assert (FIRST in table["index_clock_slew"]) == added
    assert table["index_data_slew"] == BASE


def bump_at_a_centre(miss):
    """10 ps, plus a bump of the given height at the centre of the first cell, where no line runs."""
    def function(clock, data):
        return 10 * PS + (miss if (clock, data) == (FIRST, FIRST) else 0.0)
    return function


@pytest.mark.parametrize("miss, added", [(1.01 * PS, True), (0.99 * PS, False), (-1.01 * PS, True), (-0.99 * PS, False)])
def test_a_miss_at_a_centre_just_past_half_the_bound_adds_both_halfway_points(monkeypatch, miss, added):
    print(f"hold of falling data {miss / PS:+.2f} ps off the mean of the first cell's corners at its centre")
    _, result = measured(monkeypatch, {("hold", "fall"): bump_at_a_centre(miss)})
    table = result["hold_fall"]
    assert (FIRST in table["index_clock_slew"]) == added and (FIRST in table["index_data_slew"]) == added
    assert LAST not in table["index_clock_slew"] and LAST not in table["index_data_slew"]
    if added:
        row, column = table["index_clock_slew"].index(FIRST), table["index_data_slew"].index(FIRST)
        assert table["values"][row][column] == pytest.approx(10 * PS + miss, abs=constraints.RESOLUTION)
        assert table["rounds"] == 2


def test_a_bend_is_refined_until_the_halves_hold(monkeypatch):
    print("a quadratic bend along the data slew, halved until straight lines hold")

    def bend(clock, data):
        return 100 * PS + 1e-12 * (data / 1e-10) ** 2

    _, result = measured(monkeypatch, {("setup", "rise"): bend})
    table = result["setup_rise"]
    index = table["index_data_slew"]
    assert table["index_clock_slew"] == BASE
    assert LAST in index and len(index) > 4 and table["rounds"] < constraint_tables.REFINE_ROUNDS
    for low, high in zip(index[:-1], index[1:]):
        low_end, high_end = constraint_tables.within((bend(0, low) + bend(0, high)) / 2, 2.5, 1.0)
        assert low_end < bend(0, (low + high) / 2) <= high_end


def test_a_bend_along_the_clock_grows_only_that_axis(monkeypatch):
    print("a quadratic bend along the clock slew in the hold of falling data")

    def bend(clock, data):
        return -20 * PS + 1e-12 * (clock / 1e-10) ** 2

    _, result = measured(monkeypatch, {("hold", "fall"): bend})
    table = result["hold_fall"]
    assert len(table["index_clock_slew"]) > 4 and table["index_data_slew"] == BASE
    assert BASE[1] in table["index_clock_slew"]
    for row, clock in enumerate(table["index_clock_slew"]):
        assert table["values"][row] == [pytest.approx(bend(clock, data), abs=constraints.RESOLUTION) for data in BASE]
    assert set(table["index_clock_slew"]) <= set(result["nominal_clock_slew"])
    assert len(result["nominal_rise"]) == len(result["nominal_fall"]) == len(result["nominal_clock_slew"])


def test_the_round_count_bounds_the_refinement(monkeypatch):
    print("a kink that never straightens stops after the round count")

    def kink(clock, data):
        return 100 * PS + (abs(data - 40 * PS) ** 0.5) * 3e-5

    _, result = measured(monkeypatch, {("hold", "fall"): kink})
    table = result["hold_fall"]
    assert table["rounds"] == constraint_tables.REFINE_ROUNDS
    assert len(table["index_data_slew"]) <= 1 + 2 * 2 ** constraint_tables.REFINE_ROUNDS


@pytest.mark.parametrize("value, percent, picoseconds, low, high", [
    (100 * PS, 5.0, 2.0, 100 * PS / 1.05, 100 * PS / 0.95),
    (-100 * PS, 5.0, 2.0, -100 * PS / 0.95, -100 * PS / 1.05),
    (10 * PS, 5.0, 2.0, 8 * PS, 12 * PS),
    (-10 * PS, 5.0, 2.0, -12 * PS, -8 * PS),
    (0.0, 2.5, 1.0, -1 * PS, 1 * PS),
])
def test_within_by_hand(value, percent, picoseconds, low, high):
    print(f"{value / PS:+.1f} ps within {percent}% or {picoseconds} ps")
    assert constraint_tables.within(value, percent, picoseconds) == (pytest.approx(low, rel=1e-12), pytest.approx(high, rel=1e-12))

    # each end is exactly at the bound of itself
    for end in constraint_tables.within(value, percent, picoseconds):
        assert abs(end - value) == pytest.approx(max(percent / 100 * abs(end), picoseconds * 1e-12), rel=1e-9)


def test_probe_agrees_with_the_table_bisection():
    print("a probe at one pair of slews against the table's own bisection, on the stand-in flip-flop")
    bench = FlipFlop()
    slews = [10e-12]
    table = constraints.measure(bench, slews, slews, 3.43e-15)
    nominal = {"rise": table["nominal_rise"][0], "fall": table["nominal_fall"][0]}
    for kind, edge in constraint_tables.ARCS:
        probe = constraint_tables.Probe(bench, kind, edge, slews[0], slews[0], nominal)
        value = table[f"{kind}_{edge}"][0][0]
        assert probe.value(constraints.FIRST_BRACKET) == value and probe.runs > 2

        # the bound's two runs hold around the bisected value and not beside it
        assert probe.holds(*constraint_tables.within(value, 5.0, 2.0))
        assert not probe.holds(value + 3 * PS, value + 5 * PS)
        assert not probe.holds(value - 5 * PS, value - 3 * PS)


class Stubborn(constraint_tables.Probe):
    """A probe whose first runs fail as ngspice fails them, and whose boundary is 100 ps."""

    def __init__(self, messages):
        self.known, self.retried, self.what, self.asked, self.messages = {}, [], "stand-in setup", [], list(messages)

    def run(self, value):
        self.asked.append(value)
        if self.messages:
            raise constraint_tables.SimulationError(self.messages.pop(0))
        return value >= 100 * PS


TOO_SMALL = "doAnalyses: TRAN:  Timestep too small; time = 6.0675e-09, timestep = 6.25e-24: trouble with node \"voffset_slave#branch\""


def test_a_timestep_too_small_is_run_again_further_from_the_clock():
    print("one run stopped with a timestep too small, then a run 1 fs later")
    probe = Stubborn([TOO_SMALL])
    assert probe.passes(100 * PS) is True
    assert probe.asked == [100 * PS, 100 * PS + constraint_tables.RETRY_SHIFT]
    assert probe.retried == [100 * PS] and probe.runs == 1


def test_runs_again_at_most_by_the_count():
    print("a run that keeps stopping fails after the retries")
    probe = Stubborn([TOO_SMALL] * (constraint_tables.RETRIES + 1))
    with pytest.raises(constraint_tables.SimulationError, match="Timestep too small"):
        probe.passes(90 * PS)
    assert len(probe.asked) == constraint_tables.RETRIES + 1


def test_another_failure_is_never_run_again():
    print("a singular matrix fails at once")
    probe = Stubborn(["doAnalyses: singular matrix"])
    with pytest.raises(constraint_tables.SimulationError, match="singular matrix"):
        probe.passes(90 * PS)
    assert probe.asked == [90 * PS] and probe.retried == []
