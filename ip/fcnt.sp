* tsuqa 14-bit frequency counter, TSPC ripple stages with a synchronised gate
* clr is asynchronous on the count bits and synchronous on the gate enable, so release it
* with gate low. Each stage clocks the next from its internal node y, so q counts up.
* The stages are dynamic: at 105 C a count held for 10 us is lost, so read it soon after
* the gate closes.

* toggle stage, y toggles on the rising edge of ck, q = not y
* clr pulls x low, which sets y high as soon as ck is high. Every stage's clock is high
* while cleared (stage 0 because the gate is shut, the others because y is high), so
* the clear never fights the precharge for longer than the first ck cycle.
.subckt fcnt_tff vdd vss ck clr y q
Xm1 a y vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1      $ 2 in series, toggles at 1.75 GHz at slow
Xm2 w ck a vdd sg13_lv_pmos w=2u l=0.13u ng=1       $ 2 in series, toggles at 1.75 GHz at slow
Xm3 w y vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1    $ min
Xm4 x ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1     $ precharge, 2 x min
Xm5 x w b vss sg13_lv_nmos w=1u l=0.13u ng=1        $ 2 in series, toggles at 1.75 GHz at slow
Xm6 b ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1     $ 2 in series, toggles at 1.75 GHz at slow
Xm7 y x vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1      $ drives the next stage clock
Xm8 y x c vss sg13_lv_nmos w=1u l=0.13u ng=1        $ 2 in series, drives the next stage clock
Xm9 c ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1     $ 2 in series, drives the next stage clock
Xm10 x clr vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ min, clear
Xm11 q y vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1     $ 2 x min, output to ctrl
Xm12 q y vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   $ min, output to ctrl
.ends fcnt_tff

* synchroniser flop, y = not d after the rising edge
.subckt fcnt_dff vdd vss ck d y
Xm1 a d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1      $ 2 x min
Xm2 w ck a vdd sg13_lv_pmos w=1u l=0.13u ng=1       $ 2 x min
Xm3 w d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1    $ min
Xm4 x ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1     $ precharge
Xm5 x w b vss sg13_lv_nmos w=1u l=0.13u ng=1        $ 2 in series
Xm6 b ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1     $ 2 in series
Xm7 y x vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1      $ 2 x min
Xm8 y x c vss sg13_lv_nmos w=1u l=0.13u ng=1        $ 2 in series
Xm9 c ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1     $ 2 in series
.ends fcnt_dff

* second synchroniser flop with clr merged into its input, y = not (d or clr)
.subckt fcnt_dffc vdd vss ck d clr y
Xm1 a d vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1      $ 3 in series
Xm2 e clr a vdd sg13_lv_pmos w=2u l=0.13u ng=1      $ 3 in series
Xm3 w ck e vdd sg13_lv_pmos w=2u l=0.13u ng=1       $ 3 in series
Xm4 w d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1    $ min
Xm5 w clr vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ min
Xm6 x ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1     $ precharge
Xm7 x w b vss sg13_lv_nmos w=1u l=0.13u ng=1        $ 2 in series
Xm8 b ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1     $ 2 in series
Xm9 y x vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1      $ 2 x min
Xm10 y x c vss sg13_lv_nmos w=1u l=0.13u ng=1       $ 2 in series
Xm11 c ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1    $ 2 in series
.ends fcnt_dffc

.subckt fcnt vdd vss ck gate clr q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13

* gate synchroniser, en = gate and not clr two ck edges later
Xs1 vdd vss ck gate gb fcnt_dff
Xs2 vdd vss ck gb clr en fcnt_dffc

* clock gate, gck = ck or not en
* en moves just after a rising ck edge while ckb is low, so gck only ever starts or stops
* on a whole low phase of ck and never makes a runt pulse.
Xi1p ckb ck vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1  $ 2:1, 2 x unit
Xi1n ckb ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1  $ 2:1, 2 x unit
Xg1p gck ckb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ drives stage 0, 6 um of clock gates
Xg2p gck en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1  $ drives stage 0, 6 um of clock gates
Xg1n gck ckb m vss sg13_lv_nmos w=2u l=0.13u ng=1   $ 2 in series
Xg2n m en vss vss sg13_lv_nmos w=2u l=0.13u ng=1    $ 2 in series
Xwck ck vss cparasitic c=3f
Xwgck gck vss cparasitic c=2f

* ripple stages
Xt0 vdd vss gck clr y0 q0 fcnt_tff
Xt1 vdd vss y0 clr y1 q1 fcnt_tff
Xt2 vdd vss y1 clr y2 q2 fcnt_tff
Xt3 vdd vss y2 clr y3 q3 fcnt_tff
Xt4 vdd vss y3 clr y4 q4 fcnt_tff
Xt5 vdd vss y4 clr y5 q5 fcnt_tff
Xt6 vdd vss y5 clr y6 q6 fcnt_tff
Xt7 vdd vss y6 clr y7 q7 fcnt_tff
Xt8 vdd vss y7 clr y8 q8 fcnt_tff
Xt9 vdd vss y8 clr y9 q9 fcnt_tff
Xt10 vdd vss y9 clr y10 q10 fcnt_tff
Xt11 vdd vss y10 clr y11 q11 fcnt_tff
Xt12 vdd vss y11 clr y12 q12 fcnt_tff
Xt13 vdd vss y12 clr y13 q13 fcnt_tff

* stage to stage wiring
Xwy0 y0 vss cparasitic c=1f
Xwy1 y1 vss cparasitic c=1f
Xwy2 y2 vss cparasitic c=1f
Xwy3 y3 vss cparasitic c=1f
Xwy4 y4 vss cparasitic c=1f
Xwy5 y5 vss cparasitic c=1f
Xwy6 y6 vss cparasitic c=1f
Xwy7 y7 vss cparasitic c=1f
Xwy8 y8 vss cparasitic c=1f
Xwy9 y9 vss cparasitic c=1f
Xwy10 y10 vss cparasitic c=1f
Xwy11 y11 vss cparasitic c=1f
Xwy12 y12 vss cparasitic c=1f
Xwclr clr vss cparasitic c=5f
.ends fcnt
