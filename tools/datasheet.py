"""Write the datasheet's result tables from a sign-off run.

Usage: python tools/datasheet.py [--no-blockpower] BUILD DATASHEET RUN
BUILD is the run's folder (build/signoff) and RUN the name that the tables give it, for
example "CI run of a892cc7". Each table between its two marker comments is replaced.
With --no-blockpower the power-by-block table is written with placeholders.
"""

import math
import pathlib
import re
import sys
import textwrap
import tomllib

import results

PLACEHOLDER = "(final run)"
PENDING = "pending"
WIDTH = 88


def begin(name):
    return f".. results: {name} table, written by tools/datasheet.py, begin"


def end(name):
    return f".. results: {name} table end"


# What each row holds and where it is held, in the datasheet's words. A row of another
# configuration is named CONFIG:ROW.
ROWS = {
    "lock_tt": ("Largest reference-to-feedback edge error over the last 8 of 45 reference "
                "cycles of the settling run", "tt"),
    "lock_corners": ("The same error at every corner", "tt, slow, fast"),
    "lock_start": ("Phase error at the first reference edge of the lock run", "tt, slow, fast"),
    "lock_early": ("Largest edge error over the last 8 of 45 cycles of the settling run started "
                   "with the feedback early", "tt, slow, fast"),
    "lock_early_start": ("Lead of the feedback edge at the first edge of that run",
                         "tt, slow, fast"),
    "power": ("Supply power of every analog block, locked, spine loads driven", "tt"),
    "model_agree": ("Largest error of the model against the transistor loop on a phase step",
                    "tt, slow, fast"),
    "loop_count": ("Feedback periods of the transistor run that are not N oscillator periods",
                   "tt, slow, fast"),
    "loop_sign": ("Reference cycles with over 30 ps of error whose net pump charge opposes it",
                  "tt, slow, fast"),
    "osc_low": ("Lowest frequency reached, every band, vctrl 0.35 to 0.85 V", "tt, slow, fast"),
    "osc_high": ("Highest frequency reached, every band, vctrl 0.35 to 0.85 V", "tt, slow, fast"),
    "osc_overlap": ("Least overlap of adjacent bands, as a share of the lower band's span",
                    "tt, slow, fast"),
    "lock_time": ("Cold-start lock time, band search and trim included", "tt, slow, fast"),
    "bw_low": ("Least closed-loop -3 dB bandwidth after trim, M = 14, 15 and 16",
               "tt, slow, fast"),
    "bw_high": ("Greatest closed-loop -3 dB bandwidth after trim, M = 14, 15 and 16",
                "tt, slow, fast"),
    "peaking": ("Greatest closed-loop peaking after trim, M = 14, 15 and 16", "tt, slow, fast"),
    "rj": ("Integrated random jitter, 10 kHz to 100 MHz at 3.2 GHz, estimated from .noise and "
           "the oscillator's ISF", "tt, slow, fast"),
    "rj_stretch": ("The same, stretch", "tt, slow, fast"),
    "vctrl_low": ("Lowest locked vctrl after calibration, M = 14, 15 and 16", "tt, slow, fast"),
    "vctrl_high": ("Highest locked vctrl after calibration, M = 14, 15 and 16", "tt, slow, fast"),
    "spur": ("Reference spur at the oscillator, from the control ripple and the measured gain",
             "tt, slow, fast"),
    "spur_stretch": ("The same, stretch", "tt, slow, fast"),
    "spe": ("Largest static phase error before trim, vctrl 0.35 to 0.85 V", "tt, slow, fast"),
    "spe_mismatch": ("The same under fixed-seed mismatch", "20 mismatch samples at tt"),
    "quad_spacing": ("Largest error of the four 90 degree spacings at the spine's far end, "
                     "before trim", "30 mismatch samples at tt"),
    "quad_duty": ("Duty cycle of each phase at the spine's far end, before trim",
                  "30 mismatch samples at tt"),
    "quad_spacing_corners": ("Spacing error with nominal devices", "tt, slow, fast"),
    "quad_duty_corners": ("Duty cycle with nominal devices", "tt, slow, fast"),
    "logic_failed": ("Failed cases of the cocotb bench that closes the logic around the model",
                     "one run"),
    "logic_cases": ("Cases run by the cocotb bench", "one run"),
    "logic_calfail": ("A reference beyond the bank's reach ends in a flagged cal_fail "
                      "(1 = flagged)", "one run"),
    "logic_reset": ("Outputs still unknown after reset in the Icarus reset test", "one run"),
    "flow_drc": ("Detailed-route violations of the logic in the stock OpenROAD flow", "one run"),
    "flow_setup": ("Worst setup slack after routing, 5 % derate", "slow and fast Liberty"),
    "flow_hold": ("Worst hold slack after routing, 5 % derate", "slow and fast Liberty"),
    "qdiv:quad_spacing": ("Spacing error of the extracted divider on its own, under mismatch",
                          "30 mismatch samples at tt"),
    "first_charge": ("First cycle's filter charge over Icp times the net on-time of up and dn",
                     "tt, slow, fast"),
    "icp_seen": ("Pump current that the first cycle shows, against the pump's DC current",
                 "tt, slow, fast"),
    "widedet_lock": ("Cycles read wide at +-25 ps, three a sign", "tt, slow, fast"),
    "widedet_60ps": ("Cycles not read wide at +-60 ps, +-2 ns, +-half a period and "
                     "+-(period - 300 ps)", "tt, slow, fast"),
    "widedet_lock_from_wide": ("Cycles read wide at 25 and 23 ps as the error falls 2 ps a "
                               "cycle from 67 ps", "tt, slow, fast"),
    "powerup_err": ("Largest error of the pump's up and dn current 200 to 250 ns after each of "
                    "three starts from rest", "tt, slow, fast"),
    "wake_tail": ("Oscillator tail current's worst error from the bias wait to 2 us after pd "
                  "falls", "tt, slow, fast"),
    "pd_core": ("Supply current of the whole core with pd = 1", "tt, slow, fast"),
    "power_blocks": ("Supply power of the core's blocks, each group on its own supply, with the "
                     "loop forced at vr_mid", "tt"),
    "force_settle": ("Time until vctrl stays within 1 mV of the selected level, after power-up "
                     "and each level change", "tt, slow, fast"),
    "force_iref": ("Largest deviation of the pump's and the oscillator's reference currents "
                   "while forced", "tt, slow, fast"),
    "force_c1": ("Distance of C1's node from vr_mid when the logic releases the loop",
                 "tt, slow, fast"),
    "div_count": ("M values of 14, 15 and 16 whose div period is not M feedback periods",
                  "tt, slow, fast"),
    "div_top_count": ("Cases above the preset band that count wrong", "slow"),
    "c2c_swing": ("Counter clock swing as a share of the supply", "tt, slow, fast"),
    "mc_settle": ("mc settled to 10 or 90 % of the supply after the prescaler edge that moves "
                  "it", "tt, slow, fast"),
    "fcnt_hold": ("Wrong stage reads of fcnt, counting at 1.86 GHz and holding through 10 us "
                  "clock stops", "slow, fast"),
    "logic_unlisted": ("Failed cases of the cocotb bench that are not listed misses", "one run"),
    "kvco_flat": ("Worst local Kvco against the chord from vr_lo to vr_hi, vr_mid +- half a "
                  "band step, every band", "tt, slow, fast"),
    "spread_bw_low": ("Least bandwidth of the nominal band's trimmed loops with the gain x0.8",
                      "tt, slow, fast"),
    "spread_bw_high": ("Greatest bandwidth of the nominal band's trimmed loops with the gain "
                       "x1.25", "tt, slow, fast"),
    "spread_peaking": ("Greatest peaking of those loops over gain x0.8 to x1.25",
                       "tt, slow, fast"),
    "drift_bw_low": ("Least bandwidth of every choosable band's trimmed loops with the curve "
                     "moved +-40 MHz after the trim, gain x0.8 to x1.25", "tt, slow, fast"),
    "drift_bw_high": ("Greatest bandwidth of those loops", "tt, slow, fast"),
    "drift_peaking": ("Greatest peaking of those loops", "tt, slow, fast"),
    "hold_bw_low": ("Least bandwidth of the loops trimmed at one end of -40 to 105 C and run "
                    "at the other with band and code held", "tt, slow, fast"),
    "hold_bw_high": ("Greatest bandwidth of those loops", "tt, slow, fast"),
    "hold_peaking": ("Greatest peaking of those loops", "tt, slow, fast"),
    "tail_jitter": ("Jitter from the tail current's noise through the measured pushing, 10 kHz "
                    "to 100 MHz", "tt, slow, fast"),
    # the fractional mode's rows; they stand as not built until its benches exist
    "frac_lock_tt": ("Fractional mode: largest distance of the feedback edge from its expected "
                     "place over the last 8 reference cycles, whole transistor loop", "tt"),
    "frac_lock_corners": ("Fractional mode: the same distance in the lock runs",
                          "tt, slow, fast"),
    "frac_start": ("Fractional mode: that distance at the first reference edge",
                   "tt, slow, fast"),
    "frac_count": ("Fractional mode: feedback periods that differ from the modulator's code",
                   "tt, slow, fast"),
    "frac_step": ("Largest deviation of one phase-selector step from a quarter period of "
                  "3.2 GHz", "20 mismatch samples at tt"),
    "frac_rj": ("Integrated jitter 10 kHz to 100 MHz in fractional mode, modulator and pump "
                "offset noise included", "tt, slow, fast"),
    "frac_rj_stretch": ("The same, stretch", "tt, slow, fast"),
    "frac_spur": ("Largest fractional spur at the 3.2 GHz output", "tt, slow, fast"),
    "frac_spur_stretch": ("The same, stretch", "tt, slow, fast"),
    "frac_ref_spur": ("Reference spur with the fractional-mode pump offset on",
                      "tt, slow, fast"),
    "frac_lock_time": ("Cold-start lock time in fractional mode (model)", "tt, slow, fast"),
    "logic_frac_cases": ("Fractional-mode cases run by the logic's cocotb bench", "tt"),
}

PERFORMANCE_HEADER = ["Row", "What it is", "Limit", "Held at", "Figure", "Corner", "Source",
                      "Run", "Status"]
PERFORMANCE_WIDTHS = [14, 26, 9, 10, 9, 8, 9, 8, 7]

# flow bench figures: name, label, unit
LOGIC = [
    ("logic_area_um2", "Cell area", "um^2"),
    ("cell_count", "Cells, fill aside", ""),
    ("logic_power_mw", "Power at the fast Liberty corner", "mW"),
    ("logic_power_slow_mw", "Power at the slow Liberty corner", "mW"),
]

# blockpower groups: group, blocks, budget (mW) in the tsuqa architecture, section 6
BLOCKS = [
    ("bias", "bias", "0.6"),
    ("refbuf", "refbuf", "1.4 with pfd, cp and vwin"),
    ("pfdwd", "pfd and widedet", "in refbuf's"),
    ("cp", "cp", "in refbuf's"),
    ("vwin", "vwin", "in refbuf's"),
    ("vco", "vco", "3"),
    ("qdiv", "qdiv", "3.6"),
    ("spine", "cmlbuf, spine (Xbufi, Xbufq)", "2 x 5"),
    ("fbdum", "cmlbuf, feedback and dummy (Xbuffb, Xbufdum)", "2.4"),
    ("pre23", "pre23", "1.8"),
    ("c2c", "c2c", "2 with the counters"),
    ("pscnt", "pcnt and scnt", "in c2c's"),
    ("fcnt", "fcnt, counting", "in c2c's"),
    ("core", "Analog core, the sum", "about 25 (limit 40)"),
]


def pending_keys(path):
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise SystemExit(f"{path}: {error}") from None
    return {line.split()[0] for line in lines if line.strip() and not line.startswith("#")}


def status_text(key, spec, value, pending):
    words = ["met" if results.holds(spec, value) else "missed"]
    if key in pending:
        words.append("listed")
    if spec.get("stretch"):
        words.append("stretch")
    return ", ".join(words)


def tied_text(value, points):
    """Every place where a row's worst value stands, so that a tie names no one corner."""
    places = list(dict.fromkeys(where for figure, where, _ in points if figure == value))
    if len(places) > 3:
        return f"{places[0]} and {len(places) - 1} more"
    return ", ".join(places)


def held_text(spec, config, limits):
    """Where a row is held, from its configuration: its corners or its samples. None for a
    bench that no corner bears on, whose wording is the datasheet's own."""
    bench = spec["figure"].split(".")[0]
    if any(b.get("name") == bench and "no_corners" in b for b in config.get("bench", [])):
        return None
    if "samples" in spec:
        # signoff runs mismatch samples at the typical corner
        return f"{spec['samples']} mismatch samples at {', '.join(spec.get('corners', ['tt']))}"
    return ", ".join(spec.get("corners") or [corner["name"] for corner in limits["corner"]])


def performance_rows(build, config_path, run, pending, own):
    """Rows of one configuration: its limits file's rows, or its own with own set."""
    config_path = pathlib.Path(config_path)
    name = config_path.stem
    config = tomllib.loads(config_path.read_text())
    limits = tomllib.loads(pathlib.Path(config["include"]).read_text())
    specs = config.get("spec", []) if own else limits.get("spec", [])
    drawn = results.drawn_cells(config)
    benches = {bench["name"]: results.holds_drawn(bench, drawn)
               for bench in config.get("bench", [])}
    values_csv = pathlib.Path(build) / name / "spec" / "values.csv"
    measured = results.read_values(values_csv)
    # a stretch row reads the figure of its binding row, and may lack it where that is listed
    listed_figures = {spec["figure"] for spec in specs if f"{name}:spec:{spec['name']}" in pending}
    rows = []
    for spec in specs:
        label = spec["name"] if name == results.MAIN else f"{name}:{spec['name']}"
        if label not in ROWS:
            raise SystemExit(f"row {label}: no datasheet wording in tools/datasheet.py ROWS")
        what, held = ROWS[label]
        if held_text(spec, config, limits) not in (None, held):
            raise SystemExit(f"row {label}: held at '{held}' in tools/datasheet.py ROWS, but at "
                             f"'{held_text(spec, config, limits)}' in {config_path}")
        key = f"{name}:spec:{spec['name']}"
        row = spec["name"] if name == results.MAIN else f"{spec['name']} ({name} sign-off)"
        bench = spec["figure"].split(".")[0]
        if spec["name"] not in measured:
            # only a row that the project lists as open may lack a figure
            if key not in pending and spec["figure"] not in listed_figures:
                raise SystemExit(f"{values_csv}: no value for row {spec['name']}")
            status = "not built" if bench not in benches else "no figure"
            rows.append([row, what, results.limit_text(spec), held, "none", "none", "none", run,
                         status + (", listed" if key in pending else "")])
            continue
        value, _, netlist = results.worst(spec, measured[spec["name"]])
        where = tied_text(value, measured[spec["name"]])
        source = ("model" if bench == "model" else
                  results.netlist_text(netlist, benches.get(bench, [])))
        rows.append([row, what, results.limit_text(spec), held, results.figure_text(value, spec),
                     where, source, run, status_text(key, spec, value, pending)])
    return rows


def printed_figures(log):
    """{name: text} of a bench log's 'name = value' lines."""
    try:
        text = pathlib.Path(log).read_text()
    except OSError as error:
        raise SystemExit(f"{log}: {error}") from None
    found = {}
    for match in re.finditer(r"(?m)^(\w+)[ \t]*=[ \t]*(\S+)[ \t]*$", text):
        if found.get(match[1], match[2]) != match[2]:
            raise SystemExit(f"{log}: {match[1]} printed twice, {found[match[1]]} and {match[2]}")
        found[match[1]] = match[2]
    return found


def number(figures, name, log):
    if name not in figures:
        raise SystemExit(f"{log}: no line {name} = value")
    try:
        value = float(figures[name])
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise SystemExit(f"{log}: unparsed value {name} = {figures[name]!r}")
    return value


def logic_rows(build, run):
    log = pathlib.Path(build) / results.MAIN / "spec" / "flow" / "tt" / "command.log"
    figures = printed_figures(log)
    rows = []
    for name, label, unit in LOGIC:
        number(figures, name, log)
        rows.append([f"{label} ({name})", f"{figures[name]} {unit}".strip(), run])
    return rows


def block_rows(build, run):
    log = pathlib.Path(build) / results.MAIN / "spec" / "blockpower" / "tt" / "run.log"
    figures = printed_figures(log)
    rows = [[blocks, budget, results.figure_text(number(figures, f"p_{group}_mw", log), {}), run]
            for group, blocks, budget in BLOCKS]
    known = {f"p_{group}_mw" for group, _, _ in BLOCKS}
    for name in sorted(figures):
        if re.fullmatch(r"p_\w+_mw", name) and name not in known:
            print(f"{log}: {name} is in no row of the power table")
    return rows


def list_table(widths, header, rows):
    """An rST list-table, each cell wrapped to the document's width."""
    lines = [".. list-table::", "   :header-rows: 1",
             "   :widths: " + " ".join(map(str, widths)), ""]
    for cells in [header, *rows]:
        if len(cells) != len(header):
            raise SystemExit(f"table row {cells[0]!r}: {len(cells)} cells, "
                             f"{len(header)} columns")
        for column, cell in enumerate(cells):
            if not str(cell).strip():
                raise SystemExit(f"table row {cells[0]!r}: column {header[column]} is empty")
            lines += textwrap.wrap(str(cell), WIDTH, break_long_words=False, break_on_hyphens=False,
                                   initial_indent="   * - " if column == 0 else "     - ",
                                   subsequent_indent="       ")
    return lines


def tables(build, run, configs=results.CONFIGS, block_power=True):
    """{marker name: table lines} of every generated table."""
    configs = results.configurations(configs)
    pending = pending_keys(configs[0].parent / PENDING)
    specification, own = [], []
    for path in configs:
        specification += performance_rows(build, path, run, pending, own=False)
        own += performance_rows(build, path, run, pending, own=True)
    blocks = (block_rows(build, run) if block_power else
              [[blocks, budget, PLACEHOLDER, PLACEHOLDER] for _, blocks, budget in BLOCKS])
    return {
        "specification": list_table(PERFORMANCE_WIDTHS, PERFORMANCE_HEADER, specification),
        "project": list_table(PERFORMANCE_WIDTHS, PERFORMANCE_HEADER, own),
        "logic": list_table([40, 25, 35], ["Figure", "Value", "Run"], logic_rows(build, run)),
        "power": list_table([34, 18, 18, 30], ["Blocks", "Budget (mW)", "Power at tt (mW)", "Run"],
                            blocks),
    }


def rewrite(text, written, placeholders_in=()):
    """The document with each table put between its markers. A placeholder may stay only
    in the tables named in placeholders_in."""
    for name, lines in written.items():
        text = results.put_between(text, begin(name), end(name), "\n\n" + "\n".join(lines) + "\n\n")
    rest = text
    for name in placeholders_in:
        head, tail = rest.split(begin(name), 1)
        rest = head + tail.split(end(name), 1)[1]
    left = [line.strip() for line in rest.splitlines() if PLACEHOLDER in line]
    if left:
        raise SystemExit(f"{PLACEHOLDER} still stands where a figure should go, "
                         f"{len(left)} lines, the first {left[0]!r}")
    return text


def main(argv):
    block_power = "--no-blockpower" not in argv
    arguments = [word for word in argv if word != "--no-blockpower"]
    if len(arguments) != 3 or any(word.startswith("--") for word in arguments):
        raise SystemExit(__doc__)
    build, datasheet, run = arguments
    datasheet = pathlib.Path(datasheet)
    written = tables(build, run, block_power=block_power)
    text = rewrite(datasheet.read_text(), written, () if block_power else ("power",))
    datasheet.write_text(text)
    if not block_power:
        print(f"{datasheet}: power-by-block table left as {PLACEHOLDER}, no blockpower run read")


if __name__ == "__main__":
    main(sys.argv[1:])
