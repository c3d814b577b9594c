"""Self-checking cases of the ctrl logic closed around the phase-domain plant (cocotb)."""

import copy
import json
import math
import os
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, Timer

from model.plant import Plant, frequency, load
from model.spicedata import ctrl_constants

F_TARGET_HZ = 6.4e9
RATIOS = {14: (7, 0), 15: (7, 1), 16: (8, 0)}
W_K = 512
W_LOCK = 64
LOCK_WINDOWS = 4

A_CONTROL, A_M, A_STATUS, A_SELECT, A_COUNT_LO, A_COUNT_HI = 0, 1, 6, 7, 8, 9
A_RELOCKS, A_SEARCH, A_LOSSES = 10, 11, 12
W_B = 128
START_AUTO_RELOCK = 0b0111
AUTO_RELOCK_PD = 0b1110
AUTO_RELOCK = 0b0110

CTRL = ctrl_constants(Path(__file__).resolve().parents[2] / "rtl" / "ctrl_pkg.sv",
                      ("HOLD_WINDOWS", "RELOCKS"))

# a lock window in clk cycles: the gate open for W_LOCK reference cycles, then shut and
# read twice
WINDOW_CYCLES = W_LOCK // 2 + 3

# limits of the glitch and wake cases, in clk cycles (a relock takes about 1400)
LOSS_CYCLES = 3 * WINDOW_CYCLES
RELOCK_CYCLES = 4000
WAKE_CYCLES = 5000
PD_CYCLES = 1000
CLOSE_WINDOWS = 32

LOCK_TIME_LIMIT_S = 20e-6
LOCK_ERROR_LIMIT_S = 30e-12
VCTRL_RANGE_V = (0.35, 0.85)

OUTPUTS = ("pd", "band", "icp", "frc", "fsel", "p", "s", "gate", "clr", "rdata", "locked",
           "cal_fail")

# dead loops released this far from the target (Hz), inside and outside the 977 ppm that
# the count windows alone would pass
DEAD_OFFSETS_HZ = (1e6, -3e6, 6e6)

# benches whose clock runs, stopped when a case crashes
RUNNING = []


class Bench:
    """One case: the clock at f_ref / 2, the plant stepped twice every clk cycle."""

    def __init__(self, dut, params, f_ref, seed=1):
        self.dut = dut
        self.plant = Plant(params, f_ref, seed)
        self.f_ref = f_ref
        self.clk_ps = round(2e12 / f_ref)
        self.cycle = 0
        self.unknown = []
        self.pin_checks = 0
        self.pin_mismatches = []
        self.both_high = []
        self.writes = []
        self.status = 0
        self.bus_addr = A_STATUS
        self.outputs = {}
        self.clock = None

    async def start(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.addr.value = A_STATUS
        dut.wdata.value = 0
        dut.we.value = 0
        dut.lo.value = 0
        dut.hi.value = 0
        dut.wide.value = 0
        dut.q.value = 0
        self.clock = Clock(dut.clk, self.clk_ps, unit="ps", period_high=self.clk_ps // 2)
        self.clock.start(start_high=False)
        RUNNING.append(self)
        await Timer(self.clk_ps * 3, unit="ps")
        await FallingEdge(dut.clk)
        dut.rst_n.value = 1
        self.released_at = self.cycle
        # the reset bridge holds the logic for two more edges, so the bus waits
        await self.run(4)

    def stop(self):
        if self.clock is not None:
            self.clock.stop()
            self.clock = None
        if self in RUNNING:
            RUNNING.remove(self)

    @property
    def time_s(self):
        return (self.cycle - self.released_at) * 2 / self.f_ref

    def write(self, addr, data):
        self.writes.append((addr, data))

    def read_outputs(self):
        values = {}
        for name in OUTPUTS:
            value = getattr(self.dut, name).value
            if not value.is_resolvable:
                self.unknown.append((self.cycle, name, str(value)))
                values[name] = 0
            else:
                values[name] = int(value)
        return values

    def check_pins(self, out):
        """locked and cal_fail leave ctrl as pins too; they must equal the status bits."""
        self.pin_checks += 1
        pins = (out["locked"], out["cal_fail"])
        if pins != (self.locked, self.cal_fail) and len(self.pin_mismatches) < 3:
            self.pin_mismatches.append((self.cycle, pins, (self.locked, self.cal_fail)))

    def drive(self, sample):
        """The plant's outputs of the reference cycle that ends at the clk edge."""
        self.dut.lo.value = sample["lo"]
        self.dut.hi.value = sample["hi"]
        self.dut.wide.value = sample["wide"]
        self.dut.q.value = sample["q"]

    async def step(self):
        """One clk period: outputs read mid-period, the plant run to the next rising edge."""
        await FallingEdge(self.dut.clk)
        self.cycle += 1
        out = self.read_outputs()
        self.outputs = out
        if out["locked"] and out["cal_fail"] and len(self.both_high) < 3:
            self.both_high.append(self.cycle)
        if self.bus_addr == A_STATUS:
            self.status = out["rdata"]
            self.check_pins(out)
        for _ in range(2):
            sample = self.plant.step(out)
        self.drive(sample)
        if self.writes:
            addr, data = self.writes.pop(0)
            self.bus_addr = addr
            self.dut.addr.value = addr
            self.dut.wdata.value = data
            self.dut.we.value = 1
        else:
            self.bus_addr = A_STATUS
            self.dut.addr.value = A_STATUS
            self.dut.we.value = 0

    @property
    def locked(self):
        return self.status & 1

    @property
    def lol(self):
        return (self.status >> 1) & 1

    @property
    def cal_done(self):
        return (self.status >> 2) & 1

    @property
    def cal_fail(self):
        return (self.status >> 3) & 1

    async def run(self, cycles, until=None):
        for _ in range(cycles):
            await self.step()
            if until is not None and until(self):
                return True
        return False

    async def read_register(self, addr):
        await self.run(1)
        self.bus_addr = addr
        self.dut.addr.value = addr
        self.dut.we.value = 0
        await FallingEdge(self.dut.clk)
        self.cycle += 1
        value = int(self.dut.rdata.value)
        for _ in range(2):
            sample = self.plant.step(self.read_outputs())
        self.drive(sample)
        self.bus_addr = A_STATUS
        self.dut.addr.value = A_STATUS
        return value

    async def read_count(self, select):
        self.write(A_SELECT, select)
        await self.run(2)
        low = await self.read_register(A_COUNT_LO)
        high = await self.read_register(A_COUNT_HI)
        return (high << 8) | low

    def cycles_for(self, seconds):
        return int(math.ceil(seconds * self.f_ref / 2))


def ratio(m):
    return RATIOS[m]


def reference_for(m, f_vco=F_TARGET_HZ):
    return f_vco / (2 * m)


def linear_bands(params, kvco_hz_v):
    """Every band made a straight line of the given gain through its vr_mid frequency."""
    changed = copy.deepcopy(params)
    mid = params["vr"]["mid"]
    for band in changed["bands"]:
        f_mid = frequency(band, mid)
        band["f_hz"] = [f_mid + kvco_hz_v * (v - mid) for v in band["v"]]
    return changed


def chord_gain(params, band):
    lo, hi = params["vr"]["lo"], params["vr"]["hi"]
    return (frequency(params["bands"][band], hi) - frequency(params["bands"][band], lo)) / (hi - lo)


async def cold_start(bench, m, limit_s=60e-6):
    bench.write(A_M, m)
    bench.write(A_CONTROL, START_AUTO_RELOCK)
    cycles = bench.cycles_for(limit_s)
    await bench.run(cycles, until=lambda b: b.locked or b.cal_fail)
    return bench.time_s


def result(name, passed, **figures):
    return {"name": name, "passed": bool(passed), **figures}


def common_checks(bench, notes):
    passed = True
    if bench.unknown:
        passed = False
        notes.append(f"unknown outputs, first {bench.unknown[0]}")
    if not bench.pin_checks:
        passed = False
        notes.append("the locked and cal_fail pins were never compared")
    if bench.pin_mismatches:
        passed = False
        notes.append(f"pins (locked, cal_fail) against status: {bench.pin_mismatches}")
    if bench.both_high:
        passed = False
        notes.append(f"locked and cal_fail pins high together at cycles {bench.both_high}")
    return passed


async def case_cold(dut, name, params, m):
    bench = Bench(dut, params, reference_for(m))
    await bench.start()
    notes = []
    lock_time = await cold_start(bench, m)
    locked_at = bench.locked
    # hold lock for 2 us, then read the loop's state
    await bench.run(bench.cycles_for(2e-6))
    dcount = await bench.read_count(6)
    error = bench.plant.last_error_s
    vctrl = bench.plant.vctrl
    out = bench.outputs
    passed = common_checks(bench, notes)
    if not locked_at or not bench.locked or bench.cal_fail or bench.lol:
        passed = False
        notes.append(f"locked {bench.locked} lol {bench.lol} cal_fail {bench.cal_fail}")
    if lock_time > LOCK_TIME_LIMIT_S:
        passed = False
        notes.append(f"lock time {lock_time * 1e6:.2f} us")
    if abs(error) > LOCK_ERROR_LIMIT_S:
        passed = False
        notes.append(f"phase error {error * 1e12:.1f} ps")
    if not VCTRL_RANGE_V[0] <= vctrl <= VCTRL_RANGE_V[1]:
        passed = False
        notes.append(f"vctrl {vctrl:.3f} V")
    if not passed:
        counts = [await bench.read_count(select) for select in range(6)]
        notes.append(f"trial counts {counts[:4]}, vr_lo and vr_hi counts {counts[4:]}")
    bench.stop()
    return result(name, passed, lock_time_s=lock_time if locked_at else None, vctrl_v=vctrl,
                  band=out["band"], code=out["icp"], dcount=dcount, error_ps=error * 1e12,
                  cal_fail=bench.cal_fail, locked=bench.locked, m=m, notes=notes)


async def case_calfail(dut, name, params, m, f_ref, limit_s=80e-6):
    """A reference the calibration can't serve: must end in cal_fail = 1 and locked = 0."""
    bench = Bench(dut, params, f_ref)
    await bench.start()
    notes = []
    await cold_start(bench, m, limit_s)
    # cal_fail must hold with the loop open
    await bench.run(bench.cycles_for(1e-6))
    out = bench.outputs
    passed = common_checks(bench, notes)
    if not bench.cal_fail or bench.locked:
        passed = False
        notes.append(f"cal_fail {bench.cal_fail} locked {bench.locked}")
    if not out["frc"] or out["fsel"] != 0:
        passed = False
        notes.append(f"force {out['frc']} fsel {out['fsel']} after cal_fail")
    bench.stop()
    return result(name, passed, cal_fail=bench.cal_fail, locked=bench.locked,
                  time_s=bench.time_s, notes=notes)


async def case_drift(dut, name, params, m, shift_hz, ramp_s=4e-6):
    """Calibrate, lock, then move every tuning curve by the drift and hold lock."""
    bench = Bench(dut, params, reference_for(m))
    await bench.start()
    notes = []
    await cold_start(bench, m)
    locked_at = bench.locked
    vctrl_before = bench.plant.vctrl
    steps = bench.cycles_for(ramp_s)
    dropped = False
    for index in range(steps):
        bench.plant.f_offset_hz = shift_hz * (index + 1) / steps
        await bench.step()
        dropped = dropped or not bench.locked or bench.lol
    await bench.run(bench.cycles_for(2e-6))
    dropped = dropped or not bench.locked or bench.lol
    passed = common_checks(bench, notes) and locked_at and not dropped
    if not passed:
        notes.append(f"locked at start {locked_at}, dropped {dropped}, "
                     f"vctrl {vctrl_before:.3f} to {bench.plant.vctrl:.3f} V")
    bench.stop()
    return result(name, passed, vctrl_before_v=vctrl_before, vctrl_after_v=bench.plant.vctrl,
                  band=bench.outputs["band"], notes=notes)


async def case_out_of_window(dut, name, params, m, shift_hz, ramp_s=4e-6):
    """Lock, then a drift that moves the lock point out of the vwin window: the counts stay
    right, vwin must set lol, and the relock must find another band."""
    bench = Bench(dut, params, reference_for(m))
    await bench.start()
    notes = []
    await cold_start(bench, m)
    locked_at = bench.locked
    band_before = bench.outputs["band"]
    steps = bench.cycles_for(ramp_s)
    flagged = False
    for index in range(steps):
        bench.plant.f_offset_hz = shift_hz * (index + 1) / steps
        await bench.step()
        flagged = flagged or bool(bench.lol)
    flagged = flagged or await bench.run(bench.cycles_for(2e-6), until=lambda b: b.lol)
    await bench.run(bench.cycles_for(30e-6), until=lambda b: b.locked or b.cal_fail)
    band_after = bench.outputs["band"]
    passed = (common_checks(bench, notes) and locked_at and flagged and bench.locked
              and band_after != band_before)
    if not passed:
        notes.append(f"locked at start {locked_at}, lol seen {flagged}, locked {bench.locked}, "
                     f"band {band_before} to {band_after}")
    bench.stop()
    return result(name, passed, band_before=band_before, band_after=band_after,
                  vctrl_v=bench.plant.vctrl, notes=notes)


async def case_slip(dut, name, params, m):
    """One cycle slip after lock: fcnt sees P extra counts while the PFD sees none."""
    bench = Bench(dut, params, reference_for(m))
    await bench.start()
    notes = []
    await cold_start(bench, m)
    locked_at = bench.locked
    await bench.run(bench.cycles_for(1e-6))
    n_vco = 2 * m
    bench.plant.phase += n_vco
    bench.plant.next_feedback += n_vco
    flagged = await bench.run(bench.cycles_for(3e-6), until=lambda b: b.lol and not b.locked)
    passed = common_checks(bench, notes) and locked_at and flagged
    if not passed:
        notes.append(f"locked at start {locked_at}, lol {bench.lol}, locked {bench.locked}")
    bench.stop()
    return result(name, passed, lol=bench.lol, notes=notes)


async def case_reset(dut, name, params, m):
    """Reset in the middle of the gain step, then a whole cold start."""
    bench = Bench(dut, params, reference_for(m))
    await bench.start()
    notes = []
    bench.write(A_M, m)
    bench.write(A_CONTROL, START_AUTO_RELOCK)
    await bench.run(bench.cycles_for(6e-6))
    state_before = bench.status >> 4
    dut.rst_n.value = 0
    await Timer(1, unit="ps")
    held = {n: getattr(dut, n).value for n in ("frc", "fsel", "gate", "clr", "rdata")}
    await bench.run(3)
    dut.rst_n.value = 1
    bench.released_at = bench.cycle
    known = all(v.is_resolvable for v in held.values())
    reset_state = known and int(held["frc"]) == 1 and int(held["fsel"]) == 0 and int(held["gate"]) == 0
    lock_time = await cold_start(bench, m)
    passed = common_checks(bench, notes) and reset_state and bench.locked and state_before == 3
    if not passed:
        notes.append(f"state before reset {state_before}, held {held}, locked {bench.locked}")
    bench.stop()
    return result(name, passed, lock_time_s=lock_time, notes=notes)


def dead_pump(params):
    """No pump current, and widedet at its largest trip point, where a loop that can't
    correct its phase passes for longest."""
    dead = copy.deepcopy(params)
    dead["icp_a"] = [0.0] * 32
    dead["wide_s"] = params["wide_max_s"]
    return dead


async def case_relock_limit(dut, name, params, m):
    """A pump that gives no current: lock never comes, two relocks, then cal_fail."""
    dead = dead_pump(params)
    bench = Bench(dut, dead, reference_for(m))
    await bench.start()
    notes = []
    await cold_start(bench, m, limit_s=120e-6)
    relocks = await bench.read_register(A_RELOCKS) & 3
    passed = common_checks(bench, notes) and bench.cal_fail and not bench.locked and relocks == 2
    band = bench.outputs["band"]
    offset = bench.plant.last_f_hz - F_TARGET_HZ
    if not passed:
        notes.append(f"cal_fail {bench.cal_fail} locked {bench.locked} relocks {relocks}, band {band}, "
                     f"vctrl {bench.plant.vctrl:.4f} V, {offset / 1e6:+.2f} MHz from the target")
    bench.stop()
    return result(name, passed, relocks=relocks, time_s=bench.time_s, band=band,
                  vctrl_v=bench.plant.vctrl, offset_hz=offset, notes=notes)


def lock_window_hz(m, f_vco):
    """Largest offset that four lock windows can pass: under 2 counts of 4 W_LOCK P."""
    return 2 * f_vco / (LOCK_WINDOWS * W_LOCK * ratio(m)[0])


def between_bands(params, f_vco=F_TARGET_HZ):
    """Target halfway between the vr_mid frequencies of the two bands around f_vco."""
    mid = params["vr"]["mid"]
    at_mid = [frequency(band, mid) for band in params["bands"]]
    lower = max(f for f in at_mid if f <= f_vco)
    upper = min(f for f in at_mid if f > f_vco)
    return (lower + upper) / 2


def offset_label(offset_hz):
    return f"{'p' if offset_hz > 0 else 'm'}{abs(offset_hz) / 1e6:g}mhz"


def nearest_band_at_mid(params, f_vco=F_TARGET_HZ):
    mid = params["vr"]["mid"]
    return min((frequency(band, mid) for band in params["bands"]), key=lambda f: abs(f - f_vco))


async def case_dead_pump(dut, name, params, m, f_vco, limit_s=120e-6):
    """A pump with no current: locked is never seen, and after two relocks the result is
    cal_fail, wherever the released loop sits."""
    bench = Bench(dut, dead_pump(params), reference_for(m, f_vco))
    await bench.start()
    notes = []
    locks = []

    def note_lock(b):
        if b.locked and (not locks or locks[-1]["end"] is not None):
            locks.append({"start": b.time_s, "end": None, "f_hz": b.plant.last_f_hz})
        elif not b.locked and locks and locks[-1]["end"] is None:
            locks[-1]["end"] = b.time_s

    bench.write(A_M, m)
    bench.write(A_CONTROL, START_AUTO_RELOCK)
    await bench.run(bench.cycles_for(limit_s), until=lambda b: note_lock(b) or b.cal_fail)
    time_s = bench.time_s

    # cal_fail must hold with the loop open
    await bench.run(bench.cycles_for(1e-6), until=note_lock)
    relocks = await bench.read_register(A_RELOCKS) & 3
    band = bench.outputs["band"]
    offset = frequency(params["bands"][band], params["vr"]["mid"]) - f_vco
    passed = common_checks(bench, notes) and bench.cal_fail and not bench.locked and relocks == 2
    if not passed:
        notes.append(f"cal_fail {bench.cal_fail} locked {bench.locked} relocks {relocks}")
    if locks:
        passed = False
        first = locks[0]
        notes.append(f"locked {len(locks)} times at {offset / 1e6:+.2f} MHz from the target, "
                     f"first at {first['start'] * 1e6:.2f} us")
    bench.stop()
    return result(name, passed, relocks=relocks, time_s=time_s, band=band, offset_hz=offset,
                  locks=len(locks), notes=notes)


async def case_hold(dut, name, params, m, hold_s=40e-6):
    """Lock held long enough for the accumulated fcnt count to wrap three times."""
    bench = Bench(dut, params, reference_for(m))
    await bench.start()
    notes = []
    await cold_start(bench, m)
    locked_at = bench.locked
    dropped = await bench.run(bench.cycles_for(hold_s), until=lambda b: b.lol or not b.locked)
    passed = common_checks(bench, notes) and locked_at and not dropped
    if not passed:
        notes.append(f"locked at start {locked_at}, lol {bench.lol}, locked {bench.locked}")
    bench.stop()
    return result(name, passed, notes=notes)


def without_wake(params):
    settled = copy.deepcopy(params)
    settled["wake"]["tail_err_pct"] = [0.0] * len(settled["wake"]["t_s"])
    return settled


async def case_power_down(dut, name, params, m):
    """Power-down after lock opens the loop. A start written as pd falls calibrates while
    the oscillator wakes, and must choose the band and code that a calibration of an
    oscillator at full strength chooses."""
    reference = Bench(dut, without_wake(params), reference_for(m))
    await reference.start()
    await cold_start(reference, m)
    settled = (reference.outputs["band"], reference.outputs["icp"])
    reference.stop()

    bench = Bench(dut, params, reference_for(m))
    await bench.start()
    notes = []
    await cold_start(bench, m)
    locked_at = bench.locked
    bench.write(A_CONTROL, AUTO_RELOCK_PD)
    await bench.run(bench.cycles_for(1e-6))
    out = bench.outputs
    held = out["pd"] == 1 and out["frc"] == 1 and not bench.locked
    bench.write(A_CONTROL, AUTO_RELOCK)
    bench.write(A_CONTROL, START_AUTO_RELOCK)
    await bench.run(bench.cycles_for(30e-6), until=lambda b: b.locked or b.cal_fail)
    woken = (bench.outputs["band"], bench.outputs["icp"])
    same = woken[0] == settled[0] and abs(woken[1] - settled[1]) <= 1
    passed = (common_checks(reference, notes) and common_checks(bench, notes) and locked_at
              and held and bench.locked and same)
    if not passed:
        notes.append(f"locked at start {locked_at}, held open {held}, locked {bench.locked}, "
                     f"band and code {woken} after pd, {settled} at full strength")
    bench.stop()
    return result(name, passed, band_code_settled=settled, band_code_woken=woken,
                  notes=notes)


def slip(bench, m):
    """A reference glitch that slips the loop by one cycle: fcnt gains P counts."""
    n_vco = 2 * m
    bench.plant.phase += n_vco
    bench.plant.next_feedback += n_vco


async def glitch(bench, m):
    """Slip the locked loop, wait for the loss and the relock. Returns whether locked
    fell, whether the loop locked again, and the clk cycles from the loss to the lock."""
    slip(bench, m)
    lost = await bench.run(LOSS_CYCLES, until=lambda b: not b.locked)
    lost_at = bench.cycle
    await bench.run(RELOCK_CYCLES, until=lambda b: b.locked or b.cal_fail)
    return lost, bool(bench.locked), bench.cycle - lost_at


async def hold(bench, windows):
    """Run for the given number of lock windows; True when the lock held throughout."""
    dropped = await bench.run(windows * WINDOW_CYCLES, until=lambda b: not b.locked)
    return not dropped


async def case_glitches_spread(dut, name, params, m):
    """Three glitches, each after the lock has held past HOLD_WINDOWS: every one relocks,
    the relocks are given back in between, the part ends locked and the loss count is 3.
    A write to the losses register then clears it."""
    bench = Bench(dut, params, reference_for(m))
    await bench.start()
    notes = []
    await cold_start(bench, m)
    passed = bool(bench.locked)
    relocks_after = []
    relocks_held = []
    relock_cycles = []
    for index in range(3):
        if index:
            held = await hold(bench, CTRL["HOLD_WINDOWS"] + 8)
            relocks_held.append(await bench.read_register(A_RELOCKS) & 3)
            passed = passed and held and relocks_held[-1] == 0
        lost, relocked, cycles = await glitch(bench, m)
        relock_cycles.append(cycles)
        relocks_after.append(await bench.read_register(A_RELOCKS) & 3)
        passed = passed and lost and relocked and relocks_after[-1] == 1
    losses = await bench.read_register(A_LOSSES)
    bench.write(A_LOSSES, 0)
    await bench.run(2)
    cleared = await bench.read_register(A_LOSSES)
    passed = (common_checks(bench, notes) and passed and bench.locked and not bench.cal_fail
              and losses == 3 and cleared == 0)
    if not passed:
        notes.append(f"locked {bench.locked} cal_fail {bench.cal_fail}, relocks after each "
                     f"glitch {relocks_after}, after each hold {relocks_held}, losses {losses}, "
                     f"{cleared} after the clear")
    bench.stop()
    return result(name, passed, relock_cycles=relock_cycles, relocks_after=relocks_after,
                  relocks_held=relocks_held, losses=losses, cleared=cleared, notes=notes)


async def case_glitches_close(dut, name, params, m):
    """Three glitches CLOSE_WINDOWS apart, inside the hold: two relocks, then cal_fail with
    the loop open. The loss count is preset to 253 and must stop at 255."""
    bench = Bench(dut, params, reference_for(m))
    await bench.start()
    notes = []
    await cold_start(bench, m)
    passed = bool(bench.locked)
    dut.losses.value = 253
    relocked = []
    for index in range(3):
        if index:
            passed = passed and await hold(bench, CLOSE_WINDOWS)
        lost, again, _ = await glitch(bench, m)
        relocked.append(again)
        passed = passed and lost
    relocks = await bench.read_register(A_RELOCKS) & 3
    losses = await bench.read_register(A_LOSSES)
    await bench.run(WINDOW_CYCLES)
    out = bench.outputs
    passed = (common_checks(bench, notes) and passed and relocked == [True, True, False]
              and bench.cal_fail and not bench.locked and relocks == 2 and losses == 255
              and out["frc"] == 1 and out["fsel"] == 0)
    if not passed:
        notes.append(f"relocked {relocked}, cal_fail {bench.cal_fail} locked {bench.locked} "
                     f"relocks {relocks} losses {losses}, force {out['frc']} fsel {out['fsel']}")
    bench.stop()
    return result(name, passed, relocked=relocked, relocks=relocks, losses=losses,
                  notes=notes)


async def wake(bench):
    """Power-down, then the wake as a PHY writes it: 0x0E, then 0x07 on the next cycle.
    Returns whether cal_done was seen low after the wake and before the lock."""
    bench.write(A_CONTROL, AUTO_RELOCK_PD)
    await bench.run(PD_CYCLES)
    bench.write(A_CONTROL, AUTO_RELOCK_PD)
    bench.write(A_CONTROL, START_AUTO_RELOCK)
    await bench.run(2)
    cleared = []
    await bench.run(WAKE_CYCLES, until=lambda b: cleared.append(not b.cal_done) or b.locked)
    return any(cleared)


async def clean_after_wake(bench, notes):
    """After the wake's lock: locked, no lol, cal_fail or relocks, cal_done set."""
    relocks = await bench.read_register(A_RELOCKS) & 3
    clean = (bench.locked and not bench.lol and not bench.cal_fail and bench.cal_done
             and relocks == 0)
    if not clean:
        notes.append(f"after the wake locked {bench.locked} lol {bench.lol} cal_fail "
                     f"{bench.cal_fail} cal_done {bench.cal_done} relocks {relocks}")
    return clean


async def case_wake_from_fail(dut, name, params, m):
    """S_FAIL after three close glitches, then power-down and a wake: the status is clean
    once the loop locks, and locked and cal_fail are never high together."""
    bench = Bench(dut, params, reference_for(m))
    await bench.start()
    notes = []
    await cold_start(bench, m)
    passed = bool(bench.locked)
    for index in range(3):
        if index:
            passed = passed and await hold(bench, CLOSE_WINDOWS)
        await glitch(bench, m)
    failed = bench.cal_fail and bench.lol and bench.cal_done and not bench.locked
    if not failed:
        notes.append(f"before the wake cal_fail {bench.cal_fail} lol {bench.lol} "
                     f"cal_done {bench.cal_done} locked {bench.locked}")
    done_cleared = await wake(bench)
    await bench.run(64 * WINDOW_CYCLES)
    clean = await clean_after_wake(bench, notes)
    passed = common_checks(bench, notes) and passed and failed and done_cleared and clean
    if not done_cleared:
        notes.append("cal_done never fell after the wake")
    bench.stop()
    return result(name, passed, notes=notes)


async def case_wake_from_two_relocks(dut, name, params, m):
    """Locked with both relocks used, then power-down and a wake: the status is clean,
    and the first glitch after the wake relocks instead of ending in cal_fail."""
    bench = Bench(dut, params, reference_for(m))
    await bench.start()
    notes = []
    await cold_start(bench, m)
    passed = bool(bench.locked)
    for index in range(2):
        if index:
            passed = passed and await hold(bench, CLOSE_WINDOWS)
        _, again, _ = await glitch(bench, m)
        passed = passed and again
    used = await bench.read_register(A_RELOCKS) & 3
    done_cleared = await wake(bench)
    await bench.run(CLOSE_WINDOWS * WINDOW_CYCLES)
    clean = await clean_after_wake(bench, notes)
    lost, relocked, _ = await glitch(bench, m)
    relocks = await bench.read_register(A_RELOCKS) & 3
    passed = (common_checks(bench, notes) and passed and used == 2 and done_cleared and clean
              and lost and relocked and not bench.cal_fail and relocks == 1)
    if not passed:
        notes.append(f"relocks {used} before the wake, cal_done cleared {done_cleared}; "
                     f"glitch after the wake: lost {lost} relocked {relocked} cal_fail "
                     f"{bench.cal_fail} relocks {relocks}")
    bench.stop()
    return result(name, passed, relocks_before=used, relocks_after=relocks, notes=notes)


def trim_spread(cold):
    """Trimmed Icp Kvco / N over M, and the spread that the code and count rounding allow."""
    gains = [r["gain"] for r in cold]
    allowed = max(1 / (r["code"] + 1) + 2 / r["dcount"] for r in cold)
    return max(gains) / min(gains) - 1, allowed


def corner_files():
    folder = Path(os.environ.get("TSUQA_CASES_DIR", "tests/cases"))
    return {c: load(folder / f"corner_{c}.json") for c in ("tt", "slow", "fast")}


def past_the_end(params, m, counts, end):
    """Reference whose target lies the given number of W_K counts past an end band."""
    pulses = ratio(m)[0]
    target = W_K * pulses
    if end == "low":
        f_edge = frequency(params["bands"][15], params["vr"]["lo"])
        f_vco = f_edge * (1 - counts / target)
    else:
        f_edge = frequency(params["bands"][0], params["vr"]["hi"])
        f_vco = f_edge * (1 + counts / target)
    return reference_for(m, f_vco)


async def run_cases(dut, selection):
    fits = {}
    if "params" in selection:
        fits["given"] = load(selection["params"])
    else:
        fits = corner_files()
    results = []

    async def record(coroutine):
        try:
            results.append(await coroutine)
        except Exception as error:  # a crashed case is a failed case
            for bench in list(RUNNING):
                bench.stop()
            results.append(result(coroutine.__name__, False, notes=[repr(error)]))

    if selection.get("only") == "coldstart":
        for m in (14, 15, 16):
            await record(case_cold(dut, f"cold_given_m{m}", fits["given"], m))
        return results

    for corner in ("tt", "slow", "fast"):
        for m in (14, 15, 16):
            await record(case_cold(dut, f"cold_{corner}_m{m}", fits[corner], m))

    # DR-11: equal trimmed loop gain over M at typical
    cold_tt = [r for r in results if r["name"].startswith("cold_tt_") and r["passed"]]
    if len(cold_tt) == 3:
        for r in cold_tt:
            params = fits["tt"]
            kvco = chord_gain(params, r["band"])
            r["gain"] = params["icp_a"][r["code"]] * kvco / (2 * r["m"])
        spread, allowed = trim_spread(cold_tt)
        results.append(result("trim_equal_gain", spread <= allowed, spread_pct=100 * spread,
                              allowed_pct=100 * allowed, gains=[r["gain"] for r in cold_tt],
                              notes=[f"spread {100 * spread:.1f} %, allowed {100 * allowed:.1f} %"]))
    else:
        results.append(result("trim_equal_gain", False, notes=["a typical cold start failed"]))

    # DR-5: references past each end band
    for corner in ("tt", "slow", "fast"):
        for end in ("low", "high"):
            for counts in (1, 3) if corner == "tt" else (1, 2, 3):
                f_ref = past_the_end(fits[corner], 16, counts, end)
                await record(case_calfail(dut, f"reach_{corner}_{end}_{counts}", fits[corner],
                                          16, f_ref))

    # DR-6: the target swept across two band steps at typical
    tt = fits["tt"]
    mid = tt["vr"]["mid"]
    f_from = frequency(tt["bands"][6], mid)
    f_to = frequency(tt["bands"][4], mid)
    for index in range(7):
        f_vco = f_from + (f_to - f_from) * index / 6
        await record(case_cold_at(dut, f"band_sweep_{index}", tt, 16, f_vco))

    # DR-7: gains the trim must refuse
    for kvco, label in ((0.0, "0"), (-200e6, "m200"), (600e6, "p600")):
        await record(case_calfail(dut, f"kvco_{label}", linear_bands(tt, kvco), 16,
                                  reference_for(16)))

    # DR-9: calibrate cold, run hot; the osc bench's drift over -40 to 105 C, or the
    # 40 MHz budget where that is larger
    await record(case_drift(dut, "drift_tt_cold_hot", fits["tt"], 16, 40e6))
    await record(case_drift(dut, "drift_slow_cold_hot", fits["slow"], 15, -42.2e6))
    await record(case_drift(dut, "drift_fast_cold_hot", fits["fast"], 14, 40e6))
    await record(case_drift(dut, "drift_fast_hot_cold", fits["fast"], 16, -28.0e6))

    # DR-5: the lock point leaves the window with the counts still right
    await record(case_out_of_window(dut, "drift_out_of_window", fits["tt"], 16, 90e6))

    # DR-5: a slip after lock
    await record(case_slip(dut, "slip_after_lock", fits["tt"], 14))

    await record(case_reset(dut, "reset_in_calibration", fits["tt"], 16))

    # DR-5: two relocks at most; DR-30: a dead pump never shows locked, half a band step
    # away, at 6.4 GHz and with the dead loop released near the target
    await record(case_relock_limit(dut, "relock_limit", fits["tt"], 16))
    for corner in ("slow", "fast"):
        await record(case_relock_limit(dut, f"relock_limit_{corner}", fits[corner], 16))
    for corner in ("tt", "slow", "fast"):
        await record(case_dead_pump(dut, f"relock_dead_pump_{corner}", fits[corner], 16,
                                    between_bands(fits[corner])))
        await record(case_dead_pump(dut, f"relock_dead_pump_6g4_{corner}", fits[corner], 16,
                                    F_TARGET_HZ))
        for offset in DEAD_OFFSETS_HZ:
            await record(case_dead_pump(
                dut, f"relock_dead_pump_{corner}_{offset_label(offset)}", fits[corner], 16,
                nearest_band_at_mid(fits[corner]) - offset))
    await record(case_hold(dut, "hold_lock_wrap", fits["fast"], 14))
    # DR-26: the calibration after pd runs on the plant's wake
    await record(case_power_down(dut, "power_down", fits["tt"], 15))

    # DR-32: a wake from S_FAIL and from two relocks used; DR-33: glitches far apart and
    # close together
    await record(case_wake_from_fail(dut, "wake_from_fail", fits["tt"], 15))
    await record(case_wake_from_two_relocks(dut, "wake_from_two_relocks", fits["tt"], 16))
    await record(case_glitches_spread(dut, "glitches_spread", fits["tt"], 16))
    await record(case_glitches_close(dut, "glitches_close", fits["tt"], 16))
    return results


async def case_cold_at(dut, name, params, m, f_vco):
    """Cold start at a given oscillator target; the band search must pick the nearer band."""
    bench = Bench(dut, params, reference_for(m, f_vco))
    await bench.start()
    notes = []
    await cold_start(bench, m)
    locked_at = bench.locked
    await bench.run(bench.cycles_for(2e-6))
    vctrl = bench.plant.vctrl
    search = await bench.read_register(A_SEARCH)
    passed = common_checks(bench, notes) and locked_at and bench.locked and not bench.cal_fail
    if not passed:
        notes.append(f"locked {bench.locked} cal_fail {bench.cal_fail}")
    if not VCTRL_RANGE_V[0] <= vctrl <= VCTRL_RANGE_V[1]:
        passed = False
        notes.append(f"vctrl {vctrl:.3f} V")

    # nearest band at vr_mid, within two counts of the search window
    mid = params["vr"]["mid"]
    distance = [abs(frequency(band, mid) - f_vco) for band in params["bands"]]
    nearest = min(range(16), key=distance.__getitem__)
    resolution = 2 * f_vco / (W_B * ratio(m)[0])
    if distance[search] - distance[nearest] > resolution:
        passed = False
        notes.append(f"band search chose {search}, nearest is {nearest}")
    bench.stop()
    return result(name, passed, vctrl_v=vctrl, band=bench.outputs["band"], search=search,
                  nearest=nearest, f_vco_hz=f_vco, notes=notes)


@cocotb.test()
async def ctrl_cases(dut):
    selection = json.loads(os.environ.get("TSUQA_LOGIC_SELECTION", "{}"))
    results = await run_cases(dut, selection)
    out = os.environ.get("TSUQA_LOGIC_RESULTS")
    if out:
        Path(out).write_text(json.dumps(results, indent=1, default=float) + "\n")
    failed = [r["name"] for r in results if not r["passed"]]
    dut._log.info("%d cases, %d failed: %s", len(results), len(failed), ", ".join(failed))
