"""Cold start of the ctrl RTL around the plant, on Icarus through cocotb."""

import tempfile
from pathlib import Path

MS = (14, 15, 16)


def coldstart(params_path, work=None):
    """Cold starts at M = 14, 15 and 16 on one corner parameter file.

    Returns {M: {"lock_time_s", "band", "code", "vctrl_v", "cal_fail", "locked"}}, with
    lock_time_s None where the logic never declared lock. A simulation that fails or
    leaves out an M raises RuntimeError.
    """
    from tsuqa.logic import cocotb_cases

    params_path = Path(params_path).resolve()
    if not params_path.is_file():
        raise RuntimeError(f"no parameter file {params_path}")
    if work is None:
        work = Path(tempfile.mkdtemp(prefix="coldstart_"))
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)

    results = cocotb_cases(work, {"only": "coldstart", "params": str(params_path)})
    by_m = {r.get("m"): r for r in results}
    missing = [m for m in MS if m not in by_m]
    if missing:
        notes = "; ".join(n for r in results for n in r.get("notes", []))
        raise RuntimeError(f"cold start at M = {missing} did not run: {notes}")
    keys = ("lock_time_s", "band", "code", "vctrl_v", "cal_fail", "locked")
    return {m: {key: by_m[m][key] for key in keys} for m in MS}
