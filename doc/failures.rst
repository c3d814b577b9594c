Design failures
===============

Each entry is a failure met while building tsuqa, with its cause and its fix. The
run that showed it is named where it was a bench.

.. list-table::
   :header-rows: 1
   :widths: 18 41 41

   * - Block or bench
     - Failure and cause
     - Fix
   * - all blocks
     - Size comments written as ``* ...`` after a device line made ngspice and
       signoff's netlist reader take the last word as a subcircuit name ("no .subckt
       static").
     - End-of-line comments use ``;`` or ``$``.
   * - bias
     - The beta multiplier's K device drained into a floating node, so the start-up
       device carried all the current and the output looked right (41 uA).
     - The K device drains into pb, and the start-up sense device is stronger.
   * - bias
     - A PMOS-input OTA could not drive a PMOS pass gate with its input at 0.12 V, so
       the CML reference came out at 85 uA.
     - An NMOS pass device into a PMOS diode, with both references at 0.1 vdd.
   * - bias, loop bench
     - From rest the two OTA reference loops slewed their 1.35 pF compensation caps at
       5 uA, so ib_cp and the CML currents were still near zero 100 ns after power-up
       and the first whole-loop run had no divider edges at all.
     - 0.15 pF compensation and 10 uA OTA tails; the references settle within about
       90 ns of power-up at typical, and the loop bench warms up for 110 ns.
   * - cp
     - The reference diode had V_DS = V_GS while the sources sit at 0.15 V, so Icp was
       15 % low (256 against 300 uA).
     - The diode is sized at 1.73 units.
   * - cp
     - The replica buffer's finite gain times the pump's DC mismatch current put vrep
       20 to 33 mV off vcp at the ends of the compliance range, worth about 20 ps of
       static phase error through charge sharing.
     - Buffer tails tripled to 36 uA; the error is now at most 11 mV.
   * - pfd, pfdcp bench
     - All four PFD output drivers were equal, but up/upb drive PMOS pump switches of
       twice the gate area of dn/dnb, so upb fell 25 ps slower than dn rose and the
       static phase error was 31.2 ps at slow.
     - The up half's output drivers are twice as wide; the pfdcp bench gives 20.2 ps
       at slow.
   * - pfd
     - The reset was taken from up/dn through a NAND and three inverters, 357 ps at
       typical.
     - The reset AND takes the state nodes directly. The reset pulse is 161 ps at
       typical, 224 ps at slow and 118 ps at fast, outside the 100 to 150 ps target at
       typical and slow; no plain gate or RC delay holds that window over corners (open).
   * - pfd
     - A stage-2 precharge on clk low cut up short at the reference's falling edge and
       gave a wrong-sign dn for errors over half a period.
     - The pull-up is gated by its own stage with a weak keeper.
   * - pfd, pfdcp bench
     - The PFD's operating point is metastable with both halves half set, which upset
       the pump's replica buffer for tens of ns.
     - The pfdcp bench pins both halves reset with .ic; the loop bench starts from a
       warmed-up state where the PFD is idle.
   * - vco
     - The frequency drifted 33 MHz over 24 ns after start-up, because the tail's gate
       capacitance kicked the ib node and the tank's common-mode shift reached the
       varactor gates.
     - An RC filter on the tail gate.
   * - vco
     - The rfmode=1 varactor has a fixed 40 ohm gate resistance a device, and its Q falls
       quickly with length (43 to 58 at 0.13 um, 8 to 18 at 0.3 um).
     - L = 0.2 um.
   * - vco
     - At slow the tail sat in triode (V_DS 0.06 V) and band 15 grew by only one e-fold
       in 1.5 ns.
     - A wider tail and NMOS pair.
   * - vco
     - Kvco at slow was 448 MHz/V near 6.4 GHz, above the calibration's 400 MHz/V
       acceptance, because the smaller swing narrows the varactor's C-V step; at fast the
       narrowest band was 94 MHz. Overlap was 28.4 % at tt and -40 C.
     - With the tail from the vdd / R_ref branch (below) Kvco near 6.4 GHz is
       330 MHz/V at slow; the narrowest band at fast is 87.7 MHz (open).
   * - qdiv
     - 214 ohm latch loads with 16/12 um pairs gave a latch gain under 1 (Vth near
       0.5 V at L = 0.13 um), and the ring settled to its symmetric state.
     - 355 ohm loads and wider pairs, gain about 2.
   * - cmlbuf
     - A one-stage buffer with a 24 um input put about 190 fF on each qdiv output; an
       undegenerated two-stage one failed mismatch (14 of 30 samples over 3 deg).
     - An 8 um pre-driver and RC source degeneration; the worst sample is 2.1 deg.
   * - qdiv
     - Tail V_DS was 0.176 V against a 0.20 V saturation voltage with the gates at
       0.71 vdd; 96 fF coupling caps passed only 0.52 of the tank swing.
     - A wider tail, gates at 0.83 vdd, 180 fF coupling caps.
   * - fcnt
     - A count held for 10 us at the slow corner read 15868 instead of 100, because the
       TSPC stages keep their state on dynamic nodes.
     - Open: keepers or static stages for the upper bits.
   * - loop bench
     - The whole loop's operating point did not converge, and from rest (uic) a
       symmetric circuit stays symmetric: qdiv and pre23 never toggled, and the filter
       capacitors' inner plates started at 0 V and dragged vcp down.
     - The bench warms up from rest with the force on and unbalanced tank and divider
       outputs, sets every filter node (capacitor plates too), and starts the lock run
       from that state.
   * - loop bench
     - ngspice with the kit's OSDI devices does not honour .ic under uic for nodes on
       those devices (an inverter output set to 1.2 V started at 2.0 V), because the
       devices' inner nodes start at 0 V. Force runs started that way from a warm-up
       snapshot drew 54 mA and lost the force.
     - The snapshot's node voltages hold the operating point (.ic without uic), which
       makes the inner nodes consistent; the tank is left free but for a small
       difference that starts the coil near its peak current.
   * - loop bench
     - Started with the feedback 130 ps early, the scaffold loop was still 33 ps off
       after 45 cycles: the slow tail of the step response (zero at f_c / 6.4) has the
       same sign as the pump's static phase error of about 20 ps, and they add.
     - The lock run starts with the feedback 130 ps late; the scaffold then ends at
       11.8 ps (scaffold bench, typical).
   * - loop bench
     - In the loop the oscillator ran about 70 MHz above the osc bench at the same
       band (band 6 gave 6.399 GHz at vr_lo in the force run), so the preset band put
       6.4 GHz at the bottom of the control range.
     - The preset band is one above the osc bench's 6.4 GHz band at every corner. The
       cause (the bias block's currents against the bench's ideal 50 uA, and pre23 as
       the feedback buffer's load) is not yet separated.
   * - cp, loop bench
     - The first whole transistor lock run at typical did not lock: from 130 ps the
       error grew to 2107 ps in 45 cycles while vctrl fell from 0.638 to 0.586 V. The
       force cuts the pump's bias lines (nbl to 0 V, pbl to vdd), the run started from a
       forced warm-up, and after the release nbl had only reached 0.12 V of its level
       1.5 ns later, so the two halves of the pump came up at different rates. The
       oscillator also settled about 45 MHz below the tuning that the force runs gave
       at the same vctrl; that cause is not separated yet.
     - The bench's second warm-up now runs with the pump released, so the lock run
       starts with the bias lines settled. The pump now keeps its sources biased while
       forced and steers their current into the replica (release_shift_mv, pfdcp
       bench).
   * - loop bench, slow corner
     - At slow the counters got no clock in the loop: c2c's output swung only from 1.15
       down to 0.46 V, so pcnt never counted, with the bias block's regulated CML
       currents (about 34 uA at slow against the div bench's fixed 50 uA).
     - c2c now takes its tail from its own (vdd - V_GS) / R reference, mirrored 1:10
       (290 uA at slow), and its mirror-loaded output is AC-coupled (55 fF, 30 kohm)
       into an inverter held at its own trip point by a replica, then two inverters and
       the driver. The div bench, driven from the tank through qdiv and the feedback
       buffer on the bias block, divides by 14, 15 and 16 at every corner with c2c's
       output rail to rail, and the slow loop run counts right (count_err 0,
       wrong_sign_cycles 0 over ten transistor cycles).
   * - loop bench
     - A NumPy float written with repr() into a .param line ("np.float64(2.3e-09)")
       stopped the lock run at its first line.
     - Parameters are written as plain numbers by one function, with a test.
   * - cp, loop bench
     - The pump was dead in the lock run at every corner. Its cascode bias was a loop
       (pb fed vcasn's diode through a PMOS unit, and vcasn gated the cascode of the
       branch that pulls pb down) with a stable state at zero current, and a start
       from rest lands there: pb at 1.126 V, vcasn at 0.21 V, and vcp fell about 30 mV
       at every reference edge by charge sharing. The pfdcp bench solves an operating
       point, which finds the biased state, so it never showed.
     - vcasn takes its current from ib through a mirror of its own, so no line of the
       pump biases itself. A power-up bench starts bias and pump from 0 V and from
       supply ramps of 1 ns and 1 us at every corner.
   * - loop bench
     - The settling run started its transistor PFD from the operating point, which is
       metastable with both halves half set, and vcp jumped to 0.97 V in the first
       nanosecond.
     - The settling run starts its transistor blocks and their nets from the snapshot
       of the transistor warm-up.
   * - loop bench
     - KLU was tried for the lock run's speed (12 % on an oscillator deck), but ngspice
       stops with "KLU mode cannot create a new element" on the node holds of the
       runs' .ic lines.
     - The loop bench stays on the default sparse solver.
   * - vco, bias
     - The tail mirrored the beta multiplier, 40.1, 51.6 and 66.8 uA at -40, 27 and
       105 C, and the frequency moves about -4.8 MHz per uA of it.
     - ib_vco comes from the vdd / R_ref branch: 51.8 uA at typical, 44.9 at slow and
       60.6 at fast, flat within +-1.6 % over temperature at typical. The osc bench
       gives drift_mhz of +37.6 MHz at tt, +11.0 at slow and +53.1 at fast (target
       +-40 MHz, missed at fast).
   * - vco
     - After a start the frequency rises 15 MHz between the osc bench's window
       (0.7 ns) and 50 ns later (tt, band 7, vctrl 0.6 V), because the start pumps the
       tail gate about 8 mV and lifts the varactor gates' mean by about 35 mV, and both
       relax through RC filters of 20 to 35 ns. A 1 kohm, 0.34 pF tail gate filter with
       a 2 pF tail decoupling cap made it +55 MHz, because the tail node's own DC shift
       then relaxed slowly. A low-impedance varactor bias (10 x lower divider) with
       2.5 kohm gate resistors and the fast tail filter left +11 MHz from 0.7 to 30 ns
       and about 10 ns of time constant, since the start's charge times the gate
       resistance sets the error's area whatever the capacitor.
     - The diagnostic runs (bias block, vco, coil, qdiv and buffers, 60 ns from a
       start at tt) showed the tail gate still 5.5 mV off at 2 ns and relaxing with
       37 ns, worth about 6 MHz a millivolt, and the divider node under the varactor
       gates charged through 4.5 kohm. Fixed by a 250 uA diode on the tail gate (about
       300 ohm) fed through a 4:1 and a 1.25:1 mirror, and by varactor gates tied to vdd
       through 1 kohm with no divider. settle_mhz (5 ns against 55 ns) is 1.11 MHz at
       tt, 3.18 at slow and 0.73 at fast; the tuning curves moved up by about 0.15 V of
       vctrl, so the preset bands are now 6, 6 and 4. Halving or quartering the bank
       switches' pull-down resistors changed nothing.
   * - cp, pfdcp bench
     - spe_mismatch was 35.2 ps at typical (sample 6), from the up and down sources'
       mismatch and the PFD's path skew.
     - A four-unit PMOS reference: 27.1 ps at typical and 22.4 ps at fast (met), and
       39.2 ps at slow (sample 9, 5 of 20 samples over 30 ps, from signoff sim at slow;
       the row's samples run at typical), where the reset pulse is longest (224 ps).
       The reset width is the next lever.
   * - loop bench, typical
     - With band 7 the force runs put 6.4 GHz at 0.79 V, where the oscillator's gain in
       the loop is almost nil: vctrl climbed from 0.79 to 0.86 V while the tank stayed
       at 6.400 GHz, and the error held at 127 to 134 ps for 45 cycles.
     - The preset bands put 6.4 GHz near the middle of the range (band 6 at typical,
       0.460 V; band 4 at fast, 0.553 V).
   * - loop bench, typical and fast
     - Third lock attempt at typical, with the pump repaired: 192.6 ps after 45 cycles
       from 130 ps. The pump works (count_err and wrong_sign_cycles 0, 204 uA seen in
       the first cycle, vctrl 0.460 to 0.572 V), but the oscillator's frequency falls
       after the lock run restarts the tank: at fast it fell from 6.403 to 6.391 GHz in
       50 ns while vctrl rose 67 mV, and every force run loses about 7.5 MHz in its
       first 9 ns. The error peaked at 203 ps at cycle 28. At fast the settling run,
       whose fitted oscillator has no such drift, locks to 1.09 ps from the same start.
     - The oscillator now settles within about 1 MHz in 5 ns of a start at typical
       (see vco). The fourth attempt at typical locks: 2.10 ps after 45 cycles from
       130 ps. The settling runs lock to 12.9 ps at slow and 5.1 ps at fast.
   * - osc bench
     - The first stepped sweep timed each level from 0.5 ns before its step, and at
       slow the lowest band's last level (5.7 GHz, three rising edges take 0.53 ns) ran
       past the end of the run, so the measure failed and voided the figures. At lower
       bands the window could also have reached over the next step.
     - The window now starts 0.6 ns before the step, the first and third rising edges
       are measured on their own, and a level whose third edge comes after its step
       gives no value.
   * - div bench
     - With the tank, qdiv and the bias block in the deck a corner takes about
       20 minutes, so the bench's 10-minute limit stopped it at slow. Once it ran, the
       search for a fourth mc edge found none at slow (the run ends first), and the
       failed measure voided the figures.
     - The bench's limit is 30 minutes, and the mc edge searches (tr, tf), which are
       guarded where they are used, are listed under its may_fail.
   * - div bench
     - Cut to one run through M = 14, 15 and 16 at a 2 ps step, the bench could not
       place fcnt's internal stages, because signoff brings in only the cells that a
       deck places ("unknown subckt").
     - The bench carries its own copy of fcnt's clock input stage, and a unit test keeps
       it equal to ip/fcnt.sp. Its may_fail now lists the guarded div and mc searches.
   * - pre23, c2c, scnt
     - At slow, above the preset band, M = 15 counted 14 at 6.98, 6.84 and 6.56 GHz
       (div bench, top of the range), while 6.43 and 7.19 GHz divided right: mc moved
       410 to 510 ps after the pre23 edge with about 40 ps of cycle-to-cycle shift, and
       pre23's sampling instant fell between its edges at some frequencies. A larger
       c2c chain (495 ps) or scnt driver (490 ps) alone did not help, and a heavy
       skew of c2c's chain (411 ps) left ck's low level at 0.10 V and lost a swallow.
     - c2c's chain is skewed moderately for the rising edge of ck, and scnt's mc flop
       and driver are sized up with a 2 um precharge device: mc settles in 439 ps at
       slow and every case counts right.
   * - vco, osc bench
     - Local Kvco taken from 25 mV steps of a PWL staircase scattered by +-25 %, because
       every PWL corner shortens the time step and trap's frequency error changes with
       the step.
     - Each band is timed on a continuous vctrl ramp up and down, and the mean of the
       two is taken; static points agree with it within 0.5 MHz.
   * - vco, osc bench
     - The tail's .noise at the DC operating point read a tail in triode (1.82 mA
       against 2.3 mA), because the oscillator's operating point puts the tail node at
       0.11 V.
     - A replica of the tail mirror, fed a copy of ib_vco, has its drain held at the
       running tail's mean voltage.
   * - vco
     - Gate resistors of 1.5 kohm and a ladder tap for the second varactor section
       raised settle_mhz to 1.87 MHz at tt and 3.75 MHz at slow, and a 0.13 um varactor
       moved the C-V step the wrong way.
     - Coupling caps at 3 times the varactor's largest C (was 5), both sections at
       l = 0.35 um.
   * - cp, force bench
     - The buffered force's first output stage, a PMOS common source, left vcp 2 mV
       above the tap; the buffer's input gate charge moved vs10 by +29 % when the
       selector switched; the Miller capacitor dumped about 0.6 pC into vcp at release
       (16 mV); the released output leaked 110 nA at slow (spe 27.2 ps).
     - An NMOS output ratioed to the first stage's mirror (-0.10 mV), vs10 on a ladder
       of its own (0.37 %), the Miller capacitor switched out while released (0.6 mV),
       and the output devices on stacked switches (4 nA).
   * - pfd, pfdcp bench
     - A reset from a nor of the flip-flops' state nodes with a 100 ps pulse raised the
       charge gain near zero to 536 uA against 313 uA at DC, because the steering nodes
       need about 80 ps to recover. With skewed drivers and a weaker stack it gave 7.8 ps
       nominal at tt, but one mismatch draw reached 34.0 ps at tt and 52.5 ps at slow.
     - Set aside: the PFD keeps its reset from the state nodes; the static error stays
       open.
   * - model bench
     - Stepping the pump code in one transient read 249 to 281 uA at code 24 against
       313 uA at DC, because the pump's bias takes tens of ns to follow a code.
     - An operating point for each code, up and dn apart.
   * - model bench
     - ngspice's .noise gave no output, silently, where the named input source had no
       path to the output.
     - The injection source is coupled through a noiseless 1e12 ohm, and holding
       resistors carry noisy=0.
   * - model bench
     - The first in-loop edge noise estimate counted every switching node of refbuf, the
       PFD and the dividers (2.7 ps per div edge at tt), and the second the whole swing
       (1.05 ps).
     - Explicit edge-path node lists, with charge noise counted up to the mid-level
       crossing (0.74 ps at tt). The estimate still leans high.
   * - model bench
     - With the two-section varactor the noise run named the old gate node xvco.gp and
       ngspice stopped in CKTunsetup; then the divider run of 8 ns ended before the
       faster counters' first div edge, which can come 11 ns after the operating point.
     - The run names both sections' four gate nodes and weights each section by its
       share; the divider run is 16 ns.
   * - loop bench
     - At a 2 ps step the ten-cycle run's edges moved by up to 1.14 ps at typical and
       4.38 ps at slow against the same bench at 1 ps, because trap's frequency error
       is only partly absorbed by the bench's own force runs.
     - The transistor runs kept 1 ps. The settling runs, whose oscillator and divider
       are phase-domain sources, later moved to 5 ps, and the osc bench to 2 ps, each
       after a comparison against 1 ps at every corner (design review, DR-23). When CI
       outgrew its time, tt and fast moved to 1.5 ps (loop bench, CI time).
   * - loop bench
     - At the snapshot vcp was 1.095 V while vrep was 0.137 V, because the second
       warm-up's free-running pump swings vcp; holding those nodes while the filter
       started at the preset made the first cycles' charge 0.19 to 0.99 of Icp times
       the on-time.
     - The pump's own nodes are solved in the operating point with the filter held at
       the preset. The first cycle still shows 0.67 to 0.70 of the charge (open).
   * - logic bench
     - Cold start at M = 14 ended in cal_fail and M = 15 locked on band 1, because the
       bench wrote M while the reset bridge still held the logic.
     - The bench waits 4 clk cycles after release; the ctrl note says writes on the two
       edges after release are ignored.
   * - logic reset test
     - The reset test missed a flop with no reset value, because a clock edge before
       reset had already cleared its X.
     - Reset is asserted from power-up, and a unit test plants the same defect and
       expects a count of 1.
   * - logic bench
     - relock_limit (a dead pump must never show locked) failed after the corner fits
       were made from the two-section varactor's tuning: band 9 at vr_mid is now 7 MHz
       low, and the dead loop is released 6.16 MHz low, inside the lock rule's
       6.25 MHz resolution.
     - Dead-pump cases with a known start offset at every corner fit run on to
       cal_fail with the time in lock bounded, and the case stayed a listed miss until
       the lock rule gained its phase criterion (see ctrl, lock detection).
   * - loop bench, typical
     - On the two-section varactor, the buffered force and the faster mc path the
       40-cycle lock run falls only from 130 to 64.8 ps (CI run of f8819e8). vctrl
       rises 45 mV while the oscillator gains only 3.5 MHz, because at the same vctrl it
       runs about 10 MHz lower 200 ns after the restart than in the force runs, which
       themselves fall 2 to 4 MHz over their last 6 ns. The tank's common mode and the
       supply current settle over about 80 ns after the restart.
     - The node was the tail mirror's reference. The warm-ups end about 140 ns after
       power-up, inside the first microsecond in which the start-up bypass shorts the
       tail's 100 kohm filter resistor, so the PMOS diode node pg and the 20 pF were
       still settling with about 25 ns. Held at the snapshot in every restart, pg sat
       12 mV off its DC level and fell over the next tens of ns, and the frequency with
       it (6.4135 to 6.4027 GHz over 30 ns at a fixed vctrl in a diagnostic run of the
       typical force deck). The loop bench now leaves the tail mirror's nodes to the
       operating point, where the bypass is off and the filter sits at its DC level as
       it does in lock; the same diagnostic run then holds 6.399 GHz within 0.4 MHz
       from 2 to 20 ns. The typical 40-cycle run then locks from 130 ps to 6.1 ps
       (``signoff sim signoff/tsuqa.toml loop --corner tt``, schematic), and the model
       agrees with it within 14.0 %.
   * - model comparison
     - On the loop runs of f8819e8 the model missed the slow ten-cycle run by 23.8 %,
       because the transistor oscillator rose up to 10.9 MHz above the force runs' law
       at a fixed vctrl within ten cycles (it fell 12.7 MHz at tt).
     - The same held tail-mirror reference as the typical lock's drift. With it solved
       in the operating point step_err_pct is 14.0, 14.2 and 7.8 % at tt, slow and
       fast (CI run of 7660c55).
   * - pfdcp bench, slow_cold crossing
     - With the bench's .ic holds the transient's operating point fails at the 0.45 V
       point at ss, 1.14 V and -40 C (``make crossings``); 0.44 and 0.46 V converge.
     - Not fixed; listed. A copy with the point at 0.44 V gives spe 22.2 ps.
   * - cp, slow_bcs crossing
     - spe reaches 33.0 ps at vctrl 0.85 V, because bcs rppd raises the pump current
       and the up side runs short of headroom at the top of the range.
     - Not fixed; listed.
   * - pre23 and scnt, slow_bcs crossing
     - M = 15 on band 0 at 0.85 V (7.43 GHz) reads 16.5, because bcs capacitors put the
       top band about 100 MHz above the slow corner's while mc is as slow as there
       (464.5 ps against 450 ps).
     - Not fixed; listed with DR-21.
   * - qdiv layout, lvs
     - The schematic's estimated wire loads (cparasitic on gckp, gckn and the four
       outputs) are ideal elements, which LVS refuses.
     - Removed from the schematic. The extraction supplies the wiring capacitance.
   * - qdiv layout, drc
     - Pairs of vias 0.4 um apart broke the 0.22 um via spacing (V1.b, V2.b, V4.b), and
       their separate 0.38 um landings left 0.02 um notches on Metal2 (M2.b).
     - Via blocks: one box on each metal with vias at a 0.42 um pitch inside it.
   * - qdiv layout, drc
     - The via stacks on the lower heads of rbp and rbn put a Metal2 landing 0.13 um from
       the vdd rail (M2.b).
     - Those heads drop on Metal1 under the rail and rise on Metal3 below it.
   * - qdiv layout, drc
     - Stubs 0.5 um wide at 0.7 um offsets left 0.2 um between the sl and output stubs
       (M3.b).
     - The switch drain stub shares its x with the gate stubs, whose heights do not
       overlap with it.
   * - qdiv bench, extracted
     - The first drawing put 37 fF of wiring on each output, of it 6.3 fF to the
       complementary output and 3.7 and 4.6 fF to st and sl, and 27 fF on each clock
       line. The output swing at tt fell from 414 to 368 mV and the worst of the 30
       typical mismatch samples reached 3.03 deg (sample 27).
     - Output stubs kept clear of their complement and of the switch drains, source and
       drain bars narrowed to 0.4 um and set 1.1 um apart, each clock track run only over
       the latches beside the other, and the quadrature tracks narrowed to 0.3 um. Each
       output now has 27.7 fF and each clock line 23 fF, and the typical samples reach
       2.49 deg (``signoff run signoff/qdiv.toml`` on Magic's netlist, finger by
       finger).
   * - qdiv bench, extracted
     - Without the vss shields between the quadrature tracks each output lost about 6 fF,
       but ip and qn had one quadrature neighbour and qp and in two (about 4.8 fF each),
       and the nominal spacing error at slow rose from 0.37 to 1.1 deg.
     - The shields stay.
   * - qdiv bench, extracted, slow
     - With the drawn layout the latches barely regenerate at slow: the far-end swing is
       148 to 199 mV against 261 to 290 mV on the schematic, and the worst of 30 mismatch
       samples is 5.35 deg, six over 3 deg (``signoff sim signoff/qdiv.toml qdiv --corner
       slow``). Removing every extracted wiring capacitor from the same deck gives back
       the schematic's swing, so the cause is the wiring alone, and the couplings to st
       and sl and between complementary outputs weigh as much as the capacitance to
       ground. The schematic had only 0.15 deg of margin at slow (2.85 deg with its
       estimates of 5 fF an output and 2 fF a clock line) and misses with 15 fF and
       12 fF (3.28 deg, sample 24).
     - These runs simulated Magic's netlist finger by finger (next entry). On the
       finger-merged extraction that both configurations now sign off on, the slow
       swing is 263 mV nominal (277 mV on the schematic), and the worst of 30 slow
       mismatch samples is 2.94 deg (``signoff sim signoff/qdiv.toml qdiv --corner slow
       --samples 30``, diagnostic, as the row samples only at tt). That is met by
       0.06 deg, so the latch's bandwidth at slow is listed as open; more of it is a
       change of the latch's sizes.
   * - qdiv bench, extracted
     - Magic extracts every finger as its own device, 364 transistors against 15 in the
       schematic, so a run took about 48 s against 6 s, and the loop bench would have
       grown by as much. The kit's model also gives single fingers about 37 % more gate
       capacitance than one multi-finger device of the same drawn size (ten 2 um fingers
       against ng = 10, 26.1 against 19.0 fF at 0.8 V in a small ngspice deck), which is
       what lowered the slow swing in the entries above.
     - ``tools/fingers.py`` merges each transistor's fingers into one device (w and ng
       summed, junction areas and perimeters added) and both configurations sign off
       on that netlist through ``extracted``. A typical qdiv run takes 10 s. The typical
       loop bench on an earlier drawing of the same floorplan took 5807 CPU s against
       about 5400 on the schematic (``signoff sim signoff/tsuqa.toml loop --corner tt``,
       lock_tt 7.28 ps), and 5239 CPU s on the committed drawing (CI run of 9eafa21).
   * - CI, pending list
     - The clean-clone CI run of 9eafa21 ended SIGNOFF FAIL for the tsuqa configuration,
       because bw_low (3.17 MHz at tt) and spread_bw_high (5.88 MHz at slow) were met
       with the extracted qdiv in the model bench while their rows still stood in
       signoff/pending, and signoff fails a pending row under which nothing fails.
     - The two rows were removed. The whole CI was not run again after that.
   * - div bench, extracted qdiv, slow
     - mc_settle at slow rose from 459.5 ps (schematic qdiv with estimated wire loads)
       to 524.5 ps with the drawn divider (CI run of 9eafa21), against 450 ps.
     - Studied later at 582.6 ps. The figure is the falling mc's, whose flop input
       settles just as ck falls, so a few ps anywhere on that path move it by tens of ps
       (the scnt entries at the end of this table).
   * - cp, lpf, force bench
     - The force buffer drove vcp alone, so C1's node followed through R1 C1 (380 ns at
       tt). Run with the logic's windows (vr_mid, vr_lo, vr_hi, then vr_mid again for
       22 clk before the release), C1's node stood 120.7, 126.6 and 111.0 mV above
       vr_mid at the release at tt, slow and fast, and the released oscillator would
       start 30 to 50 MHz off.
     - A switch across R1 in lpf, closed by the force lines, lets the buffer hold C1's
       node too. The entries below are the buffer's repair for that load.
   * - cp, force bench
     - The buffer sized for C2 alone (a 135 uA class-A output) needed up to 443 ns to
       settle within 1 mV with C1 on its output, against 300 ns, and with a 100 ohm
       switch the zero of the switch and C1 sat above the output pole, so the phase
       margin fell to 23 degrees at fast on vr_lo. A 10 um NMOS and 20 um PMOS switch
       still left C1's node 1.31 mV off the level at slow.
     - A 405 uA output, a 2.4 pF and 1.1 kohm Miller network, and a 205 ohm switch (at
       mid-rail, tt): at least 66 degrees of phase margin on every level and corner.
   * - cp, force bench
     - With the output's switches at the sources, the class-A current ran into vcp for
       the 0.2 ns between the two switch edges at the release, and the isolated source
       was pumped above vdd by the rising gate, which moved vctrl 2.6 mV (force bench
       with a release added, tt). Drain switches alone still kicked 1.6 mV, a bypass
       left across the drains leaked 1.8 nA into vcp, and drains pulled apart without
       source switches drew 0.44 uA from the supply at slow while released.
     - Drain switches of equal size with a bypass that ties the drains until both are
       open, drains pulled apart while released, and source switches opened with the
       bypass. force_c1_mv is 0.092, 0.177 and 0.052 mV at tt, slow and fast
       (``signoff sim signoff/tsuqa.toml force`` at each corner on bb0105f, schematic).
   * - osc bench
     - At a 3 ps maximum step the band coverage moved 0.132 % against the 1 ps run,
       over the 0.1 % that the comparison allows.
     - The bench runs at 2 ps, within 0.053 % of 1 ps in coverage and overlap at tt,
       slow and fast, and takes 540 to 660 CPU s a corner against 1150 to 1250.
   * - cp
     - Bank units drawn as one device of twice the length, for four times the area at
       the same current, doubled the mirror ratio against the 0.5 um reference diode,
       through the kit's short-channel threshold.
     - Each unit is two devices of the diode's length in series, each twice as wide.
       The references are 12 such units (144 um^2 NMOS, 230 um^2 PMOS).
   * - pfd, pfdcp bench
     - Three sizings of the reset path gave reset pulses of 157, 218 and 117 ps, then
       121, 169 and 92 ps, then 121.7, 167.6 and 91.3 ps at tt, slow and fast, against
       100 to 150 ps. A gate delay spreads from 0.74 to 1.39 of typical over the
       corners, so no gate chain fits the window at both slow and fast.
     - Not fixed; listed. A delay that tracks the corners (an rppd RC) is not built.
   * - cp, pfdcp bench, slow
     - At code 31 and 0.85 V the up side runs short of headroom at 1.14 V: the up
       current is 14.0 % under dn, which is 23.4 ps of the 20.9 ps nominal error, and
       20 mismatch samples reach 32.6 ps (``signoff sim signoff/tsuqa.toml pfdcp
       --corner slow`` on bb0105f). At code 11 the slow error is 14.8 ps.
     - Not fixed; listed. The slow loop's trim picks code 16, where the loop's lock rows
       are taken.
   * - pfdcp bench, fast mismatch samples
     - Samples 1 and 19 of 20 at fast stop in the transient operating point at code 31
       and 0.35 V, with the bench's .ic holds.
     - Not fixed; listed. The row samples at tt, where all 20 run.
   * - make lock
     - Run as a new user would run it, on a fresh clone with an empty HOME, the job
       stopped with an error after 77 minutes and drew no plot, because ``signoff sim``
       exits 1 when any row of the bench misses (first_charge and icp_seen).
     - The job ignores that status, draws the plot, and fails only when the run left
       nothing to plot or lock_tt is not met. On a clean clone of bb0105f with an empty
       HOME it ended with status 0 after 65.4 minutes, lock_tt 10.36 ps.
   * - vco, power-down wake
     - The tail filter's bypass timer charged once from the supply ramp and nothing
       emptied it while pd = 1, so after pd fell with vdd up the tail current came back
       through the 80 kHz filter: 3.4 % of DC at 1 us, within 1 % only at 11.8 us (review
       run, tt).
     - st is emptied while pd = 1 and its charging device is off, so the timer starts
       again when pd falls and opens the bypass 0.26 to 0.67 us later. The tail is within
       0.058 % of DC from 1.12 to 2 us after pd at every corner (powerup bench).
   * - powerup bench, whole core in power-down
     - With the core in the powerup deck each of its nine pump starts carried the core
       too, and the run passed 300 CPU s unfinished. An operating point of the core with
       pd = 1 does not converge.
     - The core's power-down current has a deck of its own (pdcore): a 1 ns supply ramp
       with pd high, the current averaged 250 to 300 ns later.
   * - refbuf, pcnt, scnt, bias, power-down current
     - With pd = 1 the TSPC nodes of refbuf's divider (ref at either level) and of pcnt
       and scnt (c2c holds ck high) floated mid-rail and their output stages conducted:
       52.6, 124.8 and 90.3 uA at tt. bias's current outputs were held by nothing and
       decayed only through their diodes, so the four CML buffers drew 44 uA. A first
       hold that left div high floated the PFD's precharge node (86 uA).
     - refbuf divides with a static master-slave toggle, each pcnt and scnt flop has a
       minimum pd-gated device on its y node with div resting low, and bias clamps its
       current outputs from pd. pd_core is 15.8 uA at tt (pdcore bench).
   * - div bench
     - A div period that ended just before the last segment sent the search for the
       pre23 output edge past the end of the run, and the failed measure voided every
       figure of the tt run.
     - The run goes on 1 ns past the last segment.
   * - widedet
     - The first cell clocked one flop from up and dn through gates, and a 0.5 um
       inverter drove its RC delay: the clock node fell only to 0.23 V within the 100 ps
       pulse, so the flop never clocked and wide stuck.
     - Two flops, each clocked by one input's delayed rising edge and sampling the
       other input.
   * - widedet bench
     - At a fixed 5 ps step the bench took 600 CPU s and ran out of its time.
     - Free steps up to 50 ps with reltol 1e-4 and trtol 1, which put the edges within
       0.1 ps of a 2 ps fixed-step run.
   * - fcnt bench
     - The static stages' 61 us run carried the whole idle counter (about 680 devices)
       along, and reached the bench's 30 minute limit at slow (1800 CPU s) unfinished. At
       fast the operating point's gmin stepping failed and the run stopped on a time
       step too small at 16.2 us.
     - 1 Tohm shunts on every node (as in the div bench), and the static stages run apart
       from the whole counter, in two groups at their own rates.
   * - fcnt bench, fast
     - Stages 8 to 13 misread at ff, 1.26 V, -40 C from their first counts (108 wrong
       reads) and at 105 C after 52 us (27), and the runs stopped on a time step too
       small. At 10 ns steps with the default trtol ngspice stepped past each stage's
       ripple into the next, which is no breakpoint, and idle nodes alternating by about
       0.2 mV at the default reltol stopped runs at a source edge. The stages alone count
       right at a 20 ps step and with clock edges up to 1.8 ns, and no race through the
       pass gates was seen (the master closes about 80 ps before q moves).
     - trtol 1 and reltol 2e-4 in the static stages' circuit read right at fast and slow
       (``signoff sim fcnt`` at fast after the merge: 0 wrong reads). reltol 1e-4 still
       stops at 28.2 us, so the step control has little margin, and running the two
       groups as separate circuits would widen it.
   * - ctrl, lock detection
     - The lock rule judged frequency only, so a loop with a dead pump released within
       977 ppm of the target showed locked (relock_limit on the typical fit, locked at
       16.2 us).
     - widedet's wide enters the window rule through its own synchroniser, so a window
       with any wide cycle is bad. The fault logic_lock_without_wide puts the old rule
       back on a copy, and the dead pump cases catch it.
   * - plant, force and wake
     - The plant forced vcp, C1's node and vctrl together with a typed-in 50 ns time
       constant and brought the oscillator back at full strength at t_bias_s, so every
       release and wake in the cocotb cases was one that the circuit does not make.
     - Each node settles with the force bench's own time for that step, C1's node is left
       force_c1_mv off at the release, and the wake follows the powerup bench's tail
       table through the osc bench's pushing, all written by tools/fits.py.
   * - model bench, CI
     - In the clean-clone CI run of 62d0e00 the model bench stopped at its 15 minute
       limit at every corner, so none of its rows had a figure. Its own force, powerup
       and widedet runs for the plant had joined it, and the whole widedet deck alone took
       about 10 minutes of wall time a corner on the shared cores.
     - The model runs only widedet's calibration run and rising sweeps, which give the
       trip points that the plant reads (731 CPU s at tt in all, 463 s alone), and its
       limit is 45 minutes. Its runs and the loop bench's side runs are niced, so the
       typical lock run's chain, CI's longest path, keeps a core.
   * - fcnt, power-down
     - With pd = 1 c2c holds ck high, and the second gate-synchroniser flop's precharge
       node floated to 0.64 V, so its output inverter drew 25.4 uA at fast. The pdcore
       bench also drove clr high, while ctrl holds it low in power-down. With clr low,
       stage 0's precharge node floated to mid-rail, stages 1 and 2 toggled, the supply
       drew 0.1 to 1 mA and the transient stopped, and the deck still printed 0 uA.
     - A weak keeper on the synchroniser's node, a pd port on fcnt that clears the ripple
       stages with clr or pd, and a pdcore bench that drives clr low and fails when the
       transient stops early.
   * - widedet, fast
     - -25 ps, the lock level, read wide in every cycle at fast, and a cell that had
       tripped stayed wide about 11 ps under its trip (CI run of a892cc7). Near the trip
       the master settled within 80 ps at fast and 300 ps at slow, while the clock stays
       high only until the PFD's reset ends. The slave's charge from the last cycle (s on
       mb through the pass gate) and the master keeper's floating stack node then decided
       the sample. A clocked-inverter slave (second attempt) cleared fast but left
       16.8 ps of hysteresis at slow.
     - Static transmission-gate feedbacks in both latches, the slave driven from a buffer
       of its own, and RCs of 4.7 and 7.1 kohm. Every widedet row holds at tt, slow and
       fast (``signoff sim widedet`` at each corner on fa7c898), with releases above 30 ps
       at fast.
   * - lpf, model bench
     - spread_peaking was missed at fast, where the nominal band's trimmed loop at gain
       x1.25 peaked 1.505 dB against 1.5 dB (CI run of a892cc7, 1.270 dB at tt and
       1.061 dB at slow). It was first seen after the pump's repair raised the fast
       pump unit from 18.4 to 18.59 uA. The bcs rppd and cap_cmim put R1 C1 at 0.81 of
       its typical value at fast, so the filter's zero sits nearest the crossover
       there (with thirteen plates at 0.205, 0.188 and 0.147 of the least crossover at
       fast, tt and slow), and the peaking follows the same order.
     - A thirteenth C1 plate (59 pF, 43 x C2). ``signoff sim model`` at each corner on
       4069be7 gives spread_peaking 1.401, 1.180 and 0.983 dB at fast, tt and slow and
       peaking 1.294 dB at fast. The bandwidth falls by about 1 % (bw_low 3.044 MHz at
       tt, spread_bw_low 3.016 MHz at fast). A fourteenth plate gave 1.312 dB at fast
       but spread_bw_low 2.991 MHz there (``signoff sim model`` at fast on 4069be7 with
       the plate added, not committed). The force settles within 198.6, 260.9 and
       165.0 ns at tt, slow and fast against 300 ns, 5 to 9 ns later than with twelve
       plates (``signoff sim force`` at each corner on 6472969 and with its lpf.sp
       put back to twelve plates).
   * - scnt, div bench, slow
     - mc_settle was 582.6 ps at slow (``signoff sim div --corner slow`` on a877853).
       The worst edge was the falling mc after the first swallow at the top of the range
       (M = 15, band 0 at 0.85 V, 7.32 GHz): 212 ps from the pre23 edge to ck, 264 ps to
       t0b and 106 ps on to 10 %, against about 137 ps for t0b at the lower bands. d0
       falls only after tc, about 400 ps after the ck edge of the load, and there ck
       falls at the same moment and stays below mid-rail for about 110 ps, so x in the
       mc flop had reached only 0.88 V when ck rose, and sagged from there. Every rising
       mc settled in 373 to 387 ps. A copy of the deck with waveforms gave the split.
     - First attempt (bdd4c7d): the load term into t0 also needs t0b, taken from a small
       inverter on mc, and the flop's first stage is doubled. mc_settle is 418.5, 293.5
       and 220.2 ps at slow, tt and fast, and every div row is met (``signoff sim div``
       at each corner on bdd4c7d). The waveforms showed that d0 fell only 30 ps earlier,
       so the doubled stage made the change, and the inverter's load made the rising mc
       reach mid-rail 2 ps later.
   * - scnt, div bench, slow
     - Second attempt (ba2349f): the load term took t0 from a small second output stage
       of the mc flop instead, and d0 then fell about 130 ps earlier. The stage put
       1.5 um of gate on the flop's y node, which no longer precharged fully in ck's
       short low phase, so the rising mc reached mid-rail 5 ps later at the top of the
       range, the first swallow there left pre23's q2 at 3 mV and M = 15 read 17
       (div_top_count 1, mc_settle 423.5 ps; ``signoff sim div --corner slow`` on
       ba2349f).
     - Third attempt (5447b06): only the doubled first stage, with the load term as it
       was. x now reaches 1.14 V, t0b rises in 113 to 120 ps and the rising mc is that of
       a877853 within 0.5 ps. mc_settle is 414.7, 291.8 and 218.8 ps at slow, tt and
       fast, every div row is met, and pd_core is 1.97 uA at tt (``signoff sim div`` at
       each corner and ``signoff sim pdcore --corner tt`` on 5447b06).
   * - pre23, div bench, slow, top of the range
     - At 7.32 GHz the rising mc reaches mid-rail only 196 to 204 ps before pre23's next
       edge, and ff2's q2 then peaks at 27 to 38 mV against 136 to 300 mV at the lower
       bands (copies of the div deck with waveforms on a877853 and 5447b06). pre23
       barely takes the swallow: 5 ps more on the rising mc made M = 15 read 17 in the
       second attempt above, and the first attempt's 2 ps left a shallow ck low
       (0.37 V) in which pcnt dropped a count, in a period that the bench does not
       count. mc_settle does not see this, because its 450 ps is set at 6.4 GHz.
     - Not fixed; listed with DR-21. It needs a shorter mc set-up in pre23 or a faster
       clock for the mc flop than ck.
   * - blockpower bench, tt
     - In the clean-clone CI run of fe50d49 the bench stopped in its operating point:
       dynamic and true gmin stepping, source stepping and the transient operating
       point all failed, with every node at NaN at the end. The same deck had converged
       on a877853, and copies of the failing deck with a877853's scnt or lpf alone, with
       rshunt, with a larger gmin or with more stepping iterations failed the same way.
     - ``.option noopiter``, so that ngspice starts at gmin stepping. It converges on the
       netlist of fe50d49, on a877853's and on each of the two changes alone (copies of
       the CI deck run for 2 ps). The whole CI was not run again after the repair.
   * - ctrl, power-down and wake
     - A wake written as 0x0E, then 0x07, kept the old status. pd falls on the edge on
       which start pulses, so the start came in the bias wait and was taken in idle,
       where nothing was cleared. A part woken from cal_fail locked with locked and
       cal_fail both high on its pins, and a part woken with both relocks used went to
       cal_fail at its first loss of lock (wake_from_fail and wake_from_two_relocks
       fail with the bench of 87485dc on the RTL of df27fbf).
     - Taking a held start in idle clears lol, cal_done, cal_fail and the relocks, as a
       start in any other state does. Every logic case now fails if the two pins are
       high together.
   * - ctrl, relocks
     - The relocks were cleared only by reset or a start, so three losses of lock hours
       apart ended in cal_fail with the force on (glitches_spread fails with the bench
       of 87485dc on the RTL of df27fbf, relocks reading 1, 2 and 2 after its three
       glitches).
     - The relocks are given back once a lock has held for 1024 lock windows, and the
       losses of lock are counted in a sticky register of their own (address 12).
   * - model bench, trim, drift rows
     - drift_bw_low was missed at tt and slow. With K0 = 12 the nominal band's loop at
       gain x0.8 with its curve moved 40 MHz down had 2.620 and 2.563 MHz (3.035 MHz at
       fast, where that shift leaves the window and the other band sets the figure). The
       trim reads the chord, 285 and 348 MHz/V at tt and slow, and the code is kept
       while the drifted lock point sits at 0.775 and 0.708 V on 272 and 307 MHz/V
       (``python3 -m model.trimscan --k0-x16 192`` at b0dfc05 on the parameter files of
       ``signoff sim model`` at each corner on df27fbf).
     - First attempt (ca5dbe7): K0 in sixteenths, K0_X16 = 201 (K0 = 12.56), in the
       middle of the widest range of K0 over which no corner's code changes. bw_low,
       spread_bw_low and spread_bw_high keep at least 3.7 % to their limits (0.5 %
       before), but drift_bw_low is 2.765, 2.563 and 3.198 MHz at tt, slow and fast,
       because no code moves at slow (``signoff sim model`` at each corner on ca5dbe7).
   * - model bench, trim, drift rows
     - Second attempt (``model.trimscan --rule half`` on the same parameter files, not
       put in the logic): the gain read over half the step, from vr_mid to the force
       level on the target's side, over 2 W_K so that the count keeps its resolution.
       The code then follows the local slope at the calibration, which the drift leaves.
       No K0 from 11.5 to 13.5 in eighths held the existing rows. The best, K0 = 12.375,
       gave spread_bw_low 2.979 MHz at fast and drift_bw_low 2.620, 2.563 and 2.997 MHz
       at tt, slow and fast.
     - Third attempt (``model.trimscan --ends-x16`` on the same files, not put in the
       logic): K0 chosen by where the target count lies between the two force counts,
       one value for the middle half and one for the outer quarters, so that a band
       locked near an end of the window gets its own gain. At best it equalled
       K0_X16 = 203 alone (drift_bw_low 2.765, 2.563 and 3.201 MHz, existing rows 5.3 %
       inside their limits).
   * - model bench, trim, drift rows
     - At slow the nominal band's loop at gain x1.25 on its lock point (spread_bw_high,
       396 MHz/V) and at x0.8 with its curve 40 MHz down (307 MHz/V) share one code.
       With the pump current set freely, the gain that puts spread_bw_high at 6 MHz
       gives the drifted loop 2.73 MHz at slow and 2.98 MHz at tt (``model.trimscan
       --floor`` on the parameter files of df27fbf), so no trim rule meets drift_bw_low
       there.
     - Not fixed; listed. It needs a flatter local Kvco (kvco_flat). K0_X16 = 201 is
       kept for its margin on the existing rows.
   * - model bench, bandwidth rows, trim
     - The model took Icp from operating points with up or dn held on, while in lock the
       PFD and pump deliver 1.35 times that charge per unit of edge offset at the PFD
       inputs at tt (1.30 at slow, 1.34 at fast; icp_lock_ratio_code20 of ``signoff sim
       model`` on 6be0e7e). The difference of up's and dn's widths grows 1.42 ps per ps
       of offset over +-30 ps, because the reset ends later after a late dn than after a
       late up, and the pump gives about 0.95 of its DC current over 120 ps pulses (a
       deck of the model bench's refbuf, PFD and pump at tt, code 19, vcp held at
       0.6 V). K0_X16 = 201 had been set on the DC current, so the trimmed loops ran at
       4.28 to 6.28 MHz at tt, not 3.11 to 4.41 MHz, and a part trimmed at -40 C and run
       at 105 C reached 6.98 MHz (hold_bw_high, ``signoff sim model --corner tt`` on
       97c02f9). No row showed it, because every bandwidth row took the DC current and
       the drift rows moved a curve 40 MHz at the calibration corner's pump current.
     - The loop equations take the charge slope in lock at each case's code and lock
       point, and the hold rows run every band trimmed at one end of -40 to 105 C at the
       other. K0_X16 = 150, the middle of 148 to 152, over which no trimmed code moves
       and every bandwidth, spread, hold and peaking row holds (``model.trimscan --hold``
       on the parameter files of ``signoff sim model`` at each corner on 6be0e7e). The
       PFD's reset was left as it is. With the loop gain 25 % lower the loop bench at
       codes 14, 12 and 15 locks to 13.9, 4.1 and 18.3 ps at tt, slow and fast (early
       start 20.1, 24.3 and 15.0 ps), and first_charge and icp_seen now hold at slow.
       The trim's lowest code falls from 12 to 8, which takes spe_mismatch over 20 tt
       samples from 17.2 to 23.9 ps (``signoff sim`` of loop and pfdcp at each corner).
   * - model bench, gain runs
     - The first gain runs solved their operating point with both PFD halves free, which
       leaves them half set, and the pump's replica buffer then recovered over tens of
       ns. The three offsets' charges drifted with time, so the slope at vr_hi read
       408 uA against 346 uA at tt, code 20, and hold_bw_high read 7.57 MHz.
     - Both halves start reset through an .ic, as in the pfdcp deck.
   * - model bench, gain runs
     - The first gain runs were at codes 4, 16 and 31, with the slope per unit of
       (code + 1) interpolated between them. The per-unit slope is not linear in the code:
       at code 8 it is 17.62 uA against 17.51 uA interpolated at vr_mid, and 19.36 against
       19.11 uA at vr_hi (``signoff sim model --corner tt`` on 9113abd and with the codes
       below), and over codes 8 to 16 the two tables differ by up to 2.5 %.
       spread_bw_high was 5.84 MHz at tt.
     - The gain runs are at codes 8, 20 and 31, which span the codes that the trim
       picks, and each runs its three offsets from the start without a warm cycle.
       spread_bw_high is 5.93 MHz and drift_bw_high 5.95 MHz at tt (model bench in the
       clean-clone ``.ci/run`` of da406ba).
   * - model bench, hold rows at slow
     - With one band either side of the choosable ones run at the other end of the
       range, the slow corner's run stopped on its own check: band 10 reaches 6.4 GHz at
       -40 C, while 8 and 9 are the choosable bands at 105 C.
     - Two bands either side.
   * - pfd, pfdcp bench
     - Fourth attempt at the 100 to 150 ps reset pulse, with an rppd RC in the reset
       path. With cap_cmim as the C the RC alone spreads from 0.80 to 1.23 of typical
       at fast and slow (rppd at 234 and 286 ohm/sq with its 170 ppm/K, cap_cmim at 0.9
       and 1.1), a ratio of 1.53 against the window's 1.5, so it cannot fit even with
       no gate delay beside it. A copy of the pfdcp deck with one transient a corner
       gave 168, 218 and 131 ps at tt, slow and fast with a 24 fF cap_cmim (diagnostic,
       schematic). The kit's gate oxide moves the other way (tox 1.04 at ss, 0.96 at
       ff), so both builds took the C from the sense inverter's gate. The RC's own delay
       then spread only 0.98 to 1.05 of typical, but the sense inverter, driven by the
       slow ramp, spread 0.69 to 1.35, the and gate and flop stages about 0.75 to 1.37,
       and together they were still over half of the pulse (same diagnostic copies).
       The unchanged netlist (df27fbf) reads 122.2, 167.7 and 75.7 ps at tt, slow and
       fast, spe 10.24, 16.55 and 11.46 ps, spur -104.6, -102.0 and -91.0 dBc and
       iu_ua 15.86, 13.37 and 18.84 uA. Its fast pulse is shorter than the 91.3 ps
       listed before because widedet moved the worst point to code 11 at 0.85 V, and
       the pulse depends on which input comes last (113.4 against 118.6 ps at tt with
       div 30 ps early or late, diagnostic).
       The first build (8bf6991: a 10 um and gate on x, rppd 0.5 x 2.2 um into a
       24/8 um inverter, and an 8 um NMOS from rst on each half's x) gave 120.7, 148.7
       and 99.7 ps, and 136.6 and 92.1 ps at slow_bcs and fast_wcs, where the worst
       point also moved to code 11 at 0.85 V (109.8 against 118.2 ps for div early or
       late, diagnostic). The spur was -102.0, -103.9 and -97.1 dBc and iu_ua within
       2.5 % of the above, but the and gate's load on x moved upb's set edge 3.8 ps
       against up (diagnostic), and spe rose to 13.59, 19.86 and 9.68 ps.
       The second build (53f5f99: the and gate fed from a 2/4 um copy of x taken from b,
       rppd 2.9 um) gave spe 10.98, 10.37 and 11.94 ps, but the charge gain near zero
       fell from 507.6 to 408.7 uA (code 31, 0.6 V, tt), so iu_ua read 12.77, 11.98 and
       14.89 uA, the pulse 101.8, 119.0 and 86.9 ps and the spur -92.5, -93.4 and
       -90.1 dBc. Neither the copy's load on b nor the x pull-down causes the lower
       gain (diagnostic copies), and its cause is not found.
       Figures are from ``signoff sim signoff/tsuqa.toml pfdcp --corner C --samples 0``
       and ``signoff sim benches/crossings.toml pfdcp --corner C --samples 0`` on the
       commits named (schematic).
     - Not fixed; the netlist of df27fbf stands. A width that gate delays do not set
       needs the reset to end up, upb, dn and dnb at their drivers, with the trigger
       taken as early in the set path as that, so that the two paths' gate delays
       cancel and the RC is most of the pulse.
   * - loop bench, first cycle's charge
     - first_charge and icp_seen were missed (0.662, 0.663 and 0.771 of Icp times the
       net on-time at tt, slow and fast, CI run of fe50d49), and in the typical run the
       ratio rose over 19 cycles. We suspected the start, so a diagnostic deck of bias,
       refbuf, PFD, pump and filter was started as the lock run starts and run at a
       fixed 130 ps lag, with a 0 V probe on the pump's output (schematic, tt, code 18,
       0.62 V, on df27fbf, not kept). At the same 159.7 ps net on-time the charge past
       the probe was 28.4 fC in cycle 1 and 33.6 fC from cycle 15, while pb, ib_cp,
       vcasn, vcasp and the code gates stayed within 0.7 mV of their start at every
       quiet moment and vrep trailed vcp by at most 5.2 mV. Eight cycles at zero lag
       before the step changed the first stepped cycle only from 28.4 to 28.7 fC, so the
       start was not the cause. The missing charge in each cycle was 0.50 to 0.55 pF
       times the extra rise of vcp. An AC run of the idle pump shows 0.42 pF at vcp
       inside the pump at 1 MHz and 0.47 pF at 100 MHz. Of that, 0.27 pF is the
       released force buffer (input gates and output switches) and 0.16 pF the replica
       buffer's input. At the first cycle's quiet moment vcp still holds most of the
       charge, because R1 C2 is about 10 ns, so this capacitance, the varactor, vwin's
       input and the C1 switch took about a quarter of it, and none of them was counted.
     - The bench reads the charge from a 0 V probe between the pump and vcp, plus the
       pump's own capacitance at vcp times vcp. That capacitance comes from a small AC
       deck at the preset level and the trimmed code, read at 100 MHz. In the
       diagnostic deck the ratio is then flat from cycle 1, with or without the
       warm-up: 0.907 in cycle 1 (0.908 after the warm-up) and 0.914 in cycle 12 at tt.
       Started 130 ps early, the same deck gives 1.051, so the two sides centre on 0.98
       and the rest is the pump's static phase error, about 10 ps of the 140 to 160 ps
       on-time. The same deck gives 0.871 and 1.095 at slow (code 16, 0.58 V) and
       0.933 and 0.972 at fast (code 20, 0.70 V), late and early, in cycle 1. The
       typical loop bench then gives first_charge 0.864 and icp_seen 13.6 % (the
       transistor run's first cycle, 31.4 fC at 149.1 ps and Icp 243.6 uA, against
       24.0 fC counted on the filter's capacitors alone) and 1.016 from the early
       settling run (``signoff sim signoff/tsuqa.toml loop --corner tt`` on aa7fa79).
       Slow and fast were not run on the bench.
   * - loop bench, start of the pump's reference
     - With the whole charge counted, the typical bench's first cycle still showed 0.864
       from the late side and 1.016 from the early settling run, against 0.907 and
       1.051 in the diagnostic deck, so both pump currents were about 4 % low in the
       lock runs alone. The snapshot held ib_cp at 341.70 mV during the operating point,
       against 343.96 mV at DC, because the second warm-up's free-running pump had left
       it there, and the pump's gate lines were solved from it (pb 773.47 mV against
       771.14 mV). Released, ib_cp rose with a time constant of about 7 ns and was still
       1.06 mV low at the end of the first cycle (a copy of the typical settling run of
       aa7fa79 with ib_cp, nb0 and pb saved).
     - ib_cp is left to the operating point with the pump's own nodes, in the
       transistor and the settling runs. It then starts at 343.95 mV and stays within
       0.06 mV of it in the settling run and 0.35 mV in the transistor run. From the
       same snapshot the transistor run's first cycle gives 0.901 (32.71 fC at
       149.1 ps, icp_seen 9.9 %) and 0.89 to 0.90 over cycles 2 to 7, and the early
       settling run gives 1.047 with lock_early 20.54 ps as before. These are
       copies of the typical bench's decks of aa7fa79 with the hold removed and the
       transistor run cut to 10 cycles. The whole bench was not run again after this
       change, and slow and fast were not run.
   * - widedet, crossings (DR-31)
     - A first mutex cell fed each NAND straight from the inverter that read the RC, and
       clocked the flops four gates after both inputs were high. The slow edge left the
       mutex 50 to 80 ps from deciding a 10 ps lead, and the master needed its input
       about 60 ps before the clock, so the flops' timing set the trips and not the race
       (a deck of widedet alone between two inverter drivers, not committed).
     - Three inverters on every request, and the flops close at the PFD's reset end.
   * - widedet, crossings (DR-31)
     - One RC per side against the other input through the same three inverters. A
       working copy with 14 and 24 um gave trips of 34.04 and 45.95 ps at tt and 33.94
       and 37.88 ps at slow_bcs (copies of the widedet bench with the calibration run
       and the rising sweeps only), so up's trip had a gate share from the PFD's skew and
       dn's a negative one. Its flops also closed three stages after ub or db fell, as
       soon as a request's fall could reach the mutex's output. With the clock taken
       from ui and di, the receivers that read a slow ramp added so much gate delay that
       the up-led trip ran from 58 ps at fast to 86 ps at slow_cold (the deck of widedet
       alone).
     - A short RC in each reference path, read by the same inverters, so that only the
       difference of two RCs is left. The first inverters pull down strongly, which
       moved the trip less with temperature than a balanced pair in the same deck.
   * - widedet, hysteresis
     - On a2fb06a the flops closed one or two stages after ui or di rose. Near the
       trip the mutex was still settling then, and the master's last state decided:
       trips and releases of 48.05 and 45.94 ps against 45.03 and 37.05 ps at tt, and
       58.16 and 57.71 ps against 55.05 and 52.63 ps at slow_cold (``signoff sim
       widedet`` at tt and ``signoff sim benches/crossings.toml widedet --corner
       slow_cold`` on a2fb06a). A weak stage in dn's request, meant to add a gate share,
       also slowed its mutex.
     - Two more inverters before the flops' clocks (bb42154), which still close at
       least two stages before a request's fall reaches the mutex. dn's RC is 17.5 um
       and its request has no weak stage.
   * - widedet, trip range and hysteresis
     - On bb42154 every widedet row holds at the three corners and the four crossings,
       but the trips do not reach 45 ps everywhere. They run from 33.84 ps (dn-led,
       fast_hot) to 54.13 ps (up-led, slow_cold), with 41.97 and 38.18 ps at slow_bcs,
       and the releases still sit 2.9 to 5.2 ps under the trips (``signoff sim widedet``
       at tt, slow and fast and ``signoff sim benches/crossings.toml widedet`` at each
       crossing, ``--samples 0``). The difference of two rppd RCs read by gate
       inverters spread by 0.79 to 1.23 of typical over the corners (a deck of refbuf,
       the PFD and widedet with the pump's switches as load, not committed), more than
       the rppd sheet alone, and it ran longer cold and shorter hot. widedet_60ps holds slow_cold's 54 ps under 60 ps, and
       that leaves the low corners under 45 ps.
     - Not fixed. A trip that tracks needs a threshold that does not move with the
       devices, or a trip taken from the oscillator's own period. The cause of the
       remaining hysteresis is not found. Closing the flops two stages later cut it
       from 8 to 2 ps at tt in the deck above, and the bench still shows 3.1 ps there.

   * - cp, lpf, force bench, slow_cold
     - At the slow_cold crossing (ss, 1.14 V, -40 C, wcs passives) force_settle was
       345.45 ns against 300 ns, with the power-up the worst step, and force_c1 was
       12.97 mV against 1 mV (``signoff sim benches/crossings.toml force --corner
       slow_cold --samples 0`` on 0eaf588, schematic). Three transmission gates sit
       near both thresholds there. The C1 switch was 1.45 kohm at mid-rail (205 ohm
       at tt), so C1's node followed vcp with a time constant near 80 ns. The Miller
       gate was 10.5 kohm (1.2 kohm at tt), which left a tail of about 35 ns after every
       slew. The bit cell's 2 um PMOS pass left the buffer's fpb line 40 mV above pb
       10 ns into the power-up and 14 mV above it through the slew, so the output
       source gave 253 uA instead of 316 (copies of that run's deck with the nodes and
       currents saved, and a DC deck of the gates at vdd / 2).
     - A 16 um PMOS beside the bit cell's pass, four Miller gates in parallel with Xrz
       raised to 1.9 kohm to keep the tt zero, and a C1 switch of 60 um NMOS and
       120 um PMOS (68 ohm at tt, 484 ohm at slow_cold). force_settle is then 210.4,
       275.2 and 158.0 ns at tt, slow and fast, and 268.3, 171.0, 208.6 and
       207.4 ns at slow_cold, fast_hot, slow_bcs and fast_wcs, with force_c1 at most
       0.31 mV (``signoff sim`` of the force bench at each corner with
       ``--samples 0`` on 4588b3b, schematic). The buffer's current is unchanged.
       The phase margin was not computed again for these sizes.
   * - cp, lpf, force bench, slow_cold
     - Four sizings missed on the way, all on copies of the slow_cold force deck of
       0eaf588 with sizes edited (schematic). A C1 switch three or five times wider met
       force_c1 (0.116 and 0.094 mV) but left force_settle at 348.4 and 345.9 ns. An
       output of twelve units instead of nine with the fivefold switch gave 343.0 ns,
       because the weak fpb pass held the slew near 4.2 V/us. The fpb pass with a
       fourfold switch gave 295.9 ns, and the fourfold switch alone moved force_settle
       from 198.6 to 218.7 ns at tt and from 260.9 to 285.7 ns at slow, since a lower
       switch resistance brings C1 into the buffer's loop. Four Miller gates with the
       1.1 kohm Xrz gave 245.9 ns at slow_cold but 227.0 ns at tt and 272.0 ns at slow,
       with a 97 mV overshoot on the step to vr_hi at slow_cold.
     - Xrz was raised to 1.9 kohm, so that the zero at tt is where it was, and the
       switch was kept at three times its earlier size (the entry above).
   * - cp, lpf, loop and blockpower benches
     - The force repair of the two entries above (4588b3b, merged as d46aea8) failed
       the clean-clone CI run of d46aea8 (empty HOME). The loop bench stopped at its
       model comparison at every corner: R1-C1, C2, R3-C3 followed the filter's
       impedance table only within 4.4 %. The table's capacitances are the filter's
       capacitors as ngspice lists them, so the threefold switch's own junction and
       overlap capacitance on vcp and nz was seen in the impedance and not in the
       table. The blockpower bench's operating point at tt also failed ("Transient op
       failed, timestep too small"); that cause was not studied.
     - Reverted (1accc58): the cp and lpf netlists of 0eaf588 stand, and force_settle
       and force_c1 at slow_cold stay listed. A repair needs a C1 switch whose own
       capacitance the filter counts (a smaller switch with a stronger gate drive, or
       the switch's capacitance in the filter's table and the model), and the Miller
       loop's phase margin computed again at every corner and crossing.
   * - blockpower bench, tt
     - In the clean-clone CI runs of d46aea8 and 1811043 the blockpower bench's
       operating point failed at tt in every stepping ("Transient op failed, timestep
       too small", every node NaN), so power_blocks had no figure. The last green run
       of the bench was before the RC-race widedet (bb42154), which hangs a
       cross-coupled NAND mutex and four long RCs on up and dn.
     - The deck sets the PFD's two state nodes high with ``.nodeset``, as the pfdcp
       bench holds them with ``.ic``. Copies of that run's deck with only the
       operating point: the nodeset alone converged in dynamic gmin stepping; an
       ``.ic`` on the same nodes, ngspice's default operating point iterations instead
       of noopiter, and both together each failed gmin and source stepping, and were
       stopped in the transient operating point that ngspice tries last, where the CI
       run's own deck had failed.
   * - phsel (first design), phsel bench
     - Three CML latches a path, clocked by Q for x and by I for y, retime the select of
       a two-stage cascode mux (a = y ? Qb : I, b = y ? Ib : Q, out = x ? b : a), so each
       switch should fall in the 78 ps during which the old and new phase are equal. The
       select moves in 60 to 80 ps because the last latch's clock is qdiv's small swing
       and its load is eight cascode gates, so the edge next to a switch moves. A request
       that lands on a latch's clock edge resolves late (-36 ps and a runt at tt). The
       feedback buffer's RC degeneration, whose DC gain is a third of its gain at 3.2 GHz,
       also moves the edges after a 1.25 T cycle by several ps, decaying over about
       0.7 ns. step_err_ps is 9.14 ps at fast; tt and slow lose a step or make a runt
       (signoff sim phsel at each corner on b970db5). Hung directly on qdiv, the pairs
       and latch clocks stopped qdiv dividing at slow.
     - Input buffers, one on I and one on Q, give qdiv the dummy buffer's load, and
       quad_spacing holds (1.93 deg worst of 30 tt samples). The step error is not
       mended; frac_step stays listed.
   * - phsel (second design), phsel bench
     - The step goes through the OR of the old and new phase (two CML branches with
       CMOS-steered tails and an offset current, so the output is one phase or the OR of
       two), which allows each enable 3T/4 instead of T/4. Four AC-coupled self-biased
       inverter converters give CMOS phase clocks, and twelve flops put "old off" half a
       period after "new on". At fast every step came but the rise steps were about
       +6 ps and the fall steps -6.5 ps (9.16 ps); at tt a fall step split over two
       periods (-38 then +34 ps), and at slow the converters stalled for nanoseconds.
       The OR of two high branches is +0.46 V against +-0.18 V, which the feedback
       buffer's boost turns into edge shifts.
     - Not landed. Its next steps: a CML gain stage ahead of the converters, a limited
       OR level, and a step measured as the shift of the edges after the buffer's
       transient, which is what the PFD sees.
   * - tsuqa_core with phsel and stepseq, div bench at slow
     - With phsel in the feedback path in place of the dummy buffer and stepseq on ck
       (5b29ee9), the div bench at slow miscounted (div_count 1, div_top_count 6) and
       c2c_swing fell to 89.2 %. The feedback buffer's swing was 0.12 V against about
       0.2 V before, with phsel's three CML stages now before it, and stepseq adds about
       24 fF to ck (signoff sim div --corner slow on b970db5); which of the two costs
       the count was not studied. tt and fast held
       every div row, and the blockpower bench's operating point failed until vntol and
       abstol were loosened.
     - Reverted from the core: tsuqa_core keeps the integer feedback path, and phsel and
       stepseq are simulated in the phsel and divfrac benches. Listed as
       design:phsel:core.
   * - stepseq, standalone deck at slow
     - The sequencer dropped the second of two steps in a row at slow: yb fell about
       250 ps after the ck edge, yr rose behind its 22 fF of route and phsel input, and
       dx, built from yr, fell only after ck had gone low, so the xb flop's first stage
       did not charge in the low phase. With ck below mid-rail for 130 ps it dropped 7 of
       48 steps (a deck of stepseq beside pcnt, scnt and fcnt's input stage on one ck,
       every j from every Johnson state).
     - Found but not landed: dx takes y from its own minimum inverter on yb, which took
       slow to 48 of 48 at 1.6 GHz and at 130 ps low. It was not rerun at tt, fast or
       the divide-by-3 period, nor in the divfrac bench, so the landed sequencer is the
       one the divfrac rows name.
   * - CI time
     - A clean-clone ``.ci/run`` of 9113abd took 147.5 minutes against CI's 120. The same
       decks took about 1.5 times the CPU seconds of earlier runs on this machine (the
       loop bench 6438 against 4138 CPU s at tt, divfrac 2789 against 1779), the model
       bench's hold and gain runs added about 20 CPU minutes a corner, which the
       pump_reference_double fault runs again, divfrac started 62 minutes in and ended
       the spec group at 123 minutes, and the faults took 23 minutes.
     - tt and fast take the 1.5 ps step, blockpower 2 ps, divfrac one run a word, and the
       longest project benches start first among the project's rows. The clean-clone
       run of da406ba still took about 131 minutes (spec group 6593 s). The loop
       bench's slow and fast runs, niced, got a third of a core beside the divfrac runs
       (reniced to the default from minute 62, outside the bench), and widedet at fast
       stopped at its 15-minute limit. The model bench's decks shared the loop module's three ngspice slots, so its
       six workers ran three decks at a time, and the fault's rerun at fast alone took
       11 minutes. The loop's runs then kept the default niceness, the model's decks were
       bounded by its own six workers (``signoff sim model --corner tt`` then took 411 s with nothing
       beside it, with the CI run's figures), and the time-outs are about twice that run's
       wall time, but CI of cc7a186 was cut at 7200 s. The loop bench now
       makes the specification's two runs at every corner (tt's 32-cycle lock run alone
       had taken 3122 CPU s; ``make lock`` makes it), and the divfrac bench, whose chain
       with phsel in the feedback path is not the core's, runs by ``make divfrac``
       outside CI. A clean-clone run of d537355 with six model decks at a time at each
       corner (18 niced threads, and a separate loop bench run beside it for its first 40
       minutes) gave the loop's force runs half a core each; it was stopped at minute
       57. With four, the clean-clone run of 5fcec45 passed in 114.5 minutes and 829 CPU
       minutes (spec group 5727 s, faults 1086 s), 5.5 minutes under the limit, with the
       benches' CPU seconds inflated by the load (osc up to 2.4 times its time in the run
       of da406ba). div and fcnt now start before the short project benches, and the
       model bench's block runs during its first stage (neither run in a whole CI); CI
       time stays open (design:ci:time).
