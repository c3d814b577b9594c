* tsuqa settling run: transistor bias, refbuf, pfd, cp and lpf around a fitted oscillator and divider
* Parameters, .ic, .tran and .control come from tsuqa.loop: tref ref_delay n f0 k1 k2 v0
* code0..code4. The behavioural part is bench only: f = f0 + k1 (vctrl - v0) + k2 (vctrl - v0)^2,
* fitted to the same bench's force runs on the whole transistor loop at this corner.

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* reference, 0 / vdd square through 50 ohm with 50 ps edges
vref refsrc 0 pulse(0 {vdd} {ref_delay} 50p 50p {tref/2-50p} {tref})
rref refsrc ref 50

* preset codes, force off
vpd pd 0 0
vi0 icp0 0 {vdd*code0}
vi1 icp1 0 {vdd*code1}
vi2 icp2 0 {vdd*code2}
vi3 icp3 0 {vdd*code3}
vi4 icp4 0 {vdd*code4}
vfrc frc 0 0
vfs0 fsel0 0 0
vfs1 fsel1 0 0

Xbias vdd vss pd ib_cp ib_vco ib_qdiv ib_buf1 ib_buf2 ib_fb ib_dum vr_lo vr_mid vr_hi bias
Xrefbuf vdd vss ref refb clk refbuf
Xpfd vdd vss refb div up upb dn dnb pfd
Xwd vdd vss up dn wide widedet
Xlwide wide vss cparasitic c=20f
Xcp vdd vss up upb dn dnb ib_cp icp0 icp1 icp2 icp3 icp4 frc fsel0 fsel1 vr_lo vr_mid vr_hi vcp_pump frcs frcsb cp
* current probe on the pump's output, as in the transistor run
vpump vcp_pump vcp 0
Xlpf vcp vctrl frcs frcsb vdd vss lpf
Xvwin vdd vss vcp vr_lo vr_hi lo hi pd vwin

* bias outputs of the oscillator and CML blocks into diode loads
Xd1 ib_vco ib_vco vss vss sg13_lv_nmos w=2u l=0.5u
Xd2 ib_qdiv ib_qdiv vss vss sg13_lv_nmos w=2u l=0.5u
Xd3 ib_buf1 ib_buf1 vss vss sg13_lv_nmos w=2u l=0.5u
Xd4 ib_buf2 ib_buf2 vss vss sg13_lv_nmos w=2u l=0.5u
Xd5 ib_fb ib_fb vss vss sg13_lv_nmos w=2u l=0.5u
Xd6 ib_dum ib_dum vss vss sg13_lv_nmos w=2u l=0.5u
Xlclk clk vss cparasitic c=20f
Xllo lo vss cparasitic c=5f
Xlhi hi vss cparasitic c=5f

* oscillator phase in cycles, and the divider's square wave
bph 0 ph i={f0}+{k1}*(v(vctrl)-{v0})+{k2}*(v(vctrl)-{v0})*(v(vctrl)-{v0})
cph ph 0 1
bdiv divsrc 0 v={vdd/2}*(1+tanh(40*sin(2*pi*v(ph)/{n})))

* divider output driver, as in pcnt
rdrv divsrc dg 200
Xd1n db dg vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xd1p db dg vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xd2n div db vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xd2p div db vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xlwdiv div vss cparasitic c=5f
