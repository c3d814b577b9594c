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
* The PFD's up rises about 11 ps after dn at equal inputs, so up's RC is the shorter.
* The flop below samples earlier than the first cell's, so both are longer. The trip
* grows faster than the length, because the resistor's own capacitance grows with it.
Xr1 ui ud vss rppd w=0.5u l=9u ; 4.7 kohm, up-led trip 32 ps fast, 44 ps slow
Xc1 ud vss cap_cmim w=1u l=1u ; 1.5 fF beside the clock inverter's gate
Xr2 di dd vss rppd w=0.5u l=13.6u ; 7.1 kohm, dn-led trip 34 ps fast, 48 ps slow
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
* Near the trip the master settles slowly, and the clock is high only until the PFD's
* reset returns. Any charge left from the last cycle then decides, so every feedback
* here is a static inverter through a transmission gate with no floating stack node,
* and the slave hangs on its own buffer, off the master's loop.

* master, open while ck is low
Xmn1 d ckb m vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; pass gate, light load on d
Xmp1 d ck m vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; pass gate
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
