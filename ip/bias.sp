* bias: beta multiplier, vdd/R pump reference, swing-regulated CML currents, vdd-ratio ladder
.subckt bias vdd vss pd ib_cp ib_vco ib_qdiv ib_buf1 ib_buf2 ib_fb ib_dum vr_lo vr_mid vr_hi

* power-down control
Xpdi1 pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; min inverter, static
Xpdi2 pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* beta multiplier, 10 uA a branch
Xmb1 nb nb vss vss sg13_lv_nmos w=14u l=1u ng=2 ; gm/ID 20 at 10 uA
Xmb2 pb nb rs vss sg13_lv_nmos w=56u l=1u ng=8 ; K = 4
Xrb rs vss vss rppd w=1u l=25.5u ; sets 10 uA in weak inversion
Xmb3 nb pb vdd vdd sg13_lv_pmos w=22u l=1u ng=2 ; gm/ID 15 at 10 uA
Xmb4 pb pb vdd vdd sg13_lv_pmos w=22u l=1u ng=2

* start-up, off once nb carries current
Xms1 su vss vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 ; weak pull-up, lifts su within 10 ns
Xms2 su nb vss vss sg13_lv_nmos w=16u l=1u ng=2 ; pulls su low when running
Xms3 pb su sx vss sg13_lv_nmos w=2u l=0.5u ng=1 ; kicks pb down at power-up
Xms4 sx pdb vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ; no kick while pd = 1

* power-down clamps
Xpd1 pb pdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xpd2 nb pd vss vss sg13_lv_nmos w=2u l=0.13u ng=1
Xpd3 gr pdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xpd4 gs pdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* vdd-ratio ladder, rppd w=1u, 25 uA
Xlsw lt pd vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4 ; 0.1 % of vdd drop at 25 uA
Xla lt vr_hi vss rppd w=1u l=59.7u
Xlb vr_hi vr_mid vss rppd w=1u l=32.2u
Xlc vr_mid vr_lo vss rppd w=1u l=35u
Xld vr_lo lb vss rppd w=1u l=38.8u
Xle lb vss vss rppd w=1u l=18.3u

* reference ladder, a copy of the tap ladder that only the two OTAs load
* vs10 has a string of its own because the force selector's switching kicks the tap
* ladder by tens of mV, and on a shared string that moved every reference current.
Xlsw2 lr pd vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4 ; as Xlsw
Xlf1 lr lr1 vss rppd w=1u l=59.7u
Xlf2 lr1 lr2 vss rppd w=1u l=32.2u
Xlf3 lr2 lr3 vss rppd w=1u l=35u
Xlf4 lr3 vs10 vss rppd w=1u l=38.8u
Xlf5 vs10 vss vss rppd w=1u l=18.3u

* pump reference: 0.1 vdd across R_ref, six units of R1's rppd
Xoa1 oat vs10 xr oaa gnr vdd vss bias_ota
Xmt1 oat pb vdd vdd sg13_lv_pmos w=22u l=1u ng=2 ; 10 uA tail, slews the dominant pole
Xmnr gr gnr xr vss sg13_lv_nmos w=10u l=0.5u ng=2 ; gm/ID 20 at 11 uA, low Vgs
Xmpr gr gr vdd vdd sg13_lv_pmos w=14u l=1u ng=7 ; gm/ID 12 at 11 uA
Xcr gnr vss cap_cmim w=10u l=10u ; dominant pole, fast enough to settle in 10 ns from power-up
Xpd6 gnr pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xrr1 xr xr1 vss rppd w=1u l=6.7u
Xrr2 xr1 xr2 vss rppd w=1u l=6.7u
Xrr3 xr2 xr3 vss rppd w=1u l=6.7u
Xrr4 xr3 xr4 vss rppd w=1u l=6.7u
Xrr5 xr4 xr5 vss rppd w=1u l=6.7u
Xrr6 xr5 vss vss rppd w=1u l=6.7u

* CML reference: 0.1 vdd across an rsil replica
* The pass device is an NMOS because a PMOS gate would sit above this OTA's output range.
Xoa2 ost vs10 xs osa gn vdd vss bias_ota
Xmt2 ost pb vdd vdd sg13_lv_pmos w=22u l=1u ng=2 ; 10 uA tail, slews the dominant pole
Xmns gs gn xs vss sg13_lv_nmos w=20u l=0.5u ng=4 ; gm/ID 20 at 25 uA, low Vgs
Xmps gs gs vdd vdd sg13_lv_pmos w=28u l=1u ng=4 ; gm/ID 12 at 25 uA
Xcs gn vss cap_cmim w=10u l=10u ; dominant pole, fast enough to settle in 10 ns from power-up
Xpd5 gn pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xrs1 xs xs1 vss rsil w=0.5u l=86u ; 4.7 kohm in all, tracks the CML loads
Xrs2 xs1 xs2 vss rsil w=0.5u l=86u
Xrs3 xs2 xs3 vss rsil w=0.5u l=86u
Xrs4 xs3 vss vss rsil w=0.5u l=86u

* outputs
Xocp ib_cp gr vdd vdd sg13_lv_pmos w=30u l=1u ng=15 ; 15/7 x R_ref branch, 24 uA
Xovco ib_vco gr vdd vdd sg13_lv_pmos w=64u l=1u ng=32 ; 32/7 x R_ref branch, 50 uA, flat over temperature
Xoqd ib_qdiv gs vdd vdd sg13_lv_pmos w=56u l=1u ng=8 ; 2 x replica, 50 uA
Xob1 ib_buf1 gs vdd vdd sg13_lv_pmos w=56u l=1u ng=8
Xob2 ib_buf2 gs vdd vdd sg13_lv_pmos w=56u l=1u ng=8
Xofb ib_fb gs vdd vdd sg13_lv_pmos w=56u l=1u ng=8
Xodm ib_dum gs vdd vdd sg13_lv_pmos w=56u l=1u ng=8

* output clamps
* Every output is pulled to 0 while pd = 1. With gs at vdd nothing else holds them, and
* after the supply ramp the CML outputs still sat at 0.16 V 300 ns later, with 11 uA
* in each buffer's tails.
Xpc1 ib_cp pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; min, empties 20 to 180 fF within ns
Xpc2 ib_vco pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; min
Xpc3 ib_qdiv pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; min
Xpc4 ib_buf1 pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; min
Xpc5 ib_buf2 pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; min
Xpc6 ib_fb pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; min
Xpc7 ib_dum pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; min

* wiring
Xw1 ib_cp vss cparasitic c=20f
Xw2 ib_vco vss cparasitic c=30f
Xw3 ib_qdiv vss cparasitic c=30f
Xw4 ib_buf1 vss cparasitic c=30f
Xw5 ib_buf2 vss cparasitic c=30f
Xw6 ib_fb vss cparasitic c=30f
Xw7 ib_dum vss cparasitic c=30f
Xw8 vr_lo vss cparasitic c=20f
Xw9 vr_mid vss cparasitic c=20f
Xw10 vr_hi vss cparasitic c=20f
.ends bias

* PMOS-input OTA, output high on a rising plus input
.subckt bias_ota tail inp inm d1 out vdd vss wl=2u ll=2u
Xm1 d1 inp tail vdd sg13_lv_pmos w=8u l=1u ng=2 ; gm/ID 16 at 2.5 uA
Xm2 out inm tail vdd sg13_lv_pmos w=8u l=1u ng=2
* The load is sized per instance so that d1 sits near the output level, to cancel systematic offset.
Xm3 d1 d1 vss vss sg13_lv_nmos w={wl} l={ll} ng=1
Xm4 out d1 vss vss sg13_lv_nmos w={wl} l={ll} ng=1
.ends bias_ota
