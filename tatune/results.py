# ------------------------------------------------------------------
# results.py  Results of the README and datasheet from a signoff run
# ------------------------------------------------------------------
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from .corners import worst

BEGIN = "<!-- results begin -->"
END = "<!-- results end -->"
RST_BEGIN = ".. corners begin"
RST_END = ".. corners end"
OFFSET_MARKERS = {".md": ("<!-- offset begin -->", "<!-- offset end -->"),
                  ".rst": (".. offset begin", ".. offset end")}
IQ_MARKERS = (".. iq begin", ".. iq end")
LOGS = ("command.log", "run.log")
FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(.*?)\s*$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class ResultsError(RuntimeError):
    pass


def read_values(path):
    """Figures by row and place (a corner or a mismatch sample)."""
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"{path}: no values file; run signoff first")
    rows = {}
    with path.open(newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ResultsError(f"{path}: not a values file of signoff")
        for entry in reader:
            try:
                rows.setdefault(entry["row"], {})[entry["where"]] = float(entry["value"])
            except ValueError:
                raise ResultsError(f"{path}: row {entry['row']} has no number at {entry['where']}") from None
    return rows


# ------------------------------------------------------------------
# Per-corner logs of a run
# ------------------------------------------------------------------

def failed(text, bench):
    """A bench driver's error line, a Python traceback or an ngspice error."""
    pattern = re.compile(r"^(%s:\s|Traceback|error\b|fatal\b)" % re.escape(bench), re.I | re.M)
    return bool(pattern.search(text))


def logged(folder, figure, corner):
    """Values of BENCH.NAME printed in one corner's log, or the reason there are none."""
    bench, _, name = figure.partition(".")
    if not bench or not name:
        raise ResultsError(f"figure {figure!r} is not BENCH.NAME")
    paths = [path for path in (Path(folder) / bench / corner / log for log in LOGS) if path.is_file()]
    if not paths:
        return [], "no log"
    values = []
    for path in paths:
        text = path.read_text(errors="replace")
        if failed(text, bench):
            return [], "error"
        for line in text.splitlines():
            match = FIGURE.match(line)
            if not match or match[1] != name:
                continue
            if not NUMBER.match(match[2]):
                raise ResultsError(f"{path}: {name} is printed without a number: {line.strip()!r}")
            values.append(float(match[2]))
    return values, (None if values else "not printed")


def from_logs(folder, spec, corners):
    """Worst value at each corner whose log holds the row's figure, and the corners that gave none."""
    found, missing = {}, {}
    for corner in spec.get("corners", corners):
        values, reason = logged(folder, spec["figure"], corner)
        if reason:
            missing[corner] = reason
        else:
            found[corner] = min(values, key=lambda value: margin(value, spec))
    return found, missing


# ------------------------------------------------------------------
# Table
# ------------------------------------------------------------------

def margin(value, spec):
    """Distance to the nearer limit, negative when missed."""
    sides = []
    if "min" in spec:
        sides.append(value - spec["min"])
    if "max" in spec:
        sides.append(spec["max"] - value)
    return min(sides)


def limit_text(spec):
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}"
    if "min" in spec:
        return f"at least {spec['min']:g}"
    if "max" in spec:
        return f"at most {spec['max']:g}"
    return "none"


def table(specs, values, folder=None, corners=()):
    """Rows with no value in values.csv take their figures from the corners' logs under folder."""
    lines = ["| Row | Limit | Unit | Typical | Worst | At | Status |",
             "|---|---|---|---|---|---|---|"]
    for spec in specs:
        name, unit = spec["name"], spec.get("unit", "")
        sampled = bool(spec.get("samples"))
        if spec.get("statistic"):
            found = {where: value for where, value in values.get(name, {}).items() if spec["statistic"] in where}
        else:
            found = {where: value for where, value in values.get(name, {}).items()
                     if ("sample" in where) == sampled and "sigma" not in where}
        bounded = "min" in spec or "max" in spec
        missing = {}
        if not found and bounded and not sampled and folder is not None:
            found, missing = from_logs(folder, spec, corners)
        gaps = ""
        if missing:
            gaps = "; no figure at " + ", ".join(f"{corner} ({reason})" for corner, reason in missing.items())
        if not found or not bounded:
            status = "printed only, no limit" if not bounded else "not measured" + gaps
            lines.append(f"| {name} | {limit_text(spec)} | {unit} | | | | {status} |")
            continue
        place, _ = worst({where: margin(value, spec) for where, value in found.items()}, "min")
        met = all(margin(value, spec) >= 0 for value in found.values())
        typical = "" if sampled or "tt" not in found else f"{found['tt']:g}"
        if not met:
            status = "missed"
        elif missing:
            status = "met elsewhere"
        else:
            status = "met"
        status += (" (stretch)" if spec.get("stretch") else "") + gaps
        lines.append(f"| {name} | {limit_text(spec)} | {unit} | {typical} | {found[place]:g} | {place} | {status} |")
    return "\n".join(lines)


def corner_values(spec, values, folder, corners):
    """Worst figure at each corner, from values.csv or else the corners' logs."""
    found = {where: value for where, value in values.get(spec["name"], {}).items()
             if "sample" not in where and "sigma" not in where}
    if not found and folder is not None:
        found, _ = from_logs(folder, spec, corners)
    return found


def rst_table(header, rows):
    """Simple RST table, columns as wide as their longest entry."""
    widths = [max(len(str(line[k])) for line in [header, *rows]) for k in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return "\n".join([rule, line(header), rule, *(line(row) for row in rows), rule])


def corner_table(specs, values, folder=None, corners=()):
    """One column per corner; a missed figure is set in bold, a corner with no figure as a dash."""
    rows = []
    for spec in specs:
        if spec.get("samples") or not ("min" in spec or "max" in spec):
            continue
        found = corner_values(spec, values, folder, corners)
        cells = [spec["name"], limit_text(spec), spec.get("unit", "")]
        for corner in corners:
            if corner not in spec.get("corners", corners) or corner not in found:
                cells.append("-")
            elif margin(found[corner], spec) < 0:
                cells.append(f"**{found[corner]:.4g}**")
            else:
                cells.append(f"{found[corner]:.4g}")
        rows.append(cells)
    return rst_table(["Row", "Limit", "Unit", *corners], rows)


def render(limits, config, values_path, readme):
    documents = [tomllib.loads(Path(path).read_text()) for path in (limits, config)]
    specs = [spec for document in documents for spec in document.get("spec", [])]
    corners = [corner["name"] for document in documents for corner in document.get("corner", [])]
    text = Path(readme).read_text()
    if Path(readme).suffix == ".rst":
        if RST_BEGIN not in text or RST_END not in text:
            raise ResultsError(f"{readme}: no corner table markers")
        body = corner_table(specs, read_values(values_path), Path(values_path).parent, corners)
        return re.sub(re.escape(RST_BEGIN) + r".*?" + re.escape(RST_END),
                      lambda _: f"{RST_BEGIN}\n\n{body}\n\n{RST_END}", text, flags=re.S)
    if BEGIN not in text or END not in text:
        raise ResultsError(f"{readme}: no results markers")

    # each corner's logs sit beside values.csv, in BENCH/CORNER/
    body = table(specs, read_values(values_path), Path(values_path).parent, corners)
    return re.sub(re.escape(BEGIN) + r".*?" + re.escape(END), lambda _: f"{BEGIN}\n{body}\n{END}", text, flags=re.S)


# ------------------------------------------------------------------
# Mismatch samples of a run
# ------------------------------------------------------------------

RUN = "signoff run of signoff/tatune.toml, schematic cells with the extracted gyrator"
OFFSET_ROW = "offset"
IQ_ROW = "edge_mismatch"
IQ_FIGURES = ("f3db_mhz", "gain_500k_db", "phase_500k_deg", "gain_900k_db", "phase_900k_deg")
IQ_POINTS = (("500k", "500 kHz"), ("900k", "900 kHz"))
STATISTIC_TOLERANCE = 0.01


def sample_figure(folder, figure, corner, sample):
    """The one value of BENCH.NAME in a mismatch sample's log; any gap fails."""
    place = f"{corner}_sample_{sample}"
    values, reason = logged(folder, figure, place)
    if reason:
        raise ResultsError(f"{figure} at {place}: {reason}")
    if len(values) != 1:
        raise ResultsError(f"{figure} at {place}: printed {len(values)} times")
    return values[0]


def sampled_spec(specs, name):
    spec = next((spec for spec in specs if spec["name"] == name), None)
    if spec is None or not spec.get("samples"):
        raise ResultsError(f"no row {name} with mismatch samples in the specification")
    corners = spec.get("corners", ["tt"])
    if len(corners) != 1:
        raise ResultsError(f"row {name} has samples at {len(corners)} corners, one expected")
    return spec, corners[0]


def statistic_values(path, row, statistic):
    """Every value that values.csv gives for ROW under STATISTIC; a row may repeat a place."""
    read_values(path)
    with Path(path).open(newline="") as stream:
        return [float(entry["value"]) for entry in csv.DictReader(stream)
                if entry["row"] == row and statistic in entry["where"]]


def offset_figures(specs, values_path, folder):
    """Mean, 3 sigma and spread of the offset samples, checked against the run's statistic."""
    spec, corner = sampled_spec(specs, OFFSET_ROW)
    count = int(spec["samples"])
    samples = np.array([sample_figure(folder, spec["figure"], corner, n) for n in range(1, count + 1)])
    mean, three_sigma = float(samples.mean()), float(3 * samples.std(ddof=1))

    # signoff gives its 3sigma statistic as the pair mean - 3 sigma, mean + 3 sigma
    statistic = sorted(statistic_values(values_path, OFFSET_ROW, "3sigma"))
    expected = (mean - three_sigma, mean + three_sigma)
    if len(statistic) != 2 or any(abs(value - bound) > STATISTIC_TOLERANCE
                                  for value, bound in zip(statistic, expected)):
        raise ResultsError(f"values.csv gives {OFFSET_ROW} 3sigma as {statistic}, the samples' logs "
                           f"{expected[0]:.3f} and {expected[1]:.3f}: not the same run")
    return {"corner": corner, "count": count, "mean": mean, "three_sigma": three_sigma,
            "least": float(samples.min()), "greatest": float(samples.max()), "unit": spec.get("unit", "")}


def offset_text(figures, run=RUN):
    unit = figures["unit"]
    return (f"The untrimmed differential output offset (row offset) over {figures['count']} fixed-seed "
            f"mismatch samples at {figures['corner']} has a mean of {figures['mean']:.2f} {unit} and a "
            f"3 sigma of {figures['three_sigma']:.2f} {unit}, with samples from {figures['least']:.2f} to "
            f"{figures['greatest']:.2f} {unit} ({run}).")


def image_rejection_db(gain_ratio, phase_deg):
    """Image rejection that a gain ratio and a phase difference between I and Q allow."""
    if not (gain_ratio > 0 and math.isfinite(gain_ratio) and math.isfinite(phase_deg)):
        raise ResultsError(f"gain ratio {gain_ratio} and phase {phase_deg} deg give no image rejection")
    cross = 2 * gain_ratio * math.cos(math.radians(phase_deg))
    image = 1 - cross + gain_ratio ** 2
    if image <= 0:
        return math.inf
    return 10 * math.log10((1 + cross + gain_ratio ** 2) / image)


def wrapped(degrees):
    return (degrees + 180.0) % 360.0 - 180.0


def iq_pairs(specs, folder):
    """Differences, first sample minus second, of each pair of consecutive mismatch samples."""
    spec, corner = sampled_spec(specs, IQ_ROW)
    count = int(spec["samples"])
    if count < 4 or count % 2:
        raise ResultsError(f"row {IQ_ROW} has {count} samples; an even number of at least 4 is needed")
    bench = spec["figure"].partition(".")[0]
    pairs = []
    for first in range(1, count, 2):
        one, two = ({name: sample_figure(folder, f"{bench}.{name}", corner, sample) for name in IQ_FIGURES}
                    for sample in (first, first + 1))
        pair = {"samples": (first, first + 1),
                "edge_pct": 200 * (one["f3db_mhz"] - two["f3db_mhz"]) / (one["f3db_mhz"] + two["f3db_mhz"])}
        for label, _ in IQ_POINTS:
            gain = one[f"gain_{label}_db"] - two[f"gain_{label}_db"]
            phase = wrapped(one[f"phase_{label}_deg"] - two[f"phase_{label}_deg"])
            pair[f"gain_{label}"] = gain
            pair[f"phase_{label}"] = phase
            pair[f"irr_{label}"] = image_rejection_db(10 ** (gain / 20), phase)
        pairs.append(pair)
    return corner, pairs


def iq_text(corner, pairs, run=RUN):
    header = ["Pair", "Samples", "Edge %"]
    for _, name in IQ_POINTS:
        header += [f"Gain dB {name}", f"Phase deg {name}", f"IRR dB {name}"]
    rows = []
    for number, pair in enumerate(pairs, 1):
        cells = [number, f"{pair['samples'][0]} - {pair['samples'][1]}", f"{pair['edge_pct']:+.3f}"]
        for label, _ in IQ_POINTS:
            cells += [f"{pair[f'gain_{label}']:+.4f}", f"{pair[f'phase_{label}']:+.3f}", f"{pair[f'irr_{label}']:.1f}"]
        rows.append(cells)
    # the two channels are alike, so the difference has zero mean and its sigma is taken about zero
    sigma = math.sqrt(np.mean([pair["edge_pct"] ** 2 for pair in pairs]))
    worst_irr, number, name = min((pair[f"irr_{label}"], k, name) for k, pair in enumerate(pairs, 1)
                                  for label, name in IQ_POINTS)
    intro = (f"The table gives each pair of samples at {corner}, first sample minus second, "
             f"from the {run}.")
    summary = (f"Over the {len(pairs)} pairs the edge difference has a sigma of {sigma:.3f}% about zero, "
               f"and the least image rejection is {worst_irr:.1f} dB (pair {number} at {name}).")
    return f"{intro}\n\n{rst_table(header, rows)}\n\n{summary}"


def between(text, markers, body, document):
    begin, end = markers
    if begin not in text or end not in text:
        raise ResultsError(f"{document}: no markers {begin!r} and {end!r}")
    return re.sub(re.escape(begin) + r".*?" + re.escape(end), lambda _: f"{begin}\n\n{body}\n\n{end}",
                  text, flags=re.S)


def report(limits, config, values_path, document):
    """Every table and figure that make results writes into a document."""
    text = render(limits, config, values_path, document)
    documents = [tomllib.loads(Path(path).read_text()) for path in (limits, config)]
    specs = [spec for source in documents for spec in source.get("spec", [])]
    folder = Path(values_path).parent
    suffix = Path(document).suffix
    if suffix not in OFFSET_MARKERS:
        raise ResultsError(f"{document}: neither Markdown nor reStructuredText")
    offset = offset_text(offset_figures(specs, values_path, folder))
    text = between(text, OFFSET_MARKERS[suffix], offset, document)
    if suffix == ".rst":
        text = between(text, IQ_MARKERS, iq_text(*iq_pairs(specs, folder)), document)
    return text


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 4:
        print("usage: python3 -m tatune.results LIMITS CONFIG VALUES README", file=sys.stderr)
        return 2
    try:
        Path(argv[3]).write_text(report(*argv))
    except (ResultsError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
