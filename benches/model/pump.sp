* pump with vcp held at vhold; code, up and dn come from model.bench

vdd vdd 0 {vdd}
vss vss 0 0
vpd pd 0 0
* code bits, up and dn: PWL sources written by model.bench
vfrc frc 0 0
vfs0 fsel0 0 0
vfs1 fsel1 0 0


Xbias vdd vss pd ib_cp ib_vco ib_qdiv ib_buf1 ib_buf2 ib_fb ib_dum vr_lo vr_mid vr_hi bias
Xcp vdd vss up upb dn dnb ib_cp icp0 icp1 icp2 icp3 icp4 frc fsel0 fsel1 vr_lo vr_mid vr_hi vcp frcs frcsb cp

* the other bias outputs into diodes like their blocks'
Xd1 ib_vco ib_vco vss vss sg13_lv_nmos w=8u l=0.5u ng=4
Xd2 ib_qdiv ib_qdiv vss vss sg13_lv_nmos w=2u l=0.5u
Xd3 ib_buf1 ib_buf1 vss vss sg13_lv_nmos w=2u l=0.5u
Xd4 ib_buf2 ib_buf2 vss vss sg13_lv_nmos w=2u l=0.5u
Xd5 ib_fb ib_fb vss vss sg13_lv_nmos w=2u l=0.5u
Xd6 ib_dum ib_dum vss vss sg13_lv_nmos w=2u l=0.5u

* vcp held; the current into the holding source is read as a voltage for .noise
vhold vcp nhold 0
vset nhold 0 {vhold}
hmeter nmeter 0 vhold 1
vin nin 0 dc 0 ac 1
rin nin 0 1k

