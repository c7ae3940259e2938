import math
import pathlib
import subprocess

import pytest
from liberty.parser import parse_liberty

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "small_result.tcl"
SCAN_CASE = ROOT / "tests" / "cases" / "small_scan_result.tcl"
LIBS = sorted((ROOT / "lib").glob("*.lib"))

TABLES = {
    "cell_rise", "cell_fall", "rise_transition", "fall_transition",
    "rise_constraint", "fall_constraint", "rise_power", "fall_power",
}


# HELPERS

def cells_of(library):
    return {cell.args[0]: cell for cell in library.get_groups("cell")}


def pins_of(cell):
    return {pin.args[0]: pin for pin in cell.get_groups("pin")}


def flat(array):
    return [float(x) for x in array.flatten()]


def timing(pin, related, kind):
    found = [t for t in pin.get_groups("timing")
             if t["related_pin"] == related and t["timing_type"] == kind]
    assert len(found) == 1, f"{len(found)} {kind} groups related to {related}"
    return found[0]


def shape(table):
    values = table.get_array("values")
    return values.shape if values.shape[0] > 1 else (values.shape[1],)


def walk(group):
    yield group
    for child in group.groups:
        yield from walk(child)


def check_table(table, templates):
    assert table.args and table.args[0] in templates, \
        f"{table.group_name} uses an unknown template {table.args}"
    values = table.get_array("values")
    index_1 = flat(table.get_array("index_1"))
    assert all(a < b for a, b in zip(index_1, index_1[1:])), f"index_1 {index_1} not increasing"
    if table.get("index_2") is not None:
        index_2 = flat(table.get_array("index_2"))
        assert all(a < b for a, b in zip(index_2, index_2[1:])), f"index_2 {index_2} not increasing"
        assert values.shape == (len(index_1), len(index_2))
    else:
        assert values.shape == (1, len(index_1))
    assert all(math.isfinite(v) for v in flat(values))


# CHECKS OF ONE LIBRARY

def check_library(library, delay, constraint):
    assert library.group_name == "library"
    assert library["delay_model"] == "table_lookup"
    assert library["time_unit"] == "1ns"
    assert library["voltage_unit"] == "1V"
    assert library["leakage_power_unit"] == "1nW"
    assert library["default_operating_conditions"] == library.args[0]
    voltages = {name: value for name, value in library.get_attributes("voltage_map")}
    assert voltages == {"VDD": library["nom_voltage"], "VSS": 0}
    conditions = library.get_group("operating_conditions", library.args[0])
    assert conditions["voltage"] == library["nom_voltage"]

    templates = {t.args[0] for kind in ("lu_table_template", "power_lut_template")
                 for t in library.get_groups(kind)}
    count = 0
    for group in walk(library):
        if group.group_name in TABLES:
            check_table(group, templates)
            count += 1
    assert count > 0

    cells = cells_of(library)
    assert {"INV_X1", "TAP", "DFFR_X1"} <= set(cells)
    for cell in cells.values():
        pg = {pin.args[0]: pin["pg_type"] for pin in cell.get_groups("pg_pin")}
        assert pg == {"VDD": "primary_power", "VSS": "primary_ground"}
        for pin in cell.get_groups("pin"):
            assert pin["related_power_pin"] == "VDD"
            assert pin["related_ground_pin"] == "VSS"

    check_inverter(cells["INV_X1"], delay)
    check_tap(cells["TAP"])
    check_flop(cells["DFFR_X1"], delay, constraint)


def check_inverter(cell, delay):
    pins = pins_of(cell)
    assert set(pins) == {"A", "Y"}
    assert pins["A"]["direction"] == "input"
    assert pins["A"]["capacitance"] > 0
    assert pins["Y"]["direction"] == "output"
    assert pins["Y"]["function"] == "!A"
    arc = timing(pins["Y"], "A", "combinational")
    assert arc["timing_sense"] == "negative_unate"
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        assert shape(arc.get_group(name)) == delay
    power = [p for p in pins["Y"].get_groups("internal_power") if p["related_pin"] == "A"]
    assert len(power) == 1
    assert shape(power[0].get_group("rise_power")) == delay
    assert len(cell.get_groups("leakage_power")) == 2
    assert cell["cell_leakage_power"] > 0


def check_tap(cell):
    assert cell.get_groups("pin") == []
    assert cell["dont_use"] == "true"
    assert cell["dont_touch"] == "true"
    assert cell["cell_leakage_power"] == 0
    assert cell["area"] > 0


def check_flop(cell, delay, constraint):
    pins = pins_of(cell)
    assert set(pins) == {"CLK", "D", "RESET_B", "Q"}
    assert pins["CLK"]["clock"] == "true"
    ff = cell.get_groups("ff")
    assert len(ff) == 1 and ff[0].args == ["IQ", "IQN"]
    assert ff[0]["clocked_on"] == "CLK"
    assert ff[0]["next_state"] == "D"
    assert ff[0]["clear"] == "!RESET_B"
    assert pins["Q"]["function"] == "IQ"

    # Clock to Q and clear
    clock = timing(pins["Q"], "CLK", "rising_edge")
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        assert shape(clock.get_group(name)) == delay
    clear = timing(pins["Q"], "RESET_B", "clear")
    assert clear["timing_sense"] == "positive_unate"
    assert shape(clear.get_group("cell_fall")) == delay
    assert clear.get_groups("cell_rise") == []

    # Constraints carry no timing_sense
    for pin, kinds in (("D", ("setup_rising", "hold_rising")),
                       ("RESET_B", ("recovery_rising", "removal_rising"))):
        for kind in kinds:
            check = timing(pins[pin], "CLK", kind)
            assert check.get("timing_sense") is None
            assert shape(check.get_group("rise_constraint")) == constraint
            if pin == "D":
                assert shape(check.get_group("fall_constraint")) == constraint
    width = timing(pins["CLK"], "CLK", "min_pulse_width")
    assert shape(width.get_group("rise_constraint")) == (constraint[1],)
    assert shape(width.get_group("fall_constraint")) == (constraint[1],)
    reset_width = timing(pins["RESET_B"], "RESET_B", "min_pulse_width")
    assert shape(reset_width.get_group("fall_constraint")) == (constraint[1],)

    # Energy and leakage
    power = {p["related_pin"].value: p for p in pins["Q"].get_groups("internal_power")}
    assert set(power) == {"CLK", "RESET_B"}
    assert shape(power["CLK"].get_group("rise_power")) == delay
    assert shape(power["CLK"].get_group("fall_power")) == delay
    assert all(v == 0 for v in flat(power["RESET_B"].get_group("rise_power").get_array("values")))
    clock_power = pins["CLK"].get_groups("internal_power")
    assert clock_power
    for group in clock_power:
        assert shape(group.get_group("rise_power")) == (delay[0],)
        assert shape(group.get_group("fall_power")) == (delay[0],)
    leakage = cell.get_groups("leakage_power")
    assert leakage and all(group.get("when") is not None for group in leakage)
    assert cell["cell_leakage_power"] > 0


def check_select_flop(cell, inputs, next_state, constraint):
    """SDFFR_X1 or EDFFR_X1: every synchronous input has a capacitance and
    setup and hold on both edges; the ff group names the select."""
    pins = pins_of(cell)
    assert set(pins) == {"CLK", "RESET_B", "Q"} | set(inputs)
    ff = cell.get_groups("ff")
    assert len(ff) == 1 and ff[0]["next_state"] == next_state
    assert ff[0]["clear"] == "!RESET_B"
    for name in inputs:
        pin = pins[name]
        assert pin["direction"] == "input"
        assert pin["capacitance"] > 0
        for kind in ("setup_rising", "hold_rising"):
            check = timing(pin, "CLK", kind)
            for table in ("rise_constraint", "fall_constraint"):
                assert shape(check.get_group(table)) == constraint
        assert pin.get_groups("internal_power"), f"{name} has no internal_power"


def write_case(case, variable, path):
    script = "\n".join([
        f"lappend auto_path {{{ROOT / 'tcl'}}}",
        "package require ebbs",
        f"source {{{case}}}",
        f"::ebbs::liberty::write ${variable} {{{path}}} "
        f"{{Generated by tests/test_liberty.py from tests/cases/{case.name}; do not edit.}}",
    ])
    subprocess.run(["tclsh"], input=script, text=True, check=True)
    return path


# THE SMALL CASE, WRITTEN BY THE TCL WRITER

@pytest.fixture
def case_library(tmp_path):
    return write_case(CASE, "result", tmp_path / "ebbs_small_1p20V_25C.lib")


@pytest.fixture
def scan_library(tmp_path):
    return write_case(SCAN_CASE, "scanResult", tmp_path / "ebbs_scan_1p20V_25C.lib")


def test_case_library(case_library):
    library = parse_liberty(case_library.read_text())
    check_library(library, delay=(2, 2), constraint=(2, 2))


def test_case_values(case_library):
    library = parse_liberty(case_library.read_text())
    q = pins_of(cells_of(library)["DFFR_X1"])["Q"]
    rise = timing(q, "CLK", "rising_edge").get_group("cell_rise")
    assert flat(rise.get_array("values")) == [0.101, 0.121, 0.141, 0.161]
    d = pins_of(cells_of(library)["DFFR_X1"])["D"]
    hold = timing(d, "CLK", "hold_rising").get_group("fall_constraint")
    assert flat(hold.get_array("values")) == [-0.021, -0.022, -0.023, -0.024]


def test_case_checks_bite(case_library):
    library = parse_liberty(case_library.read_text())
    with pytest.raises(AssertionError):
        check_library(library, delay=(6, 7), constraint=(3, 3))


def test_scan_case(scan_library):
    library = parse_liberty(scan_library.read_text())
    check_library(library, delay=(2, 2), constraint=(2, 2))
    cells = cells_of(library)
    check_select_flop(cells["SDFFR_X1"], ("D", "SCD", "SCE"), "(SCE&SCD)|(!SCE&D)", (2, 2))
    check_select_flop(cells["EDFFR_X1"], ("D", "DE"), "(DE&D)|(!DE&IQ)", (2, 2))


def test_scan_case_values(scan_library):
    sce = pins_of(cells_of(parse_liberty(scan_library.read_text()))["SDFFR_X1"])["SCE"]
    setup = timing(sce, "CLK", "setup_rising").get_group("fall_constraint")
    assert flat(setup.get_array("values")) == [0.035, 0.036, 0.037, 0.038]


def test_scan_checks_bite(scan_library):
    text = scan_library.read_text()
    cut = text.replace("timing_type : hold_rising;", "timing_type : setup_falling;")
    cells = cells_of(parse_liberty(cut))
    with pytest.raises(AssertionError):
        check_select_flop(cells["EDFFR_X1"], ("D", "DE"), "(DE&D)|(!DE&IQ)", (2, 2))


def test_garbled_case_is_refused():
    with pytest.raises(Exception):
        parse_liberty((ROOT / "tests" / "cases" / "garbled.lib").read_text())


# THE COMMITTED LIBRARIES
# An empty lib/ is a failure, not a skip.

@pytest.mark.parametrize("path", LIBS or [None], ids=lambda p: p.name if p else "none")
def test_committed_library(path):
    assert path is not None, "lib/ holds no Liberty file"
    text = path.read_text()
    assert text.startswith("/* Generated by ")
    library = parse_liberty(text)
    assert library.args[0] == path.stem
    check_library(library, delay=(6, 7), constraint=(3, 3))
