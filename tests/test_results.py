# ------------------------------------------------------------------
# test_results.py  README results table from signoff values
# ------------------------------------------------------------------
import pytest

from tatune.results import ResultsError, corner_table, margin, read_values, render, table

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


# ---------------------------------------------------------------- figures from the corners' logs

LIMITS = """
[[corner]]
name = "tt"
[[corner]]
name = "ss_cold"
[[corner]]
name = "ff_hot"

[[spec]]
name   = "testmode_start"
figure = "testmode.start_us"
max    = 20
unit   = "us"

[[spec]]
name   = "edge"
figure = "ac.f3db_mhz"
min    = 0.96
max    = 1.04
unit   = "MHz"
"""

CONFIG = """
[[spec]]
name    = "hot_only"
figure  = "testmode.start_us"
max     = 50
unit    = "us"
corners = ["ff_hot"]
reason  = "one corner"
"""

README = "# tatune\n\n<!-- results begin -->\nold table\n<!-- results end -->\n\nmore text\n"


def run_tree(tmp_path, logs, values="edge,tt,1.01,MHz,schematic\n"):
    """A spec folder as a signoff run leaves it, with one log for each (bench, corner)."""
    spec = tmp_path / "build" / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n" + values)
    for (bench, corner, log), text in logs.items():
        folder = spec / bench / corner
        folder.mkdir(parents=True, exist_ok=True)
        (folder / log).write_text(text)
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "config.toml").write_text(CONFIG)
    (tmp_path / "README.md").write_text(README)
    return [tmp_path / "limits.toml", tmp_path / "config.toml", spec / "values.csv", tmp_path / "README.md"]


def rows(text):
    return {line.split("|")[1].strip(): line for line in text.splitlines() if line.startswith("| ")}


def test_corners_that_ran_fill_a_row_without_values(tmp_path):
    paths = run_tree(tmp_path, {
        ("testmode", "tt", "command.log"): "vtune_v = 0.7551\nstart_us = 42.789\nedge_error_pct = 1.4\n",
        ("testmode", "ss_cold", "command.log"): "start_us = 31.5\n",
        ("testmode", "ff_hot", "command.log"): "vtune_v = 0.7356\ntestmode: envelope still grows: not settled\n",
    })
    text = render(*paths)
    line = rows(text)["testmode_start"]
    assert line == "| testmode_start | at most 20 | us | 42.789 | 42.789 | tt | missed; no figure at ff_hot (error) |"
    assert rows(text)["edge"].endswith("| 1.01 | tt | met |")
    assert rows(text)["hot_only"].endswith("| | | | not measured; no figure at ff_hot (error) |")
    assert text.endswith("<!-- results end -->\n\nmore text\n")


@pytest.mark.parametrize("order", [("12.0", "15.5"), ("15.5", "12.0")])
def test_worst_logged_corner_in_both_orders(tmp_path, order):
    paths = run_tree(tmp_path, {
        ("testmode", "tt", "command.log"): f"start_us = {order[0]}\n",
        ("testmode", "ss_cold", "command.log"): f"start_us = {order[1]}\n",
        ("testmode", "ff_hot", "run.log"): "start_us = 9\nstart_us = 14\n",
    })
    line = rows(render(*paths))["testmode_start"]
    worst_corner = "tt" if order[0] == "15.5" else "ss_cold"
    assert f"| {float(order[0]):g} | 15.5 | {worst_corner} | met |" in line
    assert "at most 20 | us |" in line


def test_met_corners_with_one_missing_log_are_not_met(tmp_path):
    paths = run_tree(tmp_path, {
        ("testmode", "tt", "command.log"): "start_us = 12\n",
        ("testmode", "ss_cold", "command.log"): "vtune_v = 0.8\n",
    })
    line = rows(render(*paths))["testmode_start"]
    assert line.endswith("| 12 | tt | met elsewhere; no figure at ss_cold (not printed), ff_hot (no log) |")


def test_ngspice_error_voids_a_corner(tmp_path):
    paths = run_tree(tmp_path, {
        ("testmode", "tt", "command.log"): "start_us = 12\n",
        ("testmode", "ss_cold", "run.log"): "start_us = 11\nError: no such vector onoise\n",
        ("testmode", "ff_hot", "command.log"): "start_us = 13\nTraceback (most recent call last):\n",
    })
    line = rows(render(*paths))["testmode_start"]
    assert line.endswith("no figure at ss_cold (error), ff_hot (error) |")


def test_garbled_figure_in_a_log_fails(tmp_path):
    paths = run_tree(tmp_path, {("testmode", "tt", "command.log"): "start_us = fast\n"})
    with pytest.raises(ResultsError, match="without a number"):
        render(*paths)


def test_missing_values_file_fails_even_with_logs(tmp_path):
    paths = run_tree(tmp_path, {("testmode", "tt", "command.log"): "start_us = 12\n"})
    paths[2].unlink()
    with pytest.raises(ResultsError):
        render(*paths)


# ---------------------------------------------------------------- datasheet table by corner

def test_corner_table_puts_each_figure_in_its_column(tmp_path):
    text = "row,where,value,unit,netlist\nedge,ff_hot,1.05,MHz,schematic\nedge,tt,1.002,MHz,schematic\n"
    body = corner_table([EDGE], read_values(write(tmp_path, text)), corners=("tt", "ss_cold", "ff_hot"))
    lines = body.splitlines()
    assert lines[1].split() == ["Row", "Limit", "Unit", "tt", "ss_cold", "ff_hot"]
    assert lines[3].split() == ["edge", "0.96", "to", "1.04", "MHz", "1.002", "-", "**1.05**"]


def test_corner_table_needs_its_markers(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\n\n[[spec]]\nname = "edge"\nfigure = "ac.f3db_mhz"\nmin = 0.96\n')
    values = write(tmp_path, "row,where,value,unit,netlist\nedge,tt,1.0,MHz,schematic\n")
    sheet = tmp_path / "sheet.rst"
    sheet.write_text("no markers here\n")
    with pytest.raises(ResultsError):
        render(limits, limits, values, sheet)
    sheet.write_text(".. corners begin\n\n.. corners end\n")
    assert "edge  at least 0.96" in render(limits, limits, values, sheet)
