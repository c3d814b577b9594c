"""Write the tables of doc/crossings.rst from the logs that make crossings leaves.

Usage: python tools/crossings.py build/crossings doc/crossings.rst
The text between the two marker lines of the document is replaced.
"""

import datetime
import pathlib
import re
import sys
import tomllib

sys.path.insert(0, str(pathlib.Path(__file__).parent))
from results import limit_text, replace_between  # noqa: E402

CONFIG = pathlib.Path("benches/crossings.toml")
BENCHES = ["force", "powerup", "pfdcp", "qdiv", "osc", "div", "widedet"]
SAMPLES = ("widedet", "slow_samples")
BEGIN = ".. crossings: written by tools/crossings.py"
END = ".. end of crossings"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
WORD = re.compile(rf"(\w+)=({NUMBER}(?:\.\.{NUMBER})?|none)")


class Run:
    def __init__(self):
        self.figures = {}
        self.more = 0
        self.fault = ""
        self.rows = {}
        self.cpu_seconds = None
        self.exit_status = None


def config_rows(path):
    """Rows of a configuration and of every file it includes, in file order."""
    data = tomllib.loads(path.read_text())
    found = []
    includes = data.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        found += config_rows(pathlib.Path(name))
    return found + data.get("spec", [])


def crossing_names(path):
    """The corners that the crossings file itself defines, in its order."""
    corners = [corner["name"] for corner in tomllib.loads(path.read_text()).get("corner", [])]
    if not corners:
        raise SystemExit(f"{path}: no [[corner]] of its own")
    return corners


def number_text(values):
    if len(set(values)) == 1:
        return f"{values[0]:.5g}"
    return f"{min(values):.5g}..{max(values):.5g}"


def fill_from_deck_log(run, path, bench, corner, log=None):
    """Figures that signoff's summary cut off, from the deck's own lines 'name = number'."""
    log = log or path.parent / bench / corner / "spec" / bench / corner / "run.log"
    if not log.exists():
        raise SystemExit(f"{log}: missing, and signoff's summary left out {run.more} figures")
    found = {}
    for line in log.read_text().splitlines():
        if match := re.fullmatch(rf"\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(\s.*)?", line):
            found.setdefault(match[1].lower(), []).append(float(match[2]))
    extra = {name: values for name, values in found.items() if name not in run.figures}
    if len(extra) != run.more:
        raise SystemExit(f"{log}: {len(extra)} figures beyond signoff's summary, which says {run.more}")
    run.figures |= {name: number_text(values) for name, values in extra.items()}


def read_end_line(run, line):
    """A row line, or the CPU time and exit status that the Makefile appends."""
    if match := re.fullmatch(r"row (\w[\w.+-]*), ([^:]+): (.*)", line):
        run.rows[match[1]] = (match[2], match[3])
    elif match := re.fullmatch(rf"cpu seconds ({NUMBER}) user ({NUMBER}) system", line):
        run.cpu_seconds = float(match[1]) + float(match[2])
    elif match := re.fullmatch(r"exit status (\d+)", line):
        run.exit_status = int(match[1])


def check_ended(run, path):
    if run.exit_status is None or run.cpu_seconds is None:
        raise SystemExit(f"{path}: no exit status or CPU time, so the run did not end")


def read_log(path, bench, corner):
    """One run's log: signoff's summary and row lines, then the CPU time and exit status."""
    run = Run()
    summary = False
    for line in path.read_text().splitlines():
        if match := re.fullmatch(rf"{bench} \S+: (.*)", line):
            summary = True
            text = match[1]
            if more := re.search(r" and (\d+) more$", text):
                run.more = int(more[1])
                text = text[: more.start()]
            words = text.split(", ")
            if not WORD.fullmatch(words[0]):
                run.fault = match[1]
                continue
            for word in words:
                figure = WORD.fullmatch(word)
                if not figure:
                    raise SystemExit(f"{path}: unparsed figure {word!r}")
                run.figures[figure[1]] = figure[2]
        else:
            read_end_line(run, line)
    check_ended(run, path)
    if run.more:
        fill_from_deck_log(run, path, bench, corner)
    if not summary:
        said = [line for line in path.read_text().splitlines()
                if line.strip() and not line.startswith(("cpu seconds", "exit status", "Command exited"))]
        run.fault = "signoff printed no summary" + f", and its last line was {said[-1]!r}" * bool(said)
    return run


def cell(run, figure, row):
    if run is None:
        return "not run"
    if row is None:
        if figure in run.figures:
            return run.figures[figure]
        return "**run failed**" if run.fault else "**missing**"
    if row["name"] not in run.rows:
        return "**run failed**" if run.fault else "**no verdict**"
    status, detail = run.rows[row["name"]]
    value = run.figures.get(figure) or (re.match(NUMBER, detail) or [""])[0]
    if status.startswith("met"):
        return value
    if status.startswith("missed"):
        return f"**missed** {value}".strip()
    return f"**{status}**"


def simple_table(header, lines):
    widths = [max(len(str(line[column])) for line in [header, *lines]) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(str(word).ljust(width) for word, width in zip(header, widths)).rstrip(), rule]
    for line in lines:
        text.append("  ".join(str(word).ljust(width) for word, width in zip(line, widths)).rstrip())
    return "\n".join([*text, rule])


def bench_lines(bench, runs, crossings, rows):
    """Figure, row, limit and one cell a crossing, for each figure and each row that judges it."""
    judged = [row for row in rows if row["figure"].split(".")[0] == bench and not row.get("samples")]
    figures = [name for run in runs.values() if run for name in run.figures]
    figures = list(dict.fromkeys(figures + [row["figure"].split(".", 1)[1] for row in judged]))
    lines = []
    for figure in figures:
        for row in [row for row in judged if row["figure"] == f"{bench}.{figure}"] or [None]:
            limit = ""
            if row is not None:
                limit = limit_text(row) + " (stretch)" * bool(row.get("stretch"))
            name = row["name"] if row else ""
            lines.append([figure, name, limit, *(cell(runs[corner], figure, row) for corner in crossings)])
    return lines


def bench_table(bench, runs, crossings, rows):
    lines = bench_lines(bench, runs, crossings, rows)
    text = [bench, "~" * len(bench), "", simple_table(["Figure", "Row", "Limit", *crossings], lines)]
    notes = [f"At {corner} the run failed: {run.fault}." for corner, run in runs.items() if run and run.fault]
    notes += [f"At {corner} signoff's summary leaves out {run.more} figures, which are taken from the deck's log." for corner, run in runs.items() if run and run.more]
    notes += [f"The run at {corner} was not made." for corner, run in runs.items() if run is None]
    return "\n".join(text + ([""] + notes if notes else []))


def runs_table(all_runs, crossings):
    lines = []
    for bench in BENCHES:
        line = [bench]
        for corner in crossings:
            run = all_runs[bench][corner]
            line.append("not run" if run is None else f"{run.cpu_seconds:.0f}")
        lines.append(line)
    return simple_table(["CPU seconds", *crossings], lines)


def read_samples_log(path):
    """The mismatch run's log: one summary line for each run (nominal and samples), rows,
    CPU time and exit status. Each figure becomes its range over the runs."""
    bench, name = SAMPLES
    if not path.exists():
        raise SystemExit(f"{path}: missing, so the mismatch samples were not run")
    text = path.read_text()
    run, values, count = Run(), {}, 0
    for line in text.splitlines():
        if match := re.fullmatch(rf"{bench} (\S+): (.*)", line):
            one = Run()
            words = match[2]
            if more := re.search(r" and (\d+) more$", words):
                one.more = int(more[1])
                words = words[: more.start()]
            for word in words.split(", "):
                figure = WORD.fullmatch(word)
                if not figure:
                    raise SystemExit(f"{path}: unparsed figure {word!r}")
                one.figures[figure[1]] = figure[2]
            if one.more:
                log = path.parent / bench / name / "spec" / bench / match[1] / "run.log"
                fill_from_deck_log(one, path, bench, match[1], log)
            count += 1
            for figure, value in one.figures.items():
                values.setdefault(figure, []).extend(
                    [] if value == "none" else [float(part) for part in value.split("..")])
        elif match := re.fullmatch(rf"{bench} \S+ mismatch: (\d+) of (\d+) runs failed: (.*)", line):
            run.fault = f"{match[1]} of {match[2]} samples gave no figures ({match[3]})"
        else:
            read_end_line(run, line)
    check_ended(run, path)
    if not count:
        raise SystemExit(f"{path}: signoff printed no summary")
    run.figures = {figure: number_text(found) if found else "none" for figure, found in values.items()}
    run.more = count
    return run


def samples_table(run, rows):
    """Each figure's range over the nominal run and the samples, and each row's verdict."""
    bench = SAMPLES[0]
    lines = bench_lines(bench, {"slow": run}, ["slow"], rows)
    title = f"{bench}, mismatch samples at slow"
    text = [title, "~" * len(title), "",
            f"One nominal run and its samples in a single log ({run.more} summaries, "
            f"{run.cpu_seconds:.0f} CPU seconds). A range is the least and largest value over them.",
            "", simple_table(["Figure", "Row", "Limit", "slow"], lines)]
    if run.fault:
        text += ["", f"**Not every sample ran**: {run.fault}. The ranges and verdicts cover only "
                 "the runs whose summaries signoff printed."]
    return "\n".join(text)


def read_runs(folder, crossings):
    all_runs = {}
    for bench in BENCHES:
        all_runs[bench] = {}
        for corner in crossings:
            log = folder / f"{bench}.{corner}.txt"
            all_runs[bench][corner] = read_log(log, bench, corner) if log.exists() else None
    return all_runs


def generate(folder, config=CONFIG):
    folder = pathlib.Path(folder)
    crossings = crossing_names(config)
    rows = config_rows(config)
    all_runs, stamps = read_runs(folder, crossings), [log.stat().st_mtime for log in folder.glob("*.*.txt")]
    if not any(run for runs in all_runs.values() for run in runs.values()):
        raise SystemExit(f"{folder}: no run logs")
    day = datetime.datetime.fromtimestamp(max(stamps), datetime.timezone.utc).strftime("%Y-%m-%d")
    commit_file = folder / "commit.txt"
    commit = commit_file.read_text().strip() if commit_file.exists() else "unknown"
    parts = [
        f"Generated by tools/crossings.py from the logs of ``make crossings`` (schematics, "
        f"runs ended {day} UTC, commit {commit}). Do not edit by hand.",
        runs_table(all_runs, crossings),
    ]
    parts += [bench_table(bench, all_runs[bench], crossings, rows) for bench in BENCHES]
    parts.append(samples_table(read_samples_log(folder / f"{'.'.join(SAMPLES)}.txt"), rows))
    return "\n\n".join(parts)


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    folder, document = sys.argv[1], pathlib.Path(sys.argv[2])
    replace_between(document, BEGIN, END, "\n\n" + generate(folder, CONFIG) + "\n\n")


if __name__ == "__main__":
    main()
