"""Bandwidth rows of trim rules, from the parameter files of model bench runs."""

import argparse
import json
import pathlib
import sys

import numpy as np
from scipy.optimize import brentq

from model import loop
from tsuqa.edges import MeasureError

GRID = np.geomspace(1e3, 1e9, 1200)
W_K = 512
KEYS = ("vr", "vwin", "bands", "pump_gain", "lpf", "t_div_s")


def load(path):
    try:
        params = json.loads(pathlib.Path(path).read_text())
        missing = [key for key in KEYS if key not in params]
        missing += [f"vr.{level}" for level in ("lo", "mid", "hi")
                    if level not in params.get("vr", {})]
        if missing:
            raise KeyError(", ".join(missing))
        bands = [loop.Tuning(b["v"], b["f_hz"]) for b in params["bands"]]
        fine = [k for k, b in enumerate(params["bands"]) if len(b["v"]) > 3]
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise MeasureError(f"{path}: {error!r}") from None
    # the bench sweeps the choosable bands finely and leaves the rest at three points
    chosen = [k for k in fine if bands[k].reaches(loop.F_TARGET, params["vr"]["lo"],
                                                   params["vr"]["hi"])]
    if not chosen:
        raise MeasureError(f"{path}: no choosable band")
    return params, bands, chosen


def chord_rule(k0_x16, ends_x16=None):
    """The logic's rule; with ends_x16, a target in the outer quarters of the span
    between the two force counts takes that K0 instead."""
    def rule(params, tuning, m):
        vr = params["vr"]
        low = loop.count(tuning(vr["lo"]), m, W_K)
        high = loop.count(tuning(vr["hi"]), m, W_K)
        dcount = high - low
        k0 = k0_x16
        if ends_x16 is not None and dcount > 0:
            place = (W_K * loop.MODES[m][0] - low) / dcount
            if place < 0.25 or place > 0.75:
                k0 = ends_x16
        return loop.trim_code(k0, m, dcount)
    return rule


def half_rule(k0_x16):
    """Gain over half the step, vr_mid to the level on the target's side, counted over
    2 W_K and scaled to the whole step so that K0 keeps its meaning."""
    def rule(params, tuning, m):
        vr = params["vr"]
        middle = loop.count(tuning(vr["mid"]), m, W_K)
        side = "hi" if W_K * loop.MODES[m][0] >= middle else "lo"
        counts = sorted(loop.count(tuning(vr[level]), m, 2 * W_K) for level in ("mid", side))
        scale = (vr["hi"] - vr["lo"]) / abs(vr[side] - vr["mid"]) / 2
        dcount = round((counts[1] - counts[0]) * scale)
        return loop.trim_code(k0_x16, m, dcount)
    return rule


def case(params, tuning, m, code, shift, scale):
    return loop.run_case(loop.loop_blocks(params), tuning, m, code, GRID, shift, scale)


def rows(path, rule, hold_k0_x16=None):
    """bw, spread and drift rows of one corner's parameter file under a trim rule, and
    with hold_k0_x16 the hold rows of the logic's rule at that K0."""
    params, bands, chosen = load(path)
    vr, window = params["vr"], params["vwin"]
    nominal = min(chosen, key=lambda b: abs(bands[b](vr["mid"]) - loop.F_TARGET))
    groups = {"": [], "spread_": [], "drift_": []}
    for band in chosen:
        tuning = bands[band]
        for m in loop.MODES:
            code = rule(params, tuning, m)
            groups[""].append(case(params, tuning, m, code, 0.0, 1.0))
            if band == nominal:
                groups["spread_"] += [case(params, tuning, m, code, 0.0, scale)
                                      for scale in (0.8, 1.25)]
            for shift in (-loop.DRIFT_HZ, loop.DRIFT_HZ):
                if tuning.reaches(loop.F_TARGET - shift, window["lo"], window["hi"]):
                    groups["drift_"] += [case(params, tuning, m, code, shift, scale)
                                         for scale in loop.GAIN_SCALES]
    if hold_k0_x16 is not None:
        groups["hold_"], _ = loop.hold_cases(loop.temperature_ends(params), hold_k0_x16, W_K,
                                             GRID)
    figures = {}
    for prefix, cases in groups.items():
        extremes = loop.summary(cases)
        figures[f"{prefix}bw_min_mhz"] = extremes["bw_min"] / 1e6
        figures[f"{prefix}bw_max_mhz"] = extremes["bw_max"] / 1e6
        figures[f"{prefix}peaking_db"] = extremes["peaking"]
    return figures


def drift_floor(path, k0_x16=192, limit=6e6):
    """drift_bw_low of the nominal band with the pump current set freely so that its
    spread_bw_high case sits exactly on the limit."""
    params, bands, chosen = load(path)
    vr, window = params["vr"], params["vwin"]
    nominal = min(chosen, key=lambda b: abs(bands[b](vr["mid"]) - loop.F_TARGET))
    tuning = bands[nominal]
    worst = None
    for m in loop.MODES:
        code = chord_rule(k0_x16)(params, tuning, m)

        def high(factor):
            return case(params, tuning, m, code, 0.0, 1.25 * factor)["f3db"] - limit

        factor = brentq(high, 0.3, 3.0)
        for shift in (-loop.DRIFT_HZ, loop.DRIFT_HZ):
            if tuning.reaches(loop.F_TARGET - shift, window["lo"], window["hi"]):
                low = case(params, tuning, m, code, shift, 0.8 * factor)["f3db"]
                worst = low if worst is None else min(worst, low)
    if worst is None:
        raise MeasureError(f"{path}: every drift of the nominal band leaves the window")
    return worst / 1e6


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", nargs="+", type=pathlib.Path)
    parser.add_argument("--k0-x16", type=int, nargs="+", required=True)
    parser.add_argument("--rule", choices=("chord", "half"), default="chord")
    parser.add_argument("--ends-x16", type=int, help="K0_X16 for a target in the outer quarters")
    parser.add_argument("--floor", action="store_true",
                        help="also print drift_bw_low with the pump gain set freely")
    parser.add_argument("--hold", action="store_true",
                        help="also print the hold rows, the logic's rule at each K0")
    args = parser.parse_args(argv)
    if args.hold and (args.rule != "chord" or args.ends_x16 is not None):
        parser.error("--hold takes the logic's rule alone")
    try:
        for k0_x16 in args.k0_x16:
            rule = (half_rule(k0_x16) if args.rule == "half"
                    else chord_rule(k0_x16, args.ends_x16))
            for path in args.params:
                figures = rows(path, rule, k0_x16 if args.hold else None)
                if args.floor:
                    figures["drift_floor_mhz"] = drift_floor(path)
                text = " ".join(f"{name} = {value:.4g}" for name, value in figures.items())
                print(f"k0_x16 = {k0_x16} {path.parent.name}: {text}")
    except MeasureError as error:
        sys.exit(f"trimscan: {error}")


if __name__ == "__main__":
    main()
