"""Write the README's table of results from the sign-off runs' values and the locked limits.

Usage: python tools/results.py BUILD README.md
BUILD is the runs' folder (build/signoff); every configuration in signoff/ adds its rows
from BUILD/NAME/spec/values.csv, and a drawn cell its area from BUILD/NAME/report.json.
The table between the two marker lines of README.md is replaced.
"""

import csv
import json
import math
import pathlib
import re
import sys
import tomllib

CONFIGS = pathlib.Path("signoff")
MAIN = "tsuqa"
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


def drawn_cells(config):
    cells = [cell["name"] for cell in config.get("cell", []) if cell.get("layout")]
    if config.get("library", {}).get("layout"):
        cells += config["library"].get("cells", [])
    return cells


def holds_drawn(bench, drawn):
    """Drawn cells that a bench simulates: in its cell list, or instantiated by its deck."""
    if "command" in bench:
        cells = bench.get("cell", [])
        return [name for name in drawn if name in ([cells] if isinstance(cells, str) else cells)]
    try:
        deck = pathlib.Path(bench["deck"]).read_text()
    except (KeyError, OSError) as error:
        raise SystemExit(f"bench {bench.get('name')}: no deck to read ({error})") from None
    return [name for name in drawn
            if re.search(rf"^\s*x\S*\s.*\s{name}\s*$", deck, re.IGNORECASE | re.MULTILINE)]


def netlist_text(netlist, drawn):
    """signoff's netlist word, with the drawn cells that a run holds named."""
    if netlist == "layout":
        return "extracted" + (" " + ", ".join(drawn) if drawn else "")
    if netlist == "schematic" and drawn:
        return "extracted " + ", ".join(drawn) + ", schematic rest"
    return netlist


def read_values(values_csv):
    """{row: [(value, where, netlist)]} from a run's values.csv."""
    measured = {}
    try:
        handle = open(values_csv)
    except OSError as error:
        raise SystemExit(f"{values_csv}: {error}") from None
    with handle:
        for row in csv.DictReader(handle):
            try:
                value = float(row["value"])
            except (TypeError, ValueError):
                value = math.nan
            if not math.isfinite(value):
                raise SystemExit(f"{values_csv}: unparsed value {row['value']!r} "
                                 f"in row {row['row']}")
            measured.setdefault(row["row"], []).append((value, row["where"], row["netlist"]))
    return measured


def figure_text(value, spec):
    return f"{value:.4g} {spec.get('unit', '')}".strip()


def table(values_csv, config_path=CONFIGS / f"{MAIN}.toml", title=""):
    config = tomllib.loads(pathlib.Path(config_path).read_text())
    limits = tomllib.loads(pathlib.Path(config["include"]).read_text())
    drawn = drawn_cells(config)
    benches = {bench["name"]: holds_drawn(bench, drawn) for bench in config.get("bench", [])}
    measured = read_values(values_csv)
    lines = []
    for spec in limits["spec"]:
        bench = spec["figure"].split(".")[0]
        if spec["name"] in measured:
            value, where, netlist = worst(spec, measured[spec["name"]])
            figure = figure_text(value, spec)
            run = f"{title}{bench}, {where}, {netlist_text(netlist, benches.get(bench, []))}"
            status = "met" if holds(spec, value) else "missed"
        else:
            figure, run = "none", f"{title}{bench}"
            status = "no figure" if bench in benches else "not built"
        if spec.get("stretch"):
            status += " (stretch)"
        lines.append(f"| {spec['name']} | {limit_text(spec)} | {figure} | {run} | {status} |")
    return lines


def areas(report_json, title):
    """Rows of the drawn cells' areas from a run's report."""
    try:
        figures = json.loads(pathlib.Path(report_json).read_text())["figures"]
    except (OSError, ValueError, KeyError) as error:
        raise SystemExit(f"{report_json}: no figures ({error})") from None
    return [f"| {name.split('.')[0]} area | | {value:.5g} um^2 | {title}lvs, extracted | drawn |"
            for name, value in sorted(figures.items()) if name.endswith(".area_um2")]


def configurations(folder=CONFIGS):
    """The sign-off configurations in a folder, the main one first."""
    configs = sorted((path for path in pathlib.Path(folder).glob("*.toml")
                      if not path.name.endswith(".limits.toml")),
                     key=lambda path: (path.stem != MAIN, path.stem))
    if not configs:
        raise SystemExit(f"{folder}: no configuration")
    return configs


def tables(build):
    """Every configuration's rows, the main one first, then the drawn cells' areas."""
    lines = ["| Row | Limit | Figure | Run | Status |", "|---|---|---|---|---|"]
    configs = configurations()
    drawn = []
    for path in configs:
        title = "" if path.stem == MAIN else f"{path.stem} sign-off: "
        lines += table(pathlib.Path(build) / path.stem / "spec" / "values.csv", path, title)
        if tomllib.loads(path.read_text()).get("library", {}).get("layout"):
            drawn += areas(pathlib.Path(build) / path.stem / "report.json", title)
    return "\n".join(lines + drawn)


def replace_between(document, begin, end, body):
    """Put body between a document's marker lines, dropping what stood there."""
    document.write_text(put_between(document.read_text(), begin, end, body, document))


def put_between(text, begin, end, body, name="document"):
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise SystemExit(f"{name}: marker lines {begin!r} and {end!r} "
                         "not found once each, in order")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    return head + begin + body + end + tail


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    build, readme = sys.argv[1], pathlib.Path(sys.argv[2])
    replace_between(readme, BEGIN, END, "\n" + tables(build) + "\n")


if __name__ == "__main__":
    main()
