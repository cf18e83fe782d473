# ------------------------------------------------------------------
# test_results.py  README results table from signoff values
# ------------------------------------------------------------------
import math

import numpy as np
import pytest

from tatune.results import (ResultsError, corner_table, image_rejection_db, iq_pairs, iq_text, margin,
                            offset_figures, read_values, render, report, table)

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


def test_a_statistic_row_is_judged_on_its_statistic(tmp_path):
    sigma = {"name": "edge_sigma", "figure": "ac.f3db_mhz", "samples": 8, "statistic": "sigma/mean", "max": 0.008}
    text = ("row,where,value,unit,netlist\nedge_sigma,tt sample 1,1.03,MHz,schematic\n"
            'edge_sigma,"tt, sigma/mean of 8 samples",0.0204,,schematic\n')
    line = table([sigma], read_values(write(tmp_path, text))).splitlines()[-1]
    assert line.endswith("| 0.0204 | tt, sigma/mean of 8 samples | missed |")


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


# ---------------------------------------------------------------- offset and I/Q match from samples

SAMPLED = [
    {"name": "edge_mismatch", "figure": "ac.f3db_mhz", "min": 0.96, "max": 1.04, "unit": "MHz", "samples": 8},
    {"name": "offset", "figure": "offset.vout_offset_mv", "unit": "mV", "samples": 8, "statistic": "3sigma"},
]
OFFSETS = [0.5, -11.4, -1.8, 2.6, 4.8, -10.1, -9.0, 11.1]


def ac_log(edge, gain=-0.20, phase=-95.0):
    return (f"vtune_v = 0.75\nf3db_mhz = {edge}\nstop_atten_db = 22.8\ndc_gain_db = -0.2\n"
            f"gain_500k_db = {gain}\nphase_500k_deg = {phase}\n"
            f"gain_900k_db = {gain - 0.5}\nphase_900k_deg = {phase - 90}\n")


def sample_tree(tmp_path, edges=(1.0,) * 8, offsets=OFFSETS, statistic=None, ac=None):
    spec = tmp_path / "spec"
    for n, edge in enumerate(edges, 1):
        folder = spec / "ac" / f"tt_sample_{n}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text((ac or {}).get(n, ac_log(edge)))
    for n, offset in enumerate(offsets, 1):
        folder = spec / "offset" / f"tt_sample_{n}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(f"vtune_v = 0.75\ntrim_steps = 4\nvout_offset_mv = {offset}\n")
    if statistic is None:
        mean, sigma = np.mean(offsets), np.std(offsets, ddof=1)
        statistic = (mean - 3 * sigma, mean + 3 * sigma)
    rows = "".join(f'offset,"tt, 3sigma of 8 samples",{float(value)!r},mV,schematic\n' for value in statistic)
    (spec / "values.csv").write_text("row,where,value,unit,netlist\nedge,tt,1.0,MHz,schematic\n" + rows)
    return spec


def test_image_rejection_of_a_one_degree_phase_error():
    assert image_rejection_db(1.0, 1.0) == pytest.approx(41.18, abs=0.01)
    assert image_rejection_db(1.0, 1.0) == pytest.approx(20 * math.log10(1 / math.tan(math.radians(0.5))))
    assert image_rejection_db(1.0, -1.0) == image_rejection_db(1.0, 1.0)


def test_image_rejection_shows_a_factor_of_two_in_gain_error():
    small = image_rejection_db(10 ** (0.1 / 20), 0.0)
    large = image_rejection_db(10 ** (0.2 / 20), 0.0)
    assert small == pytest.approx(20 * math.log10((1 + 10 ** (0.1 / 20)) / (10 ** (0.1 / 20) - 1)))
    assert small - large == pytest.approx(6.0, abs=0.05)


def test_image_rejection_rejects_no_gain():
    with pytest.raises(ResultsError):
        image_rejection_db(0.0, 1.0)
    with pytest.raises(ResultsError):
        image_rejection_db(1.0, float("nan"))


@pytest.mark.parametrize("order", [(1.01, 0.99), (0.99, 1.01)])
def test_pairs_keep_their_channels_apart(tmp_path, order):
    edges = [*order, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0]
    ac = {1: ac_log(order[0], gain=-0.20, phase=-95.0), 2: ac_log(order[1], gain=-0.30, phase=-96.5)}
    spec = sample_tree(tmp_path, edges, ac=ac)
    corner, pairs = iq_pairs(SAMPLED, spec)
    sign = 1 if order[0] > order[1] else -1
    assert corner == "tt"
    assert [pair["samples"] for pair in pairs] == [(1, 2), (3, 4), (5, 6), (7, 8)]
    assert pairs[0]["edge_pct"] == pytest.approx(sign * 2.0)
    assert pairs[0]["gain_500k"] == pytest.approx(0.1)
    assert pairs[0]["phase_900k"] == pytest.approx(1.5)
    assert pairs[0]["irr_500k"] == pytest.approx(image_rejection_db(10 ** (0.1 / 20), 1.5))
    assert pairs[1]["edge_pct"] == 0 and math.isinf(pairs[1]["irr_500k"])


def test_iq_table_gives_the_sigma_and_the_worst_pair(tmp_path):
    edges = [1.01, 0.99, 1.0, 1.0, 0.995, 1.005, 1.0, 1.0]
    ac = {3: ac_log(1.0, phase=-95.0), 4: ac_log(1.0, phase=-97.0), 6: ac_log(1.005, phase=-95.5)}
    text = iq_text(*iq_pairs(SAMPLED, sample_tree(tmp_path, edges, ac=ac)))
    assert f"sigma of {math.sqrt(5 / 4):.3f}% about zero" in text
    assert f"least image rejection is {image_rejection_db(1.0, 2.0):.1f} dB (pair 2 at 500 kHz)" in text
    assert "3 - 4" in text


def test_phase_difference_is_wrapped(tmp_path):
    ac = {1: ac_log(1.0, phase=179.5), 2: ac_log(1.0, phase=-179.5)}
    _, pairs = iq_pairs(SAMPLED, sample_tree(tmp_path, ac=ac))
    assert pairs[0]["phase_500k"] == pytest.approx(-1.0)


@pytest.mark.parametrize("damage", ["no log", "no figure", "error", "twice"])
def test_a_missing_sample_or_figure_fails(tmp_path, damage):
    spec = sample_tree(tmp_path)
    log = spec / "ac" / "tt_sample_5" / "command.log"
    if damage == "no log":
        log.unlink()
    elif damage == "no figure":
        log.write_text(log.read_text().replace("phase_900k_deg", "phase_90k_deg"))
    elif damage == "error":
        log.write_text(log.read_text() + "ac: response never falls 3 dB\n")
    else:
        log.write_text(log.read_text() + "gain_500k_db = -0.2\n")
    with pytest.raises(ResultsError, match="tt_sample_5"):
        iq_pairs(SAMPLED, spec)


def test_offset_mean_and_three_sigma(tmp_path):
    spec = sample_tree(tmp_path)
    figures = offset_figures(SAMPLED, spec / "values.csv", spec)
    assert figures["mean"] == pytest.approx(np.mean(OFFSETS))
    assert figures["three_sigma"] == pytest.approx(3 * np.std(OFFSETS, ddof=1))
    assert (figures["least"], figures["greatest"], figures["count"]) == (-11.4, 11.1, 8)


@pytest.mark.parametrize("statistic", [(), (-25.6,), (-25.0, 22.0), (-30.0, 30.0)])
def test_offset_from_another_run_fails(tmp_path, statistic):
    spec = sample_tree(tmp_path, statistic=statistic)
    with pytest.raises(ResultsError, match="3sigma"):
        offset_figures(SAMPLED, spec / "values.csv", spec)


def test_offset_with_a_missing_sample_fails(tmp_path):
    spec = sample_tree(tmp_path)
    (spec / "offset" / "tt_sample_8" / "command.log").unlink()
    with pytest.raises(ResultsError, match="tt_sample_8"):
        offset_figures(SAMPLED, spec / "values.csv", spec)


def report_files(tmp_path, sheet_text):
    spec = sample_tree(tmp_path)
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\n\n[[spec]]\nname = "edge"\nfigure = "ac.f3db_mhz"\nmin = 0.96\n'
                      '\n[[spec]]\nname = "edge_mismatch"\nfigure = "ac.f3db_mhz"\nmin = 0.96\nmax = 1.04\n'
                      'samples = 8\n\n[[spec]]\nname = "offset"\nfigure = "offset.vout_offset_mv"\n'
                      'unit = "mV"\nsamples = 8\nstatistic = "3sigma"\n')
    config = tmp_path / "config.toml"
    config.write_text("")
    sheet = tmp_path / "sheet.rst"
    sheet.write_text(sheet_text)
    return limits, config, spec / "values.csv", sheet


def test_report_fills_the_datasheet(tmp_path):
    paths = report_files(tmp_path, "Results\n\n.. corners begin\n.. corners end\n\n.. offset begin\nold\n"
                                   ".. offset end\n\n.. iq begin\nold\n.. iq end\n\nLimits\n")
    text = report(*paths)
    assert f"mean of {np.mean(OFFSETS):.2f} mV and a 3 sigma of {3 * np.std(OFFSETS, ddof=1):.2f} mV" in text
    assert "1 - 2" in text and "7 - 8" in text
    assert "old" not in text and text.endswith(".. iq end\n\nLimits\n")


def test_report_needs_the_iq_markers(tmp_path):
    paths = report_files(tmp_path, ".. corners begin\n.. corners end\n.. offset begin\n.. offset end\n")
    with pytest.raises(ResultsError, match="iq"):
        report(*paths)
