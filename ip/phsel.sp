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

* input buffer, the only load that phsel puts on qdiv
.subckt phsel_pre vdd vss inp inn op on ib
Xtail tail ib vss vss sg13_lv_nmos w=48u l=0.5u ng=24  $ 12 x ib, 0.6 mA
Xd1 on inp tail vss sg13_lv_nmos w=8u l=0.13u ng=4     $ the dummy buffer's pair, gm/ID 6.5
Xd2 op inn tail vss sg13_lv_nmos w=8u l=0.13u ng=4     $ the dummy buffer's pair, gm/ID 6.5
Xrs vdd top vss rsil w=0.5u l=21u                      $ 300 ohm, 0.18 V at 0.6 mA
Xrp top op vss rsil w=0.5u l=43u                       $ 600 ohm, 0.36 V swing
Xrn top on vss rsil w=0.5u l=43u                       $ 600 ohm, 0.36 V swing
Xwp op vss cparasitic c=5f
Xwn on vss cparasitic c=5f
.ends phsel_pre

.subckt phsel vdd vss ip in qp qn ib xr yr outp outn pd

* tail reference
Xmref ib ib vss vss sg13_lv_nmos w=4u l=0.5u ng=2      $ 50 uA, 12.5 uA/um like the tails
Xcref ib vss cap_cmim w=10u l=10u                      $ 150 fF, holds ib against tail kickback
Xoff ib pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1      $ pd = 1 takes every tail off

* input buffers
* Every data pair and clock switch below hangs on these, so qdiv sees one 8 um pair on each
* phase output, the load of the dummy buffer that phsel replaces. Their loads hang from a
* common resistor that drops 0.18 V, which leaves the first stage's pairs under their
* cascodes enough drain-source voltage at 1.14 V.
Xbufi vdd vss ip in bip bin ib phsel_pre
Xbufq vdd vss qp qn bqp bqn ib phsel_pre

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
* edge at the second stage, one stage delay (50 ps) later. So the last y latch takes a
* third of its clock from Qb, which opens it ahead of I, and the last x latch half of its
* clock from Ib and two thirds of the y latch's current, which puts its output later
* against Q. Both leads and lags stay shorter than the second latch's delay, so no change
* races through. The clock shares act on the switches' largest gate rather than as a
* linear mix, so the splits were set in simulation (tt, nominal devices).
Xx1 vdd vss bqp bqn xrt xrb x1p x1n ib phsel_latch
Xx2 vdd vss bqn bqp x1p x1n x2p x2n ib phsel_latch
Xx3 vdd vss bqp bqn bin bip x2p x2n xp xn ib phsel_drive wa=6u wb=6u nt=24 lr=53u
Xy1 vdd vss bip bin yrt yrb y1p y1n ib phsel_latch
Xy2 vdd vss bin bip y1p y1n y2p y2n ib phsel_latch
Xy3 vdd vss bip bin bqn bqp y2p y2n yp yn ib phsel_drive wa=8u wb=4u

* The split clocks put 14 um of switch gate on each buffered I output and 10 um on each
* buffered Q output.
Xdqp vss bqp vss vss sg13_lv_nmos w=4u l=0.13u ng=2     $ evens the load on Q
Xdqn vss bqn vss vss sg13_lv_nmos w=4u l=0.13u ng=2     $ evens the load on Q

* first stage, a = y ? Qb : I and b = y ? Ib : Q
* The select swings 0.45 V, which holds an unselected cascode's gate 0.45 V under the on
* level.
* Each phase pair feeds one of the two outputs through a cascode commutator, so I and Q see
* one pair each, and no current is thrown away in this stage.
Xti si ib vss vss sg13_lv_nmos w=48u l=0.5u ng=24      $ 12 x ib, 0.6 mA
Xi1 di1 bip si vss sg13_lv_nmos w=16u l=0.2u ng=8      $ gm/ID 11 at 0.3 mA, 3.2 um2 for offset
Xi2 di2 bin si vss sg13_lv_nmos w=16u l=0.2u ng=8      $ gm/ID 11 at 0.3 mA, 3.2 um2 for offset
Xci1 an yn di1 vss sg13_lv_nmos w=8u l=0.13u ng=4      $ cascode, I onto a
Xci2 ap yn di2 vss sg13_lv_nmos w=8u l=0.13u ng=4      $ cascode, I onto a
Xci3 bp yp di1 vss sg13_lv_nmos w=8u l=0.13u ng=4      $ cascode, Ib onto b
Xci4 bn yp di2 vss sg13_lv_nmos w=8u l=0.13u ng=4      $ cascode, Ib onto b
Xtq sq ib vss vss sg13_lv_nmos w=48u l=0.5u ng=24      $ 12 x ib, 0.6 mA
Xq1 dq1 bqp sq vss sg13_lv_nmos w=16u l=0.2u ng=8      $ gm/ID 11 at 0.3 mA, 3.2 um2 for offset
Xq2 dq2 bqn sq vss sg13_lv_nmos w=16u l=0.2u ng=8      $ gm/ID 11 at 0.3 mA, 3.2 um2 for offset
Xcq1 bn yn dq1 vss sg13_lv_nmos w=8u l=0.13u ng=4      $ cascode, Q onto b
Xcq2 bp yn dq2 vss sg13_lv_nmos w=8u l=0.13u ng=4      $ cascode, Q onto b
Xcq3 ap yp dq1 vss sg13_lv_nmos w=8u l=0.13u ng=4      $ cascode, Qb onto a
Xcq4 an yp dq2 vss sg13_lv_nmos w=8u l=0.13u ng=4      $ cascode, Qb onto a
* Each output pair hangs from a common resistor that drops 0.18 V, for the same reason.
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
