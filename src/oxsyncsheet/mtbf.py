# MTBF arithmetic
import math
import numbers
from dataclasses import dataclass

YEAR = 365.25 * 24 * 3600
EDGES = ("rise", "fall")
LN10 = math.log(10.0)


class MtbfError(ValueError):
    pass


def _positive(value, what, where):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise MtbfError(f"{where}: {what} is {value!r}, not a finite number")
    if value <= 0:
        raise MtbfError(f"{where}: {what} is {value!r}, which is not above zero")
    return float(value)


def _count(value, what, where):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise MtbfError(f"{where}: {what} is {value!r}, not a whole number")
    if value < 1:
        raise MtbfError(f"{where}: {what} is {value}, below one")
    return int(value)


def resolution_tau(fitted, master, slave=None):
    """The MTBF's tau of one data edge: the largest of the fitted tau and the master's and slave's release taus."""
    taus = [fitted, master] + ([] if slave is None else [slave])
    return max(taus)


def logsumexp(values):
    values = list(values)
    if not values:
        raise MtbfError("nothing to sum")
    top = max(values)
    return top + math.log(sum(math.exp(value - top) for value in values))


@dataclass(frozen=True)
class Edge:
    """One data edge of a stage, in seconds. The chain takes tau (tau_MTBF), Tw (the Q
    envelope), the nominal clock-to-Q and the next stage's setup for the same edge.
    The fitted master tau, Q's own tau and the release taus are kept for the table."""
    tau: float
    tw: float
    tco: float
    setup: float
    fitted_tau: float
    q_tau: float
    release_master: float
    release_slave: float | None


@dataclass(frozen=True)
class Stage:
    """A synchronizer stage as the Liberty describes it."""
    cell: str
    corner: str
    rise: Edge
    fall: Edge

    def edge(self, name):
        return getattr(self, name)

    def tau(self, name):
        return self.edge(name).tau

    def slack(self, name, clock_hz):
        edge = self.edge(name)
        return 1.0 / clock_hz - edge.tco - edge.setup


@dataclass(frozen=True)
class Figure:
    """An MTBF kept as its natural logarithm in seconds, with the worst chain
    inside it and the number of chains it counts."""
    name: str
    log_mtbf: float
    worst_log_mtbf: float
    chains: int

    @property
    def traditional_log_mtbf(self):
        return self.worst_log_mtbf - math.log(self.chains)

    @property
    def log10_years(self):
        return to_log10_years(self.log_mtbf)

    @property
    def traditional_log10_years(self):
        return to_log10_years(self.traditional_log_mtbf)


def to_log10_years(log_seconds):
    return log_seconds / LN10 - math.log10(YEAR)


def from_years(name, years):
    """A part given by its MTBF alone, such as a chip from a data sheet."""
    years = _positive(years, "the MTBF", name)
    log_mtbf = math.log(years * YEAR)
    return Figure(name, log_mtbf, log_mtbf, 1)


def chain(name, clock_hz, data_hz, stages, stage):
    """One N-stage chain: lambda = fc fd / 2 (sum over edges of Tw exp(-(N-1) S / tau))."""
    clock_hz = _positive(clock_hz, "the clock rate", name)
    data_hz = _positive(data_hz, "the data toggle rate", name)
    stages = _count(stages, "the number of stages", name)

    terms = []
    for edge_name in EDGES:
        edge = stage.edge(edge_name)
        _positive(edge.tau, f"tau ({edge_name} data) of {stage.cell}", name)
        _positive(edge.tw, f"Tw ({edge_name} data) of {stage.cell}", name)
        slack = stage.slack(edge_name, clock_hz)
        if not slack > 0:
            raise MtbfError(
                f"{name}: the resolution slack for {edge_name} data is {slack * 1e12:.1f} ps, not above zero "
                f"(period {1e12 / clock_hz:.1f} ps, clock-to-Q {edge.tco * 1e12:.1f} ps, setup {edge.setup * 1e12:.1f} ps)")
        terms.append(math.log(edge.tw) - (stages - 1) * slack / stage.tau(edge_name))

    log_rate = math.log(clock_hz) + math.log(data_hz) - math.log(2.0) + logsumexp(terms)
    return Figure(name, -log_rate, -log_rate, 1)


def combine(name, parts):
    """Parts with their counts, failing independently: the reciprocal MTBFs add."""
    if not parts:
        raise MtbfError(f"{name}: nothing to combine")
    rates, worst, chains = [], [], 0
    for part, count in parts:
        count = _count(count, f"the count of {part.name}", name)
        rates.append(math.log(count) - part.log_mtbf)
        worst.append(part.worst_log_mtbf)
        chains += count * part.chains
    return Figure(name, -logsumexp(rates), min(worst), chains)


def domain(name, groups):
    """A clock domain of chain groups, each a chain figure and its chain count."""
    return combine(name, groups)


def chip(name, domains):
    return combine(name, [(part, 1) for part in domains])


def product(name, chips):
    """Chips with the number of times each is used in the product."""
    return combine(name, chips)


def fleet(name, product_figure, products):
    return combine(name, [(product_figure, products)])


def least_stages(name, clock_hz, data_hz, chains, stage, target_years, most=16):
    """The least stages for which the domain meets the target, or None up to most."""
    target = math.log(_positive(target_years, "the target MTBF", name) * YEAR)
    chains = _count(chains, "the chain count", name)
    for stages in range(1, most + 1):
        figure = domain(name, [(chain(name, clock_hz, data_hz, stages, stage), chains)])
        if figure.log_mtbf >= target:
            return stages
    return None


def power_of_ten(log10_value, digits=3):
    """A number given by its log10 as mantissa and exponent, such as 3.19e+06."""
    if not math.isfinite(log10_value):
        raise MtbfError(f"the MTBF has no finite logarithm: {log10_value!r}")
    exponent = math.floor(log10_value)
    mantissa = round(10 ** (log10_value - exponent), digits - 1)
    if mantissa >= 10:
        mantissa /= 10
        exponent += 1
    return f"{mantissa:.{digits - 1}f}e{exponent:+03d}"


def stage_from_liberty(source, cell_name, corner):
    """A stage from the define()d pin attributes and setup tables of a written Liberty,
    given by its path or as read by libread.read.

    The setup of the next stage is looked up at the sweep's clock and data slews,
    the stimulus at which the nominal clock-to-Q was taken."""
    from . import cells, libread
    from .write.liberty import TIMING

    cell = cells.cell(cell_name)
    library = libread.loaded(source)
    where = f"{library['path']}: cell {cell.name}"
    model = libread.metastability(library, cell.name, cell.data)

    # take the release taus of both latches
    master = _positive(model["release_master"], "metastability_release_tau_master", where)
    slave = model["release_slave"]
    if slave is None and cell.slave:
        raise MtbfError(f"{where} has no metastability_release_tau_slave, and a flip-flop needs the tau of its slave latch")
    if slave is not None:
        slave = _positive(slave, "metastability_release_tau_slave", where)

    edges = {}
    for edge in EDGES:
        figures = model[edge]
        names = {key: f"metastability_{key}_{edge}" for key in ("tau", "q_tau", "mtbf_tau", "mtbf_tw", "tco")}
        values = {key: _positive(figures[key], name, where) for key, name in names.items()}

        # check tau_MTBF against the rule, to the writer's 7 digits
        expected = resolution_tau(values["tau"], master, slave)
        if not math.isclose(values["mtbf_tau"], expected, rel_tol=1e-6):
            releases = f"{master * 1e12:.6g} ps master" + ("" if slave is None else f", {slave * 1e12:.6g} ps slave")
            raise MtbfError(
                f"{where}: {names['mtbf_tau']} is {values['mtbf_tau'] * 1e12:.7g} ps, and the largest of the fitted tau "
                f"({values['tau'] * 1e12:.6g} ps) and the release taus ({releases}) is {expected * 1e12:.7g} ps")

        table = libread.constraint(library, cell.name, cell.data, TIMING[cell.event]["setup"], f"{edge}_constraint")
        setup = libread.bilinear(table["clock_slew"], table["data_slew"], table["values"],
                                 model["clock_slew"], model["data_slew"])
        edges[edge] = Edge(tau=values["mtbf_tau"], tw=values["mtbf_tw"], tco=values["tco"], setup=setup,
                           fitted_tau=values["tau"], q_tau=values["q_tau"], release_master=master, release_slave=slave)
    return Stage(cell=cell.name, corner=corner, rise=edges["rise"], fall=edges["fall"])
