* tsuqa phase selector, CML 4:1 of I, Q, Ib, Qb with the select retimed on the phases

* retiming latch, transparent while ck is high
.subckt phsel_latch vdd vss ck ckb dp dn op on ib
Xtail tail ib vss vss sg13_lv_nmos w=12u l=0.5u ng=6   $ 3 x ib, 150 uA
Xck1 st ck tail vss sg13_lv_nmos w=2u l=0.13u ng=1     $ switch, small load on qdiv
Xck2 sl ckb tail vss sg13_lv_nmos w=2u l=0.13u ng=1    $ switch, small load on qdiv
Xd1 on dp st vss sg13_lv_nmos w=2u l=0.13u ng=1        $ gm/ID 9 at 75 uA
Xd2 op dn st vss sg13_lv_nmos w=2u l=0.13u ng=1        $ gm/ID 9 at 75 uA
Xl1 on op sl vss sg13_lv_nmos w=2u l=0.13u ng=1        $ loop gain 2
Xl2 op on sl vss sg13_lv_nmos w=2u l=0.13u ng=1        $ loop gain 2
Xrp vdd op vss rppd w=0.5u l=5.8u                      $ 3 k, 0.45 V swing
Xrn vdd on vss rppd w=0.5u l=5.8u                      $ 3 k, 0.45 V swing
Xwp op vss cparasitic c=2f
Xwn on vss cparasitic c=2f
.ends phsel_latch

* last latch, drives four cascode gates a side
.subckt phsel_drive vdd vss ck ckb dp dn op on ib
Xtail tail ib vss vss sg13_lv_nmos w=36u l=0.5u ng=18  $ 9 x ib, 0.45 mA
Xck1 st ck tail vss sg13_lv_nmos w=4u l=0.13u ng=2     $ switch, Vds 80 mV at 0.45 mA
Xck2 sl ckb tail vss sg13_lv_nmos w=4u l=0.13u ng=2    $ switch, Vds 80 mV at 0.45 mA
Xd1 on dp st vss sg13_lv_nmos w=4u l=0.13u ng=2        $ gm/ID 8 at 0.23 mA
Xd2 op dn st vss sg13_lv_nmos w=4u l=0.13u ng=2        $ gm/ID 8 at 0.23 mA
Xl1 on op sl vss sg13_lv_nmos w=4u l=0.13u ng=2        $ loop gain 2
Xl2 op on sl vss sg13_lv_nmos w=4u l=0.13u ng=2        $ loop gain 2
Xrp vdd op vss rsil w=1u l=157u                        $ 1.1 k, 0.5 V swing, tracks the tail
Xrn vdd on vss rsil w=1u l=157u                        $ 1.1 k, 0.5 V swing, tracks the tail
Xwp op vss cparasitic c=4f
Xwn on vss cparasitic c=4f
.ends phsel_drive

.subckt phsel vdd vss ip in qp qn ib xr yr outp outn pd

* tail reference
Xmref ib ib vss vss sg13_lv_nmos w=4u l=0.5u ng=2      $ 50 uA, 12.5 uA/um like the tails
Xcref ib vss cap_cmim w=10u l=10u                      $ 150 fF, holds ib against tail kickback
Xoff ib pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1      $ pd = 1 takes every tail off

* requests to CMOS pairs
* pd forces the request to 00, so the latches flush back to I once the phases run.
Xxa1 xi xr vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xxa2 xi xr vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xxn1 xm xi vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xxn2 xrt pd xm vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xxn3 xrt xi vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xxn4 xrt pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xxb1 xrb xrt vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xxb2 xrb xrt vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xya1 yi yr vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xya2 yi yr vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xyn1 ym yi vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xyn2 yrt pd ym vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xyn3 yrt yi vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xyn4 yrt pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xyb1 yrb yrt vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xyb2 yrb yrt vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* x retimed on Q, y on I
* The first latch closes on the falling clock and the second holds through the rise, so a
* marginal capture has half a period to resolve. The third opens on the rising clock and
* moves the select one latch delay after it, inside the quarter period in which the two
* phases of the switch are equal.
Xx1 vdd vss qp qn xrt xrb x1p x1n ib phsel_latch
Xx2 vdd vss qn qp x1p x1n x2p x2n ib phsel_latch
Xx3 vdd vss qp qn x2p x2n xp xn ib phsel_drive
Xy1 vdd vss ip in yrt yrb y1p y1n ib phsel_latch
Xy2 vdd vss in ip y1p y1n y2p y2n ib phsel_latch
Xy3 vdd vss ip in y2p y2n yp yn ib phsel_drive

* first stage, a = y ? Qb : I and b = y ? Ib : Q
* Each phase pair feeds one of the two outputs through a cascode commutator, so I and Q see
* one pair each, and no current is thrown away in this stage.
Xti si ib vss vss sg13_lv_nmos w=48u l=0.5u ng=24      $ 12 x ib, 0.6 mA
Xi1 di1 ip si vss sg13_lv_nmos w=16u l=0.2u ng=8       $ gm/ID 11 at 0.3 mA, 3.2 um2 for offset
Xi2 di2 in si vss sg13_lv_nmos w=16u l=0.2u ng=8       $ gm/ID 11 at 0.3 mA, 3.2 um2 for offset
Xci1 an yn di1 vss sg13_lv_nmos w=8u l=0.13u ng=4      $ cascode, I onto a
Xci2 ap yn di2 vss sg13_lv_nmos w=8u l=0.13u ng=4      $ cascode, I onto a
Xci3 bp yp di1 vss sg13_lv_nmos w=8u l=0.13u ng=4      $ cascode, Ib onto b
Xci4 bn yp di2 vss sg13_lv_nmos w=8u l=0.13u ng=4      $ cascode, Ib onto b
Xtq sq ib vss vss sg13_lv_nmos w=48u l=0.5u ng=24      $ 12 x ib, 0.6 mA
Xq1 dq1 qp sq vss sg13_lv_nmos w=16u l=0.2u ng=8       $ gm/ID 11 at 0.3 mA, 3.2 um2 for offset
Xq2 dq2 qn sq vss sg13_lv_nmos w=16u l=0.2u ng=8       $ gm/ID 11 at 0.3 mA, 3.2 um2 for offset
Xcq1 bn yn dq1 vss sg13_lv_nmos w=8u l=0.13u ng=4      $ cascode, Q onto b
Xcq2 bp yn dq2 vss sg13_lv_nmos w=8u l=0.13u ng=4      $ cascode, Q onto b
Xcq3 ap yp dq1 vss sg13_lv_nmos w=8u l=0.13u ng=4      $ cascode, Qb onto a
Xcq4 an yp dq2 vss sg13_lv_nmos w=8u l=0.13u ng=4      $ cascode, Qb onto a
Xrap vdd ap vss rsil w=2u l=214u                       $ 750 ohm, 0.45 V swing
Xran vdd an vss rsil w=2u l=214u                       $ 750 ohm, 0.45 V swing
Xrbp vdd bp vss rsil w=2u l=214u                       $ 750 ohm, 0.45 V swing
Xrbn vdd bn vss rsil w=2u l=214u                       $ 750 ohm, 0.45 V swing
Xwap ap vss cparasitic c=5f
Xwan an vss cparasitic c=5f
Xwbp bp vss cparasitic c=5f
Xwbn bn vss cparasitic c=5f

* second stage, out = x ? b : a, the unselected pair into vdd
Xta sa ib vss vss sg13_lv_nmos w=64u l=0.5u ng=32      $ 16 x ib, 0.8 mA
Xa1 da1 ap sa vss sg13_lv_nmos w=16u l=0.2u ng=8       $ gm/ID 10 at 0.4 mA, 3.2 um2 for offset
Xa2 da2 an sa vss sg13_lv_nmos w=16u l=0.2u ng=8       $ gm/ID 10 at 0.4 mA, 3.2 um2 for offset
Xca1 outn xn da1 vss sg13_lv_nmos w=8u l=0.13u ng=4    $ cascode, a onto out
Xca2 outp xn da2 vss sg13_lv_nmos w=8u l=0.13u ng=4    $ cascode, a onto out
Xca3 vdd xp da1 vss sg13_lv_nmos w=8u l=0.13u ng=4     $ dump
Xca4 vdd xp da2 vss sg13_lv_nmos w=8u l=0.13u ng=4     $ dump
Xtb sb ib vss vss sg13_lv_nmos w=64u l=0.5u ng=32      $ 16 x ib, 0.8 mA
Xb1 db1 bp sb vss sg13_lv_nmos w=16u l=0.2u ng=8       $ gm/ID 10 at 0.4 mA, 3.2 um2 for offset
Xb2 db2 bn sb vss sg13_lv_nmos w=16u l=0.2u ng=8       $ gm/ID 10 at 0.4 mA, 3.2 um2 for offset
Xcb1 outn xp db1 vss sg13_lv_nmos w=8u l=0.13u ng=4    $ cascode, b onto out
Xcb2 outp xp db2 vss sg13_lv_nmos w=8u l=0.13u ng=4    $ cascode, b onto out
Xcb3 vdd xn db1 vss sg13_lv_nmos w=8u l=0.13u ng=4     $ dump
Xcb4 vdd xn db2 vss sg13_lv_nmos w=8u l=0.13u ng=4     $ dump
Xrop vdd outp vss rsil w=2u l=160u                     $ 560 ohm, 0.45 V swing
Xron vdd outn vss rsil w=2u l=160u                     $ 560 ohm, 0.45 V swing
Xwop outp vss cparasitic c=5f
Xwon outn vss cparasitic c=5f
.ends phsel
