# Results table of the method document against the committed record
import json
import math
import re
from pathlib import Path

import pytest

from oxsyncsheet import fit

ROOT = Path(__file__).resolve().parent.parent
RECORD = ROOT / "results" / "tt_025C_1v80" / "sky130_fd_sc_hd__dfxtp_1.json"
TITLE = ".. list-table:: dfxtp_1 at tt_025C_1v80"


def table_rows(text):
    """The rows of the results table below its header, as figure name and the cells of rising and falling data."""
    if TITLE not in text:
        raise ValueError(f"doc/method.rst has no table '{TITLE}'")
    # keep the indented block of the table
    body = re.split(r"^\S", text.split(TITLE, 1)[1], maxsplit=1, flags=re.M)[0]
    rows = re.findall(r"^   \* - (.+)\n     - (.+)\n     - (.+)$", body, re.M)
    if len(rows) < 2:
        raise ValueError("the results table has no rows")
    return {name.strip(): (rise.strip(), fall.strip()) for name, rise, fall in rows[1:]}


def ps(value, digits):
    return f"{value * 1e12:.{digits}f} ps"


def expected_cells(record, edge):
    model = fit.edge_model(record, edge)
    result, sweep = model["fit"], record["metastability"][edge]
    deepest = [point["master"] for point in sweep["points"] if math.isclose(point["tdc"], 1e-17, rel_tol=1e-9)]
    return {
        "tau by the fit on the master": ps(model["tau"], 2),
        "tau of Q over the same points": ps(model["q_tau"], 2),
        "tau used by the MTBF": ps(model["mtbf_tau"], 2),
        "master reference at Tdc 1e-10 s": ps(model["reference"], 3),
        "Tw by the fit, from the reference": ps(model["tw"], 2),
        "Tw by hand, from the reference": ps(result.tw_hand, 2),
        "Tw used by the MTBF, from tco": ps(model["mtbf_tw"], 3),
        "nominal clock-to-Q at setup (tco)": ps(model["tco"], 1),
        "setup arrival of the sweep": ps(sweep["setup"], 1),
        "boundary Delta0": ps(sweep["boundary"], 3),
        "noise floor": f"{sweep['noise_floor']:.3g} s",
        "late side": sweep["side"],
        "exponential regime": f"{max(result.regime):.3g} to {min(result.regime):.3g} s",
        "Textra at Tdc = 1e-17 s": ps(deepest[0] - model["reference"], 1),
        "maximum time step": ps(sweep["maxstep"], 4),
        "worst held-out error over its allowance": f"{result.holdout_error_ratio:.3f}",
    }


def test_results_table_gives_what_the_code_computes():
    rows = table_rows((ROOT / "doc" / "method.rst").read_text())
    record = json.loads(RECORD.read_text())
    expected = {edge: expected_cells(record, edge) for edge in ("rise", "fall")}
    assert set(rows) == set(expected["rise"]), "the results table and this test name other figures"
    for name, cells in rows.items():
        computed = (expected["rise"][name], expected["fall"][name])
        print(f"{name}: document {cells}, code {computed}")
        assert cells == computed, name


def test_falling_hand_tw_from_the_named_pair():
    # the pair of the code's rule for falling data, and Tw = Tdc exp(Textra / tau) at the shallower point
    record = json.loads(RECORD.read_text())
    sweep = record["metastability"]["fall"]
    result = fit.fit_edge(sweep)
    textra = {point["tdc"]: point["master"] - sweep["reference"]["time"] for point in sweep["points"]}
    shallower, deeper = result.hand_tdc
    assert (shallower, deeper) == pytest.approx((1e-15, 1e-17), rel=1e-9, abs=0)
    tau = (textra[deeper] - textra[shallower]) / math.log(shallower / deeper)
    tw = shallower * math.exp(textra[shallower] / tau)
    print(f"falling data by hand: tau {tau * 1e12:.2f} ps, Tw {tw * 1e12:.2f} ps")
    assert f"{tw * 1e12:.2f}" == "134.39"
    assert result.tw_hand == pytest.approx(tw, rel=1e-12, abs=0)


@pytest.mark.parametrize("text, message", [
    ("no table here", "has no table"),
    (TITLE + "\n   :header-rows: 1\n\n   * - figure\n     - rising data\n     - falling data\n", "has no rows"),
])
def test_garbled_document_fails(text, message):
    with pytest.raises(ValueError, match=message):
        table_rows(text)
