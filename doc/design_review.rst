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
     - xtest's clipped half bounds the amplitude (case T1 below) and xgl runs
       at twice the current. The amplitude is held by its own row.
     - testmode_amplitude and testmode_edge at every corner
   * - R3
     - Start time misses 20 us at G/100 per output.
     - S
     - Cascoded outputs that copy half of the mirror master, 0.08 to 0.17 uS
       an output (case T2 below). The start time is the time for the envelope
       to reach 90% of its final value.
     - testmode_start and testmode_growth at every corner
   * - R4
     - Excess phase moves the edge by 2.3% a degree, which the replica does not
       see.
     - S
     - The fold node and the follower source are kept fast, so the follower
       loop has 58 to 69 degrees of margin. The loops bench prints the
       transconductor's excess phase at 1 MHz, 0.55 to 1.27 degrees over the
       corners, above the plan's 0.5 degree (listed in signoff/pending); its
       systematic part moves the edge and the test-mode ratio alike.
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
     - The output cascode gates ride on S, a diode from X to S clamps X when
       the follower starves, and each CMFB has a catch that pulls a starved
       node up. The fold devices of the bias replica have a grounded gate, so
       the replica cannot rest with its master gate low.
     - startup at every corner, and cm_dip_recovery at ss_cold and ff_cold
   * - R8
     - The tuning span is 2.6 times in gm.
     - M
     - vtune spans 0.59 V (ff_cold) to 0.96 V (ss_hot) inside 0.55 V to
       vdd - 0.05 V (ac bench), and vtune_v is printed by every tuned bench.
     - hd3 and edge at ff_cold
   * - R9
     - xgl needs I1 of at least 12 uA for a signal current below 0.3 I1.
     - M
     - The triode pair carries 2G for output copies of half the master, so
       the signal current in the follower loop is about 0.3 I1 in xin at
       100 mVpp and in xgl, which runs at 2 I1.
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
     - First fixed by a defined loss of G/40 (kept share 0.5125). Now the
       clipped half of xtest turns into a net loss of G/2 at large amplitude,
       which bounds the oscillation even where the lag makes the open
       resonance gain, so the shares are equal halves again.
     - testmode_amplitude at every corner
   * - S2
     - The held 10 mV step drives xtest past its limit, so the oscillation hardly
       grows.
     - S
     - xtest takes (v3 - v1)/2 and the slicer v(n3p) - v(n1p); both equal v3
       in the resonance while the step's DC level cancels.
     - testmode_start at every corner

4 Review of the first transistor cut
====================================

The first circuit was measured at the five corners and its plan revised. The
table lists the cases of that review, the fix taken and the run or test that
covers each. Figures name their bench; unless stated they come from the
schematic cells with the drawn gyrator extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 35 4 30 26

   * - Case
     - Failing case
     - Sev.
     - Fix
     - Covered by
   * - T1
     - One clipping test cell cannot start the oscillation in 20 us, because
       its describing function falls as 1/A.
     - S
     - xtest is split into a 3G/4 half of reversed polarity that clips near
       11 to 18 mV and a linear G/2 half of normal polarity with at least 2.8
       times its current limit (xtest bench). It senses (v3 - v1)/2 on two
       gates a side, so the common modes of n1 and n3 cancel. The slicer's
       static hysteresis, 6.4 to 8.9 mV from a slow triangle on its inputs,
       is 0.097 to 0.150 of the settled swing (testmode bench, CI run).
     - testmode_start and testmode_hysteresis (at most a fifth) at every
       corner, testmode_mismatch (4 samples), and period_settle_us printed by
       the testmode bench
   * - T2
     - The resonator's loss is larger than counted: outputs of 0.25 to
       0.68 uS, and a defined loss of G/40.
     - S
     - Each output copies half of a strong-inversion master, with a cascode
       gate at the cascode's own density, so an output is 0.08 to 0.17 uS
       (cell bench outside CI). The kept and steered shares are equal halves.
     - testmode_growth (at least 1.1e5 /s) at every corner
   * - T3
     - The clip point does not track G over temperature.
     - S
     - xtest is sized for the worst spread of its clip point (11.2 mV at
       ss_cold to 18.5 mV at ff_hot, xtest bench) rather than tracked by a
       replica, and the start and amplitude are shown at both ends.
     - testmode at ss_cold and ff_hot, and testmode_amplitude (30 to 120 mVpp)
       at every corner
   * - T4
     - The followers have no headroom at ff_hot.
     - S
     - Each follower's drain is folded up through a short PMOS whose gate sits
       on vbs, a copy of the follower source level; the bias replica and
       xtest are folded too.
     - follower_headroom (headroom bench) and xtest_headroom (xtest bench) at
       every corner, at least 50 mV, and the crossing runs
   * - T5
     - The edge spread over mismatch does not fit the limit.
     - S
     - The replica section sits on the filter's bias lines, and the mirror
       masters run in strong inversion. The triode devices stay small, since
       their gate capacitance on the follower source costs the follower
       loop's phase margin. Sigma stays near 2.0% (design failures,
       section 17).
     - edge_mismatch (8 samples); the sigma target is listed in
       signoff/pending
   * - T6
     - The test-mode ratio spreads over the corners.
     - S
     - The testmode bench characterises the model at its own corner and
       tuning and takes the ratio at the model's settled amplitude (1.035 to
       1.050). The model's fosc lies within 0.4% of the slicer's, so the edge
       read through it is 0.09 to 0.43% from the measured edge (testmode
       bench, each corner run alone). f3dB over fosc itself runs from 1.036
       to 1.054, a spread of 1.7%.
     - testmode_edge at every corner, model_edge at every corner
   * - T7
     - Poly resistor noise in ngspice was not shown.
     - M
     - A deck with each resistor alone gives 1.000 (rppd) and 1.001 to 1.003
       (rhigh) of 4kT/R at tt, ss_cold and ff_hot.
     - rppd_noise and rhigh_noise at every corner (resnoise bench)
   * - T8
     - The in-phase mode's DC gain and pole were misstated in the plan.
     - M
     - Plan corrected; no circuit change.
     - none needed
   * - T9
     - The linear half of xtest must stay linear to about 3.6 times the clip
       point.
     - M
     - The linear half's limit is 2.8 to 4.2 times the clipped half's (xtest
       bench).
     - testmode_amplitude at every corner

5 Review of the counter
=======================

The counter's sequences were read against its RTL before the testbench was
written. The table lists the case that held.

.. list-table::
   :header-rows: 1
   :widths: 5 35 4 30 26

   * - Case
     - Failing case
     - Sev.
     - Fix
     - Covered by
   * - C1
     - A tester that holds start high gets a new window as soon as one ends,
       so done stands for one clock cycle and the count is cleared at once.
     - S
     - A window begins on the rising edge of start (design failures,
       section 23).
     - counter_bench, whose testbench holds start through every window and
       the hold after it

6 Review of the built filter
============================

The landed filter was run again on a clean clone and its netlists, layout
script, benches and test-mode waveforms were read against the margin budgets
of the tatune architecture, section 10. The table lists the cases on the edge
spread, the linearity near the edge, the test cell, the slicer, the loops, the
input common mode, the offset, the layout and the rule measure. S marks a case
that costs yield or linearity in a product, and M one of report or layout.
Figures come from the last CI run (a clean clone of commit 0adbcb8, which
ended in SIGNOFF FAIL when its test-mode run at ff_cold reached the bench's
time-out), schematic cells with the drawn gyrator extracted, unless stated.

.. list-table::
   :header-rows: 1
   :widths: 5 35 4 30 26

   * - Case
     - Failing case
     - Sev.
     - Fix
     - Covered by
   * - M1
     - The triode pair's threshold mismatch over its overdrive (about 0.17 V
       at tt and 0.10 V at ff_cold) sets the edge spread, which was run at tt
       only. At tt 8 samples gave a sigma of 2.0%, so about 5% of dies leave
       the 4% window.
     - S
     - Not fixed. The edge is now run over 8 samples at ff_cold as well, with
       sigma rows at tt and ff_cold. A redesign with three times the triode
       area hardly lowered the sigma at tt, since the common-mode
       amplifier's offset moves the transconductance as well (design
       failures, sections 17 and 24). Sigma is 1.87% at tt and 3.68% at
       ff_cold, and the edges of an I/Q pair differ by 2.83% sigma over 4
       pairs (datasheet, section 4.1).
     - edge_mismatch (tt) and edge_mismatch_ff_cold, edge_sigma and
       edge_sigma_ff_cold, all of 8 samples and listed in signoff/pending
   * - M2
     - The headroom row probed followers only. The mirror masters sit 25 mV
       above saturation at ss_cold with no signal, and near 900 kHz nl swings
       1.8 times the input, so xgl's masters enter triode on each peak.
     - S
     - Not fixed. The headroom bench now probes every mirror master, copy and
       cascode at the peak of a 100 mVpp input at 900 kHz, and a two-tone
       bench runs the transistors. The least headroom is -41.5 mV (ss_cold),
       and the IM3 runs from -26.2 dBc at ss_cold to -34.0 dBc at ff_cold. A
       redesign that raised the masters brought IM3 to -47 dBc or better but
       missed the pass gain (design failures, section 24).
     - mirror_headroom and twotone_im3 at every corner, listed in
       signoff/pending
   * - M3
     - xtest's clip current was about 8 uA less about 6.6 uA, so 3% in either
       current moved the clip point by about 15%, and a lower clip once sent
       one of 4 samples to 36.7 us.
     - S
     - A slow servo holds the sinks' resting current to a source of its own
       from vbn, through quarter copies of the sinks and a servoed share of the
       follower's extra current (design failures, section 25). The clip point
       reads 14.65 mV at tt and 12.25 mV at ss_cold (xtest bench), and the
       servo crosses unity at 0.26 MHz with 91 degrees (loops bench).
     - testmode_mismatch (4 samples at tt) and testmode_mismatch_ss_cold
       (4 samples at ss_cold), xtest_servo in loop_phase_margin
   * - M4
     - The slicer compared n3p with n1p, so the common-mode difference of n3
       and n1 moved its trips, and at ss_cold a trip at about 21 mV left about
       3 mV before a missed toggle.
     - S
     - The slicer has two gates a side, n3p and n1n against n1p and n3n as in
       xtest, so the node common modes cancel, with short loads and a 28 uA
       tail so that its trips keep up with the swing's slew (design failures,
       section 27). Its dynamic trip band is 0.189 of the settled swing at tt
       and 0.199 at ss_cold, and at most 0.231 over 4 samples at ss_cold,
       where the least margin from a trip to a peak is 16.2 mV (testmode
       bench, schematic).
     - testmode_trip_band at every corner, testmode_trip_band_mismatch (4
       samples at tt) and testmode_trip_band_ss_cold (4 samples at
       ss_cold), beside testmode_hysteresis
   * - M5
     - The loops bench broke gm_cell's X node and the buffer only.
     - S
     - Middlebrook probes now break every follower loop in the ladder (xg1 and
       xg3 in the extracted gyrator, xgl) and both halves of xtest in test
       mode, at rest and with an input offset that leaves the starved sink a
       tenth of its current. The clipped half had 15.8 degrees at ff_cold
       near the clip. MIM capacitors from each half's X node across its fold
       device (40 fF and 20 fF) raised it to 62.5 degrees, at the cost of
       xtest's excess phase (2.58 degrees at tt), which the model carries.
       The least margin is xgl's, 60.54 degrees at tt and 57.14 degrees at
       ff_cold. Near the clip at ff_hot the clipped half's loop stays below a
       gain of 1 (0.87 at its peak), so it is reported rather than measured.
       The margin is read at the crossing, in (-360, 0], because the
       test-mode resonance inside xtest's loops turns their phase a full
       turn near 1 MHz (design failures, section 29).
     - loop_phase_margin, the least of all loops, at every corner
   * - M6
     - Every bench drove the input at exactly v(vcm), while 20 to 47 mV of
       input common-mode error once moved xin's G by up to 16%.
     - S
     - Not fixed. The datasheet states a tolerance of +-30 mV, and the incm
       bench runs the ac response at vcm and 30 mV either side. The edge
       moves 0.07% at most, but the DC gain moves up to 1.91 dB at ff_cold,
       because xin's follower sources follow the input common mode while its
       triode gate stays at vtune. Three trackers of xin's triode gate are
       recorded in design failures, section 26.
     - incm_edge and incm_gain at every corner, incm_gain listed in
       signoff/pending
   * - M7
     - The untrimmed output offset was printed by the run but given in
       neither the README nor the datasheet.
     - M
     - make results writes its mean and 3 sigma with the run into both. The
       CI run gives a mean of 2.84 mV and a 3 sigma of 14.56 mV.
     - offset (8 samples at tt), printed only
   * - M8
     - The triode pair stood in one row as one unit a device, and the mirror
       copies sat in another row than their masters.
     - M
     - The gyrator is redrawn. Each triode device is two units in two adjacent
       rows, so both devices share one centroid in x and y, and the sinks'
       copies stand in the masters' row, interleaved with them. The triode is
       now 1.36 um in two fingers in every cell, as the kit's generator draws
       it. The block grew to 58,031 um2, and its inductance moved by 0.1 to
       0.2%.
     - the gyrator's drc, lvs and own rows (signoff/gyrator.toml), and every
       filter bench on its extraction
   * - M9
     - A rule measure of the project's own copied two checks of the kit's DRC
       deck (LU.b and the wide-metal spacing).
     - M
     - The measure, its tests and layouts, its make target and bench and the
       two rows that it stood in for are removed. The kit deck that signoff's
       drc runs reports both, and the gyrator passes them.
     - the gyrator's drc
