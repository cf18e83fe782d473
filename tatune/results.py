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


def table(specs, values):
    lines = ["| Row | Limit | Unit | Typical | Worst | At | Status |",
             "|---|---|---|---|---|---|---|"]
    for spec in specs:
        name, unit = spec["name"], spec.get("unit", "")
        sampled = bool(spec.get("samples"))
        found = {where: value for where, value in values.get(name, {}).items()
                 if ("sample" in where) == sampled and "sigma" not in where}
        bounded = "min" in spec or "max" in spec
        if not found or not bounded:
            status = "printed only, no limit" if not bounded else "not measured"
            lines.append(f"| {name} | {limit_text(spec)} | {unit} | | | | {status} |")
            continue
        place, _ = worst({where: margin(value, spec) for where, value in found.items()}, "min")
        met = all(margin(value, spec) >= 0 for value in found.values())
        typical = "" if sampled or "tt" not in found else f"{found['tt']:g}"
        status = ("met" if met else "missed") + (" (stretch)" if spec.get("stretch") else "")
        lines.append(f"| {name} | {limit_text(spec)} | {unit} | {typical} | {found[place]:g} | {place} | {status} |")
    return "\n".join(lines)


def render(limits, config, values_path, readme):
    specs = [spec for path in (limits, config) for spec in tomllib.loads(Path(path).read_text()).get("spec", [])]
    text = Path(readme).read_text()
    if BEGIN not in text or END not in text:
        raise ResultsError(f"{readme}: no results markers")
    body = table(specs, read_values(values_path))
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
