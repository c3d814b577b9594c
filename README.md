# tsuqa

tsuqa is a 6.4 GHz integer-N clock synthesizer with a four-phase 3.2 GHz CML output,
the clock source of a wide stacked-memory PHY, in IHP SG13G2 at 1.2 V +-5 % from -40 to
105 C. A tri-state PFD and a cascode charge pump drive a third-order passive filter and
a complementary LC oscillator with a 16-band cap bank. A CML quadrature divide-by-2
feeds the lane clock spine and starts the feedback chain: a tail-less source-coupled 2/3
prescaler with its OR gate merged into the first flip-flop, then TSPC pulse and swallow
counters (M = 2P + S = 14, 15 or 16 for references of 228.6, 213.3 or 200 MHz). Every
block is a hand-written SPICE subcircuit on the kit's sg13_lv devices, rppd, rsil and
cap_cmim, in `ip/`; `ip/tsuqa_core.sp` only wires them. The datasheet, with pins,
registers, modes, every row's figure, power by block and area, is
[`doc/datasheet.rst`](doc/datasheet.rst).

## Block diagram

```
ref (50 ohm) -> [refbuf] -refb-> [pfd] -up/dn-> [cp] -vcp-> [lpf] -vctrl-> [vco] + [coil]
                   | clk = f_ref/2   ^ div        ^ code, frc     | [vwin]        | 6.4 GHz
                   v                 |            |               v               v
               (ctrl logic)  [pcnt] <- ck - [c2c] <- [pre23 /2,/3] <= ac = [cmlbuf fb] <- [qdiv] I
                             [scnt] -- mc ----------------^                             [qdiv] Q -> [cmlbuf dummy]
                             [fcnt] <- ck                                     [qdiv] I, Q -> [cmlbuf] x2 -> spine, 4 phases
[bias]: beta multiplier, vdd/R pump reference, swing-regulated CML tails, vdd-ratio ladder
[widedet]: on up and dn, wide = 1 for a reference cycle whose edges are over its trip (34 to 54 ps) apart -> ctrl
[phsel] (4:1 of qdiv's I, Q, Ib, Qb for the feedback) and [stepseq] (its TSPC step sequencer): fractional mode, benched apart, not yet in the core
```

With pd = 1 every block is switched off or held at a rail, and the core draws 1.97, 4.74
and 1.43 uA at tt, slow and fast (pdcore bench on 199b00e). refbuf keeps dividing the reference, because its clk runs
the logic that clears pd. After pd falls the oscillator's tail filter is bypassed again
for about half a microsecond, so the tail is within 0.06 % of its DC current when the
band search starts.

The ctrl logic in `rtl/` (SystemVerilog, clocked at f_ref/2) starts the synthesizer and
calibrates it: after the bias settles it forces vctrl through the pump's buffer, picks
the band by a binary search on fcnt's counts, measures the oscillator's gain between
vr_lo and vr_hi, trims the pump code, releases the loop and watches lock through vwin,
settled fcnt snapshots and widedet's wide, so a loop that cannot correct its phase never
shows locked. locked and cal_fail are output pins as well as status bits, for a PHY's
reset sequencer. `doc/ctrl.md` has its ports, registers and cases. Its
cocotb bench closes it around the phase-domain plant in `model/`, and the model bench
feeds that plant and the loop equations with block runs made at each corner
(`doc/model.rst`). In the loop bench the logic's outputs are preset static codes.

A fractional mode, f_vco = 2 f_ref (M0 + K / 2^20) from a MASH 1-1-1 in quarter periods
of 3.2 GHz (tsuqa architecture, section 10), is being built. Two of its transistor blocks
exist and are simulated in benches of their own, but are not yet in the core: phsel, a
CML 4:1 selector of qdiv's four phases meant to sit between qdiv and the feedback buffer
in place of the dummy buffer, and stepseq, a TSPC sequencer beside the counters that
moves phsel one phase later j(n) times in a reference cycle, so that each step lengthens
one 3.2 GHz cycle by T_vco / 2. The divfrac bench drives the divider chain through both
with the codes of the modulator's Python twin, `tsuqa/mash.py`; it runs by `make
divfrac`, outside CI, because that chain is not the core's. With phsel in the core
the feedback buffer's swing fell to 0.12 V at slow and the divider miscounted there
(`signoff sim div --corner slow` on b970db5), and phsel's steps do not meet frac_step
yet (9.14 ps at fast, runts at tt and slow; phsel bench, `signoff sim` on b970db5), so the core keeps its integer feedback path (see
the design failures). The modulator's RTL, the pump's offset, the fractional model and the
fractional loop are not built. signoff/pending lists each of these rows.

## Results

Each figure is the worst over the corners (and mismatch samples) that the row holds
at, from the run named beside it. qdiv is drawn, and every bench that holds it (osc,
qdiv, div, model and loop) simulates its finger-merged extraction; the other blocks are
schematics. The table was written by `tools/results.py` from the `signoff run` of both
configurations that `.ci/run` made on a clean clone of 5fcec45 with an empty HOME. That
run passed: the qdiv configuration ended SIGNOFF PASS and the tsuqa configuration
SIGNOFF OPEN, every miss listed. CI took 114.5 minutes of wall time and 829 CPU minutes
(`/usr/bin/time` around `.ci/run`; the tsuqa spec group 5727 s and its faults 1086 s)
against the 120-minute limit on this machine's 8 cores, with only a 20-second unit test
run beside it, so it had 5.5 minutes to spare. The benches' CPU seconds in the table
below are inflated by the load: the osc bench took up to 2.4 times, and the model bench
about 1.3 times, what they took in the run of da406ba. After that run the div and fcnt
benches were moved ahead of the short project benches, because fcnt at fast started 9
minutes after the others and ended the spec group 3 minutes after them, and the model
bench's widedet, powerup and force runs now start during its first stage, on workers
that its shorter decks leave idle; no whole CI run was made on these changes. CI time
stays listed (design:ci:time).

| bench | CPU s at tt | at slow | at fast | source |
|---|---|---|---|---|
| loop | 4822 | 5744 | 5072 | cpu_s, clean-clone run of 5fcec45 (1.5 ps at tt and fast, 1 ps at slow) |
| osc | 1494 | 1377 | 973 | osc_cpu_s, same run |
| model | 2737 | 2196 | 2244 | cpu_s, same run |
| blockpower | 1134 | | | ngspice's total analysis time, same run |
| pfdcp, with 20 mismatch samples | 2476 | 2561 | 2557 | `signoff sim` at each corner on bb0105f; CI samples at tt only |
| powerup | 41 | 34 | 42 | `signoff sim` at each corner on bb0105f |
| force | 11 | 9 | 10 | `signoff sim` at each corner on bb0105f |
| fcnt | | 334 | 605 | `signoff sim` at slow and fast on 8dce226 |
| phsel, with 20 mismatch samples at tt | 1139 | 56 | 55 | user time of `signoff sim` at each corner on b970db5 (slow and fast nominal alone) |
| flow | 677 | | | cpu_s, clean-clone run of 5fcec45 (the kit's slow and fast corners in one run) |
| logic | 103 | | | cpu_s, same run |
| divfrac, M0 = 15 and 13 (`make divfrac`, outside CI) | 2367, 1820 | 1912, 1513 | 2792, 2322 | ngspice's total analysis time, `make divfrac` on e4e7e65 (the six runs side by side, 47 minutes, with a model bench run beside them for 24) |

The div, qdiv, widedet and pdcore benches, the faults and the qdiv configuration print
no CPU time of their own, so they are not itemised. The loop runs at the pump code
that the logic's trim rule sets from the bench's own force runs (14, 12 and 15 at tt, slow
and fast). The settling runs lock from 130 ps to 10.5, 4.1 and 18.5 ps at tt, slow and
fast, and started with the feedback 130 ps early they end at 19.9, 24.3 and 14.8 ps.
The phase-domain model follows the ten-cycle transistor runs within 3.0, 5.5 and 8.7 %
(step_err_pct). Power over the last 8 cycles of the typical ten-cycle transistor run is
32.0 mW (clean-clone run of 5fcec45). The whole 32-cycle transistor run at typical
(`make lock`) locked from 130 ps to 14.9 ps in the clean-clone run of da406ba, when CI
still made it. The crossings of the corner ranges are run by
`make crossings` and recorded, failures too, in `doc/crossings.rst`. Every row that is
not met stands in signoff/pending with its reason.

<!-- results: written by tools/results.py -->
| Row | Limit | Figure | Run | Status |
|---|---|---|---|---|
| lock_tt | <= 30 ps | 10.47 ps | loop, tt, extracted qdiv, schematic rest | met |
| lock_corners | <= 30 ps | 18.51 ps | loop, fast, extracted qdiv, schematic rest | met |
| lock_start | >= 100 ps | 129.9 ps | loop, tt, extracted qdiv, schematic rest | met |
| lock_early | <= 30 ps | 24.28 ps | loop, slow, extracted qdiv, schematic rest | met |
| lock_early_start | >= 100 ps | 130 ps | loop, fast, extracted qdiv, schematic rest | met |
| power | <= 40 mW | 31.96 mW | loop, tt, extracted qdiv, schematic rest | met |
| model_agree | <= 20 % | 8.727 % | loop, fast, extracted qdiv, schematic rest | met |
| loop_count | <= 0 | 0 | loop, tt, extracted qdiv, schematic rest | met |
| loop_sign | <= 0 | 0 | loop, tt, extracted qdiv, schematic rest | met |
| frac_lock_tt | <= 30 ps | none | fracloop | not built |
| frac_lock_corners | <= 30 ps | none | fracloop | not built |
| frac_start | >= 100 ps | none | fracloop | not built |
| frac_count | <= 0 | none | fracloop | not built |
| frac_step | <= 1 ps | none | phsel | no figure |
| frac_rj | <= 1.5 ps | none | model | no figure |
| frac_rj_stretch | <= 1.2 ps | none | model | no figure (stretch) |
| frac_spur | <= -40 dBc | none | model | no figure |
| frac_spur_stretch | <= -50 dBc | none | model | no figure (stretch) |
| frac_ref_spur | <= -40 dBc | none | pfdcp | no figure |
| frac_lock_time | <= 20 us | none | model | no figure |
| logic_frac_cases | >= 4 | none | logic | no figure |
| osc_low | <= 6.24 GHz | 5.972 GHz | osc, tt, extracted qdiv, schematic rest | met |
| osc_high | >= 6.56 GHz | 6.879 GHz | osc, fast, extracted qdiv, schematic rest | met |
| osc_overlap | >= 30 % | 40.12 % | osc, slow, extracted qdiv, schematic rest | met |
| lock_time | <= 20 us | 13.74 us | model, tt, extracted qdiv, schematic rest | met |
| bw_low | >= 3 MHz | 3.193 MHz | model, tt, extracted qdiv, schematic rest | met |
| bw_high | <= 6 MHz | 4.598 MHz | model, slow, extracted qdiv, schematic rest | met |
| peaking | <= 1.5 dB | 1.256 dB | model, fast, extracted qdiv, schematic rest | met |
| rj | <= 1.5 ps | 0.6549 ps | model, slow, extracted qdiv, schematic rest | met |
| rj_stretch | <= 1.2 ps | 0.6549 ps | model, slow, extracted qdiv, schematic rest | met (stretch) |
| vctrl_low | >= 0.35 V | 0.5982 V | model, slow, extracted qdiv, schematic rest | met |
| vctrl_high | <= 0.85 V | 0.7159 V | model, fast, extracted qdiv, schematic rest | met |
| spur | <= -40 dBc | -90.96 dBc | pfdcp, fast, schematic | met |
| spur_stretch | <= -45 dBc | -90.96 dBc | pfdcp, fast, schematic | met (stretch) |
| spe | <= 30 ps | 17.43 ps | pfdcp, slow, schematic | met |
| spe_mismatch | <= 30 ps | 23.9 ps | pfdcp, tt sample 18, schematic | met |
| quad_spacing | <= 3 deg | 1.98 deg | qdiv, tt sample 8, extracted qdiv, schematic rest | met |
| quad_duty | 47 to 53 % | 50.54 % | qdiv, tt sample 15, extracted qdiv, schematic rest | met |
| quad_spacing_corners | <= 3 deg | 0.3475 deg | qdiv, slow, extracted qdiv, schematic rest | met |
| quad_duty_corners | 47 to 53 % | 49.78 % | qdiv, slow, extracted qdiv, schematic rest | met |
| logic_failed | <= 0 | 0 | logic, tt, configured | met |
| logic_cases | >= 8 | 67 | logic, tt, configured | met |
| logic_calfail | >= 1 | 1 | logic, tt, configured | met |
| logic_reset | <= 0 | 0 | logic, tt, configured | met |
| flow_drc | <= 0 | 0 | flow, tt, configured | met |
| flow_setup | >= 0 ns | 1.143 ns | flow, tt, configured | met |
| flow_hold | >= 0 ns | 0.0561 ns | flow, tt, configured | met |
| quad_spacing | <= 3 deg | 1.98 deg | qdiv sign-off: qdiv, tt sample 8, extracted qdiv | met |
| qdiv area | | 6662.7 um^2 | qdiv sign-off: lvs, extracted | drawn |
<!-- end of results -->

The model's own bandwidth rows in the same run, each the worst over tt, slow and fast on the
pump's gain in lock: spread_bw_low 3.306 MHz, spread_bw_high 5.933 MHz and spread_peaking
1.327 dB; drift_bw_low 2.715 MHz at slow (missed, listed; 3.029 MHz at tt), drift_bw_high
5.945 MHz and drift_peaking 1.350 dB; hold_bw_low 3.487 MHz, hold_bw_high 5.234 MHz and
hold_peaking 1.148 dB for parts trimmed at one end of -40 to 105 C and run at the other.

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. While rows of the
specification are still pending (signoff/pending lists each with its reason), CI ends
with `SIGNOFF OPEN`.

## The drawn quadrature divider

qdiv sets the four lane phases, so it is the block that tsuqa draws. `layout/qdiv.py`
places the kit's PCells and wires them in KLayout, and `make gds` writes
build/gds/qdiv.gds from it (the GDS is never committed). The master latch sits on the
left and the slave on the right as mirror images about the centre line, so I (ip, in)
and Q (qp, qn) see the same wiring. In each latch the clock switches, the data pair and
the latch pair are interleaved ABAB over four columns, the 240 um tail is twelve units
of ten fingers with the bias reference between the two tails, and the rsil loads stand
above in two 50 um segments each. Shields at vss run between the quadrature tracks.
The clock coupling capacitors and the rppd bias sit at the outer edges, and a 32 um
PMOS under the right end of the supply rail switches the bias divider off while pd is
high (its pd pin is a Metal3 label on the gate via). The cell is
6663 um^2 (lvs figure of the qdiv sign-off, CI run of 9920c2e).

![qdiv layout](doc/plots/qdiv_layout.png)

Magic writes every gate finger as a transistor of its own: 364 devices for the
schematic's 15. Simulated that way the typical qdiv bench took 35 s against 7 s on the
schematic (``signoff sim signoff/tsuqa.toml qdiv --corner tt --samples 0``), and single
fingers showed about 37 % more gate capacitance than the kit's multi-finger model gives
for the same drawn transistor (ten 2 um fingers against one ng = 10 device, 26.1
against 19.0 fF at 0.8 V, in a small ngspice deck). `tools/fingers.py` therefore merges the fingers of each transistor back into
one device with w and ng summed and the junctions added, and both configurations sign
off on that netlist (`extracted`), after signoff has matched it to the schematic and
checked that it keeps Magic's capacitance. signoff/qdiv.toml signs the divider off on its
own: DRC in the kit's deck, LVS, the extraction and quad_spacing under 30 mismatch
samples. signoff/tsuqa.toml simulates the same extraction wherever a bench holds qdiv
(osc, qdiv, div, model and loop).

## The loop bench

The loop bench (`python3 -m tsuqa.loop`, run by signoff at each corner) simulates the
whole core with the spine loads and preset logic codes. ngspice finds no operating point
for the whole loop, and under `uic` it does not honour initial conditions on the kit's
OSDI devices, so the bench starts in steps. A warm-up from rest (110 ns, pump forced
onto vr_mid through its buffer) brings up the bias, the oscillator and the dividers. A
second warm-up starts from that state held at its operating point, with the pump
released, and a moment when the PFD is idle is taken as the snapshot. Three force runs
from the snapshot measure the oscillator on vr_lo, vr_mid and vr_hi, which gives the
preset vctrl for 6.4 GHz. From the vr_lo and vr_hi frequencies the bench counts what
fcnt would count over the gain window and applies the logic's trim rule
(`rtl/ctrl_pkg.sv`), so the lock runs use the pump code that calibration would set at
that corner (printed as pump_code). The lock run then starts from the snapshot with
every filter node at that preset and the pump's own nodes and its reference line ib_cp
solved in the operating point,
and its first reference edge 130 ps before the feedback edge (found by a short run
without reference), so the loop starts with the feedback 130 ps late. Two short runs
beside it, held at the preset plus and minus 25 mV, give the local Kvco that the printed
phase margin, peaking, f_c and f_3dB use. No loop run reads fcnt's count, so its counter
stages are left out of these runs and its clock input stage (`benches/lib/fcnt_in.sp`,
kept equal to `ip/fcnt.sp` by a unit test) stays on c2c's output as its load.

The transistor runs use a maximum step of 1.5 ps at typical and fast and 1 ps at slow,
and every run prints its CPU seconds. The tsuqa architecture (section 6) lets the step
move the ten-cycle run's edges by 1 ps against 1 ps. A 1.5 ps step, force runs included,
moved them by up to 0.72 ps at typical, 1.03 ps at slow and 0.19 ps at fast with the
same pump codes, and a 2 ps step by 1.14 ps at typical and 4.38 ps at slow. The settling runs'
oscillator and divider are phase-domain sources, so they take a 5 ps step, which moved
lock_err_ps and lock_early_err_ps by at most 0.09 ps against 1 ps at every corner. The
osc bench times only the tank's frequency and takes a 2 ps step, which moves its rows by
at most 0.053 % against 1 ps.

A whole transistor run would take well over 30 minutes at every corner (at typical
its 32-cycle lock run alone took 3122 CPU s in the clean-clone run of da406ba), so the
bench uses the specification's two runs at every corner. The settling run keeps the
transistor refbuf, PFD, pump, filter and vwin, started from the same snapshot, and
replaces the oscillator and divider by a behavioural pair fitted to that corner's three
force runs; it gives lock_err_ps (the worst error over the last 8 of 45 edges) and
start_err_ps, and the transistor lock run is cut to 10 reference cycles, which give
power_mw over their last 8. `make lock` sets TSUQA_LOOP_WHOLE=1, and the bench then
makes the whole transistor loop for 32 reference cycles in place of the two runs. The settling run
is also made from a start with the feedback 130 ps early, at every corner, for
lock_early_err_ps over the last 8 of 45 cycles, because the pump's static phase error
and the step's slow tail add from that side. Every transistor run also gives count_err
(feedback periods against the reference's over the run), wrong_sign_cycles (cycles
whose net pump charge opposes the phase error), icp_seen_ua and first_charge_ratio (the
first cycle's charge against Icp times the net on-time of up and dn). The charge is read
from a 0 V current probe between the pump's output and vcp, which changes nothing in the
circuit, plus the pump's own capacitance at vcp times vcp's change (pump_cout_ff, from
an AC run of the idle pump, `benches/loop/cout.sp`), because about a quarter of the
first cycle's charge stays on the pump's own devices, the varactor and vwin's input and
never reaches the filter's capacitors. Each run's start state goes into lock_start.json for the
model comparison.

## Running it

The project needs `signoff`, ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT`, as
installed on this machine; Python packages come from PyPI into `.venv`.

| command | what it does |
|---|---|
| `make lock` | all set-up, then the loop bench at typical with the whole transistor loop for 32 cycles from a 130 ps phase error in place of CI's two runs (outside CI), its lock-transient plot `doc/plots/lock_tt.png` and every row's figure; it fails only when the run fails or lock_tt is missed. On a fresh clone of bb0105f with an empty HOME it took 65.4 minutes, set-up included, while other benches shared the 8 cores |
| `make divfrac` | all set-up, then the divfrac bench and its rows (`benches/divfrac.toml`) at tt, slow and fast, three corners at a time with the two words of each side by side (outside CI); each corner's figures go to build/divfrac/CORNER.txt |
| `make agree` | the phase-domain model against the last typical loop run, edge by edge (step_err_pct) |
| `make crossings` | the block benches at the four crossings of the corner ranges (about 95 CPU minutes, outside CI), and the tables of `doc/crossings.rst` |
| `make logic` | all set-up, then the logic bench: the Icarus reset test and the cocotb cases around the plant |
| `make flow` | ctrl's RTL through the stock OpenROAD flow (ORFS) on ihp-sg13g2 into build/flow, on two threads: route violations, worst setup and hold slack over the slow and fast corners, cell area and power |
| `make test` | all set-up, then the unit tests, qdiv's layout and extraction, and `signoff run` on each configuration in signoff/ (qdiv.toml beside tsuqa.toml), and prints signoff/pending (this is what `.ci/run` calls) |
| `make gds` | qdiv's GDS from `layout/qdiv.py`, its extraction and the finger-merged netlist in build/extracted |
| `make plots` | qdiv's layout, the tuning curves and the transistor lock transient from the last osc and loop runs at typical |
| `make tables` | gm/ID and delay tables of the kit's sg13_lv devices into build/tables |

Benches are run one at a time while designing with
`signoff sim signoff/tsuqa.toml BENCH --corner tt`. After a whole `signoff run`,
`python tools/results.py build/signoff README.md` writes the results table above, and
`python tools/datasheet.py build/signoff doc/datasheet.rst "RUN"` the datasheet's result
tables, each naming the run.

## Layout of the project

| folder | contents |
|---|---|
| ip/ | one subcircuit a block, and tsuqa_core.sp |
| benches/ | plain ngspice decks: osc, pfdcp, widedet, force, powerup, pdcore, qdiv, div, divfrac (with its code table from `tsuqa/mash.py`), phsel, fcnt; loop/ holds the loop bench's decks, the settling run's among them; model/ the model bench's; lib/spine.sp is the spine load; crossings.toml adds the crossings as corners for `make crossings`, and divfrac.toml the divfrac bench and its rows for `make divfrac` |
| layout/ | qdiv's layout script, and the configuration that `make gds` extracts it with |
| rtl/ | the ctrl logic, one module a file |
| flow/ | ctrl's ORFS configuration, constraints and hooks, and the flow bench's script run.py |
| model/ | the phase-domain model: the model bench, loop equations, noise, the plant that the cocotb bench closes the logic around |
| tsuqa/ | the loop and logic bench commands, the measurement scripts and the fractional modulator's twin (mash.py) |
| tests/ | unit tests, the cocotb cases and the Icarus reset test (tests/logic), planted faults (tests/faults), test inputs (tests/cases) |
| tools/ | gm/ID and delay tables, the corner fits of the logic bench, the finger merge of the extraction, the results, datasheet and crossings tables, the area estimate |
| signoff/ | the sign-off configurations (tsuqa and the drawn qdiv), the locked limits and the pending list |
| doc/ | datasheet, design review table, design failures, crossings, plots |
