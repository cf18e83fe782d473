==============
Crossing runs
==============

1 Corners
=========

The five sign-off corners move passives with the transistors. The crossings
below set them against each other, and run ff at 85 C with the highest
supply. They are kept in crossings/tatune.toml, outside signoff/, so CI does
not run them, and `make crossings` runs each block's shortest bench once at
each of them.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Supply
     - Temperature
     - res, cap
   * - ss_cold_bcs
     - ss
     - 1.08 V
     - -40 C
     - bcs
   * - ff_hot_wcs
     - ff
     - 1.08 V
     - 85 C
     - wcs
   * - ff_hot_high
     - ff
     - 1.32 V
     - 85 C
     - bcs

2 Results
=========

The table gives each block's figures at the three crossings, from one
`signoff sim crossings/tatune.toml` of each bench on this tree: the drawn
gyrator extracted, the other blocks from their schematics. Every row that the
sign-off configuration holds is met at the crossings except testmode_edge,
which missed at ff_hot_wcs through the design-value ratio. The testmode bench
now reads the edge through the model characterised at its corner, and a rerun
of that bench alone at ff_hot_wcs gives 0.185% (ratio 1.0500, fosc
962.0 kHz, the counter's count 0.14 above the slicer's frequency times its
window). The other crossings were not rerun.

.. list-table::
   :header-rows: 1

   * - Block and bench
     - Figure
     - ss_cold_bcs
     - ff_hot_wcs
     - ff_hot_high
   * - Filter, ac
     - edge, MHz
     - 0.992
     - 1.012
     - 1.000
   * - Filter, ac
     - least stopband attenuation, dB
     - 22.70
     - 23.05
     - 22.70
   * - Filter, ac
     - vtune, V
     - 0.692
     - 0.837
     - 0.799
   * - Transconductor, loops
     - follower loop phase margin, degrees
     - 59.1
     - 68.3
     - 63.1
   * - Transconductor, loops
     - excess phase at 1 MHz, degrees
     - 0.64
     - 1.18
     - 0.76
   * - Buffer, loops
     - phase margin, degrees
     - 79.3
     - 89.5
     - 80.1
   * - CMFB, cmfb
     - least common-mode loop margin, degrees
     - 85.5
     - 87.4
     - 85.9
   * - Bias, startup
     - settling from the supply ramp, us
     - 0.95
     - 1.69
     - 0.50
   * - Followers, headroom
     - least margin above saturation, mV
     - 449
     - 266
     - 313
   * - xtest, xtest
     - clip point, mV
     - 17.0
     - 12.0
     - 20.2
   * - xtest, xtest
     - net gm over G
     - 0.229
     - 0.199
     - 0.221
   * - xtest, xtest
     - follower headroom, mV
     - 431
     - 216
     - 248
   * - Test mode, testmode
     - start, us
     - 15.5
     - 10.1
     - 11.4
   * - Test mode, testmode
     - settled amplitude, mVpp
     - 66.0
     - 51.4
     - 76.6
   * - Test mode, testmode
     - initial growth, 1/s
     - 2.41e5
     - 2.72e5
     - 2.38e5
   * - Test mode, testmode
     - edge error through the design-value ratio, %
     - 1.58
     - 3.14
     - 2.29

3 Findings
==========

The first testmode run at ff_hot_wcs stopped with "envelope ends below 90% of
its final amplitude" on a clean, settled oscillation of 51.4 mVpp. The last
cycle lay within half a period of the record's end, where the running mean
that removes drift is lopsided. Cycles that close to either end are now left
out of the envelope, with a test, and the figures above come from the rerun.
The xtest bench first found no current limit at ff_hot_high, whose linear half
limits beyond the old sweep of 0.2 V. The sweep now runs to 0.3 V, and the
limit is read where the output stays flat past its knee.
