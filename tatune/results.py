# ------------------------------------------------------------------
# results.py  Results table of the README from a signoff run
# ------------------------------------------------------------------
import csv
import re
import sys
import tomllib
from pathlib import Path

from .corners import worst

BEGIN = "<!-- results begin -->"
END = "<!-- results end -->"
RST_BEGIN = ".. corners begin"
RST_END = ".. corners end"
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


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 4:
        print("usage: python3 -m tatune.results LIMITS CONFIG VALUES README", file=sys.stderr)
        return 2
    try:
        Path(argv[3]).write_text(render(*argv))
    except (ResultsError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
