Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working
concrete cases by hand calculation. Later reviews added findings as the design grew: a
second review of the plan DR-9 to DR-11, the first whole transistor loop DR-12 to
DR-17, the typical transistor lock DR-18 to DR-25, the self-calibrating loop (the
calibration sequence against the circuit) DR-26 to DR-30, the lock detector, the wake
and the trim against drift DR-31 to DR-34, the plan of the fractional mode (tsuqa
architecture, section 10) DR-35 to DR-39, its first build DR-40, and the pump's gain
in lock DR-41. The table keeps each finding with its
failing case, its severity, the fix (or the reason for none), the test or run that
covers it and its status now. A status names what was run. "open" means that the fix
or its covering test is not built yet, and every open item stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 8 26 26 20 14

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covering test or run
     - Status
   * - DR-1
     - blocker
     - C1/C2 = 12 with the R3-C3 pole at 4 to 5 f_c gives 42 to 45 deg of phase margin
       and 2.7 to 3.1 dB of peaking at typical.
     - lpf to f_c ~ 2.6 MHz, C1/C2 = 40 (zero at f_c / 6.4), R3-C3 pole near 50 MHz
       (about 20 f_c), C3 counting the varactor. A thirteenth C1 plate (C1/C2 = 43)
       later took the peaking at gain x1.25 under 1.5 dB at fast.
     - loop bench: pm_deg, peaking_db, fc_mhz and f3db_mhz computed from the filter's
       own AC response with the Kvco and Icp measured in the same run. The model bench
       runs the nominal band's trimmed loops at gain x0.8 and x1.25 for M = 14 to 16 at
       every corner (rows spread_bw_low, spread_bw_high, spread_peaking).
     - fixed. With thirteen plates spread_peaking is 1.401, 1.180 and 0.983 dB at fast,
       tt and slow, spread_bw_low 3.016 MHz at fast and spread_bw_high 5.688 MHz at
       slow (``signoff sim model`` at each corner on 4069be7)
   * - DR-2
     - blocker
     - A beta-multiplier pump current makes Icp R1 vary x0.6 to x1.56 over corners, so
       the trimmed bandwidth misses at slow and fast.
     - bias makes ib_cp = k vdd / R_ref with R_ref six units of the same rppd (w = 1 um,
       l = 6.7 um) as R1, and the pump has a 5-bit code.
     - pfdcp bench prints icp_r1_v and icp_ua at code 24 at every corner. The model
       bench's bandwidth rows after trim: 3.24 to 4.73 MHz at slow and 3.40 to 4.20 MHz
       at fast.
     - fixed
   * - DR-3
     - blocker
     - CML levels turn on both halves of a tail-less prescaler, rsil against a
       beta-multiplier tail spreads the swing 0.5x to 1.8x, and the qdiv tail sits near
       0 V under a vdd/2 tank common mode.
     - Swing-regulated tails (0.1 vdd across an rsil replica in bias), the feedback
       buffer AC-coupled into pre23's clock gates, the tank AC-coupled into qdiv's clock
       gates at 0.83 vdd.
     - div bench prints ck_low_v and the output count per 64 input cycles at M = 14, 15
       and 16; qdiv bench prints tail_vds_min_v and swing_mv.
     - fixed on the schematic: ck_low_v 0.39, 0.35 and 0.44 V and division by exactly
       14, 15 and 16 at tt, slow and fast (div bench); tail V_DS at least 0.22 V
       (qdiv bench). In the whole loop at slow, with the bias block's currents, c2c's
       output only falls to 0.46 V and the counters get no clock (open).
   * - DR-4
     - blocker
     - From 200 ps the loop is still 43 to 61 ps off after 45 cycles, and a 3 ps step
       lowers the LC frequency by 0.12 %.
     - The loop run starts 130 ps off lock with the filter at one preset voltage, runs
       45 reference cycles at a 1 ps maximum step (osc bench too), and prints its CPU
       seconds.
     - loop bench: start_err_ps, lock_err_ps and the CPU seconds of every run
       (cpu_s, cpu_lock_s and so on).
     - met: the 40-cycle typical run ends at 6.1 ps from 130 ps
       (``signoff sim signoff/tsuqa.toml loop --corner tt``, schematic), and the
       settling runs at 14.6 ps at slow and 3.2 ps at fast (CI run of 7660c55); with the
       drawn qdiv the typical run ends at 3.9 ps and the settling runs at 14.5 and
       3.9 ps (CI run of 9eafa21, extracted qdiv). The
       repaired blocks had left it at 69.9 ps until the restarts solved the oscillator's
       tail mirror in the operating point (see the failure log)
   * - DR-5
     - blocker
     - A frequency-only lock detector passes a loop that slips once every 3.2 us with
       vctrl at the rail.
     - vwin compares vcp with vr_lo and vr_hi with hysteresis; lock needs vcp inside and
       four windows within one count, and a slip sets lol.
     - cocotb cases reach_* (the reference 2 counts past each end band, every corner fit),
       slip_after_lock, drift_out_of_window, relock_dead_pump_* and
       relock_dead_pump_6g4_* (a dead pump at every corner fit ends in cal_fail within
       59 us) all pass. relock_limit, which asks that a dead pump never shows locked,
       failed on the frequency rule alone (the dead loop 6.16 MHz low, inside the
       977 ppm that four 64-cycle windows pass); with the phase criterion (DR-30) it
       passes at every corner fit, and no dead loop shows locked
       (``signoff sim logic --corner tt`` on 62d0e00).
     - fixed in logic
   * - DR-6
     - major
     - The binary band search keeps the highest fast code, so the loop can lock at
       vctrl 0.19 to 0.25 V.
     - Keep the trial counts and take the nearer of the last two codes; count 0000 when
       it is the result; rows vctrl_low and vctrl_high.
     - cocotb cases band_sweep_0 to 6 (the target across two band steps): the search
       ends on the nearest band every time. Model rows vctrl_low and vctrl_high from the
       cold starts at M = 14, 15 and 16: 0.58 to 0.70 V over the corners.
     - fixed
   * - DR-7
     - major
     - A varactor with its gate at vctrl makes Kvco negative, and a flat tank divides by
       zero in the trim.
     - Varactor gates on the tank side with their other terminal at vctrl, so frequency
       rises with vctrl. The gain window and the divide-free trim are logic.
     - osc bench prints kvco_min_mhz_v, positive at every corner. cocotb cases kvco_0,
       kvco_m200 and kvco_p600 end in cal_fail with no unknown output.
     - fixed
   * - DR-8
     - major
     - Typical coverage of 5.95 to 6.85 GHz misses 6.24 to 6.56 GHz at +-10 % C.
     - Coverage at typical of at least 5.85 to 6.95 GHz, bands of at least 100 MHz.
     - osc bench at tt, slow and fast (osc_low, osc_high, osc_overlap) and
       span_min_mhz.
     - coverage met, at the four crossings too (``make crossings``: osc_low at most
       6.22 GHz, osc_high at least 6.86 GHz, overlap at least 38 %); span_min_mhz was
       87.7 MHz at fast, and is 102.0 MHz in the osc bench at its 2 ps step (CI run of
       9920c2e), over the 100 MHz target
   * - DR-9
     - major
     - A calibration that ends near the edge of the window leaves little control range
       for temperature drift after lock, so the loop can leave the window as the die
       warms and lol opens the loop under a running PHY.
     - Budget the drift over the full temperature range, accept only bands with that
       margin, and add a run that calibrates cold and ends hot.
     - osc bench figure drift_mhz (band 7, vctrl 0.6 V, -40 to 105 C on the bias
       block's currents): +37.6 MHz at tt, +11.0 MHz at slow and +53.1 MHz at fast, or
       up to about 0.25 V of control range, upwards with temperature. With the
       two-section varactor drift_mhz is +3.9, -33.8 and +30.2 MHz. cocotb cases
       calibrate cold and run hot (and hot to cold at fast) at every corner fit and
       hold lock. The logic flags a band whose margin to vr_hi is under the drift
       budget (35.8 MHz at fast) but cannot pick a better one, since the nearest band
       already has the most room.
     - fixed in logic; the margin at fast is flagged, not cured
   * - DR-10
     - major
     - Summing gated fcnt windows sums their one-count errors, so a locked loop can read
       as unlocked or slip.
     - Keep the gate open, read a settled snapshot of fcnt captured in its own clock
       domain, and judge lock and slips from differences to the first snapshot; bench
       fcnt across all gate phases.
     - The logic reads fcnt with its gate open as settled snapshots (two equal reads)
       and judges lock and slips by 14-bit modular differences to the first snapshot;
       cocotb case hold_lock_wrap holds lock for 40 us at M = 14 while the count wraps
       three times. fcnt still loses its count within 10 us at 105 C (dynamic stages).
     - fixed in logic; fcnt retention open (listed)
   * - DR-11
     - major
     - The trim code K0 M / dcount omits P, so the loop gain is 14 % high at M = 14 and
       15 and the bandwidth reaches about 6.3 MHz.
     - code = round(K0 M P / dcount) - 1, and the logic bench checks that the trimmed
       Icp Kvco / N is equal for M = 14, 15 and 16.
     - cocotb case trim_equal_gain: the trimmed Icp Kvco / N spreads 4.3 % over
       M = 14, 15 and 16 at typical against 8.8 % that code and count rounding allow.
       The planted fault that drops P from the trim is caught by it.
     - fixed
   * - DR-12
     - blocker
     - After a start the oscillator's frequency rises about 36 MHz over 140 ns
       (typical, band 7, vctrl 0.6 V), because the start pumps the tail gate and shifts
       the varactor gates' mean, and both relax through large RC filters.
     - The tail gate is now the node of a 250 uA diode (about 300 ohm, settled in about
       1 ns), fed from ib through a 4:1 NMOS and a 1.25:1 PMOS mirror, and the varactor
       gates go to vdd through 1 kohm each with no divider node, so their mean relaxes in
       about 1.2 ns. The osc bench times each tuning point in the last 0.6 ns of a 2.5 ns
       hold, one run a band with vctrl stepped, so its curves are settled.
     - osc bench figure settle_mhz (band 7, vctrl 0.6 V, 5 ns after a start against
       50 ns later): 1.11 MHz at tt, 3.18 MHz at slow, 0.73 MHz at fast.
     - fixed at the corners: with the two-section varactor and 3x coupling caps
       settle_mhz was 1.23, 2.16 and 0.80 MHz at tt, slow and fast (osc bench at 1 ps),
       and is 0.52, 0.22 and 0.29 MHz in the osc bench as reworked for its 2 ps step
       (CI run of 9920c2e); 3.09 MHz at the slow_bcs crossing (open, listed)
   * - DR-13
     - major
     - The tail mirrored the beta multiplier, 40 to 67 uA over temperature, and the
       frequency moves about -4.8 MHz per uA, so about -100 MHz over temperature.
     - ib_vco comes from the vdd / R_ref branch: 51.8 uA at typical, flat within
       +-1.6 % from -40 to 105 C (bias operating point). The osc bench runs on the bias
       block's currents. With the varactor gates at vdd the AM-to-FM conversion fell.
     - osc bench figures pushing_mhz_pct (tail reference +-5 %) and drift_mhz:
       -1.78 MHz/% and +3.3 MHz at tt, +0.05 and -42.2 at slow, -2.34 and +28.0 at fast.
     - fixed: drift_mhz +3.9, -33.8 and +30.2 MHz with the filtered tail (osc bench
       runs at 2 ps before the bench went back to 1 ps)
   * - DR-14
     - blocker
     - The div bench ran on an ideal 50 uA; in the slow loop the feedback buffer gets
       35 uA, c2c's output falls only to 0.37 V and pcnt never counts.
     - Every block bench on the bias block's currents, the div bench driven from the
       tank through qdiv and the feedback buffer. c2c takes its tail from its own
       (vdd - V_GS) / R reference and AC-couples its output into an inverter held at
       its trip point.
     - div bench at every corner (each stage's swing, counts per 64 cycles at M = 14,
       15 and 16, mc settling); the loop bench's count_err at slow.
     - fixed: the chain divides right at every corner and the slow loop counts right
       (count_err 0); rows div_count and c2c_swing run in CI
   * - DR-15
     - major
     - The force pulled the pump's source gates to the rails, and their recharge after
       the release moved vctrl about 15 mV.
     - The sources stay biased while forced and their current is steered into the
       replica by series switches.
     - pfdcp bench figure release_shift_mv (vcp over 100 ns after the release):
       -0.90 mV at tt, -0.78 mV at slow, -0.39 mV at fast.
     - fixed
   * - DR-16
     - major
     - The 45-cycle lock run takes about an hour of CPU at typical, so three whole runs
       put CI near its limit.
     - At every corner the settling run (the transistor refbuf, PFD, pump, filter and
       vwin with an oscillator and divider fitted to the same bench's force runs) gives
       the lock rows, and ten reference cycles on transistors from the same start give
       count_err and wrong_sign_cycles; ``make lock`` makes the whole 32-cycle
       transistor run at typical, outside CI.
       KLU can't be used, because it refuses the node holds of the runs' .ic lines.
       A 2 ps step moved the ten-cycle run's edges by up to 1.14 ps at typical and
       4.38 ps at slow against 1 ps, and a 1.5 ps step by 0.72, 1.03 and 0.19 ps at tt,
       slow and fast, so tt and fast take 1.5 ps and slow keeps 1 ps.
     - loop bench: cpu_s and each run's CPU seconds, count_err, wrong_sign_cycles.
     - fixed; the loop bench prints step_err_pct, the model against the ten-cycle
       transistor run from the same start: 3.0, 5.5 and 8.7 % at tt, slow and fast
       (clean-clone CI run of 5fcec45)
   * - DR-17
     - blocker
     - The pump's self-biased loop (pb set vcasn's current, vcasn set pb's cascode)
       rested at zero current after a start from rest, so in the loop run the pump
       gave no current and the error grew to 1518 ps.
     - vcasn takes its current from ib through a mirror of its own, and the PMOS
       reference is four units wide; nothing in the pump biases itself.
     - power-up bench (uic from 0 V, supply ramps of 1 ns and 1 us) at every corner:
       up and down currents within 0.0001 % of their DC values by 200 ns, settled
       within 39 to 66 ns. The loop bench prints icp_seen_ua, the current that the
       first cycle's filter charge shows.
     - fixed
   * - DR-18
     - blocker (calibration)
     - The force tied vcp straight to the ladder taps, whose bottom tap is the reference
       of every bias current. From a cold start vctrl was 0.446 V at 1 us instead of
       0.60 V, and each level change moved ib_vco by +36 % or -27 % for about 1 us.
     - The selected tap drives a buffer (folded-cascode first stage, class A NMOS output
       on a 135 uA source, Miller capacitor switched out while released) onto vcp, so
       the ladder feeds gates only; vs10 has a ladder of its own. The buffer is biased
       only while forced and leaks 4 nA into vcp at slow when released. It does not
       drive C1's node, which still charges through R1.
     - force bench from a cold start with the filter empty, at every corner
       (rows force_settle and force_iref): settling within 1 mV in 106.8, 135.9 and
       82.9 ns after power-up and each level change, and ib_vco and ib_cp within 0.37,
       0.30 and 0.43 % of DC at tt, slow and fast.
     - fixed on vcp; C1's node lags the level by 31 to 82 mV after 1 us (open, listed)
   * - DR-19
     - major (trim)
     - The inversion-mode varactor's S-shaped curve put local Kvco at 0.74 to 1.32 of
       the vr_lo to vr_hi chord over the range the band search can lock in at slow, so
       the trimmed loop gain spread x1.78.
     - Two varactor sections whose gates sit at vdd and 0.75 vdd spread the C-V step
       over the control range. The loop bench takes the local gain from two runs at the
       lock point +-25 mV, and the model takes it from 50 mV tuning points.
     - osc bench figure kvco_flat_pct (row kvco_flat): 14.9, 15.5 and 14.2 % at tt,
       slow and fast against 10 % (CI run of 9eafa21, extracted qdiv), after three recorded attempts (13.5,
       23.8 and 14.3 % with the schematic qdiv); about 11 % is the floor of gate
       offsets. The model's bandwidth rows over every band whose range reaches 6.4 GHz
       give 3.17 MHz at tt (bw_low met, 2.92 MHz with the schematic qdiv).
     - open (listed)
   * - DR-20
     - major (jitter)
     - The bias chain's noise reached the 2.35 mA tail unfiltered (3.3e-7 per rtHz at
       1 MHz), about 1.1 ps at typical and 1.4 ps at fast through the pushing.
     - A 100 kohm rppd and 20 pF RC (about 80 kHz) at the 200 uA PMOS mirror node,
       shorted by a transmission gate until a weak RC timer runs out about 0.5 us after
       a start; the timer is armed by the supply ramp and by pd alike (DR-26). The last
       mirror stage runs at 500 uA. The pushing was not lowered
       (-2.17 MHz/% at tt, -2.72 at fast).
     - osc bench .noise of the tail mirrors at their operating point: 0.060, 0.064 and
       0.055 ppm/rtHz at 1 MHz. Model bench row tail_jitter (tail noise through the
       measured pushing, an estimate): 0.17, 0.01 and 0.22 ps at tt, slow and fast
       against 0.25 ps; rj_ps 0.31, 0.66 and 0.29 ps.
     - fixed; pushing open (listed)
   * - DR-21
     - major (calibration margin)
     - The calibration runs the oscillator above 6.4 GHz, where pre23's mc set-up at
       slow was under 100 ps. The div bench found M = 15 counting 14 at 6.98, 6.84 and
       6.56 GHz at slow with the old counters, while 6.43 and 7.19 GHz divided right.
     - A faster mc path: c2c's inverter chain skewed for the rising edge of ck, and
       scnt's mc flop and driver sized up. The mc flop's first stage is doubled, so that
       at the end of a swallow x charges within ck's short low phase at the top of the
       range. mc is already decided a period ahead, as pcnt's tc is: it comes straight
       from a flop whose input settles in the period before, and a second register on ck
       would add a period of latency but no time. A load term closed by t0 itself moved
       that input earlier but slowed the rising mc (doc/failures.rst).
     - div bench at slow above the preset band (row div_top_count): M = 14, 15 and 16
       at band 0 and 0.85 V and M = 15 at three bands between divide right.
       mc_settle is 291.8, 414.7 and 218.8 ps at tt, slow and fast against 450 ps
       (``signoff sim div`` at each corner on 5447b06, extracted qdiv; 315.6, 582.6 and
       238.6 ps on a877853).
     - fixed at the corners. At 7.32 GHz at slow the rising mc still reaches mid-rail
       only about 200 ps before pre23's next edge, where pre23 barely takes the swallow
       (open, listed). At the slow_bcs crossing (bcs capacitors put band 0 at 7.43 GHz)
       M = 15 read 16.5 and mc settled in 464.5 ps before this repair (``make
       crossings``, not run again; open, listed)
   * - DR-22
     - minor
     - Power-down left about 1.5 mA on, and pd with the force on discharged C1 into the
       collapsed ladder.
     - The force buffer keeps C1 off the ladder. pre23's gate bias, c2c, vwin, the
       oscillator's gate ladder and qdiv's gate divider are switched off by pd, bias
       clamps its current outputs, refbuf divides with a static toggle, and pcnt's and
       scnt's flops are held from pd.
     - pdcore bench: the whole core's supply current with pd = 1 (row pd_core, 20 uA at
       tt, the architecture's budget); powerup bench pd_supply_ua for bias and pump.
     - fixed: 1.97, 4.74 and 1.43 uA at tt, slow and fast (``signoff sim pdcore`` at
       each corner on 199b00e, with fcnt's gate and clr low as ctrl holds them; 1.98 mA
       in the review run). fcnt's gate synchroniser had drawn 25.5 uA at fast from a
       floating precharge node, and with clr low its first stages toggled; it now has a
       keeper and fcnt's stages are cleared by pd. The row holds at every corner. With
       ff devices at 105 C, not a sign-off corner, it is 50.9 uA, most of it in the CML
       buffers (listed)
   * - DR-23
     - major (CI)
     - CI took 80 minutes on 8 cores and about 230 CPU minutes, so it would not finish
       on 2 cores.
     - The div bench is cut from about 20 CPU minutes a corner to 2 to 5, the typical
       whole run to 40 cycles, the first-edge run and the force runs' probes trimmed.
       The 2 ps step was rejected (edges moved 1.14 ps at tt and 4.38 ps at slow), so
       the loop and osc benches stay at 1 ps.
       Later the comparisons below were made, each against 1 ps at tt, slow and fast,
       and kept. The settling runs at 5 ps: lock_early_err_ps 33.693 against 33.639 ps
       at tt, 41.034 against 40.991 at slow and 27.518 against 27.432 at fast, and
       lock_err_ps within 0.04 ps, at about 180 to 216 CPU s a run against 1000 to
       1090 (``signoff sim signoff/tsuqa.toml loop`` at each corner before the pump's
       repair, pump code from the trim rule). The osc bench at 2 ps: coverage and
       overlap within 0.053 % (3 ps moved them 0.132 %), 540 to 660 CPU s a corner
       against 1150 to 1250. The local-gain runs beside the lock run from the preset,
       and the loop runs without fcnt's counter stages (its clock input stage stays as
       c2c's load). The transistor runs stay at 1 ps at slow and take 1.5 ps at tt and
       fast (DR-16).
     - every bench prints its CPU seconds; the README records CI's time.
     - open (listed): the loop bench takes 4151, 2476 and 2645 CPU s at tt, slow and
       fast (``signoff sim signoff/tsuqa.toml loop`` at each corner on bb0105f) against
       5240, 3875 and 4002 before these changes. CI took 66.3 minutes and 275 CPU
       minutes on 8 cores with the flow in it (clean clone of 9920c2e, empty HOME), and
       76.9 minutes and 327 CPU minutes on a clean clone of bea0189, against 60 minutes
       and 220 CPU minutes. With widedet, the pd devices, the static fcnt stages and the
       model's own plant runs in it, CI took 95.6 minutes on a clean clone of a892cc7
       (loop 5498, 3475 and 3622 CPU s), with the typical chain run ahead of the loop's
       and model's other runs. With the typical transistor run cut to 32 cycles (its
       last 8 settled, from 3307 to 2373 CPU s) and the model's longest decks started
       first, CI took 65.6 minutes and 373 CPU minutes on a clean clone of fe50d49
       (spec group 3374 s, faults 531 s)
   * - DR-24
     - major (lock margin)
     - The settled lock error is the pump's static phase error (+15 to +20 ps at
       typical), so a start with the feedback early ends at 30.3 ps at slow.
     - Three attempts on the PFD's reset and the steering drivers are recorded; the
       best (a reset from a nor of the state nodes with skewed drivers, 7.8, 16.9 and
       3.9 ps nominal) was set aside because one mismatch draw reached 34.0 ps at tt
       and 52.5 ps at slow.
     - loop bench rows lock_early and lock_early_start at every corner; pfdcp spe and
       spe_mismatch.
     - partly fixed at the trimmed codes (DR-27): spe 12.5, 20.9 and 8.3 ps at tt, slow
       and fast and spe_mismatch 19.7 ps at tt (met); lock_early 26.2, 32.4 and 20.6 ps
       at tt, slow and fast at the trimmed pump codes 18, 16 and 20
       (``signoff sim signoff/tsuqa.toml loop`` at each corner on bb0105f); open at
       slow (listed)
   * - DR-25
     - minor (model comparison)
     - The lock run's first cycles put 0.19 to 0.99 of the expected charge into the
       filter, because the pump's nodes started from the snapshot while the filter
       started at the preset.
     - The pump's own nodes are solved in the operating point with the filter held at
       the preset, in the transistor and the settling runs.
     - loop bench rows first_charge (0.85 to 1.15) and icp_seen (within 15 %): 0.67 to
       0.70 and 30 to 33 % in the loop bench's runs before the oscillator and force
       changes, 0.65 and 35.4 % at tt after them. Read from the typical run's
       waveforms, the first cycle's 40.6 fC splits into 28.0 fC on the filter's
       capacitors, 2.3 fC into the varactor through R3, about 6.5 fC of the pump's own
       offset charge (DR-24) and about 4 fC on the devices at vcp, so the deficit is
       the pump's offset and uncounted device charge, not the start state. The model
       comparison (step_err_pct) is 14.0, 14.2 and 7.8 % at tt, slow and fast.
     - start state fixed, and the bench's charge count mended: the charge is read from
       a probe on the pump's output plus the pump's own capacitance at vcp, and the
       pump's reference line ib_cp is solved in the operating point with the pump.
       first_charge was then 0.888, 0.843 and 0.914 and icp_seen 11.2, 15.6 and 8.6 %
       at tt, slow and fast (clean-clone CI run of b9ee01e), missed at slow, where the
       pump's static phase error shortens the first up pulse. At the lower codes of
       K0_X16 = 150 (DR-41) both rows hold at every corner: 0.923, 0.875 and 0.949, and
       7.7, 12.2 and 5.1 % (``signoff sim loop`` at each corner with K0_X16 = 150)
   * - DR-26
     - blocker (power-down to start)
     - The tail filter's start-up bypass is timed from the supply ramp alone, so after
       pd falls with vdd up the oscillator's tail current is 3.4 % of DC at 1 us and
       within 1 % only at 11.8 us (review run, tt), while ctrl starts the band search
       T_BIAS after pd.
     - Re-arm the bypass from pd, and let the plant's wake follow the circuit.
     - powerup bench with pd released under a steady supply at every corner; cocotb
       power_down case on a plant whose wake comes from that run.
     - fixed in the circuit: st is emptied while pd = 1 and its charging device is off,
       so the bypass opens 0.26 to 0.67 us after pd falls. The tail is within 0.054,
       0.058 and 0.050 % of DC from T_BIAS (1.12 us) to 2 us after pd at tt, slow and
       fast (row wake_tail, ``signoff sim powerup`` at each corner on e4bee0c, the same
       in the CI run of a892cc7; the tank
       is held from oscillating by 20 ohm across it, so the tail's load is the pair at
       its balanced point). The plant's wake is that run's table through the osc bench's
       pushing, and the power_down case calibrates during it.
   * - DR-27
     - major (lock margin)
     - The static phase error was benched at pump code 24, a code that the trim never
       picks (it picks 17 to 19 at tt, 13 to 15 at slow, 19 to 22 at fast). The slow
       loop at the trim's code 16 ended its early settling run at 40.4 ps (review run),
       and the mismatch sigma (7.4 ps at tt) came mostly from the small reference
       devices.
     - The pfdcp bench runs spe and its mismatch samples at the lowest and highest code
       that the trim's rule in ``rtl/ctrl_pkg.sv`` picks at the architecture's gain
       bounds, codes 11 and 31 (``tools/trim_codes.py`` writes them into the bench). The
       loop bench takes its code from the trim rule on its own force runs (16 at slow,
       18 at tt, 20 at fast). The references are 12 stacked units (144 um^2 NMOS,
       230 um^2 PMOS, 0.59 and 0.26 % sigma by the kit's A_VT), the bank units are
       series pairs, and the PFD's reset and drivers were rebalanced. The pfdcp bench
       prints the error's split at the worst point: current mismatch, the rest (switch
       charge and timing), and the reset width.
     - pfdcp spe, spe_code_lo_ps, spe_code_hi_ps, spe_current_ps, spe_charge_ps and
       reset_ps at every corner, spe_mismatch at tt (20 samples); loop bench pump_code
       with the lock rows (``signoff sim signoff/tsuqa.toml pfdcp`` and ``loop`` at each
       corner on bb0105f).
     - fixed at tt and fast: spe 8.7 and 12.5 ps at codes 11 and 31 at tt, 7.8 and
       8.3 ps at fast, spe_mismatch 19.7 ps at tt (sigma 3.7 ps). At the worst point at
       tt the current mismatch (-0.76 %) gives 0.9 ps and the rest 11.5 ps with a
       121.7 ps reset. Open at slow (listed): 14.8 and 20.9 ps at codes 11 and 31, the
       worst at code 31 and 0.85 V, where the up side is short of headroom (up 14.0 %
       under dn, 23.4 ps of the error), and 20 slow samples reach 32.6 ps. The reset is
       121.7, 167.6 and 91.3 ps at tt, slow and fast against 100 to 150 ps (listed).
   * - DR-28
     - major (calibration to lock)
     - The force buffer drove vcp only, so at the logic's release C1's node stood
       120.7, 126.6 and 111.0 mV above vr_mid (review run of the force bench with the
       logic's windows) and the released oscillator would start 30 to 50 MHz off.
     - A switch across R1, closed while forced, lets the buffer hold C1's node too. The
       buffer was resized for that load (405 uA output, Miller network 2.4 pF and
       1.1 kohm) and its output reaches vcp through drain switches with a bypass, so the
       release moves vctrl by a fraction of a millivolt.
     - force bench at every corner with the logic's windows and release (row
       force_c1, with force_c1_settle_ns); pfdcp release_shift_mv.
     - fixed: force_c1_mv 0.092, 0.177 and 0.052 mV at tt, slow and fast against 1 mV;
       C1's node within 1 mV of a new level in at most 135.7, 183.9 and 96.0 ns, and
       force_settle 191.8, 252.2 and 159.8 ns; release_shift_mv 0.18, 0.35 and 0.61 mV
       (``signoff sim signoff/tsuqa.toml force`` and ``pfdcp`` at each corner on
       bb0105f, schematic). The plant's force now follows these runs: each node settles
       with the bench's time for its step, and C1's node is left force_c1_mv off at the
       release (corner fits from ``signoff sim force`` at each corner on e4bee0c)
   * - DR-29
     - major (lock, risk)
     - fcnt's upper bits are dynamic TSPC stages that hold a floating node for up to
       2.56 us in lock, and retention at 105 C is not bounded from below.
     - Static or keeper-held flip-flops for the upper bits.
     - fcnt bench: the whole counter's gated windows at 1.86 GHz, and the static stages
       in two groups at the rates they see (200 MHz and 6.25 MHz, bit 13's clock holding
       each level 2.56 us) through 10 us holds in both clock levels, at slow and at fast
       cold and hot (row fcnt_hold).
     - fixed in the circuit (stages 3 to 13 static, 0 to 2 TSPC for speed, read within
       three clk cycles of the gate closing). fcnt_hold is 0 at slow and at fast, cold
       and hot (CI run of a892cc7). The first fast runs misread 108 times at -40 C and
       27 at 105 C (``signoff sim fcnt`` on a715846), because the 10 ns steps passed over
       each stage's ripple into the next; the static run now uses trtol 1 and reltol
       2e-4
   * - DR-30
     - major (lock detection)
     - The lock rule judges frequency only, so a dead pump within 977 ppm shows locked
       (relock_limit).
     - A phase criterion from the PFD that counts wide up or dn pulses, read through a
       synchroniser.
     - cocotb relock_limit and dead-pump cases at every corner fit, with dead loops
       released 1, 3 and 6 MHz from the target; the fault logic_lock_without_wide; the
       widedet bench (rows widedet_lock, widedet_60ps, widedet_lock_from_wide) and the
       cell as the PFD's load in the pfdcp, loop and model decks.
     - fixed: widedet (transistors, on up and dn in the core) reads wide when the rising
       edges are more than 38.1 to 41.9 ps apart at tt, 43.9 to 47.9 ps at slow and 32.0
       to 34.0 ps at fast, and drops back under 34.9, 35.0 and 31.0 ps. +-25 ps reads low
       and +-60 ps wide in every cycle at every corner (``signoff sim widedet`` at each
       corner on fa7c898). ctrl reads wide through a synchroniser, and locked and
       cal_fail are pins. The first cell held wide about 11 ps under its trip, so -25 ps
       read wide at fast (CI run of a892cc7); its flops now have static feedbacks and a
       buffered slave. Open (listed): up to 12.9 ps of hysteresis at slow
   * - DR-31
     - blocker (lock at a crossing)
     - widedet's trips were RC delays against gate delays. At the slow_bcs crossing the
       low rppd shortened the RC while the slow gates lengthened the flop's own delay,
       so the landed bench read 3 wide cycles at -25 ps and widedet_lock_from_wide 2
       (rising-sweep trips 35.95 ps up-led and 33.96 ps dn-led), while the pump's static
       error there reaches 24.9 ps nominal. Such a part reads wide in every detect
       window and ends in cal_fail although its loop works.
     - The trip is the difference of two rppd RCs: each side races one input's edge
       through a long RC against the other input's edge through a short RC and the
       same three inverters, in a cross-coupled NAND mutex that starts idle every
       cycle, so the gate delays cancel. The flops follow the mutex while up and dn are
       both high and close three to four stages after the PFD's reset ends.
     - widedet bench (widedet_lock, widedet_60ps, widedet_lock_from_wide) at the three
       corners in CI and at the four crossings with 20 mismatch samples at slow in
       ``make crossings``.
     - partly fixed: every widedet row holds at tt, slow and fast and at the four
       crossings, and at slow_bcs widedet_lock and widedet_lock_from_wide are 0
       (``signoff sim widedet`` on bb42154, schematic). The trips are 33.84 to
       54.13 ps over the corners and crossings, not 45 to 80 ps, because the RC
       difference still spreads 0.79 to 1.23 of typical, and 2.9 to 5.2 ps of
       hysteresis is left (both listed). In the crossings run (Crossings, on
       0945416) every widedet row holds at the four crossings. Of the 20 slow mismatch
       samples (on d46aea8, the same widedet) five passed signoff's time limit on a
       loaded machine, so only the nominal slow run's figures are shown (listed).
   * - DR-32
     - major (status after a wake)
     - A wake written as 0x0E, then 0x07, kept lol, cal_fail, cal_done and relocks,
       because pd_req fell on the edge on which start pulsed and the clearing branch was
       skipped. A part woken from cal_fail locked with locked and cal_fail both high on
       its pins, and with relocks = 2 its first loss of lock after the wake went
       straight to cal_fail.
     - A start taken in idle clears lol, cal_done, cal_fail and the relocks, as a start
       in any other state does.
     - cocotb wake_from_fail and wake_from_two_relocks (power-down, then 0x0E and 0x07),
       and in every case a check that the locked and cal_fail pins are never high
       together.
     - fixed: both cases pass (``signoff sim signoff/tsuqa.toml logic --corner tt`` on
       fb73960, 67 cases, none failed) and fail with the same bench on the RTL of
       df27fbf.
   * - DR-33
     - major (lock in the field)
     - relocks was cleared only by reset or a start, so three losses of lock hours apart
       ended in cal_fail with the force on.
     - The relocks are given back once a lock has held for 1024 lock windows (35840 clk
       cycles, 314 to 358 us, about 29 times a relock's 1244 clk cycles), and every
       loss of a held lock is counted in a sticky register of its own (losses, address
       12, stops at 255, cleared by reset or a write to it).
     - cocotb glitches_spread (three glitches 1032 windows apart) and glitches_close
       (32 windows apart).
     - fixed: glitches_spread relocks each time, ends locked and reads losses 3;
       glitches_close ends in cal_fail (``signoff sim logic`` on fb73960).
       glitches_spread ends in cal_fail on the RTL of df27fbf. The flow still routes
       with no violation, setup slack 1.24 ns and hold slack 0.063 ns at slow and fast
       (``signoff sim flow`` on 6961bab).
   * - DR-34
     - major (margin on a binding row)
     - The trim reads the gain as the chord between vr_lo and vr_hi while the loop runs
       on the local slope, 15 % steeper, and temperature moves the lock point by about
       0.1 V after the trim. bw_low had 1.5 % of margin at tt and spread_bw_low 0.5 % at
       fast, both at the calibration's own temperature.
     - The trim's target is set in sixteenths (K0_X16 = 150, K0 = 9.375, inside 147 to
       152, over which every bandwidth row holds on the pump's gain in lock, DR-41) in
       the logic, the model, the loop bench and trim_codes. A gain measured over half the
       force step and a K0 chosen by the target's place in the span did no better
       (model.trimscan).
     - model bench rows drift_bw_low, drift_bw_high and drift_peaking: every choosable
       band and M with the tuning curve moved 40 MHz either way after the trim, at gain
       x0.8, x1 and x1.25, at every corner.
     - partly fixed: drift_bw_high (5.945, 5.679 and 5.731 MHz) and drift_peaking
       (1.201, 1.118 and 1.350 dB at tt, slow and fast) are met, and drift_bw_low is
       3.029 and 3.208 MHz at tt and fast but 2.715 MHz at slow against 3 MHz (model
       bench in the clean-clone ``.ci/run`` of da406ba). No trim rule meets it at slow,
       because the nominal band's local Kvco changes over the drift range; it waits on a
       flatter local Kvco (listed with kvco_flat).
   * - DR-35
     - blocker (lock detection)
     - In fractional mode fcnt counts P(n) = (M(n) - S(n)) / 2 pre23 cycles a reference
       cycle, and S(n) random-walks. At M0 = 15, K = 3/4 a 1024-cycle window counts 7815
       on average against the planned 8064, with swings of +-20, so every fractional lock
       would end in lol and cal_fail. A tolerance wide enough for the wander passes a
       dead pump released within 16 MHz of the target.
     - The modulator sums the P codes it issued, and fcnt's snapshot is compared with
       that sum at the same div edge. The phase criterion stays in fractional mode (any
       dn-led cycle, or an up lead beyond the offset plus the modulator's span).
     - cocotb: a fractional lock at K = 1/1024 and 3/4 of 2^20 that holds for 1 ms of
       plant time, and a dead pump that never shows locked (row logic_frac_cases).
     - open: the modulator's RTL and the fractional lock rule are not built
       (tsuqa:spec:logic_frac_cases, listed as not built).
   * - DR-36
     - blocker (jitter row)
     - A MASH 1-1-1 on M moves the feedback in steps of 2 T_vco, because the /2 is inside
       the loop. With the trimmed loop its shaped quantization noise alone is 1.47 to
       2.07 ps at nominal gain and up to 2.61 ps at x1.25, against 1.5 ps in all.
     - Steps of T_vco / 2 through a selector of qdiv's four phases (phsel), driven by a
       TSPC step sequencer (stepseq) beside the counters, which cuts the noise to about
       0.4 to 0.65 ps.
     - phsel bench (row frac_step, each step's deviation from a quarter period under 20
       mismatch samples at tt); divfrac bench (counts and edges under the modulator's
       codes at every corner); model bench rj_frac_ps.
     - open: phsel and stepseq are built and simulated in the phsel and divfrac benches,
       not yet in the core. frac_step is 9.14 ps at fast against 1 ps, and at tt and
       slow a step is lost or a runt made (``signoff sim phsel`` at each corner on
       b970db5); a second selector that steps through the OR of two phases did no
       better. In the core, the selector's load cost the divider its count at slow
       (design:phsel:core). rj_frac_ps is not built. All listed.
   * - DR-37
     - major (reference spur row)
     - A DC offset current balanced by up pulses of t_off puts its ripple at f_ref into the
       filter: -38.4 dBc at fast for t_off = 0.6 ns and -33.6 dBc at 1.1 ns.
     - A fixed dn pulse from the reference edge that overlaps up, so the net charge of a
       cycle is only the modulated part.
     - pfdcp bench spur_frac_dbc at every corner with the offset on, and under mismatch at
       slow (row frac_ref_spur).
     - open: the pump offset is not built (tsuqa:spec:frac_ref_spur, listed as not
       built).
   * - DR-38
     - major (lock at a mode change)
     - Switching the offset moves the loop's phase by t_off, and vcp steps by 162 to
       247 mV before the loop follows, so leaving fractional mode puts vcp above vr_hi at
       tt and fast and drops lock.
     - Step the offset in or out in steps of at most 20 mV on vcp, or mask lo and hi
       while it changes.
     - cocotb: integer to fractional and back, and a new K, while locked, at every corner
       fit, with no lol (row logic_frac_cases).
     - open: the offset and the mode change are not built (listed with
       tsuqa:spec:logic_frac_cases).
   * - DR-39
     - major (timing, latent miscount)
     - At 228.57 MHz and 6.24 GHz the modulator's shortest div periods are 3.13 to
       3.53 ns, and div rises on the ck edge that reloads P, so the modulator's output
       must settle within about 3.1 ns less its clock insertion. Constrained at the mean
       period, an unpipelined MASH could load a stale P or S unseen by the flow.
     - Constrain div at its shortest period with pcnt's ck-to-div delay as source
       latency, and drive P, S and j straight from flops after one pipeline stage.
     - divfrac bench: the set-up margin of P, S and j at the ck edge that loads them, at
       every corner (row divfrac_setup); the flow's setup slack on the div clock.
     - partly: P, S and j, moved 0.8 ns after div rises, are set up 2980, 2598 and
       3069 ps ahead of the ck edge that loads them at tt, slow and fast (divfrac bench,
       ``signoff sim`` at each corner on b970db5). divck and the flow's constraint on the
       div clock come with the modulator's RTL and are not built (listed with
       tsuqa:spec:logic_frac_cases).
   * - DR-40
     - minor (test coverage)
     - Found while building the divfrac bench: at K = 3/4 of 2^20 the modulator's word
       4 (M0 + K / 2^20) is a whole number of quarter periods, so from reset the code
       stays at 4 M0 + 3 for the first 229 reference cycles and only the dither moves it.
       The planned fracloop run (32 cycles at M0 = 15, K = 3/4) would see j = 3 in every
       cycle and never exercise the modulator.
     - The divfrac bench takes its codes from cycle 121212 of the twin's sequence, where
       the code changes every period and every j occurs. The fracloop run needs a word
       with a fraction in quarter periods, or a start from a later modulator state.
     - divfrac bench's code table (benches/divfrac_codes.txt, written by tsuqa/mash.py).
     - open for the fractional loop bench, which is not built.
   * - DR-41
     - major (bandwidth)
     - The model took the pump's DC current, 25 % under its gain in lock. Trimmed cold
       and run hot, tt reached 6.98 MHz.
     - Charge slope in lock, K0_X16 = 150.
     - hold rows
     - fixed, 3.49 to 5.23 MHz (CI run of da406ba)
