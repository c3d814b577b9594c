"""ngspice ASCII raw files and the trim constants of the control logic."""

import pathlib
import re

import numpy as np

from tsuqa.edges import MeasureError


def read_ascii_raw(path):
    """Return (names, data) of a real ASCII raw file; data is points by variables.

    Variable names may hold spaces (ngspice's per-device noise names do), so the
    variable table is split on tabs.
    """
    try:
        lines = pathlib.Path(path).read_text(errors="replace").splitlines()
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error}") from error
    fields, names = {}, []
    k = 0
    while k < len(lines) and not lines[k].startswith("Variables:"):
        key, _, value = lines[k].partition(":")
        fields[key.strip()] = value.strip()
        k += 1
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: header lacks its sizes") from None
    if "complex" in fields.get("Flags", ""):
        raise MeasureError(f"{path}: complex data is not read here")
    k += 1
    for line in lines[k:k + count]:
        parts = line.strip("\n").split("\t")
        parts = [p for p in parts if p != ""]
        if len(parts) < 3 or not parts[0].strip().isdigit():
            raise MeasureError(f"{path}: unparsed variable line {line!r}")
        names.append(parts[1].strip())
    k += count
    if len(names) != count or k >= len(lines) or not lines[k].startswith("Values:"):
        raise MeasureError(f"{path}: variable table and values do not match")
    numbers = " ".join(lines[k + 1:]).split()
    values = []
    position = 0
    try:
        for point in range(points):
            if int(numbers[position]) != point:
                raise MeasureError(f"{path}: point {point} is out of order")
            row = [float(v) for v in numbers[position + 1:position + 1 + count]]
            if len(row) != count:
                raise MeasureError(f"{path}: point {point} is short")
            values.append(row)
            position += count + 1
    except (IndexError, ValueError):
        raise MeasureError(f"{path}: values are short or unparsed") from None
    data = np.array(values)
    if data.shape != (points, count) or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: values are short or not finite")
    return names, data


def device_spectra(names, data, prefix="onoise_"):
    """Each device's total output noise density (V/rtHz) from a noise1 plot.

    ngspice lists every device's total and then its parts under longer names (the
    total's name followed by "_" or a space), so only names that extend no other are
    kept and no device is counted twice.
    """
    plain = [name[2:-1] if name[:2] in ("v(", "i(") and name.endswith(")") else name
             for name in names]
    totals = {}
    for name, column in zip(plain, data.T):
        if name.startswith(prefix) and name != prefix + "spectrum":
            totals[name[len(prefix):]] = column
    devices = sorted(totals)
    spectra = {}
    for device in devices:
        if any(device.startswith(other + "_") or device.startswith(other + " ")
               for other in devices if other != device):
            continue
        spectra[device] = totals[device]
    if not spectra:
        raise MeasureError("no per-device noise in the raw file")
    return spectra


PARAMETER = re.compile(r"^\s*(?:localparam|parameter)\s+(?:int\s+(?:unsigned\s+)?)?"
                       r"(\w+)\s*=\s*(\d+)\s*;", re.MULTILINE)


def ctrl_constants(path, wanted=("K0_X16", "W_K")):
    """Integer parameters of rtl/ctrl_pkg.sv; a missing file or name is an error."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"can't read the control logic's constants: {error}") from None
    found = {name: int(value) for name, value in PARAMETER.findall(text)}
    missing = [name for name in wanted if name not in found]
    if missing:
        raise MeasureError(f"{path} defines no {', '.join(missing)}")
    return {name: found[name] for name in wanted}
