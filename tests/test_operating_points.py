# Shipped operating points
import re
import shutil
from pathlib import Path

import pytest

from oxsyncsheet import kit
from oxsyncsheet.kit import KitError, read_operating_point

CASES = Path(__file__).resolve().parent / "cases"

SHIPPED = {
    "tt": ["tt_025C_1v80", "tt_100C_1v80"],
    "ss": ["ss_n40C_1v28", "ss_n40C_1v35", "ss_n40C_1v40", "ss_100C_1v40", "ss_n40C_1v44",
           "ss_n40C_1v60", "ss_100C_1v60", "ss_n40C_1v76"],
    "ff": ["ff_n40C_1v56", "ff_n40C_1v65", "ff_100C_1v65", "ff_n40C_1v76", "ff_n40C_1v95", "ff_100C_1v95"],
}


def header(name, voltage, temperature, nom_voltage=None, nom_temperature=None):
    nom_voltage = voltage if nom_voltage is None else nom_voltage
    nom_temperature = temperature if nom_temperature is None else nom_temperature
    return (f'library ("{name}") {{\n'
            f'    operating_conditions ("{name}") {{\n'
            f"        voltage : {voltage};\n"
            f"        process : 1.0;\n"
            f"        temperature : {temperature};\n"
            f"    }}\n"
            f"    nom_voltage : {nom_voltage};\n"
            f"    nom_temperature : {nom_temperature};\n"
            f"    cell (x) {{\n")


def fake_kit(root, files):
    folder = root / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    folder.mkdir(parents=True)
    for name, text in files.items():
        (folder / f"sky130_fd_sc_hd__{name}.lib").write_text(text)
    return kit.Kit(root=root)


def test_installed_kit_ships_sixteen_points():
    points = kit.Kit().shipped_points()
    print(f"{len(points)} shipped points: {', '.join(point.name for point in points)}")
    assert len(points) == 16
    for process, names in SHIPPED.items():
        assert [point.name for point in points if point.process == process] == names
    for point in points:
        assert kit.parse_corner(point.name) == point


def test_good_header():
    point = read_operating_point(CASES / "header_good.lib")
    assert point == {"name": "ss_n40C_1v28", "process": "ss", "voltage": 1.28, "temperature": -40.0,
                     "nom_voltage": 1.28, "nom_temperature": -40.0, "file": str(CASES / "header_good.lib")}


def test_reading_stops_at_the_first_cell(tmp_path):
    path = tmp_path / "header.lib"
    path.write_text((CASES / "header_good.lib").read_text() + "    nom_voltage : garbled;\n    operating_conditions (\"tt_025C_1v80\") {\n")
    assert read_operating_point(path)["voltage"] == 1.28


@pytest.mark.parametrize("case, message", [
    ("header_missing_nom_voltage", "has no nom_voltage"),
    ("header_garbled_temperature", "temperature as '25.0O0000000', not a number"),
    ("header_no_operating_conditions", "has no operating_conditions group"),
    ("header_disagreeing_voltage", "voltage 1.76 against nom_voltage 1.65"),
])
def test_bad_header_is_refused(case, message):
    path = CASES / f"{case}.lib"
    with pytest.raises(KitError, match=re.escape(message)) as raised:
        read_operating_point(path)
    print(raised.value)
    assert str(path) in str(raised.value)


def test_group_name_that_is_no_corner_is_refused(tmp_path):
    path = tmp_path / "header.lib"
    path.write_text(header("typical", 1.8, 25.0))
    with pytest.raises(KitError, match="'typical', not a corner name"):
        read_operating_point(path)


@pytest.mark.parametrize("text", ["nan", "inf", '"1.8"x'])
def test_value_that_is_no_number_is_refused(tmp_path, text):
    path = tmp_path / "header.lib"
    path.write_text(header("tt_025C_1v80", 1.8, 25.0, nom_voltage=text))
    with pytest.raises(KitError, match="nom_voltage as .*, not a number"):
        read_operating_point(path)


def test_twice_given_key_is_refused(tmp_path):
    path = tmp_path / "header.lib"
    path.write_text(header("tt_025C_1v80", 1.8, 25.0).replace("    cell (x)", "    nom_voltage : 1.8;\n    cell (x)"))
    with pytest.raises(KitError, match="gives nom_voltage 2 times"):
        read_operating_point(path)


# The name's own values are compared within 1e-9, on both sides.
@pytest.mark.parametrize("offset, passes", [(0.9e-9, True), (-0.9e-9, True), (1.1e-9, False), (-1.1e-9, False)])
def test_temperature_against_the_name(tmp_path, offset, passes):
    path = tmp_path / "header.lib"
    temperature = repr(-40.0 + offset)
    path.write_text(header("ss_n40C_1v60", 1.6, temperature))
    if passes:
        assert read_operating_point(path)["temperature"] == pytest.approx(-40.0, rel=0, abs=1e-9)
    else:
        with pytest.raises(KitError, match=f"temperature {re.escape(temperature)} against the temperature of ss_n40C_1v60 -40.0"):
            read_operating_point(path)


@pytest.mark.parametrize("voltage, nominal", [(1.6, 1.61), (1.61, 1.6)])
def test_voltage_against_nom_voltage(tmp_path, voltage, nominal):
    path = tmp_path / "header.lib"
    path.write_text(header("ss_n40C_1v60", voltage, -40.0, nom_voltage=nominal))
    with pytest.raises(KitError, match=f"voltage {voltage} against nom_voltage {nominal}"):
        read_operating_point(path)


def test_repeated_point_is_kept_once(tmp_path):
    library = fake_kit(tmp_path, {
        "ss_n40C_1v60": header("ss_n40C_1v60", 1.6, -40.0),
        "ss_n40C_1v60_ccsnoise": header("ss_n40C_1v60", "1.6000000000", "-40.000000000"),
        "tt_025C_1v80": header("tt_025C_1v80", 1.8, 25.0),
    })
    assert [point.name for point in library.shipped_points()] == ["ss_n40C_1v60", "tt_025C_1v80"]


def test_repeated_point_that_disagrees_is_refused(tmp_path):
    library = fake_kit(tmp_path, {
        "ss_n40C_1v60": header("ss_n40C_1v60", 1.6, -40.0),
        "ss_n40C_1v60_ccsnoise": header("ss_n40C_1v60", 1.6000000005, -40.0),
    })
    with pytest.raises(KitError, match="ss_n40C_1v60.lib and .*ss_n40C_1v60_ccsnoise.lib disagree on ss_n40C_1v60"):
        library.shipped_points()


def test_file_named_for_another_point_is_refused(tmp_path):
    library = fake_kit(tmp_path, {"ss_n40C_1v60": header("ss_n40C_1v76", 1.76, -40.0)})
    with pytest.raises(KitError, match="ss_n40C_1v76, which its file name does not give"):
        library.shipped_points()


def test_bad_header_in_the_kit_is_refused(tmp_path):
    library = fake_kit(tmp_path, {"tt_025C_1v80": header("tt_025C_1v80", 1.8, 25.0)})
    shutil.copy(CASES / "header_missing_nom_voltage.lib", library.liberty_folder() / "sky130_fd_sc_hd__ff_100C_1v65.lib")
    with pytest.raises(KitError, match="ff_100C_1v65.lib has no nom_voltage"):
        library.shipped_points()


def test_kit_without_liberty_is_refused(tmp_path):
    library = fake_kit(tmp_path, {})
    with pytest.raises(KitError, match="holds no tt, ss or ff Liberty file"):
        library.shipped_points()
