"""Corner parameter files for the phase-domain plant, from the corner's bench runs."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

# corner settings of the locked limits file, and the kit's passives at each
CORNERS = {
    "tt": {"vdd": 1.2, "rppd_sq": 260.0, "cmim": 1.0},
    "slow": {"vdd": 1.14, "rppd_sq": 286.0, "cmim": 1.1},
    "fast": {"vdd": 1.26, "rppd_sq": 234.0, "cmim": 0.9},
}

CMIM_F_PER_UM2 = 1.5e-15
VARACTOR_F = 0.2e-12
LADDER = {"lo": 0.31, "mid": 0.50, "hi": 0.675}
T_BIAS_S = 1.0e-6

# the force bench's settling band, and its steps: from 0 V at power-up, then vr_mid to
# vr_lo, vr_lo to vr_hi and vr_hi back to vr_mid
FORCE_BAND_V = 1e-3
FORCE_STEPS = {"powerup": (None, "mid"), "lo": ("mid", "lo"), "hi": ("lo", "hi"),
               "mid": ("hi", "mid")}

# the powerup bench's wake table: a row every 50 ns from 0 to 3 us after pd falls
WAKE_HEADER = ["t_us", "tail_err_pct"]
WAKE_STEP_US = 0.05
WAKE_END_US = 3.0

# wiring capacitors counted on the filter node they load
WIRE_NODE = {"vcp": "c2", "nz": "c1", "vctrl": "c3"}


def read_tuning(path):
    """osc_tuning.txt: a header, then band, vctrl (V) and frequency (GHz) a line."""
    lines = Path(path).read_text().split("\n")
    if not lines or lines[0].split() != ["band", "vctrl_v", "f_ghz"]:
        raise ValueError(f"{path}: not an osc tuning table")
    points = {}
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3:
            raise ValueError(f"{path}:{number}: expected band, vctrl and frequency")
        band, v, f = int(fields[0]), float(fields[1]), float(fields[2])
        if not 0 <= band < 16:
            raise ValueError(f"{path}:{number}: band {band} out of range")
        if f > 0:
            points.setdefault(band, []).append((v, f * 1e9))
    bands = []
    for band in range(16):
        pairs = sorted(points.get(band, []))
        if len(pairs) < 2:
            raise ValueError(f"{path}: band {band} has fewer than two measured points")
        bands.append({"v": [v for v, _ in pairs], "f_hz": [f for _, f in pairs]})
    return bands


def read_filter(path, corner):
    """R1, C1, C2, R3 and C3 of ip/lpf.sp at the corner's sheet resistance and capacitance."""
    scale = CORNERS[corner]
    values = {"r1": 0.0, "c1": 0.0, "c2": 0.0, "r3": 0.0, "c3": VARACTOR_F * scale["cmim"]}
    for line in Path(path).read_text().split("\n"):
        fields = line.split(";")[0].split()
        if len(fields) < 4 or not fields[0].lower().startswith("x"):
            continue
        name = fields[0].lower()
        params = dict(f.split("=", 1) for f in fields if "=" in f)
        model = [f for f in fields if "=" not in f][-1]
        if model == "rppd":
            squares = si(params["l"]) / si(params["w"])
            key = name[1:3]
            if key in ("r1", "r3"):
                values[key] += squares * scale["rppd_sq"]
        elif model == "cap_cmim":
            key = name[1:3]
            if key in ("c1", "c2", "c3"):
                area_um2 = si(params["w"]) * si(params["l"]) * 1e12
                values[key] += area_um2 * CMIM_F_PER_UM2 * scale["cmim"]
        elif model == "cparasitic" and fields[1] in WIRE_NODE:
            values[WIRE_NODE[fields[1]]] += si(params["c"])
    for key, value in values.items():
        if value <= 0:
            raise ValueError(f"{path}: no {key} found")
    return values


def si(text):
    suffixes = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([0-9.eE+-]+)([fpnumk]?)", text.strip())
    if not match:
        raise ValueError(f"can't read the value {text}")
    return float(match.group(1)) * suffixes.get(match.group(2), 1.0)


def read_unit_current(path):
    """I_u from a pfdcp run log: its iu_ua, the gain at the highest code over code + 1."""
    for line in Path(path).read_text().split("\n"):
        match = re.fullmatch(r"\s*iu_ua\s*=\s*([0-9.eE+-]+)\s*", line)
        if match:
            value = float(match.group(1)) * 1e-6
            if not 1e-6 < value < 100e-6 or math.isnan(value):
                raise ValueError(f"{path}: iu_ua out of range")
            return value
    raise ValueError(f"{path}: no iu_ua line")


def read_figures(path, names):
    """The named 'name = number' figures of a run log, the last of each; a missing or
    garbled one is an error."""
    text = Path(path).read_text(errors="replace")
    figures = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if not found:
            raise ValueError(f"{path}: no {name} line")
        try:
            value = float(found[-1])
        except ValueError:
            raise ValueError(f"{path}: {name} is not a number: {found[-1]}") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}: {name} is {value}")
        figures[name] = value
    return figures


def force_params(figures, vr, band=FORCE_BAND_V):
    """Time constants of the forced nodes from the force bench's settling times.

    A node that settles exponentially to within band of a step in t_settle has
    tau = t_settle / ln(step / band). The bench prints vctrl and C1's node. vcp leads
    vctrl through R3 C3 (about 3 ns), so it is given vctrl's figure.
    """
    tau = {"vcp": {}, "c1": {}, "vctrl": {}}
    for step, (start, end) in FORCE_STEPS.items():
        size = abs(vr[end] - (vr[start] if start else 0.0))
        if size <= band:
            raise ValueError(f"force step {step} is within the settling band")
        for node, prefix in (("vctrl", "force_settle"), ("c1", "force_c1_settle")):
            settle = figures[f"{prefix}_{step}_ns"] * 1e-9
            if not 0 < settle < 1e-6:
                raise ValueError(f"{prefix}_{step}_ns out of range: {settle * 1e9}")
            tau[node][step] = settle / math.log(size / band)
        tau["vcp"][step] = tau["vctrl"][step]
    release = figures["force_c1_mv"] * 1e-3
    if not 0 <= release < 0.1:
        raise ValueError(f"force_c1_mv out of range: {release * 1e3}")
    return {"tau_s": tau, "c1_release_v": release}


FORCE_FIGURES = [f"{prefix}_{step}_ns" for prefix in ("force_settle", "force_c1_settle")
                 for step in FORCE_STEPS] + ["force_c1_mv"]


def read_force(path, vr):
    return force_params(read_figures(path, FORCE_FIGURES), vr)


def read_wake(path):
    """wake_tail.txt: the tail current's error (%) every 50 ns for 3 us after pd falls."""
    lines = [line for line in Path(path).read_text().split("\n") if line.strip()]
    if not lines or lines[0].split() != WAKE_HEADER:
        raise ValueError(f"{path}: not a wake table")
    t_us, err = [], []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            if len(fields) != 2:
                raise ValueError
            t, e = float(fields[0]), float(fields[1])
        except ValueError:
            raise ValueError(f"{path}:{number}: expected a time and a tail error") from None
        if not (math.isfinite(t) and math.isfinite(e) and -100 <= e <= 100):
            raise ValueError(f"{path}:{number}: tail error out of range")
        t_us.append(t)
        err.append(e)
    rows = round(WAKE_END_US / WAKE_STEP_US) + 1
    expected = [k * WAKE_STEP_US for k in range(rows)]
    if len(t_us) != rows or any(abs(a - b) > 1e-6 for a, b in zip(t_us, expected)):
        raise ValueError(f"{path}: expected a row every 50 ns from 0 to 3 us")
    return {"t_s": [round(k * WAKE_STEP_US * 1e-6, 12) for k in range(rows)],
            "tail_err_pct": err}


def read_pushing(path):
    """The osc bench's pushing (MHz per % of tail current) in Hz per %."""
    push = read_figures(path, ["pushing_mhz_pct"])["pushing_mhz_pct"]
    # the deck prints 99e3 when a pushing run stops
    if not 0 < abs(push) < 100:
        raise ValueError(f"{path}: pushing_mhz_pct out of range: {push}")
    return push * 1e6


def read_wide(path):
    """widedet's trip point and its largest value, in seconds."""
    figures = read_figures(path, ["widedet_trip_ps", "widedet_trip_max_ps"])
    trip, trip_max = figures["widedet_trip_ps"], figures["widedet_trip_max_ps"]
    if not 0 < trip <= trip_max < 1000:
        raise ValueError(f"{path}: widedet trip points out of range: {trip}, {trip_max}")
    return trip * 1e-12, trip_max * 1e-12


def run_folder(folder, *files):
    folder = Path(folder)
    paths = [folder / name for name in files]
    for path in paths:
        if not path.is_file():
            raise ValueError(f"{path} is missing")
    return paths


def build(corner, runs, lpf_netlist="ip/lpf.sp", note=None):
    """The corner file from run folders of the osc, pfdcp, force, powerup and widedet
    benches at the corner (runs maps each bench to its folder)."""
    vdd = CORNERS[corner]["vdd"]
    vr = {level: round(ratio * vdd, 4) for level, ratio in LADDER.items()}
    tuning, osc_log = run_folder(runs["osc"], "osc_tuning.txt", "run.log")
    (pfdcp_log,) = run_folder(runs["pfdcp"], "run.log")
    (force_log,) = run_folder(runs["force"], "run.log")
    (wake_table,) = run_folder(runs["powerup"], "wake_tail.txt")
    (wide_log,) = run_folder(runs["widedet"], "run.log")
    unit = read_unit_current(pfdcp_log)
    wake = read_wake(wake_table)
    wake["push_hz_per_pct"] = read_pushing(osc_log)
    wide_s, wide_max_s = read_wide(wide_log)
    named = "; ".join(f"{bench} {Path(runs[bench])}" for bench in
                      ("osc", "pfdcp", "force", "powerup", "widedet"))
    return {
        "corner": corner,
        "vdd": vdd,
        "source": (f"generated by tools/fits.py at {corner} from the bench runs in ({named}): "
                   f"the osc bench's tuning table and pushing_mhz_pct, I_u = "
                   f"{unit * 1e6:.2f} uA (pfdcp iu_ua), the force bench's settling times "
                   f"and force_c1_mv, the powerup bench's wake_tail.txt, widedet_trip_ps and "
                   f"widedet_trip_max_ps, and the filter of ip/lpf.sp at the corner's rppd "
                   f"and cap_cmim" + (f"; {note}" if note else "")),
        "vr": vr,
        "bands": read_tuning(tuning),
        "icp_a": [unit * (code + 1) for code in range(32)],
        "lpf": read_filter(lpf_netlist, corner),
        "vwin": {"lo": vr["lo"], "hi": vr["hi"]},
        "t_bias_s": T_BIAS_S,
        "force": read_force(force_log, vr),
        "wake": wake,
        "wide_s": wide_s,
        "wide_max_s": wide_max_s,
    }


BENCHES = ("osc", "pfdcp", "force", "powerup", "widedet")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner", choices=sorted(CORNERS))
    for bench in BENCHES:
        parser.add_argument(f"--{bench}", required=True,
                            help=f"run folder of a {bench} bench run at the corner")
    parser.add_argument("--lpf", default="ip/lpf.sp")
    parser.add_argument("--note", help="added to the source field, for example the commit")
    parser.add_argument("--out", help="default tests/cases/corner_CORNER.json")
    args = parser.parse_args(argv)
    runs = {bench: getattr(args, bench) for bench in BENCHES}
    params = build(args.corner, runs, args.lpf, args.note)
    out = Path(args.out or f"tests/cases/corner_{args.corner}.json")
    out.write_text(json.dumps(params, indent=1) + "\n")
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
