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
     - Kvco at slow is 448 MHz/V near 6.4 GHz, above the calibration's 400 MHz/V
       acceptance, because the smaller swing narrows the varactor's C-V step; at fast the
       narrowest band is 94 MHz. Overlap is 28.4 % at tt and -40 C.
     - Open: the varactor bias does not track the swing.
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
       starts with the bias lines settled. In the design, holding the pump's sources
       biased during the force and steering their current to the replica instead would
       remove the slow release (not done).
   * - loop bench, slow corner
     - At slow the counters got no clock in the loop: c2c's output swung only from 1.15
       down to 0.46 V, so pcnt never counted, with the bias block's regulated CML
       currents (about 34 uA at slow against the div bench's fixed 50 uA).
     - Open (lock_corners and lock_start are pending at slow).
   * - loop bench
     - A NumPy float written with repr() into a .param line ("np.float64(2.3e-09)")
       stopped the lock run at its first line.
     - Parameters are written as plain numbers by one function, with a test.
