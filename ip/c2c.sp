* tsuqa CML to CMOS converter for the counter clock
.subckt c2c vdd vss inp inn out

* mirror-loaded pair, x is inp inverted
* The pull-down of x is the fast edge, so it makes the rising edge of out that the counters use.
Xmt tail vdd vss vss sg13_lv_nmos w=6u l=0.4u ng=3      $ triode tail, 450 uA at the pre23 common mode
Xm1 x inp tail vss sg13_lv_nmos w=4u l=0.13u ng=2       $ gm/ID 10 at 225 uA
Xm2 d1 inn tail vss sg13_lv_nmos w=4u l=0.13u ng=2      $ gm/ID 10 at 225 uA
Xmd d1 d1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2        $ mirror diode
Xmm x d1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2         $ mirror output
Xwx x vss cparasitic c=1f

* one inverter drives the counter clock
Xi1p out x vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8      $ 75 fF of counter clocks, 60 ps edge at slow
Xi1n out x vss vss sg13_lv_nmos w=8u l=0.13u ng=4       $ 75 fF of counter clocks, 60 ps edge at slow
.ends c2c
