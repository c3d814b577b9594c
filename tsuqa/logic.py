"""Logic bench: the Icarus reset test, then the cocotb cases around the plant."""

import json
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["ctrl_pkg.sv", "ctrl_reset.sv", "ctrl_sync.sv", "ctrl_fcnt.sv", "ctrl_div.sv",
           "ctrl_regs.sv", "ctrl.sv"]
BENCH_DIR = ROOT / "tests" / "logic"
LISTED = BENCH_DIR / "listed_misses.txt"


def rtl_sources(root=ROOT):
    return [root / "rtl" / name for name in SOURCES]


def parse_figure(text, name):
    """The last 'name = integer' line of a log; a missing or garbled line is an error."""
    values = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.MULTILINE)
    if not values:
        raise RuntimeError(f"no '{name} = N' line")
    if not re.fullmatch(r"[0-9]+", values[-1]):
        raise RuntimeError(f"'{name}' is not a count: {values[-1]}")
    return int(values[-1])


def reset_test(work, sources=None):
    binary = work / "reset_test.vvp"
    sources = [str(p) for p in sources or rtl_sources()] + [str(BENCH_DIR / "reset_test.sv")]
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *sources], check=True,
                   stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    run = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True)
    return parse_figure(run.stdout, "reset_unknown_outputs")


def cocotb_cases(work, selection=None, cases_dir=ROOT / "tests" / "cases"):
    """Run the cocotb cases on Icarus and return their results."""
    from cocotb_tools.runner import get_runner

    selection = dict(selection or {})
    if "params" in selection:
        selection["params"] = str(Path(selection["params"]).resolve())
    results_file = work / "cases.json"
    if results_file.exists():
        results_file.unlink()
    runner = get_runner("icarus")
    runner.build(sources=rtl_sources(), hdl_toplevel="ctrl", build_dir=work / "sim",
                 timescale=("1ps", "1ps"), always=True, log_file=work / "build.log")
    # the runner passes sys.path on as the simulator's PYTHONPATH
    for folder in (str(ROOT), str(BENCH_DIR)):
        if folder not in sys.path:
            sys.path.insert(0, folder)
    env = {
        "TSUQA_LOGIC_RESULTS": str(results_file),
        "TSUQA_LOGIC_SELECTION": json.dumps(selection),
        "TSUQA_CASES_DIR": str(cases_dir),
    }
    runner.test(test_module="ctrl_cases", hdl_toplevel="ctrl", build_dir=work / "sim",
                test_dir=work, extra_env=env, seed=1, log_file=work / "cases.log")
    if not results_file.exists():
        log = (work / "cases.log").read_text(errors="replace").split("\n")
        errors = [line.strip() for line in log if "Error" in line]
        raise RuntimeError("the cocotb cases wrote no results"
                           + (f": {errors[-1]}" if errors else ""))
    results = json.loads(results_file.read_text())
    if not results:
        raise RuntimeError("the cocotb cases ran no case")
    return results


def calfail_flagged(results):
    """1 only when every case with a reference past the bank's reach ended in cal_fail."""
    reach = [r for r in results if r["name"].startswith("reach_")]
    return int(bool(reach) and all(r["passed"] for r in reach))


def listed_misses(path=LISTED):
    """Cases that fail and stay in as listed misses: a name and its reason a line."""
    misses = {}
    for number, line in enumerate(Path(path).read_text().split("\n"), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        name, _, reason = line.partition(" ")
        if not reason.strip():
            raise RuntimeError(f"{path}:{number}: a listed miss needs its reason")
        misses[name] = reason.strip()
    return misses


def unlisted_failures(results, listed):
    """Failed cases that are not listed misses. A listed case that is missing or now
    passes is an error, so the list never hides anything."""
    by_name = {r["name"]: r for r in results}
    for name in listed:
        if name not in by_name:
            raise RuntimeError(f"listed miss {name} is not a case of the bench")
        if by_name[name]["passed"]:
            raise RuntimeError(f"listed miss {name} passes: take it off the list")
    return sum(not r["passed"] and r["name"] not in listed for r in results)


def report(results, unknown, listed=None):
    listed = {} if listed is None else listed
    lines = []
    for r in results:
        status = "pass" if r["passed"] else "FAIL"
        notes = "; ".join(r.get("notes", []))
        lines.append(f"case {r['name']}: {status}" + (f" ({notes})" if notes else ""))
    for r in results:
        if r["name"].startswith("cold_") and r.get("lock_time_s") is not None:
            tag = r["name"][len("cold_"):]
            lines.append(f"lock_time_us_{tag} = {r['lock_time_s'] * 1e6:.3f}")
            lines.append(f"vctrl_lock_v_{tag} = {r['vctrl_v']:.4f}")
    failed = sum(not r["passed"] for r in results)
    lines.append(f"cases = {len(results)}")
    lines.append(f"failed_cases = {failed}")
    lines.append(f"listed_misses = {len(listed)}")
    lines.append(f"unlisted_failed_cases = {unlisted_failures(results, listed)}")
    lines.append(f"calfail_flagged = {calfail_flagged(results)}")
    lines.append(f"reset_unknown_outputs = {unknown}")
    return lines


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    unknown = reset_test(work)
    # other corner fits than the committed ones, for trial runs
    cases_dir = Path(os.environ.get("TSUQA_CASES_DIR", ROOT / "tests" / "cases"))
    results = cocotb_cases(work, cases_dir=cases_dir)
    for line in report(results, unknown, listed_misses()):
        print(line)
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
