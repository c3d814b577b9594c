* tsuqa step sequencer, TSPC, in the counters' clock domain
* The reload edge loads j into a 2-bit down-counter, and every later ck edge with the count
* nonzero steps the requested phase once and counts down. The register holds complements,
* so the pd state (every q high) is count 0 and phase I (xr = yr = 0).
* In a standalone run beside pcnt (P = 5, ck at 1.6 GHz from an inverter, 17 reloads with
* j from 0 to 3) it issued every step at tt and fast, and at slow dropped one step (j = 1
* from state 11), so the slow corner is still open.

* TSPC flip-flop, q = not d after the rising edge
* In power-down c2c holds ck high, which leaves y floating and the output stage conducting.
* Xm10 pulls y low while pd = 1, so q rests high and the logic behind it is static.
* Stage 2 is stronger than pcnt's, so y falls early and the dip of a held-high q at the
* clock edge stays shallow. The q pull-down is pcnt's: at half of it, xb fell too late at
* slow for the next edge and steps were dropped.
.subckt stepseq_dff vdd vss ck d q pd
Xm1 a d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1      $ 2 x min
Xm2 x ck a vdd sg13_lv_pmos w=1u l=0.13u ng=1       $ 2 x min
Xm3 x d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1    $ min
Xm4 y ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1     $ precharge
Xm5 y x b vss sg13_lv_nmos w=2u l=0.13u ng=1        $ evaluates ahead of stage 3, shallow q dip
Xm6 b ck vss vss sg13_lv_nmos w=2u l=0.13u ng=1     $ evaluates ahead of stage 3, shallow q dip
Xm7 q y vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1      $ 2 x min
Xm8 q ck c vss sg13_lv_nmos w=1u l=0.13u ng=1       $ 2 in series, fall as fast as rise
Xm9 c y vss vss sg13_lv_nmos w=1u l=0.13u ng=1      $ 2 in series, fall as fast as rise
Xm10 y pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ kit minimum, least drain on y, only holds it
.ends stepseq_dff

.subckt stepseq_inv vdd vss a z
Xmp z a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1      $ 2:1
Xmn z a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1    $ min
.ends stepseq_inv

.subckt stepseq_nand2 vdd vss a b z
Xmp1 z a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1     $ 2 x min
Xmp2 z b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1     $ 2 x min
Xmn1 z a n vss sg13_lv_nmos w=1u l=0.13u ng=1       $ 2 in series
Xmn2 n b vss vss sg13_lv_nmos w=1u l=0.13u ng=1     $ 2 in series
.ends stepseq_nand2

* z = not (a b + c)
.subckt stepseq_aoi21 vdd vss a b c z
Xmp1 m a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1     $ 2 in series
Xmp2 m b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1     $ 2 in series
Xmp3 z c m vdd sg13_lv_pmos w=2u l=0.13u ng=1       $ 2 in series
Xmn1 z a n vss sg13_lv_nmos w=1u l=0.13u ng=1       $ 2 in series
Xmn2 n b vss vss sg13_lv_nmos w=1u l=0.13u ng=1     $ 2 in series
Xmn3 z c vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   $ min
.ends stepseq_aoi21

* z = not (a b + c d)
.subckt stepseq_aoi22 vdd vss a b c d z
Xmp1 m a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1     $ 2 in series
Xmp2 m b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1     $ 2 in series
Xmp3 z c m vdd sg13_lv_pmos w=2u l=0.13u ng=1       $ 2 in series
Xmp4 z d m vdd sg13_lv_pmos w=2u l=0.13u ng=1       $ 2 in series
Xmn1 z a n1 vss sg13_lv_nmos w=1u l=0.13u ng=1      $ 2 in series
Xmn2 n1 b vss vss sg13_lv_nmos w=1u l=0.13u ng=1    $ 2 in series
Xmn3 z c n2 vss sg13_lv_nmos w=1u l=0.13u ng=1      $ 2 in series
Xmn4 n2 d vss vss sg13_lv_nmos w=1u l=0.13u ng=1    $ 2 in series
.ends stepseq_aoi22

.subckt stepseq vdd vss ck tc j0 j1 xr yr pd

* inputs
Xitc vdd vss tc tcb stepseq_inv
Xij0 vdd vss j0 j0b stepseq_inv
Xij1 vdd vss j1 j1b stepseq_inv

* count: j on tc, else down to 0 and held there
Xic0 vdd vss c0b c0 stepseq_inv
Xic1 vdd vss c1b c1 stepseq_inv
Xk0 vdd vss c1 c0b k0 stepseq_nand2
Xk1 vdd vss c1 c0 k1 stepseq_nand2
Xd0 vdd vss tc j0b tcb k0 dc0 stepseq_aoi22
Xd1 vdd vss tc j1b tcb k1 dc1 stepseq_aoi22

* step on a nonzero count outside the reload, (x, y) <- (not y, x)
Xst vdd vss c1b c0b tc step stepseq_aoi21
Xsb vdd vss step stepb stepseq_inv
Xdx vdd vss step yr stepb xb dx stepseq_aoi22
Xdy vdd vss step xb stepb yb dy stepseq_aoi22

* register, complements
Xf0 vdd vss ck dc0 c0b pd stepseq_dff
Xf1 vdd vss ck dc1 c1b pd stepseq_dff
Xfx vdd vss ck dx xb pd stepseq_dff
Xfy vdd vss ck dy yb pd stepseq_dff

* outputs to phsel
* The NMOS is the wider device, so the shallow dip of xb or yb at a clock edge that holds
* them high stays under the trip point and xr or yr holds low.
Xoxp xr xb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1   $ 12 fF of phsel input and route, rise not timed
Xoxn xr xb vss vss sg13_lv_nmos w=1u l=0.13u ng=1   $ low trip point, holds xr low through the q glitch
Xoyp yr yb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1   $ 12 fF of phsel input and route, rise not timed
Xoyn yr yb vss vss sg13_lv_nmos w=1u l=0.13u ng=1   $ low trip point, holds yr low through the q glitch

* wire loads
Xwck ck vss cparasitic c=4f
Xwtc tc vss cparasitic c=3f
Xwj0 j0 vss cparasitic c=2f
Xwj1 j1 vss cparasitic c=2f
Xwxb xb vss cparasitic c=1f
Xwyb yb vss cparasitic c=1f
Xwxr xr vss cparasitic c=10f
Xwyr yr vss cparasitic c=10f
.ends stepseq
