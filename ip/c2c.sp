* tsuqa CML to CMOS converter for the counter clock
.subckt c2c vdd vss inp inn out pd

* tail reference, (vdd - Vgs) / R
Xrr nrt nr vss rppd w=0.5u l=30u                        $ 15.5 k, 43 uA at typical, 35 at slow, 54 at fast
Xmr nr nr vss vss sg13_lv_nmos w=2u l=0.4u ng=1         $ 1:10 to the tail
Xcr nr vss cap_cmim w=8u l=8u                           $ 95 fF, holds nr against tail kickback

* mirror-loaded pair, x is inp inverted
* The pull-down of x is the fast edge, so it makes the rising edge of out that the counters use.
Xmt tail nr vss vss sg13_lv_nmos w=20u l=0.4u ng=10     $ 380 uA at typical, 290 at slow, 500 at fast
Xm1 x inp tail vss sg13_lv_nmos w=4u l=0.13u ng=2       $ gm/ID 6 at 190 uA, small load on pre23
Xm2 d1 inn tail vss sg13_lv_nmos w=4u l=0.13u ng=2      $ gm/ID 6 at 190 uA, small load on pre23
Xmd d1 d1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2        $ mirror diode
Xmm x d1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2         $ mirror output
Xwx x vss cparasitic c=1f

* trip point replica
Xrp vt vt vtt vdd sg13_lv_pmos w=4u l=0.13u ng=2        $ copy of the first inverter
Xrn vt vt vss vss sg13_lv_nmos w=1u l=0.13u ng=1        $ copy of the first inverter
Xct vt vss cap_cmim w=8u l=8u                           $ 95 fF

* power-down
* nr and vt go to 0 V, so the tail is off and g holds the inverter chain with out at vdd.
Xrs nrt pd vdd vdd sg13_lv_pmos w=24u l=0.13u ng=12      $ nr 0.4 to 0.7 mV lower for its drop
Xrd nr pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1      $ minimum
Xts vtt pd vdd vdd sg13_lv_pmos w=64u l=0.13u ng=16     $ vt 0.5 to 0.8 mV lower for its drop
Xtd vt pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1      $ minimum

* coupling into the first inverter
* At slow the low level of x stays above the trip point of an inverter, so x is AC-coupled
* and the inverter's gate is held at its own trip point. The RC of 1.7 ns settles within the
* first counter cycle, and one divide-by-3 cycle of pre23 moves g by a tenth of its swing.
Xcc x g cap_cmim w=6u l=6u                              $ 55 fF against 5 um of inverter gate
Xrb vt g vss rppd w=0.5u l=57u                          $ 30 k
Xwg g vss cparasitic c=1f

* inverter chain, fanout 2 then 4, skewed for the rising edge of out
* g falls only about 0.3 V below its trip point, so at slow a plain first inverter took
* 90 ps to pull y1 up. Its PMOS and the NMOS of the next stage are doubled.
Xi3p y1 g vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2        $ 4:1, pulls y1 up from a shallow low on g
Xi3n y1 g vss vss sg13_lv_nmos w=1u l=0.13u ng=1        $ small, to keep the coupling cap small
Xi2p y2 y1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
Xi2n y2 y1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2       $ 1:1, pulls y2 down for the rising edge of out
Xwy y2 vss cparasitic c=1f

* one inverter drives the counter clock
Xi1p out y2 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8      $ 75 fF of counter clocks, 60 ps edge at slow
Xi1n out y2 vss vss sg13_lv_nmos w=8u l=0.13u ng=4       $ 75 fF of counter clocks, 60 ps edge at slow
.ends c2c
