Phase-domain model
==================

The model treats the loop as a linear system in phase and takes every number it uses
from short simulations of the blocks at the corner. The model bench
(``python3 -m model.bench``, bench ``model`` in signoff/tsuqa.toml) runs those
simulations through the corner's $SIGNOFF_HEADER and $SIGNOFF_NETLIST, writes the
corner parameter file ``params.json`` into its run folder and prints the bandwidth,
peaking and jitter rows. qdiv is simulated from its finger-merged extraction in every
deck that holds it (the oscillator decks and the chain), and the other blocks from their
schematics.

Loop equations
--------------

The open loop is

.. math::

   G(s) = \frac{I_{cp}\, Z(s)\, K_{vco}\, e^{-s (T_{ref}/2 + t_{div})}}{N s}

with N = 2M, Z(s) the filter's transimpedance from the pump to vctrl, Kvco the local
slope (Hz/V) of the band's tuning curve where it crosses 6.4 GHz, and t_div the delay
of the divider chain. Z(s) is built from R1, C1, C2, R3 and C3 as measured at the
corner, with the varactor's capacitance at vctrl added to C3.

Icp is the pump's gain in lock: the charge that the PFD and pump deliver per unit of
edge offset at the PFD inputs, at the trimmed code and at the lock point's vctrl. It is
about 1.3 times the pump's DC current (icp_lock_ratio_code20 at code 20 and vr_mid,
1.35, 1.28 and 1.35 at tt, slow and fast in the model bench of the clean-clone ``.ci/run`` of 5fcec45). The
difference of up's and dn's widths grows about 1.4 ps per ps of offset (over +-30 ps at
tt, code 19, vcp at 0.6 V), because the reset ends later after a late dn than after a
late up, and the pump delivers about 0.95 of its DC current over pulses of about
120 ps. The gain runs measure the product directly. vcp is held through 1 ohm at vr_lo,
vr_mid and vr_hi, the pump is set to codes 8, 20 and 31, which span the codes that the
trim picks, and the feedback edge comes 0, 15 and 30 ps after the reference edge at the
source, one reference cycle each. A parabola
through each run's three charges gives the slope where the charge crosses zero, which
is where the loop sits. The slope per unit of (code + 1) is linear between the codes
and held beyond them, and linear between the levels. The DC current of each code
is kept for the cold-start plant, whose charge is the on-time times that current.

The pump code comes from the trim rule of the control logic,
code = round(K0_X16 M P / (16 dcount)) - 1 clipped to 0..31, where dcount is the
difference of the two fcnt counts over W_K reference cycles with vctrl forced to vr_lo
and vr_hi. The model rounds in the logic's integer steps. K0_X16 and W_K are read from
rtl/ctrl_pkg.sv (or from the folder named in TSUQA_RTL), and the bench fails if that
file or either name is missing. The counts are taken from the band's tuning curve at
the ladder levels that the bias block makes at the corner.

A band counts as choosable when 6.4 GHz lies between its frequencies at vr_lo and
vr_hi, which is the reach test of the calibration. The bandwidth rows are the least
and greatest closed-loop -3 dB bandwidth and the greatest peaking over every
choosable band and M = 14, 15 and 16. The nominal band (the choosable band nearest
6.4 GHz at vr_mid) is also run with the trimmed gain at x0.8 and x1.25, the budget of
the trim's own errors (rows spread_bw_low, spread_bw_high and spread_peaking).

Drift after the trim
--------------------

The code is trimmed once, at the temperature of the calibration, and the tuning curves
then drift by up to 40 MHz at a fixed vctrl and band over -40 to 105 C. The loop
follows by moving its lock point, so it runs on the local Kvco at the new point with the
code it was given. The drift rows (drift_bw_low, drift_bw_high and drift_peaking) keep
each choosable band's trimmed code and move its curve 40 MHz up and 40 MHz down, at
M = 14, 15 and 16 and at gain x0.8, x1 and x1.25. The nominal band's lock points and
slopes are listed under Trim target below.

A shift that takes the lock point outside vwin's window (vr_lo to vr_hi) does not leave
a locked loop, because vwin sets lol there and the logic calibrates again. Such a case
is counted in drift_relock_cases and not run as a loop. The bench prints drift_cases,
the loops that were run, and the rows fail if there are none. At fast the nominal
band (7) has only 35 MHz of room above 6.4 GHz at vr_hi, so its curve moved 40 MHz down
is such a case, as is the other choosable band moved 40 MHz up at every corner.

Codes held over temperature
---------------------------

A part is calibrated once, at whatever temperature it starts at, and then runs anywhere
in -40 to 105 C on that band and code. The hold rows (hold_bw_low, hold_bw_high and
hold_peaking) run the two extreme cases at each corner's process, supply and passives.
At each end of the temperature range the bench has the tuning curves of the bands
about the choosable ones (two either side), the ladder, the filter, the varactor's
capacitance at vr_mid and the pump's gain table. Where the corner itself sits at an end
(slow at 105 C, fast at -40 C), its own runs serve for that end. Every band that reaches
6.4 GHz at one end is trimmed there for M = 14, 15 and 16 and run at the other end on
that end's curve, filter and pump gain, at gain x1. The divider's delay is the corner's
own at both ends. A band whose lock point at the other end lies outside vwin's window
drops lock and calibrates again, so it is counted in hold_relock_cases and not run. The
bench stops if a band at the edge of those run reaches 6.4 GHz, because a band beyond
it might too. Each run case is written to ``hold_cases.txt`` in the run folder.

The loop runs fastest when it is trimmed cold and runs hot on a band whose lock point
climbs the varactor's curve. At tt band 9 locks at 0.642 V at 27 C and at 0.683 V at
105 C, where the local Kvco is 328 MHz/V against 295 MHz/V at -40 C, and the pump's gain
at a given code is about 14 % above its gain at -40 C (the model bench of the clean-clone ``.ci/run`` of da406ba).

Trim target
-----------

The trim reads the oscillator gain as the chord between vr_lo and vr_hi, while the
loop runs on the local slope at its lock point. The varactor's C-V step puts the
steepest slope near the middle of the range, where the nominal band locks, and the
drift moves the lock point into the flatter parts on either side. We keep the chord,
because it lies inside the range of local slopes that the drift visits. The nominal
band's figures below are from the parameter files of the model bench of the clean-clone ``.ci/run`` of 5fcec45 (schematic
blocks with qdiv's extraction).

.. list-table::
   :header-rows: 1
   :widths: 16 12 18 18 18 18

   * - Corner
     - Band
     - Chord, MHz/V
     - Local at lock, MHz/V
     - Curve 40 MHz down, MHz/V
     - Curve 40 MHz up, MHz/V
   * - tt
     - 9
     - 285
     - 321 (0.642 V)
     - 272 (0.775 V)
     - 290 (0.515 V)
   * - slow
     - 9
     - 348
     - 396 (0.598 V)
     - 307 (0.708 V)
     - 377 (0.496 V)
   * - fast
     - 7
     - 252
     - 275 (0.716 V)
     - outside the window
     - 277 (0.573 V)

A gain measured over half the step (vr_mid to the level on the target's side) follows
the local slope at the calibration instead, and the drifted loop then ends further from
its target (Design failures, model bench).

K0 is set in sixteenths (K0_X16), because a whole step of K0 moves the loop gain by
11 %. The pump's own step is 5.9 to 9.1 % at the trimmed codes (10 to 16), so the
bandwidth moves in jumps as K0 rises. K0_X16 = 150 (K0 = 9.375) lies in 147 to 152,
the range over which every bandwidth, spread, hold and peaking row holds at tt, slow and
fast. The trimmed codes are the same at 150 and 151, while at 149 a hold case's code at
fast moves and at 148 a nominal code at fast. At 150 the highest loops keep 0.9 % to
6 MHz (drift_bw_high at tt, 5.95 MHz) and the lowest 6.4 % to 3 MHz (bw_low at tt,
3.19 MHz). tt's codes do not move from 147 to 154, so K0 can't buy tt more room at the
top: at 146 bw_low at tt falls to 2.97 MHz, and at 153 a code at slow steps up and takes
spread_bw_high there to 6.20 MHz.

A trim rule can be tried on saved parameter files without running the decks again.
``python3 -m model.trimscan`` takes the files and one or more values of K0_X16, applies
the logic's rule (or ``--rule half``, the gain over half the step, or ``--ends-x16``, a
K0 of its own for a target in the outer quarters of the span) and prints the bw, spread
and drift figures of each corner. With ``--hold`` it adds the hold rows of the logic's
rule, and with ``--floor`` the drifted loop's bandwidth when the pump gain is set
freely to put spread_bw_high at 6 MHz. The figures of this section come from it on the
parameter files of the model bench of the clean-clone ``.ci/run`` of 5fcec45::

    python3 -m model.trimscan build/signoff/tsuqa/spec/model/*/params.json --k0-x16 146 147 148 149 150 151 152 153 154 --hold --floor

Note that no trim rule meets drift_bw_low at slow. The nominal band at gain x1.25 on
its own lock point (spread_bw_high) and at gain x0.8 with its curve moved 40 MHz down
share one code, and their local slopes differ by 1.29 at slow and 1.18 at tt. Even with
a pump gain set freely, the gain that puts spread_bw_high at 6 MHz gives 2.79 MHz at
slow for the drifted case (3.06 MHz at tt and 3.53 MHz at fast). Meeting the drift
rows at slow needs a flatter local Kvco (the kvco_flat row).

The drift rows move every corner's curve both ways, which is stricter than the
temperature range needs at the two ends. The slow corner is at 105 C, where the ss
curves are lowest, so its curve moved 40 MHz down stands for a temperature above the
range. With the upward shift alone, drift_bw_low at slow would be 3.17 MHz. The hold
rows run the two ends of the range on their own curves instead.

Block runs
----------

Every oscillator transient uses trap with a 2 ps maximum step. The runs go four at a
time.

.. list-table::
   :header-rows: 1
   :widths: 16 54 30

   * - Deck
     - What it runs
     - What the model takes
   * - pump_current
     - bias and pump, vcp held at vr_mid, an operating point for every code with up
       alone and with dn alone
     - the DC current per code (mean of up and dn), which the cold-start plant takes,
       and the ladder levels
   * - gain_T_cN
     - refbuf, PFD and pump at code N (8, 20, 31) and temperature T, vcp held through
       1 ohm at vr_lo, vr_mid and vr_hi in turn, the feedback 0, 15 and 30 ps after the
       reference at the source, at a 10 ps step
     - Icp of the loop equations, the charge slope in lock by code and vcp at each
       temperature run; the ladder levels at the other ends of the range
   * - lpf
     - two AC runs of the filter at 1 MHz (vctrl shorted, then open), and .noise at
       vctrl with the filter fed from a current
     - R1, C1, C2, R3, C3 (each with its node's wiring), noise of R1 and R3
   * - coarse0, coarse1
     - oscillator with qdiv, four buffers and the spine on the bias block's currents,
       one run a band, vctrl stepped to vr_lo, vr_mid and vr_hi
     - every band's frequency at the force levels
   * - fine0, fine1
     - the choosable bands, vctrl from 0.30 to 0.90 V in 50 mV steps
     - tuning curves and local Kvco
   * - isf
     - the nominal band at its 6.4 GHz vctrl, 20 charge kicks of 25 fC across the tank
       at phases spread over the cycle
     - the impulse sensitivity (rms and mean), the slews of the spine's far end and
       the feedback buffer
   * - push
     - the tail's reference current 5 % up and 5 % down
     - pushing (Hz per unit of relative tail current)
   * - vco_noise
     - operating point of the same circuit: tank impedance, .noise of the tank, of
       the coil's current, of the oscillator's supply current and of the varactor
       gates, and .noise at the spine's far end and the feedback buffer
     - tank noise current, flicker, the tail's relative noise, varactor bias noise,
       CML edge noise
   * - pump_noise_N
     - the pump with up and dn on, codes 0, 8, 16, 24 and 31
     - the pump's output current noise, interpolated between codes
   * - held_T_0, held_T_1, lpf_T, cvar_T
     - at each end of -40 to 105 C where the corner does not sit: the bands two either
       side of the choosable ones from 0.30 to 0.90 V, the filter's AC runs, and the
       varactor's capacitance at vr_mid on the nominal band
     - the curves, filter and C3 of the hold rows at that temperature
   * - pfd_first, pfd_lock
     - refbuf, PFD, pump and filter with the feedback edge placed on the reference
       edge at the PFD
     - on-time of up and dn in lock
   * - chain
     - the oscillator driving pre23, c2c and the counters at M = 14
     - the divider chain's delay
   * - snap_pfd, snap_chain
     - the PFD and divider runs held at their state when each node on an edge's path
       crosses its mid-level, one node at a time
     - each path node's charging current and short-circuit noise current
   * - force, powerup, widedet
     - the decks of the force, powerup and widedet benches as they stand in
       signoff/tsuqa.toml, on this corner's cells; widedet's without its fixed offsets
       and falling sweeps
     - the force's settling times and C1's node at the release, the tail current's
       error after pd falls (wake_tail.txt), widedet's trip points; for the plant of
       the cold starts only

Each figure of the bench names the deck behind it in the bench's log, and each deck
prints its CPU seconds (cpu_NAME_s, with cpu_s for the sum).

Random jitter
-------------

Jitter is an estimate from .noise and the oscillator's impulse sensitivity. ngspice
has no periodic noise analysis, so every source is taken at an operating point and
carried to the output through a sensitivity. Each source's phase noise is shaped by
the closed loop and integrated from 10 kHz to 100 MHz. The reference source is taken
as noiseless.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Line
     - How it is estimated
   * - rj_osc_devices_ps
     - The tank's white noise current (.noise of the tank voltage near 6.4 GHz over the
       tank impedance) through the rms of the impulse sensitivity, and the flicker of
       the coil current at low frequency through its mean, both shaped by 1 / (1 + G).
       The devices are taken at the balanced operating point, not over the cycle.
   * - rj_tail_ps
     - The oscillator's supply current noise relative to its DC current, times the
       measured pushing, shaped by 1 / (1 + G).
   * - rj_control_ps
     - R3's noise at vctrl, and a quarter of the noise of the two varactor gate nodes
       (each side's gate moves the frequency by Kvco / 2), through 2 pi Kvco / s.
   * - rj_pump_bias_ps
     - The pump's output noise with up and dn on, times the on-time share for its
       level at 100 MHz and the square of that share for the slower rest, through
       Z 2 pi Kvco / s.
   * - rj_filter_r1_ps
     - R1's noise at vctrl through 2 pi Kvco / s.
   * - rj_refbuf_pfd_div_ps
     - The edges of refbuf, the PFD and the divider, sampled at the reference rate and
       shaped like reference noise, N G / (1 + G). The feedback buffer is a CML stage
       and is taken like the spine buffers below. For the CMOS and TSPC stages every
       node on the edge's path (refbuf to up, the PFD's div input to dn, pre23's output
       to div) is held at its state when it crosses, through a noiseless 1 ohm. The
       noise across that resistor is the short-circuit noise current S_i of the devices
       on the node, and the current through it is the charging current I. A node
       reaches its mid-level tau = swing / (2 slew) after it starts to move, and its
       crossing moves by sqrt(S_i tau / 2) / I. Nothing restores the node during that
       time in this estimate, so it leans high for nodes with a strong load. c2c's coupled gate (g) is
       left out, because a held operating point shows no current through its coupling
       capacitor.
   * - rj_qdiv_spine_ps
     - The noise of qdiv, the spine buffer and the spine at the far end over the slew
       there, sampled at 3.2 GHz and not shaped by the loop.

The bench prints each line and rj_ps, their root sum square. The lines are worked out
for the nominal band at every M, and the M with the largest sum is printed.

The phase noise plot is made from the run folder of the worst corner::

    python3 -m model.plot build/signoff/tsuqa.sim.model/spec/model/slow doc/plots/phase_noise_slow.png

Parameter file
--------------

``params.json`` is read by the plant of the cocotb bench, which ignores keys it does
not know.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Key
     - Contents
   * - corner, vdd, temp, source
     - the corner, its supply and temperature (C) and the runs that made the file
   * - vr, vwin
     - the ladder levels vr_lo, vr_mid and vr_hi at the pump deck's operating point, V
   * - bands
     - 16 entries by band code, each with vctrl points (V) and settled frequencies (Hz):
       three points at the force levels, or 13 for a choosable band
   * - icp_a, icp_up_a, icp_dn_a
     - the pump's DC current per code 0..31, A
   * - pump_gain
     - the charge slope in lock: codes, v (the vcp levels, V) and a (A, a row a code)
   * - ends
     - one entry for each end of -40 to 105 C that the corner does not sit at: temp, vr,
       bands (by band code, the bands run there), lpf (with the varactor in c3),
       c_varactor_f, t_div_s and pump_gain
   * - lpf
     - r1, c1, c2, r3 and c3, with the varactor's capacitance in c3; c3_filter_f holds
       the filter's own C3
   * - t_bias_s
     - bias settling after reset (1 us, the calibration's first step)
   * - force
     - tau_s, the time constant of vcp, C1's node and vctrl after each force step
       (powerup, lo, hi, mid), and c1_release_v, C1's node from vr_mid at the release
   * - wake
     - t_s and tail_err_pct, the tail current's error every 50 ns for 3 us after pd
       falls, and push_hz_per_pct, the pushing per % of tail current
   * - wide_s, wide_max_s
     - widedet's trip point and its largest value, s
   * - t_div_s, t_on_s, push_hz, c_varactor_f, isf_rms_rad_per_c, isf_dc_rad_per_c
     - the divider delay, the PFD on-time, pushing, the varactor's capacitance and the
       impulse sensitivity

Results
-------

These figures come from the model bench in the clean-clone ``.ci/run`` of 5fcec45 (empty
HOME), with qdiv's finger-merged extraction and the other blocks' schematics,
K0_X16 = 150 and W_K = 512. Each corner has two choosable bands. Bandwidth and peaking
are over those bands and M = 14, 15 and 16 on the pump's gain in lock, the gain spread
is on the nominal band, and the jitter lines are for the worst M. Random jitter is an
estimate from .noise and the ISF.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt
     - slow
     - fast
   * - bandwidth, MHz
     - 3.19 to 4.60
     - 3.36 to 4.60
     - 3.59 to 4.25
   * - peaking, dB
     - 1.160
     - 0.985
     - 1.257
   * - phase margin, deg
     - 63.2
     - 61.8
     - 64.5
   * - bandwidth at gain x0.8 to x1.25, MHz
     - 3.55 to 5.93
     - 3.46 to 5.86
     - 3.31 to 5.49
   * - peaking over gain x0.8 to x1.25, dB
     - 1.096
     - 0.969
     - 1.327
   * - bandwidth with the curve moved +-40 MHz, gain x0.8 to x1.25, MHz
     - 3.03 to 5.95
     - 2.72 to 5.68
     - 3.21 to 5.73
   * - peaking with the curve moved +-40 MHz, dB
     - 1.201
     - 1.118
     - 1.350
   * - drift loops run, and shifts that leave the window
     - 27, 3
     - 27, 3
     - 18, 6
   * - bandwidth trimmed at one end of -40 to 105 C and run at the other, MHz
     - 3.73 to 5.23
     - 3.49 to 4.95
     - 4.42 to 4.57
   * - peaking of those loops, dB
     - 1.067
     - 0.977
     - 1.148
   * - hold loops run, and those that relock on another band
     - 12, 0
     - 6, 6
     - 6, 3
   * - pump gain in lock over its DC current, code 20
     - 1.35
     - 1.28
     - 1.35
   * - nominal band
     - 9
     - 9
     - 7
   * - trim codes at M = 14, 15, 16
     - 12, 13, 14
     - 10, 11, 12
     - 13, 14, 15
   * - local Kvco at lock, MHz/V
     - 321
     - 396
     - 275
   * - pushing, MHz per %
     - -2.07
     - -0.20
     - -2.86
   * - oscillator devices, ps
     - 0.077
     - 0.124
     - 0.065
   * - tail current, ps
     - 0.165
     - 0.017
     - 0.218
   * - control node, ps
     - 0.073
     - 0.110
     - 0.053
   * - pump and bias, ps
     - 0.078
     - 0.122
     - 0.054
   * - filter R1, ps
     - 0.067
     - 0.099
     - 0.049
   * - refbuf, PFD and dividers, ps
     - 0.177
     - 0.603
     - 0.103
   * - qdiv and spine buffers, ps
     - 0.054
     - 0.116
     - 0.070
   * - rj_ps (root sum square)
     - 0.289
     - 0.655
     - 0.274
   * - worst M
     - 16
     - 16
     - 16
   * - lock time, us
     - 13.74
     - 13.74
     - 13.74
   * - locked vctrl, V
     - 0.642
     - 0.598
     - 0.716
   * - CPU seconds of the ngspice runs
     - 2199
     - 1674
     - 1734

The divider's edges lead at slow, most of it from c2c's first node (x), which swings
slowly on a small current there, and slow is the worst corner at 0.65 ps. At fast the
tail current's noise through the pushing leads, and at typical it comes second to the
divider's edges. At slow the oscillator is limited by its supply and its pushing is
near zero, so the tail adds almost nothing. The peaking over the gain spread and the
drift is highest at fast, 1.327 and 1.350 dB against the 1.5 dB limit, because the bcs
passives put the filter's zero nearest the crossover there. The plot
doc/plots/phase_noise_slow.png shows the split at slow (same run).

drift_bw_low is missed at slow, 2.72 MHz, by the nominal band at gain x0.8 with its
curve moved 40 MHz down (section Trim target). At tt the same loop gives 3.03 MHz.

Lock time and locked vctrl
--------------------------

The bench hands its parameter file to model/coldstart.py, which runs the control
logic around the plant for M = 14, 15 and 16. The plant's force, wake and wide flag
come from the force, powerup and widedet decks run in the bench's own folder, so the
cold starts follow the circuit at this corner. Without them (a deck that is not in
the configuration, or no wake table) there is no cold start, a note says why, and the
lock rows get no figure and fail. It prints lock_time_us (the longest of
the three) and the least and greatest locked vctrl. Where a mode does not lock, those
figures are left out and the rows fail.
