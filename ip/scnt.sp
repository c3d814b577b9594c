* tsuqa 2-bit swallow counter, TSPC
* The remaining swallow count is held as a thermometer code t2 t1 t0 that shifts down each
* period, so mc is t0 itself and reaches pre23 through one inverter after its flip-flop.

* TSPC flip-flop, q = not d after the rising edge
* In power-down c2c holds ck high, which leaves y floating and the output stage conducting.
* Xm10 pulls y low while pd = 1, so q rests high and the logic behind it is static.
.subckt scnt_dff vdd vss ck d q pd
Xm1 a d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1      $ 2 x min
Xm2 x ck a vdd sg13_lv_pmos w=1u l=0.13u ng=1       $ 2 x min
Xm3 x d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1    $ min
Xm4 y ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1     $ precharge
Xm5 y x b vss sg13_lv_nmos w=1.5u l=0.13u ng=1      $ evaluates ahead of stage 3, shallow q glitch
Xm6 b ck vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1   $ evaluates ahead of stage 3, shallow q glitch
Xm7 q y vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1      $ 2 x min
Xm8 q ck c vss sg13_lv_nmos w=1u l=0.13u ng=1       $ 2 in series, fall as fast as rise
Xm9 c y vss vss sg13_lv_nmos w=1u l=0.13u ng=1      $ 2 in series, fall as fast as rise
Xm10 y pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ kit minimum, least drain on y, only holds it
.ends scnt_dff

* the same, sized up for the mc path
* At the end of a swallow d falls only after tc, about 420 ps after ck at slow. At the top
* of the range that is when ck falls, and ck then stays below mid-rail for about 110 ps,
* so the first stage is doubled to charge x within it. Keep y and q light: they carry the
* rising mc, which there reaches mid-rail only about 200 ps before pre23's next edge.
.subckt scnt_dffx vdd vss ck d q pd
Xm1 a d vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1      $ charges x in ck's short low phase
Xm2 x ck a vdd sg13_lv_pmos w=2u l=0.13u ng=1       $ charges x in ck's short low phase
Xm3 x d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1    $ min
Xm4 y ck vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1     $ precharges the wider y node in a short low phase
Xm5 y x b vss sg13_lv_nmos w=3u l=0.13u ng=2        $ mc path, pulls y down for the slow rise of q
Xm6 b ck vss vss sg13_lv_nmos w=3u l=0.13u ng=2     $ mc path, pulls y down for the slow rise of q
Xm7 q y vdd vdd sg13_lv_pmos w=5u l=0.13u ng=3      $ mc path, drives the 13 um mc driver
Xm8 q ck c vss sg13_lv_nmos w=3u l=0.13u ng=2       $ mc path, 2 in series
Xm9 c y vss vss sg13_lv_nmos w=3u l=0.13u ng=2      $ mc path, 2 in series
Xm10 y pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ kit minimum, under 0.2 fF more on the mc path
.ends scnt_dffx

* z = not (a b + c)
.subckt scnt_aoi21 vdd vss a b c z
Xmp1 m a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1     $ 2 in series
Xmp2 m b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1     $ 2 in series
Xmp3 z c m vdd sg13_lv_pmos w=2u l=0.13u ng=1       $ 2 in series
Xmn1 z a n vss sg13_lv_nmos w=1u l=0.13u ng=1       $ 2 in series
Xmn2 n b vss vss sg13_lv_nmos w=1u l=0.13u ng=1     $ 2 in series
Xmn3 z c vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   $ min
.ends scnt_aoi21

.subckt scnt vdd vss ck tc s0 s1 mc pd

* t0 next = t1 + tc (s0 + s1), stored inverted as t0b
Xp1 m t1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1      $ 2 in series
Xp2 e0 tc m vdd sg13_lv_pmos w=2u l=0.13u ng=1       $ 2 in series
Xp3 k s0 m vdd sg13_lv_pmos w=3u l=0.13u ng=1        $ 3 in series
Xp4 e0 s1 k vdd sg13_lv_pmos w=3u l=0.13u ng=1       $ 3 in series
Xn1 e0 t1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   $ min
Xn2 e0 tc n vss sg13_lv_nmos w=1u l=0.13u ng=1       $ 2 in series
Xn3 n s0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1      $ 2 in series
Xn4 n s1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1      $ 2 in series
Xe1 d0 e0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1     $ 2:1
Xe2 d0 e0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   $ min

* t1 next = t2 + tc s1, inverted
Xd1 vdd vss tc s1 t2 d1 scnt_aoi21

* t2 next = tc s0 s1, inverted
Xq1 d2 tc vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1     $ 2 x min
Xq2 d2 s0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1     $ 2 x min
Xq3 d2 s1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1     $ 2 x min
Xq4 d2 tc r1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1    $ 3 in series
Xq5 r1 s0 r2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1    $ 3 in series
Xq6 r2 s1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1   $ 3 in series

* thermometer register
Xf0 vdd vss ck d0 t0b pd scnt_dffx
Xf1 vdd vss ck d1 t1 pd scnt_dff
Xf2 vdd vss ck d2 t2 pd scnt_dff

* mc driver, keeps the dynamic t0b node away from pre23's switching sources
Xbp mc t0b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4    $ 30 fF of pre23 gates and wire
Xbn mc t0b vss vss sg13_lv_nmos w=5u l=0.13u ng=3    $ 30 fF of pre23 gates and wire, falling mc is the late edge

* wire loads
Xwck ck vss cparasitic c=5f
Xwmc mc vss cparasitic c=8f
Xwt0 t0b vss cparasitic c=1f
.ends scnt
