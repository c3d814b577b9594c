* tsuqa 14-bit frequency counter, ripple stages with a synchronised gate
* clr is asynchronous on the count bits and synchronous on the gate enable, so release it
* with gate low. Each stage clocks the next from its internal node y, so q counts up.
* Stages 0 to 2 are dynamic TSPC stages for speed. Stages 3 to 13 are static, so the
* upper bits hold for any gate time, also at 105 C with the gate open for microseconds.

* dynamic toggle stage for stages 0 to 2, y toggles on the rising edge of ck, q = not y
* Stage 0 must toggle at up to 1.86 GHz at slow, stage 1 at 930 MHz and stage 2 at 465 MHz.
* It divides up to 2.8 GHz at slow in a standalone run. Its internal nodes float for half a
* clock cycle while counting and for as long as the gate is shut, so bits 0 to 2 must be
* read within a few clk cycles of the gate closing.
* clr pulls x low, which sets y high as soon as ck is high. Every stage's clock is high
* while cleared (stage 0 because the gate is shut, the others because y is high), so
* the clear never fights the precharge for longer than the first ck cycle.
.subckt fcnt_tff vdd vss ck clr y q
Xm1 a y vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1      $ 2 in series, toggles at 1.86 GHz at slow
Xm2 w ck a vdd sg13_lv_pmos w=2u l=0.13u ng=1       $ 2 in series, toggles at 1.86 GHz at slow
Xm3 w y vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1    $ min
Xm4 x ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1     $ precharge, 2 x min
Xm5 x w b vss sg13_lv_nmos w=1u l=0.13u ng=1        $ 2 in series, toggles at 1.86 GHz at slow
Xm6 b ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1     $ 2 in series, toggles at 1.86 GHz at slow
Xm7 y x vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1      $ drives the next stage clock
Xm8 y x c vss sg13_lv_nmos w=1u l=0.13u ng=1        $ 2 in series, drives the next stage clock
Xm9 c ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1     $ 2 in series, drives the next stage clock
Xm10 x clr vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ min, clear
Xm11 q y vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1     $ 2 x min, output to ctrl
Xm12 q y vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   $ min, output to ctrl
.ends fcnt_tff

* static toggle stage for stages 3 to 13, y toggles on the rising edge of ck, q = not y
* Master-slave with transmission gates on local clock phases. The master takes q while ck
* is low, and the slave takes the master while ck is high. clr forces both latches (y
* high, q low) in either clock level. It divides up to 2.3 GHz at slow in a standalone run
* (2.4 GHz fails). We want 4 times margin after extraction, which slowed the rings to 0.45
* to 0.8 of their schematic. Stage 2 at 465 MHz would keep 2.2 times, so the static stages
* start at stage 3. It must toggle at 233 MHz at slow (9.9 times, 4.4 after extraction),
* and each stage above at half that.
.subckt fcnt_sff vdd vss ck clr y q
Xc1p cn ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1        $ 2 x min, local clock
Xc1n cn ck vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1      $ min, local clock
Xc2p cp cn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1        $ 2 x min, local clock
Xc2n cp cn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1      $ min, local clock

* master, mb = not (a or clr)
Xt1n q cn a vss sg13_lv_nmos w=0.5u l=0.13u ng=1      $ min, open while ck is low
Xt1p q cp a vdd sg13_lv_pmos w=1u l=0.13u ng=1        $ 2 x min, open while ck is low
Xn1p e clr vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1     $ 2 in series
Xn2p mb a e vdd sg13_lv_pmos w=2u l=0.13u ng=1        $ 2 in series
Xn1n mb a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1    $ min
Xn2n mb clr vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ min, clear
Xf1p f mb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1      $ feedback while ck is high
Xf2p a cn f vdd sg13_lv_pmos w=1u l=0.13u ng=1        $ feedback while ck is high
Xf2n a cp g vss sg13_lv_nmos w=0.5u l=0.13u ng=1      $ feedback while ck is high
Xf1n g mb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1    $ feedback while ck is high

* slave, y = not b, held by b = not (y or clr) while ck is low
Xt2n mb cp b vss sg13_lv_nmos w=0.5u l=0.13u ng=1     $ min, open while ck is high
Xt2p mb cn b vdd sg13_lv_pmos w=1u l=0.13u ng=1       $ 2 x min, open while ck is high
Xyp y b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1        $ 2 x min, drives the next stage clock
Xyn y b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1      $ min, drives the next stage clock
Xk1p h clr vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1     $ holds b only, weak
Xk2p i y h vdd sg13_lv_pmos w=1u l=0.13u ng=1         $ holds b only, weak
Xk3p b cp i vdd sg13_lv_pmos w=1u l=0.13u ng=1        $ holds b only, weak
Xk3n b cn j vss sg13_lv_nmos w=0.5u l=0.13u ng=1      $ min, also clears b while ck is low
Xk1n j y vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1     $ min
Xk2n j clr vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   $ min, clear

* output to ctrl, also the master's input
Xqp q y vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1        $ 2 x min
Xqn q y vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1      $ min
.ends fcnt_sff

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
* x is held high by a keeper while y is low. In power-down c2c holds ck high, and with d or
* clr high x was left floating and drifted to mid-rail, so the y inverter drew 25 uA at fast.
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
Xm12 x y vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1    $ keeper, long so Xm7 and Xm8 win easily
.ends fcnt_dffc

.subckt fcnt vdd vss ck gate clr q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 pd

* gate synchroniser, en = gate and not clr two ck edges later
Xs1 vdd vss ck gate gb fcnt_dff
Xs2 vdd vss ck gb clr en fcnt_dffc

* stage clear, clear = clr or pd
* ctrl holds clr low in power-down, and c2c holds ck high. Without the clear, x of stage 0
* floated to mid-rail and stages 1 and 2 toggled off it. The synchroniser keeps clr alone,
* because en stays low with gate low.
Xc1p pullup clr vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1   $ 2 in series
Xc2p clearb pd pullup vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ 2 in series
Xc1n clearb clr vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ min
Xc2n clearb pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ min
Xc3p clear clearb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ 46 um of clear gates in 14 stages
Xc3n clear clearb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ 46 um of clear gates in 14 stages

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
Xt0 vdd vss gck clear y0 q0 fcnt_tff      $ TSPC, 1.86 GHz, too fast for a static stage
Xt1 vdd vss y0 clear y1 q1 fcnt_tff       $ TSPC, 930 MHz, too fast for a static stage
Xt2 vdd vss y1 clear y2 q2 fcnt_tff       $ TSPC, 465 MHz, see the static stage's margin
Xt3 vdd vss y2 clear y3 q3 fcnt_sff       $ static, 233 MHz, held for any gate time
Xt4 vdd vss y3 clear y4 q4 fcnt_sff       $ static, 116 MHz
Xt5 vdd vss y4 clear y5 q5 fcnt_sff       $ static, 58 MHz
Xt6 vdd vss y5 clear y6 q6 fcnt_sff       $ static, 29 MHz
Xt7 vdd vss y6 clear y7 q7 fcnt_sff       $ static, 15 MHz
Xt8 vdd vss y7 clear y8 q8 fcnt_sff       $ static, 7.3 MHz
Xt9 vdd vss y8 clear y9 q9 fcnt_sff       $ static, 3.6 MHz
Xt10 vdd vss y9 clear y10 q10 fcnt_sff    $ static, 1.8 MHz
Xt11 vdd vss y10 clear y11 q11 fcnt_sff   $ static, 910 kHz
Xt12 vdd vss y11 clear y12 q12 fcnt_sff   $ static, 450 kHz
Xt13 vdd vss y12 clear y13 q13 fcnt_sff   $ static, 230 kHz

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
Xwclr clear vss cparasitic c=5f
.ends fcnt
