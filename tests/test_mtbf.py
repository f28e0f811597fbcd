# MTBF arithmetic tests
import itertools
import math
from pathlib import Path

import pytest

from oxsyncsheet import libread, mtbf

ROOT = Path(__file__).resolve().parent.parent
COMMITTED = ROOT / "lib" / "oxsyncsheet__tt_025C_1v80.lib"
CELL = "sky130_fd_sc_hd__dfxtp_1"
CORNER = "tt_025C_1v80"
YEAR = 365.25 * 86400


def edge(tau=70e-12, tw=4e-12, tco=370e-12, setup=80e-12):
    return mtbf.Edge(tau=tau, tw=tw, tco=tco, setup=setup, fitted_tau=0.97 * tau, q_tau=0.85 * tau,
                     release_master=tau, release_slave=0.93 * tau)


def stage(tau_rise=70e-12, tau_fall=60e-12, tw_rise=4e-12, tw_fall=5e-12, tco=370e-12, setup=80e-12):
    return mtbf.Stage(cell="cell", corner="corner", rise=edge(tau_rise, tw_rise, tco, setup),
                      fall=edge(tau_fall, tw_fall, tco, setup))


def years(figure):
    return 10 ** figure.log10_years


# figures of the test library, in ns and pF as written
FIGURES = {
    "tau_rise": "0.0712", "tau_fall": "0.0705",
    "tw_rise": "0.0153", "tw_fall": "0.0187",
    "reference_rise": "0.0368", "reference_fall": "0.0412",
    "reference_tdc_rise": "0.1", "reference_tdc_fall": "0.1",
    "q_tau_rise": "0.0603", "q_tau_fall": "0.0552",
    "mtbf_tau_rise": "0.0731", "mtbf_tau_fall": "0.0731",
    "mtbf_tw_rise": "0.0095", "mtbf_tw_fall": "0.012",
    "tco_rise": "0.3697", "tco_fall": "0.3769",
    "boundary_rise": "-0.0508498138561847", "boundary_fall": "-0.112976080588998",
    "side_rise": '"capture"', "side_fall": '"capture"',
    "release_tau_master": "0.0731", "release_tau_slave": "0.06808",
    "data_slew": "0.1225", "clock_slew": "0.1225", "load": "0.003434143", "maxstep": "0.001001399",
    "capture_rise": "0.3697", "capture_fall": "0.3769", "edge_step": "0.0153125",
    "window_early_rise": "-0.1608498", "window_late_rise": "0.0591502",
    "window_early_fall": "-0.222976", "window_late_fall": "-0.002976",
}

LIBRARY = """library ("oxsyncsheet__tt_025C_1v80") {{
{defines}
    technology ("cmos");
    delay_model : table_lookup;
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    lu_table_template ("oxs_constraint_template_3x3") {{
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }}
    cell ("sky130_fd_sc_hd__dfxtp_1") {{
        area : 20.0192;
        ff ("IQ","IQ_N") {{
            clocked_on : "CLK";
            next_state : "D";
        }}
        pin ("CLK") {{
            direction : "input";
            clock : "true";
        }}
        pin ("D") {{
            direction : "input";
            clock : "false";
{attributes}
            timing () {{
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("oxs_constraint_template_3x3") {{
                    index_1 ("0.01, 0.1225, 1.5");
                    index_2 ("0.01, 0.1225, 1.5");
                    values ("0.07128906, 0.1081641, 0.2531641", \\
                            "0.03441406, 0.0719, 0.2081641", \\
                            "-0.006210937, 0.02691406, 0.1350391");
                }}
                fall_constraint ("oxs_constraint_template_3x3") {{
                    index_1 ("0.01, 0.1225, 1.5");
                    index_2 ("0.01, 0.1225, 1.5");
                    values ("0.1123047, 0.1616797, 0.6666797", \\
                            "0.07667969, 0.1267, 0.6260547", \\
                            "-0.06394531, -0.01144531, 0.4741797");
                }}
            }}
        }}
        pin ("Q") {{
            direction : "output";
            function : "IQ";
        }}
    }}
}}
"""


def write_library(path, drop=None, **changes):
    """A library of one dfxtp_1 in the pin attribute format, with figures changed or one dropped."""
    figures = {**FIGURES, **changes}
    kinds = {name: "string" if name.startswith("side") else "float" for name in figures}
    defines = "\n".join(f"    define (metastability_{name}, pin, {kind});" for name, kind in kinds.items())
    attributes = "\n".join(f"            metastability_{name} : {value};" for name, value in figures.items() if name != drop)
    path.write_text(LIBRARY.format(defines=defines, attributes=attributes))
    return path


def hand_chain_years():
    """The 2-stage chain at 200 MHz with data at 20 MHz, from the figures of the test library."""
    tau = 73.1                                       # tau_MTBF, the master release tau, in ps
    tw_rise, tco_rise, setup_rise = 9.5, 369.7, 71.9
    tw_fall, tco_fall, setup_fall = 12.0, 376.9, 126.7
    slack_rise = 5000 - tco_rise - setup_rise        # 4558.4 ps
    slack_fall = 5000 - tco_fall - setup_fall        # 4496.4 ps
    exponent_rise = slack_rise / tau                 # 62.358
    exponent_fall = slack_fall / tau                 # 61.510
    rate = 200e6 * 20e6 / 2 * (tw_rise * 1e-12 * math.exp(-exponent_rise) + tw_fall * 1e-12 * math.exp(-exponent_fall))
    return exponent_rise, exponent_fall, 1 / rate / YEAR


# hand calculation on a written library

def test_200mhz_dfxtp_1_chain_by_hand(tmp_path):
    path = write_library(tmp_path / "stated.lib")
    print(f"reading the stage of {CELL} from a library with tau_MTBF 73.1 ps")
    model = mtbf.stage_from_liberty(path, CELL, CORNER)
    assert model.tau("rise") == pytest.approx(73.1e-12, rel=1e-12, abs=0)
    assert model.tau("fall") == pytest.approx(73.1e-12, rel=1e-12, abs=0)
    assert model.rise.setup == pytest.approx(71.9e-12, rel=1e-9, abs=0)
    assert model.fall.setup == pytest.approx(126.7e-12, rel=1e-9, abs=0)

    exponent_rise, exponent_fall, expected = hand_chain_years()
    print(f"by hand: exponents {exponent_rise:.3f} and {exponent_fall:.3f}, MTBF {expected:.4e} years")
    assert exponent_rise == pytest.approx(62.3584, abs=1e-3)
    assert exponent_fall == pytest.approx(61.5103, abs=1e-3)

    figure = mtbf.chain("sync200", 200e6, 20e6, 2, model)
    print(f"computed: {mtbf.power_of_ten(figure.log10_years)} years")
    assert figure.log10_years == pytest.approx(math.log10(expected), abs=1e-9)
    assert years(figure) == pytest.approx(5.0988e14, rel=1e-4, abs=0)


def test_stage_keeps_the_figures_of_each_edge(tmp_path):
    model = mtbf.stage_from_liberty(write_library(tmp_path / "stated.lib"), CELL, CORNER)
    wanted = {"rise": (71.2, 60.3, 9.5, 369.7), "fall": (70.5, 55.2, 12.0, 376.9)}
    for name, (fitted, q_tau, tw, tco) in wanted.items():
        figures = model.edge(name)
        print(f"{name}: fitted {figures.fitted_tau * 1e12:.2f} ps, Q {figures.q_tau * 1e12:.2f} ps, "
              f"Tw {figures.tw * 1e12:.3f} ps, tco {figures.tco * 1e12:.1f} ps")
        assert figures.fitted_tau == pytest.approx(fitted * 1e-12, rel=1e-9, abs=0)
        assert figures.q_tau == pytest.approx(q_tau * 1e-12, rel=1e-9, abs=0)
        assert figures.tw == pytest.approx(tw * 1e-12, rel=1e-9, abs=0)
        assert figures.tco == pytest.approx(tco * 1e-12, rel=1e-9, abs=0)
        assert figures.release_master == pytest.approx(73.1e-12, rel=1e-9, abs=0)
        assert figures.release_slave == pytest.approx(68.08e-12, rel=1e-9, abs=0)


def test_swapped_edge_moves_the_hand_figure():
    model = stage(tau_rise=70e-12, tau_fall=60e-12, tw_rise=4e-12, tw_fall=5e-12)
    swapped = mtbf.Stage("cell", "corner", rise=edge(70e-12, 5e-12), fall=edge(60e-12, 4e-12))
    right = years(mtbf.chain("d", 200e6, 20e6, 2, model))
    wrong = years(mtbf.chain("d", 200e6, 20e6, 2, swapped))
    print(f"Tw paired with its own tau: {right:.4e} years, swapped: {wrong:.4e} years")
    assert wrong / right < 0.9


# the chain formula

def test_chain_by_formula():
    model = stage()
    clock, data = 100e6, 1e6
    slack = 10e-9 - 370e-12 - 80e-12
    for stages in (1, 2, 3):
        rate = clock * data / 2 * (4e-12 * math.exp(-(stages - 1) * slack / 70e-12)
                                   + 5e-12 * math.exp(-(stages - 1) * slack / 60e-12))
        figure = mtbf.chain("d", clock, data, stages, model)
        print(f"{stages} stages: {figure.log_mtbf:.6f} against {-math.log(rate):.6f}")
        assert figure.log_mtbf == pytest.approx(-math.log(rate), rel=1e-12, abs=0)
        assert figure.chains == 1 and figure.worst_log_mtbf == figure.log_mtbf


@pytest.mark.parametrize("exponent", [700, 750, 1500])
def test_large_exponents_stay_finite(exponent):
    # 2 stages for 700 and 1500, 3 stages for 750
    stages = 3 if exponent == 750 else 2
    tau = 100e-12
    slack = exponent * tau / (stages - 1)
    model = stage(tau_rise=tau, tau_fall=tau, tw_rise=10e-12, tw_fall=10e-12, tco=0.0, setup=0.0)
    clock, data = 1 / slack, 1e6
    figure = mtbf.chain("slow", clock, data, stages, model)

    # ln MTBF = exponent - ln(fc fd / 2 * 2 Tw)
    expected = (exponent - math.log(clock * data * 10e-12)) / math.log(10) - math.log10(YEAR)
    text = mtbf.power_of_ten(figure.log10_years)
    print(f"exponent {exponent}: MTBF {text} years, math.exp gives {math.exp(-exponent)!r}")
    assert figure.log10_years == pytest.approx(expected, rel=1e-12, abs=0)
    assert int(text.split("e")[1]) == math.floor(expected)
    if exponent > 745:
        assert math.exp(-exponent) == 0.0


# the tau rule

@pytest.mark.parametrize("fitted, master, slave", list(itertools.permutations([71.2e-12, 73.1e-12, 68.08e-12])))
def test_resolution_tau_is_the_largest(fitted, master, slave):
    tau = mtbf.resolution_tau(fitted, master, slave)
    print(f"fitted {fitted * 1e12:.2f} ps, master {master * 1e12:.2f} ps, slave {slave * 1e12:.2f} ps: {tau * 1e12:.2f} ps")
    assert tau == 73.1e-12


@pytest.mark.parametrize("fitted, master", [(71.2e-12, 73.1e-12), (73.1e-12, 71.2e-12)])
def test_resolution_tau_without_a_slave(fitted, master):
    assert mtbf.resolution_tau(fitted, master) == 73.1e-12
    assert mtbf.resolution_tau(fitted, master, None) == 73.1e-12


def test_chain_takes_tau_mtbf_over_the_fitted_tau():
    rise = mtbf.Edge(tau=73.1e-12, tw=4e-12, tco=370e-12, setup=80e-12, fitted_tau=60e-12, q_tau=55e-12,
                     release_master=73.1e-12, release_slave=None)
    model = mtbf.Stage("cell", "corner", rise=rise, fall=rise)
    slack = 5e-9 - 370e-12 - 80e-12
    rate = 200e6 * 20e6 / 2 * 2 * 4e-12 * math.exp(-slack / 73.1e-12)
    figure = mtbf.chain("d", 200e6, 20e6, 2, model)
    print(f"ln MTBF {figure.log_mtbf:.4f}, by hand {-math.log(rate):.4f}")
    assert model.tau("rise") == 73.1e-12
    assert figure.log_mtbf == pytest.approx(-math.log(rate), rel=1e-12, abs=0)


# combining

def chain_of(name, years_each):
    return mtbf.from_years(name, years_each)


@pytest.mark.parametrize("order", ["short first", "long first"])
def test_domain_sums_unequal_chains(order):
    groups = [(chain_of("short", 10.0), 3), (chain_of("long", 1000.0), 1)]
    if order == "long first":
        groups.reverse()
    figure = mtbf.domain("mixed", groups)
    expected = 1 / (3 / 10.0 + 1 / 1000.0)
    print(f"{order}: domain {years(figure):.4f} years, by hand {expected:.4f}, worst over M {10.0 / 4:.4f}")
    assert years(figure) == pytest.approx(expected, rel=1e-9, abs=0)
    assert 10 ** figure.traditional_log10_years == pytest.approx(10.0 / 4, rel=1e-9, abs=0)
    assert figure.chains == 4


@pytest.mark.parametrize("order", ["worse first", "better first"])
def test_traditional_takes_the_worst_chain_in_both_orders(order):
    worse = mtbf.domain("a", [(chain_of("a", 10.0), 5)])
    better = mtbf.domain("b", [(chain_of("b", 1000.0), 2)])
    domains = [worse, better] if order == "worse first" else [better, worse]
    figure = mtbf.chip("chip", domains)
    print(f"{order}: chip {years(figure):.4f} years, traditional {10 ** figure.traditional_log10_years:.4f}")
    assert years(figure) == pytest.approx(1 / (5 / 10.0 + 2 / 1000.0), rel=1e-9, abs=0)
    assert 10 ** figure.traditional_log10_years == pytest.approx(10.0 / 7, rel=1e-9, abs=0)
    assert figure.chains == 7


def test_product_counts_each_use_and_fleet_divides():
    first = chip_figure = mtbf.chip("first", [mtbf.domain("a", [(chain_of("a", 100.0), 2)])])
    second = mtbf.chip("second", [mtbf.domain("b", [(chain_of("b", 30.0), 1)])])
    assembled = mtbf.product("board", [(first, 1), (second, 3)])
    expected = 1 / (2 / 100.0 + 3 / 30.0)
    print(f"product {years(assembled):.4f} years against {expected:.4f}; 80 products {years(assembled) / 80:.5f}")
    assert years(assembled) == pytest.approx(expected, rel=1e-9, abs=0)
    assert assembled.chains == 5
    assert 10 ** assembled.traditional_log10_years == pytest.approx(30.0 / 5, rel=1e-9, abs=0)
    fleet = mtbf.fleet("fleet", assembled, 80)
    assert years(fleet) == pytest.approx(expected / 80, rel=1e-9, abs=0)
    assert 10 ** fleet.traditional_log10_years == pytest.approx(30.0 / 400, rel=1e-9, abs=0)
    assert chip_figure is first


def test_combining_keeps_huge_figures():
    # two chains of 1e700 and 1e710 years, far past a float
    log_years = [700 * math.log(10), 710 * math.log(10)]
    parts = [(mtbf.Figure(f"c{place}", value + math.log(YEAR), value + math.log(YEAR), 1), 1)
             for place, value in enumerate(log_years)]
    figure = mtbf.chip("chip", [mtbf.domain("d", parts)])
    print(f"chip {mtbf.power_of_ten(figure.log10_years)} years")
    assert figure.log10_years == pytest.approx(700 - math.log10(1 + 1e-10), abs=1e-9)


# refusals

@pytest.mark.parametrize("clock, data, stages, refused", [
    (0.0, 1e6, 2, "clock rate"), (-1e6, 1e6, 2, "clock rate"), (float("nan"), 1e6, 2, "clock rate"),
    (100e6, 0.0, 2, "data toggle rate"), (100e6, -1.0, 2, "data toggle rate"),
    (100e6, 1e6, 0, "number of stages"), (100e6, 1e6, 2.0, "number of stages"),
])
def test_refused_chain_names_the_domain(clock, data, stages, refused):
    with pytest.raises(mtbf.MtbfError, match=rf"^cdc_fifo: .*{refused}"):
        mtbf.chain("cdc_fifo", clock, data, stages, stage())


def test_one_stage_and_small_rates_are_accepted():
    figure = mtbf.chain("cdc_fifo", 1e-3, 1e-9, 1, stage())
    print(f"one stage at 1 mHz: {mtbf.power_of_ten(figure.log10_years)} years")
    assert math.isfinite(figure.log_mtbf)


@pytest.mark.parametrize("clock, accepted", [(0.999999e9, True), (1.000001e9, False)])
def test_slack_just_either_side_of_zero(clock, accepted):
    # clock-to-Q and setup add up to 1 ns
    model = stage(tco=600e-12, setup=400e-12)
    if accepted:
        figure = mtbf.chain("fast", clock, 1e6, 2, model)
        print(f"slack {(1 / clock - 1e-9) * 1e15:.3f} fs accepted")
        assert math.isfinite(figure.log_mtbf)
    else:
        with pytest.raises(mtbf.MtbfError, match=r"^fast: the resolution slack for rise data is -0\.0 ps"):
            mtbf.chain("fast", clock, 1e6, 2, model)


def test_slack_of_the_slower_edge_is_refused():
    model = mtbf.Stage("cell", "corner", rise=edge(70e-12, 4e-12, 300e-12, 50e-12),
                       fall=edge(60e-12, 5e-12, 600e-12, 500e-12))
    with pytest.raises(mtbf.MtbfError, match="fast: the resolution slack for fall data"):
        mtbf.chain("fast", 1e9, 1e6, 2, model)


@pytest.mark.parametrize("count, accepted", [(1, True), (0, False), (-2, False)])
def test_chain_count_below_one_is_refused(count, accepted):
    part = mtbf.chain("io", 100e6, 1e6, 2, stage())
    if accepted:
        assert mtbf.domain("io", [(part, count)]).chains == 1
    else:
        with pytest.raises(mtbf.MtbfError, match="^io: .*below one"):
            mtbf.domain("io", [(part, count)])


def test_empty_domain_is_refused():
    with pytest.raises(mtbf.MtbfError, match="^io: nothing to combine"):
        mtbf.domain("io", [])


@pytest.mark.parametrize("field", ["tau", "tw"])
def test_non_positive_model_figure_is_refused(field):
    good = edge(tau=70e-12, tw=4e-12, tco=370e-12, setup=80e-12)
    broken = mtbf.Edge(**{**good.__dict__, field: 0.0})
    model = mtbf.Stage("cell", "corner", rise=good, fall=broken)
    with pytest.raises(mtbf.MtbfError, match=rf"^io: {'Tw' if field == 'tw' else 'tau'} \(fall data\)"):
        mtbf.chain("io", 100e6, 1e6, 2, model)


# least stages

def test_least_stages_meets_the_target_and_one_less_misses():
    model = stage()
    target = 1e12
    least = mtbf.least_stages("io", 500e6, 50e6, 64, model, target)
    print(f"least stages for {target:g} years at 500 MHz: {least}")
    assert least is not None and least > 1
    meets = mtbf.domain("io", [(mtbf.chain("io", 500e6, 50e6, least, model), 64)])
    misses = mtbf.domain("io", [(mtbf.chain("io", 500e6, 50e6, least - 1, model), 64)])
    assert years(meets) >= target > years(misses)


def test_least_stages_gives_none_past_the_most():
    assert mtbf.least_stages("io", 2.1e9, 1e9, 1, stage(), 1e300, most=3) is None


# printing

@pytest.mark.parametrize("value, text", [(math.log10(3.19e6), "3.19e+06"), (math.log10(9.996), "1.00e+01"),
                                         (math.log10(0.5), "5.00e-01"), (1403.25, "1.78e+1403")])
def test_power_of_ten(value, text):
    assert mtbf.power_of_ten(value) == text


# reading the library

REQUIRED = sorted(FIGURES)


@pytest.mark.parametrize("name", REQUIRED)
def test_library_without_an_attribute_is_refused(tmp_path, name):
    path = write_library(tmp_path / "stripped.lib", drop=name)
    print(f"reading a library whose pin D lacks metastability_{name}")
    with pytest.raises((libread.LibertyError, mtbf.MtbfError), match=f"metastability_{name}\\b") as caught:
        mtbf.stage_from_liberty(path, CELL, CORNER)
    print(caught.value)
    assert str(path) in str(caught.value) and CELL in str(caught.value)


@pytest.mark.parametrize("name, value", [("mtbf_tau_rise", "fast"), ("mtbf_tw_fall", "0"), ("q_tau_rise", "-0.06"),
                                         ("release_tau_slave", "nan")])
def test_garbled_attribute_is_refused(tmp_path, name, value):
    path = write_library(tmp_path / "garbled.lib", **{name: value})
    with pytest.raises((libread.LibertyError, mtbf.MtbfError), match=f"metastability_{name}\\b") as caught:
        mtbf.stage_from_liberty(path, CELL, CORNER)
    print(caught.value)
    assert str(path) in str(caught.value) and CELL in str(caught.value)


@pytest.mark.parametrize("name, factor, accepted", [
    ("mtbf_tau_rise", 1 + 0.5e-6, True), ("mtbf_tau_rise", 1 + 1.5e-6, False),
    ("mtbf_tau_fall", 1 - 0.5e-6, True), ("mtbf_tau_fall", 1 - 1.5e-6, False),
])
def test_tau_mtbf_just_either_side_of_the_written_precision(tmp_path, name, factor, accepted):
    path = write_library(tmp_path / "rounded.lib", **{name: repr(0.0731 * factor)})
    if accepted:
        model = mtbf.stage_from_liberty(path, CELL, CORNER)
        print(f"{name} off by {factor - 1:+.1e} accepted")
        assert model.tau(name[-4:]) == pytest.approx(73.1e-12 * factor, rel=1e-12, abs=0)
    else:
        with pytest.raises(mtbf.MtbfError, match=f"{name} is .* ps, and the largest") as caught:
            mtbf.stage_from_liberty(path, CELL, CORNER)
        print(caught.value)
        assert str(path) in str(caught.value) and CELL in str(caught.value)


# each tau largest in turn, with tau_MTBF written as that tau or as the master's
CASES = {
    "fitted": {"tau_rise": "0.0752"},
    "master": {},
    "slave": {"release_tau_slave": "0.0745", "mtbf_tau_fall": "0.0745"},
}


@pytest.mark.parametrize("largest, value", [("fitted", "0.0752"), ("master", "0.0731"), ("slave", "0.0745")])
def test_tau_mtbf_of_the_largest_tau_is_accepted(tmp_path, largest, value):
    path = write_library(tmp_path / "largest.lib", mtbf_tau_rise=value, **CASES[largest])
    model = mtbf.stage_from_liberty(path, CELL, CORNER)
    print(f"{largest} largest: tau_MTBF {model.tau('rise') * 1e12:.2f} ps")
    assert model.tau("rise") == pytest.approx(float(value) * 1e-9, rel=1e-12, abs=0)


@pytest.mark.parametrize("largest, value", [("fitted", "0.0731"), ("master", "0.0712"), ("master", "0.06808"),
                                            ("slave", "0.0731"), ("slave", "0.0712")])
def test_tau_mtbf_of_a_smaller_tau_is_refused(tmp_path, largest, value):
    path = write_library(tmp_path / "smaller.lib", mtbf_tau_rise=value, **CASES[largest])
    with pytest.raises(mtbf.MtbfError, match="metastability_mtbf_tau_rise is") as caught:
        mtbf.stage_from_liberty(path, CELL, CORNER)
    print(f"{largest} largest, tau_MTBF {value} ns: {caught.value}")


def test_flip_flop_without_a_slave_release_is_refused(tmp_path, monkeypatch):
    path = write_library(tmp_path / "noslave.lib")
    read = libread.metastability

    # a reader that gives no slave, as for a latch
    def without_slave(*args):
        return {**read(*args), "release_slave": None}

    monkeypatch.setattr(libread, "metastability", without_slave)
    with pytest.raises(mtbf.MtbfError, match="has no metastability_release_tau_slave") as caught:
        mtbf.stage_from_liberty(path, CELL, CORNER)
    print(caught.value)


def test_library_without_the_cell_is_refused(tmp_path):
    path = write_library(tmp_path / "stated.lib")
    with pytest.raises(Exception, match="nocell"):
        mtbf.stage_from_liberty(path, "nocell", CORNER)


# the committed library

def test_committed_library_follows_the_tau_rule():
    print(f"reading the stage of {CELL} from {COMMITTED.name}")
    model = mtbf.stage_from_liberty(COMMITTED, CELL, CORNER)
    for name in mtbf.EDGES:
        figures = model.edge(name)
        print(f"{name}: fitted {figures.fitted_tau * 1e12:.2f} ps, master {figures.release_master * 1e12:.2f} ps, "
              f"slave {figures.release_slave * 1e12:.2f} ps, tau_MTBF {figures.tau * 1e12:.2f} ps, Tw {figures.tw * 1e12:.3f} ps")
        largest = max(figures.fitted_tau, figures.release_master, figures.release_slave)
        assert figures.tau == pytest.approx(largest, rel=1e-6, abs=0)
        assert figures.tw > 0 and figures.tco > 0
