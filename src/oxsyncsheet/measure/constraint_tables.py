# Refined setup and hold tables
from ..ngspice import SimulationError
from . import constraints
from .bench import kind_of

# the bound of the tables between their points, of which the refinement keeps to half
BOUND_PERCENT = 5.0
BOUND_PS = 2.0
REFINE_ROUNDS = 5

ARCS = (("setup", "rise"), ("setup", "fall"), ("hold", "rise"), ("hold", "fall"))

# ngspice can stop a run with a timestep too small on the branch of a release
# switch's 0 V source, as it did at the first corner of the data edge in a
# setup run of tt_025C_1v80 under abstol 1e-15. Such a run is made again with
# the data this much further from the clock, far below the 1 ps resolution and
# towards passing, at most RETRIES times.
RETRY_SHIFT = 1e-15
RETRIES = 3


def nominal_at(bench, clock_slew, data_slew):
    """Clock-to-output of both data edges at one clock slew, with the data settled long before the event."""
    window = 3e-9 * bench.pace + clock_slew
    return {edge: constraints.nominal_delay(bench, clock_slew, data_slew, edge, window) for edge in ("rise", "fall")}


def within(value, percent, picoseconds):
    """Least and greatest boundary that lie within percent of themselves or picoseconds of value, whichever is larger."""
    share, floor = percent / 100, picoseconds * 1e-12
    if value >= 0:
        low, high = value / (1 + share), value / (1 - share)
    else:
        low, high = value / (1 - share), value / (1 + share)
    return min(low, value - floor), max(high, value + floor)


class Probe:
    """Setup or hold of one data edge at one pair of slews, by the method's rule, each data arrival run once.

    nominal holds the clock-to-output of both data edges at this clock slew.
    A value passes when it is at or past the boundary, so setup and hold
    alike pass for large values.
    """

    def __init__(self, bench, kind, edge, clock_slew, data_slew, nominal):
        self.bench, self.kind, self.edge = bench, kind, edge
        self.clock_slew, self.data_slew = clock_slew, data_slew
        self.window = 2 * max(nominal["rise"], nominal["fall"]) + 0.3e-9 * bench.pace
        self.what = f"{bench.cell.name} {kind} {edge} data, clock slew {clock_slew:.4g} s, data slew {data_slew:.4g} s"

        # hold stores the old value, whose output edge is the other data edge's
        other = "fall" if edge == "rise" else "rise"
        self.reference = nominal[edge if kind == "setup" else other]
        self.known = {}
        self.retried = []

    def run(self, value):
        bench = self.bench
        delta = -value if self.kind == "setup" else value
        timeline = kind_of(bench.cell).Timeline(bench.cell, bench.vdd, self.clock_slew, self.data_slew, delta, self.edge, self.window,
                                                prepare=self.kind == "hold", pace=bench.pace)
        rule = constraints.step_rule(bench, timeline, 2 * self.reference)
        waves = bench.transient(f"{self.what} at {value!r} s", timeline.clock, timeline.data, timeline.stop, rule, "constraints")
        return constraints.stores(waves["time"], bench.output(waves), timeline, self.reference, self.what)

    def passes(self, value):
        if value not in self.known:
            for attempt in range(RETRIES + 1):
                try:
                    self.known[value] = self.run(value + attempt * RETRY_SHIFT)
                    break
                except SimulationError as error:
                    if "timestep too small" not in str(error).lower() or attempt == RETRIES:
                        raise
                    self.retried.append(value + attempt * RETRY_SHIFT)
                    print(f"  {self.what} at {value + attempt * RETRY_SHIFT!r} s: timestep too small, run again "
                          f"{RETRY_SHIFT:g} s later", flush=True)
        return self.known[value]

    def holds(self, low, high):
        """Whether the boundary lies above low and at or below high: two runs."""
        return self.passes(high) and not self.passes(low)

    def value(self, bracket):
        """The least passing value, bisected from bracket to the method's resolution."""
        return constraints.bisect(self.passes, bracket, self.what)[0]

    @property
    def runs(self):
        return len(self.known)


def refine(bench, kind, edge, base, nominal_of):
    """One table on its own index, grown from the base slews at halfway points.

    Each round takes the halfway point of every interval of one axis and tests
    it on every line of the other, by two runs at the ends of half the bound
    around the straight-line value. Where a line misses, the point joins the
    axis and is bisected on every line. The round then tests the centre of
    every cell that no halfway point split against the mean of its corners,
    and where one misses, both of its halfway points join their axes. A round
    that adds nothing ends the refinement, and so does the round count.
    """
    clock_index, data_index = list(constraints.SLEWS), list(constraints.SLEWS)
    values = {(clock, data): base[row][column] for row, clock in enumerate(clock_index) for column, data in enumerate(data_index)}
    probes = {}

    def probe(clock, data):
        if (clock, data) not in probes:
            probes[(clock, data)] = Probe(bench, kind, edge, clock, data, nominal_of(clock))
        return probes[(clock, data)]

    def place(axis, at, fixed):
        return (at, fixed) if axis == "clock_slew" else (fixed, at)

    def bracket(axis, low, high, fixed):
        guess = (values[place(axis, low, fixed)] + values[place(axis, high, fixed)]) / 2
        return within(guess, BOUND_PERCENT / 2, BOUND_PS / 2)

    def grow(axis, index, other, new):
        """Bisect each new point of an axis on every line of the other, and add it to the axis."""
        for middle in new:
            low, high = max(at for at in index if at < middle), min(at for at in index if at > middle)
            for fixed in other:
                values[place(axis, middle, fixed)] = probe(*place(axis, middle, fixed)).value(bracket(axis, low, high, fixed))
        index[:] = sorted(index + new)
        added[axis] += new

    def report(step, new):
        print(f"  {kind} {edge} round {rounds}, {step}: " + (f"adds {', '.join(f'{slew:.4g}' for slew in new)} s" if new else "adds nothing"),
              flush=True)

    added, rounds = {"clock_slew": [], "data_slew": []}, 0
    for _ in range(REFINE_ROUNDS):
        rounds += 1
        grown = False
        before = (set(clock_index), set(data_index))

        # halfway points of each axis, tested line by line until one misses
        for axis, index, other in (("clock_slew", clock_index, data_index), ("data_slew", data_index, clock_index)):
            new = [(low + high) / 2 for low, high in zip(index[:-1], index[1:])
                   if not all(probe(*place(axis, (low + high) / 2, fixed)).holds(*bracket(axis, low, high, fixed)) for fixed in other)]
            report(axis, new)
            if new:
                grow(axis, index, other, new)
                grown = True

        # centres of the cells that no halfway point split, against the mean of their corners
        new_clock, new_data = set(), set()
        for left, right in zip(clock_index[:-1], clock_index[1:]):
            for early, late in zip(data_index[:-1], data_index[1:]):
                if not {left, right} <= before[0] or not {early, late} <= before[1]:
                    continue
                centre = ((left + right) / 2, (early + late) / 2)
                guess = (values[(left, early)] + values[(left, late)] + values[(right, early)] + values[(right, late)]) / 4
                if not probe(*centre).holds(*within(guess, BOUND_PERCENT / 2, BOUND_PS / 2)):
                    new_clock.add(centre[0])
                    new_data.add(centre[1])
        report("centres", sorted(new_clock | new_data))
        if new_clock:
            grow("clock_slew", clock_index, data_index, sorted(new_clock))
            grow("data_slew", data_index, clock_index, sorted(new_data))
            grown = True
        if not grown:
            break

    return {"index_clock_slew": clock_index, "index_data_slew": data_index,
            "values": [[values[(clock, data)] for data in data_index] for clock in clock_index],
            "added": added, "rounds": rounds, "runs": sum(probe.runs for probe in probes.values()),
            "retried": [[clock, data, value] for (clock, data), probe in sorted(probes.items()) for value in probe.retried]}


def measure(bench, load):
    """Setup and hold tables of both data edges, each on its own refined index."""
    base = constraints.measure(bench, constraints.SLEWS, constraints.SLEWS, load)
    nominal = {slew: {"rise": base["nominal_rise"][row], "fall": base["nominal_fall"][row]} for row, slew in enumerate(constraints.SLEWS)}

    def nominal_of(clock):
        if clock not in nominal:
            nominal[clock] = nominal_at(bench, clock, constraints.SLEWS[0])
        return nominal[clock]

    result = {key: base[key] for key in ("load", "push_out", "glitch", "resolution")}
    result.update({"bound_percent": BOUND_PERCENT, "bound_ps": BOUND_PS, "refine_share": 0.5})
    for kind, edge in ARCS:
        result[f"{kind}_{edge}"] = refine(bench, kind, edge, base[f"{kind}_{edge}"], nominal_of)
    slews = sorted(nominal)
    result.update({"nominal_clock_slew": slews, "nominal_rise": [nominal[slew]["rise"] for slew in slews],
                   "nominal_fall": [nominal[slew]["fall"] for slew in slews]})
    return result
