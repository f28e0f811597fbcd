# MTBF arithmetic tests
import math
import shutil
from pathlib import Path

import pytest

from oxsyncsheet import libread, mtbf

ROOT = Path(__file__).resolve().parent.parent
COMMITTED = ROOT / "lib" / "oxsyncsheet__tt_025C_1v80.lib"
CELL = "sky130_fd_sc_hd__dfxtp_1"
CORNER = "tt_025C_1v80"
YEAR = 365.25 * 86400


def stage(tau_rise=70e-12, tau_fall=60e-12, tw_rise=4e-12, tw_fall=5e-12, tco=370e-12, setup=80e-12, ratio=0.93):
    return mtbf.Stage(cell="cell", corner="corner",
                      rise=mtbf.Edge(tau=tau_rise, tw=tw_rise, tco=tco, setup=setup),
                      fall=mtbf.Edge(tau=tau_fall, tw=tw_fall, tco=tco, setup=setup),
                      slave_ratio=ratio)


def years(figure):
    return 10 ** figure.log10_years


# hand calculation on the committed library

def test_200mhz_dfxtp_1_chain_by_hand():
    """A 2-stage dfxtp_1 chain at 200 MHz with data toggling at 20 MHz."""
    print(f"reading the stage of {CELL} from {COMMITTED.name}")
    model = mtbf.stage_from_liberty(COMMITTED, CELL, CORNER)

    # figures of the committed library, in ps
    tau_rise, tw_rise, tco_rise, setup_rise = 69.86034, 3.75321, 369.684, 71.91406
    tau_fall, tw_fall, tco_fall, setup_fall = 64.47087, 5.367751, 376.9073, 126.6797
    ratio = 6.807985306052878e-11 / 7.310212095347443e-11
    assert model.slave_ratio == pytest.approx(ratio, rel=1e-6, abs=0)
    assert model.rise.setup == pytest.approx(setup_rise * 1e-12, rel=1e-6, abs=0)
    assert model.fall.setup == pytest.approx(setup_fall * 1e-12, rel=1e-6, abs=0)

    # the slave is faster here, so the fitted taus stand
    assert ratio < 1
    slack_rise = 5000 - tco_rise - setup_rise        # 4558.402 ps
    slack_fall = 5000 - tco_fall - setup_fall        # 4496.413 ps
    exponent_rise = slack_rise / tau_rise            # 65.250
    exponent_fall = slack_fall / tau_fall            # 69.743
    rate = 200e6 * 20e6 / 2 * (tw_rise * 1e-12 * math.exp(-exponent_rise) + tw_fall * 1e-12 * math.exp(-exponent_fall))
    expected = 1 / rate / YEAR
    print(f"by hand: exponents {exponent_rise:.3f} and {exponent_fall:.3f}, MTBF {expected:.4e} years")
    assert exponent_rise == pytest.approx(65.2500, abs=1e-3)
    assert exponent_fall == pytest.approx(69.7433, abs=1e-3)

    figure = mtbf.chain("sync200", 200e6, 20e6, 2, model)
    print(f"computed: {mtbf.power_of_ten(figure.log10_years)} years")
    assert years(figure) == pytest.approx(expected, rel=1e-4, abs=0)
    assert years(figure) == pytest.approx(9.0443e16, rel=1e-3, abs=0)


def test_swapped_edge_moves_the_hand_figure():
    model = stage(tau_rise=70e-12, tau_fall=60e-12, tw_rise=4e-12, tw_fall=5e-12)
    swapped = mtbf.Stage("cell", "corner", rise=mtbf.Edge(70e-12, 5e-12, 370e-12, 80e-12),
                         fall=mtbf.Edge(60e-12, 4e-12, 370e-12, 80e-12), slave_ratio=0.93)
    right = years(mtbf.chain("d", 200e6, 20e6, 2, model))
    wrong = years(mtbf.chain("d", 200e6, 20e6, 2, swapped))
    print(f"Tw paired with its own tau: {right:.4e} years, swapped: {wrong:.4e} years")
    assert wrong / right < 0.9


# the chain formula

def test_chain_by_formula():
    model = stage(ratio=0.9)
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
    model = stage(tau_rise=tau, tau_fall=tau, tw_rise=10e-12, tw_fall=10e-12, tco=0.0, setup=0.0, ratio=1.0)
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


# the slave ratio

@pytest.mark.parametrize("ratio, rise, fall", [(1.07, 74.9e-12, 64.2e-12), (0.93, 70e-12, 60e-12)])
def test_larger_tau_wins(ratio, rise, fall):
    model = stage(tau_rise=70e-12, tau_fall=60e-12, ratio=ratio)
    print(f"slave ratio {ratio}: tau {model.tau('rise') * 1e12:.2f} ps rise, {model.tau('fall') * 1e12:.2f} ps fall")
    assert model.tau("rise") == pytest.approx(rise, rel=1e-12, abs=0)
    assert model.tau("fall") == pytest.approx(fall, rel=1e-12, abs=0)


@pytest.mark.parametrize("low, high", [(0.93, 1.07), (1.07, 0.93)])
def test_slower_slave_lowers_the_chain_mtbf_in_both_orders(low, high):
    slack = 5e-9 - 370e-12 - 80e-12
    figures = {}
    for ratio in (low, high):
        figure = mtbf.chain("d", 200e6, 20e6, 2, stage(ratio=ratio))
        tau_rise, tau_fall = 70e-12 * max(1, ratio), 60e-12 * max(1, ratio)
        rate = 200e6 * 20e6 / 2 * (4e-12 * math.exp(-slack / tau_rise) + 5e-12 * math.exp(-slack / tau_fall))
        assert figure.log_mtbf == pytest.approx(-math.log(rate), rel=1e-12, abs=0)
        figures[ratio] = figure.log_mtbf
    print(f"ln MTBF {figures[0.93]:.3f} at ratio 0.93, {figures[1.07]:.3f} at 1.07")
    assert figures[1.07] < figures[0.93]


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
    model = mtbf.Stage("cell", "corner", rise=mtbf.Edge(70e-12, 4e-12, 300e-12, 50e-12),
                       fall=mtbf.Edge(60e-12, 5e-12, 600e-12, 500e-12), slave_ratio=1.0)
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
    edge = mtbf.Edge(tau=70e-12, tw=4e-12, tco=370e-12, setup=80e-12)
    broken = mtbf.Edge(**{**edge.__dict__, field: 0.0})
    model = mtbf.Stage("cell", "corner", rise=edge, fall=broken, slave_ratio=1.0)
    with pytest.raises(mtbf.MtbfError, match=rf"^io: {'Tw' if field == 'tw' else 'tau'} \(fall data\)"):
        mtbf.chain("io", 100e6, 1e6, 2, model)


@pytest.mark.parametrize("ratio", [0.0, -1.0, float("nan"), None])
def test_bad_slave_ratio_is_refused(ratio):
    with pytest.raises(mtbf.MtbfError, match="^io: the slave tau ratio"):
        mtbf.chain("io", 100e6, 1e6, 2, stage(ratio=ratio))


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

def test_library_without_the_slave_ratio_is_refused(tmp_path):
    text = COMMITTED.read_text()
    assert "metastability_slave_tau_ratio :" in text
    stripped = tmp_path / "stripped.lib"
    stripped.write_text("\n".join(line for line in text.splitlines() if "metastability_slave_tau_ratio :" not in line))
    print("reading a library whose dfxtp_1 lacks the slave ratio")
    with pytest.raises(libread.LibertyError, match="metastability_slave_tau_ratio"):
        mtbf.stage_from_liberty(stripped, CELL, CORNER)


def test_library_without_the_cell_is_refused(tmp_path):
    copy = tmp_path / "copy.lib"
    shutil.copy(COMMITTED, copy)
    with pytest.raises(Exception, match="nocell"):
        mtbf.stage_from_liberty(copy, "nocell", CORNER)
