"""Per-cycle checks of a loop run: feedback counts, the sign of the pump's charge, Icp."""

import re

import numpy as np

from tsuqa.edges import MeasureError

CAPACITORS = ("cap_cmim", "cparasitic")


def shown_capacitances(text):
    """Device name to capacitance from ngspice's `show c : capacitance` listing."""
    values = {}
    devices = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "device":
            devices = words[1:]
        elif words[0] == "capacitance":
            if devices is None or len(words) - 1 != len(devices):
                raise MeasureError("capacitance row without a matching device row")
            for device, value in zip(devices, words[1:]):
                try:
                    values[device.lower()] = float(value)
                except ValueError:
                    raise MeasureError(f"unparsed capacitance {value!r}") from None
            devices = None
    if not values:
        raise MeasureError("no capacitances in the listing")
    return values


def subckt_lines(netlist_text, name):
    """Lines of one .subckt (continuations joined), the .subckt line first."""
    joined = []
    for line in netlist_text.splitlines():
        line = re.split(r"[;$]", line, maxsplit=1)[0].rstrip()
        if not line.strip():
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    body = None
    for line in joined:
        words = line.lower().split()
        if words[:2] == [".subckt", name]:
            body = [line]
        elif body is not None:
            if words[:1] == [".ends"]:
                return body
            body.append(line)
    raise MeasureError(f"no whole .subckt {name} in the netlist")


def filter_node_caps(netlist_text, shown, instance, name="lpf"):
    """Capacitance to ground at each node of the filter, from its own netlist.

    `shown` holds the capacitances that ngspice listed for the filter placed as
    `instance` (for example xlpf). Every capacitor must sit between a node and the
    filter's ground port, the last port.
    """
    lines = subckt_lines(netlist_text, name)
    ports = lines[0].lower().split()[2:]
    ground = ports[-1]
    caps = {}
    for line in lines[1:]:
        words = [w for w in line.lower().split() if "=" not in w]
        if not words or not words[0].startswith("x") or words[-1] not in CAPACITORS:
            continue
        plus, minus = words[1], words[2]
        if minus != ground:
            raise MeasureError(f"{words[0]} is not to the filter's ground")
        device = f"c.{instance}.{words[0]}.c1"
        if device not in shown:
            raise MeasureError(f"no capacitance listed for {device}")
        caps[plus] = caps.get(plus, 0.0) + shown[device]
    if not caps:
        raise MeasureError(f"no capacitors in .subckt {name}")
    return caps, ports


def filter_charge(wave, caps, node_name):
    """Charge on the filter's capacitors over time; node_name maps a filter node to
    the wave's column."""
    total = 0.0
    for node, capacitance in caps.items():
        column = node_name(node)
        if column not in wave:
            raise MeasureError(f"the run saved no {column}")
        total = total + capacitance * wave[column]
    return total


def delivered_charge(time, current, level, capacitance):
    """Charge that a current has carried up to each time, plus what a capacitance at
    the current's source node holds at that node's level."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    level = np.asarray(level, dtype=float)
    if time.size < 2 or current.shape != time.shape or level.shape != time.shape:
        raise MeasureError("time, current and level differ in length or are too short")
    if not (np.all(np.isfinite(current)) and np.all(np.isfinite(level))):
        raise MeasureError("the current or the level is not finite")
    carried = np.concatenate([[0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)])
    return carried + capacitance * level


def paired(ref_rise, div_rise):
    """The feedback edge nearest each reference edge."""
    ref_rise = np.asarray(ref_rise, dtype=float)
    div_rise = np.asarray(div_rise, dtype=float)
    if ref_rise.size == 0 or div_rise.size == 0:
        raise MeasureError("no reference or no feedback edges")
    return div_rise[np.abs(div_rise[None, :] - ref_rise[:, None]).argmin(axis=1)]


def quiet_times(ref_rise, div_rise, lead):
    """A moment `lead` before the earlier edge of each reference cycle's pair, when the
    PFD is idle."""
    return np.minimum(ref_rise, paired(ref_rise, div_rise)) - lead


def mean_before(time, value, at, window):
    """Mean of value over [at - window, at], for each time in `at`."""
    result = []
    for t in np.atleast_1d(at):
        keep = (time >= t - window) & (time <= t)
        if keep.sum() < 5:
            raise MeasureError(f"too few points before {t:.4g} s")
        result.append(np.trapezoid(value[keep], time[keep]) / (time[keep][-1] - time[keep][0]))
    return np.array(result)


def cycle_charges(time, charge, ref_rise, div_rise, lead=0.2e-9, window=0.3e-9):
    """Net charge into the filter over each reference cycle but the last, between the
    quiet moments before successive edge pairs."""
    samples = quiet_times(ref_rise, div_rise, lead)
    if samples[0] - window < time[0]:
        raise MeasureError("the first cycle starts before the run")
    levels = mean_before(np.asarray(time), np.asarray(charge), samples, window)
    return np.diff(levels), samples


def wrong_sign_cycles(errors, charges, floor):
    """Cycles with an error beyond `floor` whose net charge has the other sign.

    A late feedback edge (positive error) must bring net charge into the filter.
    `charges` has one entry fewer than `errors` when the last cycle is open.
    """
    errors = np.asarray(errors, dtype=float)[:len(charges)]
    charges = np.asarray(charges, dtype=float)
    if errors.size == 0 or errors.size != charges.size:
        raise MeasureError("errors and charges do not pair up")
    judged = np.abs(errors) > floor
    return int(np.sum(judged & (np.sign(charges) != np.sign(errors))))


def feedback_counts(time, tank, div_rise):
    """Oscillator periods (rising zero crossings of the tank's difference) in each
    feedback period between successive div edges."""
    time = np.asarray(time, dtype=float)
    tank = np.asarray(tank, dtype=float)
    if time.shape != tank.shape or time.size < 2:
        raise MeasureError("tank and time differ in length or are too short")
    above = tank >= 0
    index = np.nonzero(~above[:-1] & above[1:])[0]
    crossing = time[index] - tank[index] * (time[index + 1] - time[index]) / \
        (tank[index + 1] - tank[index])
    div_rise = np.asarray(div_rise, dtype=float)
    if div_rise.size < 2:
        raise MeasureError("fewer than two feedback edges")
    if crossing.size == 0 or crossing[0] > div_rise[0]:
        raise MeasureError("the tank does not run before the first feedback edge")
    return np.diff(np.searchsorted(crossing, div_rise, side="right"))


def high_time(time, value, level, t0, t1):
    """Time that value spends above level within [t0, t1], from interpolated crossings."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    keep = (time >= t0) & (time <= t1)
    t, v = time[keep], value[keep]
    if t.size < 2:
        raise MeasureError("too few points for a pulse width")
    above = v >= level
    width = 0.0
    for k in range(t.size - 1):
        if above[k] and above[k + 1]:
            width += t[k + 1] - t[k]
        elif above[k] != above[k + 1]:
            cross = t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])
            width += (t[k + 1] - cross) if above[k + 1] else (cross - t[k])
    return width


def pump_current(charge, up_width, dn_width, least=50e-12):
    """Pump current from one cycle's net charge and the difference of its pulses."""
    difference = up_width - dn_width
    if abs(difference) < least:
        raise MeasureError(f"up and dn differ by {difference * 1e12:.1f} ps only")
    return charge / difference


def worst_ratio(ratios):
    """The ratio farthest from one."""
    ratios = np.asarray(ratios, dtype=float)
    if ratios.size == 0 or not np.all(np.isfinite(ratios)):
        raise MeasureError("no ratios, or one that is not finite")
    return float(ratios[np.argmax(np.abs(ratios - 1))])
