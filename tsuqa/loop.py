"""Whole-loop bench: warm-up, force runs, the transistor and settling runs from a phase error.

Run by signoff as a command bench from the project root, with SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_CORNER and SIGNOFF_VDD set.
"""

import concurrent.futures
import json
import os
import pathlib
import subprocess
import sys
import threading

import numpy as np

from model import loop as loopmodel
from model.spicedata import ctrl_constants
from tsuqa import edges, lockcheck
from tsuqa.loopgain import margins
from tsuqa.rawfile import read_raw

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "loop"
OSDI = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"

F_REF = 200e6
T_REF = 1 / F_REF
F_TARGET = 6.4e9
N_VCO = 32
# In the CI run of a877853 the typical 40-cycle run's error stayed between -11.5 and
# -14.7 ps from its 25th reference edge on (the pump's static error and the zero's
# slow tail), so 32 cycles leave the last 8 settled.
WHOLE_CYCLES = 32
SETTLE_CYCLES = 45
SHORT_CYCLES = 10
LAST = 8
ERROR_FLOOR = 30e-12
START_LAG = 130e-12
KVCO_OFFSET = 25e-3
T_WARM = 110e-9
T_KEEP = 12e-9
T_FORCE = 10e-9
T_SETTLED = 5e-9
T_FIRST_MARGIN = 1e-9
T_SETTLE_FIRST = 2.5e-9
T_REWARM = 30e-9
KICK = 0.04

# Maximum time step of every transistor run after the warm-ups, which use 5 ps, by corner.
# The step may move the ten-cycle run's edges by 1 ps at most against 1 ps. At 1.5 ps,
# force runs included, they moved by up to 0.72 ps at tt, 1.03 ps at slow and 0.19 ps at
# fast, each with the same pump code (the snapshots of a clean-clone run of 9113abd), so
# slow keeps 1 ps. At 2 ps they had moved 1.14 ps at tt and 4.4 ps at slow.
STEPS = {"tt": 1.5e-12, "slow": 1e-12, "fast": 1.5e-12}

# The settling runs' oscillator and dividers are phase-domain sources, so their step is
# set by the pump's pulses alone. At 5 ps both settling runs' lock errors came within
# 0.09 ps of those at 1 ps at tt, slow and fast, for a fifth of the CPU time.
SETTLE_STEP = 5e-12

# ngspice processes of one bench at a time
SLOTS = threading.BoundedSemaphore(3)

# CI runs every bench at once on fewer cores than runs. The loop bench's runs keep the
# default niceness and the model bench's run at LOW_PRIORITY, because the loop bench
# holds the longest chains at every corner: in the clean-clone run of da406ba, with only
# the typical chain at the default, the slow and fast runs got a third of a core each and
# would have ended the spec group. Niceness changes no result, only which run waits.
LOW_PRIORITY = 5

SOURCE_DELAY = 2e-9

# Preset codes a corner: M = 16 as P = 8, S = 0, and the band whose tuning curve in the
# osc bench puts 6.4 GHz nearest the middle of the control range: band 9 at typical
# (0.62 V), band 9 at slow (0.58 V) and band 7 at fast (0.70 V). The pump code is not
# preset: the logic's trim rule picks it from the bench's own force runs, and the warm-ups
# run at WARM_CODE.
PRESETS = {
    "tt": {"band": 9, "p": 8, "s": 0},
    "slow": {"band": 9, "p": 8, "s": 0},
    "fast": {"band": 7, "p": 8, "s": 0},
}
WARM_CODE = 24
M_LOOP = 16
CTRL_PKG = ROOT / "rtl" / "ctrl_pkg.sv"

FSEL = {"lo": (1, 0), "mid": (0, 0), "hi": (0, 1)}
VR_RATIO = {"lo": 0.31, "mid": 0.50, "hi": 0.675}
PROBES = ["v(xcore.refb)", "v(xcore.div)", "v(xcore.vctrl)", "v(xcore.vcp)",
          "v(xcore.xlpf.nz)", "v(xcore.up)", "v(xcore.dn)", "v(xcore.tkp)", "v(xcore.tkn)",
          "i(vdd)", "i(v.xcore.vpump)"]
FORCE_PROBES = ["v(xcore.vctrl)", "v(xcore.tkp)", "v(xcore.tkn)"]

# The whole 32-cycle transistor run takes over 30 minutes at every corner (its lock run
# alone took 3122 CPU seconds at typical in the clean-clone run of da406ba), so at every
# corner the settling run gives the lock figures and a ten-cycle transistor run from the
# same start gives the count and sign checks. With TSUQA_LOOP_WHOLE=1 in the environment
# (make lock) the bench makes the whole run instead, at the corner it is run at.
WHOLE_ENV = "TSUQA_LOOP_WHOLE"


def whole_run(environ=os.environ):
    """Whether the environment asks for the whole transistor run."""
    value = environ.get(WHOLE_ENV, "0")
    if value not in ("0", "1"):
        raise BenchError(f"{WHOLE_ENV} is {value!r}, not 0 or 1")
    return value == "1"


def unbalanced(vdd):
    """Divider outputs set apart at a start, because a symmetric start stays symmetric."""
    return {"xcore.ip": vdd - 0.1, "xcore.in": vdd - 0.4, "xcore.qp": vdd - 0.4,
            "xcore.qn": vdd - 0.1, "xcore.prp": vdd - 0.1, "xcore.prn": vdd - 0.4}


class BenchError(Exception):
    """A run that failed or gave nothing to measure."""


def bits(value, width, prefix):
    return {f"{prefix}{k}": (value >> k) & 1 for k in range(width)}


def preset_params(corner, code=WARM_CODE):
    try:
        preset = dict(PRESETS[corner], code=code)
    except KeyError:
        raise BenchError(f"no preset codes for corner {corner!r}") from None
    params = {}
    params.update(bits(preset["band"], 4, "band"))
    params.update(bits(preset["code"], 5, "code"))
    params.update(bits(preset["p"], 4, "pbit"))
    params.update(bits(preset["s"], 2, "sbit"))
    return preset, params


def trimmed_code(f_lo, f_hi, m=M_LOOP, pkg=CTRL_PKG):
    """The pump code that calibration sets from the oscillator on vr_lo and vr_hi: fcnt's
    counts over W_K reference cycles and the trim rule of the control logic."""
    constants = ctrl_constants(pkg)
    dcount = loopmodel.count(f_hi, m, constants["W_K"]) - loopmodel.count(f_lo, m, constants["W_K"])
    try:
        return loopmodel.trim_code(constants["K0_X16"], m, dcount), dcount
    except edges.MeasureError as error:
        raise BenchError(str(error)) from None


CELLS = ("bias", "refbuf", "pfd", "cp", "lpf", "vwin", "vco", "coil", "qdiv", "cmlbuf",
         "pre23", "c2c", "pcnt", "scnt", "fcnt", "widedet")


def check_inputs(header, netlist):
    """The corner's header must load models, and the netlist must hold every block."""
    try:
        header_text = header.read_text()
        netlist_text = netlist.read_text().lower()
    except OSError as error:
        raise BenchError(f"can't read the sign-off inputs: {error}") from None
    if ".lib" not in header_text:
        raise BenchError(f"{header} loads no models")
    missing = [cell for cell in CELLS if f".subckt {cell} " not in netlist_text]
    if missing:
        raise BenchError(f"{netlist} lacks {', '.join(missing)}")


def write_spiceinit(folder):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    lines += [f"osdi {OSDI / name}" for name in
              ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def param_lines(params):
    """.param lines; numbers are written plainly, whatever their Python type."""
    lines = []
    for key, value in params.items():
        text = str(int(value)) if float(value).is_integer() and abs(value) < 1e6 \
            else f"{float(value):.12g}"
        lines.append(f".param {key}={text}")
    return lines


FCNT_COUNT = [f"q{k}" for k in range(14)]


def loop_core(text):
    """tsuqa_core with fcnt's counter stages left out. No loop run reads the count, so
    fcnt's clock input stage stays alone as ck's load, and the count leaves the ports.
    fcnt's pd only clears the stages, so the input stage goes without it."""
    lines = text.replace("\n+", " ").splitlines()
    header = [k for k, line in enumerate(lines) if line.lower().startswith(".subckt tsuqa_core ")]
    fcnt = [k for k, line in enumerate(lines) if line.split()[:1] == ["Xfcnt"]]
    if len(header) != 1 or len(fcnt) != 1:
        raise BenchError("the core must hold one .subckt tsuqa_core and one Xfcnt")
    ports = lines[header[0]].split()
    words = lines[fcnt[0]].split()
    if words[-1] != "fcnt" or words[1:6] != ["vdd", "vss", "ck", "gate", "clr"] \
            or words[6:-2] != FCNT_COUNT or words[-2] != "pd" \
            or any(q not in ports for q in FCNT_COUNT):
        raise BenchError(f"unexpected fcnt instance: {lines[fcnt[0]]}")
    lines[header[0]] = " ".join(w for w in ports if w not in FCNT_COUNT)
    lines[fcnt[0]] = " ".join(words[:6] + ["fcnt_in"])
    return "\n".join(lines) + "\n"


# pump output port and the bench's current probe behind it
PUMP_PORT = 19
PUMP_NODE = "vcp_pump"
CURRENT = "ipump"


def pump_probe(text):
    """The core with a 0 V source between the pump's output and vcp, so that a run can
    read the charge that the pump puts into everything outside it on vcp: the filter,
    the varactor through R3, the window comparator and the wiring."""
    lines = text.replace("\n+", " ").splitlines()
    pump = [k for k, line in enumerate(lines) if line.split()[:1] == ["Xcp"]]
    if len(pump) != 1:
        raise BenchError("the core must hold one Xcp")
    words = lines[pump[0]].split()
    if words[-1] != "cp" or len(words) != PUMP_PORT + 4 or words[PUMP_PORT] != "vcp":
        raise BenchError(f"unexpected pump instance: {lines[pump[0]]}")
    words[PUMP_PORT] = PUMP_NODE
    lines[pump[0]:pump[0] + 1] = [" ".join(words), f"vpump {PUMP_NODE} vcp 0"]
    return "\n".join(lines) + "\n"


def compose(folder, name, params, tail, header, netlist):
    """Write folder/NAME.sp: kit header, cells, core, the loop circuit and the run's tail."""
    core = folder / "core.sp"
    core.write_text(pump_probe(loop_core((ROOT / "ip" / "tsuqa_core.sp").read_text())))
    lines = [f"* tsuqa loop bench: {name}",
             f".include {header}",
             f".include {netlist}",
             f".include {ROOT / 'benches' / 'lib' / 'fcnt_in.sp'}",
             f".include {core}",
             f".include {ROOT / 'benches' / 'lib' / 'spine.sp'}"]
    lines += param_lines(params)
    lines += [(BENCH / "main.sp").read_text()] + tail + [".end"]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def probe_tail(ic_lines, tstop, output, step, probes=PROBES):
    """From an operating point held at the .ic values, a transient of the probes."""
    return ic_lines + [
        ".save " + " ".join(probes),
        f".tran {step!r} {float(tstop):.12g} 0 {step!r}",
        ".control", "set wr_singlescale", "set wr_vecnames", "run",
        f"wrdata {output} " + " ".join(probes), ".endc"]


def run_ngspice(folder, deck, nice=LOW_PRIORITY, slots=SLOTS):
    """Run one deck in batch at niceness nice, holding one of slots while it runs; return
    its CPU seconds. Any error is fatal."""
    log = deck.with_suffix(".log")
    with slots, open(log, "w") as out:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder,
                                   stdout=out, stderr=subprocess.STDOUT,
                                   preexec_fn=(lambda: os.nice(nice)) if nice else None)
        # wait4 gives this process's own CPU time, also while other runs go on beside it
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    if process.returncode != 0:
        raise BenchError(f"{deck.name}: ngspice exit {process.returncode}, see {log}")
    for line in log.read_text(errors="replace").splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "simulation interrupted" in lowered \
                or "timestep too small" in lowered:
            raise BenchError(f"{deck.name}: {line.strip()}")
    return usage.ru_utime + usage.ru_stime


def run_side_by_side(folder, decks, cpu):
    """Run independent decks at once, as many as SLOTS allows; any failure is fatal."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(decks)) as pool:
        runs = {name: pool.submit(run_ngspice, folder, deck, nice=0)
                for name, deck in decks.items()}
        for name, run in runs.items():
            cpu[name] = run.result()


def snapshot_time(time, refb, div, level, busy, settle=0.1e-9, lead=0.5e-9):
    """A time when the PFD is idle: its reset has just ended, up and dn (`busy`, the
    larger of the two) stay low for `lead` afterwards, and no edge of refb or div
    comes within it. The latest such time is taken."""
    ref_rise = edges.crossings(time, refb, level)
    div_rise = edges.crossings(time, div, level)
    if ref_rise.size < 2 or div_rise.size < 2:
        raise BenchError("the warm-up shows too few reference or feedback edges")
    ends = edges.crossings(time, busy, level, rising=False)
    for end in ends[::-1]:
        t_snap = end + settle
        window = (time >= end + settle / 2) & (time <= t_snap + lead)
        if t_snap + lead > time[-1] or not window.any():
            continue
        if np.max(busy[window]) > level / 5:
            continue
        if np.any((ref_rise > t_snap) & (ref_rise < t_snap + lead)) or \
                np.any((div_rise > t_snap) & (div_rise < t_snap + lead)):
            continue
        nxt = div_rise[div_rise > t_snap]
        if nxt.size:
            return t_snap, nxt[0] - t_snap
    raise BenchError("no idle PFD interval in the warm-up")


def node_voltages(names, kinds, row):
    """Node voltages of one raw-file row, skipping currents and device-internal nodes."""
    values = {}
    for name, kind, value in zip(names, kinds, row):
        if kind != "voltage" or "#" in name:
            continue
        node = name[2:-1] if name.startswith("v(") else name
        values[node] = float(value)
    return values


TANK = ("xcore.tkp", "xcore.tkn")
# The oscillator's tail mirror is left to the operating point as well: the warm-ups end
# about 140 ns after power-up, inside the first microsecond in which the start-up bypass
# shorts the tail reference filter, so its 20 pF still settles there with about 25 ns
# and a held snapshot moved the frequency 10 MHz down over the next 30 ns of every run.
# Solved, the bypass is off and the filter sits at its DC level, as it does in lock.
FREE_BLOCKS = ("xcore.xcoil.", "xcore.xcp.", "xcore.xvco.xtail.")

# The pump's reference line is left to the operating point with the pump. The second
# warm-up's free-running pump leaves it off its DC level at the snapshot, and held there
# it started both pump currents off their DC value.
# The probe's node is tied to vcp by its 0 V source, so it takes no .ic of its own.
FREE_NETS = ("xcore.ib_cp", f"xcore.{PUMP_NODE}")


def ic_lines(voltages, filter_level, tank=None):
    """.ic lines that hold the core's nodes at a snapshot during the operating point.

    Every loop filter node is set to one level. The tank and the coil are left to the
    operating point but for `tank` (tkp, tkn), whose small difference puts the coil's
    current near its peak, so the oscillator restarts at its own amplitude. The pump's
    own nodes are left to the operating point too, so that its replica buffer, vrep and
    the switched nodes start at the filter's level; held at the snapshot's vcp they
    shared charge with the filter for the first eight cycles. So are the pump's reference
    line ib_cp, the oscillator's tail mirror and its reference filter (see FREE_BLOCKS
    and FREE_NETS). Nodes outside the core are
    driven by the bench's sources and are left free.
    """
    entries = []
    for node, value in voltages.items():
        if not node.startswith("xcore.") or node in TANK or node.startswith(FREE_BLOCKS) \
                or node in FREE_NETS:
            continue
        if node in ("xcore.vcp", "xcore.vctrl") or (
                node.startswith("xcore.xlpf.") and not node.endswith(".dt")):
            value = filter_level
        entries.append(f"v({node})={value:.9g}")
    if tank is not None:
        entries += [f"v({node})={value:.9g}" for node, value in zip(TANK, tank)]
    return [".ic " + " ".join(entries[k:k + 6]) for k in range(0, len(entries), 6)]


def tank_frequency(wave, t_from):
    """Oscillator frequency from the tank's differential zero crossings after t_from."""
    keep = wave["time"] >= t_from
    diff = wave["v(xcore.tkp)"][keep] - wave["v(xcore.tkn)"][keep]
    rising = edges.crossings(wave["time"][keep], diff, 0.0)
    if rising.size < 5:
        raise BenchError("the oscillator did not run in the force run")
    return (rising.size - 1) / (rising[-1] - rising[0])


def kvco_at(v_points, f_points, v_lock):
    """Local gain at a control voltage from a quadratic through three points."""
    coeff = np.polyfit(v_points, f_points, 2)
    return float(np.polyval(np.polyder(coeff), v_lock))


def v_for(v_points, f_points, f_target):
    """Control voltage of a target frequency, inside the span of the points."""
    coeff = np.polyfit(v_points, f_points, 2)
    coeff[-1] -= f_target
    roots = [r.real for r in np.roots(coeff) if abs(r.imag) < 1e-12]
    inside = [r for r in roots if min(v_points) <= r <= max(v_points)]
    if len(inside) != 1:
        raise BenchError(f"{f_target / 1e9:.3f} GHz is not reached once between the force "
                         f"levels ({np.round(np.array(f_points) / 1e9, 4)} GHz)")
    return inside[0]


def read_cout(log_text):
    """The pump's own capacitance at vcp from the cout deck's log."""
    values = [line.split("=")[1] for line in log_text.splitlines()
              if line.startswith("cout_f =")]
    if len(values) != 1:
        raise BenchError("the pump capacitance deck printed no cout_f")
    try:
        c_out = float(values[0])
    except ValueError:
        raise BenchError(f"unparsed cout_f {values[0].strip()!r}") from None
    if not 0 < c_out < 10e-12:
        raise BenchError(f"the pump's capacitance at vcp is {c_out:.3g} F")
    return c_out


def read_icp(log_text):
    values = {}
    for line in log_text.splitlines():
        for key in ("icp_up_a", "icp_dn_a"):
            if line.startswith(key + " ="):
                values[key] = float(line.split("=")[1])
    if len(values) != 2:
        raise BenchError("pump current deck printed no currents")
    return values["icp_up_a"], values["icp_dn_a"]


def mean_over(time, value, t0, t1):
    keep = (time >= t0) & (time <= t1)
    if keep.sum() < 10:
        raise BenchError("too few points to average over")
    return float(np.trapezoid(value[keep], time[keep]) / (time[keep][-1] - time[keep][0]))


def aux_deck(folder, name, params, header, netlist):
    lines = [f"* tsuqa loop bench: {name}", f".include {header}", f".include {netlist}"]
    lines += param_lines(params)
    lines += [(BENCH / f"{name}.sp").read_text(), ".end"]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def warm_up(folder, base, vdd, header, netlist, cpu):
    """Two warm-ups from rest; returns the snapshot, the tank's restart levels, the
    reference path's delay and the time from the snapshot to the next feedback edge."""

    # node names, from a run of one step
    tail = [".tran 1p 2p 0 1p uic", ".control", "run", "write names.raw", ".endc"]
    cpu["names"] = run_ngspice(folder, compose(folder, "names", base, tail, header, netlist),
                               nice=0)
    names, kinds, _ = read_raw(folder / "names.raw")

    # Warm-up from rest with the force on vr_mid; only its last T_KEEP is stored. Every
    # node starts at 0 V but the filter (capacitor plates too), and the tank and the
    # quadrature outputs start unbalanced, because a symmetric start stays symmetric.
    start = node_voltages(names, kinds, np.zeros(len(names)))
    start = {node: 0.0 for node in start if node.startswith("xcore.xlpf.")}
    start.update({"xcore.tkp": vdd / 2 + 0.05, "xcore.tkn": vdd / 2 - 0.05})
    start.update(unbalanced(vdd))
    for node in start:
        if node.startswith("xcore.xlpf.") or node in ("xcore.vcp", "xcore.vctrl"):
            start[node] = VR_RATIO["mid"] * vdd
    entries = [f"v({node})={value:.9g}" for node, value in start.items()]
    tail = [".ic " + " ".join(entries[k:k + 6]) for k in range(0, len(entries), 6)] + [
        f".tran 5p {T_WARM!r} {T_WARM - T_KEEP!r} 5p uic",
        ".control", "run", "write warm.raw", ".endc"]
    cpu["warm"] = run_ngspice(folder, compose(folder, "warm", base, tail, header, netlist),
                              nice=0)
    return rewarm(folder, base, vdd, header, netlist, cpu)


def rewarm(folder, base, vdd, header, netlist, cpu):
    """Second warm-up from the first one's last state, held at its operating point.

    At the slow corner the tank's start-up imbalance has died away before the bias is
    up, so the tank and the divider outputs are unbalanced again here. The pump is
    released for it, so that the lock run starts from a pump that has run. The filter
    is set to its preset again when the later runs start from this one's state.
    """
    names, kinds, data = read_raw(folder / "warm.raw")
    column = {name: k for k, name in enumerate(names)}
    late = node_voltages(names, kinds, data[-1])
    mode = (late["xcore.tkp"] + late["xcore.tkn"]) / 2
    swing = data[:, column["v(xcore.xcoil.mid)"]] - data[:, column["v(xcore.tkn)"]]
    kick = max(float(np.max(np.abs(swing))) / 2, KICK)
    late.update(unbalanced(vdd))
    tail = ic_lines(late, VR_RATIO["mid"] * vdd, (mode + kick, mode - kick)) + [
        f".tran 5p {T_REWARM!r} {T_REWARM - T_KEEP!r} 5p",
        ".control", "run", "write rewarm.raw", ".endc"]
    cpu["rewarm"] = run_ngspice(folder, compose(folder, "rewarm", dict(base, frc_on=0), tail,
                                                 header, netlist), nice=0)
    return read_snapshot(folder, vdd)


def read_snapshot(folder, vdd):
    """The snapshot, the tank's restart levels, the reference path's delay and the time
    to the next feedback edge, from the second warm-up."""
    names, kinds, data = read_raw(folder / "rewarm.raw")
    column = {name: k for k, name in enumerate(names)}
    time = data[:, 0]
    try:
        refb = data[:, column["v(xcore.refb)"]]
        div = data[:, column["v(xcore.div)"]]
    except KeyError:
        raise BenchError("the warm-up raw file has no refb or div") from None
    busy = np.maximum(data[:, column["v(xcore.up)"]], data[:, column["v(xcore.dn)"]])
    t_snap, lead = snapshot_time(time, refb, div, vdd / 2, busy=busy)
    row = int(np.searchsorted(time, t_snap))
    snapshot = node_voltages(names, kinds, data[row])
    swing = data[:, column["v(xcore.xcoil.mid)"]] - data[:, column["v(xcore.tkn)"]]
    mode = (snapshot["xcore.tkp"] + snapshot["xcore.tkn"]) / 2
    kick = float(np.max(np.abs(swing))) / 2
    tank = (mode + kick, mode - kick)
    ref_edges = edges.crossings(time, refb, vdd / 2)
    source_edges = SOURCE_DELAY + 25e-12 + T_REF * np.arange(200)
    ref_path = float(np.min([e - source_edges[source_edges < e].max() for e in ref_edges]))
    return snapshot, tank, ref_path, lead


def force_decks(folder, base, snapshot, tank, vdd, header, netlist, step):
    """The oscillator on the three ladder levels, each timed once it has settled."""
    decks = {}
    for level, (fs0, fs1) in FSEL.items():
        params = dict(base, fsel0_on=fs0, fsel1_on=fs1)
        tail = probe_tail(ic_lines(snapshot, VR_RATIO[level] * vdd, tank), T_FORCE,
                          f"force_{level}.txt", step, FORCE_PROBES)
        decks[f"force_{level}"] = compose(folder, f"force_{level}", params, tail, header,
                                          netlist)
    return decks


def settled_point(path):
    """Frequency and mean vctrl of a force run once the oscillator has settled."""
    wave = edges.read_wrdata(path)
    return (mean_over(wave["time"], wave["v(xcore.vctrl)"], T_SETTLED, T_FORCE),
            tank_frequency(wave, T_SETTLED))


def reference_delay(first_div, ref_path, lag=START_LAG):
    """Source delay that puts the first reference edge `lag` before the first feedback
    edge at the PFD (the source's edge reaches mid-swing 25 ps in)."""
    ref_delay = first_div - lag - ref_path - 25e-12
    if ref_delay <= 0:
        raise BenchError("the first feedback edge comes too early to place the reference")
    return ref_delay


def first_feedback_edge(wave, column, level, after=0.3e-9):
    div_rise = edges.crossings(wave["time"], wave[column], level)
    div_rise = div_rise[div_rise > after]
    if div_rise.size == 0:
        raise BenchError("no feedback edge in the first run")
    return float(div_rise[0])


def run_edges(wave, ref_delay, vdd, cycles, column):
    """Reference edges after the source's first one, feedback edges and their errors."""
    time = wave["time"]
    refb_rise = edges.crossings(time, wave[column("refb")], vdd / 2)
    refb_rise = refb_rise[refb_rise > ref_delay]
    div_rise = edges.crossings(time, wave[column("div")], vdd / 2)
    if refb_rise.size < cycles:
        raise BenchError(f"{refb_rise.size} reference edges in a run of {cycles} cycles")
    return refb_rise, div_rise, edges.phase_errors(refb_rise, div_rise, T_REF)


def pump_checks(wave, refb_rise, div_rise, errors, c_out, icp, vdd, column):
    """Wrong-sign cycles, the pump current that the first cycle's charge shows, and that
    charge over Icp times the net on-time of up and dn. The charge is what the pump's
    output current carries past the probe plus what its own capacitance c_out takes at
    vcp."""
    time = wave["time"]
    for name in ("up", "dn", CURRENT, "vcp"):
        if column(name) not in wave:
            raise BenchError(f"the run saved no {column(name)}")
    charge = lockcheck.delivered_charge(time, wave[column(CURRENT)], wave[column("vcp")], c_out)
    charges, quiet = lockcheck.cycle_charges(time, charge, refb_rise, div_rise)
    up = lockcheck.high_time(time, wave[column("up")], vdd / 2, quiet[0], quiet[1])
    dn = lockcheck.high_time(time, wave[column("dn")], vdd / 2, quiet[0], quiet[1])
    icp_seen = lockcheck.pump_current(charges[0], up, dn)
    return {"wrong_sign_cycles": lockcheck.wrong_sign_cycles(errors, charges, ERROR_FLOOR),
            "icp_seen": icp_seen, "charge_ratio": icp_seen / icp}


# nets that keep their names at the level that holds the filter
TOP_NETS = ("vcp", "vctrl", "refb", "div", "up", "dn")


def core_column(node):
    """The lock run's column of a node; the filter's ports keep their names in the core."""
    if node == CURRENT:
        return "i(v.xcore.vpump)"
    if node in TOP_NETS:
        return f"v(xcore.{node})"
    return f"v(xcore.xlpf.{node})"


def scaffold_column(node):
    if node == CURRENT:
        return "i(vpump)"
    if node in TOP_NETS:
        return f"v({node})"
    return f"v(xlpf.{node})"


SETTLING_BLOCKS = ("xbias.", "xrefbuf.", "xpfd.", "xcp.", "xlpf.", "xvwin.")
SETTLING_NETS = ("up", "upb", "dn", "dnb", "ib_cp", "vr_lo", "vr_mid", "vr_hi", "refb", "clk",
                 "vcp", "vctrl", "lo", "hi")
SETTLING_PROBES = ["v(refb)", "v(div)", "v(vctrl)", "v(vcp)", "v(xlpf.nz)", "v(up)", "v(dn)",
                   "i(vpump)"]


def settling_ic(snapshot, filter_level, phase0):
    """.ic lines that start the settling run's transistor blocks where the transistor
    run starts: the snapshot's nodes of the blocks that both runs share, with the filter
    at its preset and the pump at its own operating point. Left to the operating point,
    the PFD lands half set and the pump drives vcp hundreds of mV before the first edge."""
    held = {}
    for node, value in snapshot.items():
        if not node.startswith("xcore."):
            continue
        local = node[len("xcore."):]
        if local.startswith(SETTLING_BLOCKS) or local in SETTLING_NETS:
            held["xcore." + local] = value
    lines = ic_lines(held, filter_level)
    return [line.replace("v(xcore.", "v(") for line in lines] + [f".ic v(ph)={phase0:.9g}"]


def settling_deck(folder, name, params, start, ref_delay, tstop, step, header, netlist):
    lines = [f"* tsuqa loop bench: {name}", f".include {header}", f".include {netlist}"]
    lines += param_lines(dict(params, ref_delay=ref_delay))
    lines += [(BENCH / "scaffold.sp").read_text()] + start + [
        ".save " + " ".join(SETTLING_PROBES), f".tran {step!r} {float(tstop):.12g} 0 {step!r}",
        ".control", "set wr_singlescale", "set wr_vecnames", "run",
        f"wrdata {name}.txt " + " ".join(SETTLING_PROBES), ".endc", ".end"]
    path = folder / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def settling_figures(folder, name, ref_delay, c_out, icp, vdd):
    """Edge errors of a settling run, its lock figures, end vctrl and first-cycle charge."""
    wave = edges.read_wrdata(folder / f"{name}.txt")
    refb_rise, div_rise, errors = run_edges(wave, ref_delay, vdd, SETTLE_CYCLES,
                                            scaffold_column)
    np.savetxt(folder / f"{name}_errors.txt", np.column_stack([refb_rise, errors]),
               header="t_ref_s error_s")
    start_err, lock_err = edges.lock_figures(errors, LAST)
    v_end = mean_over(wave["time"], wave["v(vctrl)"], refb_rise[-LAST - 1], wave["time"][-1])
    checks = pump_checks(wave, refb_rise, div_rise, errors, c_out, icp, vdd, scaffold_column)
    return {"first_error": float(errors[0]), "start_err": start_err, "lock_err": lock_err,
            "v_end": v_end, "charge_ratio": checks["charge_ratio"]}


def local_gain_decks(folder, base, snapshot, tank, v_center, ref_delay, vdd, header, netlist,
                     step):
    """Force runs at v_center +- KVCO_OFFSET for the local gain.

    The force can only select the ladder taps, so these runs hold the filter at each level
    by .ic with the force off. Their reference edges fall on the feedback edges, so the PFD
    gives only its reset pulses and the filter keeps its level through the run."""
    decks = {}
    for side, sign in (("kvco_lo", -1), ("kvco_hi", 1)):
        params = dict(base, frc_on=0, ref_delay=ref_delay)
        tail = probe_tail(ic_lines(snapshot, v_center + sign * KVCO_OFFSET, tank), T_FORCE,
                          f"{side}.txt", step, FORCE_PROBES)
        decks[side] = compose(folder, side, params, tail, header, netlist)
    return decks


def local_gain(low, high):
    """Gain between two settled (vctrl, frequency) points, which must be apart."""
    (v_low, f_low), (v_high, f_high) = low, high
    if v_high - v_low < KVCO_OFFSET:
        raise BenchError(f"the local gain runs settled only {(v_high - v_low) * 1e3:.1f} mV "
                         "apart")
    return (f_high - f_low) / (v_high - v_low)


def filter_start(snapshot, v_preset):
    """Every filter node's start voltage in the lock run."""
    nodes = [node for node in snapshot if node.startswith("xcore.xlpf.")
             and not node.endswith(".dt")] + ["xcore.vcp", "xcore.vctrl"]
    return {node[len("xcore."):]: v_preset for node in sorted(nodes)}


def measure(folder, corner, vdd, header, netlist, start, step=None, whole=None,
            settling=True, settle_step=SETTLE_STEP):
    """Every run after the warm-ups; returns the bench's figures and CPU seconds."""
    if step is None:
        try:
            step = STEPS[corner]
        except KeyError:
            raise BenchError(f"no time step for corner {corner}") from None
    snapshot, tank, ref_path, lead = start
    _, codes = preset_params(corner)
    base = dict(codes, tref=T_REF, ref_delay=SOURCE_DELAY, frc_on=1, fsel0_on=0, fsel1_on=0)
    whole = whole_run() if whole is None else whole
    cycles = WHOLE_CYCLES if whole else SHORT_CYCLES
    cpu = {}

    # force runs and the filter's transimpedance
    decks = force_decks(folder, base, snapshot, tank, vdd, header, netlist, step)
    decks["lpf"] = aux_deck(folder, "lpf", {}, header, netlist)
    run_side_by_side(folder, decks, cpu)
    points = [settled_point(folder / f"force_{level}.txt") for level in ("lo", "mid", "hi")]
    v_points, f_points = [p[0] for p in points], [p[1] for p in points]
    v_preset = v_for(v_points, f_points, F_TARGET)
    ztable = edges.read_wrdata(folder / "lpf.txt")

    # the pump code that calibration would set from the same two force levels
    code, dcount = trimmed_code(f_points[0], f_points[2])
    preset, codes = preset_params(corner, code)
    base = dict(base, **codes)

    # First feedback edges. The transistor run starts from the snapshot with the filter
    # at the preset and the pump released; a run without reference, the same as the lock
    # run up to there, finds its first feedback edge. The settling run's edge comes from
    # its own short run.
    params = dict(base, frc_on=0, ref_delay=1.0)
    lock_ic = ic_lines(snapshot, v_preset, tank)
    decks = {"first": compose(folder, "first", params,
                              probe_tail(lock_ic, lead + T_FIRST_MARGIN, "first.txt", step),
                              header, netlist),
             "icp": aux_deck(folder, "icp", codes, header, netlist),
             "cout": aux_deck(folder, "cout", dict(codes, vlevel=v_preset), header, netlist)}
    fit = np.polyfit(np.array(v_points) - v_preset, f_points, 2)
    k2, k1, f0 = fit
    settle_params = dict(codes, tref=T_REF, n=N_VCO, f0=f0, k1=k1, k2=k2, v0=v_preset)
    settle_ic = settling_ic(snapshot, v_preset, N_VCO - f0 * T_SETTLE_FIRST)
    if settling:
        decks["settle_first"] = settling_deck(folder, "settle_first", settle_params, settle_ic,
                                              1.0, T_SETTLE_FIRST + 1e-9, settle_step,
                                              header, netlist)
    run_side_by_side(folder, decks, cpu)
    i_up, i_dn = read_icp((folder / "icp.log").read_text())
    icp = (i_up + i_dn) / 2
    c_out = read_cout((folder / "cout.log").read_text())
    first_wave = edges.read_wrdata(folder / "first.txt")
    first = first_feedback_edge(first_wave, "v(xcore.div)", vdd / 2)

    # The lock run starts with the feedback START_LAG late at the PFD. Late, not early,
    # because the loop's slow tail after the step then has the opposite sign to the pump's
    # static phase error (feedback late) and the two do not add up. The settling runs
    # start that far late and that far early, and the local gain runs on either side of
    # the preset, side by side with it.
    ref_delay = reference_delay(first, ref_path)
    params = dict(base, frc_on=0, ref_delay=ref_delay)
    decks = {"lock": compose(folder, "lock", params,
                             probe_tail(lock_ic, ref_delay + (cycles + 0.6) * T_REF,
                                        "loop.txt", step), header, netlist)}
    decks.update(local_gain_decks(folder, base, snapshot, tank, v_preset,
                                  reference_delay(first, ref_path, 0.0), vdd, header, netlist,
                                  step))
    settle_delays = {}
    if settling:
        settle_first = first_feedback_edge(edges.read_wrdata(folder / "settle_first.txt"),
                                           "v(div)", vdd / 2)
        settle_delays["settle_early"] = reference_delay(settle_first, ref_path, -START_LAG)
        if not whole:
            settle_delays["settle"] = reference_delay(settle_first, ref_path)
        for name, delay in settle_delays.items():
            decks[name] = settling_deck(folder, name, settle_params, settle_ic, delay,
                                        delay + (SETTLE_CYCLES + 0.6) * T_REF, settle_step,
                                        header, netlist)
    run_side_by_side(folder, decks, cpu)

    # transistor run
    wave = edges.read_wrdata(folder / "loop.txt")
    refb_rise, div_rise, errors = run_edges(wave, ref_delay, vdd, cycles, core_column)
    np.savetxt(folder / "lock_errors.txt", np.column_stack([refb_rise, errors]),
               header="t_ref_s error_s")
    counts = lockcheck.feedback_counts(wave["time"],
                                       wave["v(xcore.tkp)"] - wave["v(xcore.tkn)"], div_rise)
    checks = pump_checks(wave, refb_rise, div_rise, errors, c_out, icp, vdd, core_column)
    time = wave["time"]
    t_last = refb_rise[-LAST - 1]
    power = vdd * -mean_over(time, wave["i(vdd)"], t_last, time[-1])
    v_end = mean_over(time, wave["v(xcore.vctrl)"], t_last, time[-1])
    before = first_wave["time"] <= min(first, refb_rise[0]) - 0.1e-9
    if not before.any():
        raise BenchError("the first run has no point before the first edge")
    vcp_drift = first_wave["v(xcore.vcp)"][before][-1] - v_preset
    tr_start, tr_lock = edges.lock_figures(errors, LAST)
    settled = {name: settling_figures(folder, name, delay, c_out, icp, vdd)
               for name, delay in settle_delays.items()}

    # Where the whole transistor run is made it gives the lock figures, elsewhere the
    # late settling run does. Without settling runs (settling=False, as in a comparison of
    # time steps) the transistor run serves.
    if whole or not settling:
        start_err, lock_err, v_lock = tr_start, tr_lock, v_end
    else:
        start_err = settled["settle"]["start_err"]
        lock_err = settled["settle"]["lock_err"]
        v_lock = settled["settle"]["v_end"]
    kvco = local_gain(settled_point(folder / "kvco_lo.txt"),
                      settled_point(folder / "kvco_hi.txt"))
    fc, pm, f3db, peaking = margins(ztable["time"], ztable["zre"] + 1j * ztable["zim"],
                                    icp, kvco, N_VCO, T_REF)

    ratios = {"transistor": checks["charge_ratio"]}
    ratios.update({name: run["charge_ratio"] for name, run in settled.items()})
    figures = {
        "lock_err_ps": lock_err * 1e12,
        "start_err_ps": start_err * 1e12,
        "lock_from_transistors": int(whole),
        "transistor_cycles": cycles,
        "transistor_start_err_ps": tr_start * 1e12,
        "transistor_end_err_ps": tr_lock * 1e12,
        "count_err": int(np.sum(counts != N_VCO)),
        "wrong_sign_cycles": checks["wrong_sign_cycles"],
        "icp_seen_ua": checks["icp_seen"] * 1e6,
        "icp_seen_err_pct": 100 * abs(checks["icp_seen"] - icp) / icp,
        "first_charge_ratio": lockcheck.worst_ratio(list(ratios.values())),
        "vcp_drift_mv": vcp_drift * 1e3,
        "power_mw": power * 1e3,
        "vctrl_preset_v": v_preset,
        "vctrl_lock_v": v_lock,
        "kvco_mhz_v": kvco / 1e6,
        "kvco_fit_mhz_v": kvco_at(v_points, f_points, v_lock) / 1e6,
        "icp_ua": icp * 1e6,
        "icp_mismatch_pct": 100 * (i_up - i_dn) / icp,
        "pump_cout_ff": c_out * 1e15,
        "fc_mhz": fc / 1e6,
        "pm_deg": pm,
        "f3db_mhz": f3db / 1e6,
        "peaking_db": peaking,
        "band": preset["band"],
        "pump_code": preset["code"],
        "trim_dcount": dcount,
        "step_ps": step * 1e12,
        "settle_step_ps": settle_step * 1e12,
    }
    if "settle_early" in settled:
        figures["lock_early_err_ps"] = settled["settle_early"]["lock_err"] * 1e12
        figures["early_start_lead_ps"] = -settled["settle_early"]["first_error"] * 1e12
    for name, ratio in ratios.items():
        figures[f"charge_ratio_{name}"] = ratio
    for level, f in zip(("lo", "mid", "hi"), f_points):
        figures[f"f_{level}_ghz"] = f / 1e9

    # start state of the transistor run, for the phase-domain model
    state = {"step_s": step, "vctrl_preset_v": v_preset,
             "filter_start_v": filter_start(snapshot, v_preset), "icp_a": icp,
             "kvco_hz_v": kvco, "vctrl_lock_v": v_lock, "n": N_VCO, "t_ref_s": T_REF,
             "first_ref_edge_s": float(refb_rise[0]), "first_error_s": float(errors[0]),
             "errors_file": "lock_errors.txt"}
    (folder / "lock_start.json").write_text(json.dumps(state, indent=1) + "\n")
    figures.update(model_agreement(folder, netlist))
    return figures, cpu


def model_agreement(folder, netlist):
    """The phase-domain model run from the lock run's start, against its edges."""
    # model.step imports this module, so it is imported here. Run as a script, this
    # module's BenchError is another class than the one model.step raises.
    from model import step
    try:
        figures, _, _ = step.compare(folder, netlist)
    except step.BenchError as error:
        raise BenchError(f"model comparison: {error}") from None
    return figures


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        corner = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        raise BenchError(f"{missing} is not set: run this bench through signoff") from None
    check_inputs(pathlib.Path(header), pathlib.Path(netlist))
    whole = whole_run()
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    _, codes = preset_params(corner)
    base = dict(codes, tref=T_REF, ref_delay=SOURCE_DELAY, frc_on=1, fsel0_on=0, fsel1_on=0)
    cpu = {}
    start = warm_up(folder, base, vdd, header, netlist, cpu)
    figures, more = measure(folder, corner, vdd, header, netlist, start, whole=whole)
    cpu.update(more)
    figures["cpu_s"] = sum(cpu.values())
    for run, seconds in cpu.items():
        figures[f"cpu_{run}_s"] = seconds
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, edges.MeasureError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
