"""Device area of each block in ip/, and the block area estimated from it.

Usage: python tools/area.py [--factor F] [NETLIST.sp ...]

Every transistor counts w l (the kit's w is the total over its ng fingers), and every
rppd, rsil and cap_cmim its drawn w l. Nested subcircuit instances are counted with
their parameters. cparasitic lines are wire-load estimates, not devices, and count
nothing. An ideal inductor (the coil's winding, for which the kit has no device) is
reported apart, because its area is not in the netlist.
"""

import argparse
import ast
import math
import operator
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# qdiv's drawn cell against its device area: 6662.7 um^2 (the bounding box of
# build/gds/qdiv.gds) over 1591.3 um^2 from this script
FACTOR = 4.2

MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
RESISTORS = ("rppd", "rsil", "rhigh")
CAPACITORS = ("cap_cmim",)
WIRING = ("cparasitic",)
KINDS = ("mos", "resistor", "capacitor")

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "g": 1e9}
FUNCTIONS = {"ceil": math.ceil, "floor": math.floor, "min": min, "max": max,
             "abs": abs, "sqrt": math.sqrt}
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
             ast.Div: operator.truediv, ast.Pow: operator.pow}


class NetlistError(Exception):
    """A netlist that can't be read."""


def number(text):
    """A SPICE number with an optional scale suffix (8u, 1.5meg, 0.4375)."""
    lower = text.lower()
    try:
        if lower.endswith("meg"):
            return float(lower[:-3]) * 1e6
        if lower and lower[-1] in SCALE:
            return float(lower[:-1]) * SCALE[lower[-1]]
        return float(lower)
    except ValueError:
        raise NetlistError(f"not a number: {text!r}") from None


def evaluate(text, names):
    """A parameter value: a number, a name, or an expression in braces."""
    if not (text.startswith("{") and text.endswith("}")):
        if text.lower() in names:
            return names[text.lower()]
        return number(text)
    try:
        tree = ast.parse(text[1:-1], mode="eval")
    except SyntaxError:
        raise NetlistError(f"unparsed expression {text!r}") from None

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in names:
                raise NetlistError(f"unknown parameter {node.id!r} in {text!r}")
            return names[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
            return -walk(node.operand)
        if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name)
                and node.func.id in FUNCTIONS and not node.keywords):
            return float(FUNCTIONS[node.func.id](*(walk(arg) for arg in node.args)))
        raise NetlistError(f"unsupported expression {text!r}")

    return walk(tree)


def logical_lines(text, source):
    """Lines without comments, continuations joined, with their line numbers."""
    lines = []
    for index, raw in enumerate(text.splitlines(), 1):
        line = raw
        for mark in ("$", ";"):
            line = line.split(mark, 1)[0]
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{source}:{index}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
            continue
        lines.append((index, line))
    return lines


def split_params(words, where):
    """Positional words and key=value parameters of one line."""
    positional, params = [], {}
    for word in words:
        key, sep, value = word.partition("=")
        if sep:
            if not key or not value:
                raise NetlistError(f"{where}: unparsed parameter {word!r}")
            params[key.lower()] = value
        elif params:
            raise NetlistError(f"{where}: {word!r} after the parameters")
        else:
            positional.append(word)
    return positional, params


def read_library(paths):
    """Subcircuits by name: their default parameters and their element lines."""
    library = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise NetlistError(f"missing netlist {path}")
        current = None
        for index, line in logical_lines(path.read_text(), path):
            where = f"{path}:{index}"
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                if current is not None:
                    raise NetlistError(f"{where}: .subckt inside {current['name']}")
                positional, params = split_params(words[1:], where)
                if not positional:
                    raise NetlistError(f"{where}: .subckt without a name")
                name = positional[0].lower()
                if name in library:
                    raise NetlistError(f"{where}: subcircuit {name} defined twice")
                current = {"name": name, "defaults": params, "lines": [], "file": path}
            elif keyword == ".ends":
                if current is None:
                    raise NetlistError(f"{where}: .ends with no .subckt")
                library[current["name"]] = current
                current = None
            elif keyword.startswith("."):
                if current is not None:
                    raise NetlistError(f"{where}: {words[0]} inside a subcircuit")
            elif current is None:
                raise NetlistError(f"{where}: element outside a subcircuit")
            else:
                current["lines"].append((where, words))
        if current is not None:
            raise NetlistError(f"{path}: subcircuit {current['name']} has no .ends")
    return library


def empty():
    return {"mos": 0.0, "resistor": 0.0, "capacitor": 0.0, "devices": 0, "inductors": 0}


def add(total, part, times=1):
    for key in total:
        total[key] += part[key] * times


def subcircuit_area(library, name, overrides=None, names_above=None, stack=()):
    """Device areas (m^2) of one subcircuit, its nested instances included."""
    if name not in library:
        raise NetlistError(f"unknown subcircuit {name}")
    if name in stack:
        raise NetlistError(f"subcircuit {name} instantiates itself")
    block = library[name]
    names = {}
    for key, value in block["defaults"].items():
        names[key] = evaluate(value, names)
    for key, value in (overrides or {}).items():
        names[key] = evaluate(value, names_above or {})

    total = empty()
    for where, words in block["lines"]:
        kind = words[0][0].lower()
        if kind == "l":
            if len(words) != 4:
                raise NetlistError(f"{where}: unread inductor line")
            total["inductors"] += 1
            continue
        if kind != "x":
            raise NetlistError(f"{where}: unread element {words[0]}")
        positional, params = split_params(words[1:], where)
        if len(positional) < 2:
            raise NetlistError(f"{where}: instance without nodes and model")
        model = positional[-1].lower()
        if model in WIRING:
            continue
        if model in MOS + RESISTORS + CAPACITORS:
            values = {key: evaluate(value, names) for key, value in params.items()}
            for key in ("w", "l"):
                if key not in values:
                    raise NetlistError(f"{where}: {model} without {key}")
            if values["w"] <= 0 or values["l"] <= 0:
                raise NetlistError(f"{where}: {model} with w or l not above zero")
            count = values.get("m", 1.0)
            kind = ("mos" if model in MOS else
                    "resistor" if model in RESISTORS else "capacitor")
            total[kind] += values["w"] * values["l"] * count
            total["devices"] += int(count)
            continue
        if "m" in params:
            raise NetlistError(f"{where}: m= on subcircuit {model}, which ngspice can drop")
        add(total, subcircuit_area(library, model, params, names, stack + (name,)))
    return total


def blocks(paths):
    """Each file's own subcircuit (named as the file) with its device areas."""
    library = read_library(paths)
    rows = []
    for path in paths:
        name = Path(path).stem.lower()
        if name not in library:
            raise NetlistError(f"{path}: no subcircuit named {name}")
        rows.append((name, subcircuit_area(library, name)))
    return rows


def table(rows, factor):
    """The area table in reStructuredText, areas in um^2."""
    header = ("Block", "Devices", "MOS", "Resistors", "Capacitors", "Device area",
              f"Estimate (x {factor:g})")
    body = []
    for name, area in rows:
        parts = [area[kind] * 1e12 for kind in KINDS]
        device = sum(parts)
        note = " (+ ideal L)" if area["inductors"] else ""
        body.append((name + note, str(area["devices"]), *(f"{p:.1f}" for p in parts),
                     f"{device:.1f}", f"{device * factor:.0f}"))
    widths = [max(len(r[i]) for r in [header] + body) for i in range(len(header))]
    rule = "  ".join("=" * w for w in widths)
    lines = [rule, "  ".join(h.ljust(w) for h, w in zip(header, widths)), rule]
    lines += ["  ".join(c.ljust(w) for c, w in zip(row, widths)).rstrip() for row in body]
    lines.append(rule)
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--factor", type=float, default=FACTOR,
                        help=f"layout area over device area (default {FACTOR})")
    parser.add_argument("netlists", nargs="*", type=Path)
    args = parser.parse_args(argv)
    if args.factor <= 0:
        print("area: the factor must be above zero", file=sys.stderr)
        return 1
    paths = args.netlists or sorted((ROOT / "ip").glob("*.sp"))
    if not paths:
        print("area: no netlists", file=sys.stderr)
        return 1
    try:
        rows = blocks(paths)
    except NetlistError as error:
        print(f"area: {error}", file=sys.stderr)
        return 1
    print("\n".join(table(rows, args.factor)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
