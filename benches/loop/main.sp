* tsuqa whole loop on transistors from a phase error
* The core is tsuqa_core without fcnt's counter stages (tsuqa.loop.loop_core).
* Parameters, initial conditions, .tran and .control come from tsuqa.loop:
* tref ref_delay frc_on fsel0_on fsel1_on band0..band3 code0..code4 pbit0..pbit3 sbit0 sbit1

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* reference, 0 / vdd square through 50 ohm with 50 ps edges
vref refsrc 0 pulse(0 {vdd} {ref_delay} 50p 50p {tref/2-50p} {tref})
rref refsrc ref 50

* preset logic outputs, static CMOS levels
vpd pd 0 0
vb0 b0 0 {vdd*band0}
vb1 b1 0 {vdd*band1}
vb2 b2 0 {vdd*band2}
vb3 b3 0 {vdd*band3}
vi0 icp0 0 {vdd*code0}
vi1 icp1 0 {vdd*code1}
vi2 icp2 0 {vdd*code2}
vi3 icp3 0 {vdd*code3}
vi4 icp4 0 {vdd*code4}
vfrc frc 0 {vdd*frc_on}
vfs0 fsel0 0 {vdd*fsel0_on}
vfs1 fsel1 0 {vdd*fsel1_on}
vp0 p0 0 {vdd*pbit0}
vp1 p1 0 {vdd*pbit1}
vp2 p2 0 {vdd*pbit2}
vp3 p3 0 {vdd*pbit3}
vs0 s0 0 {vdd*sbit0}
vs1 s1 0 {vdd*sbit1}
vgate gate 0 {vdd}
vclr clr 0 0

Xcore vdd vss ref pd b0 b1 b2 b3 icp0 icp1 icp2 icp3 icp4 frc fsel0 fsel1
+ p0 p1 p2 p3 s0 s1 gate clr clk lo hi
+ oip oin oqp oqn wide tsuqa_core

* logic inputs on clk, lo, hi and wide
Xlclk clk vss cparasitic c=20f
Xllo lo vss cparasitic c=5f
Xlhi hi vss cparasitic c=5f
Xlwide wide vss cparasitic c=20f

* lane clock spine, one line a phase
Xsip oip fip vss spine
Xsin oin fin vss spine
Xsqp oqp fqp vss spine
Xsqn oqn fqn vss spine
