"""Merge the fingers of each extracted transistor into one multi-finger device.

Usage: python tools/fingers.py EXTRACTED.spice MERGED.spice

Magic writes every gate finger as a device of its own, which made the extracted qdiv
five times slower to simulate than its schematic. Fingers with the same gate, bulk,
model, length and width whose drain and source join the same two nets become one device
with w and ng summed and their junction areas and perimeters added (the kit's model
takes given junctions as totals). Capacitors, resistors and every other line pass as
they are.
"""

import sys

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class NetlistError(Exception):
    """A netlist line that can't be read."""


def number(text):
    text = text.lower()
    try:
        if text[-1] in SCALE:
            return float(text[:-1]) * SCALE[text[-1]]
        return float(text)
    except (ValueError, IndexError):
        raise NetlistError(f"not a number: {text!r}") from None


def parse_device(line):
    """Name, drain, gate, source, bulk, model and parameters of one MOS instance line."""
    words = line.split()
    if len(words) < 6 or words[5] not in MOS:
        return None
    params = {}
    for word in words[6:]:
        key, sep, value = word.partition("=")
        if not sep or not value:
            raise NetlistError(f"unparsed parameter {word!r} in: {line}")
        params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"no {key} in: {line}")
    return words[0], words[1], words[2], words[3], words[4], words[5], params


def merge(lines):
    """The netlist's lines with each set of parallel fingers as one device."""
    if any(line.startswith("+") for line in lines):
        raise NetlistError("continuation lines are not read")
    groups, out = {}, []
    for line in lines:
        device = parse_device(line) if line[:1] in "Xx" else None
        if device is None:
            out.append(line)
            continue
        name, drain, gate, source, bulk, model, params = device
        rest = {k: v for k, v in params.items() if k not in SUMMED and k != "ng"}
        finger_w = number(params["w"]) / int(params.get("ng", 1))
        key = (gate, bulk, model, round(finger_w * 1e9), tuple(sorted(rest.items())),
               frozenset((drain, source)))
        if key not in groups:
            groups[key] = {"name": name, "d": drain, "s": source, "ng": 0, "rest": rest,
                           **{k: 0.0 for k in SUMMED}}
            out.append(key)
        group = groups[key]
        flipped = drain != group["d"]
        group["ng"] += int(params.get("ng", 1))
        for k in SUMMED:
            if k in params:
                group[SWAPPED.get(k, k) if flipped else k] += number(params[k])
    return [device_line(groups[item], item) if isinstance(item, tuple) else item
            for item in out]


def device_line(group, key):
    gate, bulk, model = key[0], key[1], key[2]
    words = [group["name"], group["d"], gate, group["s"], bulk, model,
             f"w={group['w']:.6g}", f"ng={group['ng']}"]
    words += [f"{k}={group[k]:.6g}" for k in ("ad", "as", "pd", "ps") if group[k]]
    words += [f"{k}={v}" for k, v in sorted(group["rest"].items())]
    return " ".join(words)


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    source, target = sys.argv[1], sys.argv[2]
    try:
        with open(source) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise SystemExit(f"{source}: {error}") from None
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise SystemExit(f"{source}: no subcircuit")
    try:
        merged = merge(lines)
    except NetlistError as error:
        raise SystemExit(f"{source}: {error}") from None
    header = f"* written by tools/fingers.py from {source}: parallel fingers merged"
    with open(target, "w") as handle:
        handle.write("\n".join([header] + merged) + "\n")
    before = sum(1 for line in lines if line[:1] in "Xx" and parse_device(line))
    after = sum(1 for line in merged if line[:1] in "Xx" and parse_device(line))
    print(f"{source}: {before} transistors merged into {after}")


if __name__ == "__main__":
    main()
