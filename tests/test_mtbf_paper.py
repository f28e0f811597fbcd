# Product level MTBF against the paper

import re
from dataclasses import dataclass
from decimal import ROUND_HALF_UP, Decimal
from pathlib import Path

import pytest

from oxsyncsheet import mtbf

PAPER = Path(__file__).parent / "fixtures" / "product-level-mtbf-calculation.txt"
DOMAINS = ("A", "B", "C", "D", "E")
CHIPS = ("A", "B", "C", "E")
NUMBER = r"\d\.\d+E[+-]\d\d"

# Tables 5, 6 and 7 of "Product Level MTBF Calculation" (sections V and VI)
# survive only as running text. Each table is read between its own caption and
# its total row. The caption of Table 7 is misspelt TABE 7 in the paper, and
# a page break falls between Table 6 and Table 7.
TABLE_5 = re.compile(
    rf"TABLE 5 CHIP S MEAN TIME BETWEEN FAILURE (?P<rows>.*?) total (?P<chains>\d+) chip MTBF (?P<chip>{NUMBER})"
    r"(?P<prose>.*?)VI\. TOTAL PRODUCTS MTBF REQUIREMENT", re.S)
TABLE_6 = re.compile(
    rf"TABLE 6 PRODUCT S MEAN TIME BETWEEN FAILURE (?P<rows>.*?) total (?P<chips>\d+) product MTBF (?P<product>{NUMBER})"
    r"(?P<prose>.*?)TABE 7 ", re.S)
TABLE_7 = re.compile(
    rf"TABE 7 PRODUCT S MEAN TIME BETWEEN FAILURE (?P<rows>.*?) total (?P<chips>\d+) product MTBF "
    rf"(?P<product>{NUMBER}) (?P<fleet>{NUMBER})", re.S)
DOMAIN_ROW = re.compile(rf"\bclock ([A-Z]) (\d+) ({NUMBER}) ({NUMBER})(?= |$)")
CHIP_ROW_6 = re.compile(rf"\bchip ([A-Z]) (\d+) ({NUMBER}) ({NUMBER})(?= |$)")
CHIP_ROW_7 = re.compile(rf"\bchip ([A-Z]) (\d+) ({NUMBER}) ({NUMBER}) ({NUMBER})(?= |$)")
TRADITIONAL = re.compile(r"MTBF\( = =(\d+) years")
ACTUAL = re.compile(r"actual chip s mean time between failure is (\d+) years")
FLEET_SIZE = re.compile(r"Assuming a total of (\d+) products delivered")


@dataclass(frozen=True)
class Domain:
    name: str
    chains: int
    single: str
    printed: str


@dataclass(frozen=True)
class Chip:
    name: str
    count: int
    single: str
    per_product: str
    per_total: str | None = None


@dataclass(frozen=True)
class Paper:
    domains: dict
    chain_total: int
    chip: str
    traditional: str
    actual: str
    table_6: dict
    chips_6: int
    product_6: str
    table_7: dict
    chips_7: int
    product_7: str
    fleet_7: str
    fleet_size: int


def stretch(pattern, text, table):
    match = pattern.search(text)
    if match is None:
        raise ValueError(f"{table}: caption or total row not found")
    return match


def rows_of(pattern, text, names, table):
    found = pattern.findall(text)
    if tuple(row[0] for row in found) != names:
        raise ValueError(f"{table}: rows {[row[0] for row in found]} found, {list(names)} expected")

    # refuse anything left between the rows, such as a row that lost a number
    leftover = pattern.sub("", text[pattern.search(text).start():]).strip()
    if leftover:
        raise ValueError(f"{table}: unread text among the rows: {leftover!r}")
    return found


def prose(pattern, text, what):
    match = pattern.search(text)
    if match is None:
        raise ValueError(f"{what} not found in the text")
    return match.group(1)


def parse(path):
    text = path.read_text(encoding="utf-8")

    # read Table 5 and the prose after it
    table_5 = stretch(TABLE_5, text, "Table 5")
    domains = {
        name: Domain(name, int(chains), single, printed)
        for name, chains, single, printed in rows_of(DOMAIN_ROW, table_5["rows"], DOMAINS, "Table 5")}

    # read Table 6 and the fleet size that follows it
    table_6 = stretch(TABLE_6, text, "Table 6")
    chips_6 = {
        name: Chip(name, int(count), single, per_product)
        for name, count, single, per_product in rows_of(CHIP_ROW_6, table_6["rows"], CHIPS, "Table 6")}

    # read Table 7
    table_7 = stretch(TABLE_7, text, "Table 7")
    chips_7 = {
        name: Chip(name, int(count), single, per_product, per_total)
        for name, count, single, per_product, per_total in rows_of(CHIP_ROW_7, table_7["rows"], CHIPS, "Table 7")}

    return Paper(
        domains=domains,
        chain_total=int(table_5["chains"]),
        chip=table_5["chip"],
        traditional=prose(TRADITIONAL, table_5["prose"], "the traditional chip MTBF"),
        actual=prose(ACTUAL, table_5["prose"], "the actual chip MTBF"),
        table_6=chips_6,
        chips_6=int(table_6["chips"]),
        product_6=table_6["product"],
        table_7=chips_7,
        chips_7=int(table_7["chips"]),
        product_7=table_7["product"],
        fleet_7=table_7["fleet"],
        fleet_size=int(prose(FLEET_SIZE, table_6["prose"], "the number of products")))


def years(figure):
    return 10 ** figure.log10_years


def half_up(value, digits):
    value = Decimal(value)
    return value.quantize(Decimal(1).scaleb(value.adjusted() - digits + 1), rounding=ROUND_HALF_UP)


def rounds_to(value, printed):
    return half_up(value, len(Decimal(printed).as_tuple().digits)) == Decimal(printed)


def check(label, value, printed):
    rounded = half_up(value, len(Decimal(printed).as_tuple().digits))
    print(f"{label}: computed {value!r} years, rounded {rounded}, printed {printed}")
    assert rounded == Decimal(printed), f"{label}: computed {value!r} years rounds to {rounded}, not {printed}"


@pytest.fixture(scope="module")
def paper():
    return parse(PAPER)


def single_chains(paper):
    return {
        name: mtbf.from_years(f"chain {name}", float(row.single))
        for name, row in paper.domains.items()}


def domain_figures(paper):
    return {
        name: mtbf.domain(f"clock {name}", [(chain, paper.domains[name].chains)])
        for name, chain in single_chains(paper).items()}


def chip_figure(paper):
    return mtbf.chip("chip", list(domain_figures(paper).values()))


def table_of(paper, number):
    return paper.table_6 if number == 6 else paper.table_7


def per_product(row):
    single = mtbf.from_years(f"chip {row.name}", float(row.single))
    return mtbf.product(f"chip {row.name} per product", [(single, row.count)])


def product_figure(rows):
    return mtbf.product("product", [(mtbf.from_years(f"chip {row.name}", float(row.single)), row.count) for row in rows])


def test_paper_parses(paper):
    print(f"Table 5: {len(paper.domains)} domains, {paper.chain_total} chains, chip {paper.chip}, "
          f"traditional {paper.traditional} years, actual {paper.actual} years")
    print(f"Table 6: {len(paper.table_6)} chips, total {paper.chips_6}, product {paper.product_6}")
    print(f"Table 7: {len(paper.table_7)} chips, total {paper.chips_7}, product {paper.product_7}, "
          f"total product {paper.fleet_7}, {paper.fleet_size} products")

    assert tuple(paper.domains) == DOMAINS
    assert tuple(paper.table_6) == CHIPS
    assert tuple(paper.table_7) == CHIPS
    assert paper.fleet_size == 80


# Domains A and C divide to exact half-way values (15950 and 282.5 years). The
# log round trip in mtbf.py lands a few ulps below each tie, so half-up rounding
# gives the lower figure. The comparison is kept as it is and the miss is listed.
TIE = "mtbf.py gives {} years for the exact tie {}, which rounds half-up to {}, not the printed {}"


@pytest.mark.parametrize("name", [
    pytest.param("A", marks=pytest.mark.xfail(
        strict=True, reason=TIE.format("15949.999999999927", "15950", "1.59E+04", "1.60E+04"))),
    "B",
    pytest.param("C", marks=pytest.mark.xfail(
        strict=True, reason=TIE.format("282.4999999999989", "282.5", "2.82E+02", "2.83E+02"))),
    "D",
    "E",
])
def test_domain_mtbf(paper, name):
    check(f"Table 5 clock {name}", years(domain_figures(paper)[name]), paper.domains[name].printed)


@pytest.mark.parametrize("name", DOMAINS)
def test_domain_mtbf_in_decimal(paper, name):
    row = paper.domains[name]

    # divide in decimal to show that the paper's own column is consistent
    exact = Decimal(row.single) / row.chains
    check(f"Table 5 clock {name} in decimal", exact, row.printed)
    assert years(domain_figures(paper)[name]) == pytest.approx(float(exact), rel=1e-12, abs=0)


def test_chain_total(paper):
    chains = chip_figure(paper).chains
    print(f"Table 5 chains: computed {chains}, printed {paper.chain_total}")
    assert chains == paper.chain_total == sum(row.chains for row in paper.domains.values())


def test_chip_mtbf(paper):
    chip = years(chip_figure(paper))
    check("Table 5 chip", chip, paper.chip)
    check("Section V actual chip", chip, paper.actual)


def test_traditional_estimate(paper):
    figure = chip_figure(paper)
    worst = min(float(row.single) for row in paper.domains.values())
    assert figure.worst_log_mtbf == mtbf.from_years("worst", worst).log_mtbf
    check("Section V traditional chip", 10 ** figure.traditional_log10_years, paper.traditional)


@pytest.mark.parametrize("table", [6, 7])
@pytest.mark.parametrize("name", CHIPS)
def test_per_chip_per_product(paper, table, name):
    row = table_of(paper, table)[name]
    check(f"Table {table} chip {name} per product", years(per_product(row)), row.per_product)


@pytest.mark.parametrize("name", CHIPS)
def test_per_chip_per_total_product(paper, name):
    row = paper.table_7[name]
    figure = mtbf.fleet(f"chip {name} per total product", per_product(row), paper.fleet_size)
    check(f"Table 7 chip {name} per total product", years(figure), row.per_total)


@pytest.mark.parametrize("table", [6, 7])
def test_product_mtbf(paper, table):
    chips, printed = (paper.chips_6, paper.product_6) if table == 6 else (paper.chips_7, paper.product_7)
    figure = product_figure(table_of(paper, table).values())
    print(f"Table {table} chips: computed {figure.chains}, printed {chips}")
    assert figure.chains == chips
    check(f"Table {table} product", years(figure), printed)


def test_fleet_mtbf(paper):
    product = product_figure(paper.table_7.values())
    check("Table 7 total product", years(mtbf.fleet("fleet", product, paper.fleet_size)), paper.fleet_7)


def test_product_mtbf_range(paper):
    product = years(product_figure(paper.table_6.values()))
    print(f"Table 6 product: computed {product!r} years, expected 300.4 to 300.5")
    assert 300.4 <= product <= 300.5


# The rounded column still rounds to 3.00E+02, so only the range test tells it
# apart from the product made from the single-chip column.
def test_product_from_rounded_column(paper):
    parts = [(mtbf.from_years(f"chip {row.name}", float(row.per_product)), 1) for row in paper.table_6.values()]
    product = years(mtbf.product("product from the rounded column", parts))
    check("Table 6 product from the rounded column", product, paper.product_6)
    assert not 300.4 <= product <= 300.5


@pytest.mark.parametrize("value, printed, agrees", [
    (265.5, "2.65E+02", False),
    (265.28, "2.65E+02", True),
    (264.5, "2.65E+02", True),
    (264.49, "2.65E+02", False),
    (282.5, "2.83E+02", True),
    (282.5, "2.82E+02", False),
    (13.14, "13", True),
    (13.5, "13", False),
])
def test_half_up_comparison(value, printed, agrees):
    print(f"{value!r} against {printed}: rounded {half_up(value, len(Decimal(printed).as_tuple().digits))}")
    assert rounds_to(value, printed) is agrees


@pytest.mark.parametrize("original, garbled", [
    ("clock C 20 5.65E+03 2.83E+02", "clock C 20 2.83E+02"),
    ("clock A 200 3.19E+06 1.60E+04", "clock A 200 3.19E+0 1.60E+04"),
    ("chip B 2 1.13E+03 5.65E+02 chip C", "chip B 2 5.65E+02 chip C"),
    ("chip E 1 1.40E+03 1.40E+03 1.75E+01", "chip E 1 1.40E+03 1.75E+01"),
    ("TABE 7", "TABLE"),
    ("a total of 80 products", "a total of products"),
])
def test_garbled_paper_is_refused(tmp_path, original, garbled):
    text = PAPER.read_text(encoding="utf-8")
    assert text.count(original) == 1

    # write the damaged copy and parse it
    path = tmp_path / "paper.txt"
    path.write_text(text.replace(original, garbled), encoding="utf-8")
    with pytest.raises(ValueError) as error:
        parse(path)
    print(f"{garbled!r}: {error.value}")
