"""Phase-domain loop: filter, open-loop gain, trim and the closed loop's transfers."""

import math

import numpy as np
from scipy.interpolate import PchipInterpolator

from model.pumpgain import PumpGain
from tsuqa.edges import MeasureError
from tsuqa.loopgain import margins

F_TARGET = 6.4e9
MODES = {14: (7, 0), 15: (7, 1), 16: (8, 0)}
CODES = 32

# drift of a band's curve after the trim, and the trimmed gain's own error budget
DRIFT_HZ = 40e6
GAIN_SCALES = (0.8, 1.0, 1.25)

# the ends of the temperature range, over which a trimmed code is held
TEMP_RANGE = (-40.0, 105.0)


def f_ref(m):
    """Reference of mode M: the oscillator runs at 2 M times it."""
    return F_TARGET / (2 * m)


def impedance(freq, lpf):
    """Z(s) = vctrl / i_cp of the third-order filter: C2 || (R1 + 1/sC1), then R3-C3."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    r1, c1, c2, r3, c3 = (lpf[k] for k in ("r1", "c1", "c2", "r3", "c3"))
    y_vcp = s * c2 + 1 / (r1 + 1 / (s * c1)) + 1 / (r3 + 1 / (s * c3))
    return (1 / y_vcp) / (1 + s * r3 * c3)


def open_loop(freq, z, icp, kvco, n, delay):
    """G(s) = Icp Z Kvco exp(-s delay) / (N s), Kvco in Hz/V."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    return icp * z * kvco * np.exp(-s * delay) / (n * s)


class Tuning:
    """One band's settled frequency against vctrl, monotone cubic between points."""

    def __init__(self, v, f):
        v = np.asarray(v, dtype=float)
        f = np.asarray(f, dtype=float)
        if v.size < 2 or v.shape != f.shape or np.any(np.diff(v) <= 0):
            raise MeasureError("a band needs two or more points at rising vctrl")
        self.v, self.f = v, f
        self.curve = PchipInterpolator(v, f, extrapolate=False)
        self.slope = self.curve.derivative()

    def __call__(self, vctrl):
        value = self.curve(vctrl)
        if np.any(np.isnan(value)):
            raise MeasureError(f"vctrl {vctrl} lies outside the band's points")
        return value

    def reaches(self, f_target, v_lo, v_hi):
        return bool(self(v_lo) <= f_target <= self(v_hi))

    def vctrl_for(self, f_target):
        """Control voltage of a target frequency, where the curve rises through it."""
        for k in range(self.v.size - 1):
            if self.f[k] <= f_target <= self.f[k + 1] and self.f[k + 1] > self.f[k]:
                lo, hi = self.v[k], self.v[k + 1]
                for _ in range(60):
                    mid = (lo + hi) / 2
                    if self(mid) < f_target:
                        lo = mid
                    else:
                        hi = mid
                return (lo + hi) / 2
        raise MeasureError(f"{f_target / 1e9:.4f} GHz is not on the band's curve")

    def kvco(self, vctrl):
        return float(self.slope(vctrl))


def count(f_vco, m, window):
    """fcnt over `window` reference cycles: it counts the pre23 output, P per M inputs."""
    p, _ = MODES[m]
    # a hair added so that an exact count is not lost to rounding
    return math.floor(window * p * f_vco / (2 * m * f_ref(m)) + 1e-9)


def trim_code(k0_x16, m, dcount):
    """code = round(K0_X16 M P / (16 dcount)) - 1, clipped to 0..31, in the logic's
    integer steps: floor((2 K0_X16 M P + 16 dcount) / (32 dcount))."""
    p, _ = MODES[m]
    if dcount <= 0:
        raise MeasureError(f"count difference {dcount}: the gain step reads no gain")
    code = (2 * k0_x16 * m * p + 16 * dcount) // (32 * dcount) - 1
    return min(max(code, 0), CODES - 1)


def choosable_bands(bands, vr):
    """Bands whose reach between the force levels vr_lo and vr_hi holds 6.4 GHz."""
    chosen = [k for k, band in enumerate(bands) if band.reaches(F_TARGET, vr["lo"], vr["hi"])]
    if not chosen:
        raise MeasureError("no band reaches 6.4 GHz between vr_lo and vr_hi")
    return chosen


def trimmed(tuning, vr, m, k0_x16, w_k):
    """dcount and the pump code that the trim sets on a band's curve."""
    dcount = count(tuning(vr["hi"]), m, w_k) - count(tuning(vr["lo"]), m, w_k)
    return dcount, trim_code(k0_x16, m, dcount)


def loop_blocks(params):
    """What a loop case takes from a parameter file besides the curves: the filter, the
    divider's delay and the pump's gain in lock as a function of code and vctrl."""
    return {"lpf": params["lpf"], "t_div_s": params["t_div_s"],
            "pump": PumpGain.from_table(params["pump_gain"])}


def run_case(blocks, tuning, m, code, freq, shift=0.0, scale=1.0):
    """Loop figures of a code on a band's curve, locked where the curve crosses
    F_TARGET - shift. blocks holds lpf, t_div_s and pump, Icp as a function of code and
    vctrl; scale multiplies Icp."""
    v_lock = tuning.vctrl_for(F_TARGET - shift)
    kvco = tuning.kvco(v_lock)
    icp = blocks["pump"](code, v_lock) * scale
    n = 2 * m
    z = impedance(freq, blocks["lpf"])
    # The divider's delay goes into Z, so that loopgain's half-period delay stays as is.
    s = 2j * np.pi * freq
    fc, pm, f3db, peaking = margins(freq, z * np.exp(-s * blocks["t_div_s"]), icp, kvco, n,
                                    1 / f_ref(m))
    return {"m": m, "code": code, "icp": icp, "v_lock": v_lock, "kvco": kvco, "n": n,
            "fc": fc, "pm": pm, "f3db": f3db, "peaking": peaking, "shift": shift,
            "scale": scale}


def loop_case(params, bands, band, m, k0_x16, w_k, freq, shift=0.0, scale=1.0):
    """Trim and loop figures of one band and mode.

    The code is trimmed on the measured curve. A shift (Hz) then moves the curve, so
    the loop locks where the measured curve crosses F_TARGET - shift and runs on the
    local gain and the pump's gain in lock there; scale multiplies that pump gain.
    """
    dcount, code = trimmed(bands[band], params["vr"], m, k0_x16, w_k)
    case = run_case(loop_blocks(params), bands[band], m, code, freq, shift, scale)
    return dict(case, band=band, dcount=dcount)


def drift_cases(params, bands, chosen, k0_x16, w_k, freq, shifts=(-DRIFT_HZ, DRIFT_HZ),
                scales=GAIN_SCALES):
    """Trimmed loops of every chosen band and M with the curve moved by each shift after
    the trim, at each gain scale.

    A shift that takes the lock point out of the lock window is not run as a loop,
    because vwin drops lock there and the logic calibrates again. Those (band, M,
    shift) triples are returned apart.
    """
    window = params["vwin"]
    cases, relocks = [], []
    for band in chosen:
        for m in MODES:
            for shift in shifts:
                if not bands[band].reaches(F_TARGET - shift, window["lo"], window["hi"]):
                    relocks.append((band, m, shift))
                    continue
                cases += [loop_case(params, bands, band, m, k0_x16, w_k, freq, shift, scale)
                          for scale in scales]
    return cases, relocks


def end_blocks(end):
    """One temperature's runs as the loop sees them: the bands by code, the ladder, the
    filter with the varactor, the divider's delay and the pump's gain in lock."""
    try:
        bands = end["bands"]
        if isinstance(bands, list):
            bands = dict(enumerate(bands))
        # A band left at the three force levels was found not to reach 6.4 GHz there.
        return dict(loop_blocks(end), temp=float(end["temp"]), vr=end["vr"],
                    bands={int(k): Tuning(b["v"], b["f_hz"]) for k, b in bands.items()
                           if len(b["v"]) > 3})
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise MeasureError(f"the runs at one temperature lack {error!r}") from None


def temperature_ends(params):
    """The blocks at each end of the temperature range: the corner's own runs where the
    corner sits at an end, and the runs that the bench made at that temperature
    otherwise."""
    if "temp" not in params:
        raise MeasureError("the runs name no temperature")
    ends = [end_blocks(end) for end in params.get("ends", [])]
    if float(params["temp"]) in TEMP_RANGE:
        ends.append(end_blocks(params))
    found = {end["temp"]: end for end in ends}
    if len(found) != len(ends) or sorted(found) != sorted(TEMP_RANGE):
        raise MeasureError(f"runs at {sorted(e['temp'] for e in ends)} C, not once at each "
                           f"of {TEMP_RANGE} C")
    return found


def hold_cases(ends, k0_x16, w_k, freq):
    """Loops trimmed at one end of the temperature range and run at the other on the
    same band and code, over every band that reaches 6.4 GHz at the trim and every M.

    A band whose lock point at the other end lies outside the window (vr_lo to vr_hi),
    or that was not run there because it does not reach 6.4 GHz, drops lock and is
    calibrated again, so it is returned apart and not run.
    """
    cases, relocks = [], []
    for cal_temp, run_temp in (TEMP_RANGE, TEMP_RANGE[::-1]):
        cal, run = ends[cal_temp], ends[run_temp]
        for band, tuning in sorted(cal["bands"].items()):
            if not tuning.reaches(F_TARGET, cal["vr"]["lo"], cal["vr"]["hi"]):
                continue
            held = run["bands"].get(band)
            for m in MODES:
                window = (run["vr"]["lo"], run["vr"]["hi"])
                if held is None or not held.reaches(F_TARGET, *window):
                    relocks.append((band, m, cal_temp, run_temp))
                    continue
                dcount, code = trimmed(tuning, cal["vr"], m, k0_x16, w_k)
                case = run_case(run, held, m, code, freq)
                cases.append(dict(case, band=band, dcount=dcount, cal_temp=cal_temp,
                                  run_temp=run_temp))
    return cases, relocks


def loop_gain(params, case, freq):
    """G(j w) of a case, with the half-period sampling delay and the divider's."""
    z = impedance(freq, params["lpf"])
    delay = 1 / (2 * f_ref(case["m"])) + params["t_div_s"]
    return open_loop(freq, z, case["icp"], case["kvco"], case["n"], delay), z


def transfers(params, case, freq):
    """Closed-loop transfers to the oscillator's phase (rad):

    vco: from the free-running oscillator's phase, 1 / (1 + G)
    icp: from a current at vcp (A), Z 2 pi Kvco / s / (1 + G)
    vctrl: from a voltage in series at vctrl (V), 2 pi Kvco / s / (1 + G)
    ref: from the phase at the PFD's reference input (rad at f_ref), N G / (1 + G)
    """
    gain, z = loop_gain(params, case, freq)
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    shaping = 1 / (1 + gain)
    vco_gain = 2 * np.pi * case["kvco"] / s
    return {"vco": shaping, "icp": z * vco_gain * shaping, "vctrl": vco_gain * shaping,
            "ref": case["n"] * gain * shaping}


def filter_values(omega, i_total, i_r3, v_nz, v_ctrl):
    """R1, C1, C2, R3, C3 from two AC runs at one frequency with 1 V at vcp.

    With vctrl shorted, i_total flows into vcp, i_r3 through R3 and v_nz is C1's node;
    with vctrl open, v_ctrl is its voltage. Each capacitance includes its node's wiring.
    """
    r3 = float(np.real(1 / i_r3))
    rest = i_total - i_r3
    r1 = float(np.real(1 - v_nz) / np.real(rest))
    c1 = float(np.real((1 - v_nz) / (r1 * 1j * omega * v_nz)))
    c2 = float((np.imag(rest) - np.imag(1 - v_nz) / r1) / omega)
    c3 = float(np.real((1 / v_ctrl - 1) / (1j * omega * r3)))
    values = {"r1": r1, "c1": c1, "c2": c2, "r3": r3, "c3": c3}
    if any(not np.isfinite(v) or v <= 0 for v in values.values()):
        raise MeasureError(f"filter values are not all positive: {values}")
    return values


def summary(cases):
    """Least and greatest bandwidth, greatest peaking, least margin over the cases."""
    if not cases:
        raise MeasureError("no loop cases")
    return {"bw_min": min(c["f3db"] for c in cases), "bw_max": max(c["f3db"] for c in cases),
            "peaking": max(c["peaking"] for c in cases), "pm_min": min(c["pm"] for c in cases),
            "fc_min": min(c["fc"] for c in cases), "fc_max": max(c["fc"] for c in cases)}
