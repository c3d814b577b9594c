# ctrl logic

The ctrl logic starts the loop, calibrates it and watches the lock. It is plain
synthesisable SystemVerilog in `rtl/`, one module a file, clocked by refbuf's clk at
f_ref / 2 (100 to 114.3 MHz). Reset is asserted asynchronously and released on the
second clk edge (`ctrl_reset`), and every flop has a reset value, so no output is ever X
or Z. The constants that other code reads (K0_X16, W_B, W_K, the count bounds and
HOLD_WINDOWS) are in `rtl/ctrl_pkg.sv` and nowhere else.

| file | module |
|---|---|
| ctrl_pkg.sv | constants and state codes |
| ctrl.sv | sequencer, band search, gain and reach, trim, lock detection |
| ctrl_fcnt.sv | fcnt gate, clear and snapshot reads |
| ctrl_div.sv | restoring divider of the trim, one bit a cycle |
| ctrl_regs.sv | register block |
| ctrl_reset.sv | reset bridge |
| ctrl_sync.sv | two-flop synchroniser of vwin's lo and hi and of the PFD's wide |

## Ports

| port | dir | width | meaning |
|---|---|---|---|
| clk | in | 1 | f_ref / 2 from refbuf |
| rst_n | in | 1 | reset, active low |
| addr, wdata, we | in | 4, 8, 1 | register bus, sampled on clk |
| rdata | out | 8 | register read, combinational from addr |
| lo, hi | in | 1 | vwin: vcp below vr_lo, above vr_hi |
| q | in | 14 | fcnt count |
| wide | in | 1 | widedet: up's and dn's rising edges more than its trip point apart in the last reference cycle |
| locked, cal_fail | out | 1 | the status register's locked and cal_fail bits |
| pd | out | 1 | power-down of the analog blocks |
| band | out | 4 | oscillator bank code (a higher code is a lower frequency) |
| icp | out | 5 | pump code, Icp = I_u (code + 1) |
| frc, fsel | out | 1, 2 | force on, level 00 vr_mid, 01 vr_lo, 1x vr_hi |
| p, s | out | 4, 2 | pulse and swallow counts, M = 2P + S |
| gate, clr | out | 1 | fcnt gate and clear |

The bus ignores writes on the two clk edges after rst_n rises, while the reset bridge
still holds the logic. All outputs are static levels from flops. locked and cal_fail are
the very flops that the status register reads, so a pin never differs from its bit. The gate is the only one that crosses into a
GHz domain, and fcnt synchronises it on its own clock.

## Calibration

After reset the loop is open with vctrl forced to vr_mid, and the sequencer waits 128 clk
cycles (1.1 to 1.3 us) for the bias. A write of start to the control register then runs
the calibration. We count fcnt, which sees P pulses a reference cycle at lock, so a
window of W reference cycles has the target count W P.

1. Band search. A binary search over band<3:0> from the top bit, four windows of
   W_B = 128 reference cycles with vctrl on vr_mid. A band that counts over 128 P keeps
   its bit. We keep the counts of the last fast and the last slow code, which are always
   the two codes either side of the target, and take the one nearer to 128 P. When every
   trial is slow, code 0000 gets a window of its own. The result can be read back at
   address 11.
2. Gain and reach. vr_lo and then vr_hi are forced on the chosen band, each for
   W_K = 512 reference cycles after a 40-cycle wait for the force. dcount is the
   difference. A dcount outside 3.5 P to 14 P (Kvco 100 to 400 MHz/V at 1.2 V, because
   the force step is 0.365 vdd) is cal_fail, and so is zero or a negative gain. If
   512 P lies outside the two counts, the band is stepped once toward the target and
   measured again. At an end band, or when the second band misses too, the result is
   cal_fail.
3. Trim. code = round(K0_X16 M P / (16 dcount)) - 1, clipped to 0..31, with
   K0_X16 = 150 (K0 = 9.375). The divider is only started with a dcount inside the
   bounds, and it returns all ones for a zero divisor, so the code is never X. With this
   rule Icp Kvco / N after trim is I_u K0 f_vco / (2 ΔV W_K), the same for every M, and
   vdd cancels between I_u and ΔV. K0 is set in sixteenths because a whole step moves
   the gain by 11 %. The value puts every corner's trimmed loops, over their x0.8 to
   x1.25 gain budget and with the code held from -40 to 105 C, in the 3 to 6 MHz window
   on the pump's gain in lock (Phase-domain model, section Trim target).
4. Release. The force is dropped and the pump takes over from vr_mid. After 100 clk
   cycles the lock detector starts.

A band whose target count lies less than the drift budget (40 MHz, 3.2 P counts) from
either end is still used, because the band nearest to the target at vr_mid already has
the most room. Such a band sets the margin_short flag (address 10, bit 2).

A cold start at 6.4 GHz takes 12.0, 12.9 and 13.7 us from reset to locked at M = 14, 15
and 16. The time is counted in clk cycles, so it does not move with the corner. A second
gain measurement adds 6 us.

## Lock detection

The detector clears fcnt once and then keeps its gate open. Every 64 reference cycles
the gate is shut for three clk cycles, the frozen bits are read twice (the reads must
agree), and the gate is opened again without a clear. A read of a running ripple
counter can catch a carry half way, so we never read it open. Each window then counts
exactly 64 open reference cycles, and the snapshot is compared with the first one plus
64 P for every window since, in 14-bit arithmetic so that the wrap does no harm.

A window is good when its error stays within 1 count of the error at its start, its
two reads agree, and lo, hi and wide were all low at every clk edge of the window (each
through its own two-flop synchroniser, `ctrl_sync`).

- locked = 1 after four successive good windows.
- After lock, a snapshot error that moves more than P / 2 from that base (a slip moves
  it by P), lo or hi going high, or two reads that disagree set lol = 1 and locked = 0.
- When lock does not come within 24 windows, lol is set too.
- With relock enabled the sequence restarts at the band search, twice at most. The next
  loss after that is cal_fail.
- Once a lock has held for HOLD_WINDOWS = 1024 windows, the relocks used are given back
  (the relocks field reads 0 again).

cal_fail leaves the loop open, the force on vr_mid and locked = 0, until the next start.

The hold rule keeps the relock limit meaningful in the field. Without it the relocks
were only cleared by a start, so three reference glitches hours apart ended in cal_fail
with the force on. A window lasts 35 clk cycles (the gate open for 32, then shut and
read twice), so 1024 windows are 35840 clk cycles, 314 to 358 us over the reference
range. A relock takes 1244 clk cycles from the loss to the new lock in the glitch cases
(logic bench at tt on fb73960), so the hold is about 29 relocks long. A loop that locks
only briefly before it loses lock again still uses up both relocks and ends in cal_fail,
while losses that are minutes or hours apart each start with both relocks.

Every loss of a held lock (S_LOCKED to S_LOST) also counts in the losses register
(address 12). The count is sticky and stops at 255. A start does not clear it, only reset
and a write of any value to address 12, so software can read how often the lock was lost
since it last looked. A timed-out lock attempt in S_DETECT is not counted.

The counts alone judge frequency. Each snapshot error is quantized to one count, so four
windows pass a steady drift of up to 2 counts in 4 W_LOCK P, which is 977 ppm at P = 8
(6.25 MHz at 6.4 GHz). A loop whose pump is dead, released that near the target, would
pass them. wide closes that gap. widedet in the PFD raises it for a reference cycle in
which the rising edges of up and dn are further apart than its trip point (42 to 44 ps at
tt, 34 to 54 ps over the corners and crossings),
far wider than the static phase error of a locked loop. A dead loop's phase moves by
(Δf / f) T_ref every reference cycle, so it crosses the band of ± the trip point within
the 280 reference cycles of four windows unless Δf / f is under 2 t_trip / (280 T_ref).
At M = 16 and the typical 42 ps trip point that is 60 ppm (0.38 MHz at 6.4 GHz), and a dead loop
released nearer than that can still show locked.

clk samples wide once every two reference cycles, so a lone wide cycle can be missed. A
loop that cannot correct its phase gives a wide cycle every reference cycle once its
error has grown, so it is seen.

Once locked, wide does not set lol. A reference or supply glitch can give one wide cycle
in a working loop, and dropping the lock for it would cost a whole relock. A loop that
stops correcting its phase after lock drifts until it slips or vcp leaves the window,
and those set lol as before. No case needs more.

## Power-down and wake

The pd bit opens the loop on vr_mid and stops the lock detector from any state, and
locked falls at once. On the wake the sequencer waits the 128-cycle bias time again. A
PHY normally writes 0x0E to power down and 0x07 to wake, so pd falls on the same edge on
which start pulses. That start arrives while the sequencer is still in the bias wait, so
it is held and taken in idle. Taking a held start clears lol, cal_done, cal_fail and the
relocks exactly as a start in any other state does. A part woken from cal_fail therefore
never shows locked and cal_fail together, and a part woken with both relocks used has
both again. Until the start is taken the old status stays readable, with locked = 0.

## Registers

| addr | name | access | bits |
|---|---|---|---|
| 0 | control | rw | 0 start (reads 0), 1 auto, 2 relock, 3 pd; reset 0110 |
| 1 | m | rw | M, 8 to 31; reset 16 |
| 2 | band_ovr | rw | band used when auto = 0; reset 7 |
| 3 | pump_ovr | rw | pump code used when auto = 0; reset 24 |
| 4 | band | r | band output |
| 5 | pump | r | icp output |
| 6 | status | r | 0 locked, 1 lol, 2 cal_done, 3 cal_fail, 7:4 state |
| 7 | count_sel | rw | 0 to 3 band trials, 4 vr_lo count, 5 vr_hi count, 6 dcount, 7 lock error |
| 8, 9 | count | r | the selected count, low byte and bits 13:8 |
| 10 | relocks | r | 1:0 relocks used since the last start or the last lock that held 1024 windows, 2 margin_short |
| 11 | search | r | band search result |
| 12 | losses | r, write clears | losses of a held lock, stopping at 255, cleared by a write of any value; reset 0 |

With auto = 0 a start releases the loop directly on band_ovr and pump_ovr and runs the
lock detector. The state codes are those of `ctrl_pkg.sv` (0 bias, 1 idle, 2 band
search, 3 gain, 4 trim, 5 settle, 6 detect, 7 locked, 8 lost, 9 cal_fail).

## Benches

The reset test (`tests/logic/reset_test.sv`) runs on Icarus with every input driven. It
holds reset from power-up for four clk edges, releases it, reads every register address
over 400 cycles and prints `reset_unknown_outputs`, the number of output ports that were
X or Z at any check.

The cocotb cases (`tests/logic/ctrl_cases.py`) close ctrl around `model/plant.py` on
Icarus, with the corner fits in `tests/cases/corner_*.json` written by `tools/fits.py`
from bench runs at each corner. The plant is stepped twice every clk cycle with the
outputs that the logic holds in that cycle, and its lo, hi, wide and q of the second
reference cycle are set before the next rising edge. A read of fcnt while its gate is
open returns a carry in flight, as the ripple counter would. Every case checks that no
output is ever unknown and that the locked and cal_fail pins equal the status bits at
every status read.

The plant follows the circuit in three places that matter to the logic.

- Force. While frc is high, vcp, C1's node and vctrl each settle to the selected level
  with their own time constant for that step (power-up, vr_lo, vr_hi, back to vr_mid),
  tau = t_settle / ln(step / 1 mV) from the force bench's settling times. vcp takes
  vctrl's figure, because the bench does not print it and R3 C3 is only about 3 ns.
  When the force lets go, C1's node is left force_c1_mv from the level, on the side it
  came from.
- Wake. After pd falls, and from the supply start, the oscillator runs off its tuning
  curve by the osc bench's pushing times the tail current's error in the powerup bench's
  wake table at that time. After the table's 3 us its last row holds.
- wide. For each reference cycle the plant takes the widest difference of the up and dn
  rising edges (a pulse still open at the cycle's end counted by its age) and raises
  wide when it exceeds widedet's trip point.

| case | expectation |
|---|---|
| cold_{tt,slow,fast}_m{14,15,16} | locked, no lol or cal_fail, lock within 20 us, phase error under 30 ps and vctrl in 0.35 to 0.85 V after 2 us more |
| trim_equal_gain | trimmed Icp Kvco / N of the three typical cold starts within 1 / (code + 1) + 2 / dcount (DR-11) |
| reach_{corner}_{low,high}_{1,2,3} | a reference 1, 2 or 3 W_K counts past band 15 at vr_lo or band 0 at vr_hi (2 at slow and fast only) ends in cal_fail = 1, locked = 0, force on vr_mid (DR-5) |
| band_sweep_0 to 6 | targets from band 6 to band 4 at vr_mid: locked, vctrl in range, search result the nearest band within two counts (DR-6) |
| kvco_0, kvco_m200, kvco_p600 | every band a line of that gain: cal_fail (DR-7) |
| drift_{tt,slow,fast}_cold_hot, drift_fast_hot_cold | lock, then every curve moved over 4 us by the osc bench's drift from -40 to 105 C (-42.2 MHz at slow, +28.0 MHz at fast, reversed for hot to cold) or by the 40 MHz budget where that is larger: lock holds (DR-9) |
| drift_out_of_window | lock on band 6 at typical, then +90 MHz over 4 us, which moves the lock point below vr_lo with the counts still right: lol is set and the relock locks on another band (DR-5) |
| slip_after_lock | one cycle slip after lock sets lol and clears locked (DR-5) |
| reset_in_calibration | reset in the gain step puts the loop back on vr_mid, then a cold start locks |
| relock_limit, relock_limit_slow, relock_limit_fast | a pump with no current at 6.4 GHz: no lock at all, two relocks, then cal_fail (DR-5, DR-30) |
| relock_dead_pump_{tt,slow,fast} | a pump with no current, the target halfway between the vr_mid frequencies of the two bands around 6.4 GHz: locked never seen, two relocks, cal_fail within 120 us |
| relock_dead_pump_6g4_{tt,slow,fast} | the same at 6.4 GHz |
| relock_dead_pump_{tt,slow,fast}_{p1,m3,p6}mhz | the same with the dead loop released 1 MHz above, 3 MHz below and 6 MHz above the target (the nearest band's vr_mid frequency that far from it), inside the 977 ppm that the counts alone pass (DR-30) |
| hold_lock_wrap | 40 us of lock at M = 14, the accumulated count wrapping three times: no lol (DR-10) |
| power_down | pd after lock opens the loop; a start written as pd falls calibrates during the wake and must lock on the band of a calibration with the tail at full strength and within one pump code of it (DR-26) |
| wake_from_fail | M = 15, three glitches 32 windows apart end in cal_fail with lol and cal_done set; then 0x0E, 1000 cycles of pd, 0x0E and 0x07 on successive cycles: cal_done falls before the lock, and 64 windows after the lock locked = 1 with lol, cal_fail and relocks at 0 (DR-32) |
| wake_from_two_relocks | M = 16, two glitches 32 windows apart leave the loop locked with relocks = 2; the same wake gives a clean status, and a glitch 32 windows after the lock relocks (relocks = 1) instead of ending in cal_fail (DR-32) |
| glitches_spread | M = 16, three glitches, the second and third each 1032 windows after the last lock: every glitch sets lol and relocks, relocks reads 1 after each relock and 0 after each hold, the part ends locked without cal_fail, losses reads 3, and a write to address 12 clears it (DR-33) |
| glitches_close | M = 16, three glitches 32 windows apart: two relocks, then cal_fail with the force on vr_mid and relocks = 2; losses, preset to 253 through the simulator, reads 255 (DR-33) |

All four pass in `signoff sim signoff/tsuqa.toml logic --corner tt` on fb73960, with
every relock taking 1244 clk cycles from the loss to the lock. Run with the same bench on
the RTL of df27fbf (with HOLD_WINDOWS added to its package, because the bench reads it;
`python3 -m tsuqa.logic`), all four fail as below.

| case | on the RTL of df27fbf |
|---|---|
| wake_from_fail | locked and cal_fail pins high together after the wake, lol set and relocks = 2 |
| wake_from_two_relocks | relocks = 2 after the wake, and the next glitch ends in cal_fail |
| glitches_spread | relocks read 1, 2 and 2 after the glitches, and the part ends in cal_fail |
| glitches_close | no losses register |

Every case also fails if the locked and cal_fail pins are ever high together at a clk
cycle. A glitch in the cases above is a one-cycle slip, as in slip_after_lock. Their
waits are counted in clk cycles: a loss must show within 105 cycles of the slip, a relock
and a wake within 4000 and 5000 cycles.

`calfail_flagged` is 1 only when every reach case ends flagged. The dead pump cases run
with widedet at its largest trip point (widedet_trip_max_ps), where a dead loop passes
for longest.

On the new plant a dead loop is released where the force left it, within a fraction of a
millivolt of vr_mid (relock_limit ends at vctrl 0.6000 V at tt, 0.5700 V at slow and
0.6300 V at fast, on vr_mid 0.600, 0.570 and 0.630 V). No dead loop showed locked at any
offset, and each ended in cal_fail after two relocks.

| case | band | offset at release | locks | cal_fail at |
|---|---|---|---|---|
| relock_limit | 9 | -13.20 MHz | 0 | 58.6 us |
| relock_limit_slow | 9 | -11.02 MHz | 0 | 58.6 us |
| relock_limit_fast | 7 | -23.76 MHz | 0 | 58.6 us |
| relock_dead_pump_tt | 9 | -30.88 MHz | 0 | 58.4 us |
| relock_dead_pump_slow | 8 | +37.18 MHz | 0 | 58.4 us |
| relock_dead_pump_fast | 6 | +27.50 MHz | 0 | 58.6 us |
| relock_dead_pump_{tt,slow,fast}_p1mhz | 9, 9, 7 | +1 MHz | 0 | 58.7 to 58.8 us |
| relock_dead_pump_{tt,slow,fast}_m3mhz | 9, 9, 7 | -3 MHz | 0 | 58.7 to 58.8 us |
| relock_dead_pump_{tt,slow,fast}_p6mhz | 9, 9, 7 | +6 MHz | 0 | 58.7 to 58.9 us |

These figures are from `signoff sim signoff/tsuqa.toml logic --corner tt` on 62d0e00,
and came out the same on the corner fits remade for widedet's third cell (osc, force
and powerup runs from the clean-clone CI run of a892cc7, pfdcp and widedet runs on
fa7c898). The fits come from schematic runs, with the extracted qdiv in the osc bench.

`tools/fits.py` reads the corner fits from one run folder of each of the osc, pfdcp,
force, powerup and widedet benches at the corner, and the source field names every
folder. Only the ladder ratios, the kit's sheet resistance and capacitance and the 1 us
bias wait are written in the script. For example at slow:

```
signoff sim signoff/tsuqa.toml osc --corner slow --out build/signoff/osc-slow
signoff sim signoff/tsuqa.toml pfdcp --corner slow --samples 0 --out build/signoff/pfdcp-slow
signoff sim signoff/tsuqa.toml force --corner slow --out build/signoff/force-slow
signoff sim signoff/tsuqa.toml powerup --corner slow --out build/signoff/powerup-slow
signoff sim signoff/tsuqa.toml widedet --corner slow --out build/signoff/widedet-slow
python tools/fits.py slow --osc build/signoff/osc-slow/spec/osc/slow \
    --pfdcp build/signoff/pfdcp-slow/spec/pfdcp/slow \
    --force build/signoff/force-slow/spec/force/slow \
    --powerup build/signoff/powerup-slow/spec/powerup/slow \
    --widedet build/signoff/widedet-slow/spec/widedet/slow
```

| figure | bench | file in the run folder |
|---|---|---|
| tuning table | osc | osc_tuning.txt |
| pushing_mhz_pct | osc | run.log |
| iu_ua, the pump unit | pfdcp | run.log |
| force_settle_*_ns, force_c1_settle_*_ns, force_c1_mv | force | run.log |
| tail current's error after pd | powerup | wake_tail.txt |
| widedet_trip_ps, widedet_trip_max_ps | widedet | run.log |

The filter comes from `ip/lpf.sp` at the corner's rppd and cap_cmim, with 0.2 pF of
varactor on C3. `python3 -m tsuqa.logic` runs the reset test and the cases and prints
the figures of the logic rows (TSUQA_CASES_DIR points it at other fits for a trial).
`model/coldstart.py` runs the three cold starts on any parameter file for the model
bench, which makes its own force, wake and widedet figures.
