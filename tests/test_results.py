# ------------------------------------------------------------------
# test_results.py  README results table from signoff values
# ------------------------------------------------------------------
import pytest

from tatune.results import ResultsError, margin, read_values, table

EDGE = {"name": "edge", "min": 0.96, "max": 1.04, "unit": "MHz"}
NOISE = {"name": "noise", "max": 250, "unit": "uV"}


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def test_two_sided_margin_picks_the_nearer_limit():
    assert margin(1.03, EDGE) == pytest.approx(0.01)
    assert margin(0.97, EDGE) == pytest.approx(0.01)
    assert margin(1.05, EDGE) == pytest.approx(-0.01)


@pytest.mark.parametrize("order", [("tt", "ff_hot"), ("ff_hot", "tt")])
def test_worst_corner_in_both_orders(tmp_path, order):
    rows = {"tt": "1.00", "ff_hot": "1.03"}
    text = "row,where,value,unit,netlist\n" + "".join(f"edge,{where},{rows[where]},MHz,schematic\n" for where in order)
    line = table([EDGE], read_values(write(tmp_path, text))).splitlines()[-1]
    assert "| 1.03 | ff_hot | met |" in line
    assert "| 1 |" in line


def test_a_missed_row_says_so(tmp_path):
    text = "row,where,value,unit,netlist\nnoise,tt,180,uV,schematic\nnoise,ff_hot,260,uV,schematic\n"
    line = table([NOISE], read_values(write(tmp_path, text))).splitlines()[-1]
    assert line.endswith("| 260 | ff_hot | missed |")


def test_missing_and_garbled_values_fail(tmp_path):
    with pytest.raises(ResultsError):
        read_values(tmp_path / "absent.csv")
    with pytest.raises(ResultsError):
        read_values(write(tmp_path, "this is not,a values file\n1,2\n"))
    with pytest.raises(ResultsError):
        read_values(write(tmp_path, "row,where,value,unit,netlist\nedge,tt,fast,MHz,schematic\n"))
