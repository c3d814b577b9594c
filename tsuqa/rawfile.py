"""ngspice binary raw files: the variable table and chosen rows."""

import numpy as np

from tsuqa.edges import MeasureError


def read_raw(path):
    """Return (names, kinds, data) of a real binary raw file; data is rows by variables."""
    try:
        blob = open(path, "rb").read()
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error}") from error
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: not a binary raw file")
    header = blob[:marker].decode("latin-1").splitlines()
    fields = {}
    names, kinds = [], []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit():
                raise MeasureError(f"{path}: unparsed variable line {line!r}")
            names.append(parts[1])
            kinds.append(parts[2])
            continue
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
        if key.strip() == "Variables":
            in_variables = True
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise MeasureError(f"{path}: header lacks its sizes") from error
    if "complex" in fields.get("Flags", ""):
        raise MeasureError(f"{path}: complex data is not read here")
    if len(names) != count:
        raise MeasureError(f"{path}: {len(names)} variables listed, {count} declared")
    body = np.frombuffer(blob, dtype="<f8", offset=marker + len(b"Binary:\n"))
    if body.size != count * points:
        raise MeasureError(f"{path}: {body.size} values, expected {count * points}")
    data = body.reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    return names, kinds, data


def write_raw(path, names, kinds, data):
    """Write a real binary raw file in ngspice's layout (used by the tests)."""
    data = np.asarray(data, dtype="<f8")
    lines = ["Title: tsuqa", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {data.shape[0]}", "Variables:"]
    lines += [f"\t{k}\t{name}\t{kind}" for k, (name, kind) in enumerate(zip(names, kinds))]
    with open(path, "wb") as out:
        out.write(("\n".join(lines) + "\nBinary:\n").encode("latin-1"))
        out.write(data.tobytes())
