"""Model bench: block runs at the corner, the parameter file, bandwidth and jitter.

Run by signoff as a command bench from the project root, with SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_CORNER, SIGNOFF_TEMP and SIGNOFF_VDD set.
"""

import concurrent.futures
import contextlib
import json
import os
import pathlib
import sys
import tomllib

import numpy as np

from model import loop, noise, pumpgain, tuning
from model.spicedata import ctrl_constants, device_spectra, read_ascii_raw
from tsuqa import edges
from tsuqa.edges import MeasureError
from tsuqa.rawfile import read_raw
from tsuqa.loop import BenchError, check_inputs, param_lines, run_ngspice, write_spiceinit
from tools import fits

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "model"
CONFIG = ROOT / "signoff" / "tsuqa.toml"
BOLTZMANN = 1.380649e-23

VR_RATIO = {"lo": 0.31, "mid": 0.50, "hi": 0.675}
# The pump's gain in lock: charge against the feedback offset at these codes, with vcp
# held at the ladder's ratios. The offsets span the static phase error of every corner.
GAIN_CODES = (8, 20, 31)
GAIN_RATIOS = (VR_RATIO["lo"], VR_RATIO["mid"], VR_RATIO["hi"])
GAIN_OFFSETS = (0.0, 15e-12, 30e-12)
# bands either side of the corner's choosable ones that are run at the other
# temperatures; at slow the curves move about one band step between 105 and -40 C
HOLD_NEIGHBOURS = 2
FINE_LEVELS = [round(0.30 + 0.05 * k, 3) for k in range(13)]
PFD_REF_DELAY = 2e-9
T_FIRST = 5.0e-9
T_HOLD = 1.7e-9
T_WINDOW = 0.7e-9
MAXSTEP = "2p"
KICKS = 20
KICK_CYCLES = 10
KICK_CURRENT = 1e-3
KICK_WIDTH = 20e-12
KICK_EDGE = 5e-12
PUSH = 0.05
T_PUSH = 8.1e-9
NOISE_CODES = (0, 8, 16, 24, 31)
# the counters' first div edge after the operating point can come 11 ns in
T_CHAIN = 16e-9
T_CHAIN_SETTLE = 3e-9
# Decks at a time at each corner. CI's fault run takes this bench two corners at a time
# and then the third alone, so four keep the 8 cores busy in the pair. In the main run
# the decks are niced (tsuqa.loop.run_ngspice), but with six at a time at each corner
# (18 threads) a clean-clone run of d537355, beside which a loop bench ran for its first
# 40 minutes, gave the loop bench's force runs half a core each, and their stage took 13
# to 15 minutes against 4 in the run of da406ba, where each corner ran three at a time.
# The pool alone bounds the decks, which hold none of the loop bench's three slots.
WORKERS = 4
# The plant reads only widedet's trip points, so its run here leaves out the fixed offsets
# and the falling sweeps (a third of the widedet bench's cycles).
BLOCK_CUTS = {"widedet": {"let ncase = 10": "let ncase = 0", "let nsweeps = 4": "let nsweeps = 2"}}


def bits(value, width, prefix):
    return {f"{prefix}{k}": (value >> k) & 1 for k in range(width)}


def temp_tag(temp):
    """-40 -> m40, 105 -> 105: a temperature in a file name."""
    return f"{temp:g}".replace("-", "m")


class Bench:
    """The corner's inputs and run folder; each deck is written and run here."""

    def __init__(self):
        try:
            self.header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
            self.folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
            self.corner = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
        except KeyError as missing:
            raise BenchError(f"{missing} is not set: run this bench through signoff") from None
        check_inputs(self.header, self.netlist)
        self.folder.mkdir(parents=True, exist_ok=True)
        write_spiceinit(self.folder)
        self.cpu = {}

    def deck(self, name, body, params, lines, control, header=None):
        text = [f"* tsuqa model bench: {name}", f".include {header or self.header}",
                f".include {self.netlist}", f".include {ROOT / 'benches' / 'lib' / 'spine.sp'}"]
        text += param_lines(params)
        text += [(BENCH / body).read_text()] + lines
        text += [".control", "set wr_singlescale", "set wr_vecnames"] + control
        text += [".endc", ".end"]
        path = self.folder / f"{name}.sp"
        path.write_text("\n".join(text) + "\n")
        return path

    def start(self, decks):
        """Queue decks on the bench's one pool, which runs WORKERS at a time in the order
        queued; returns their jobs by deck name."""
        if getattr(self, "pool", None) is None:
            self.pool = concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS)
        return {deck.stem: self.pool.submit(run_ngspice, self.folder, deck,
                                            slots=contextlib.nullcontext())
                for deck in decks}

    def wait(self, jobs):
        """Wait for jobs; CPU seconds are kept by deck name."""
        for name, job in jobs.items():
            self.cpu[name] = job.result()

    def run(self, decks):
        """Run decks and wait for them."""
        self.wait(self.start(decks))

    def path(self, name):
        return self.folder / name

    def header_at(self, temp):
        """The corner's header at another temperature: its one .temp line replaced."""
        lines = self.header.read_text().split("\n")
        found = [k for k, line in enumerate(lines) if line.lower().startswith(".temp ")]
        if len(found) != 1:
            raise BenchError(f"{self.header.name} has {len(found)} .temp lines, not one")
        lines[found[0]] = f".temp {temp:g}"
        path = self.folder / f"header_{temp_tag(temp)}.spice"
        path.write_text("\n".join(lines))
        return path

    def block_deck(self, name, bench_name, config=CONFIG, replace=None):
        """A deck bench of the configuration, run here on this corner's cells, as it is
        but for whole lines that replace maps to their replacements."""
        decks = [b.get("deck") for b in tomllib.loads(config.read_text()).get("bench", [])
                 if b.get("name") == bench_name]
        if len(decks) != 1 or not decks[0]:
            raise BenchError(f"{config.name} has no deck bench {bench_name}")
        lines = (ROOT / decks[0]).read_text().split("\n")
        for old, new in (replace or {}).items():
            found = [k for k, line in enumerate(lines) if line == old]
            if len(found) != 1:
                raise BenchError(f"{decks[0]} has {len(found)} lines '{old}', not one")
            lines[found[0]] = new
        if not lines[0].startswith("*"):
            raise BenchError(f"{decks[0]} does not begin with a title line")
        text = [f"* tsuqa model bench: {name} ({decks[0]})", f".include {self.header}",
                f".include {self.netlist}"] + lines[1:]
        path = self.folder / f"{name}.sp"
        path.write_text("\n".join(text) + "\n")
        return path


# ---- decks ---------------------------------------------------------------------------

def pwl(name, plus, minus, points):
    body = " ".join(f"{t:.6g} {v:.6g}" for t, v in points)
    return [f"{name} {plus} {minus} pwl({body})"]


def osc_loads():
    return ["Xwfbp fbp 0 cparasitic c=30f", "Xwfbn fbn 0 cparasitic c=30f",
            "Xwdmp dmp 0 cparasitic c=30f", "Xwdmn dmn 0 cparasitic c=30f",
            "ikick tkp tkn pulse(0 8m 10p 10p 10p 30p 1)"]


def tuning_deck(bench, name, bands, levels, header=None):
    """One run a band, vctrl stepped through the levels; the tank is written per band."""
    points, ends = tuning.staircase(levels, T_FIRST, T_HOLD)
    control = []
    for band in bands:
        for key, value in bits(band, 4, "bit").items():
            control.append(f"alterparam {key} = {value}")
        control += ["reset", "save tkp tkn", f"tran {MAXSTEP} {ends[-1]:.6g} 0 {MAXSTEP}",
                    f"wrdata {name}_band{band}.txt v(tkp) v(tkn)", "destroy all"]
    params = dict(bits(0, 4, "bit"), ipush=0)
    deck = bench.deck(name, "osc.sp", params, osc_loads() + pwl("vct", "vctrl", "0", points),
                      control, header)
    return deck, ends


def kick_times(f0):
    period = 1 / f0
    return np.array([T_FIRST + k * KICK_CYCLES * period + k * period / KICKS
                     for k in range(KICKS)])


def isf_deck(bench, band, v_lock, f0):
    points = [(0.0, 0.0)]
    for t in kick_times(f0):
        points += [(t, 0.0), (t + KICK_EDGE, KICK_CURRENT),
                   (t + KICK_EDGE + KICK_WIDTH, KICK_CURRENT),
                   (t + 2 * KICK_EDGE + KICK_WIDTH, 0.0)]
    t_end = kick_times(f0)[-1] + 1.4e-9
    lines = osc_loads() + [f"vct vctrl 0 {v_lock:.6g}"] + pwl("ikicks", "tkp", "tkn", points)
    control = ["save tkp tkn far_ip far_in fbp fbn", f"tran {MAXSTEP} {t_end:.6g} 0 {MAXSTEP}",
               "wrdata isf.txt v(tkp) v(tkn)",
               "wrdata isf_edges.txt v(far_ip) v(far_in) v(fbp) v(fbn)"]
    return bench.deck("isf", "osc.sp", dict(bits(band, 4, "bit"), ipush=0), lines, control)


def push_deck(bench, band, v_lock):
    """The tail's reference current 5 % up, then 5 % down; each run starts from its own
    operating point, so a slow filter on the tail's gate does not hide the step."""
    control = ["op", "let i_ref = i(vmi)", "wrdata push_ref.txt i_ref",
               f"let di_up = {PUSH}*i_ref", f"let di_dn = {-PUSH}*i_ref",
               'set up_str = "$&di_up"', 'set dn_str = "$&di_dn"', "destroy all"]
    for tag in ("up", "dn"):
        control += [f"alterparam ipush = ${tag}_str", "reset", "save tkp tkn",
                    f"tran {MAXSTEP} {T_PUSH:.6g} 0 {MAXSTEP}",
                    f"wrdata push_{tag}.txt v(tkp) v(tkn)", "destroy all"]
    lines = osc_loads() + [f"vct vctrl 0 {v_lock:.6g}"]
    return bench.deck("push", "osc.sp", dict(bits(band, 4, "bit"), ipush=0), lines, control)


# Varactor gate nodes and each section's share of the varactor. Section b's two gates
# share one ladder tap, so the two gates of a section are taken as fully correlated,
# which bounds their common-mode noise from above.
GATES = ("gap", "gan", "gbp", "gbn")
SECTION_SHARE = {"a": 0.4, "b": 0.6}


def gate_noise(gates):
    """Gate noise referred to vctrl (V^2/Hz): each section's common mode, weighted by
    its share of the tuning gain."""
    total = 0.0
    for section, share in SECTION_SHARE.items():
        common = (np.sqrt(gates[f"g{section}p"]) + np.sqrt(gates[f"g{section}n"])) / 2
        total = total + (share * common) ** 2
    return total


def vco_noise_deck(bench, band, v_lock, f0):
    span = f"lin 3 {0.99 * f0:.6g} {1.01 * f0:.6g}"
    grid = "dec 5 1k 1g"
    lines = osc_loads()[:4] + [f"vct vctrl 0 dc {v_lock:.6g} ac 0",
                               "izk tkp tkn dc 0 ac 1", "hsup nsup 0 vmv 1",
                               "hcoil ncoil 0 vcoil 1"]
    control = ["op", "let i_vco = i(vmv)", "wrdata vco_op.txt i_vco", "destroy all",
               f"ac {span}", "let zmag = mag(v(tkp) - v(tkn))", "wrdata vco_z.txt zmag",
               "destroy all",
               "alter izk acmag = 0", "alter vct acmag = 1", "ac lin 1 1meg 1meg",
               "let c_var = -imag(i(vct))/(2*pi*1e6)", "wrdata vco_cvar.txt c_var",
               "destroy all", "alter izk acmag = 1", "alter vct acmag = 0"]
    runs = [("vco_hf", "v(tkp,tkn)", span), ("vco_lf", "v(ncoil)", grid),
            ("vco_sup", "v(nsup)", grid)]
    runs += [(f"vco_{gate}", f"v(xvco.{gate})", grid) for gate in GATES]
    for name, output, sweep in runs:
        control += [f"noise {output} izk {sweep}", "setplot noise1",
                    f"wrdata {name}.txt onoise_spectrum", "destroy all"]
    control += ["set filetype=ascii"]
    for name, output in (("edge_out", "v(far_ip,far_in)"), ("edge_fb", "v(fbp,fbn)")):
        control += [f"noise {output} izk dec 10 1k 100g 1", "setplot noise1",
                    f"write {name}.raw", "destroy all"]
    return bench.deck("vco_noise", "osc.sp", dict(bits(band, 4, "bit"), ipush=0), lines,
                      control)


def pump_current_deck(bench, vhold):
    """Operating points of every code with up alone on, then dn alone. A transient over
    the codes does not serve, because the pump's bias takes tens of ns to follow a code."""
    lines = [f"vi{b} icp{b} 0 0" for b in range(5)]
    lines += ["vup up 0 0", f"vupb upb 0 {bench.vdd}", "vdn dn 0 0", f"vdnb dnb 0 {bench.vdd}"]
    control = [f"let vddc = {bench.vdd}", 'echo "code up_a dn_a" > pump_icp.txt']
    for code in range(loop.CODES):
        control += [f"alter vi{b} dc = {((code >> b) & 1) * bench.vdd}" for b in range(5)]
        control += ["alter vup dc = vddc", "alter vupb dc = 0", "alter vdn dc = 0",
                    "alter vdnb dc = vddc", "op", "let i_up = i(vhold)",
                    'set up_str = "$&i_up"', "destroy all",
                    "alter vup dc = 0", "alter vupb dc = vddc", "alter vdn dc = vddc",
                    "alter vdnb dc = 0", "op", "let i_dn = -i(vhold)",
                    'set dn_str = "$&i_dn"', "destroy all",
                    f'echo "{code} $up_str $dn_str" >> pump_icp.txt']
    control += ["alter vdn dc = 0", "alter vdnb dc = vddc", "op",
                "wrdata pump_ladder.txt v(vr_lo) v(vr_mid) v(vr_hi)"]
    return bench.deck("pump_current", "pump.sp", {"vhold": vhold}, lines, control)


def pump_noise_deck(bench, code, vhold):
    lines = [f"vi{b} icp{b} 0 {((code >> b) & 1) * bench.vdd:.6g}" for b in range(5)]
    lines += [f"vup up 0 {bench.vdd}", "vupb upb 0 0", f"vdn dn 0 {bench.vdd}", "vdnb dnb 0 0"]
    control = ["noise v(nmeter) vin dec 5 1k 1g", "setplot noise1",
               f"wrdata pump_noise_{code}.txt onoise_spectrum"]
    return bench.deck(f"pump_noise_{code}", "pump.sp", {"vhold": vhold}, lines, control)


def lpf_deck(bench, name="lpf", header=None, f_probe=1e6):
    control = [f"ac lin 1 {f_probe:g} {f_probe:g}",
               "let i_tot = -i(vsrc)", "let i_r3 = v(vctrl)/1m", "let v_nz = v(xlpf.nz)",
               f"wrdata {name}_short.txt real(i_tot) imag(i_tot) real(i_r3) imag(i_r3) "
               "real(v_nz) imag(v_nz)",
               "destroy all", "alter rg = 1e12", f"ac lin 1 {f_probe:g} {f_probe:g}",
               f"wrdata {name}_open.txt real(v(vctrl)) imag(v(vctrl))", "destroy all",
               "noise v(vctrln) iin dec 5 1k 1g 1", "setplot noise1", "set filetype=ascii",
               f"write {name}_noise.raw"]
    return bench.deck(name, "lpf.sp", {}, [], control, header), f_probe


def cvar_deck(bench, name, band, vctrl, header=None):
    """The varactor's capacitance at vctrl, as the filter's C3 sees it."""
    lines = osc_loads()[:4] + [f"vct vctrl 0 dc {vctrl:.6g} ac 1"]
    control = ["ac lin 1 1meg 1meg", "let c_var = -imag(i(vct))/(2*pi*1e6)",
               f"wrdata {name}.txt c_var"]
    return bench.deck(name, "osc.sp", dict(bits(band, 4, "bit"), ipush=0), lines, control,
                      header)


# feedback at div_delay each period, the filter held near vr_mid over many cycles
PFD_LINES = ["vdsrc dsrc 0 pulse({vdd} 0 {div_delay} 50p 50p {tref/2-50p} {tref})",
             "Xlpf vcp vctrl frcs frcsb vdd vss lpf", "rhold vcp vr_mid 10meg"]


def pfd_deck(bench, name, code, ref_delay, div_delay, t_ref, cycles):
    params = dict(bits(code, 5, "code"), tref=t_ref, ref_delay=ref_delay, div_delay=div_delay)
    t_stop = ref_delay + cycles * t_ref
    control = [f"tran 5p {t_stop:.6g} 0 5p", "wrdata "
               f"{name}.txt v(refsrc) v(dsrc) v(refb) v(div) v(up) v(dn)", f"write {name}.raw"]
    return bench.deck(name, "pfd.sp", params, PFD_LINES, control)


def gain_delays(alignment):
    """Source delays of the gain runs: the PFD run's alignment, moved so that the
    first reference edge comes half a period and 0.1 ns after the start."""
    shift = alignment["tref"] / 2 + 0.1e-9 - alignment["ref_delay"]
    return alignment["ref_delay"] + shift, alignment["div_delay"] + shift


def pump_gain_deck(bench, name, code, alignment, header=None):
    """The pump's charge against the feedback edge's offset at one code, a reference
    cycle an offset, with vcp held at each of GAIN_RATIOS of vdd in turn through 1 ohm,
    and the ladder's levels."""
    vdd, t_ref = bench.vdd, alignment["tref"]
    ref_delay, div_delay = gain_delays(alignment)
    points = [(0.0, vdd)]
    for k, offset in enumerate(GAIN_OFFSETS):
        t = div_delay + k * t_ref + offset
        points += [(t, vdd), (t + 50e-12, 0.0), (t + t_ref / 2, 0.0),
                   (t + t_ref / 2 + 50e-12, vdd)]
    lines = pwl("vdsrc", "dsrc", "0", points)
    lines += ["vhold vcp nhold 0", "rhold nhold nset 1",
              f"vset nset 0 dc {GAIN_RATIOS[0] * vdd:.6g}"]
    # Both halves of the PFD start reset. Left free, the operating point lands with both
    # half set, and the pump's replica buffer then takes tens of ns to recover.
    lines += [".ic v(xpfd.xsu.b)={vdd} v(xpfd.xsd.b)={vdd}"]
    t_stop = ref_delay + (len(GAIN_OFFSETS) - 0.4) * t_ref
    control = ["op", f"wrdata {name}_ladder.txt v(vr_lo) v(vr_mid) v(vr_hi)", "destroy all"]
    # A 10 ps step gives the slope of a 5 ps step within 0.7 %, in 60 % of the time.
    for k, ratio in enumerate(GAIN_RATIOS):
        control += [f"alter vset dc = {ratio * vdd:.6g}", f"tran 10p {t_stop:.6g} 0 10p",
                    f"wrdata {name}_v{k}.txt v(refb) v(div) i(vhold)", "destroy all"]
    params = dict(bits(code, 5, "code"), tref=t_ref, ref_delay=ref_delay)
    return bench.deck(name, "pfd.sp", params, lines, control, header)


def chain_lines(bench, v_lock, m):
    p, s = loop.MODES[m]
    lines = [f"vct vctrl 0 {v_lock:.6g}", "Xwdmp dmp 0 cparasitic c=30f",
             "Xwdmn dmn 0 cparasitic c=30f", "ikick tkp tkn pulse(0 8m 10p 10p 10p 30p 1)",
             "Xpre vdd 0 fbp fbn mc prp prn 0 pre23", "Xc2c vdd 0 prp prn ck 0 c2c",
             "Xpcnt vdd 0 ck p0 p1 p2 p3 tc div 0 pcnt", "Xscnt vdd 0 ck tc s0 s1 mc 0 scnt",
             "Xwdiv div 0 cparasitic c=5f"]
    lines += [f"vp{k} p{k} 0 {((p >> k) & 1) * bench.vdd:.6g}" for k in range(4)]
    lines += [f"vs{k} s{k} 0 {((s >> k) & 1) * bench.vdd:.6g}" for k in range(2)]
    return lines


def chain_deck(bench, band, v_lock, m):
    control = [f"tran {MAXSTEP} {T_CHAIN:.6g} 0 {MAXSTEP}", "write chain.raw",
               "wrdata chain.txt v(tkp) v(tkn) v(ip) v(in) v(fbp) v(fbn) v(prp) v(prn) "
               "v(ck) v(div)"]
    return bench.deck("chain", "osc.sp", dict(bits(band, 4, "bit"), ipush=0),
                      chain_lines(bench, v_lock, m), control)


# ---- readers -------------------------------------------------------------------------

def read_columns(path, count):
    wave = edges.read_wrdata(path)
    names = [k for k in wave if k != "time"]
    if len(names) < count:
        raise MeasureError(f"{path}: {len(names)} columns, expected {count}")
    return wave


def noise_table(path):
    wave = edges.read_wrdata(path)
    if "onoise_spectrum" not in wave:
        raise MeasureError(f"{path}: no onoise_spectrum")
    return wave["time"], wave["onoise_spectrum"] ** 2


def pump_currents(bench):
    try:
        rows = bench.path("pump_icp.txt").read_text().split("\n")[1:]
        table = np.array([[float(v) for v in row.split()] for row in rows if row.strip()])
    except (OSError, ValueError) as error:
        raise MeasureError(f"pump_icp.txt: {error}") from None
    if table.shape != (loop.CODES, 3) or np.any(table[:, 0] != np.arange(loop.CODES)):
        raise MeasureError("pump_icp.txt does not hold every code once")
    up, dn = table[:, 1], table[:, 2]
    if np.any(up <= 0) or np.any(dn <= 0) or np.any(np.diff((up + dn) / 2) <= 0):
        raise MeasureError("pump current is not positive and rising with the code")
    ladder = edges.read_wrdata(bench.path("pump_ladder.txt"))
    vr = {level: float(ladder[f"v(vr_{level})"][0]) for level in ("lo", "mid", "hi")}
    return up, dn, vr


def lpf_values(bench, f_probe, name="lpf"):
    omega = 2 * np.pi * f_probe
    short = edges.read_wrdata(bench.path(f"{name}_short.txt"))
    columns = [k for k in short if k != "time"]
    if len(columns) != 6:
        raise MeasureError(f"{name}_short.txt: expected six columns")
    i_tot, i_r3, v_nz = (short[columns[2 * k]][0] + 1j * short[columns[2 * k + 1]][0]
                         for k in range(3))
    opened = edges.read_wrdata(bench.path(f"{name}_open.txt"))
    columns = [k for k in opened if k != "time"]
    if len(columns) != 2:
        raise MeasureError(f"{name}_open.txt: expected two columns")
    v_ctrl = opened[columns[0]][0] + 1j * opened[columns[1]][0]
    return loop.filter_values(omega, i_tot, i_r3, v_nz, v_ctrl)


def pump_gain(bench, names, alignment):
    """The charge slope table of the gain runs (one name a code, by code) and the ladder
    levels of the first."""
    slopes = []
    t_ref = alignment["tref"]
    ref_delay, _ = gain_delays(alignment)
    centres = [ref_delay + k * t_ref for k in range(len(GAIN_OFFSETS))]
    for name in names.values():
        row = []
        for k in range(len(GAIN_RATIOS)):
            wave = edges.read_wrdata(bench.path(f"{name}_v{k}.txt"))
            for column in ("v(refb)", "v(div)", "i(vhold)"):
                if column not in wave:
                    raise MeasureError(f"{name}_v{k}.txt has no {column}")
            offsets, charges = pumpgain.cycle_charges(
                wave["time"], wave["i(vhold)"], wave["v(refb)"], wave["v(div)"],
                bench.vdd / 2, centres, t_ref)
            row.append(pumpgain.charge_slope(offsets, charges))
        slopes.append(row)
    gain = pumpgain.PumpGain(list(names), [r * bench.vdd for r in GAIN_RATIOS], slopes)
    ladder = edges.read_wrdata(bench.path(f"{next(iter(names.values()))}_ladder.txt"))
    try:
        vr = {level: float(ladder[f"v(vr_{level})"][0]) for level in ("lo", "mid", "hi")}
    except KeyError as error:
        raise MeasureError(f"the ladder file has no {error}") from None
    return gain, vr


def lpf_noise(bench):
    names, data = read_ascii_raw(bench.path("lpf_noise.raw"))
    freq = data[:, 0]
    spectra = device_spectra(names, data)
    groups = {"r1": 0.0, "r3": 0.0}
    for device, density in spectra.items():
        for group in groups:
            if f"xlpfn.x{group}" in device:
                groups[group] = groups[group] + density ** 2
    if any(np.isscalar(v) for v in groups.values()):
        raise MeasureError("no noise of R1 or R3 at vctrl")
    return freq, groups


def pfd_first_deck(bench, code, t_ref):
    return pfd_deck(bench, "pfd_first", code, PFD_REF_DELAY, PFD_REF_DELAY + t_ref / 2,
                    t_ref, 2)


def pfd_alignment(bench, code, t_ref):
    """Source delays that put the feedback edge on the reference edge at the PFD, from
    the pfd_first run, which finds the delays of both inputs."""
    vdd, ref_delay = bench.vdd, PFD_REF_DELAY
    wave = edges.read_wrdata(bench.path("pfd_first.txt"))
    refb = edges.crossings(wave["time"], wave["v(refb)"], vdd / 2)
    div = edges.crossings(wave["time"], wave["v(div)"], vdd / 2)
    if refb.size < 2 or div.size < 2:
        raise MeasureError("the PFD run shows too few reference or feedback edges")
    div_path = div[0] - (ref_delay + t_ref / 2 + 25e-12)
    div_delay = refb[1] - t_ref - div_path - 25e-12
    return dict(bits(code, 5, "code"), tref=t_ref, ref_delay=ref_delay, div_delay=div_delay)


def pfd_on_time(bench, lock_params):
    """On-time of up and dn in lock, from the pfd_lock run."""
    vdd, ref_delay, t_ref = bench.vdd, lock_params["ref_delay"], lock_params["tref"]
    wave = edges.read_wrdata(bench.path("pfd_lock.txt"))
    widths = []
    for column in ("v(up)", "v(dn)"):
        rise = edges.crossings(wave["time"], wave[column], vdd / 2)
        fall = edges.crossings(wave["time"], wave[column], vdd / 2, rising=False)
        rise = rise[rise > ref_delay + 2 * t_ref]
        pulses = [fall[fall > r][0] - r for r in rise if np.any(fall > r)]
        if len(pulses) < 2:
            raise MeasureError(f"{column} shows no pulses in lock")
        widths.append(float(np.median(pulses)))
    return float(np.mean(widths)), widths


def chain_delay(bench):
    """Oscillator edge to div, as the sum of each stage's delay from its input's last
    transition (either way) to its output's rising edge."""
    wave = edges.read_wrdata(bench.path("chain.txt"))
    time = wave["time"]
    stages = [(wave["v(tkp)"] - wave["v(tkn)"], 0.0), (wave["v(ip)"] - wave["v(in)"], 0.0),
              (wave["v(fbp)"] - wave["v(fbn)"], 0.0), (wave["v(prp)"] - wave["v(prn)"], 0.0),
              (wave["v(ck)"], bench.vdd / 2), (wave["v(div)"], bench.vdd / 2)]
    div_rise = edges.crossings(time, stages[-1][0], stages[-1][1])
    div_rise = div_rise[div_rise > T_CHAIN_SETTLE]
    if div_rise.size == 0:
        raise MeasureError("no feedback edge in the divider run")
    total = 0.0
    for (before, level_b), (after, level_a) in zip(stages[:-1], stages[1:]):
        inputs = np.sort(np.concatenate([edges.crossings(time, before, level_b),
                                         edges.crossings(time, before, level_b, rising=False)]))
        outputs = edges.crossings(time, after, level_a)
        outputs = outputs[outputs > T_CHAIN_SETTLE]
        delays = [out - inputs[inputs < out][-1] for out in outputs if np.any(inputs < out)]
        if not delays:
            raise MeasureError("a divider stage shows no edge")
        total += float(np.median(delays))
    return total


def edge_noise(bench, raw, groups):
    """Noise power (V^2) at a CML output from the devices of some blocks, over the
    whole band, at the operating point where the differential output is zero."""
    names, data = read_ascii_raw(bench.path(raw))
    spectra = device_spectra(names, data)
    freq = data[:, 0]
    total = 0.0
    found = False
    for device, density in spectra.items():
        if any(f".{group}." in f".{device}" for group in groups):
            total += float(np.trapezoid(density ** 2, freq))
            found = True
    if not found:
        raise MeasureError(f"{raw}: no noise from {', '.join(groups)}")
    return total


def crossing_slew(time, value, t_from=2e-9):
    """Median slope (V/s) of a differential signal at its rising zero crossings."""
    keep = time > t_from
    time, value = time[keep], value[keep]
    index = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    if index.size < 5:
        raise MeasureError("too few crossings to read a slew")
    return float(np.median((value[index + 1] - value[index]) / (time[index + 1] - time[index])))


# Nodes driven by the decks' own sources, which a snapshot must not hold again. A node
# tied to another through a 0 V meter is listed too.
PFD_DRIVEN = {"vdd", "vss", "pd", "refsrc", "dsrc", "icp0", "icp1", "icp2", "icp3", "icp4",
              "frc", "fsel0", "fsel1"}
CHAIN_DRIVEN = {"vdd", "vddv", "ib_vco", "tkc", "b0", "b1", "b2", "b3", "vctrl", "p0", "p1",
                "p2", "p3", "s0", "s1", "pd"}


def node_columns(names, kinds):
    columns = {}
    for k, (name, kind) in enumerate(zip(names, kinds)):
        if kind != "voltage" or "#" in name:
            continue
        columns[name[2:-1] if name.startswith("v(") else name] = k
    return columns


# Nodes that carry an in-loop edge, in order. xc2c.g is left out: it is moved through its
# coupling capacitor, so a held operating point shows no current that charges it.
REF_PATH = ("xrefbuf.n1", "refb", "xpfd.xsu.i1", "xpfd.xsu.ck", "xpfd.xsu.b", "xpfd.su",
            "xpfd.xsu.y", "up")
DIV_PATH = ("xpfd.xsd.i1", "xpfd.xsd.ck", "xpfd.xsd.b", "xpfd.sd", "xpfd.xsd.y", "dn")
CHAIN_PATH = ("prp", "prn", "xc2c.x", "xc2c.y1", "xc2c.y2", "ck", "xpcnt.xfd.y", "xpcnt.dq",
              "xpcnt.db", "div")


def path_crossings(time, data, columns, path, t0, t1):
    """For each node of an edge's path, its last mid-level crossing between t0 and t1,
    the slew there and its swing."""
    found = []
    window = (time[:-1] >= t0) & (time[1:] <= t1)
    for node in path:
        if node not in columns:
            raise MeasureError(f"node {node} is not in the run")
        value = data[:, columns[node]]
        swing = float(value.max() - value.min())
        mid = (value.max() + value.min()) / 2
        above = value >= mid
        index = np.nonzero(window & (above[:-1] != above[1:]))[0]
        if index.size == 0:
            raise MeasureError(f"node {node} does not switch on the edge's path")
        i = index[-1]
        dv, dt = value[i + 1] - value[i], time[i + 1] - time[i]
        found.append((node, float(time[i] + (mid - value[i]) / dv * dt), abs(dv / dt), swing))
    return found


def snapshot_deck(bench, name, body, params, lines, columns, time, data, driven, nodes):
    """Every node held at its value when one switching node crosses, one node at a time.

    Each node is held through a noiseless 1 ohm, so the noise voltage across the one of
    the switching node is the short-circuit noise current of the devices on it. The
    holds carry no noise of their own.
    """
    held = [node for node in columns if node not in driven and node != "0"]
    index = {node: k for k, node in enumerate(held)}
    first = nodes[0][1]
    text = list(lines)
    for node, k in index.items():
        value = float(np.interp(first, time, data[:, columns[node]]))
        text += [f"vsh{k} sh{k} 0 dc {value:.6g}", f"rsh{k} sh{k} {node} 1 noisy=0"]
    text += ["vinj inj 0 dc 0 ac 1"]
    text += [f"rinj{j} inj {node} 1e12 noisy=0" for j, (node, _, _, _) in enumerate(nodes)]
    control = [f'echo "node current_a noise_a" > {name}.txt']
    for node, t_star, _, _ in nodes:
        k = index[node]
        for other, m in index.items():
            value = float(np.interp(t_star, time, data[:, columns[other]]))
            control.append(f"alter vsh{m} dc = {value:.6g}")
        control += ["op", f"let cur = v(sh{k}) - v({node})", 'set cur_str = "$&cur"',
                    "destroy all", f"noise v(sh{k},{node}) vinj lin 2 1g 1.1g",
                    "setplot noise1", "let s_i = onoise_spectrum[0]", 'set s_str = "$&s_i"',
                    "destroy all", f'echo "{node} $cur_str $s_str" >> {name}.txt']
    return bench.deck(name, body, params, text, control)


def snapshot_jitter(bench, name, nodes, vdd):
    """Edge jitter (s^2) summed over the path's nodes: a node charged by I reaches its
    mid-level tau = swing / (2 slew) after it starts to move and picks up the charge
    noise S_i tau / 2 on the way, so the crossing moves by its square root over I."""
    rows = {}
    for line in bench.path(f"{name}.txt").read_text().splitlines()[1:]:
        words = line.split()
        if len(words) != 3:
            raise MeasureError(f"{name}.txt: unparsed line {line!r}")
        try:
            rows[words[0]] = (float(words[1]), float(words[2]))
        except ValueError:
            raise MeasureError(f"{name}.txt: unparsed line {line!r}") from None
    total = 0.0
    for node, _, slew, swing in nodes:
        if node not in rows:
            raise MeasureError(f"{name}.txt has no line for {node}")
        current, density = rows[node]
        if abs(current) < 1e-6:
            raise MeasureError(f"{node} switches with no current at its crossing")
        total += density ** 2 / 2 * (swing / (2 * slew)) / current ** 2
    return total, len(nodes)


# ---- the model ------------------------------------------------------------------------

def interpolate_code(code, table):
    """A pump noise density at any code, linear between the codes run."""
    codes = sorted(table)
    return np.array([np.interp(code, codes, [table[c][k] for c in codes])
                     for k in range(len(table[codes[0]]))])


def jitter_split(params, case, spectra, freq):
    """Phase PSD at the oscillator (rad^2/Hz) by source, each shaped by the closed loop."""
    shape = loop.transfers(params, case, freq)
    vco, icp, vctrl = (np.abs(shape[k]) ** 2 for k in ("vco", "icp", "vctrl"))
    pump = noise.pulsed_current_psd(freq, interpolate_code(case["code"], spectra["pump_on"]),
                                    spectra["duty"])
    return {
        "osc_devices": spectra["osc_free"] * vco,
        "tail": noise.frequency_to_phase(freq, spectra["push_hz"] ** 2 * spectra["tail_rel"])
        * vco,
        "control": (spectra["r3"] + spectra["gate"]) * vctrl,
        "pump_bias": pump * icp,
        "filter_r1": spectra["r1"] * vctrl,
        "out_edges": np.full(np.shape(freq), (2 * np.pi * loop.F_TARGET) ** 2
                             * spectra["sigma_out"] ** 2 / (F_OUT / 2)),
        "ref_edges": (2 * np.pi * loop.F_TARGET) ** 2 * spectra["var_ref"]
        / (loop.f_ref(case["m"]) / 2) * np.abs(shape["ref"] / case["n"]) ** 2,
    }


def plant_params(bench, vr, push_hz):
    """The plant's force, wake and wide flag from this folder's force, powerup and
    widedet runs."""
    try:
        force = fits.read_force(bench.path("force.log"), vr)
        wake = fits.read_wake(bench.path("wake_tail.txt"))
        wide_s, wide_max_s = fits.read_wide(bench.path("widedet.log"))
    except (OSError, ValueError) as error:
        raise BenchError(f"no plant parameters for the cold starts: {error}") from None
    wake["push_hz_per_pct"] = push_hz / 100
    return {"force": force, "wake": wake, "wide_s": wide_s, "wide_max_s": wide_max_s}


def cold_start(folder):
    """Lock time and locked vctrl over M from the logic's cold start on this corner's
    parameter file."""
    from model.coldstart import coldstart

    try:
        results = coldstart(folder / "params.json", work=folder / "coldstart")
    except RuntimeError as error:
        raise BenchError(f"cold start failed: {error}") from None
    figures = {}
    for m, result in sorted(results.items()):
        figures[f"cold_band_m{m}"] = result["band"]
        figures[f"cold_code_m{m}"] = result["code"]
        figures[f"cold_cal_fail_m{m}"] = int(bool(result["cal_fail"]))
        figures[f"cold_locked_m{m}"] = int(bool(result["locked"]))
    locked = [r for r in results.values() if r["locked"] and r["lock_time_s"] is not None]
    # A mode that never locks leaves the lock rows without a figure, so they fail.
    if len(locked) == len(results):
        figures["lock_time_us"] = max(r["lock_time_s"] for r in locked) * 1e6
        figures["vctrl_lock_min_v"] = min(r["vctrl_v"] for r in locked)
        figures["vctrl_lock_max_v"] = max(r["vctrl_v"] for r in locked)
    return figures


LINES = [("osc_devices", "rj_osc_devices_ps"), ("tail", "rj_tail_ps"),
         ("control", "rj_control_ps"), ("pump_bias", "rj_pump_bias_ps"),
         ("filter_r1", "rj_filter_r1_ps"), ("ref_edges", "rj_refbuf_pfd_div_ps"),
         ("out_edges", "rj_qdiv_spine_ps")]
F_OUT = 3.2e9
OUT_BLOCKS = ("xqdiv", "xbufi", "xs1", "xs2")
FB_BLOCKS = ("xbuffb",)


def write_hold_table(path, cases):
    rows = [f"{c['cal_temp']:g} {c['run_temp']:g} {c['band']} {c['m']} {c['code']} "
            f"{c['v_lock']:.4f} {c['kvco'] / 1e6:.1f} {c['icp'] * 1e6:.1f} "
            f"{c['f3db'] / 1e6:.4f} {c['peaking']:.3f}" for c in cases]
    path.write_text("cal_c run_c band m code v_lock_v kvco_mhz_v icp_ua f3db_mhz peaking_db\n"
                    + "".join(row + "\n" for row in rows))


def main():
    bench = Bench()
    vdd = bench.vdd
    kT = BOLTZMANN * (bench.temp + 273.15)
    try:
        constants = ctrl_constants(pathlib.Path(os.environ.get("TSUQA_RTL", ROOT / "rtl"))
                                   / "ctrl_pkg.sv")
        missing_constants = None
    except MeasureError as error:
        constants, missing_constants = None, str(error)

    # pump, filter and the tuning of every band at the force levels
    vhold = VR_RATIO["mid"] * vdd
    lpf, f_probe = lpf_deck(bench)
    coarse_levels = [VR_RATIO[k] * vdd for k in ("lo", "mid", "hi")]
    halves = [list(range(0, 8)), list(range(8, 16))]
    coarse = [tuning_deck(bench, f"coarse{k}", bands, coarse_levels)
              for k, bands in enumerate(halves)]
    # widedet, wake and force runs for the plant of the cold starts
    blocks = []
    block_error = None
    for name in ("widedet", "powerup", "force"):
        try:
            blocks.append(bench.block_deck(name, name, replace=BLOCK_CUTS.get(name)))
        except BenchError as error:
            block_error = str(error)
    # the filter at the ends of the temperature range that the corner does not sit at
    others = [temp for temp in loop.TEMP_RANGE if temp != bench.temp]
    headers = {temp: bench.header_at(temp) for temp in others}
    lpf_others = [lpf_deck(bench, f"lpf_{temp_tag(temp)}", headers[temp])[0]
                  for temp in others]
    t_ref16 = 1 / loop.f_ref(16)
    # The block runs are read only at the end. Queued after the first stage's decks, they
    # take the workers that its shorter decks leave while the coarse sweeps run.
    first = bench.start([deck for deck, _ in coarse] + [pump_current_deck(bench, vhold), lpf]
                        + lpf_others + [pfd_first_deck(bench, 24, t_ref16)])
    block_jobs = bench.start(blocks)
    bench.wait(first)
    pfd_params = pfd_alignment(bench, 24, t_ref16)
    up, dn, vr = pump_currents(bench)
    icp = (up + dn) / 2
    lpf_vals = lpf_values(bench, f_probe)
    coarse_f = {}
    for k, bands in enumerate(halves):
        ends = coarse[k][1]
        for band in bands:
            wave = edges.read_wrdata(bench.path(f"coarse{k}_band{band}.txt"))
            coarse_f[band] = tuning.level_frequencies(
                wave["time"], wave["v(tkp)"] - wave["v(tkn)"], ends, T_WINDOW)

    # Bands whose reach at the force levels holds 6.4 GHz get the fine sweep. The
    # nominal band, whose vr_mid frequency is nearest, gets the noise and ISF runs.
    coarse_bands = [loop.Tuning(coarse_levels, coarse_f[b]) for b in range(16)]
    chosen = loop.choosable_bands(coarse_bands, {"lo": coarse_levels[0],
                                                 "hi": coarse_levels[2]})
    nominal = min(chosen, key=lambda b: abs(coarse_f[b][1] - loop.F_TARGET))
    v_guess = coarse_bands[nominal].vctrl_for(loop.F_TARGET)
    split = [chosen[0::2], chosen[1::2]]
    fine = {k: tuning_deck(bench, f"fine{k}", bands, FINE_LEVELS)
            for k, bands in enumerate(split) if bands}
    # At the other ends of the temperature range, the bands about the choosable ones and
    # the varactor at vr_mid
    candidates = list(range(max(0, min(chosen) - HOLD_NEIGHBOURS),
                            min(15, max(chosen) + HOLD_NEIGHBOURS) + 1))
    candidate_split = [candidates[0::2], candidates[1::2]]
    held = {temp: [tuning_deck(bench, f"held_{temp_tag(temp)}_{k}", bands, FINE_LEVELS,
                               headers[temp]) for k, bands in enumerate(candidate_split)]
            for temp in others}
    # the longest decks first
    decks = [deck for temp in others for deck, _ in held[temp]]
    decks += [chain_deck(bench, nominal, v_guess, 14),
              isf_deck(bench, nominal, v_guess, loop.F_TARGET)]
    decks += [deck for deck, _ in fine.values()]
    # on-time in lock, and the pump's charge slope in lock at every temperature run
    decks.append(pfd_deck(bench, "pfd_lock", 24, pfd_params["ref_delay"],
                          pfd_params["div_delay"], t_ref16, 5))
    gain_names = {temp: {code: f"gain_{temp_tag(temp)}_c{code}" for code in GAIN_CODES}
                  for temp in [bench.temp] + others}
    decks += [pump_gain_deck(bench, name, code, pfd_params, headers.get(temp))
              for temp, names in gain_names.items() for code, name in names.items()]
    decks += [push_deck(bench, nominal, v_guess),
              vco_noise_deck(bench, nominal, v_guess, loop.F_TARGET)]
    decks += [pump_noise_deck(bench, code, v_guess) for code in NOISE_CODES]
    decks += [cvar_deck(bench, f"cvar_{temp_tag(temp)}", nominal, VR_RATIO["mid"] * vdd,
                        headers[temp]) for temp in others]
    bench.run(decks)
    bench.wait(block_jobs)

    bands_json = []
    fine_f = {}
    for k, (_, ends) in fine.items():
        for band in split[k]:
            wave = edges.read_wrdata(bench.path(f"fine{k}_band{band}.txt"))
            fine_f[band] = tuning.level_frequencies(
                wave["time"], wave["v(tkp)"] - wave["v(tkn)"], ends, T_WINDOW)
    for band in range(16):
        if band in fine_f:
            bands_json.append({"v": FINE_LEVELS, "f_hz": [float(f) for f in fine_f[band]]})
        else:
            bands_json.append({"v": [round(v, 6) for v in coarse_levels],
                               "f_hz": [float(f) for f in coarse_f[band]]})
    t_on, widths = pfd_on_time(bench, pfd_params)
    t_div = chain_delay(bench)
    gain, _ = pump_gain(bench, gain_names[bench.temp], pfd_params)
    held_runs = []
    for temp in others:
        gain_there, vr_there = pump_gain(bench, gain_names[temp], pfd_params)
        curves = {}
        for k, (_, ends) in enumerate(held[temp]):
            for band in candidate_split[k]:
                name = f"held_{temp_tag(temp)}_{k}_band{band}.txt"
                wave = edges.read_wrdata(bench.path(name))
                curves[band] = [float(f) for f in tuning.level_frequencies(
                    wave["time"], wave["v(tkp)"] - wave["v(tkn)"], ends, T_WINDOW)]
        reach = [band for band, f in curves.items()
                 if loop.Tuning(FINE_LEVELS, f).reaches(loop.F_TARGET, vr_there["lo"],
                                                        vr_there["hi"])]
        if any(band in reach for band in (candidates[0], candidates[-1]) if 0 < band < 15):
            raise MeasureError(f"at {temp:g} C a band at the edge of those run ({candidates}) "
                               "reaches 6.4 GHz")
        lpf_there = lpf_values(bench, f_probe, f"lpf_{temp_tag(temp)}")
        c_var_there = float(edges.read_wrdata(bench.path(f"cvar_{temp_tag(temp)}.txt"))
                            ["c_var"][0])
        held_runs.append({"temp": temp, "vr": vr_there, "t_div_s": t_div,
                          "bands": {str(band): {"v": FINE_LEVELS, "f_hz": f}
                                    for band, f in curves.items()},
                          "lpf": dict(lpf_there, c3=lpf_there["c3"] + c_var_there),
                          "c_varactor_f": c_var_there, "pump_gain": gain_there.table()})

    # In-loop edges: each node on the path of the reference and feedback edges through
    # refbuf and the PFD, and of the div edge through pre23, c2c and pcnt, held at its
    # crossing in the PFD and divider runs.
    names, kinds, data = read_raw(bench.path("pfd_lock.raw"))
    time, columns = data[:, 0], node_columns(names, kinds)
    t_ref_edge = pfd_params["ref_delay"] + 4 * t_ref16
    t_div_edge = pfd_params["div_delay"] + 4 * t_ref16
    pfd_nodes = []
    for t_from, output, path in ((t_ref_edge, "up", REF_PATH), (t_div_edge, "dn", DIV_PATH)):
        rise = edges.crossings(time, data[:, columns[output]], vdd / 2)
        rise = rise[rise > t_from]
        if rise.size == 0:
            raise MeasureError(f"no {output} edge in the last cycle of the PFD run")
        pfd_nodes += path_crossings(time, data, columns, path, t_from, rise[0] + 20e-12)
    snapshots = [snapshot_deck(bench, "snap_pfd", "pfd.sp", pfd_params, PFD_LINES, columns,
                               time, data, PFD_DRIVEN, pfd_nodes)]
    names, kinds, chain_data = read_raw(bench.path("chain.raw"))
    chain_time, chain_columns = chain_data[:, 0], node_columns(names, kinds)
    div_rise = edges.crossings(chain_time, chain_data[:, chain_columns["div"]], vdd / 2)
    div_rise = div_rise[div_rise > T_CHAIN_SETTLE]
    if div_rise.size == 0:
        raise MeasureError("no div edge in the divider run")
    chain_nodes = path_crossings(chain_time, chain_data, chain_columns, CHAIN_PATH,
                                 div_rise[-1] - t_div, div_rise[-1] + 10e-12)
    snapshots.append(snapshot_deck(bench, "snap_chain", "osc.sp",
                                   dict(bits(nominal, 4, "bit"), ipush=0),
                                   chain_lines(bench, v_guess, 14), chain_columns, chain_time,
                                   chain_data, CHAIN_DRIVEN, chain_nodes))
    bench.run(snapshots)
    var_pfd, used_pfd = snapshot_jitter(bench, "snap_pfd", pfd_nodes, vdd)
    var_chain, used_chain = snapshot_jitter(bench, "snap_chain", chain_nodes, vdd)

    # oscillator noise: ISF, pushing, tank noise and the tail's relative noise
    wave = edges.read_wrdata(bench.path("isf.txt"))
    charge = KICK_CURRENT * (KICK_WIDTH + KICK_EDGE)
    phases, steps = noise.kick_response(wave["time"], wave["v(tkp)"] - wave["v(tkn)"],
                                        kick_times(loop.F_TARGET) + KICK_EDGE, charge)
    h_rms, h_dc = noise.isf_moments(phases, steps)
    i_ref = float(edges.read_wrdata(bench.path("push_ref.txt"))["i_ref"][0])
    f_push = {}
    for tag in ("up", "dn"):
        wave = edges.read_wrdata(bench.path(f"push_{tag}.txt"))
        f_push[tag] = tuning.level_frequencies(wave["time"], wave["v(tkp)"] - wave["v(tkn)"],
                                               [T_PUSH], T_WINDOW)[0]
    push_hz = (f_push["up"] - f_push["dn"]) / (2 * PUSH)
    i_vco = float(edges.read_wrdata(bench.path("vco_op.txt"))["i_vco"][0])
    z_tank = edges.read_wrdata(bench.path("vco_z.txt"))["zmag"]
    c_var = float(edges.read_wrdata(bench.path("vco_cvar.txt"))["c_var"][0])
    _, hf = noise_table(bench.path("vco_hf.txt"))
    white = float(np.mean(hf / z_tank ** 2))
    freq, lf = noise_table(bench.path("vco_lf.txt"))
    flicker = np.maximum(lf - lf[-1], 0.0)
    _, sup = noise_table(bench.path("vco_sup.txt"))
    gates = {gate: noise_table(bench.path(f"vco_{gate}.txt"))[1] for gate in GATES}
    lpf_freq, lpf_groups = lpf_noise(bench)

    # CML edges: noise at the balanced operating point over the slew at the crossing
    wave = edges.read_wrdata(bench.path("isf_edges.txt"))
    slew_out = crossing_slew(wave["time"], wave["v(far_ip)"] - wave["v(far_in)"])
    slew_fb = crossing_slew(wave["time"], wave["v(fbp)"] - wave["v(fbn)"])
    sigma_out = np.sqrt(edge_noise(bench, "edge_out.raw", OUT_BLOCKS)) / slew_out
    sigma_fb = np.sqrt(edge_noise(bench, "edge_fb.raw", FB_BLOCKS)) / slew_fb
    pump_on = {}
    for code in NOISE_CODES:
        f_pump, density = noise_table(bench.path(f"pump_noise_{code}.txt"))
        pump_on[code] = density
    for grid in (lpf_freq, f_pump):
        if grid.size != freq.size or not np.allclose(grid, freq, rtol=1e-6):
            raise MeasureError("the noise runs are not on one frequency grid")

    params = {
        "corner": bench.corner,
        "vdd": vdd,
        "temp": bench.temp,
        "source": f"model bench at {bench.corner}: schematic block runs of the osc, pump, "
                  f"filter, PFD and divider decks in this folder",
        "vr": vr,
        "bands": bands_json,
        "icp_a": [float(i) for i in icp],
        "icp_up_a": [float(i) for i in up],
        "icp_dn_a": [float(i) for i in dn],
        "lpf": dict(lpf_vals, c3=lpf_vals["c3"] + c_var),
        "c3_filter_f": lpf_vals["c3"],
        "vwin": {"lo": vr["lo"], "hi": vr["hi"]},
        "t_bias_s": 1.0e-6,
        "c_varactor_f": c_var,
        "t_div_s": t_div,
        "t_on_s": t_on,
        "push_hz": push_hz,
        "isf_rms_rad_per_c": h_rms,
        "isf_dc_rad_per_c": h_dc,
        "pump_gain": gain.table(),
        "ends": held_runs,
    }
    try:
        if block_error:
            raise BenchError(block_error)
        params.update(plant_params(bench, vr, push_hz))
        params["source"] += (", and the force bench, the powerup deck's wake table and "
                             "widedet's trip points run here")
    except BenchError as error:
        missing_plant = str(error)
    else:
        missing_plant = None
    (bench.folder / "params.json").write_text(json.dumps(params, indent=1) + "\n")

    figures = {"cpu_s": sum(bench.cpu.values())}
    for run, seconds in bench.cpu.items():
        figures[f"cpu_{run}_s"] = seconds
    figures.update({
        "icp_code24_ua": icp[24] * 1e6, "r1_kohm": lpf_vals["r1"] / 1e3,
        "c1_pf": lpf_vals["c1"] * 1e12, "c2_pf": lpf_vals["c2"] * 1e12,
        "r3_kohm": lpf_vals["r3"] / 1e3, "c3_pf": lpf_vals["c3"] * 1e12,
        "c_varactor_pf": c_var * 1e12, "t_div_ns": t_div * 1e9, "t_on_ps": t_on * 1e12,
        "push_mhz_pct": push_hz / 1e6 / 100, "band_nominal": nominal,
        "edge_out_fs": sigma_out * 1e15, "edge_fb_fs": sigma_fb * 1e15,
        "edge_refbuf_pfd_fs": np.sqrt(var_pfd) * 1e15, "edge_divider_fs": np.sqrt(var_chain) * 1e15,
        "edge_nodes_pfd": used_pfd, "edge_nodes_divider": used_chain,
        "bands_choosable": len(chosen)})
    for f_at in (1e5, 1e6, 1e7):
        figures[f"tail_noise_ppm_{f_at / 1e6:g}mhz"] = 1e6 * float(
            np.sqrt(np.exp(np.interp(np.log(f_at), np.log(freq), np.log(sup))))) / i_vco
    if not missing_plant:
        figures.update(force_c1_mv=params["force"]["c1_release_v"] * 1e3,
                       wake_err_start_pct=params["wake"]["tail_err_pct"][0],
                       wide_trip_ps=params["wide_s"] * 1e12)
    if missing_constants:
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        raise BenchError(f"no trim constants, so no bandwidth or jitter: {missing_constants}")

    # bandwidth after trim over every choosable band and M
    full_bands = [loop.Tuning(b["v"], b["f_hz"]) for b in bands_json]
    grid = np.geomspace(1e3, 1e9, 1200)
    cases = [loop.loop_case(params, full_bands, band, m, constants["K0_X16"], constants["W_K"],
                            grid)
             for band in chosen for m in loop.MODES]
    extremes = loop.summary(cases)
    figures["bw_min_mhz"] = extremes["bw_min"] / 1e6
    figures["bw_max_mhz"] = extremes["bw_max"] / 1e6
    figures["peaking_db"] = extremes["peaking"]
    figures["pm_min_deg"] = extremes["pm_min"]
    figures["fc_min_mhz"] = extremes["fc_min"] / 1e6
    figures["fc_max_mhz"] = extremes["fc_max"] / 1e6
    nominal_cases = [c for c in cases if c["band"] == nominal]
    gains = [c["icp"] * c["kvco"] / c["n"] for c in nominal_cases]
    figures["trim_gain_spread_pct"] = 100 * (max(gains) - min(gains)) / np.mean(gains)

    # The trimmed gain's own errors (count, rounding, chord against local gain, C1 and
    # C2) are budgeted at x0.8 to x1.25, so the nominal cases are also run there.
    spread = [loop.loop_case(params, full_bands, nominal, m, constants["K0_X16"],
                             constants["W_K"], grid, scale=scale)
              for m in loop.MODES for scale in (0.8, 1.25)]
    spread_extremes = loop.summary(spread)
    figures["spread_bw_min_mhz"] = spread_extremes["bw_min"] / 1e6
    figures["spread_bw_max_mhz"] = spread_extremes["bw_max"] / 1e6
    figures["spread_peaking_db"] = spread_extremes["peaking"]
    figures["spread_pm_min_deg"] = spread_extremes["pm_min"]

    # The code is never trimmed again, so the curves' drift over temperature moves the
    # lock point onto another local gain. Every choosable band and M is run with the
    # curve moved +-40 MHz after the trim, at gain x0.8, x1 and x1.25.
    drift, relocks = loop.drift_cases(params, full_bands, chosen, constants["K0_X16"],
                                      constants["W_K"], grid)
    drift_extremes = loop.summary(drift)
    figures["drift_bw_min_mhz"] = drift_extremes["bw_min"] / 1e6
    figures["drift_bw_max_mhz"] = drift_extremes["bw_max"] / 1e6
    figures["drift_peaking_db"] = drift_extremes["peaking"]
    figures["drift_pm_min_deg"] = drift_extremes["pm_min"]
    figures["drift_kvco_min_mhz_v"] = min(c["kvco"] for c in drift) / 1e6
    figures["drift_kvco_max_mhz_v"] = max(c["kvco"] for c in drift) / 1e6
    figures["drift_cases"] = len(drift)
    figures["drift_relock_cases"] = len(relocks)

    # Codes held over temperature: trimmed at one end of -40 to 105 C and run at the
    # other, on the pump's charge slope in lock there.
    hold, hold_relocks = loop.hold_cases(loop.temperature_ends(params), constants["K0_X16"],
                                         constants["W_K"], grid)
    write_hold_table(bench.folder / "hold_cases.txt", hold)
    figures["hold_cases"] = len(hold)
    figures["hold_relock_cases"] = len(hold_relocks)
    if hold:
        hold_extremes = loop.summary(hold)
        figures["hold_bw_min_mhz"] = hold_extremes["bw_min"] / 1e6
        figures["hold_bw_max_mhz"] = hold_extremes["bw_max"] / 1e6
        figures["hold_peaking_db"] = hold_extremes["peaking"]
        figures["hold_pm_min_deg"] = hold_extremes["pm_min"]
    mid = params["vr"]["mid"]
    figures["icp_lock_code20_ua"] = gain(20, mid) * 1e6
    figures["icp_lock_ratio_code20"] = gain(20, mid) / icp[20]
    for case in cases:
        if case["band"] == nominal:
            figures[f"trim_code_m{case['m']}"] = case["code"]
            figures[f"vctrl_nominal_m{case['m']}_v"] = case["v_lock"]
            figures[f"kvco_nominal_mhz_v"] = case["kvco"] / 1e6

    # random jitter at the nominal band for each M; the worst M is reported
    spectra = {
        "osc_free": noise.oscillator_phase_psd(freq, white, flicker, h_rms, h_dc),
        "push_hz": push_hz, "tail_rel": sup / i_vco ** 2,
        "r3": lpf_groups["r3"], "r1": lpf_groups["r1"], "gate": gate_noise(gates),
        "pump_on": pump_on, "sigma_out": sigma_out,
        "var_ref": var_pfd + var_chain + sigma_fb ** 2,
    }
    worst = None
    for case in (c for c in cases if c["band"] == nominal):
        spectra["duty"] = t_on / (1 / loop.f_ref(case["m"]))
        split = jitter_split(params, case, spectra, freq)
        lines = {key: noise.jitter(freq, split[key], loop.F_TARGET) for key, _ in LINES}
        total = noise.rss(list(lines.values()))
        if worst is None or total > worst[0]:
            worst = (total, case, lines, split)
    total, case, lines, split = worst
    for key, name in LINES:
        figures[name] = lines[key] * 1e12
    figures["rj_ps"] = total * 1e12
    figures["rj_worst_m"] = case["m"]
    table = np.column_stack([freq] + [split[key] / 4 for key, _ in LINES])
    np.savetxt(bench.folder / "phase_noise.txt", table,
               header="f_hz " + " ".join(key for key, _ in LINES)
               + "  (one-sided phase PSD at 3.2 GHz, rad^2/Hz, model estimate from .noise "
                 "and the ISF)")
    # Without the plant's force, wake and wide flag there is no cold start, so the lock
    # rows get no figure and fail while the others are judged.
    if not missing_plant:
        figures.update(cold_start(bench.folder))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if missing_plant:
        print(f"note: no cold start, so no lock_time_us or locked vctrl: {missing_plant}")
    print("note: random jitter is an estimate from .noise and the oscillator's ISF, with "
          "the reference source taken as noiseless")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
