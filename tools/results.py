"""Write the README's table of results from a sign-off run's values and the locked limits.

Usage: python tools/results.py build/signoff/tsuqa/spec/values.csv README.md
The table between the two marker lines of README.md is replaced.
"""

import csv
import pathlib
import sys
import tomllib

LIMITS = pathlib.Path("signoff/tsuqa.limits.toml")
CONFIG = pathlib.Path("signoff/tsuqa.toml")
BEGIN = "<!-- results: written by tools/results.py -->"
END = "<!-- end of results -->"


def limit_text(spec):
    unit = spec.get("unit", "")
    if "min" in spec and "max" in spec:
        return f"{spec['min']} to {spec['max']} {unit}".strip()
    if "min" in spec:
        return f">= {spec['min']} {unit}".strip()
    return f"<= {spec['max']} {unit}".strip()


def worst(spec, values):
    """The value farthest on the failing side of the row's bound."""
    if "max" in spec and "min" not in spec:
        return max(values, key=lambda item: item[0])
    if "min" in spec and "max" not in spec:
        return min(values, key=lambda item: item[0])
    middle = (spec["min"] + spec["max"]) / 2
    return max(values, key=lambda item: abs(item[0] - middle))


def holds(spec, value):
    return spec.get("min", value) <= value <= spec.get("max", value)


def table(values_csv):
    limits = tomllib.loads(LIMITS.read_text())
    benches = {bench["name"] for bench in tomllib.loads(CONFIG.read_text()).get("bench", [])}
    measured = {}
    with open(values_csv) as handle:
        for row in csv.DictReader(handle):
            try:
                value = float(row["value"])
            except ValueError:
                raise SystemExit(f"{values_csv}: unparsed value {row['value']!r}") from None
            measured.setdefault(row["row"], []).append((value, row["where"], row["netlist"]))
    lines = ["| Row | Limit | Figure | Run | Status |", "|---|---|---|---|---|"]
    for spec in limits["spec"]:
        bench = spec["figure"].split(".")[0]
        if spec["name"] in measured:
            value, where, netlist = worst(spec, measured[spec["name"]])
            figure = f"{value:.4g} {spec.get('unit', '')}".strip()
            run = f"{bench}, {where}, {netlist}"
            status = "met" if holds(spec, value) else "missed"
        else:
            figure, run = "none", f"{bench}"
            status = "no figure" if bench in benches else "not built"
        if spec.get("stretch"):
            status += " (stretch)"
        lines.append(f"| {spec['name']} | {limit_text(spec)} | {figure} | {run} | {status} |")
    return "\n".join(lines)


def replace_between(document, begin, end, body):
    """Put body between a document's marker lines, dropping what stood there."""
    text = document.read_text()
    if begin not in text or end not in text:
        raise SystemExit(f"{document}: marker lines not found")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    document.write_text(head + begin + body + end + tail)


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    values_csv, readme = sys.argv[1], pathlib.Path(sys.argv[2])
    replace_between(readme, BEGIN, END, "\n" + table(values_csv) + "\n")


if __name__ == "__main__":
    main()
