import os
import sys

import numpy as np
import pytest

from tsuqa import edges, loop


def square(period, delay, time, vdd=1.2, edge=50e-12):
    phase = np.mod(time - delay, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - period / 2) / edge, 0, 1)
    return vdd * (rise - fall) * (time >= delay)


def test_preset_bits_are_lsb_first():
    for corner in ("tt", "slow", "fast"):
        preset, params = loop.preset_params(corner)
        code = sum(params[f"code{k}"] << k for k in range(5))
        band = sum(params[f"band{k}"] << k for k in range(4))
        assert code == preset["code"]
        assert band == preset["band"]
        assert 2 * preset["p"] + preset["s"] == 16


def test_preset_takes_the_trimmed_code():
    preset, params = loop.preset_params("slow", 13)
    assert preset["code"] == 13
    assert [params[f"code{k}"] for k in range(5)] == [1, 0, 1, 1, 0]


def small_package(folder, k0_x16):
    path = folder / "ctrl_pkg.sv"
    path.write_text("package ctrl_pkg;\n"
                    f"  parameter int K0_X16 = {k0_x16};\n"
                    "  parameter int W_K = 512;\nendpackage\n")
    return path


def test_trimmed_code_follows_the_logic_rule(tmp_path):
    # M = 16: counts are W_K P f / (2 M f_ref) = 0.64 per MHz over W_K = 512, so a
    # 100 MHz step reads 64, and round(12 * 16 * 8 / 64) - 1 = 23
    code, dcount = loop.trimmed_code(6.35e9, 6.45e9, pkg=small_package(tmp_path, 192))
    assert dcount == 64
    assert code == 23
    steeper, _ = loop.trimmed_code(6.30e9, 6.50e9, pkg=small_package(tmp_path, 192))
    assert steeper == 11

    # K0 = 201 / 16: 25.125 -> 24, and 12.56 -> 12 on the steeper curve
    code, _ = loop.trimmed_code(6.35e9, 6.45e9, pkg=small_package(tmp_path, 201))
    assert code == 24
    steeper, _ = loop.trimmed_code(6.30e9, 6.50e9, pkg=small_package(tmp_path, 201))
    assert steeper == 12


def test_trimmed_code_reads_the_committed_rule():
    code, dcount = loop.trimmed_code(6.35e9, 6.45e9)
    assert dcount == 64
    assert 0 <= code <= 31


def test_trimmed_code_refuses_a_falling_gain():
    with pytest.raises(loop.BenchError):
        loop.trimmed_code(6.45e9, 6.35e9)


def test_trimmed_code_needs_the_logic_constants(tmp_path):
    (tmp_path / "ctrl_pkg.sv").write_text("package ctrl_pkg;\n  parameter int W_K = 512;\n")
    with pytest.raises(edges.MeasureError):
        loop.trimmed_code(6.35e9, 6.45e9, pkg=tmp_path / "ctrl_pkg.sv")


CORE = """* core
.subckt tsuqa_core vdd vss ck gate clr
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 out
Xa vdd vss ck out other
Xfcnt vdd vss ck gate clr q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 pd fcnt
.ends tsuqa_core
"""


def test_loop_core_keeps_fcnt_input_stage_only():
    text = loop.loop_core(CORE)
    assert ".subckt tsuqa_core vdd vss ck gate clr out\n" in text
    assert "Xfcnt vdd vss ck gate clr fcnt_in\n" in text
    assert "Xa vdd vss ck out other" in text
    assert " q7 " not in text


@pytest.mark.parametrize("change", [("Xfcnt", "Xcount"), (" q13 pd fcnt", " pd fcnt"),
                                    (" pd fcnt", " fcnt"),
                                    ("gate clr q0", "clr gate q0")])
def test_loop_core_refuses_an_unexpected_core(change):
    with pytest.raises(loop.BenchError):
        loop.loop_core(CORE.replace(*change))


def test_loop_core_of_the_project_core():
    text = loop.loop_core((loop.ROOT / "ip" / "tsuqa_core.sp").read_text())
    assert "fcnt_in" in text and "q13" not in text


def test_loop_bench_instance_matches_the_core_ports():
    text = loop.loop_core((loop.ROOT / "ip" / "tsuqa_core.sp").read_text())
    ports = next(line for line in text.splitlines()
                 if line.startswith(".subckt tsuqa_core ")).split()[2:]
    main = (loop.BENCH / "main.sp").read_text().replace("\n+", " ")
    words = next(line for line in main.splitlines() if line.startswith("Xcore ")).split()
    assert words[-1] == "tsuqa_core"
    assert words[1:-1] == ports
    assert ports[-1] == "wide"


def test_pump_probe_sits_between_the_pump_and_vcp():
    text = loop.pump_probe(loop.loop_core((loop.ROOT / "ip" / "tsuqa_core.sp").read_text()))
    lines = text.splitlines()
    pump = next(line for line in lines if line.startswith("Xcp ")).split()
    assert pump[loop.PUMP_PORT] == "vcp_pump" and pump[-1] == "cp"
    assert lines.count("vpump vcp_pump vcp 0") == 1
    assert "Xlpf vcp vctrl" in text


@pytest.mark.parametrize("change", [("Xcp ", "Xpump "), (" vcp frcs", " vcpx frcs"),
                                   (" frcsb cp", " cp")])
def test_pump_probe_refuses_an_unexpected_pump(change):
    text = loop.loop_core((loop.ROOT / "ip" / "tsuqa_core.sp").read_text())
    with pytest.raises(loop.BenchError):
        loop.pump_probe(text.replace(*change, 1))


def test_read_cout_needs_one_plausible_value():
    assert loop.read_cout("op done\ncout_f = 4.70995E-13\n") == pytest.approx(0.471e-12, rel=1e-3)
    for text in ("", "cout_f = x\n", "cout_f = -4.7e-13\n", "cout_f = 4.7e-10\n",
                 "cout_f = 4e-13\ncout_f = 5e-13\n"):
        with pytest.raises(loop.BenchError):
            loop.read_cout(text)


def test_ic_lines_leave_the_probe_node_free():
    text = " ".join(loop.ic_lines({"xcore.vcp": 1.0, "xcore.vcp_pump": 1.0}, 0.66))
    assert "vcp_pump" not in text and "v(xcore.vcp)=0.66" in text


def test_unknown_corner_is_refused():
    with pytest.raises(loop.BenchError):
        loop.preset_params("nokit_corner")


def test_whole_run_only_when_asked():
    assert loop.whole_run({}) is False
    assert loop.whole_run({loop.WHOLE_ENV: "0"}) is False
    assert loop.whole_run({loop.WHOLE_ENV: "1"}) is True


@pytest.mark.parametrize("value", ["", "yes", "tt", "2"])
def test_whole_run_refuses_an_unread_value(value):
    with pytest.raises(loop.BenchError):
        loop.whole_run({loop.WHOLE_ENV: value})


def test_kvco_at_a_quadratic():
    v = np.array([0.372, 0.6, 0.81])
    f = 6.4e9 + 250e6 * (v - 0.6) - 100e6 * (v - 0.6) ** 2
    assert loop.kvco_at(v, f, 0.6) == pytest.approx(250e6, rel=1e-6)
    assert loop.kvco_at(v, f, 0.7) == pytest.approx(230e6, rel=1e-6)
    assert loop.kvco_at(v, -f, 0.6) < 0


def test_v_for_finds_the_one_root_inside():
    v = [0.372, 0.6, 0.81]
    f = [6.38e9, 6.43e9, 6.47e9]
    v_hit = loop.v_for(v, f, 6.4e9)
    assert 0.372 < v_hit < 0.6
    coeff = np.polyfit(v, f, 2)
    assert np.polyval(coeff, v_hit) == pytest.approx(6.4e9, rel=1e-9)
    with pytest.raises(loop.BenchError):
        loop.v_for(v, f, 6.6e9)


def test_tank_frequency_of_a_sine():
    time = np.arange(0, 4e-9, 1e-12)
    wave = {"time": time,
            "v(xcore.tkp)": 0.6 + 0.4 * np.sin(2 * np.pi * 6.4e9 * time),
            "v(xcore.tkn)": 0.6 - 0.4 * np.sin(2 * np.pi * 6.4e9 * time)}
    assert loop.tank_frequency(wave, 1e-9) == pytest.approx(6.4e9, rel=1e-4)


def test_tank_that_never_runs_is_refused():
    time = np.arange(0, 4e-9, 1e-12)
    wave = {"time": time, "v(xcore.tkp)": np.full(time.size, 0.6),
            "v(xcore.tkn)": np.full(time.size, 0.6)}
    with pytest.raises(loop.BenchError):
        loop.tank_frequency(wave, 1e-9)


def pfd_busy(time, ref_delay, div_delay, reset=0.15e-9):
    """up or dn of an ideal tri-state PFD: high from the earlier edge to the later one."""
    busy = np.zeros(time.size)
    for k in range(-1, 8):
        first = min(ref_delay, div_delay) + k * 5e-9
        last = max(ref_delay, div_delay) + k * 5e-9 + reset
        busy[(time >= first) & (time < last)] = 1.2
    return busy


def test_snapshot_after_the_reset_in_either_order():
    time = np.arange(0, 30e-9, 1e-12)
    for ref_delay, div_delay in ((1.0e-9, 4.4e-9), (4.4e-9, 1.0e-9), (1.0e-9, 1.2e-9)):
        refb = square(5e-9, ref_delay, time)
        div = square(5e-9, div_delay, time)
        busy = pfd_busy(time, ref_delay + 25e-12, div_delay + 25e-12)
        t_snap, lead = loop.snapshot_time(time, refb, div, 0.6, busy)
        assert np.interp(t_snap, time, busy) == 0
        assert np.mod(t_snap - max(ref_delay, div_delay) - 25e-12, 5e-9) == \
            pytest.approx(0.25e-9, abs=3e-12)
        assert 0.5e-9 <= lead < 5e-9


def test_snapshot_needs_an_idle_pfd():
    time = np.arange(0, 30e-9, 1e-12)
    refb = square(5e-9, 1.0e-9, time)
    div = square(5e-9, 2.0e-9, time)
    with pytest.raises(loop.BenchError):
        loop.snapshot_time(time, refb, div, 0.6, np.full(time.size, 1.2))


def test_snapshot_needs_edges():
    time = np.arange(0, 10e-9, 1e-12)
    with pytest.raises(loop.BenchError):
        loop.snapshot_time(time, np.zeros(time.size), np.zeros(time.size), 0.6,
                           np.zeros(time.size))


def test_ic_lines_hold_core_nodes_and_set_the_filter():
    voltages = {"xcore.vcp": 0.6, "xcore.vctrl": 0.6, "xcore.xlpf.nz": 0.6,
                "xcore.xlpf.xr1a.dt": 0.01, "xcore.ip": 0.9, "xcore.tkp": 0.7,
                "xcore.xcoil.mid": 0.7, "ref": 1.2}
    text = " ".join(loop.ic_lines(voltages, 0.66))
    assert "v(xcore.vcp)=0.66" in text and "v(xcore.xlpf.nz)=0.66" in text
    assert "v(xcore.xlpf.xr1a.dt)=0.01" in text and "v(xcore.ip)=0.9" in text
    assert "tkp" not in text and "xcoil" not in text and "v(ref)" not in text
    text = " ".join(loop.ic_lines(voltages, 0.66, tank=(0.64, 0.56)))
    assert "v(xcore.tkp)=0.64" in text and "v(xcore.tkn)=0.56" in text


def test_ic_lines_leave_the_pump_to_the_operating_point():
    voltages = {"xcore.vcp": 0.6, "xcore.xcp.vrep": 0.55, "xcore.xcp.xbuf.tn": 0.2,
                "xcore.xcp.pcd": 0.56, "xcore.up": 0.0, "xcore.ib_cp": 0.7}
    text = " ".join(loop.ic_lines(voltages, 0.66))
    assert "xcp" not in text and "ib_cp" not in text
    assert "v(xcore.up)=0" in text
    assert "v(xcore.vcp)=0.66" in text


def test_ic_lines_leave_the_tail_mirror_to_the_operating_point():
    voltages = {"xcore.xvco.xtail.pg": 0.468, "xcore.xvco.xtail.st": 0.16,
                "xcore.xvco.tail": 0.31, "xcore.xvco.gap": 0.97}
    text = " ".join(loop.ic_lines(voltages, 0.66))
    assert "xtail" not in text
    assert "v(xcore.xvco.tail)=0.31" in text and "v(xcore.xvco.gap)=0.97" in text


def test_node_voltages_skip_currents_and_internal_nodes():
    names = ["time", "xcore.vcp", "vdd#branch", "xcore.xm1.n#dint", "v(xcore.tkp)"]
    kinds = ["time", "voltage", "current", "voltage", "voltage"]
    values = loop.node_voltages(names, kinds, [1e-9, 0.6, 1e-3, 0.2, 0.7])
    assert values == {"xcore.vcp": 0.6, "xcore.tkp": 0.7}


def test_read_icp_needs_both_currents():
    assert loop.read_icp("icp_up_a = 3.1e-4\nicp_dn_a = 2.9e-4\n") == (3.1e-4, 2.9e-4)
    with pytest.raises(loop.BenchError):
        loop.read_icp("icp_up_a = 3.1e-4\n")


def test_mean_over_a_ramp():
    time = np.linspace(0, 1, 1001)
    assert loop.mean_over(time, 2 * time, 0.5, 1.0) == pytest.approx(1.5, rel=1e-6)


def test_param_lines_write_plain_numbers():
    lines = loop.param_lines({"ref_delay": np.float64(2.296e-9), "band0": 1, "vdd_half": 0.6})
    assert lines == [".param ref_delay=2.296e-09", ".param band0=1", ".param vdd_half=0.6"]


def test_inputs_must_hold_models_and_every_block(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text(".lib models.lib mos_tt\n")
    netlist.write_text("".join(f".subckt {cell} a b\n.ends\n" for cell in loop.CELLS))
    loop.check_inputs(header, netlist)
    netlist.write_text(".subckt vco a b\n.ends\n")
    with pytest.raises(loop.BenchError):
        loop.check_inputs(header, netlist)
    header.write_text("* nothing\n")
    with pytest.raises(loop.BenchError):
        loop.check_inputs(header, tmp_path / "none.spice")


def test_settling_ic_holds_the_shared_blocks_only():
    snapshot = {"xcore.xpfd.xsu.b": 1.2, "xcore.up": 0.0, "xcore.vcp": 0.63,
                "xcore.xlpf.nz": 0.63, "xcore.xvco.gt": 0.5, "xcore.tkp": 0.7,
                "xcore.ib_vco": 0.6, "xcore.ib_cp": 0.34, "xcore.div": 1.2, "ref": 1.2}
    text = " ".join(loop.settling_ic(snapshot, 0.61, 16.0))
    assert "v(xpfd.xsu.b)=1.2" in text and "v(up)=0" in text
    assert "v(vcp)=0.61" in text and "v(xlpf.nz)=0.61" in text
    assert "v(ph)=16" in text
    for absent in ("xcore", "xvco", "tkp", "ib_vco", "ib_cp", "v(div)", "v(ref)"):
        assert absent not in text


def fake_ngspice(folder, monkeypatch, code, text, body=None):
    script = folder / "ngspice"
    script.write_text(body or f"#!/bin/sh\necho '{text}'\nexit {code}\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    deck = folder / "deck.sp"
    deck.write_text("* deck\n.end\n")
    return deck


def test_run_ngspice_returns_cpu_seconds(tmp_path, monkeypatch):
    deck = fake_ngspice(tmp_path, monkeypatch, 0, "done")
    assert 0 <= loop.run_ngspice(tmp_path, deck) < 5


@pytest.mark.parametrize("code, text", [(1, "done"), (0, "Error: no such node"),
                                        (0, "doAnalyses: TRAN:  Timestep too small")])
def test_run_ngspice_failure_raises(tmp_path, monkeypatch, code, text):
    deck = fake_ngspice(tmp_path, monkeypatch, code, text)
    with pytest.raises(loop.BenchError):
        loop.run_ngspice(tmp_path, deck)


def test_loop_runs_keep_the_default_niceness_and_model_runs_not(tmp_path, monkeypatch):
    base = os.nice(0)
    deck = fake_ngspice(tmp_path, monkeypatch, 0, "",
                        f"#!{sys.executable}\nimport os\nprint(os.nice(0))\n")
    cpu = {}
    loop.run_side_by_side(tmp_path, {"deck": deck}, cpu)
    assert int((tmp_path / "deck.log").read_text().split()[0]) == base
    assert set(cpu) == {"deck"}
    loop.run_ngspice(tmp_path, deck)
    assert int((tmp_path / "deck.log").read_text().split()[0]) == min(base + loop.LOW_PRIORITY,
                                                                        19)
    assert loop.LOW_PRIORITY > 0


def test_run_ngspice_holds_the_slots_given(tmp_path, monkeypatch):
    class Counting:
        entered = exited = 0

        def __enter__(self):
            Counting.entered += 1

        def __exit__(self, *args):
            Counting.exited += 1

    deck = fake_ngspice(tmp_path, monkeypatch, 0, "done")
    loop.run_ngspice(tmp_path, deck, slots=Counting())
    assert (Counting.entered, Counting.exited) == (1, 1)


def test_model_bench_decks_hold_none_of_the_loop_slots(tmp_path, monkeypatch):
    from model import bench
    held = []
    monkeypatch.setattr(bench, "run_ngspice",
                        lambda folder, deck, slots: held.append(slots) or 1.0)
    model = bench.Bench.__new__(bench.Bench)
    model.folder, model.cpu = tmp_path, {}
    decks = [tmp_path / f"d{k}.sp" for k in range(bench.WORKERS)]
    model.run(decks)
    assert model.cpu == {f"d{k}": 1.0 for k in range(bench.WORKERS)}
    assert held and all(slots is not loop.SLOTS for slots in held)
    assert bench.WORKERS > 3


def test_model_bench_runs_decks_in_the_order_queued(tmp_path, monkeypatch):
    from model import bench
    order = []
    monkeypatch.setattr(bench, "WORKERS", 1)
    monkeypatch.setattr(bench, "run_ngspice",
                        lambda folder, deck, slots: order.append(deck.stem) or 2.0)
    model = bench.Bench.__new__(bench.Bench)
    model.folder, model.cpu = tmp_path, {}
    first = model.start([tmp_path / "a.sp", tmp_path / "b.sp"])
    later = model.start([tmp_path / "c.sp"])
    model.wait(first)
    assert model.cpu == {"a": 2.0, "b": 2.0}
    model.run([tmp_path / "d.sp"])
    model.wait(later)
    assert order == ["a", "b", "c", "d"]
    assert model.cpu == {"a": 2.0, "b": 2.0, "c": 2.0, "d": 2.0}


def test_model_bench_wait_raises_a_failed_deck(tmp_path, monkeypatch):
    from model import bench

    def fail(folder, deck, slots):
        raise loop.BenchError(f"{deck.name}: ngspice exit 1")
    monkeypatch.setattr(bench, "run_ngspice", fail)
    model = bench.Bench.__new__(bench.Bench)
    model.folder, model.cpu = tmp_path, {}
    with pytest.raises(loop.BenchError):
        model.run([tmp_path / "a.sp"])
    assert model.cpu == {}


@pytest.mark.parametrize("nice", [0, 3])
def test_run_ngspice_runs_at_the_niceness_given(tmp_path, monkeypatch, nice):
    base = os.nice(0)
    deck = fake_ngspice(tmp_path, monkeypatch, 0, "",
                        f"#!{sys.executable}\nimport os\nprint(os.nice(0))\n")
    loop.run_ngspice(tmp_path, deck, nice)
    assert int((tmp_path / "deck.log").read_text().split()[0]) == min(base + nice, 19)


def test_reference_delay_late_and_early():
    late = loop.reference_delay(3e-9, 0.2e-9)
    early = loop.reference_delay(3e-9, 0.2e-9, -130e-12)
    assert late == pytest.approx(3e-9 - 130e-12 - 0.2e-9 - 25e-12)
    assert early - late == pytest.approx(260e-12)
    with pytest.raises(loop.BenchError):
        loop.reference_delay(0.3e-9, 0.2e-9)


def test_local_gain_of_two_points_in_either_order():
    low, high = (0.575, 6.3925e9), (0.625, 6.4075e9)
    assert loop.local_gain(low, high) == pytest.approx(300e6)
    assert loop.local_gain((0.575, 6.4075e9), (0.625, 6.3925e9)) == pytest.approx(-300e6)
    with pytest.raises(loop.BenchError):
        loop.local_gain(high, low)
    with pytest.raises(loop.BenchError):
        loop.local_gain((0.59, 6.39e9), (0.61, 6.40e9))


def test_filter_start_lists_every_node_at_the_preset():
    snapshot = {"xcore.xlpf.nz": 0.58, "xcore.xlpf.r1a": 0.59, "xcore.xlpf.xr1a.dt": 0.01,
                "xcore.vcp": 0.6, "xcore.vctrl": 0.6, "xcore.xcp.vrep": 0.6}
    assert loop.filter_start(snapshot, 0.63) == {"vcp": 0.63, "vctrl": 0.63,
                                                 "xlpf.nz": 0.63, "xlpf.r1a": 0.63}


C_OUT = 0.45e-12


def pump_cycles(t_on_up, t_on_dn, icp, scale=1.0, held=0.15):
    """A settling-run wave whose pump delivers scale times icp times each cycle's net
    on-time. The share `held` of it stays on the pump's own C_OUT at vcp, and the rest
    passes the probe as current."""
    time = np.arange(0, 16e-9, 1e-12)
    ref = 1.5e-9 + 5e-9 * np.arange(3)
    div = ref + np.array([130e-12, 60e-12, 10e-12])
    up = np.zeros(time.size)
    dn = np.zeros(time.size)
    carried = np.zeros(time.size)
    level = np.full(time.size, 0.6)
    for k, (t_up, t_dn) in enumerate(zip(t_on_up, t_on_dn)):
        start = min(ref[k], div[k])
        up[(time >= start) & (time < start + t_up)] = 1.2
        dn[(time >= start) & (time < start + t_dn)] = 1.2
        net = np.clip(time - start - min(t_up, t_dn), 0, abs(t_up - t_dn))
        carried += scale * icp * np.sign(t_up - t_dn) * (1 - held) * net
        level += held * scale * icp * (t_up - t_dn) / C_OUT * (time > start + max(t_up, t_dn))
    wave = {"time": time, "v(refb)": square(5e-9, ref[0] - 25e-12, time),
            "v(div)": square(5e-9, div[0] - 25e-12, time), "v(up)": up, "v(dn)": dn,
            "v(vcp)": level, "v(vctrl)": level, "v(xlpf.nz)": level,
            "i(vpump)": np.gradient(carried, time)}
    return wave, ref, div


@pytest.mark.parametrize("scale", [1.0, 0.5, 2.0])
def test_pump_checks_see_the_charge_of_the_first_cycle(scale):
    wave, ref, div = pump_cycles([290e-12, 220e-12], [160e-12, 160e-12], 300e-6, scale)
    errors = div - ref
    checks = loop.pump_checks(wave, ref, div, errors, C_OUT, 300e-6, 1.2, loop.scaffold_column)
    assert checks["charge_ratio"] == pytest.approx(scale, rel=0.02)
    assert checks["icp_seen"] == pytest.approx(300e-6 * scale, rel=0.02)
    assert checks["wrong_sign_cycles"] == 0


def test_pump_checks_count_the_pump_capacitance():
    wave, ref, div = pump_cycles([290e-12, 220e-12], [160e-12, 160e-12], 300e-6, held=0.3)
    checks = loop.pump_checks(wave, ref, div, div - ref, C_OUT, 300e-6, 1.2,
                              loop.scaffold_column)
    assert checks["charge_ratio"] == pytest.approx(1.0, rel=0.02)
    checks = loop.pump_checks(wave, ref, div, div - ref, 0.0, 300e-6, 1.2,
                              loop.scaffold_column)
    assert checks["charge_ratio"] == pytest.approx(0.7, rel=0.02)


def test_pump_checks_see_an_early_start_and_a_wrong_sign():
    wave, ref, div = pump_cycles([160e-12, 160e-12], [290e-12, 220e-12], 300e-6)
    checks = loop.pump_checks(wave, ref, div, div - ref, C_OUT, 300e-6, 1.2,
                              loop.scaffold_column)
    assert checks["charge_ratio"] == pytest.approx(1.0, rel=0.02)
    assert checks["icp_seen"] == pytest.approx(300e-6, rel=0.02)
    assert checks["wrong_sign_cycles"] == 2


@pytest.mark.parametrize("missing", ["v(dn)", "i(vpump)", "v(vcp)"])
def test_pump_checks_need_the_pulses_and_the_probe(missing):
    wave, ref, div = pump_cycles([290e-12, 220e-12], [160e-12, 160e-12], 300e-6)
    del wave[missing]
    with pytest.raises(loop.BenchError):
        loop.pump_checks(wave, ref, div, div - ref, C_OUT, 300e-6, 1.2, loop.scaffold_column)


def pulses(time, rising, vdd=1.2, edge=50e-12, width=2.5e-9):
    """A clock whose rising edges cross vdd / 2 at the given times."""
    wave = np.zeros(time.size)
    for t in rising:
        wave += vdd * (np.clip((time - t) / edge + 0.5, 0, 1)
                       - np.clip((time - t - width) / edge + 0.5, 0, 1))
    return wave


def settling_file(path, errors, icp, step=5e-12):
    """A settling run's wrdata file: 46 reference edges, feedback edges `errors` away,
    and a pump that delivers icp times each cycle's net on-time, a tenth of it onto
    its own C_OUT."""
    ref = 1.5e-9 + 5e-9 * np.arange(errors.size)
    div = ref + errors
    time = np.arange(0, ref[-1] + 3e-9, step)
    up = np.zeros(time.size)
    dn = np.zeros(time.size)
    carried = np.zeros(time.size)
    level = np.full(time.size, 0.6)
    for r, d in zip(ref, div):
        reset = max(r, d) + 150e-12
        up += pulses(time, [r], width=reset - r)
        dn += pulses(time, [d], width=reset - d)
        carried += 0.9 * icp * np.sign(d - r) * np.clip(time - min(r, d), 0, abs(d - r))
        level += 0.1 * icp * (d - r) / C_OUT * (time > reset)
    columns = [time, pulses(time, ref), pulses(time, div), level, level, level, up, dn,
               np.gradient(carried, time)]
    names = ["time", "v(refb)", "v(div)", "v(vctrl)", "v(vcp)", "v(xlpf.nz)", "v(up)", "v(dn)",
             "i(vpump)"]
    np.savetxt(path, np.column_stack(columns), header=" ".join(names), comments="")


@pytest.mark.parametrize("sign", [1, -1])
def test_settling_figures_of_a_known_run(tmp_path, sign):
    errors = sign * 130e-12 * 0.9 ** np.arange(46)
    settling_file(tmp_path / "settle.txt", errors, 300e-6)
    run = loop.settling_figures(tmp_path, "settle", 1.0e-9, C_OUT, 300e-6, 1.2)
    assert run["first_error"] == pytest.approx(sign * 130e-12, abs=1e-12)
    assert run["start_err"] == pytest.approx(130e-12, abs=1e-12)
    assert run["lock_err"] == pytest.approx(130e-12 * 0.9 ** 38, abs=0.5e-12)
    assert run["charge_ratio"] == pytest.approx(1.0, rel=0.03)
    saved = np.loadtxt(tmp_path / "settle_errors.txt")
    assert saved.shape == (46, 2)


def test_settling_figures_refuse_a_short_run(tmp_path):
    settling_file(tmp_path / "settle.txt", 130e-12 * 0.9 ** np.arange(30), 300e-6)
    with pytest.raises(loop.BenchError):
        loop.settling_figures(tmp_path, "settle", 1.0e-9, C_OUT, 300e-6, 1.2)
    (tmp_path / "garbled.txt").write_text("time v(refb)\n0 1.2\n1e-12 x\n")
    with pytest.raises(edges.MeasureError):
        loop.settling_figures(tmp_path, "garbled", 1.0e-9, C_OUT, 300e-6, 1.2)
