* refbuf and PFD into the pump; the reset sets both outputs' on-time in lock
* model.bench sets tref, ref_delay and the code bits, and adds the feedback source and
* what vcp sees.

vdd vdd 0 {vdd}
vss vss 0 0
vpd pd 0 0

* reference, 0 / vdd square through 50 ohm with 50 ps edges
vref refsrc 0 pulse(0 {vdd} {ref_delay} 50p 50p {tref/2-50p} {tref})
rref refsrc ref 50

* feedback from a CMOS gate like pcnt's output stage, its input dsrc falling at each edge
Xdn div dsrc vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xdp div dsrc vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2

Xbias vdd vss pd ib_cp ib_vco ib_qdiv ib_buf1 ib_buf2 ib_fb ib_dum vr_lo vr_mid vr_hi bias
Xrefbuf vdd vss ref refb clk refbuf
Xpfd vdd vss refb div up upb dn dnb pfd
Xwd vdd vss up dn wide widedet
Xlwide wide vss cparasitic c=20f
vi0 icp0 0 {vdd*code0}
vi1 icp1 0 {vdd*code1}
vi2 icp2 0 {vdd*code2}
vi3 icp3 0 {vdd*code3}
vi4 icp4 0 {vdd*code4}
vfrc frc 0 0
vfs0 fsel0 0 0
vfs1 fsel1 0 0
Xcp vdd vss up upb dn dnb ib_cp icp0 icp1 icp2 icp3 icp4 frc fsel0 fsel1 vr_lo vr_mid vr_hi vcp frcs frcsb cp

* the logic clock's load
Xlclk clk vss cparasitic c=20f
Xd1 ib_vco ib_vco vss vss sg13_lv_nmos w=8u l=0.5u ng=4
Xd2 ib_qdiv ib_qdiv vss vss sg13_lv_nmos w=2u l=0.5u
Xd3 ib_buf1 ib_buf1 vss vss sg13_lv_nmos w=2u l=0.5u
Xd4 ib_buf2 ib_buf2 vss vss sg13_lv_nmos w=2u l=0.5u
Xd5 ib_fb ib_fb vss vss sg13_lv_nmos w=2u l=0.5u
Xd6 ib_dum ib_dum vss vss sg13_lv_nmos w=2u l=0.5u
