* tsuqa wide-pulse detector on the PFD's up and dn
.subckt widedet vdd vss up dn wide
* Each flop samples one input at the other's rising edge delayed by an RC, so a flop
* reads wide when its clocking input led by more than the delay. Either flop sets wide,
* and the lagging input's flop clocks last and reads low, so wide holds for the cycle.

* input inverters
Xmn1 ui up vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; fall timed against the other's clock
Xmp1 ui up vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; rise not timed, light load on up
Xmn2 di dn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; fall timed against the other's clock
Xmp2 di dn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; rise not timed, light load on dn

* threshold delays
* The PFD's up rises about 11 ps after dn at equal inputs, so up's RC is the shorter, to
* trip near +-40 ps of ref-to-div skew for both signs at typical.
Xr1 ui ud vss rppd w=0.5u l=4u ; 2.1 kohm, up-led trip
Xc1 ud vss cap_cmim w=1u l=1u ; 1.5 fF beside the clock inverter's gate
Xr2 di dd vss rppd w=0.5u l=8u ; 4.2 kohm, dn-led trip
Xc2 dd vss cap_cmim w=1u l=1u ; 1.5 fF

* delayed edges as clocks
Xmn3 cku ud vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; fall only ends the clock
Xmp3 cku ud vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ; rise is the clock edge
Xmn4 ckub cku vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; fall closes the master
Xmp4 ckub cku vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; rise not timed
Xmn5 ckd dd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; fall only ends the clock
Xmp5 ckd dd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ; rise is the clock edge
Xmn6 ckdb ckd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; fall closes the master
Xmp6 ckdb ckd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; rise not timed

* up led: dn still low at up's delayed edge, and the reverse
Xfu vdd vss di cku ckub wu widedet_ff
Xfd vdd vss ui ckd ckdb wd widedet_ff

* either, to the synchroniser
Xmp7 w1 wu vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; nor, wide is not timed
Xmp8 wn wd w1 vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xmn7 wn wu vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xmn8 wn wd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xmn9 wide wn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; 20 fF of route in 50 ps
Xmp9 wide wn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ; 2:1
Xw1 ud vss cparasitic c=0.5f
Xw2 dd vss cparasitic c=0.5f
.ends widedet

.subckt widedet_ff vdd vss d ck ckb q
* master, open while ck is low
Xmn1 d ckb m vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; pass gate, light load on d
Xmp1 d ck m vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; pass gate
Xmn2 mb m vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; least, drives the slave only
Xmp2 mb m vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xmp3 m1 mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; holds m while ck is high
Xmp4 m ckb m1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
Xmn4 m ck m2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
Xmn3 m2 mb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* slave, open while ck is high
Xmn5 mb ck s vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; pass gate
Xmp5 mb ckb s vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; pass gate
Xmn6 q s vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xmp6 q s vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xmp7 s1 q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; holds s while ck is low
Xmp8 s ck s1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
Xmn8 s ckb s2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
Xmn7 s2 q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends widedet_ff
