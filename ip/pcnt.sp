* tsuqa 4-bit programmable pulse counter, TSPC
* The count runs down from P to 1 and reloads P on tc. Because the decrement of 1 is 0,
* the load is a plain OR of tc p into each next state, with no hold term.

* TSPC flip-flop, q = not d after the rising edge
* In power-down c2c holds ck high, which leaves y floating and the output stage conducting.
* Xm10 pulls y low while pd = 1, so q rests high and the logic behind it is static.
.subckt pcnt_dff vdd vss ck d q pd
Xm1 a d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1      $ 2 x min
Xm2 x ck a vdd sg13_lv_pmos w=1u l=0.13u ng=1       $ 2 x min
Xm3 x d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1    $ min
Xm4 y ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1     $ precharge
Xm5 y x b vss sg13_lv_nmos w=1.5u l=0.13u ng=1      $ evaluates ahead of stage 3, shallow q glitch
Xm6 b ck vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1   $ evaluates ahead of stage 3, shallow q glitch
Xm7 q y vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1      $ 2 x min
Xm8 q ck c vss sg13_lv_nmos w=1u l=0.13u ng=1       $ 2 in series, fall as fast as rise
Xm9 c y vss vss sg13_lv_nmos w=1u l=0.13u ng=1      $ 2 in series, fall as fast as rise
Xm10 y pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ kit minimum, least drain on y, only holds it
.ends pcnt_dff

* the same with q held low in power-down, for the div retiming flop
* div then rests low, as the PFD needs with refb low: a div held high leaves the PFD's
* precharge node floating. x is held low by d, which is tcb and rests high.
.subckt pcnt_dff_low vdd vss ck d q pdb
Xm1 a d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1      $ 2 x min
Xm2 x ck a vdd sg13_lv_pmos w=1u l=0.13u ng=1       $ 2 x min
Xm3 x d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1    $ min
Xm4 y ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1     $ precharge
Xm5 y x b vss sg13_lv_nmos w=1.5u l=0.13u ng=1      $ evaluates ahead of stage 3, shallow q glitch
Xm6 b ck vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1   $ evaluates ahead of stage 3, shallow q glitch
Xm7 q y vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1      $ 2 x min
Xm8 q ck c vss sg13_lv_nmos w=1u l=0.13u ng=1       $ 2 in series, fall as fast as rise
Xm9 c y vss vss sg13_lv_nmos w=1u l=0.13u ng=1      $ 2 in series, fall as fast as rise
Xm10 y pdb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 $ kit minimum, least load on the div path
.ends pcnt_dff_low

.subckt pcnt_inv vdd vss a z
Xmp z a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1      $ 2:1
Xmn z a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1    $ min
.ends pcnt_inv

.subckt pcnt_nor2 vdd vss a b z
Xmp1 m a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1     $ 2 in series
Xmp2 z b m vdd sg13_lv_pmos w=2u l=0.13u ng=1       $ 2 in series
Xmn1 z a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   $ min
Xmn2 z b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   $ min
.ends pcnt_nor2

* early terminal count, full period to settle
.subckt pcnt_nor4 vdd vss a b c d z
Xmp1 m1 a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1    $ 4 in series, one gate of load
Xmp2 m2 b m1 vdd sg13_lv_pmos w=2u l=0.13u ng=1     $ 4 in series, one gate of load
Xmp3 m3 c m2 vdd sg13_lv_pmos w=2u l=0.13u ng=1     $ 4 in series, one gate of load
Xmp4 z d m3 vdd sg13_lv_pmos w=2u l=0.13u ng=1      $ 4 in series, one gate of load
Xmn1 z a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   $ min
Xmn2 z b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   $ min
Xmn3 z c vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   $ min
Xmn4 z d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   $ min
.ends pcnt_nor4

* z = not (a b + c)
.subckt pcnt_aoi21 vdd vss a b c z
Xmp1 m a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1     $ 2 in series
Xmp2 m b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1     $ 2 in series
Xmp3 z c m vdd sg13_lv_pmos w=2u l=0.13u ng=1       $ 2 in series
Xmn1 z a n vss sg13_lv_nmos w=1u l=0.13u ng=1       $ 2 in series
Xmn2 n b vss vss sg13_lv_nmos w=1u l=0.13u ng=1     $ 2 in series
Xmn3 z c vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   $ min
.ends pcnt_aoi21

* z = not (a b + c d + e f)
.subckt pcnt_aoi222 vdd vss a b c d e f z
Xmp1 m1 a vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1    $ 3 in series
Xmp2 m1 b vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1    $ 3 in series
Xmp3 m2 c m1 vdd sg13_lv_pmos w=3u l=0.13u ng=1     $ 3 in series
Xmp4 m2 d m1 vdd sg13_lv_pmos w=3u l=0.13u ng=1     $ 3 in series
Xmp5 z e m2 vdd sg13_lv_pmos w=3u l=0.13u ng=1      $ 3 in series
Xmp6 z f m2 vdd sg13_lv_pmos w=3u l=0.13u ng=1      $ 3 in series
Xmn1 z a n1 vss sg13_lv_nmos w=1u l=0.13u ng=1      $ 2 in series
Xmn2 n1 b vss vss sg13_lv_nmos w=1u l=0.13u ng=1    $ 2 in series
Xmn3 z c n2 vss sg13_lv_nmos w=1u l=0.13u ng=1      $ 2 in series
Xmn4 n2 d vss vss sg13_lv_nmos w=1u l=0.13u ng=1    $ 2 in series
Xmn5 z e n3 vss sg13_lv_nmos w=1u l=0.13u ng=1      $ 2 in series
Xmn6 n3 f vss vss sg13_lv_nmos w=1u l=0.13u ng=1    $ 2 in series
.ends pcnt_aoi222

.subckt pcnt vdd vss ck p0 p1 p2 p3 tc div pd

* power-down
Xpdi vdd vss pd pdb pcnt_inv

* next state: decrement, or P on tc
Xd0 vdd vss tc p0 qb0 d0 pcnt_aoi21
Xd1 vdd vss tc p1 q1 q0 qb1 qb0 d1 pcnt_aoi222
Xd2 vdd vss tc p2 q2 zb2 qb2 z2 d2 pcnt_aoi222
Xd3 vdd vss tc p3 q3 zb3 qb3 z3 d3 pcnt_aoi222

* borrow chain
Xz2 vdd vss q0 q1 z2 pcnt_nor2
Xzb2 vdd vss z2 zb2 pcnt_inv
Xz3 vdd vss zb2 q2 z3 pcnt_nor2
Xzb3 vdd vss z3 zb3 pcnt_inv

* count register
Xf0 vdd vss ck d0 q0 pd pcnt_dff
Xf1 vdd vss ck d1 q1 pd pcnt_dff
Xf2 vdd vss ck d2 q2 pd pcnt_dff
Xf3 vdd vss ck d3 q3 pd pcnt_dff
Xi0 vdd vss q0 qb0 pcnt_inv
Xi1 vdd vss q1 qb1 pcnt_inv
Xi2 vdd vss q2 qb2 pcnt_inv
Xi3 vdd vss q3 qb3 pcnt_inv

* terminal count
* State 0010 is decoded a period early and registered, so tc is high during state 0001
* straight from a flip-flop. Decoded from state 0001 directly it came a whole period late
* at the slow corner.
Xe2 vdd vss q0 qb1 q2 q3 e2 pcnt_nor4
Xft vdd vss ck e2 tcb pd pcnt_dff
Xtcp tc tcb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2   $ 40 fF of load inputs
Xtcn tc tcb vss vss sg13_lv_nmos w=2u l=0.13u ng=1   $ 40 fF of load inputs

* The retiming flop stores tc, not its complement, so that its output never holds a 1
* across a clock edge and the stage-3 glitch of TSPC cannot reach the PFD.
Xfd vdd vss ck tcb dq pdb pcnt_dff_low
Xb1p db dq vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1   $ 2:1
Xb1n db dq vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ min
Xb2p div db vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1  $ drives the PFD input and its wire
Xb2n div db vss vss sg13_lv_nmos w=1u l=0.13u ng=1  $ drives the PFD input and its wire

* wire loads
Xwck ck vss cparasitic c=8f
Xwtc tc vss cparasitic c=5f
Xwq0 q0 vss cparasitic c=2f
Xwq1 q1 vss cparasitic c=2f
Xwq2 q2 vss cparasitic c=2f
Xwq3 q3 vss cparasitic c=2f
Xwdiv div vss cparasitic c=5f
.ends pcnt
