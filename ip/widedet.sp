* tsuqa wide-pulse detector on the PFD's up and dn
.subckt widedet vdd vss up dn wide
* Each side races one input's edge, delayed by an rppd RC, against the other input's
* edge through the same three inverters without the RC, in a NAND mutex. The mutex
* starts every cycle from its idle state, because both requests fall after the PFD's
* reset, and a flop that closes at the reset's end holds the winner for the cycle.

* input inverters
Xmn1 ui up vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; fall starts the race
Xmp1 ui up vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; light load on up, slow rise keeps the mutex past the sample
Xmn2 di dn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; fall starts the race
Xmp2 di dn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; as Xmp1, equal load on dn

* threshold delays
* The receiver's gate is the capacitor, so the RC moves with rppd and the oxide alone
* and not with cap_cmim. up's is the shorter because the PFD's up rises about 11 ps
* after dn at equal inputs.
Xr1 ui ut vss rppd w=0.5u l=22u ; 11.5 kohm, up-led trip
Xr2 di dt vss rppd w=0.5u l=25u ; 13.0 kohm, dn-led trip, longer for the PFD's skew

* delayed requests
Xmn3 ua1 ut vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; balanced, the ramp is read at mid-rail
Xmp3 ua1 ut vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xmn4 ua2 ua1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; sharpens the edge into the mutex
Xmp4 ua2 ua1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xmn5 ua ua2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xmp5 ua ua2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ; rise is the request
Xmn6 da1 dt vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; balanced, the ramp is read at mid-rail
Xmp6 da1 dt vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xmn7 da2 da1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xmp7 da2 da1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xmn8 da da2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xmp8 da da2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ; rise is the request

* undelayed requests, the same inverters
Xmn9 ub1 ui vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xmp9 ub1 ui vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xmn10 ub2 ub1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xmp10 ub2 ub1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xmn11 ub ub2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xmp11 ub ub2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ; drives a mutex and the clock nand
Xmn12 db1 di vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xmp12 db1 di vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xmn13 db2 db1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xmp13 db2 db1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xmn14 db db2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xmp14 db db2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2

* races, high when the delayed request won
Xmu vdd vss ua db wu_race dn_first widedet_mutex
Xmd vdd vss da ub wd_race up_first widedet_mutex

* sample at the PFD's reset end
* The master follows the mutex while both inputs are high and closes as ub or db falls.
* A request's fall reaches the mutex's output three stages later too, and the master
* must close first. The slow rise of ui and di does not help here, because it delays
* both paths alike.
Xmn15 ckn ub x1 vss sg13_lv_nmos w=1u l=0.13u ng=1
Xmn16 x1 db vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xmp15 ckn ub vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xmp16 ckn db vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xmn17 ckb ckn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xmp17 ckb ckn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xmn18 ck ckb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; two flops
Xmp18 ck ckb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
Xw1 ut vss cparasitic c=0.3f
Xw2 dt vss cparasitic c=0.3f

Xfu vdd vss wu_race ck ckb wu widedet_ff
Xfd vdd vss wd_race ck ckb wd widedet_ff

* either, to the synchroniser
Xmp19 w1 wu vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; nor, wide is not timed
Xmp20 wn wd w1 vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xmn19 wn wu vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xmn20 wn wd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xmn21 wide wn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; 20 fF of route in 50 ps
Xmp21 wide wn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ; 2:1
.ends widedet

.subckt widedet_mutex vdd vss ra rb qa qb
* cross-coupled nands, idle high while both requests are low
Xmn1 na ra xa vss sg13_lv_nmos w=1u l=0.13u ng=1
Xmn2 xa nb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xmp1 na ra vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xmp2 na nb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xmn3 nb rb xb vss sg13_lv_nmos w=1u l=0.13u ng=1
Xmn4 xb na vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xmp3 nb rb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xmp4 nb na vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* equal buffers keep both sides' loads alike
Xmn5 qa na vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xmp5 qa na vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xmn6 qb nb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xmp6 qb nb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends widedet_mutex

.subckt widedet_ff vdd vss d ck ckb q
* Every feedback is a static inverter through a transmission gate with no floating
* stack node, and the slave hangs on its own buffer, off the master's loop.

* master, open while ck is low
Xmn1 d ckb m vss sg13_lv_nmos w=1u l=0.13u ng=1 ; pass gate, settles m before ck
Xmp1 d ck m vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; pass gate
Xmn2 mb m vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; loop, drives the feedback only
Xmp2 mb m vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xmn3 mf mb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; as strong as the forward side, to settle fast
Xmp3 mf mb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xmn4 mf ck m vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; closes the loop while ck is high
Xmp4 mf ckb m vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* buffer to the slave
Xmn5 mx m vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; outdrives the slave's held charge
Xmp5 mx m vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* slave, open while ck is high
Xmn6 mx ck s vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; pass gate
Xmp6 mx ckb s vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; pass gate
Xmn7 q s vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xmp7 q s vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xmn8 sf q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; holds s while ck is low
Xmp8 sf q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
Xmn9 sf ckb s vss sg13_lv_nmos w=0.3u l=0.13u ng=1
Xmp9 sf ck s vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
.ends widedet_ff
