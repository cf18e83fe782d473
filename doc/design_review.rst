=============
Design review
=============

1 Scope
=======

The plan of tatune was reviewed before any circuit was drawn, by cases worked
through it by hand and with numpy. A second set of cases was read against the
plan later. Each case that held is kept below with the fix taken and the run or
test that covers it. Severity is S for a case that breaks a binding row and M for
one that costs margin.

2 First review
==============

The table lists the cases of the first review.

.. list-table::
   :header-rows: 1
   :widths: 5 35 4 30 26

   * - Case
     - Failing case
     - Sev.
     - Fix
     - Covered by
   * - R1
     - Test mode with both terminations removed has no DC return. A 10 mV input
       step parks n3 near 0.4 V and the slicer never toggles.
     - S
     - The test pin steers part of each termination's output B to the other end
       of the ladder, so the resonance sees no termination and the in-phase mode
       keeps a loss of G.
     - testmode bench with the step held (testmode_start at every corner) and
       under mismatch (testmode_mismatch, 4 samples)
   * - R2
     - The test-mode amplitude is set by output conductance, so xgl saturates
       and the frequency falls 4 to 7%.
     - S
     - xtest has a hard current limit (its follower stack runs near I1/10 with a
       1:8 mirror) and xgl runs at twice the current. The amplitude is printed.
       The start is slower than 20 us (doc/failures.rst, section 9).
     - testmode bench (amplitude_mvpp, testmode_edge at every corner)
   * - R3
     - Start time misses 20 us at G/100 per output.
     - S
     - Cascoded outputs on every cell (0.25 to 0.68 uS a output, not yet
       G/200). The start time is the time for the envelope to reach 90% of its
       final value.
     - testmode_start at every corner
   * - R4
     - Excess phase moves the edge by 2.3% a degree, which the replica does not
       see.
     - S
     - The mirror gate X is kept small (4 um2 devices) and the output cascode
       gates load S, which adds a little lead. The loops bench prints the
       transconductor's excess phase at 1 MHz (0.14 to 0.65 degree).
     - loops bench (gm_excess_deg) and the edge rows at every corner
   * - R5
     - An open replica integrator rails under mismatch.
     - S
     - The replica is a first-order section of two transconductors with DC
       gain 1. The search fails when the target is not bracketed or the result
       sits at a bound.
     - edge_mismatch (8 samples) and the trim search tests
   * - R6
     - The common-mode window closes at ff, 85 C, 1.08 V.
     - S
     - vcm is made from a replica of the input stack, and ff_hot and ss_cold are
       corners of every row.
     - every row at ss_cold and ff_hot
   * - R7
     - A starved follower drives its bottom gate high, so its sinks hold the
       neighbouring nodes low and the ladder latches.
     - S
     - The output cascode gates ride on S, a diode from X to S carries the
       source current when the follower starves, and each CMFB has a catch
       that pulls a starved node up. The latch was seen in simulation first.
     - startup at every corner, and cm_dip_recovery at ss_cold and ff_cold
   * - R8
     - The tuning span is 2.6 times in gm.
     - M
     - The triode device runs near 0.3 V of overdrive at typical, and vtune_v is
       printed by every tuned bench.
     - hd3 and edge at ff_cold
   * - R9
     - xgl needs I1 of at least 12 uA for a signal current below 0.3 I1.
     - M
     - I1 = 14 uA at typical, xgl at 2 I1.
     - power, hd3
   * - R10
     - Thermal noise is 65 to 90 uVrms, not 65.
     - M
     - Restated budget.
     - noise at every corner
   * - R11
     - No fast and hot corner.
     - M
     - ff_hot is a corner of every row.
     - every row at ff_hot
   * - R12
     - A high-pass on xtest loads n3 in normal mode.
     - M
     - Removed with the fix of R1.
     - ac at every corner

3 Second review
===============

Two cases were read against the plan after the first review.

.. list-table::
   :header-rows: 1
   :widths: 5 35 4 30 26

   * - Case
     - Failing case
     - Sev.
     - Fix
     - Covered by
   * - S1
     - With outputs near G/400 and 0.5 degree of lag per gyrator cell, the
       resonator's net loss in test mode is negative, so the amplitude is set by
       the main cells clipping and not by xtest.
     - S
     - The kept share of each termination's output B is 0.5125 and the steered
       share 0.4875, each from its own copy of the bottom device, which leaves a
       defined loss of G/40 on n1 and on n3 in test mode. The output
       conductance adds G/160 to G/60 on each node at every corner, which is
       more than the lag of the gyrator cells takes away.
     - testmode bench (amplitude_mvpp, 124 to 211 mVpp) at every corner
   * - S2
     - The held 10 mV step drives xtest past its limit, so the oscillation hardly
       grows.
     - S
     - xtest and the slicer take v(n3p) - v(n1p), which equals v3 in the
       resonance while the step's DC level cancels.
     - testmode_start at every corner
