"""ctrl's RTL through the stock OpenROAD flow (ORFS) on ihp-sg13g2, synthesis to the final
reports, and the figures that signoff reads as 'name = value' lines.

The flow's own 'make lvs' is left out: as installed it runs no LVS on this platform (it
writes 'LVS not supported on this platform' and passes), and pointed at the kit's deck
(lvs/sg13g2.lvs) it stops on 'No layout loaded'.
"""

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
from tsuqa.logic import cpu_seconds, rtl_sources  # noqa: E402

FLOW_DIR = ROOT / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "ctrl"
CORNERS = ("slow", "fast")
# the higher of the two; vectorless, the flow's default activity
POWER_CORNER = "fast"
DERATES = {"early": 0.95, "late": 1.05}
THREADS = 2
# a slack this large means nothing was timed
UNTIMED_NS = 1000.0


class FlowError(RuntimeError):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what}: '{text}' is not a number") from None
    if value != value or abs(value) == float("inf"):
        raise FlowError(f"{what}: '{text}' is not a number")
    return value


def corner_slack(text, corners=CORNERS):
    """Worst setup and hold slack (ns) over the corners of flow/slack.tcl's report."""
    found = {}
    units = []
    for line in text.splitlines():
        if not line.strip():
            continue
        unit = re.fullmatch(r"time unit (\S+)\s*", line)
        row = re.fullmatch(r"corner (\S+) (setup|hold) (\S+)\s*", line)
        if unit:
            units.append(unit.group(1))
        elif row:
            corner, check, value = row.groups()
            if (corner, check) in found:
                raise FlowError(f"corner slack: {corner} {check} twice")
            found[(corner, check)] = number(value, f"{corner} {check} slack")
        else:
            raise FlowError(f"corner slack: unread line '{line.strip()}'")
    if units != ["ns"]:
        raise FlowError(f"corner slack: time unit {units or 'missing'}, not ns")
    worst = {}
    for check in ("setup", "hold"):
        missing = [c for c in corners if (c, check) not in found]
        if missing:
            raise FlowError(f"corner slack: no {check} slack at {', '.join(missing)}")
        values = [found[(c, check)] for c in corners]
        if max(abs(v) for v in values) >= UNTIMED_NS:
            raise FlowError(f"corner slack: {check} slack {values} ns: no path timed")
        worst[check] = min(values)
    return worst


def route_violations(log, drc_report):
    """Detailed route's last violation count; a count of 0 needs an empty DRC report."""
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", log, re.M)
    if not counts:
        raise FlowError("detailed route log: no 'Number of violations' line")
    count = int(counts[-1])
    if count == 0 and drc_report.strip():
        raise FlowError("detailed route: 0 violations in the log, but the DRC report lists some")
    if count > 0 and not drc_report.strip():
        raise FlowError(f"detailed route: {count} violations in the log, the DRC report is empty")
    return count


def design_area(log):
    """Cell area (um^2, fillers aside) from report_design_area in the final report's log."""
    found = re.findall(r"^Design area (\S+) um\^2 (\S+)% utilization\.\s*$", log, re.M)
    if len(found) != 1:
        raise FlowError(f"final report: {len(found)} 'Design area' lines, not 1")
    return number(found[0][0], "design area")


def cell_count(log):
    """Instances without fill cells, from report_cell_usage in the final report's log."""
    block = re.search(r"^Cell type report:\s+Count\s+Area\s*$(.*?)^\s+Total\s+(\d+)\s+\S+\s*$",
                      log, re.M | re.S)
    if not block:
        raise FlowError("final report: no cell type report with its total")
    fill = re.findall(r"^\s+Fill cell\s+(\d+)\s+\S+\s*$", block.group(1), re.M)
    if len(fill) > 1:
        raise FlowError("final report: fill cells listed twice")
    count = int(block.group(2)) - (int(fill[0]) if fill else 0)
    if count <= 0:
        raise FlowError(f"final report: {count} cells")
    return count


def total_power(report, corner):
    """Total power (W) at a corner from the final report's report_power."""
    part = re.split(r"^Corner: (\S+)\s*$", report, flags=re.M)
    tables = dict(zip(part[1::2], part[2::2]))
    if corner not in tables:
        raise FlowError(f"final report: no power report at {corner}")
    totals = re.findall(r"^Total(?:\s+\S+){3}\s+(\S+)\s+100\.0%\s*$", tables[corner], re.M)
    if not totals:
        raise FlowError(f"final report: no total power at {corner}")
    value = number(totals[0], f"total power at {corner}")
    if value <= 0:
        raise FlowError(f"final report: total power {value} W at {corner}")
    return value


def derates_applied(sdc):
    """The derates of the SDC that the final report read."""
    for side, factor in DERATES.items():
        found = re.findall(rf"^set_timing_derate -{side} (\S+)\s*$", sdc, re.M)
        if len(found) != 1 or abs(number(found[0], f"{side} derate") - factor) > 1e-9:
            raise FlowError(f"final SDC: {side} derate {found or 'missing'}, not {factor}")


def read(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError(f"FLOW_HOME '{flow_home}' holds no ORFS Makefile")
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    sources = rtl_sources()
    for source in sources:
        if not source.is_file():
            raise FlowError(f"missing RTL {source}")
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
               f"WORK_HOME={work}", f"FLOW_DIR={FLOW_DIR}", f"NUM_CORES={THREADS}",
               "VERILOG_FILES=" + " ".join(str(s) for s in sources), "finish"]
    log = work / "flow.log"
    with open(log, "w") as out:
        done = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL)
    if done.returncode:
        tail = log.read_text(errors="replace").splitlines()[-15:]
        raise FlowError(f"ORFS exited {done.returncode} (log {log}):\n" + "\n".join(tail))


def figures(work):
    tail = Path(PLATFORM) / DESIGN / "base"
    logs, reports, results = (work / kind / tail for kind in ("logs", "reports", "results"))
    derates_applied(read(results / "6_1_fill.sdc"))
    slack = corner_slack(read(reports / "6_corner_slack.rpt"))
    final_log = read(logs / "6_report.log")
    finish = read(reports / "6_finish.rpt")
    return {
        "route_violations": route_violations(read(logs / "5_2_route.log"),
                                             read(reports / "5_route_drc.rpt")),
        "setup_slack_ns": slack["setup"],
        "hold_slack_ns": slack["hold"],
        "logic_area_um2": design_area(final_log),
        "cell_count": cell_count(final_log),
        "logic_power_mw": total_power(finish, POWER_CORNER) * 1e3,
        "logic_power_slow_mw": total_power(finish, "slow") * 1e3,
    }


def report(values):
    formats = {"route_violations": "{}", "cell_count": "{}", "setup_slack_ns": "{:.4f}",
               "hold_slack_ns": "{:.4f}", "logic_area_um2": "{:.1f}",
               "logic_power_mw": "{:.3f}", "logic_power_slow_mw": "{:.3f}"}
    return [f"{name} = {formats[name].format(values[name])}" for name in formats]


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    try:
        run_flow(work)
        values = figures(work)
    except FlowError as error:
        print(f"flow failed: {error}", file=sys.stderr)
        return 1
    print(f"timing: worst of the {' and '.join(CORNERS)} Liberty corners after routing and "
          f"extraction, derates -early {DERATES['early']} -late {DERATES['late']} in the SDC")
    print(f"power: vectorless, at the {POWER_CORNER} corner (logic_power_mw)")
    print("lvs: left out, the stock flow's make lvs runs no LVS on ihp-sg13g2 as installed")
    for line in report(values):
        print(line)
    print(f"wall_s = {time.monotonic() - start:.1f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
