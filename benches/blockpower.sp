* blockpower: supply power of the core's blocks, each group on its own 0 V probe, loop forced at vr_mid
.include benches/lib/spine.sp
* From 30 ns on, every group's 5 ns average is within 1 % of the one before but fcnt's,
* which swings by up to 9 % with its count, and refbuf's, which swings with its divided
* clock. The average is taken over the last six reference cycles (three of that clock),
* 20 to 50 ns. Runs of this bench at tt to 50 and 80 ns.
.param tstop=50n twin=30n
.csparam t_stop={tstop}
.csparam t_from={tstop - twin}
.csparam supply={vdd}

* supply and one probe a group
vsup vdd 0 {vdd}
vbias vdd vdd_bias 0
vrefbuf vdd vdd_refbuf 0
vpfdwd vdd vdd_pfdwd 0
vcp vdd vdd_cp 0
vvwin vdd vdd_vwin 0
vvco vdd vdd_vco 0
vqdiv vdd vdd_qdiv 0
vspine vdd vdd_spine 0
vfbdum vdd vdd_fbdum 0
vpre23 vdd vdd_pre23 0
vc2c vdd vdd_c2c 0
vpscnt vdd vdd_pscnt 0
vfcnt vdd vdd_fcnt 0
vss vss 0 0

* reference, 0 / vdd square through 50 ohm with 50 ps edges
vref refsrc 0 pulse(0 {vdd} 1n 50p 50p 2.45n 5n)
rref refsrc ref 50

* force on vr_mid, band 9, pump code 19, P 8, S 0
* fcnt's gate high and clr low, as the lock detector holds them
vpd pd 0 0
vb0 b0 0 {vdd}
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 {vdd}
vi0 icp0 0 {vdd}
vi1 icp1 0 {vdd}
vi2 icp2 0 0
vi3 icp3 0 0
vi4 icp4 0 {vdd}
vfrc frc 0 {vdd}
vfs0 fsel0 0 0
vfs1 fsel1 0 0
vp0 p0 0 0
vp1 p1 0 0
vp2 p2 0 0
vp3 p3 0 {vdd}
vs0 s0 0 0
vs1 s1 0 0
vgate gate 0 {vdd}
vclr clr 0 0

* bias and reference path
Xbias vdd_bias vss pd ib_cp ib_vco ib_qdiv ib_buf1 ib_buf2 ib_fb ib_dum vr_lo vr_mid vr_hi bias
Xrefbuf vdd_refbuf vss ref refb clk refbuf
Xpfd vdd_pfdwd vss refb div up upb dn dnb pfd
Xwd vdd_pfdwd vss up dn wide widedet

* pump, filter and window
* lpf's vdd is only the body of its force switch, so it shares the pump's probe.
Xcp vdd_cp vss up upb dn dnb ib_cp icp0 icp1 icp2 icp3 icp4 frc fsel0 fsel1 vr_lo vr_mid vr_hi vcp frcs frcsb cp
Xlpf vcp vctrl frcs frcsb vdd_cp vss lpf
Xvwin vdd_vwin vss vcp vr_lo vr_hi lo hi pd vwin

* oscillator and quadrature divider
Xvco vdd_vco vss vctrl ib_vco b0 b1 b2 b3 tkp tkn pd vco
Xcoil tkp tkn vss coil
Xqdiv vdd_qdiv vss tkp tkn ib_qdiv ip in qp qn pd qdiv

* spine, feedback and dummy buffers
Xbufi vdd_spine vss ip in ib_buf1 oip oin cmlbuf
Xbufq vdd_spine vss qp qn ib_buf2 oqp oqn cmlbuf
Xbuffb vdd_fbdum vss ip in ib_fb fbp fbn cmlbuf
Xbufdum vdd_fbdum vss qp qn ib_dum dmp dmn cmlbuf
Xwdmp dmp vss cparasitic c=20f
Xwdmn dmn vss cparasitic c=20f

* feedback divider and frequency counter
Xpre vdd_pre23 vss fbp fbn mc prp prn pd pre23
Xc2c vdd_c2c vss prp prn ck pd c2c
Xpcnt vdd_pscnt vss ck p0 p1 p2 p3 tc div pd pcnt
Xscnt vdd_pscnt vss ck tc s0 s1 mc pd scnt
Xfcnt vdd_fcnt vss ck gate clr q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 pd fcnt

* logic outputs to ctrl
Xlclk clk vss cparasitic c=20f
Xlwide wide vss cparasitic c=20f
Xllo lo vss cparasitic c=5f
Xlhi hi vss cparasitic c=5f

* lane clock spine, one line a phase
Xsip oip fip vss spine
Xsin oin fin vss spine
Xsqp oqp fqp vss spine
Xsqn oqn fqn vss spine

* The run starts from the operating point, with the bias and the forced filter already
* settled, and a short differential current pulse starts the tank as in the osc bench.
ikick tkp tkn pulse(0 8m 10p 10p 10p 30p 1)

* Gear, because the TSPC counters' floating nodes stop trap in long runs (pdcore bench).
* Without noopiter the operating point of the core with thirteen C1 plates and the wider
* mc flop failed in every stepping (CI run of fe50d49). With it ngspice starts at gmin
* stepping, which converges on that netlist, on a877853's and on each change alone.
.option method=gear noopiter

* With the RC-race widedet every stepping of the operating point failed at tt (CI run of
* 1811043). The PFD's two state nodes start high, as the pfdcp bench holds them, and the
* operating point then converges.
.nodeset v(xpfd.xsu.b)={vdd} v(xpfd.xsd.b)={vdd}

* A 2 ps step gave every group's power within 0.5 % of the 1 ps run, and p_core_mw
* within 0.001 %, in 62 % of its CPU time (its tt deck from a clean-clone run of 9113abd,
* rerun at 2 ps).
.control
set num_threads=1
save i(vbias) i(vrefbuf) i(vpfdwd) i(vcp) i(vvwin) i(vvco) i(vqdiv) i(vspine) i(vfbdum)
+ i(vpre23) i(vc2c) i(vpscnt) i(vfcnt) v(vctrl) v(div)
tran 2p $&t_stop 0 2p
rusage time

* An aborted transient leaves t_end at 0.
let t_end = 0
let t_end = time[length(time) - 1]
if t_end < t_stop - 1p
  echo blockpower: transient stopped at $&t_end s
  quit 1
end
wrdata blockpower_i.txt i(vbias) i(vrefbuf) i(vpfdwd) i(vcp) i(vvwin) i(vvco) i(vqdiv)
+ i(vspine) i(vfbdum) i(vpre23) i(vc2c) i(vpscnt) i(vfcnt)

* average current of each group over the last reference cycles
let p_core_mw = 0
foreach block bias refbuf pfdwd cp vwin vco qdiv spine fbdum pre23 c2c pscnt fcnt
  let i_$block = 1e30
  meas tran i_$block avg i(v$block) from=$&t_from to=$&t_stop
  let i_block = i_$block
  if i_block > 1e29
    echo blockpower: measurement of $block failed
    quit 1
  end
  let p_mw = 1e3*supply*i_block
  let p_core_mw = p_core_mw + p_mw
  echo p_{$block}_mw = $&p_mw
end
echo p_core_mw = $&p_core_mw
.endc
.end
