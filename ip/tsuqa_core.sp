* tsuqa core: wiring of the leaf blocks
.subckt tsuqa_core vdd vss ref pd b0 b1 b2 b3 icp0 icp1 icp2 icp3 icp4 frc fsel0 fsel1
+ p0 p1 p2 p3 s0 s1 gate clr clk lo hi
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 oip oin oqp oqn wide

* bias and reference path
Xbias vdd vss pd ib_cp ib_vco ib_qdiv ib_buf1 ib_buf2 ib_fb ib_dum vr_lo vr_mid vr_hi bias
Xrefbuf vdd vss ref refb clk refbuf
Xpfd vdd vss refb div up upb dn dnb pfd
Xwd vdd vss up dn wide widedet

* pump, filter and window
Xcp vdd vss up upb dn dnb ib_cp icp0 icp1 icp2 icp3 icp4 frc fsel0 fsel1 vr_lo vr_mid vr_hi vcp frcs frcsb cp
Xlpf vcp vctrl frcs frcsb vdd vss lpf
Xvwin vdd vss vcp vr_lo vr_hi lo hi pd vwin

* oscillator and quadrature divider
Xvco vdd vss vctrl ib_vco b0 b1 b2 b3 tkp tkn pd vco
Xcoil tkp tkn vss coil
Xqdiv vdd vss tkp tkn ib_qdiv ip in qp qn pd qdiv

* spine, feedback and dummy buffers
Xbufi vdd vss ip in ib_buf1 oip oin cmlbuf
Xbufq vdd vss qp qn ib_buf2 oqp oqn cmlbuf
Xbuffb vdd vss ip in ib_fb fbp fbn cmlbuf
Xbufdum vdd vss qp qn ib_dum dmp dmn cmlbuf

* The dummy's outputs carry the routing that the feedback buffer has to pre23.
Xwdmp dmp vss cparasitic c=20f
Xwdmn dmn vss cparasitic c=20f

* feedback divider and frequency counter
Xpre vdd vss fbp fbn mc prp prn pd pre23
Xc2c vdd vss prp prn ck pd c2c
Xpcnt vdd vss ck p0 p1 p2 p3 tc div pd pcnt
Xscnt vdd vss ck tc s0 s1 mc pd scnt
Xfcnt vdd vss ck gate clr q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 pd fcnt
.ends tsuqa_core
