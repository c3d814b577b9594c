tsuqa datasheet
===============

tsuqa is a 6.4 GHz integer-N clock synthesizer with a four-phase 3.2 GHz CML output. It
is the clock source of the PHY of a wide stacked-memory interface on an accelerator die,
and it drives the PHY's lane clock spine with I and Q and their complements. It is built
in IHP SG13G2 on the PDK's sg13_lv transistors, rppd and rsil resistors and cap_cmim
capacitors, and it works from a 1.2 V supply within 5 % over -40 to 105 C.

The reference is 200, 213.3 or 228.6 MHz. A CML quadrature divide-by-2 on the 6.4 GHz
oscillator gives the four output phases and also starts the feedback divider, a 2/3
prescaler with pulse and swallow counters (M = 2P + S). The oscillator therefore runs at
N = 2M times the reference:

============  ==  =====  ==  ========  ==========
f_ref (MHz)   M   P, S   N   f_vco     f_out
============  ==  =====  ==  ========  ==========
200.0         16  8, 0   32  6.4 GHz   3.2 GHz
213.3         15  7, 1   30  6.4 GHz   3.2 GHz
228.6         14  7, 0   28  6.4 GHz   3.2 GHz
============  ==  =====  ==  ========  ==========

The loop is a tri-state PFD and a cascode charge pump into a third-order passive filter,
and a complementary LC oscillator with a 16-band capacitor bank. The ctrl logic, clocked
at f_ref / 2 from the core, starts the loop by itself. It picks the band by counting,
measures the oscillator's gain and trims the pump current so that the closed-loop
bandwidth falls in 3 to 6 MHz for every M, then releases the loop and reports lock on
the locked pin. A calibration that cannot succeed is reported on the cal_fail pin.

The figures below are held at the three corners of the sign-off:

=======  =======  ======  ===========  ====================
Corner   Devices  Supply  Temperature  rppd, rsil, cap_cmim
=======  =======  ======  ===========  ====================
tt       tt       1.20 V  27 C         typical
slow     ss       1.14 V  105 C        wcs
fast     ff       1.26 V  -40 C        bcs
=======  =======  ======  ===========  ====================


Blocks
------

The analog core (subcircuit tsuqa_core) only wires the blocks below. Each block is one
hand-written subcircuit of the same name. The ctrl logic is synthesised apart from the
core and is joined to it by static CMOS levels.

.. list-table::
   :header-rows: 1
   :widths: 12 14 74

   * - Block
     - Instances
     - Function
   * - bias
     - Xbias
     - Beta multiplier with start-up, the pump reference I_u = k vdd / R (R an rppd
       matched to the filter's R1), swing-regulated tails for the CML stages, and the
       ladder that gives vr_lo, vr_mid and vr_hi at 0.31, 0.50 and 0.675 of vdd.
   * - refbuf
     - Xrefbuf
     - Reference input buffer and the static divide-by-2 that makes the logic's clk.
   * - pfd
     - Xpfd
     - Tri-state PFD with matched input stages on the reference and the feedback.
   * - widedet
     - Xwd
     - Flags a reference cycle whose up and dn rising edges are more than its trip point
       apart (wide), for the lock detector.
   * - cp
     - Xcp
     - Cascode charge pump, Icp = I_u (code + 1) with a 5-bit code. A unity buffer
       forces vcp and C1's node to one of the three ladder levels while frc is high.
   * - lpf
     - Xlpf
     - Third-order passive filter (R1 and C1 with C2 at vcp, R3 and C3 to vctrl).
   * - vwin
     - Xvwin
     - Window comparator of vcp against vr_lo and vr_hi (outputs lo and hi).
   * - vco, coil
     - Xvco, Xcoil
     - Complementary cross-coupled LC oscillator with a two-section inversion-mode
       varactor and a 4-bit cap_cmim bank. The coil is a pi model outside the block.
   * - qdiv
     - Xqdiv
     - Quadrature divide-by-2 of two CML latches with rsil loads. It is the drawn block.
   * - cmlbuf
     - Xbufi, Xbufq, Xbuffb, Xbufdum
     - CML buffers: two drive the spine (I and Q), one feeds the prescaler from I, and a
       dummy on Q matches its load.
   * - pre23
     - Xpre
     - Tail-less source-coupled 2/3 prescaler, its OR gate merged into the first
       flip-flop.
   * - c2c
     - Xc2c
     - CML to CMOS converter, the clock of the counters.
   * - pcnt, scnt
     - Xpcnt, Xscnt
     - TSPC pulse counter (P) and swallow counter (S), which drives the prescaler's
       modulus control mc.
   * - fcnt
     - Xfcnt
     - 14-bit ripple counter of the counter clock with a gate synchronised on its own
       clock, read by the logic for calibration and lock.
   * - ctrl
     - (logic)
     - Start-up sequencer, band search, gain measurement and trim, lock and loss-of-lock
       detection, register block.


Pins
----

The core's pins are listed in its port order, which the testbenches use. Every CMOS
level swings from vss to vdd. The core brings out no analog test pin. vcp and vctrl are
internal, and the loop is observed through the status and count registers.

.. list-table:: tsuqa_core
   :header-rows: 1
   :widths: 14 6 6 20 54

   * - Pin
     - Dir
     - Width
     - Domain
     - Level and use
   * - vdd, vss
     - in
     - 1, 1
     - analog supply
     - 1.2 V +-5 % and ground, shared by every block
   * - ref
     - in
     - 1
     - reference clock
     - Square wave from 0 to vdd. The testbenches drive it through 50 ohm with 50 ps
       edges.
   * - pd
     - in
     - 1
     - ctrl clock
     - Power-down, from ctrl. High switches every block off or holds it at a rail,
       except refbuf.
   * - b0 to b3
     - in
     - 4
     - ctrl clock
     - Oscillator band, from ctrl's band. A higher code is a lower frequency.
   * - icp0 to icp4
     - in
     - 5
     - ctrl clock
     - Pump code, from ctrl's icp
   * - frc
     - in
     - 1
     - ctrl clock
     - Force on (loop open, vcp and C1's node held at the selected level)
   * - fsel0, fsel1
     - in
     - 2
     - ctrl clock
     - Force level: 00 vr_mid, 01 vr_lo, 1x vr_hi
   * - p0 to p3, s0, s1
     - in
     - 4, 2
     - ctrl clock
     - Pulse and swallow counts, M = 2P + S
   * - gate, clr
     - in
     - 1, 1
     - ctrl clock
     - fcnt's gate and clear. The gate is synchronised inside fcnt.
   * - clk
     - out
     - 1
     - ctrl clock
     - f_ref / 2 (100 to 114.3 MHz), the clock of ctrl. It keeps running while pd is
       high.
   * - lo, hi
     - out
     - 1, 1
     - asynchronous
     - vcp below vr_lo, above vr_hi. Both rest low while pd is high.
   * - q0 to q13
     - out
     - 14
     - fcnt clock
     - fcnt's count, read by ctrl only while the gate is shut
   * - oip, oin
     - out
     - 2
     - lane clock
     - I phase, differential CML, 0 and 180 degrees
   * - oqp, oqn
     - out
     - 2
     - lane clock
     - Q phase, differential CML, 90 and 270 degrees
   * - wide
     - out
     - 1
     - asynchronous
     - High for a reference cycle whose up and dn edges were over widedet's trip point
       apart

Each output phase is specified into one spine line: 1.5 mm of 6 RC sections, 90 ohm and
300 fF in all, with 8 lane taps of 15 fF (tsuqa architecture, section 6). The rising
edges at the far end follow in the order oip, oqp, oin, oqn.

ctrl's bus is an 8-bit synchronous register bus in the clk domain. Every output is a
static level from a flop. In the flow each input and output may take up to 30 % of the
8.75 ns clock period outside the block.

.. list-table:: ctrl
   :header-rows: 1
   :widths: 14 6 6 20 54

   * - Pin
     - Dir
     - Width
     - Domain
     - Level and use
   * - clk
     - in
     - 1
     - ctrl clock
     - From the core's clk
   * - rst_n
     - in
     - 1
     - ctrl clock
     - Reset, active low, asserted asynchronously and released on the second clk edge.
       Writes on the two clk edges after rst_n rises are ignored.
   * - addr, wdata, we
     - in
     - 4, 8, 1
     - register bus
     - Address, write data and write enable, sampled on the rising clk edge
   * - rdata
     - out
     - 8
     - register bus
     - Read data, combinational from addr
   * - locked
     - out
     - 1
     - ctrl clock
     - Status bit locked, from the same flop that the status register reads
   * - cal_fail
     - out
     - 1
     - ctrl clock
     - Status bit cal_fail, from the same flop that the status register reads
   * - pd
     - out
     - 1
     - ctrl clock
     - To the core's pd, one clk cycle after the control register's pd bit
   * - band, icp, frc, fsel, p, s, gate, clr
     - out
     - 4, 5, 1, 2, 4, 2, 1, 1
     - ctrl clock
     - To the core pins of the same names
   * - lo, hi, wide
     - in
     - 1, 1, 1
     - asynchronous
     - From the core, each through a two-flop synchroniser
   * - q
     - in
     - 14
     - fcnt clock
     - From the core's q0 to q13, read twice with the gate shut

A PHY's reset sequencer can use locked and cal_fail directly, and it never sees a pin
that differs from its status bit.

Fractional mode will add two blocks to the feedback path (tsuqa architecture, section
10): the phase selector phsel between qdiv and the feedback buffer, in place of the dummy
buffer, and the step sequencer stepseq beside the counters, which drives its select from
the modulator's j. Both are built and simulated in benches of their own, and are not yet
in the core (see the results for frac_step; the divfrac bench, which drives the divider
chain through both on the modulator's codes, runs by ``make divfrac`` outside CI, and its
misses stand in signoff/pending). Their pins will be internal to the core:

.. list-table:: phsel
   :header-rows: 1
   :widths: 14 6 6 20 54

   * - Pin
     - Dir
     - Width
     - Domain
     - Level and use
   * - vdd, vss
     - in
     - 1, 1
     - analog supply
     - Shared with the core
   * - ip, in, qp, qn
     - in
     - 4
     - 3.2 GHz
     - qdiv's I and Q, differential CML. One small CML buffer on I and one on Q, so
       both phases see the same load.
   * - ib
     - in
     - 1
     - bias
     - 50 uA reference from bias (ib_sel)
   * - xr, yr
     - in
     - 1, 1
     - counter clock
     - Requested phase from stepseq, a Johnson code: 00 I, 10 Q, 11 Ib, 01 Qb. One step
       changes one bit and selects the next lagging phase. phsel retimes the request on
       the phases.
   * - outp, outn
     - out
     - 2
     - 3.2 GHz
     - Selected phase, differential CML, into the feedback buffer
   * - pd
     - in
     - 1
     - ctrl clock
     - Power-down. High takes every tail off and forces the request to I.

stepseq's pins are vdd, vss, ck and tc (the counters' clock and pcnt's terminal count),
j0 and j1 (the modulator's steps for the next reference cycle, loaded with P and S), xr
and yr out to phsel, and pd. phsel draws 6.47, 4.04 and 10.60 mW at tt, slow and fast,
and the feedback buffer behind it 4.93, 3.09 and 8.05 mW (phsel bench, ``signoff sim`` at
each corner on b970db5, schematic with qdiv extracted). The feedback and dummy buffers
that phsel replaces draw 10.07 mW together at tt (power table below).


Registers
---------

Addresses 13 to 15 read 0 and ignore writes. Unused bits read 0.

.. list-table::
   :header-rows: 1
   :widths: 7 12 8 8 10 55

   * - Addr
     - Name
     - Bits
     - Access
     - Reset
     - Meaning
   * - 0
     - control
     - 3:0
     - rw
     - 0x06
     - Bit 0 start (a pulse, reads 0), bit 1 auto (calibrate), bit 2 relock (restart
       after a loss of lock), bit 3 pd
   * - 1
     - m
     - 4:0
     - rw
     - 16
     - M, 8 to 31. A write below 8 is taken as 8.
   * - 2
     - band_ovr
     - 3:0
     - rw
     - 7
     - Band used when auto = 0
   * - 3
     - pump_ovr
     - 4:0
     - rw
     - 24
     - Pump code used when auto = 0
   * - 4
     - band
     - 3:0
     - r
     - 7
     - Band output
   * - 5
     - pump
     - 4:0
     - r
     - 24
     - Pump code output (icp)
   * - 6
     - status
     - 7:0
     - r
     - 0x00
     - Bit 0 locked, 1 lol, 2 cal_done, 3 cal_fail, 7:4 state
   * - 7
     - count_sel
     - 2:0
     - rw
     - 0
     - Count shown at 8 and 9: 0 to 3 band trials, 4 vr_lo count, 5 vr_hi count,
       6 dcount, 7 lock error
   * - 8
     - count_lo
     - 7:0
     - r
     - 0
     - Selected count, bits 7:0
   * - 9
     - count_hi
     - 5:0
     - r
     - 0
     - Selected count, bits 13:8
   * - 10
     - relocks
     - 2:0
     - r
     - 0
     - Bits 1:0 relocks used since the last start or since the lock last held for 1024
       lock windows, bit 2 margin_short
   * - 11
     - search
     - 3:0
     - r
     - 0
     - Band search result
   * - 12
     - losses
     - 7:0
     - r, write clears
     - 0
     - Losses of lock since reset or the last clear, stopping at 255. A write of any
       value clears it, and a start leaves it.

The state field reads 0 bias, 1 idle, 2 band search, 3 gain, 4 trim, 5 settle,
6 detect, 7 locked, 8 lost and 9 cal_fail.


Operation
---------

In the sequences below a reference cycle lasts 4.4 to 5.0 ns and a clk cycle 8.75 to
10 ns, from 228.6 down to 200 MHz. The times follow from the logic's cycle counts
(ctrl logic, sections Calibration and Lock detection), so they do not move with the
corner.

Start-up and force
~~~~~~~~~~~~~~~~~~

After reset the loop is open. frc is high, so the pump's buffer holds vcp and C1's node
at vr_mid, and band and pump take band_ovr and pump_ovr. The logic waits 128 clk cycles
(1.1 to 1.3 us) for the bias and then idles until start is written. Force is the state
of the loop whenever it is not released: through reset, the bias wait, idle, the band
search and gain measurement, cal_fail and power-down. While forced, vctrl must settle
within 1 mV of the selected level within 300 ns (force_settle).

A typical bring-up writes M to address 1, then 0x07 (start, auto and relock) to address
0, and waits for locked or cal_fail.

Calibration
~~~~~~~~~~~

fcnt counts P pulses a reference cycle at lock, so a window of W reference cycles has
the target count W P.

1. Band search. A binary search over the band from the top bit, four windows of 128
   reference cycles (0.56 to 0.64 us each) with vctrl on vr_mid, after a 40-clk wait
   for the force and 4 clk after each band change. Of the last fast and the last slow
   band, the one whose count is nearer to 128 P is taken. When every trial is slow,
   band 0 gets a window of its own. The result reads at address 11.
2. Gain measurement. vr_lo and then vr_hi are forced on the chosen band, each for 512
   reference cycles (2.24 to 2.56 us) after a 40-clk wait. dcount is the difference of
   the two counts. A dcount outside 3.5 P to 14 P (Kvco 100 to 400 MHz/V at 1.2 V) is
   cal_fail, and so is a zero or negative gain. If 512 P lies outside the two counts,
   the band is stepped once toward the target and measured again, which adds 6 us. At
   an end band, or when the second band misses as well, the result is cal_fail.
3. Trim. The pump code is round(150 M P / (16 dcount)) - 1, clipped to 0 to 31.
   This makes Icp Kvco / N the same for every M, and vdd cancels between the pump unit
   and the force step.
4. Release. The force is dropped and the pump takes over from vr_mid. The lock
   detector starts 100 clk cycles (0.88 to 1.0 us) later.

A band whose target count lies within the 40 MHz drift budget of either end of its
range is still used, because the band nearest the target at vr_mid already has the
most room. It sets margin_short (address 10, bit 2).

A cold start at 6.4 GHz takes 12.0, 12.9 and 13.7 us from reset to locked at M = 14,
15 and 16.

With auto = 0 a start skips the calibration. It releases the loop on band_ovr and
pump_ovr and runs the lock detector.

Lock and loss of lock
~~~~~~~~~~~~~~~~~~~~~

The detector clears fcnt once and keeps its gate open. Every 64 reference cycles the
gate is shut for three clk cycles, the count is read twice and the gate is opened again
without a clear. Each window counts 64 open reference cycles (0.28 to 0.32 us), and the
snapshot is compared with the first one plus 64 P for every window since.

A window is good when its error stays within 1 count of the error at its start, its two
reads agree, and lo, hi and wide were low at every clk edge of the window.

- locked = 1 after four good windows in a row.
- When lock does not come within 24 windows (7.4 to 8.4 us), lol is set.
- After lock, a snapshot error that moves more than P / 2 from its base (a cycle slip
  moves it by P), lo or hi going high, or two reads that disagree set lol = 1 and
  locked = 0. wide alone does not, because one reference or supply glitch can give a
  single wide cycle in a working loop.
- With relock = 1 the sequence restarts at the band search, twice at most. The next
  loss after that is cal_fail. Once a lock has held for 1024 windows (314 to 358 us)
  the relocks are given back, so losses minutes or hours apart each get both relocks,
  while a loop that keeps losing lock still runs out of them. With relock = 0 the logic
  stays lost (lol = 1, the loop still released) until the next start.
- Every loss of a held lock adds one to the losses register (address 12), which stops
  at 255 and is cleared only by reset or a write to it, so software can see losses
  that the relocks have absorbed.

The counts alone pass a frequency error of up to 977 ppm at P = 8 (6.25 MHz at 6.4 GHz)
over four windows. The phase criterion closes that gap. widedet raises wide for a
reference cycle whose up and dn rising edges are more than its trip point apart: 44.0
ps up-led and 42.0 ps dn-led at tt, and 33.8 to 54.1 ps over the corners and crossings
(widedet bench, schematic, on bb42154), more than the static phase error of a locked
loop. A loop that cannot correct its phase drifts through that band within the four
windows unless it was released within 60 ppm (0.38 MHz at 6.4 GHz, M = 16, 42 ps trip)
of the target. In the logic bench
a loop with a dead pump, released 1 to 37 MHz either side of the target, never showed
locked and reached cal_fail after two relocks at 58.4 to 58.9 us
(``signoff sim signoff/tsuqa.toml logic --corner tt`` on 62d0e00).

cal_fail
~~~~~~~~

cal_fail = 1 means that the calibration gave up: a gain outside its bounds, a target
beyond the reach of the end bands or of a second band, or a loss of lock after two
relocks. The loop is left open with the force on vr_mid and locked = 0 until the next
start. The counts at addresses 8 and 9 (count_sel 0 to 6) show what the calibration
measured.

Power-down
~~~~~~~~~~

Writing pd = 1 (address 0, bit 3) drives the pd pin high one clk cycle later. Every
block is then switched off or held at a rail, except refbuf, which keeps dividing the
reference because its clk runs the logic that clears pd. The logic drops locked and
forces vr_mid. The core's supply current in power-down must stay within 20 uA at tt
(pd_core).

When pd is cleared, the oscillator's tail filter is bypassed again (0.3 to 0.7 us over
the corners, as its timer is sized) so that the tail current soon returns to its DC
value, and the logic waits the 128 clk cycles of the bias again before it starts. A
start written while pd falls is held and runs after that wait. Taking that start
clears lol, cal_done, cal_fail and the relocks, so a part woken from cal_fail never
shows locked and cal_fail together. The tail current must
then be within 1 % of its DC value from the end of the wait to 2 us after pd falls
(wake_tail), so that the band search sees the frequency that the locked loop will see.


Performance
-----------

Each row is held at its limit at the corners named. Its figure is the worst over those
corners (and mismatch samples) in the run named beside it, and Corner gives the corner
or sample that it came from (every one of them on a tie, and tt for a bench that runs
once). Source names how the blocks were simulated: model (the phase-domain model fed by
block runs at the corner), schematic, extracted qdiv with the rest schematic, or
configured (a bench that runs no netlist of the core, such as the logic and the flow).
Status is met or missed against the limit, and it adds listed when the row stands in the
project's list of open items (signoff/pending) with its reasons. The two stretch rows
(rj_stretch and spur_stretch) gate nothing.

The tables of this section, the power split and the logic figures are generated from a
sign-off run's folder by tools/datasheet.py, for example::

    python tools/datasheet.py build/signoff doc/datasheet.rst "CI run of 9ef08dd"

Rows of the specification:

.. results: specification table, written by tools/datasheet.py, begin

.. list-table::
   :header-rows: 1
   :widths: 14 26 9 10 9 8 9 8 7

   * - Row
     - What it is
     - Limit
     - Held at
     - Figure
     - Corner
     - Source
     - Run
     - Status
   * - lock_tt
     - Largest reference-to-feedback edge error over the last 8 of 45 reference cycles
       of the settling run
     - <= 30 ps
     - tt
     - 10.47 ps
     - tt
     - extracted qdiv, schematic rest
     - clean-clone .ci/run of 5fcec45
     - met
   * - lock_corners
     - The same error at every corner
     - <= 30 ps
     - tt, slow, fast
     - 18.51 ps
     - fast
     - extracted qdiv, schematic rest
     - clean-clone .ci/run of 5fcec45
     - met
   * - lock_start
     - Phase error at the first reference edge of the lock run
     - >= 100 ps
     - tt, slow, fast
     - 129.9 ps
     - tt
     - extracted qdiv, schematic rest
     - clean-clone .ci/run of 5fcec45
     - met
   * - lock_early
     - Largest edge error over the last 8 of 45 cycles of the settling run started with
       the feedback early
     - <= 30 ps
     - tt, slow, fast
     - 24.28 ps
     - slow
     - extracted qdiv, schematic rest
     - clean-clone .ci/run of 5fcec45
     - met
   * - lock_early_start
     - Lead of the feedback edge at the first edge of that run
     - >= 100 ps
     - tt, slow, fast
     - 130 ps
     - fast
     - extracted qdiv, schematic rest
     - clean-clone .ci/run of 5fcec45
     - met
   * - power
     - Supply power of every analog block, locked, spine loads driven
     - <= 40 mW
     - tt
     - 31.96 mW
     - tt
     - extracted qdiv, schematic rest
     - clean-clone .ci/run of 5fcec45
     - met
   * - model_agree
     - Largest error of the model against the transistor loop on a phase step
     - <= 20 %
     - tt, slow, fast
     - 8.727 %
     - fast
     - extracted qdiv, schematic rest
     - clean-clone .ci/run of 5fcec45
     - met
   * - loop_count
     - Feedback periods of the transistor run that are not N oscillator periods
     - <= 0
     - tt, slow, fast
     - 0
     - tt, slow, fast
     - extracted qdiv, schematic rest
     - clean-clone .ci/run of 5fcec45
     - met
   * - loop_sign
     - Reference cycles with over 30 ps of error whose net pump charge opposes it
     - <= 0
     - tt, slow, fast
     - 0
     - tt, slow, fast
     - extracted qdiv, schematic rest
     - clean-clone .ci/run of 5fcec45
     - met
   * - frac_lock_tt
     - Fractional mode: largest distance of the feedback edge from its expected place
       over the last 8 reference cycles, whole transistor loop
     - <= 30 ps
     - tt
     - none
     - none
     - none
     - clean-clone .ci/run of 5fcec45
     - not built, listed
   * - frac_lock_corners
     - Fractional mode: the same distance in the lock runs
     - <= 30 ps
     - tt, slow, fast
     - none
     - none
     - none
     - clean-clone .ci/run of 5fcec45
     - not built, listed
   * - frac_start
     - Fractional mode: that distance at the first reference edge
     - >= 100 ps
     - tt, slow, fast
     - none
     - none
     - none
     - clean-clone .ci/run of 5fcec45
     - not built, listed
   * - frac_count
     - Fractional mode: feedback periods that differ from the modulator's code
     - <= 0
     - tt, slow, fast
     - none
     - none
     - none
     - clean-clone .ci/run of 5fcec45
     - not built, listed
   * - frac_step
     - Largest deviation of one phase-selector step from a quarter period of 3.2 GHz
     - <= 1 ps
     - 20 mismatch samples at tt
     - none
     - none
     - none
     - clean-clone .ci/run of 5fcec45
     - no figure, listed
   * - frac_rj
     - Integrated jitter 10 kHz to 100 MHz in fractional mode, modulator and pump offset
       noise included
     - <= 1.5 ps
     - tt, slow, fast
     - none
     - none
     - none
     - clean-clone .ci/run of 5fcec45
     - no figure, listed
   * - frac_rj_stretch
     - The same, stretch
     - <= 1.2 ps
     - tt, slow, fast
     - none
     - none
     - none
     - clean-clone .ci/run of 5fcec45
     - no figure
   * - frac_spur
     - Largest fractional spur at the 3.2 GHz output
     - <= -40 dBc
     - tt, slow, fast
     - none
     - none
     - none
     - clean-clone .ci/run of 5fcec45
     - no figure, listed
   * - frac_spur_stretch
     - The same, stretch
     - <= -50 dBc
     - tt, slow, fast
     - none
     - none
     - none
     - clean-clone .ci/run of 5fcec45
     - no figure
   * - frac_ref_spur
     - Reference spur with the fractional-mode pump offset on
     - <= -40 dBc
     - tt, slow, fast
     - none
     - none
     - none
     - clean-clone .ci/run of 5fcec45
     - no figure, listed
   * - frac_lock_time
     - Cold-start lock time in fractional mode (model)
     - <= 20 us
     - tt, slow, fast
     - none
     - none
     - none
     - clean-clone .ci/run of 5fcec45
     - no figure, listed
   * - logic_frac_cases
     - Fractional-mode cases run by the logic's cocotb bench
     - >= 4
     - tt
     - none
     - none
     - none
     - clean-clone .ci/run of 5fcec45
     - no figure, listed
   * - osc_low
     - Lowest frequency reached, every band, vctrl 0.35 to 0.85 V
     - <= 6.24 GHz
     - tt, slow, fast
     - 5.972 GHz
     - tt
     - extracted qdiv, schematic rest
     - clean-clone .ci/run of 5fcec45
     - met
   * - osc_high
     - Highest frequency reached, every band, vctrl 0.35 to 0.85 V
     - >= 6.56 GHz
     - tt, slow, fast
     - 6.879 GHz
     - fast
     - extracted qdiv, schematic rest
     - clean-clone .ci/run of 5fcec45
     - met
   * - osc_overlap
     - Least overlap of adjacent bands, as a share of the lower band's span
     - >= 30 %
     - tt, slow, fast
     - 40.12 %
     - slow
     - extracted qdiv, schematic rest
     - clean-clone .ci/run of 5fcec45
     - met
   * - lock_time
     - Cold-start lock time, band search and trim included
     - <= 20 us
     - tt, slow, fast
     - 13.74 us
     - tt, slow, fast
     - model
     - clean-clone .ci/run of 5fcec45
     - met
   * - bw_low
     - Least closed-loop -3 dB bandwidth after trim, M = 14, 15 and 16
     - >= 3 MHz
     - tt, slow, fast
     - 3.193 MHz
     - tt
     - model
     - clean-clone .ci/run of 5fcec45
     - met
   * - bw_high
     - Greatest closed-loop -3 dB bandwidth after trim, M = 14, 15 and 16
     - <= 6 MHz
     - tt, slow, fast
     - 4.598 MHz
     - slow
     - model
     - clean-clone .ci/run of 5fcec45
     - met
   * - peaking
     - Greatest closed-loop peaking after trim, M = 14, 15 and 16
     - <= 1.5 dB
     - tt, slow, fast
     - 1.256 dB
     - fast
     - model
     - clean-clone .ci/run of 5fcec45
     - met
   * - rj
     - Integrated random jitter, 10 kHz to 100 MHz at 3.2 GHz, estimated from .noise and
       the oscillator's ISF
     - <= 1.5 ps
     - tt, slow, fast
     - 0.6549 ps
     - slow
     - model
     - clean-clone .ci/run of 5fcec45
     - met
   * - rj_stretch
     - The same, stretch
     - <= 1.2 ps
     - tt, slow, fast
     - 0.6549 ps
     - slow
     - model
     - clean-clone .ci/run of 5fcec45
     - met, stretch
   * - vctrl_low
     - Lowest locked vctrl after calibration, M = 14, 15 and 16
     - >= 0.35 V
     - tt, slow, fast
     - 0.5982 V
     - slow
     - model
     - clean-clone .ci/run of 5fcec45
     - met
   * - vctrl_high
     - Highest locked vctrl after calibration, M = 14, 15 and 16
     - <= 0.85 V
     - tt, slow, fast
     - 0.7159 V
     - fast
     - model
     - clean-clone .ci/run of 5fcec45
     - met
   * - spur
     - Reference spur at the oscillator, from the control ripple and the measured gain
     - <= -40 dBc
     - tt, slow, fast
     - -90.96 dBc
     - fast
     - schematic
     - clean-clone .ci/run of 5fcec45
     - met
   * - spur_stretch
     - The same, stretch
     - <= -45 dBc
     - tt, slow, fast
     - -90.96 dBc
     - fast
     - schematic
     - clean-clone .ci/run of 5fcec45
     - met, stretch
   * - spe
     - Largest static phase error before trim, vctrl 0.35 to 0.85 V
     - <= 30 ps
     - tt, slow, fast
     - 17.43 ps
     - slow
     - schematic
     - clean-clone .ci/run of 5fcec45
     - met
   * - spe_mismatch
     - The same under fixed-seed mismatch
     - <= 30 ps
     - 20 mismatch samples at tt
     - 23.9 ps
     - tt sample 18
     - schematic
     - clean-clone .ci/run of 5fcec45
     - met
   * - quad_spacing
     - Largest error of the four 90 degree spacings at the spine's far end, before trim
     - <= 3 deg
     - 30 mismatch samples at tt
     - 1.98 deg
     - tt sample 8
     - extracted qdiv, schematic rest
     - clean-clone .ci/run of 5fcec45
     - met
   * - quad_duty
     - Duty cycle of each phase at the spine's far end, before trim
     - 47 to 53 %
     - 30 mismatch samples at tt
     - 50.54 %
     - tt sample 15
     - extracted qdiv, schematic rest
     - clean-clone .ci/run of 5fcec45
     - met
   * - quad_spacing_corners
     - Spacing error with nominal devices
     - <= 3 deg
     - tt, slow, fast
     - 0.3475 deg
     - slow
     - extracted qdiv, schematic rest
     - clean-clone .ci/run of 5fcec45
     - met
   * - quad_duty_corners
     - Duty cycle with nominal devices
     - 47 to 53 %
     - tt, slow, fast
     - 49.78 %
     - slow
     - extracted qdiv, schematic rest
     - clean-clone .ci/run of 5fcec45
     - met
   * - logic_failed
     - Failed cases of the cocotb bench that closes the logic around the model
     - <= 0
     - one run
     - 0
     - tt
     - configured
     - clean-clone .ci/run of 5fcec45
     - met
   * - logic_cases
     - Cases run by the cocotb bench
     - >= 8
     - one run
     - 67
     - tt
     - configured
     - clean-clone .ci/run of 5fcec45
     - met
   * - logic_calfail
     - A reference beyond the bank's reach ends in a flagged cal_fail (1 = flagged)
     - >= 1
     - one run
     - 1
     - tt
     - configured
     - clean-clone .ci/run of 5fcec45
     - met
   * - logic_reset
     - Outputs still unknown after reset in the Icarus reset test
     - <= 0
     - one run
     - 0
     - tt
     - configured
     - clean-clone .ci/run of 5fcec45
     - met
   * - flow_drc
     - Detailed-route violations of the logic in the stock OpenROAD flow
     - <= 0
     - one run
     - 0
     - tt
     - configured
     - clean-clone .ci/run of 5fcec45
     - met
   * - flow_setup
     - Worst setup slack after routing, 5 % derate
     - >= 0 ns
     - slow and fast Liberty
     - 1.143 ns
     - tt
     - configured
     - clean-clone .ci/run of 5fcec45
     - met
   * - flow_hold
     - Worst hold slack after routing, 5 % derate
     - >= 0 ns
     - slow and fast Liberty
     - 0.0561 ns
     - tt
     - configured
     - clean-clone .ci/run of 5fcec45
     - met
   * - quad_spacing (qdiv sign-off)
     - Spacing error of the extracted divider on its own, under mismatch
     - <= 3 deg
     - 30 mismatch samples at tt
     - 1.98 deg
     - tt sample 8
     - extracted qdiv
     - clean-clone .ci/run of 5fcec45
     - met

.. results: specification table end

The qdiv sign-off also requires zero DRC errors in the PDK's deck and an LVS match of
the drawn cell. The bandwidth and peaking rows take the pump's gain in lock, the charge
per unit of edge offset at the PFD inputs, which is about 1.3 times its DC current. The
pump code is trimmed once, at the temperature at which the part starts, and the hold
rows below run each corner's loops trimmed at one end of -40 to 105 C at the other end.

Rows that the project adds to cover its own design checks:

.. results: project table, written by tools/datasheet.py, begin

.. list-table::
   :header-rows: 1
   :widths: 14 26 9 10 9 8 9 8 7

   * - Row
     - What it is
     - Limit
     - Held at
     - Figure
     - Corner
     - Source
     - Run
     - Status
   * - first_charge
     - First cycle's filter charge over Icp times the net on-time of up and dn
     - 0.85 to 1.15
     - tt, slow, fast
     - 0.8749
     - slow
     - extracted qdiv, schematic rest
     - clean-clone .ci/run of 5fcec45
     - met
   * - icp_seen
     - Pump current that the first cycle shows, against the pump's DC current
     - <= 15 %
     - tt, slow, fast
     - 12.23 %
     - slow
     - extracted qdiv, schematic rest
     - clean-clone .ci/run of 5fcec45
     - met
   * - power_blocks
     - Supply power of the core's blocks, each group on its own supply, with the loop
       forced at vr_mid
     - <= 40 mW
     - tt
     - 32.79 mW
     - tt
     - extracted qdiv, schematic rest
     - clean-clone .ci/run of 5fcec45
     - met
   * - widedet_lock
     - Cycles read wide at +-25 ps, three a sign
     - <= 0
     - tt, slow, fast
     - 0
     - tt, slow, fast
     - schematic
     - clean-clone .ci/run of 5fcec45
     - met
   * - widedet_60ps
     - Cycles not read wide at +-60 ps, +-2 ns, +-half a period and +-(period - 300 ps)
     - <= 0
     - tt, slow, fast
     - 0
     - tt, slow, fast
     - schematic
     - clean-clone .ci/run of 5fcec45
     - met
   * - widedet_lock_from_wide
     - Cycles read wide at 25 and 23 ps as the error falls 2 ps a cycle from 67 ps
     - <= 0
     - tt, slow, fast
     - 0
     - tt, slow, fast
     - schematic
     - clean-clone .ci/run of 5fcec45
     - met
   * - div_count
     - M values of 14, 15 and 16 whose div period is not M feedback periods
     - <= 0
     - tt, slow, fast
     - 0
     - tt, slow, fast
     - extracted qdiv, schematic rest
     - clean-clone .ci/run of 5fcec45
     - met
   * - div_top_count
     - Cases above the preset band that count wrong
     - <= 0
     - slow
     - 0
     - slow
     - extracted qdiv, schematic rest
     - clean-clone .ci/run of 5fcec45
     - met
   * - c2c_swing
     - Counter clock swing as a share of the supply
     - >= 90 %
     - tt, slow, fast
     - 98.35 %
     - slow
     - extracted qdiv, schematic rest
     - clean-clone .ci/run of 5fcec45
     - met
   * - mc_settle
     - mc settled to 10 or 90 % of the supply after the prescaler edge that moves it
     - <= 450 ps
     - tt, slow, fast
     - 414.7 ps
     - slow
     - extracted qdiv, schematic rest
     - clean-clone .ci/run of 5fcec45
     - met
   * - fcnt_hold
     - Wrong stage reads of fcnt, counting at 1.86 GHz and holding through 10 us clock
       stops
     - <= 0
     - slow, fast
     - 0
     - slow, fast
     - schematic
     - clean-clone .ci/run of 5fcec45
     - met
   * - powerup_err
     - Largest error of the pump's up and dn current 200 to 250 ns after each of three
       starts from rest
     - <= 5 %
     - tt, slow, fast
     - 0.02276 %
     - slow
     - schematic
     - clean-clone .ci/run of 5fcec45
     - met
   * - wake_tail
     - Oscillator tail current's worst error from the bias wait to 2 us after pd falls
     - <= 1 %
     - tt, slow, fast
     - 0.05845 %
     - slow
     - schematic
     - clean-clone .ci/run of 5fcec45
     - met
   * - pd_core
     - Supply current of the whole core with pd = 1
     - <= 20 uA
     - tt, slow, fast
     - 4.744 uA
     - slow
     - schematic
     - clean-clone .ci/run of 5fcec45
     - met
   * - force_settle
     - Time until vctrl stays within 1 mV of the selected level, after power-up and each
       level change
     - <= 300 ns
     - tt, slow, fast
     - 260.9 ns
     - slow
     - schematic
     - clean-clone .ci/run of 5fcec45
     - met
   * - force_iref
     - Largest deviation of the pump's and the oscillator's reference currents while
       forced
     - <= 1 %
     - tt, slow, fast
     - 0.2432 %
     - fast
     - schematic
     - clean-clone .ci/run of 5fcec45
     - met
   * - force_c1
     - Distance of C1's node from vr_mid when the logic releases the loop
     - <= 1 mV
     - tt, slow, fast
     - 0.1805 mV
     - slow
     - schematic
     - clean-clone .ci/run of 5fcec45
     - met
   * - logic_unlisted
     - Failed cases of the cocotb bench that are not listed misses
     - <= 0
     - one run
     - 0
     - tt
     - configured
     - clean-clone .ci/run of 5fcec45
     - met
   * - kvco_flat
     - Worst local Kvco against the chord from vr_lo to vr_hi, vr_mid +- half a band
       step, every band
     - <= 10 %
     - tt, slow, fast
     - 15.55 %
     - slow
     - extracted qdiv, schematic rest
     - clean-clone .ci/run of 5fcec45
     - missed, listed
   * - spread_bw_low
     - Least bandwidth of the nominal band's trimmed loops with the gain x0.8
     - >= 3 MHz
     - tt, slow, fast
     - 3.306 MHz
     - fast
     - model
     - clean-clone .ci/run of 5fcec45
     - met
   * - spread_bw_high
     - Greatest bandwidth of the nominal band's trimmed loops with the gain x1.25
     - <= 6 MHz
     - tt, slow, fast
     - 5.933 MHz
     - tt
     - model
     - clean-clone .ci/run of 5fcec45
     - met
   * - spread_peaking
     - Greatest peaking of those loops over gain x0.8 to x1.25
     - <= 1.5 dB
     - tt, slow, fast
     - 1.327 dB
     - fast
     - model
     - clean-clone .ci/run of 5fcec45
     - met
   * - drift_bw_low
     - Least bandwidth of every choosable band's trimmed loops with the curve moved +-40
       MHz after the trim, gain x0.8 to x1.25
     - >= 3 MHz
     - tt, slow, fast
     - 2.715 MHz
     - slow
     - model
     - clean-clone .ci/run of 5fcec45
     - missed, listed
   * - drift_bw_high
     - Greatest bandwidth of those loops
     - <= 6 MHz
     - tt, slow, fast
     - 5.945 MHz
     - tt
     - model
     - clean-clone .ci/run of 5fcec45
     - met
   * - drift_peaking
     - Greatest peaking of those loops
     - <= 1.5 dB
     - tt, slow, fast
     - 1.35 dB
     - fast
     - model
     - clean-clone .ci/run of 5fcec45
     - met
   * - hold_bw_low
     - Least bandwidth of the loops trimmed at one end of -40 to 105 C and run at the
       other with band and code held
     - >= 3 MHz
     - tt, slow, fast
     - 3.487 MHz
     - slow
     - model
     - clean-clone .ci/run of 5fcec45
     - met
   * - hold_bw_high
     - Greatest bandwidth of those loops
     - <= 6 MHz
     - tt, slow, fast
     - 5.234 MHz
     - tt
     - model
     - clean-clone .ci/run of 5fcec45
     - met
   * - hold_peaking
     - Greatest peaking of those loops
     - <= 1.5 dB
     - tt, slow, fast
     - 1.148 dB
     - fast
     - model
     - clean-clone .ci/run of 5fcec45
     - met
   * - tail_jitter
     - Jitter from the tail current's noise through the measured pushing, 10 kHz to 100
       MHz
     - <= 0.25 ps
     - tt, slow, fast
     - 0.2179 ps
     - fast
     - model
     - clean-clone .ci/run of 5fcec45
     - met

.. results: project table end

Random jitter and phase noise are estimates from simulated sensitivities and device
noise, because ngspice has no periodic noise analysis and its devices are silent in a
transient. The reference source is taken as noiseless.


Power and area
--------------

The power row is the supply power of the whole analog core in the loop bench's typical
lock run, measured at its one vdd source. The split below lists every block with its
budget in the tsuqa architecture (section 6). Its figures come from the blockpower bench
at tt (2 ps step) in the clean-clone ``.ci/run`` of 5fcec45, which prints the supply power
of each group of blocks (p_vco_mw, p_spine_mw and so on) and of the whole core (p_core_mw). That bench holds the loop forced at vr_mid with
fcnt counting, so its cp figure includes the force buffer, which is off in lock (about
0.5 mA from the currents in cp's netlist, not simulated apart). lpf's vdd pin only
biases its force switch and is measured with cp.

.. results: power table, written by tools/datasheet.py, begin

.. list-table::
   :header-rows: 1
   :widths: 34 18 18 30

   * - Blocks
     - Budget (mW)
     - Power at tt (mW)
     - Run
   * - bias
     - 0.6
     - 0.5588
     - clean-clone .ci/run of 5fcec45
   * - refbuf
     - 1.4 with pfd, cp and vwin
     - 0.02662
     - clean-clone .ci/run of 5fcec45
   * - pfd and widedet
     - in refbuf's
     - 0.154
     - clean-clone .ci/run of 5fcec45
   * - cp
     - in refbuf's
     - 1.328
     - clean-clone .ci/run of 5fcec45
   * - vwin
     - in refbuf's
     - 0.02816
     - clean-clone .ci/run of 5fcec45
   * - vco
     - 3
     - 3.9
     - clean-clone .ci/run of 5fcec45
   * - qdiv
     - 3.6
     - 3.454
     - clean-clone .ci/run of 5fcec45
   * - cmlbuf, spine (Xbufi, Xbufq)
     - 2 x 5
     - 10.08
     - clean-clone .ci/run of 5fcec45
   * - cmlbuf, feedback and dummy (Xbuffb, Xbufdum)
     - 2.4
     - 10.07
     - clean-clone .ci/run of 5fcec45
   * - pre23
     - 1.8
     - 1.761
     - clean-clone .ci/run of 5fcec45
   * - c2c
     - 2 with the counters
     - 0.9273
     - clean-clone .ci/run of 5fcec45
   * - pcnt and scnt
     - in c2c's
     - 0.3256
     - clean-clone .ci/run of 5fcec45
   * - fcnt, counting
     - in c2c's
     - 0.1761
     - clean-clone .ci/run of 5fcec45
   * - Analog core, the sum
     - about 25 (limit 40)
     - 32.79
     - clean-clone .ci/run of 5fcec45

.. results: power table end

The area of qdiv is that of its drawn cell. layout/qdiv.py places the PDK's PCells in
KLayout, and ``make gds`` writes build/gds/qdiv.gds from it. The bounding box of the
top cell, read with the klayout Python module (``Layout.read``, then
``top_cell().dbbox()``), is 72.06 by 92.46 um, 6662.7 um^2 (layout/qdiv.py of a892cc7).
The same figure is the lvs area of the qdiv sign-off in the CI run of 9920c2e.

The other blocks have no layout, so their area is estimated from device area. The table
below is generated by tools/area.py (``python tools/area.py``) from ip/ at eb47e8e. It
sums w l of every transistor (the PDK's w is the total over the ng fingers) and the
drawn w l of every rppd, rsil and cap_cmim in each block, nested subcircuits included,
and multiplies by a layout factor of 4.2. The factor is the ratio of qdiv's drawn cell
to its device area (6662.7 against 1591.3 um^2). Areas are in um^2. Wire-load
estimates (cparasitic) count nothing, and the coil's winding, an ideal inductor, is not
included. The tsuqa_core row counts every instance, cmlbuf four times, and takes qdiv
at its estimate (21 um^2 above the drawn cell).

======================  =======  ======  =========  ==========  ===========  ================
Block                   Devices  MOS     Resistors  Capacitors  Device area  Estimate (x 4.2)
======================  =======  ======  =========  ==========  ===========  ================
bias                    69       664.2   605.7      200.0       1469.9       6173
c2c                     23       27.9    43.5       164.0       235.4        989
cmlbuf                  18       190.4   1916.0     1524.0      3630.4       15248
coil (+ ideal L)        3        0.0     42.8       0.0         42.8         180
cp                      182      2203.4  77.7       3346.0      5627.1       23634
fcnt                    355      41.8    0.0        0.0         41.8         176
lpf                     23       7.8     49.4       40421.0     40478.2      170008
pcnt                    138      23.3    0.0        0.0         23.3         98
pfd                     50       15.7    0.0        0.0         15.7         66
pre23                   47       40.5    86.0       612.0       738.5        3102
qdiv                    28       279.4   869.9      442.0       1591.3       6684
refbuf                  30       5.1     0.0        0.0         5.1          21
scnt                    54       11.3    0.0        0.0         11.3         47
tsuqa_core (+ ideal L)  1235     4509.5  9802.7     66955.0     81267.3      341323
vco                     68       374.6   277.4      15672.0     16324.0      68561
vwin                    35       47.9    75.0       0.0         122.9        516
widedet                 58       5.1     11.3       2.0         18.4         77
======================  =======  ======  =========  ==========  ===========  ================

The estimate is coarse. Most of qdiv's device area is transistors and resistors, while
lpf and the oscillator's tail filter are large cap_cmim plates that pack much closer
than the factor assumes, so the lpf and vco estimates are high. The capacitor column
gives their plate area alone.


Logic area and power
--------------------

The ctrl logic is not part of the analog power or area above. Its figures come from the
flow bench (``python3 flow/run.py``, bench flow of the tsuqa sign-off), which takes the
RTL through the PDK's stock OpenROAD flow with a clk period of 8.75 ns (114.3 MHz),
a core utilization of 55 %, and timing and repair at the slow (1.08 V, 125 C) and fast
(1.32 V, -40 C) Liberty corners. The area is report_design_area from the final
report's log, fill cells aside, and the power is report_power's total, vectorless at
the flow's default activity. The tsuqa architecture budgets the logic at 0.5 mW
(section 6).

.. results: logic table, written by tools/datasheet.py, begin

.. list-table::
   :header-rows: 1
   :widths: 40 25 35

   * - Figure
     - Value
     - Run
   * - Cell area (logic_area_um2)
     - 52122.0 um^2
     - clean-clone .ci/run of 5fcec45
   * - Cells, fill aside (cell_count)
     - 3792
     - clean-clone .ci/run of 5fcec45
   * - Power at the fast Liberty corner (logic_power_mw)
     - 10.500 mW
     - clean-clone .ci/run of 5fcec45
   * - Power at the slow Liberty corner (logic_power_slow_mw)
     - 6.860 mW
     - clean-clone .ci/run of 5fcec45

.. results: logic table end


Plots
-----

Four plots exist, all in doc/plots/, and each caption names the run behind it.

.. figure:: plots/tuning_tt.png

   Tuning curves of the 16 bands over vctrl 0.35 to 0.85 V at tt, from the osc bench of
   the CI run of fe50d49, with the 6.24 to 6.56 GHz range shaded. The bench loads the
   oscillator with the extracted qdiv. The plot's title says schematic, which holds for
   the other blocks.

.. figure:: plots/lock_tt.png

   vctrl and the feedback-to-reference edge error of the whole transistor loop locking
   from a 130 ps error at tt over 32 reference cycles, with the +-30 ps limit shaded,
   from the loop bench of the clean-clone ``.ci/run`` of da406ba (extracted qdiv,
   schematic rest, 1.5 ps step), which then made the whole run at tt; CI now makes the
   settling and ten-cycle runs there, and ``make lock`` the whole run.

.. figure:: plots/phase_noise_slow.png

   Phase noise at 3.2 GHz by source at slow, the worst corner for jitter, the model's
   estimate from .noise and the ISF, from the model bench of the clean-clone ``.ci/run``
   of da406ba.

.. figure:: plots/qdiv_layout.png

   qdiv's drawn layout from layout/qdiv.py, committed in c9196b1.

No plot of the cold start (calibration and lock of the model with the logic) has been
made.
