* fcnt's static stages in two groups, each on a clock of its own, for the fcnt bench

* Each group is clocked at the rate its first stage sees while fcnt counts at 1.6 GHz, so
* stage 3 at 200 MHz and stage 8 at 6.25 MHz, and bit 13's clock holds each level for
* 2.56 us. Every stage holds for 10 us in both clock levels and with both data values.
* In a hold at count c the first stage's clock is the source level and stage k's clock is
* not bit k-1 of c, so the holds at 10 (low), 21 (high), 31 (low) and 32 (high) cover all
* four pairs for stages 3 to 7, and 21 (high), 42 (low), 63 (low) and 64 (high) for stages
* 8 to 13.
* A clock is the sum of series sources: a high level over the clear and in place of the
* last pulse before each hold high, and pulse trains of the given lengths.
.param uhold=10u t0=40n utr=200p

* stages 3 to 7 at 200 MHz, 70 counts
.param aper=5n
.param astart1={t0 + aper/2} astart2={astart1 + 10*aper + uhold}
.param ahigh1={astart2 + 10*aper} ahigh1end={ahigh1 + uhold}
.param astart3={ahigh1end + aper/2} ahigh2={astart3 + 10*aper + uhold} ahigh2end={ahigh2 + uhold}
.param astart4={ahigh2end + aper/2} aend={astart4 + 38*aper + 50n}

va0 a1s 0 pwl(0 {vdd} {t0} {vdd} {t0 + utr} 0 {ahigh1} 0 {ahigh1 + utr} {vdd} {ahigh1end} {vdd} {ahigh1end + utr} 0
+ {ahigh2} 0 {ahigh2 + utr} {vdd} {ahigh2end} {vdd} {ahigh2end + utr} 0)
va1 a2s a1s pulse(0 {vdd} {astart1} {utr} {utr} {aper/2 - utr} {aper} 10)
va2 a3s a2s pulse(0 {vdd} {astart2} {utr} {utr} {aper/2 - utr} {aper} 10)
va3 a4s a3s pulse(0 {vdd} {astart3} {utr} {utr} {aper/2 - utr} {aper} 10)
va4 as a4s pulse(0 {vdd} {astart4} {utr} {utr} {aper/2 - utr} {aper} 38)

* stage 2's output drive
Xa1p ab as vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xa1n ab as 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
Xa2p ay2 ab vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xa2n ay2 ab 0 0 sg13_lv_nmos w=1u l=0.13u ng=1

* stage 8 is the load on stage 7 and is not read here
Xa3 vdd 0 ay2 uclr ay3 aq3 fcnt_sff
Xa4 vdd 0 ay3 uclr ay4 aq4 fcnt_sff
Xa5 vdd 0 ay4 uclr ay5 aq5 fcnt_sff
Xa6 vdd 0 ay5 uclr ay6 aq6 fcnt_sff
Xa7 vdd 0 ay6 uclr ay7 aq7 fcnt_sff
Xa8 vdd 0 ay7 uclr ay8 aq8 fcnt_sff

* stages 8 to 13 at 6.25 MHz, 130 counts (20.8 us)
.param bper=160n
.param bstart1={t0 + bper/2} bhigh1={bstart1 + 20*bper} bhigh1end={bhigh1 + uhold}
.param bstart2={bhigh1end + bper/2} bstart3={bstart2 + 21*bper + uhold}
.param bhigh2={bstart3 + 21*bper + uhold} bhigh2end={bhigh2 + uhold}
.param bstart4={bhigh2end + bper/2} bend={bstart4 + 66*bper + 50n}

vb0 b1s 0 pwl(0 {vdd} {t0} {vdd} {t0 + utr} 0 {bhigh1} 0 {bhigh1 + utr} {vdd} {bhigh1end} {vdd} {bhigh1end + utr} 0
+ {bhigh2} 0 {bhigh2 + utr} {vdd} {bhigh2end} {vdd} {bhigh2end + utr} 0)
vb1 b2s b1s pulse(0 {vdd} {bstart1} {utr} {utr} {bper/2 - utr} {bper} 20)
vb2 b3s b2s pulse(0 {vdd} {bstart2} {utr} {utr} {bper/2 - utr} {bper} 21)
vb3 b4s b3s pulse(0 {vdd} {bstart3} {utr} {utr} {bper/2 - utr} {bper} 21)
vb4 bs b4s pulse(0 {vdd} {bstart4} {utr} {utr} {bper/2 - utr} {bper} 66)

* stage 7's output drive
Xb1p bb bs vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xb1n bb bs 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
Xb2p by7 bb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xb2n by7 bb 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1

Xb8 vdd 0 by7 uclr by8 bq8 fcnt_sff
Xb9 vdd 0 by8 uclr by9 bq9 fcnt_sff
Xb10 vdd 0 by9 uclr by10 bq10 fcnt_sff
Xb11 vdd 0 by10 uclr by11 bq11 fcnt_sff
Xb12 vdd 0 by11 uclr by12 bq12 fcnt_sff
Xb13 vdd 0 by12 uclr by13 bq13 fcnt_sff

vdd vdd 0 {vdd}
vuc ucs 0 pwl(0 {vdd} 20n {vdd} {20n + 80p} 0)
ruc ucs uclr 1k

* as in fcnt
Xway2 ay2 0 cparasitic c=1f
Xway3 ay3 0 cparasitic c=1f
Xway4 ay4 0 cparasitic c=1f
Xway5 ay5 0 cparasitic c=1f
Xway6 ay6 0 cparasitic c=1f
Xway7 ay7 0 cparasitic c=1f
Xway8 ay8 0 cparasitic c=1f
Xwby7 by7 0 cparasitic c=1f
Xwby8 by8 0 cparasitic c=1f
Xwby9 by9 0 cparasitic c=1f
Xwby10 by10 0 cparasitic c=1f
Xwby11 by11 0 cparasitic c=1f
Xwby12 by12 0 cparasitic c=1f
Xwaq3 aq3 0 cparasitic c=5f
Xwaq4 aq4 0 cparasitic c=5f
Xwaq5 aq5 0 cparasitic c=5f
Xwaq6 aq6 0 cparasitic c=5f
Xwaq7 aq7 0 cparasitic c=5f
Xwaq8 aq8 0 cparasitic c=5f
Xwbq8 bq8 0 cparasitic c=5f
Xwbq9 bq9 0 cparasitic c=5f
Xwbq10 bq10 0 cparasitic c=5f
Xwbq11 bq11 0 cparasitic c=5f
Xwbq12 bq12 0 cparasitic c=5f
Xwbq13 bq13 0 cparasitic c=5f
Xwuclr uclr 0 cparasitic c=10f

* Tight tolerances, because a stage's ripple into the next comes a few hundred ps after a
* source edge and is no breakpoint. With the default trtol of 7 and 10 ns steps the -40 C run
* at fast stepped past it, and stages 9 and 10 toggled on wrong edges. At the default reltol
* the idle nodes also wobble by about 0.2 mV from step to step, and a source edge on top of
* that stopped the run on a time step too small (at 14.8 us with trtol 1 alone).
.options method=trap rshunt=1e12 trtol=1 reltol=2e-4

* segment starts, counts before them and pulses in them, then the holds
.csparam caper={aper}
.csparam cas1={astart1}
.csparam cas2={astart2}
.csparam cas3={astart3}
.csparam cas4={astart4}
.csparam caa={ahigh1}
.csparam caae={ahigh1end}
.csparam cac={ahigh2}
.csparam cace={ahigh2end}
.csparam caend={aend}
.csparam cbper={bper}
.csparam cbs1={bstart1}
.csparam cbs2={bstart2}
.csparam cbs3={bstart3}
.csparam cbs4={bstart4}
.csparam cba={bhigh1}
.csparam cbae={bhigh1end}
.csparam cbc={bhigh2}
.csparam cbce={bhigh2end}
.csparam cbend={bend}
.csparam chold={uhold}
