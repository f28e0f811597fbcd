# MTBF table for an integrator's chip
import numbers
import tomllib
from pathlib import Path

from . import libread, mtbf

LIBRARY = "lib/oxsyncsheet__{corner}.lib"
MOST_STAGES = 16

TOP_KEYS = {"chip", "target_years", "product", "domain"}
PRODUCT_KEYS = {"chips", "products"}
DOMAIN_KEYS = {"name", "clock_mhz", "data_mhz", "chains", "stages", "cell", "corner"}


def _fail(path, where, problem):
    return mtbf.MtbfError(f"{path}: {where} {problem}")


def _keys(path, where, table, allowed, required):
    if not isinstance(table, dict):
        raise _fail(path, where, "is not a table")
    unknown = sorted(set(table) - allowed)
    if unknown:
        raise _fail(path, where, f"has unknown keys {', '.join(unknown)} (allowed: {', '.join(sorted(allowed))})")
    missing = sorted(required - set(table))
    if missing:
        raise _fail(path, where, f"has no {', '.join(missing)}")


def _real(path, where, key, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise _fail(path, where, f"gives {key} = {value!r}, not a number")
    return float(value)


def _whole(path, where, key, value):
    if isinstance(value, bool) or not isinstance(value, int):
        raise _fail(path, where, f"gives {key} = {value!r}, not a whole number")
    return value


def _text(path, where, key, value):
    if not isinstance(value, str) or not value:
        raise _fail(path, where, f"gives {key} = {value!r}, not a name")
    return value


def read_input(path):
    """The integrator's chip: clock domains, a target and an optional product."""
    path = Path(path)
    if not path.is_file():
        raise mtbf.MtbfError(f"the input file {path} is missing")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise mtbf.MtbfError(f"{path} is not valid TOML: {error}") from None

    _keys(path, "the file", data, TOP_KEYS, {"target_years", "domain"})
    chip = {"name": _text(path, "the file", "chip", data.get("chip", path.stem)),
            "target_years": _real(path, "the file", "target_years", data["target_years"])}
    if not chip["target_years"] > 0 or chip["target_years"] == float("inf"):
        raise _fail(path, "the file", f"gives target_years = {chip['target_years']!r}, which must be above zero and finite")

    # product use and fleet
    chip["product"] = None
    if "product" in data:
        _keys(path, "[product]", data["product"], PRODUCT_KEYS, PRODUCT_KEYS)
        chip["product"] = {key: _whole(path, "[product]", key, data["product"][key]) for key in sorted(PRODUCT_KEYS)}

    # clock domains
    domains = data["domain"]
    if not isinstance(domains, list) or not domains:
        raise _fail(path, "the file", "lists no [[domain]]")
    chip["domains"] = []
    for place, entry in enumerate(domains):
        where = f"[[domain]] {place + 1}"
        _keys(path, where, entry, DOMAIN_KEYS, DOMAIN_KEYS)
        where = f"domain '{_text(path, where, 'name', entry['name'])}'"
        chip["domains"].append({
            "name": entry["name"],
            "clock_hz": _real(path, where, "clock_mhz", entry["clock_mhz"]) * 1e6,
            "data_hz": _real(path, where, "data_mhz", entry["data_mhz"]) * 1e6,
            "chains": _whole(path, where, "chains", entry["chains"]),
            "stages": _whole(path, where, "stages", entry["stages"]),
            "cell": _text(path, where, "cell", entry["cell"]),
            "corner": _text(path, where, "corner", entry["corner"]),
        })
    names = [domain["name"] for domain in chip["domains"]]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise _fail(path, "the file", f"names domain {', '.join(repeated)} more than once")
    return chip


def load_stages(chip, library=LIBRARY):
    """One stage model per cell and corner, from the written Liberty of that corner."""
    stages = {}
    for domain in chip["domains"]:
        key = (domain["cell"], domain["corner"])
        if key in stages:
            continue
        path = Path(library.format(corner=domain["corner"]))
        written = libread.read(path)
        if written["name"] != f"oxsyncsheet__{domain['corner']}":
            raise libread.LibertyError(f"domain '{domain['name']}': {path} is the library {written['name']}, "
                                       f"not oxsyncsheet__{domain['corner']}")
        stages[key] = mtbf.stage_from_liberty(written, domain["cell"], domain["corner"])
    return stages


def _domain(domain, stage, stages):
    """The chain and domain figures of one domain at a number of stages."""
    name = f"domain '{domain['name']}'"
    chain = mtbf.chain(name, domain["clock_hz"], domain["data_hz"], stages, stage)
    return chain, mtbf.domain(name, [(chain, domain["chains"])])


def evaluate(chip, stages):
    """Chain, domain, chip, product and fleet figures, with the least stages of each domain."""
    # equal share of the chip's failure rate for each domain
    share = chip["target_years"] * len(chip["domains"])
    rows = []
    for domain in chip["domains"]:
        stage = stages[(domain["cell"], domain["corner"])]
        chain, figure = _domain(domain, stage, domain["stages"])
        least = mtbf.least_stages(f"domain '{domain['name']}'", domain["clock_hz"], domain["data_hz"], domain["chains"],
                                  stage, share, MOST_STAGES)
        rows.append({"domain": domain, "stage": stage, "chain": chain, "figure": figure, "least": least})

    result = {"rows": rows, "chip": mtbf.chip(chip["name"], [row["figure"] for row in rows])}

    # chip with every domain at its least stages
    result["at_least"] = None
    if all(row["least"] is not None for row in rows):
        parts = [_domain(row["domain"], row["stage"], row["least"])[1] for row in rows]
        result["at_least"] = mtbf.chip(chip["name"], parts)

    product = chip["product"]
    result["product"] = result["fleet"] = None
    if product:
        result["product"] = mtbf.product("product", [(result["chip"], product["chips"])])
        result["fleet"] = mtbf.fleet("fleet", result["product"], product["products"])
    return result


def _years(log10_years):
    return mtbf.power_of_ten(log10_years)


def _table(header, lines):
    widths = [max(len(str(line[column])) for line in [header] + lines) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    out = [rule, "  ".join(str(text).ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    out += ["  ".join(str(text).ljust(width) for text, width in zip(line, widths)).rstrip() for line in lines]
    out.append(rule)
    return out


def render(chip, result, library=LIBRARY):
    lines = [f"MTBF of chip {chip['name']}, in years of 365.25 days, target {chip['target_years']:g} years", ""]

    # stage figures
    header = ["cell", "corner", "data", "tau fit (ps)", "tau Q (ps)", "release master (ps)", "release slave (ps)",
              "tau used (ps)", "Tw used (ps)", "tco (ps)", "setup (ps)"]
    body = []
    seen = set()
    for row in result["rows"]:
        stage = row["stage"]
        if (stage.cell, stage.corner) in seen:
            continue
        seen.add((stage.cell, stage.corner))
        for edge in mtbf.EDGES:
            figures = stage.edge(edge)
            slave = "none" if figures.release_slave is None else f"{figures.release_slave * 1e12:.2f}"
            body.append([stage.cell, stage.corner, edge, f"{figures.fitted_tau * 1e12:.2f}", f"{figures.q_tau * 1e12:.2f}",
                         f"{figures.release_master * 1e12:.2f}", slave, f"{stage.tau(edge) * 1e12:.2f}",
                         f"{figures.tw * 1e12:.3f}", f"{figures.tco * 1e12:.1f}", f"{figures.setup * 1e12:.1f}"])
    lines += ["Stage figures, read from " + ", ".join(sorted({library.format(corner=corner) for _, corner in seen})), ""]
    lines += _table(header, body) + [""]

    # domains and chip
    header = ["domain", "clock (MHz)", "data (MHz)", "cell", "chains", "stages", "slack rise/fall (ps)",
              "chain MTBF", "domain MTBF", "traditional", "least stages"]
    body = []
    for row in result["rows"]:
        domain, stage = row["domain"], row["stage"]
        slack = "/".join(f"{stage.slack(edge, domain['clock_hz']) * 1e12:.0f}" for edge in mtbf.EDGES)
        least = row["least"] if row["least"] is not None else f"over {MOST_STAGES}"
        body.append([domain["name"], f"{domain['clock_hz'] / 1e6:g}", f"{domain['data_hz'] / 1e6:g}", stage.cell.split("__")[-1],
                     domain["chains"], domain["stages"], slack, _years(row["chain"].log10_years),
                     _years(row["figure"].log10_years), _years(row["figure"].traditional_log10_years), least])
    figure = result["chip"]
    body.append(["chip", "", "", "", figure.chains, "", "", "", _years(figure.log10_years),
                 _years(figure.traditional_log10_years), ""])
    lines += _table(header, body)

    # least stages
    count = len(result["rows"])
    lines.append("")
    lines.append(f"Least stages give each of the {count} domains an equal share of the chip's failure rate, "
                 f"so each domain must reach {chip['target_years'] * count:g} years.")
    if result["at_least"] is None:
        lines.append(f"A domain needs more than {MOST_STAGES} stages, so the target cannot be met.")
    else:
        lines.append(f"With every domain at its least stages the chip MTBF is {_years(result['at_least'].log10_years)} years.")

    # product and fleet
    if result["product"] is not None:
        product = chip["product"]
        lines.append("")
        lines += _table(["figure", "chips", "MTBF", "traditional"], [
            [f"product ({product['chips']} of this chip)", product["chips"], _years(result["product"].log10_years),
             _years(result["product"].traditional_log10_years)],
            [f"fleet of {product['products']} products", product["chips"] * product["products"],
             _years(result["fleet"].log10_years), _years(result["fleet"].traditional_log10_years)],
        ])
    return "\n".join(lines) + "\n"


def run(path, library=LIBRARY):
    chip = read_input(path)
    result = evaluate(chip, load_stages(chip, library))
    return render(chip, result, library)
