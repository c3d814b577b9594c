* tsuqa CML clock buffer, pre-driver and spine driver
.subckt cmlbuf vdd vss inp inn ib outp outn

* tail reference
Xmref ib ib vss vss sg13_lv_nmos w=4u l=0.5u ng=2      $ 50 uA, 12 uA/um like the tails
Xcref ib vss cap_cmim w=10u l=10u                      $ 150 fF, holds ib against tail kickback

* Both stages have split tails with RC source degeneration. The DC gain is a third of the
* gain at 3.2 GHz, so offsets from qdiv and the pre-driver reach the spine three times
* smaller against the clock edges. The poles sit well below 3.2 GHz to keep the phase
* insensitive to gm.

* pre-driver, small to keep the load on qdiv near 15 fF
Xt1p s1p ib vss vss sg13_lv_nmos w=48u l=0.5u ng=24    $ 12 x ib, 0.53 mA
Xt1n s1n ib vss vss sg13_lv_nmos w=48u l=0.5u ng=24    $ 12 x ib, 0.53 mA
Xrs1 s1p s1n vss rsil w=2u l=340u                      $ 1.2 k, gm Rs / 2 = 2
Xcs1 s1p s1n cap_cmim w=20u l=20u                      $ 600 fF, zero 220 MHz, pole 670 MHz
Xm1 mn inp s1p vss sg13_lv_nmos w=8u l=0.13u ng=4      $ gm/ID 6.5 at 0.53 mA
Xm2 mp inn s1n vss sg13_lv_nmos w=8u l=0.13u ng=4      $ gm/ID 6.5 at 0.53 mA
Xr1p vdd mp vss rsil w=2u l=100u                       $ 355 ohm, 0.38 V swing
Xr1n vdd mn vss rsil w=2u l=100u                       $ 355 ohm, 0.38 V swing

* spine driver
Xt2p s2p ib vss vss sg13_lv_nmos w=130u l=0.5u ng=65   $ 32.5 x ib, 1.5 mA
Xt2n s2n ib vss vss sg13_lv_nmos w=130u l=0.5u ng=65   $ 32.5 x ib, 1.5 mA
Xrs2 s2p s2n vss rsil w=2u l=170u                      $ 600 ohm, gm Rs / 2 = 3.3
Xcs2 s2p s2n cap_cmim w=32u l=32u                      $ 1.5 pF, zero 175 MHz, pole 750 MHz
Xm3 outn mp s2p vss sg13_lv_nmos w=32u l=0.13u ng=16   $ gm/ID 7.5 at 1.5 mA
Xm4 outp mn s2n vss sg13_lv_nmos w=32u l=0.13u ng=16   $ gm/ID 7.5 at 1.5 mA
Xr2p vdd outp vss rsil w=4u l=62u                      $ 110 ohm, 0.33 V swing
Xr2n vdd outn vss rsil w=4u l=62u                      $ 110 ohm, 0.33 V swing
Xwp outp vss cparasitic c=10f
Xwn outn vss cparasitic c=10f
.ends cmlbuf
