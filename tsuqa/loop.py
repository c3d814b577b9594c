"""Whole-loop transistor bench: force runs, the lock run from a phase error, figures.

Run by signoff as a command bench from the project root, with SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_CORNER and SIGNOFF_VDD set.
"""

import os
import pathlib
import resource
import subprocess
import sys

import numpy as np

from tsuqa import edges
from tsuqa.loopgain import margins

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "loop"
OSDI = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"

F_REF = 200e6
T_REF = 1 / F_REF
N_VCO = 32
CYCLES = 45
LAST = 8
START_OFFSET = 150e-12
FORCE_RUN = 12e-9

# Preset codes a corner: the band that puts 6.4 GHz nearest mid-range in the osc
# bench at that corner, pump code 24 (Icp = 25 I_u), M = 16 as P = 8, S = 0.
PRESETS = {
    "tt": {"band": 8, "code": 24, "p": 8, "s": 0},
    "slow": {"band": 8, "code": 24, "p": 8, "s": 0},
    "fast": {"band": 8, "code": 24, "p": 8, "s": 0},
}

FSEL = {"mid": (0, 0), "lo": (1, 0), "hi": (0, 1)}
VR_RATIO = {"lo": 0.31, "mid": 0.50, "hi": 0.675}


class BenchError(Exception):
    """A run that failed or gave nothing to measure."""


def bits(value, width, prefix):
    return {f"{prefix}{k}": (value >> k) & 1 for k in range(width)}


def preset_params(corner):
    try:
        preset = PRESETS[corner]
    except KeyError:
        raise BenchError(f"no preset codes for corner {corner!r}") from None
    params = {}
    params.update(bits(preset["band"], 4, "band"))
    params.update(bits(preset["code"], 5, "code"))
    params.update(bits(preset["p"], 4, "pbit"))
    params.update(bits(preset["s"], 2, "sbit"))
    return preset, params


def write_spiceinit(folder):
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {OSDI / name}" for name in
              ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def compose(folder, name, body, params, header, netlist):
    """Write folder/NAME.sp: kit header, cells, core, bench body, with its parameters."""
    lines = [f"* tsuqa loop bench: {name}",
             f".include {header}",
             f".include {netlist}",
             f".include {ROOT / 'ip' / 'tsuqa_core.sp'}",
             f".include {ROOT / 'benches' / 'lib' / 'spine.sp'}"]
    lines += [f".param {key}={value!r}" if isinstance(value, float) else f".param {key}={value}"
              for key, value in params.items()]
    lines += [(BENCH / body).read_text(), ".end"]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def run_ngspice(folder, deck):
    """Run one deck in batch; return its CPU seconds. Any error is fatal."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = deck.with_suffix(".log")
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                stdout=out, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"{deck.name}: ngspice exit {result.returncode}, see {log}")
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "simulation interrupted" in lowered \
                or "timestep too small" in lowered:
            raise BenchError(f"{deck.name}: {line.strip()}")
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def tank_frequency(wave, t_from):
    """Oscillator frequency from the tank's differential zero crossings after t_from."""
    keep = wave["time"] >= t_from
    diff = wave["v(xcore.tkp)"][keep] - wave["v(xcore.tkn)"][keep]
    rising = edges.crossings(wave["time"][keep], diff, 0.0)
    if rising.size < 5:
        raise BenchError("the oscillator did not run in the force run")
    return (rising.size - 1) / (rising[-1] - rising[0])


def kvco_at(v_points, f_points, v_lock):
    """Local gain at the locked control voltage from a quadratic through three points."""
    coeff = np.polyfit(v_points, f_points, 2)
    return float(np.polyval(np.polyder(coeff), v_lock))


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


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        corner = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        raise BenchError(f"{missing} is not set: run this bench through signoff") from None
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    preset, codes = preset_params(corner)
    cpu_total = 0.0

    # force runs: pump off, vcp on each ladder level
    force = {}
    for level, (fs0, fs1) in FSEL.items():
        params = dict(codes, tref=T_REF, ref_delay=2e-9, tstop=FORCE_RUN, frc_on=1,
                      fsel0_on=fs0, fsel1_on=fs1, vstart=VR_RATIO[level] * vdd)
        deck = compose(folder, f"force_{level}", "main.sp", params, header, netlist)
        cpu_total += run_ngspice(folder, deck)
        (folder / "loop.txt").rename(folder / f"force_{level}.txt")
        wave = edges.read_wrdata(folder / f"force_{level}.txt")
        force[level] = {
            "f": tank_frequency(wave, FORCE_RUN / 2),
            "v": mean_over(wave["time"], wave["v(xcore.vctrl)"], FORCE_RUN / 2, FORCE_RUN),
            "wave": wave,
        }

    # first feedback edge and the reference path's delay, from the mid force run
    wave = force["mid"]["wave"]
    div_rise = edges.crossings(wave["time"], wave["v(xcore.div)"], vdd / 2)
    refb_rise = edges.crossings(wave["time"], wave["v(xcore.refb)"], vdd / 2)
    div_rise = div_rise[div_rise > 0.5e-9]
    if div_rise.size < 2 or refb_rise.size < 1:
        raise BenchError("no feedback or reference edges in the force run")
    ref_path = refb_rise[0] - (2e-9 + 25e-12)
    ref_delay = div_rise[0] + START_OFFSET - ref_path - 25e-12
    if ref_delay <= 0:
        raise BenchError("the first feedback edge comes too early to place the reference")

    # lock run from the phase error
    tstop = ref_delay + (CYCLES + 0.5) * T_REF
    params = dict(codes, tref=T_REF, ref_delay=ref_delay, tstop=tstop, frc_on=0,
                  fsel0_on=0, fsel1_on=0, vstart=VR_RATIO["mid"] * vdd)
    deck = compose(folder, "lock", "main.sp", params, header, netlist)
    cpu_lock = run_ngspice(folder, deck)
    cpu_total += cpu_lock
    wave = edges.read_wrdata(folder / "loop.txt")
    time = wave["time"]
    refb_rise = edges.crossings(time, wave["v(xcore.refb)"], vdd / 2)
    refb_rise = refb_rise[refb_rise > ref_delay]
    div_rise = edges.crossings(time, wave["v(xcore.div)"], vdd / 2)
    errors = edges.phase_errors(refb_rise, div_rise, T_REF)
    start_err, lock_err = edges.lock_figures(errors, LAST)
    np.savetxt(folder / "lock_errors.txt", np.column_stack([refb_rise, errors]),
               header="t_ref_s error_s")
    t_last = refb_rise[-LAST - 1]
    power = vdd * -mean_over(time, wave["i(vdd)"], t_last, time[-1])
    v_lock = mean_over(time, wave["v(xcore.vctrl)"], t_last, time[-1])

    # loop gain from the measured pump, filter and oscillator
    deck = compose(folder, "icp", "icp.sp", codes, header, netlist)
    cpu_total += run_ngspice(folder, deck)
    i_up, i_dn = read_icp(deck.with_suffix(".log").read_text())
    icp = (i_up + i_dn) / 2
    deck = compose(folder, "lpf", "lpf.sp", {}, header, netlist)
    cpu_total += run_ngspice(folder, deck)
    ztable = edges.read_wrdata(folder / "lpf.txt")
    levels = ("lo", "mid", "hi")
    kvco = kvco_at([force[k]["v"] for k in levels], [force[k]["f"] for k in levels], v_lock)
    fc, pm, f3db, peaking = margins(ztable["time"], ztable["zre"] + 1j * ztable["zim"],
                                    icp, kvco, N_VCO, T_REF)

    figures = {
        "lock_err_ps": lock_err * 1e12,
        "start_err_ps": start_err * 1e12,
        "power_mw": power * 1e3,
        "cpu_s": cpu_lock,
        "cpu_total_s": cpu_total,
        "vctrl_lock_v": v_lock,
        "kvco_mhz_v": kvco / 1e6,
        "icp_ua": icp * 1e6,
        "icp_mismatch_pct": 100 * (i_up - i_dn) / icp,
        "fc_mhz": fc / 1e6,
        "pm_deg": pm,
        "f3db_mhz": f3db / 1e6,
        "peaking_db": peaking,
        "band": preset["band"],
    }
    for level in levels:
        figures[f"f_{level}_ghz"] = force[level]["f"] / 1e9
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, edges.MeasureError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
