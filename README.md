# tsuqa

tsuqa is a 6.4 GHz integer-N clock synthesizer with a four-phase 3.2 GHz CML output,
the clock source of a wide stacked-memory PHY, in IHP SG13G2 at 1.2 V +-5 % from -40 to
105 C. A tri-state PFD and a cascode charge pump drive a third-order passive filter and
a complementary LC oscillator with a 16-band cap bank. A CML quadrature divide-by-2
feeds the lane clock spine and starts the feedback chain: a tail-less source-coupled 2/3
prescaler with its OR gate merged into the first flip-flop, then TSPC pulse and swallow
counters (M = 2P + S = 14, 15 or 16 for references of 228.6, 213.3 or 200 MHz). Every
block is a hand-written SPICE subcircuit on the kit's sg13_lv devices, rppd, rsil and
cap_cmim, in `ip/`; `ip/tsuqa_core.sp` only wires them.

## Block diagram

```
ref (50 ohm) -> [refbuf] -refb-> [pfd] -up/dn-> [cp] -vcp-> [lpf] -vctrl-> [vco] + [coil]
                   | clk = f_ref/2   ^ div        ^ code, frc     | [vwin]        | 6.4 GHz
                   v                 |            |               v               v
               (ctrl logic)  [pcnt] <- ck - [c2c] <- [pre23 /2,/3] <= ac = [cmlbuf fb] <- [qdiv] I
                             [scnt] -- mc ----------------^                             [qdiv] Q -> [cmlbuf dummy]
                             [fcnt] <- ck                                     [qdiv] I, Q -> [cmlbuf] x2 -> spine, 4 phases
[bias]: beta multiplier, vdd/R pump reference, swing-regulated CML tails, vdd-ratio ladder
```

The ctrl logic (start-up sequencer, band search, bandwidth trim, lock detection and
registers) is not built yet. In the loop bench its outputs are preset static codes.

## Results

Each figure is the worst over the corners that the row holds at, from the run named
beside it. All are from schematics (no block is drawn yet); the loop figures are from
the whole transistor loop. The table is written by `tools/results.py` from the values
of the last `signoff run` in CI; rows without a bench yet say "not built".

<!-- results: written by tools/results.py -->
<!-- end of results -->

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. While rows of the
specification are still pending (signoff/pending lists each with its reason), CI ends
with `SIGNOFF OPEN`.

## Running it

The project needs `signoff`, ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT`, as
installed on this machine; Python packages come from PyPI into `.venv`.

| command | what it does |
|---|---|
| `make lock` | all set-up, then the whole transistor loop at typical from a phase error, and the plot `doc/plots/lock_tt.png` |
| `make test` | all set-up, then the unit tests and `signoff run signoff/tsuqa.toml`, and prints signoff/pending (this is what `.ci/run` calls) |
| `make plots` | the tuning-curve plot from the last osc bench run at typical |
| `make tables` | gm/ID and delay tables of the kit's sg13_lv devices into build/tables |

Benches are run one at a time while designing with
`signoff sim signoff/tsuqa.toml BENCH --corner tt`.

## Layout of the project

| folder | contents |
|---|---|
| ip/ | one subcircuit a block, and tsuqa_core.sp |
| benches/ | plain ngspice decks: osc, pfdcp, qdiv, div, scaffold; loop/ holds the loop bench's decks; lib/spine.sp is the spine load |
| tsuqa/ | the loop bench command and the measurement scripts |
| tools/ | gm/ID and delay tables, the results table |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review table, design failures, plots |
