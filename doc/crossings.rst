Crossings
=========

The specification's three corners pair slow devices with the low supply, heat and high
R and C (slow), and fast devices with the high supply, cold and low R and C (fast). The
ranges allow other pairings, and a block can fail where they cross even though it
works at all three corners. We run every block bench once at four such crossings:

============  =======  ======  ===========  ========
Crossing      Devices  Supply  Temperature  Passives
============  =======  ======  ===========  ========
slow_cold     ss       1.14 V  -40 C        wcs
fast_hot      ff       1.14 V  105 C        bcs
slow_bcs      ss       1.14 V  105 C        bcs
fast_wcs      ff       1.26 V  -40 C        wcs
============  =======  ======  ===========  ========

The passives setting covers rppd, rsil and cap_cmim together. No HBT is used in tsuqa.

How the runs are made
---------------------

signoff/crossings.toml includes signoff/tsuqa.toml and adds the four crossings as
corners, so the benches, decks, post scripts and rows are exactly those that CI runs.
``make crossings`` runs ``signoff sim signoff/crossings.toml BENCH --corner CROSSING
--samples 0`` for each block bench at each crossing, three runs at a time, keeps each
run's log (with its CPU seconds and exit status) in build/crossings/, and then writes
the tables below with tools/crossings.py. The target is not part of CI or
``make test``.

Note that ``signoff run`` must never be pointed at signoff/crossings.toml. It holds no
row of its own, but it adds four corners to every row of signoff/tsuqa.toml, the loop
bench included, so a whole run there would take many hours.

A few things differ from CI's runs:

* ``--samples 0`` leaves out the mismatch rows (spe_mismatch, quad_spacing and
  quad_duty), so pfdcp and qdiv run at their nominal sample only.
* ``--corner`` takes the place of each row's own corners, so rows that CI holds at one
  corner (div_top_count at slow) are judged at every crossing here.
* The div deck has no handle on the corner other than the supply. At 1.14 V it runs
  band 6 and goes on above the preset band, and at 1.26 V (fast_wcs) it runs band 4
  and stops at the preset band.
* The loop, model and logic benches are not block benches and are not run.

Every figure below comes from the schematics with estimated wire loads, because no
block is drawn yet.

Results
-------

A cell in bold is a failure: a missed row, a run that failed, a row that signoff gave
no verdict on, or a figure that a run did not print. A figure without a row is shown
without a limit and judged by nobody.

.. crossings: written by tools/crossings.py

.. end of crossings
