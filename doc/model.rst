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

The pump code comes from the trim rule of the control logic,
code = round(K0 M P / dcount) - 1 clipped to 0..31, where dcount is the difference of
the two fcnt counts over W_K reference cycles with vctrl forced to vr_lo and vr_hi.
K0 and W_K are read from rtl/ctrl_pkg.sv (or from the folder named in TSUQA_RTL),
and the bench fails if that file or either name is missing. The counts are taken from the band's tuning curve at the ladder
levels that the bias block makes at the corner.

A band counts as choosable when 6.4 GHz lies between its frequencies at vr_lo and
vr_hi, which is the reach test of the calibration. The bandwidth rows are the least
and greatest closed-loop -3 dB bandwidth and the greatest peaking over every
choosable band and M = 14, 15 and 16. The nominal band (the choosable band nearest
6.4 GHz at vr_mid) is also run with the trimmed gain at x0.8 and x1.25, the budget of
the trim's own errors (rows spread_bw_low, spread_bw_high and spread_peaking).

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
     - Icp per code (mean of up and dn), the ladder levels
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
   * - corner, vdd, source
     - the corner, its supply and the runs that made the file
   * - vr, vwin
     - the ladder levels vr_lo, vr_mid and vr_hi at the pump deck's operating point, V
   * - bands
     - 16 entries by band code, each with vctrl points (V) and settled frequencies (Hz):
       three points at the force levels, or 13 for a choosable band
   * - icp_a, icp_up_a, icp_dn_a
     - the pump's current per code 0..31, A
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

These figures come from the model bench in the clean-clone CI run of fe50d49 (empty
HOME), with qdiv's finger-merged extraction and the other blocks' schematics, K0 = 12
and W_K = 512. Each corner has two choosable bands. Bandwidth and peaking are over
those bands and M = 14, 15 and 16, the gain spread is on the nominal band, and the
jitter lines are for the worst M. Random jitter is an estimate from .noise and the ISF.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt
     - slow
     - fast
   * - bandwidth, MHz
     - 3.04 to 4.14
     - 3.30 to 4.45
     - 3.44 to 4.00
   * - peaking, dB
     - 1.20
     - 1.00
     - 1.29
   * - phase margin, deg
     - 64.3
     - 62.3
     - 64.8
   * - bandwidth at gain x0.8 to x1.25, MHz
     - 3.14 to 5.35
     - 3.42 to 5.69
     - 3.02 to 5.18
   * - peaking over gain x0.8 to x1.25, dB
     - 1.180
     - 0.983
     - 1.401
   * - nominal band
     - 9
     - 9
     - 7
   * - trim codes at M = 14, 15, 16
     - 16, 17, 18
     - 14, 15, 16
     - 17, 18, 20
   * - local Kvco at lock, MHz/V
     - 321
     - 396
     - 275
   * - pushing, MHz per %
     - -2.07
     - -0.20
     - -2.86
   * - oscillator devices, ps
     - 0.080
     - 0.126
     - 0.067
   * - tail current, ps
     - 0.177
     - 0.018
     - 0.231
   * - control node, ps
     - 0.077
     - 0.111
     - 0.055
   * - pump and bias, ps
     - 0.091
     - 0.142
     - 0.063
   * - filter R1, ps
     - 0.071
     - 0.101
     - 0.051
   * - refbuf, PFD and dividers, ps
     - 0.168
     - 0.592
     - 0.096
   * - qdiv and spine buffers, ps
     - 0.054
     - 0.116
     - 0.070
   * - rj_ps (root sum square)
     - 0.297
     - 0.650
     - 0.286
   * - worst M
     - 16
     - 16
     - 15
   * - lock time, us
     - 13.74
     - 13.74
     - 13.74
   * - locked vctrl, V
     - 0.642
     - 0.598
     - 0.716
   * - CPU seconds of the ngspice runs
     - 686
     - 672
     - 710

The divider's edges lead at slow, most of it from c2c's first node (x), which swings
slowly on a small current there, and slow is the worst corner at 0.65 ps. At typical
and fast the tail current's noise through the pushing leads. At slow the oscillator is
limited by its supply and its pushing is near zero, so the tail adds almost nothing.
The peaking at gain x1.25 is highest at fast, 1.401 dB against the 1.5 dB limit, because
the bcs passives put the filter's zero nearest the crossover there. The plot
doc/plots/phase_noise_slow.png shows the split at slow.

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
