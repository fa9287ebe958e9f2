# ------------------------------------------------------------------------------
# test_margins.py   margin table from two runs' values
# ------------------------------------------------------------------------------

import pytest

from benches.margins import MarginError, margin, read_values, table, worst

LOW  = {"name": "range_low", "about": "", "unit": "GHz", "min": None, "max": 2.5, "stretch": False}
BOTH = {"name": "spe", "about": "", "unit": "ps", "min": -15, "max": 15, "stretch": False}
FREE = {"name": "span", "about": "", "unit": "", "min": None, "max": None, "stretch": True}


def write(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("value, expected", [(0.9, 1.6), (3.0, -0.5)])
def test_margin_to_a_maximum(value, expected):
    assert margin(LOW, value) == pytest.approx(expected)


@pytest.mark.parametrize("values", [[-12.0, 4.0], [4.0, -12.0]])
def test_worst_takes_the_nearer_limit_in_either_order(values):
    value, distance = worst(BOTH, values)
    assert value == -12.0
    assert distance == pytest.approx(3.0)


def test_worst_of_a_row_without_limit_is_its_range():
    assert worst(FREE, [9.5, 8.5]) == ((8.5, 9.5), None)


def test_table_leaves_out_corners_the_row_does_not_name(tmp_path):
    row = dict(LOW, corners=["tt"])
    values = read_values(write(tmp_path / "one.csv", ["range_low,tt,0.8,GHz,schematic"]))
    text = table([row], values, values, corners=("tt", "ss"))
    assert "| 0.8 / 0.8 (1.7 / 1.7) | not a corner of the row |" in text


def test_stretch_row_with_a_bound_says_so():
    row = dict(LOW, stretch=True)
    assert "at most 2.5, stretch" in table([row], {}, {}, corners=("tt",))


def test_table_reads_each_corner_and_temperature(tmp_path):
    single = read_values(write(tmp_path / "one.csv", [
        "range_low,tt temp=0,0.82,GHz,schematic", "range_low,tt temp=100,0.91,GHz,schematic"]))
    double = read_values(write(tmp_path / "two.csv", [
        "range_low,tt temp=0,0.85,GHz,schematic", "range_low,tt temp=100,0.95,GHz,schematic"]))
    text = table([LOW], single, double, corners=("tt", "ss"))
    assert "| range_low | GHz | at most 2.5 | 0.91 / 0.95 (1.59 / 1.55) | not run / not run |" in text


@pytest.mark.parametrize("line", ["range_low,tt,abc,GHz,schematic", "range_low,,0.8,GHz,schematic",
                                  "range_low,tt,nan,GHz,schematic"])
def test_garbled_values_fail(tmp_path, line):
    with pytest.raises(MarginError):
        read_values(write(tmp_path / "bad.csv", [line]))


def test_missing_values_fail(tmp_path):
    with pytest.raises(MarginError):
        read_values(tmp_path / "absent.csv")
