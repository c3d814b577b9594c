#!/usr/bin/env python3
"""gm/ID and delay tables of the sg13_lv devices at the tt, slow and fast corners."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from tsuqa.edges import crossings  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"

CORNERS = {
    "tt": dict(mos="mos_tt", res="res_typ", cap="cap_typ", hbt="hbt_typ", dio="dio_tt", vdd=1.2, temp=27),
    "slow": dict(mos="mos_ss", res="res_wcs", cap="cap_wcs", hbt="hbt_wcs", dio="dio_ss", vdd=1.14, temp=105),
    "fast": dict(mos="mos_ff", res="res_bcs", cap="cap_bcs", hbt="hbt_bcs", dio="dio_ff", vdd=1.26, temp=-40),
}

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
LENGTHS_UM = (0.13, 0.2, 0.3, 0.5, 1.0)
WIDTH_UM = 10.0
FINGERS = 4
VGS_START = 0.1
VGS_STEP = 0.02

# Operating-point names of the PSP103 OSDI instance inside the kit subcircuit, as
# listed by `show all` after an op: @n.xm1.nsg13_lv_nmos[ids] (drain current, positive
# for both polarities), [gm], [gds], [vdss] (V_dsat), [vth], and the gate capacitance
# in three parts. [cgg] is the intrinsic part only; the overlaps [cgsol] and [cgdol]
# must be added to get the Cgg that an AC run sees at the gate (checked to 0.1 % at
# tt, L = 0.13 um, ng = 4), and PSP's own [fug] uses that sum too.
OP_PARAMS = ("ids", "gm", "gds", "vdss", "vth", "cgg", "cgsol", "cgdol")

MOS_COLUMNS = ("l_um", "vgs_v", "vds_v", "id_ua_per_um", "gm_id_per_v", "gm_gds",
               "ft_ghz", "vdsat_v", "vth_v")
DELAY_COLUMNS = ("corner", "vdd_v", "temp_c", "fo4_ps", "fo4_rise_ps", "fo4_fall_ps",
                 "tspc_clkq_ps", "tspc_rise_ps", "tspc_fall_ps")

SPICEINIT = """set num_threads=1
set ng_nomodcheck
osdi {pdk}/osdi/mosvar.osdi
osdi {pdk}/osdi/psp103.osdi
osdi {pdk}/osdi/psp103_nqs.osdi
osdi {pdk}/osdi/r3_cmc.osdi
"""

# Lines of an ngspice log that mean the run did not do what the deck asked.
LOG_FAILURE = re.compile(r"^\s*(error|fatal)|timestep too small|no such vector|"
                         r"simulation\(s\) aborted|could not find|unknown subckt|"
                         r"singular matrix", re.IGNORECASE | re.MULTILINE)


def instance(device, index):
    return f"@n.xl{index}.n{device}"


def header(title, corner):
    c = CORNERS[corner]
    models = PDK / "models"
    return "\n".join([
        f"* {title}",
        f".lib {models}/cornerMOSlv.lib {c['mos']}",
        f".lib {models}/cornerMOShv.lib {c['mos']}",
        f".lib {models}/cornerRES.lib {c['res']}",
        f".lib {models}/cornerCAP.lib {c['cap']}",
        f".lib {models}/cornerHBT.lib {c['hbt']}",
        f".lib {models}/cornerDIO.lib {c['dio']}",
        f".temp {c['temp']}",
        "",
    ])


def sweep_deck(device, corner, data_file):
    vdd = CORNERS[corner]["vdd"]
    sign = 1 if device.endswith("nmos") else -1
    vds = sign * vdd / 2
    lines = [header(f"{device} V_GS sweep at V_DS = vdd/2, {corner}", corner)]

    # PMOS run with source and bulk at ground and negative gate and drain, so one deck serves both
    for index, length in enumerate(LENGTHS_UM):
        lines.append(f"Xl{index} d g 0 0 {device} w={WIDTH_UM}u l={length}u ng={FINGERS}")
    lines += [f"Vd d 0 {vds:.4f}", "Vg g 0 0", ""]

    vectors = ["v(g)", "v(d)"] + [f"{instance(device, i)}[{p}]"
                                  for i in range(len(LENGTHS_UM)) for p in OP_PARAMS]
    stop = sign * vdd
    lines += control(f"dc Vg {sign * VGS_START:.4f} {stop:.4f} {sign * VGS_STEP:.4f}",
                     data_file, vectors)
    return "\n".join(lines), vectors


def control(analysis, data_file, vectors):
    """The deck's end: one analysis, and its vectors written to a wrdata file."""
    return [".control", "save " + " ".join(vectors), analysis, "set wr_singlescale",
            "set wr_vecnames", f"wrdata {data_file} " + " ".join(vectors), ".endc", ".end", ""]


def inverter(name, a, y, size):
    """Unit inverter (Wn 1 um, Wp 2 um, Lmin) repeated as fingers of 1 and 2 um."""
    return [f"X{name}n {y} {a} 0 0 sg13_lv_nmos w={size}u l=0.13u ng={size}",
            f"X{name}p {y} {a} vdd vdd sg13_lv_pmos w={2 * size}u l=0.13u ng={size}"]


def delay_deck(corner, data_file):
    vdd = CORNERS[corner]["vdd"]
    lines = [header(f"FO4 inverter and TSPC flip-flop delay, {corner}", corner),
             f"Vdd vdd 0 {vdd}"]

    # FO4 chain, stage x4 measured between f1 and f2
    lines.append(f"Vfin fin 0 pulse(0 {vdd} 0.5n 30p 30p 970p 2n)")
    lines += inverter("f0", "fin", "f0", 1)
    lines += inverter("f1", "f0", "f1", 1)
    lines += inverter("f2", "f1", "f2", 4)
    lines += inverter("f3", "f2", "f3", 16)
    lines += inverter("f4", "f3", "f4", 64)

    # clock and data through unit inverters for real edges
    lines.append(f"Vck cks 0 pulse({vdd} 0 1n 30p 30p 470p 1n)")
    lines += inverter("c0", "cks", "ck0", 1)
    lines += inverter("c1", "ck0", "ck", 1)
    lines.append(f"Vd ds 0 pulse({vdd} 0 0.25n 30p 30p 970p 2n)")
    lines += inverter("d0", "ds", "d", 1)

    # positive-edge TSPC, 9 devices plus an output inverter, Q loaded by four unit inverters
    lines += [
        "Xt1 t1 d vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1",
        "Xt2 a ck t1 vdd sg13_lv_pmos w=2u l=0.13u ng=1",
        "Xt3 a d 0 0 sg13_lv_nmos w=1u l=0.13u ng=1",
        "Xt4 b ck vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1",
        "Xt5 b a t2 0 sg13_lv_nmos w=1u l=0.13u ng=1",
        "Xt6 t2 ck 0 0 sg13_lv_nmos w=1u l=0.13u ng=1",
        "Xt7 qb b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1",
        "Xt8 qb b t3 0 sg13_lv_nmos w=1u l=0.13u ng=1",
        "Xt9 t3 ck 0 0 sg13_lv_nmos w=1u l=0.13u ng=1",
    ]
    lines += inverter("q", "qb", "q", 1)
    lines += inverter("l", "q", "ql", 4)

    vectors = ["v(f1)", "v(f2)", "v(ck)", "v(d)", "v(q)"]
    lines += [""] + control("tran 1p 8n 0 1p", data_file, vectors)
    return "\n".join(lines), vectors


def read_wrdata(path, expected):
    """Columns of an ngspice wrdata file (single scale, vector names), by name."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no ngspice output")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise ValueError(f"{path}: no data rows")
    names = lines[0].split()
    if names[1:] != list(expected):
        raise ValueError(f"{path}: columns {names[1:]} are not {list(expected)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise ValueError(f"{path}:{number}: {error}") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}:{number}: value not finite")
        rows.append(values)

    table = np.array(rows)
    return {name: table[:, column] for column, name in enumerate(names)}


def mos_table(data, device, lengths=LENGTHS_UM, width_um=WIDTH_UM):
    """Rows of MOS_COLUMNS from one sweep, magnitudes for PMOS."""
    vgs = np.abs(data["v(g)"])
    vds = np.abs(data["v(d)"])
    blocks = []
    for index, length in enumerate(lengths):
        prefix = instance(device, index)
        op = {p: data[f"{prefix}[{p}]"] for p in OP_PARAMS}
        ids = np.abs(op["ids"])
        gm = np.abs(op["gm"])
        gds = np.abs(op["gds"])
        cgg = op["cgg"] + op["cgsol"] + op["cgdol"]
        if np.any(ids <= 0) or np.any(gds <= 0) or np.any(cgg <= 0):
            raise ValueError(f"{device} L={length}: zero or negative ID, gds or Cgg")
        blocks.append(np.column_stack([
            np.full_like(vgs, length),
            vgs,
            vds,
            ids / width_um * 1e6,
            gm / ids,
            gm / gds,
            gm / (2 * math.pi * cgg) / 1e9,
            np.abs(op["vdss"]),
            np.abs(op["vth"]),
        ]))
    return np.vstack(blocks)


def edge_delays(time, cause, effect, level, cause_rising, window, start=0.0):
    """Delays from each cause edge after start to the first effect edge within window.

    Returns (rise, fall): arrays of delays to rising and to falling effect edges."""
    effect_up = crossings(time, effect, level, True)
    effect_down = crossings(time, effect, level, False)
    rise, fall = [], []
    for edge in crossings(time, cause, level, cause_rising):
        if edge < start:
            continue
        up = effect_up[(effect_up > edge) & (effect_up < edge + window)]
        down = effect_down[(effect_down > edge) & (effect_down < edge + window)]
        if len(up) and (not len(down) or up[0] < down[0]):
            rise.append(up[0] - edge)
        elif len(down):
            fall.append(down[0] - edge)
    return np.array(rise), np.array(fall)


def delay_row(data, corner, vdd):
    """One row of DELAY_COLUMNS (delays in ps) from the delay deck's waveforms."""
    time = data["time"]
    level = vdd / 2
    _, fo4_fall = edge_delays(time, data["v(f1)"], data["v(f2)"], level, True, 200e-12, 1e-9)
    fo4_rise, _ = edge_delays(time, data["v(f1)"], data["v(f2)"], level, False, 200e-12, 1e-9)
    tspc_rise, tspc_fall = edge_delays(time, data["v(ck)"], data["v(q)"], level, True,
                                       400e-12, 1.5e-9)
    for name, values in (("FO4 rise", fo4_rise), ("FO4 fall", fo4_fall),
                         ("TSPC rise", tspc_rise), ("TSPC fall", tspc_fall)):
        if len(values) == 0:
            raise ValueError(f"{corner}: no {name} edge found")
    fo4_r, fo4_f = fo4_rise.mean() * 1e12, fo4_fall.mean() * 1e12
    clkq_r, clkq_f = tspc_rise.mean() * 1e12, tspc_fall.mean() * 1e12
    c = CORNERS[corner]
    return [corner, c["vdd"], c["temp"], (fo4_r + fo4_f) / 2, fo4_r, fo4_f,
            (clkq_r + clkq_f) / 2, clkq_r, clkq_f]


def run_ngspice(deck_text, deck_path, outputs):
    """Runs ngspice -b on deck_text in its folder; raises unless every output was written."""
    deck_path = Path(deck_path)
    deck_path.write_text(deck_text)
    for output in outputs:
        Path(output).unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=deck_path.parent,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    deck_path.with_suffix(".log").write_text(log)
    failure = LOG_FAILURE.search(log)
    if result.returncode != 0 or failure:
        reason = failure.group(0).strip() if failure else f"exit {result.returncode}"
        raise RuntimeError(f"ngspice {deck_path}: {reason}")
    for output in outputs:
        if not Path(output).is_file():
            raise RuntimeError(f"ngspice {deck_path}: wrote no {output}")


def write_csv(path, columns, rows):
    with open(path, "w") as stream:
        stream.write(",".join(columns) + "\n")
        for row in rows:
            stream.write(",".join(f"{v:.6g}" if isinstance(v, float) else str(v)
                                  for v in row) + "\n")


def nearest(table, length, vgs):
    rows = table[(table[:, 0] == length)]
    return rows[np.argmin(np.abs(rows[:, 1] - vgs))]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "tables")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "gmid")
    args = parser.parse_args(argv)

    args.out.mkdir(parents=True, exist_ok=True)
    args.work.mkdir(parents=True, exist_ok=True)
    (args.work / ".spiceinit").write_text(SPICEINIT.format(pdk=PDK))

    for corner in args.corners:
        for device in DEVICES:
            name = f"{device}_{corner}"
            data_file = args.work / f"{name}.dat"
            deck, vectors = sweep_deck(device, corner, data_file.name)
            run_ngspice(deck, args.work / f"{name}.sp", [data_file])
            table = mos_table(read_wrdata(data_file, vectors), device)
            path = args.out / f"{name}.csv"
            write_csv(path, MOS_COLUMNS, table)
            point = nearest(table, LENGTHS_UM[0], CORNERS[corner]["vdd"] / 2)
            print(f"{path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}: "
                  f"{len(table)} rows, L 0.13 um at V_GS {point[1]:.2f} V: "
                  f"gm/ID {point[4]:.1f}/V, ID/W {point[3]:.1f} uA/um, "
                  f"gm/gds {point[5]:.1f}, fT {point[6]:.1f} GHz, V_dsat {point[7]:.3f} V")

    rows = []
    for corner in args.corners:
        data_file = args.work / f"delay_{corner}.dat"
        deck, vectors = delay_deck(corner, data_file.name)
        run_ngspice(deck, args.work / f"delay_{corner}.sp", [data_file])
        rows.append(delay_row(read_wrdata(data_file, vectors), corner, CORNERS[corner]["vdd"]))
    path = args.out / "delay.csv"
    write_csv(path, DELAY_COLUMNS, rows)
    print(f"{path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}: "
          + ", ".join(f"{r[0]} FO4 {r[3]:.1f} ps clk-q {r[6]:.1f} ps" for r in rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
