Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working
concrete cases by hand calculation. A second review of the plan added the cases DR-9 to
DR-11, and a review of the first whole transistor loop added DR-12 to DR-17. The table keeps each finding with its failing case, its severity, the fix (or the
reason for none), the test or run that covers it and its status now. A status names
what was run; "open" means the fix or its covering test is not built yet, and every open
item stands in signoff/pending.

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
       (about 20 f_c), C3 counting the varactor.
     - loop bench: pm_deg, peaking_db, fc_mhz and f3db_mhz computed from the filter's
       own AC response with the Kvco and Icp measured in the same run. The model's sweep
       over gain x0.8 to x1.25 and M = 14 to 16 is not built.
     - circuit fixed; model sweep open
   * - DR-2
     - blocker
     - A beta-multiplier pump current makes Icp R1 vary x0.6 to x1.56 over corners, so
       the trimmed bandwidth misses at slow and fast.
     - bias makes ib_cp = k vdd / R_ref with R_ref six units of the same rppd (w = 1 um,
       l = 6.7 um) as R1, and the pump has a 5-bit code.
     - pfdcp bench prints icp_r1_v and icp_ua at code 24 at every corner. Model
       bandwidth rows are not built.
     - circuit fixed; model rows open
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
     - fixed; lock_tt met (2.10 ps at typical after 45 cycles from 130 ps)
   * - DR-5
     - blocker
     - A frequency-only lock detector passes a loop that slips once every 3.2 us with
       vctrl at the rail.
     - vwin compares vcp with vr_lo and vr_hi with hysteresis; lock needs vcp inside and
       four windows within one count, and a slip sets lol.
     - vwin is built and runs in the loop deck. The lock detector and its cocotb sweep
       are not built.
     - open (logic)
   * - DR-6
     - major
     - The binary band search keeps the highest fast code, so the loop can lock at
       vctrl 0.19 to 0.25 V.
     - Keep the trial counts and take the nearer of the last two codes; count 0000 when
       it is the result; rows vctrl_low and vctrl_high.
     - cocotb sweep across two band steps, model rows vctrl_low and vctrl_high: not built.
     - open (logic, model)
   * - DR-7
     - major
     - A varactor with its gate at vctrl makes Kvco negative, and a flat tank divides by
       zero in the trim.
     - Varactor gates on the tank side with their other terminal at vctrl, so frequency
       rises with vctrl. The gain window and the divide-free trim are logic.
     - osc bench prints kvco_min_mhz_v, positive at every corner. cocotb cases with
       Kvco 0, -200 and +600 MHz/V: not built.
     - circuit fixed; logic open
   * - DR-8
     - major
     - Typical coverage of 5.95 to 6.85 GHz misses 6.24 to 6.56 GHz at +-10 % C.
     - Coverage at typical of at least 5.85 to 6.95 GHz, bands of at least 100 MHz.
     - osc bench at tt, slow and fast (osc_low, osc_high, osc_overlap) and
       span_min_mhz.
     - coverage met; span_min_mhz is 87.7 MHz at fast, under the 100 MHz target (open)
   * - DR-9
     - major
     - A calibration that ends near the edge of the window leaves little control range
       for temperature drift after lock, so the loop can leave the window as the die
       warms and lol opens the loop under a running PHY.
     - Budget the drift over the full temperature range, accept only bands with that
       margin, and add a run that calibrates cold and ends hot.
     - osc bench figure drift_mhz (band 7, vctrl 0.6 V, -40 to 105 C on the bias
       block's currents): +37.6 MHz at tt, +11.0 MHz at slow and +53.1 MHz at fast, or
       up to about 0.25 V of control range, upwards with temperature. Band acceptance
       and the cold-to-hot run are logic and model work.
     - open (listed)
   * - DR-10
     - major
     - Summing gated fcnt windows sums their one-count errors, so a locked loop can read
       as unlocked or slip.
     - Keep the gate open, read a settled snapshot of fcnt captured in its own clock
       domain, and judge lock and slips from differences to the first snapshot; bench
       fcnt across all gate phases.
     - fcnt is built with a synchronised gate and runs in the loop deck. It also loses
       its count after 10 us at 105 C, because its TSPC stages are dynamic. The snapshot
       scheme, the static upper stages and the lock detector are not built.
     - open (listed)
   * - DR-11
     - major
     - The trim code K0 M / dcount omits P, so the loop gain is 14 % high at M = 14 and
       15 and the bandwidth reaches about 6.3 MHz.
     - code = round(K0 M P / dcount) - 1, and the logic bench checks that the trimmed
       Icp Kvco / N is equal for M = 14, 15 and 16.
     - logic and its bench: not built.
     - open (listed)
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
     - fixed at tt and fast; 3.18 MHz at slow, where the amplitude still grows between
       5 and 8 ns (open, listed)
   * - DR-13
     - major
     - The tail mirrored the beta multiplier, 40 to 67 uA over temperature, and the
       frequency moves about -4.8 MHz per uA, so about -100 MHz over temperature.
     - ib_vco comes from the vdd / R_ref branch: 51.8 uA at typical, flat within
       +-1.6 % from -40 to 105 C (bias operating point). The osc bench runs on the bias
       block's currents. With the varactor gates at vdd the AM-to-FM conversion fell.
     - osc bench figures pushing_mhz_pct (tail reference +-5 %) and drift_mhz:
       -1.78 MHz/% and +3.3 MHz at tt, +0.05 and -42.2 at slow, -2.34 and +28.0 at fast.
     - fixed at tt and fast; drift at slow 2.2 MHz over the +-40 MHz target (open,
       listed)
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
       (count_err 0); mc settling at slow is listed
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
     - The whole transistor run at typical; at slow and fast the settling run (the
       transistor refbuf, PFD, pump, filter and vwin with an oscillator and divider
       fitted to the same bench's force runs) gives the lock rows, and ten reference
       cycles on transistors from the same start give count_err and wrong_sign_cycles.
       KLU can't be used, because it refuses the node holds of the runs' .ic lines;
       the 2 ps step is not taken.
     - loop bench: cpu_s and each run's CPU seconds, count_err, wrong_sign_cycles.
     - fixed; the model comparison of the short run is not built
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
