* tsuqa phase selector, CML 4:1 of I, Q, Ib, Qb with the select retimed on the phases

* retiming latch, transparent while ck is high
.subckt phsel_latch vdd vss ck ckb dp dn op on ib
Xtail tail ib vss vss sg13_lv_nmos w=8u l=0.5u ng=4    $ 2 x ib, 0.1 mA
Xck1 st ck tail vss sg13_lv_nmos w=4u l=0.13u ng=2     $ switch, steers fully on 0.1 V of clock
Xck2 sl ckb tail vss sg13_lv_nmos w=4u l=0.13u ng=2    $ switch, steers fully on 0.1 V of clock
Xd1 on dp st vss sg13_lv_nmos w=2u l=0.13u ng=1        $ gm/ID 12 at 50 uA
Xd2 op dn st vss sg13_lv_nmos w=2u l=0.13u ng=1        $ gm/ID 12 at 50 uA
Xl1 on op sl vss sg13_lv_nmos w=2u l=0.13u ng=1        $ loop gain 2.7
Xl2 op on sl vss sg13_lv_nmos w=2u l=0.13u ng=1        $ loop gain 2.7
Xrp vdd op vss rppd w=0.5u l=8.7u                      $ 4.5 k, 0.45 V swing
Xrn vdd on vss rppd w=0.5u l=8.7u                      $ 4.5 k, 0.45 V swing
Xwp op vss cparasitic c=2f
Xwn on vss cparasitic c=2f
.ends phsel_latch

* last latch, drives four cascode gates a side
* Each clock switch is split between the phase ck and a neighbour ck2, in the ratio of wa
* to wb, which moves the instant at which the latch opens. nt sets the tail and lr the
* loads, and with them the latch's delay.
.subckt phsel_drive vdd vss ck ckb ck2 ck2b dp dn op on ib wa=6u wb=6u nt=36 lr=36u
Xtail tail ib vss vss sg13_lv_nmos w={2u*nt} l=0.5u ng={nt} $ nt / 2 x ib, 0.9 mA at 36
Xck1 st ck tail vss sg13_lv_nmos w={wa} l=0.13u ng=1   $ clock share on ck
Xck2 st ck2 tail vss sg13_lv_nmos w={wb} l=0.13u ng=1  $ clock share on ck2
Xck3 sl ckb tail vss sg13_lv_nmos w={wa} l=0.13u ng=1  $ clock share on ckb
Xck4 sl ck2b tail vss sg13_lv_nmos w={wb} l=0.13u ng=1 $ clock share on ck2b
Xd1 on dp st vss sg13_lv_nmos w=8u l=0.13u ng=4        $ as strong as the hold pair
Xd2 op dn st vss sg13_lv_nmos w=8u l=0.13u ng=4        $ as strong as the hold pair
Xl1 on op sl vss sg13_lv_nmos w=8u l=0.13u ng=4        $ loop gain 2
Xl2 op on sl vss sg13_lv_nmos w=8u l=0.13u ng=4        $ loop gain 2
Xrp vdd op vss rsil w=0.5u l={lr}                      $ 0.45 V swing with nt, tracks the tail
Xrn vdd on vss rsil w=0.5u l={lr}                      $ 0.45 V swing with nt, tracks the tail
Xwp op vss cparasitic c=4f
Xwn on vss cparasitic c=4f
.ends phsel_drive

.subckt phsel vdd vss ip in qp qn ib xr yr outp outn pd

* tail reference
Xmref ib ib vss vss sg13_lv_nmos w=4u l=0.5u ng=2      $ 50 uA, 12.5 uA/um like the tails
Xcref ib vss cap_cmim w=10u l=10u                      $ 150 fF, holds ib against tail kickback
Xoff ib pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1      $ pd = 1 takes every tail off

* data pair bias
* The phases sit about 0.2 V under vdd, where a data pair under a cascode gated from vdd
* would have almost no drain-source voltage left. The first stage's pairs are therefore
* AC-coupled and biased at 0.7 vdd, which splits the room between the tail and the pair.
Xbs vbt pd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2      $ off in power-down
Xrb1 vbt vb vss rppd w=0.5u l=11.5u                    $ 6 k, 0.3 vdd
Xrb2 vb vss vss rppd w=0.5u l=27u                      $ 14 k, 0.7 vdd, 60 uA in the divider
Xcb vb vss cap_cmim w=10u l=10u                        $ 150 fF, holds vb against kickback
Xcip ip gip cap_cmim w=10u l=10u                       $ 150 fF, 0.8 of the phase on the gate
Xcin in gin cap_cmim w=10u l=10u                       $ 150 fF, 0.8 of the phase on the gate
Xcqp qp gqp cap_cmim w=10u l=10u                       $ 150 fF, 0.8 of the phase on the gate
Xcqn qn gqn cap_cmim w=10u l=10u                       $ 150 fF, 0.8 of the phase on the gate
Xrip vb gip vss rppd w=0.5u l=20u                      $ 10 k, settles in 1.5 ns
Xrin vb gin vss rppd w=0.5u l=20u                      $ 10 k, settles in 1.5 ns
Xrqp vb gqp vss rppd w=0.5u l=20u                      $ 10 k, settles in 1.5 ns
Xrqn vb gqn vss rppd w=0.5u l=20u                      $ 10 k, settles in 1.5 ns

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

* select latches
* The first latch closes on the falling clock and the second holds through the rise, so a
* marginal capture has half a period to resolve. The third opens on the rising clock and
* moves the select one latch delay after it. The y select must land in the middle of the
* quarter period after an I edge at the first stage, and the x select the same after a Q
* edge at the second stage, one stage delay (50 ps) later. So the last y latch takes half
* of its clock from Qb, which opens it ahead of I, and the last x latch two thirds of its
* clock from Ib and two thirds of the y latch's current, which puts its output 30 ps
* after y's against their clocks. Both leads and lags stay shorter than the second
* latch's delay, so no change races through. The clock shares act on the switches'
* largest gate, not as a linear mix, so the split was set in simulation.
Xx1 vdd vss qp qn xrt xrb x1p x1n ib phsel_latch
Xx2 vdd vss qn qp x1p x1n x2p x2n ib phsel_latch
Xx3 vdd vss qp qn in ip x2p x2n xp xn ib phsel_drive wa=4u wb=8u nt=24 lr=53u
Xy1 vdd vss ip in yrt yrb y1p y1n ib phsel_latch
Xy2 vdd vss in ip y1p y1n y2p y2n ib phsel_latch
Xy3 vdd vss ip in qn qp y2p y2n yp yn ib phsel_drive

* The split clocks put 14 um of switch gate on each I output and 10 um on each Q output.
Xdqp vss qp vss vss sg13_lv_nmos w=4u l=0.13u ng=2     $ evens the load on Q
Xdqn vss qn vss vss sg13_lv_nmos w=4u l=0.13u ng=2     $ evens the load on Q

* first stage, a = y ? Qb : I and b = y ? Ib : Q
* Each phase pair feeds one of the two outputs through a cascode commutator, so I and Q see
* one pair each, and no current is thrown away in this stage.
Xti si ib vss vss sg13_lv_nmos w=48u l=0.5u ng=24      $ 12 x ib, 0.6 mA
Xi1 di1 gip si vss sg13_lv_nmos w=16u l=0.2u ng=8      $ gm/ID 11 at 0.3 mA, 3.2 um2 for offset
Xi2 di2 gin si vss sg13_lv_nmos w=16u l=0.2u ng=8      $ gm/ID 11 at 0.3 mA, 3.2 um2 for offset
Xci1 an yn di1 vss sg13_lv_nmos w=8u l=0.13u ng=4      $ cascode, I onto a
Xci2 ap yn di2 vss sg13_lv_nmos w=8u l=0.13u ng=4      $ cascode, I onto a
Xci3 bp yp di1 vss sg13_lv_nmos w=8u l=0.13u ng=4      $ cascode, Ib onto b
Xci4 bn yp di2 vss sg13_lv_nmos w=8u l=0.13u ng=4      $ cascode, Ib onto b
Xtq sq ib vss vss sg13_lv_nmos w=48u l=0.5u ng=24      $ 12 x ib, 0.6 mA
Xq1 dq1 gqp sq vss sg13_lv_nmos w=16u l=0.2u ng=8      $ gm/ID 11 at 0.3 mA, 3.2 um2 for offset
Xq2 dq2 gqn sq vss sg13_lv_nmos w=16u l=0.2u ng=8      $ gm/ID 11 at 0.3 mA, 3.2 um2 for offset
Xcq1 bn yn dq1 vss sg13_lv_nmos w=8u l=0.13u ng=4      $ cascode, Q onto b
Xcq2 bp yn dq2 vss sg13_lv_nmos w=8u l=0.13u ng=4      $ cascode, Q onto b
Xcq3 ap yp dq1 vss sg13_lv_nmos w=8u l=0.13u ng=4      $ cascode, Qb onto a
Xcq4 an yp dq2 vss sg13_lv_nmos w=8u l=0.13u ng=4      $ cascode, Qb onto a
* Each output pair hangs from a common resistor that drops 0.18 V, so the second stage's
* pairs get their room without coupling capacitors.
Xrsa vdd vsa vss rsil w=0.5u l=21u                      $ 300 ohm, 0.18 V at 0.6 mA
Xrsb vdd vsb vss rsil w=0.5u l=21u                     $ 300 ohm, 0.18 V at 0.6 mA
Xrap vsa ap vss rsil w=0.5u l=36u                       $ 500 ohm, 0.3 V swing
Xran vsa an vss rsil w=0.5u l=36u                       $ 500 ohm, 0.3 V swing
Xrbp vsb bp vss rsil w=0.5u l=36u                      $ 500 ohm, 0.3 V swing
Xrbn vsb bn vss rsil w=0.5u l=36u                      $ 500 ohm, 0.3 V swing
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
Xrop vdd outp vss rsil w=0.5u l=40u                    $ 560 ohm, 0.45 V swing
Xron vdd outn vss rsil w=0.5u l=40u                    $ 560 ohm, 0.45 V swing
Xwop outp vss cparasitic c=5f
Xwon outn vss cparasitic c=5f
.ends phsel
