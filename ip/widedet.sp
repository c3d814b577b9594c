* tsuqa wide-pulse detector on the PFD's up and dn
.subckt widedet vdd vss up dn wide
* Each side races one input's edge, delayed by a long rppd RC, against the other input's
* edge through a short RC and the same inverters, in a NAND mutex. The mutex starts every
* cycle from its idle state, because both requests fall after the PFD's reset, and a
* flop that closes at the reset's end holds the winner for the cycle.

* input inverters
Xmn1 ui up vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; fall starts the race
Xmp1 ui up vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; light load on up, rise not timed
Xmn2 di dn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; as up, equal load on dn
Xmp2 di dn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* threshold delays
* Each trip is the long RC less the short one, read by the same inverters, so the gate
* delays cancel and the rest moves with rppd and the receivers' gates, not cap_cmim.
* The PFD's up rises after dn at equal inputs, and that skew moves with the gates.
* di's extra load takes it back out of both trips. A small gate share is left on
* purpose, because it offsets the RC's spread at the slow_bcs and fast_wcs crossings.
Xr1 ui ut vss rppd w=0.5u l=19u ; 10 kohm, up-led trip
Xr2 di dt vss rppd w=0.5u l=17.5u ; 9.2 kohm, dn-led trip
Xr3 ui ur vss rppd w=0.5u l=4u ; 2.1 kohm, references, a ramp like the long RCs'
Xr4 di dr vss rppd w=0.5u l=4u
Xw1 ut vss cparasitic c=0.3f
Xw2 dt vss cparasitic c=0.3f
Xw3 ur vss cparasitic c=0.3f
Xw4 dr vss cparasitic c=0.3f
Xmn24 vss di vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; load only, slows di's fall
Xmp24 vdd di vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* delayed requests
* The first inverters read the ramps with a strong pull-down. A balanced pair gave a
* trip that moved more with temperature.
Xmn3 ua1 ut vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; its gate is most of the RC's capacitor
Xmp3 ua1 ut vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; 2:1 toward the pull-down
Xmn4 ua2 ua1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; sharpens the edge into the mutex
Xmp4 ua2 ua1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xmn5 ua ua2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; a mutex input and nothing else
Xmp5 ua ua2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ; rise is the request
Xmn6 da1 dt vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; as up's
Xmp6 da1 dt vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
Xmn7 da2 da1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xmp7 da2 da1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xmn8 da da2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xmp8 da da2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2

* reference requests
Xmn9 ub1 ur vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; the same chain as the requests
Xmp9 ub1 ur vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
Xmn10 ub2 ub1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xmp10 ub2 ub1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xmn11 ub ub2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xmp11 ub ub2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
Xmn12 db1 dr vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; the same chain as the requests
Xmp12 db1 dr vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
Xmn13 db2 db1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xmp13 db2 db1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xmn14 db db2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xmp14 db db2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2

* races, high when the delayed request won
Xmu vdd vss ua db wu_race dn_first widedet_mutex
Xmd vdd vss da ub wd_race up_first widedet_mutex

* sample at the PFD's reset end
* The master follows the mutex while both inputs are high and closes three or four
* stages after ui or di rises. A request's fall needs a short RC and six stages from
* there to reach the mutex's output, so the flop never takes the mutex's return to idle.
* Closing earlier left the mutex unsettled near the trip, and the master's last state
* then decided, which gave hysteresis.
Xmp15 x1 ui vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ; nor, rise is not timed
Xmp16 ckm di x1 vdd sg13_lv_pmos w=2u l=0.13u ng=2
Xmn15 ckm ui vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; fall closes the masters
Xmn16 ckm di vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xmn25 ck1 ckm vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; delay, then the two flops' clocks
Xmp25 ck1 ckm vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xmn26 ckd ck1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xmp26 ckd ck1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ; two flops' pass gates
Xmn17 cks ckd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xmp17 cks ckd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ; two flops' pass gates

Xfu vdd vss wu_race cks ckd wu widedet_ff
Xfd vdd vss wd_race cks ckd wd widedet_ff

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
Xmn1 na ra xa vss sg13_lv_nmos w=1u l=0.13u ng=1 ; 1 um throughout, the loop's own load sets its speed
Xmn2 xa nb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xmp1 na ra vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xmp2 na nb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xmn3 nb rb xb vss sg13_lv_nmos w=1u l=0.13u ng=1
Xmn4 xb na vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xmp3 nb rb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xmp4 nb na vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* equal buffers keep both sides' loads alike
Xmn5 qa na vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; drives one flop's pass gate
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
