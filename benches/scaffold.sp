* tsuqa scaffold loop: transistor bias, refbuf, pfd, cp and lpf around a behavioural oscillator and divider
* The behavioural part is bench only: f = f0 + kvco (vctrl - v0), with the chord gain of
* the loop bench's force runs at typical.
.param tref=5n n=32 f0=6.4g v0=0.6 kvco=320meg
* The first feedback edge comes about 130 ps after the first refb edge (refbuf takes
* about 55 ps), so the loop starts with the feedback late.
.param ref_delay=2n t_first=2.21n tstop={ref_delay+45.5*tref}

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* reference, 0 / vdd square through 50 ohm with 50 ps edges
vref refsrc 0 pulse(0 {vdd} {ref_delay} 50p 50p {tref/2-50p} {tref})
rref refsrc ref 50

* preset codes: pump code 24, force off
vpd pd 0 0
vi0 icp0 0 0
vi1 icp1 0 0
vi2 icp2 0 0
vi3 icp3 0 {vdd}
vi4 icp4 0 {vdd}
vfrc frc 0 0
vfs0 fsel0 0 0
vfs1 fsel1 0 0

Xbias vdd vss pd ib_cp ib_vco ib_qdiv ib_buf1 ib_buf2 ib_fb ib_dum vr_lo vr_mid vr_hi bias
Xrefbuf vdd vss ref refb clk refbuf
Xpfd vdd vss refb div up upb dn dnb pfd
Xcp vdd vss up upb dn dnb ib_cp icp0 icp1 icp2 icp3 icp4 frc fsel0 fsel1 vr_lo vr_mid vr_hi vcp cp
Xlpf vcp vctrl vss lpf

* bias outputs of the oscillator and CML blocks into diode loads
Xd1 ib_vco ib_vco vss vss sg13_lv_nmos w=2u l=0.5u
Xd2 ib_qdiv ib_qdiv vss vss sg13_lv_nmos w=2u l=0.5u
Xd3 ib_buf1 ib_buf1 vss vss sg13_lv_nmos w=2u l=0.5u
Xd4 ib_buf2 ib_buf2 vss vss sg13_lv_nmos w=2u l=0.5u
Xd5 ib_fb ib_fb vss vss sg13_lv_nmos w=2u l=0.5u
Xd6 ib_dum ib_dum vss vss sg13_lv_nmos w=2u l=0.5u
Xlclk clk vss cparasitic c=20f

* behavioural oscillator phase in cycles, and the divider's square wave
bph 0 ph i={f0+kvco*(v(vctrl)-v0)}
cph ph 0 1
bdiv divsrc 0 v={vdd/2*(1+tanh(40*sin(2*pi*v(ph)/n)))}
rdiv divsrc div 200

.ic v(ph)={n-f0*t_first} v(vcp)={v0} v(vctrl)={v0}
.save v(refb) v(div) v(vctrl) v(vcp) i(vdd)
.tran 1p {tstop} 0 2p

.control
set wr_singlescale
set wr_vecnames
run
wrdata scaffold.txt v(refb) v(div) v(vctrl) v(vcp)
.endc
.end
