========
Failures
========

Each design failure met on the way to the first transistor cut is kept here
with its cause and fix. Figures come from schematic simulations in ngspice with
the IHP SG13G2 models and name the bench that showed them.

1 PMOS unit too weak
====================

The first current-source unit, w = 1.5 um and l = 6 um, needed a source-gate
voltage near 1.5 V for 14 uA, so no bias could set it at 1.08 V. The unit is now
w = 16 um, l = 2 um (about 0.65 V at 14 uA, typical corner).

2 Ladder latched low at power-up
================================

With every node low, the followers of xg1, xg3 and xgl starve, their bottom
gates X rise to the supply and their mirrored sinks beat the PMOS sources, so
the operating point stayed near 0.05 V (design review case R7, seen at every
corner in the operating point of the whole filter). A PMOS clamp from X to
ground gated by S, and then an NMOS limiter from X to S gated by vbn, either
could not sink the source current or leaked in normal operation. The fix has
three parts. The output cascode gates ride on S through a small diode
(MG), so a starved cell loses the drive of its sinks. A diode-connected NMOS
from X to S (MX) carries the source current into S when the follower starves,
so X stays near its normal value. Each CMFB amplifier has a catch that pulls a
node up once its sense side starves. The startup bench settles in 0.2 to 2 us
and cm_dip_recovery is met at ss_cold and ff_cold.

3 Wide single-finger PMOS
=========================

A 24 um single-finger PMOS in xgl showed a higher threshold than its 16 um
neighbours in the PSP model, so xgl's bottom devices carried less than 2 I1
and node n3 sat 35 mV above vcm. Every device now has fingers of 8 um or less.

4 Common-mode window at ff_hot
==============================

At ff, 85 C and 1.08 V the window of the input stack is about the bottom
device's threshold less the follower's saturation voltage, under 0.1 V (design
review case R6). The first bias left the follower 30 mV into triode there, and
xgl's transconductance fell 14% below gm_cell's, which pulled the ladder's
edge 8% below the replica's. The NMOS unit became w = 4 um, l = 1 um, the bias
replica became an exact copy of the new input stack, and vcm was lowered so
that the bottom device may sit slightly in triode while its copies see the same
drain voltage. The follower is now 8 to 16 mV above its saturation voltage at
ff_hot, which is thin. That figure, and the node offsets in section 5, come
from an operating-point run of the whole filter at each corner that is not one
of the project's benches.

5 CMFB phase margin against offset
==================================

A gate-sensing CMFB with its diode at the full PMOS unit gave 42 degrees at n1
(four source pairs on one line, cmfb bench at ff_cold). Degeneration restored
the margin but left node offsets of 20 to 40 mV, which moved the input cell's
transconductance against the others by up to 10% and the DC gain by up to
1.5 dB at ff_hot. Each PMOS source is now a fixed share on vbp and a trimmed
quarter on the CMFB line, so the line carries a quarter of the gate
capacitance and the amplifier corrects only the residual. The cmfb bench gives
76 degrees or more and the node offsets stay within 12 mV at every corner.

6 Output buffer on the old units
================================

The buffer's tail and sink units still had the old NMOS size when the bias
moved to the new unit, so its currents fell by about four times and its
response cut the ladder's least stopband attenuation from 23 to 18 dB (ac
bench, typical corner). The buffer's units now follow the project unit.

7 HD3 deck at twice the amplitude
=================================

The hd3 deck drove 100 mV peak, which is 200 mVpp differential, and read
-31 dBc at the typical corner. The deck now drives 50 mV peak (100 mVpp).

8 Overlapping symbols in a schematic
====================================

Two devices of gm_return were placed on the same grid point, so their pin
labels shorted two nets and xschem exited with status 10 while still writing a
netlist. The side columns were moved apart, and the Makefile stops when a
netlist has no subcircuit.

9 Test mode too slow to start
=============================

The oscillation needs xtest's negative conductance (G/4) to exceed the loss of
the open resonance. Four attempts are recorded, all at the typical corner
unless stated.

1. With behavioural stand-ins for bias, CMFB, buffer and slicer, the ring-down
   after the 10 mV step decayed at about 0.9e5 /s. xtest's follower was in
   triode at its 1.6 uA, so it gave almost no transconductance.
2. xtest's bottom devices were made long (four units of 0.5/8 um), which
   saturated its follower and gave about 1.7e5 /s of growth. The resonance
   still decayed.
3. The outputs were cascoded with longer devices, the kept and steered shares
   of each termination were taken from one copy and split at the cascodes, and
   the node offsets were removed. The resonance still decayed at 1.9e5 /s. The
   cause was the split itself. The two cascodes share one source node fed by
   one current source, so in test mode, where their drains sit on n1 and n3,
   they act as a conductance of about half a cascode's output conductance
   between the two nodes, which the resonance (v1 = -v3) sees as a loss near
   G/9 on each node.
4. Each share now has its own copy of the bottom device (2.05 um kept, 1.95 um
   steered, so the defined loss is G/40) and its own cascode. The ladder
   oscillates at tt, ss_cold, ss_hot and ff_cold with 124 to 211 mVpp on n3,
   and the edge read through the model's ratio is within 2.4% of the measured
   edge. The envelope reaches 90% of its final value only after 31 to 53 us,
   and at ff_hot it is still growing at 122 us, because the growth rate is
   about 1e5 /s while the limit of xtest is reached gently.

A faster start needed less loss on the resonance (output conductance of 0.25
to 0.68 uS an output, against G/200 in the plan) and a sharper limit in xtest,
both taken in sections 15 and 18.

10 Edge over mismatch
=====================

Over 8 mismatch samples at the typical corner the edge first spread from 0.953
to 1.066 MHz (sigma 3.8%), and 3 samples missed edge_mismatch. After the
bottom devices and their copies were drawn with equal 2 um fingers and each
steered share got its own copy, the same samples read 0.964 to 1.035 MHz. The
row is met, but the lowest sample is 4 kHz from its limit. The replica has its
own bias cell and CMFB, and nothing yet matches it to the ladder.

11 Follower headroom at ff_hot
==============================

The follower and the mirror master share one window, the master's gate
voltage, so at ff_hot (ff, 85 C, 1.08 V) the followers of the first cut sat
8 to 16 mV above saturation (headroom bench, first cut). A resistor level shift
between the follower drain and the master gate was weighed first. With the
mirror gates on the shifted node, its RC pole fell near 8 to 60 MHz, inside
the follower loop, unless the resistor was bypassed by about 1 pF a side. The
follower drain is now folded up through a PMOS (MF) whose gate sits on vbs, a
copy of the follower source level from the bias cell, and the folded share is
sunk on vbn. The follower keeps 0.28 to 0.5 V above saturation at every corner
(headroom bench), and the master may run in strong inversion.

12 Folded follower resting off
==============================

With the fold device's gate on the cell's own follower source, an operating
point with the follower off exists: the source rises, the fold device turns
off, the master gate stays low and nothing pulls the source down (seen in the
operating point of a single cell at tt and ff_hot). In the cells the fold
gate now sits on the bias line vbs. In the bias cell's replica the fold
device's gate is grounded, so the replica cannot rest with its master gate low.

13 Fold node pole
=================

A wide fold device (16u/1u) put its gate capacitance on the fold node, whose
pole then sat near the follower loop's unity-gain frequency, and the loop's
phase margin fell to 36 to 47 degrees (loops bench, tt). A short fold device
(4u/0.5u), a narrower follower (10u/1u) and a larger folded share (8 uA, half
a unit) give 58 to 69 degrees at every corner.

14 Triode device against loop margin
====================================

Two triode devices of 4.5u/9.6u each cut the mismatch of the cell but put
about 0.3 pF on each follower source, a pole inside the follower loop: with
the wide fold device of section 13 still in place the loop's phase margin was
7 degrees at tt (loops bench). With the short fold device, 2.7u/5.12u still
gave 48 degrees at ff_cold. The pair is now 1.35u/2.56u each (58 degrees or
more), and 1.36u in two fingers since the gyrator was redrawn, because the
kit's generator puts a 0.675 um finger on 0.68 um. See section 17 for what
this costs in mismatch.

15 Output conductance
=====================

With 1:1 copies of the master, every output carried the whole master current,
and its NMOS cascode sat near the edge of saturation at ff_hot, so the output
conductance stayed at 0.35 to 0.64 uS over the corners (cell bench, a single
transconductor with its outputs held at vcm, outside CI) whatever the cascode
length. Each output now copies half of the master through a triode pair of
2G, and the cascode gate is set by a diode at the cascode's own current
density, so the copy drain tracks the follower source. The same bench gives
0.08 to 0.17 uS an output.

16 Node common mode against the input cell
==========================================

The ladder cells' input common mode is the node level that the CMFB holds,
while xin sees the driving stage's vcm. A node offset of 20 to 47 mV moved the
ladder cells' G against xin's by up to 16% and the DC gain to +1.6 dB at
ss_cold (ac bench). The cause was the folded share, sunk by a device of another
length than the unit diode, so it did not track the PMOS sources over the
corners. The sink now has the unit's length, and the fixed PMOS share was set
so that the CMFB sits mid-range. The node offsets are -5 to +10 mV and the DC
gain -0.36 to +0.01 dB at the five corners.

17 Edge spread over mismatch
============================

The replica section had its own bias cell, so a bias mismatch between replica
and filter moved the edge. The replica now sits on the filter's bias lines.
Three attempts at the cells' own mismatch are recorded, all on 8 fixed-seed
samples at tt (edge_mismatch row) or on pairs of cells (a cell bench outside
CI, 16 to 20 samples).

1. Larger triode devices. Four times the area brought the cell-to-cell spread
   from 1.26% to 1.00%, and costs the loop margin of section 14.
2. Strong-inversion mirror masters (4u/2u) brought the spread of one output
   against the other from 1.13% to 0.56%, with the follower source raised to
   keep the copies saturated.
3. The replica's feedback cell replaced by a return cell, on the idea that its
   larger devices average. The return cell has the same triode pair as a
   ladder cell, so nothing averaged, and the edge moved 1.8% systematically.
   Reverted.

The triode pair's threshold mismatch over its overdrive (about 0.17 V at tt)
remains the largest part, followed by the follower's. The 8 samples read 0.967
to 1.031 MHz (sigma 2.0%) in the CI run of this tree, against the target of
0.8%.

18 Split test transconductor
============================

xtest was rebuilt as a clipped 3G/4 half of reversed polarity beside a linear
G/2 half. The attempts, all at tt on the schematic unless stated:

1. The first cut's single G/4 cell on the new transconductors started in
   35 us at 520 mVpp, and fosc fell to 659 kHz (edge error 33%): its limit no
   longer bounded the swing, so xgl saturated.
2. A split cell with NMOS sinks only, on the pair n3p against n1p, did not
   oscillate. n3's common mode sat 27 mV below n1's, against a clip point of
   17 mV, so the clipped half stayed in its limit. Each follower now has two
   gates (n3p with n1n, n1p with n3n), so its source sits at their mean and
   the cell sees (v3 - v1)/2 with the common modes cancelled, and PMOS
   sources balance the copies.
3. A clipped half with no extra follower current had 12.8 to 35.6 degrees of
   excess phase: the follower's gm stayed near its triode's, so the source
   did not follow. An extra follower current that the mirror master does not
   carry restores the follower.
4. Long mirror fingers for matching gave 4.4 to 19.8 degrees of excess phase.
5. A clip point lowered to 12.4 mV brought every amplitude to 40 to 59 mVpp,
   but one of 4 mismatch samples then started only after 36.7 us. The clip
   point stays at 14.5 mV at tt (11.2 to 18.5 mV over the corners), and the
   amplitude runs to 69 mVpp at ff_hot, inside its row.
6. Longer mirror fingers with a longer linear-half mirror brought that sample
   only to 24.4 us, and raised the excess phase at ss_hot to 4.7 degrees.

The clipped half is linear to about 10 mV, so the ladder's DC offset between
its modes under mismatch (-1.6 to +6.3 mV over 4 samples) and xtest's own
offset (about 3 mV sigma) are its weak point (testmode_mismatch).

19 Test-mode growth under mismatch
==================================

The initial growth rate was first fitted to a transient with a 1 mV step over
the cycles below 5 mV. Under mismatch the test pin's own edge rings the
resonance to 4 to 6 mV before the step (4 samples at tt), so no cycle lay below
the window and the bench stopped. The growth is now the real part of the
resonant pole pair of the linearised test mode, fitted to an ac sweep of
v(n3p) - v(n1p) near the resonance.

20 Drawing the gyrator
======================

The kit's Magic generators needed care. Units of l = 0.13 um broke M1.b, M1.d
and M2.b alone, so they are drawn without vias at a gate-to-contact distance of
0.30 um. Two-finger units with joined gates broke M2.b, so each finger's gate
is wired apart. cap_cmim is clamped to 30 um unless its limits are passed.
LVS refuses the estimated wire loads (cparasitic) of the schematics, so the
reference netlists of gm_term and cmfb are written without them. The single
fingers of MQ, MF, MS and MX are placed side by side in mirror order rather
than split into common-centroid pairs, since splitting them moved the
gyrator's inductance by -7.5% on the schematic.

21 Test-mode edge read through the design-value ratio
=====================================================

The count is turned into an edge by the model's ratio of f3dB over fosc. With
the first cut the measured ratio ran from 0.9945 to 1.0324 over the corners
against the design-value model's 1.0188 (first cut's CI run). With the split
test cell it runs from 1.036 to 1.054 (testmode bench, CI run with the drawn
gyrator): the spread is narrower, but every corner sits above the design
value, since the cells' excess phase (0.55 to 1.27 degrees a cell, loops
bench) lowers fosc more than it lowers the edge. The edge read through 1.019
is then 1.68 to 3.30% low, and testmode_edge misses at ss_hot (3.30%) and at
the ff_hot_wcs crossing (3.14%). The design is not bent towards the design
value: the fix is the model characterised from the block benches, whose
ratio carries the cells' measured phase. The testmode bench now characterises
the model at its own corner and tuning, and its ratio of 1.035 to 1.050 puts
the edge read from the count 0.09 to 0.43% from the measured edge (testmode
bench, each corner run alone).

22 Model cells held at vcm
==========================

The first characterisation held every block's nodes at vcm. The model's edge
then missed the filter's by 2.85% at ff_cold and 1.14% at ss_hot (model bench,
first cut). In the filter n1, nl and n3 sit about 5 mV below vcm at ff_cold and
10 mV above it at ss_hot, and at ff_cold the low tuning voltage makes G steep in
the node level. A short operating-point run of the filter now reads each node's
common mode, every block is held at the level of the node that it drives, and
the offsets are printed beside the figures (cm1_mv, cml_mv, cm3_mv). The edge
error fell to 0.013 to 0.057% over the five corners (model bench, each corner
run alone).

23 Counter restarted by a held start
====================================

The first counter began a window whenever start was high and the counter idle.
A tester that held start high got a new window as soon as one ended, so done
stood for one clock cycle and the count was cleared at once. A window now begins
on the rising edge of start, and the testbench holds start through every window
and the hold that follows, where done and the count must not move. The first
RTL fails that testbench with 158 failures.

24 Transconductor redrawn for edge spread and intermodulation
=============================================================

The edge_sigma, edge_sigma_ff_cold, edge_mismatch_ff_cold, twotone_im3 and
mirror_headroom rows miss on the landed cells. One redesign was carried to a
full schematic on a branch and did not land. Its attempts are below, all on the
schematic.

1. The sinks and their output copies were made wide (12/1.5 um and 6/1.5 um in
   1 um fingers) with a folded cascode output on fixed cascode gates, which
   left the masters and copies 67 to 93 mV above saturation with no signal at
   ss_cold, tt and ff_hot (25 mV at ss_cold on the landed cells). The triode
   devices grew to 2.2/4.7 um, three times the area, and the followers to
   22.1/0.75 um. A diode clamp on each sink's gate node and a catch in the
   common-mode amplifier were needed, since the fixed cascode gate let the
   replica latch at start-up. The two-tone products
   fell to -47 to -64 dBc and HD3 at ss_cold to -57.9 dBc (twotone and hd3
   benches, each corner run alone), and the least mirror headroom rose to 28
   to 45 mV, still short of 50 mV. The edge spread hardly fell. It read
   2.49% sigma over mean at tt (0.952 to 1.015 MHz) and 3.50% at ff_cold
   (0.928 to 1.017 MHz), against 2.59% and 4.74% for the landed cells on the
   same 8 samples (ac bench, all cells from the schematic). The function
   bench's pass gain reached +1.12 dB at ss_cold.
2. The common-mode amplifier's sense pair in weak inversion, for more loop
   gain, rectified the node swing and raised IM3 to -33 dBc (twotone bench).
3. A common-mode amplifier with PMOS inputs left the node common modes -3 to
   -24 mV from vcm over the corners (operating point of the filter).
4. On the landed cells, the common-mode amplifier's input pairs at four times
   the area (16/1 um) brought the sigma at tt from 2.59% to 2.35% (ac bench,
   the same 8 samples on the schematic).
5. The sinks and their copies at four times the area as well (twice the width
   and length) left the sigma at 2.31%. Their gate load on the fold node added
   excess phase, so the 900 kHz gain rose from -0.93 to -0.30 dB, and the
   change was not kept.

The cause in each case is the node common mode. A cell's transconductance
moves 0.37 to 0.65% per mV of its input common mode, because the triode gate
is held at vtune while its source follows the node. In the first attempt the
amplifier's tails are copies of the bias unit at twice its length, while the
current they must supply is half the sink's copy less a fixed PMOS share, and
the sink is a difference of a PMOS and an NMOS current. From ss_cold through
tt to ff_hot that current rises from 0.28 to 0.33 of the unit's, while the
tail falls from 0.35 to 0.28 of it and leaves saturation at ff_hot (0.174 V
across it against 0.200 V needed). The nodes then
sit 25 mV above vcm at ss_cold and 29 mV below it at ff_hot (operating point
of the filter), and the same amplifier's mismatch adds to the edge spread.
Neither the amplifier's nor the mirrors' area moves the spread much, so the
landed cells stay. A redesign must take the amplifier's tail from a replica
of the sink and hold the triode's gate-source voltage against the node common
mode before the triode area can buy the edge spread.

25 Clip current as a difference
===============================

xtest's clipped half limits when one follower sink (M3) runs out of current,
and M3's resting current was the fold current less the follower sink and the
extra current (about 7.4 uA less 0.4 and 5.5 uA). A 3% error in either large
current moved the clip point by about 15%, which is how a lowered clip sent
one mismatch sample to 36.7 us (section 18). A servo now holds M3's resting
current to a source of its own. Quarter copies of M3 on each half's X node sum
the two sinks' currents, a PMOS mirror returns the sum to a node kg against a
long NMOS from vbn, and kg drives a servoed share of the extra current. The
attempts, all on the schematic (xtest bench at tt unless stated):

1. With the copies' drains on the PMOS diode (0.74 V against M3's 0.24 V),
   M3 carried 2.74 times a quarter copy instead of 4, so it rested at 1.03 uA,
   the clip point fell to 8.5 mV and the excess phase rose from 1.14 to 2.99
   degrees. A cascode on vbnc, like the output cascode MCAP, now holds the
   copies' drains within 12 mV of M3's.
2. Full-size copies doubled the gate load on X and raised the excess phase to
   3.24 degrees.
3. With quarter copies and the whole extra current on kg, the excess phase was
   1.64 degrees, and the servo's unity gain sat near 6 MHz, close to the
   mirror's own pole.
4. The extra current is now split. A fixed share (1.35/1 um) stays on vbn and
   a long servoed share (0.5/4 um) sits on kg, so the servo crosses unity well
   below the oscillation. The clip point reads 14.65 mV at tt, 12.25 mV at
   ss_cold and 18.43 mV at ff_hot, with 1.39, 0.57 and 2.48 degrees of excess
   phase. In the test-mode transient at tt kg settles within 2.5 us of test
   rising, ahead of the step, and rises 20 mV as the oscillation grows.
   Over 4 samples at ss_cold the test mode starts within 5.4 to 10.1 us at
   48.6 to 58.1 mVpp (testmode bench, testmode_mismatch_ss_cold).

26 Input common mode against xin's gain
=======================================

With the input common mode 30 mV either side of vcm (incm bench), the edge
moves by 0.07% at most but the DC gain moves by 0.92 dB at tt, 1.34 dB at
ss_cold and 1.91 dB at ff_cold, against 0.5 dB. xin's follower sources follow
the input common mode at 0.86 V/V (0.164, 0.189 and 0.216 V at ff_cold for
-30, 0 and +30 mV), while its triode gate stays at vtune, so the triode's
gate-source voltage (0.429, 0.403 and 0.377 V) and xin's G move with it. The
ladder nodes stay within a few mV of vcm, so the other cells and the edge
hardly move. An ideal source that set xin's triode gate to vtune plus the input
common mode's offset from vcm brought the move at ff_cold to 0.36 dB, which
confirms the cause. Three trackers of that gate were tried, each as the incm
deck with a changed ladder, outside the tree:

1. A differential-difference amplifier driving xin's triode gate, with one
   pair on vtune and the gate and the other on the sensed input common mode
   and vcm (8/2 um pairs), gave 0.244 dB at ff_cold, but its 10.5 mV
   systematic offset raised the DC gain at vcm by 0.6 dB.
2. The same with longer devices gave 0.232 dB at ff_cold and 0.137 dB at tt,
   but the DC gain at vcm fell to -1.84 dB at tt, outside the function row. At
   ss_hot the gain collapsed to -27.6 dB, since the NMOS pair cannot work with
   vtune at 0.96 V on a 1.08 V supply.
3. A transconductor from the sensed input common mode into 20 kOhm from
   vtune moved the gain by 0.16 to 0.22 dB over the five corners, with the
   edge and stopband unchanged and the DC gain at vcm about 0.1 dB lower. It
   was not kept, because it draws up to about 1 uA through the vtune pin,
   which the tuning loop will hold on a sample-and-hold.

The third tracker meets the row if its current is taken from a buffered copy
of vtune rather than the pin. That buffer is a loop of its own and belongs with
the tuner, so incm_gain stays in signoff/pending.

27 Slicer trip band at the oscillation's slew
=============================================

The slicer compared n3p with n1p, so the common-mode difference of n3 and n1
under mismatch moved its trips (design review, case M4). With two gates a side
(n3p and n1n against n1p and n3n) the common modes cancel, but the first cut
kept the single pair's 1 um loads and 14 uA tail. On a 61 mVpp sine at 0.98 MHz
its trips sat at +-13.0 mV, a band of 0.43 of the swing, against a static
hysteresis of 8.5 mV (slicer bench outside CI, tt, schematic): the diode and
cross-coupled loads were too slow for the swing's slew, and the trips lagged.
The loads are now 0.35 um long at a third of the width, and the tail is two
units (28 uA), which the test pin turns off in normal mode. On the same sine
the band is 0.19 of the swing with a static hysteresis of 5.1 mV, and in the
test-mode transient it is 0.189 at tt and at most 0.231 over 4 samples at
ss_cold (testmode bench, schematic).

28 CI time and the tester clock
===============================

With the test-mode samples at ss_cold, the slicer's rows over samples and every
loop probed, .ci/run took 36 min 43 s on a clean clone against 25 minutes. The
13 testmode runs take most of it: alone, one takes 521 s at tt, and 36,800 of
its 46,180 time points fall in the counter's 30 us window, where the analog
tester clock enters the co-simulated counter through an adc bridge (about 60
points a cycle, against about 320 a microsecond for the oscillation alone).
Three changes were tried outside the tree:

1. A 20 MHz sine in place of the clock's PWL, with no breakpoints, cut the
   window to 26,000 points but added 13,700 after it, where the sine runs on;
   the run took 526 s.
2. The clock as digital events (a d_source into the counter, no analog node)
   cut the run to 15,067 points and 219 s with the same count (29) and count
   error (0.26 against 0.25), but ngspice rolled back its time step past
   clock events 70 times, and the Icarus co-simulation reported each as a time
   reversal error, which voids the run.

The slicer's new short loads are not the cause: with the first cut's loads the
same deck took 507 s.

3. Outside the tree, the counter was taken out of the transient: the
   bench took osc's edges from the transient and replayed them, to the
   picosecond, into the counter's own Icarus bench, with the tester clock
   in Verilog. The nominal tt deck then took 3 minutes with a count of 29
   and an error of 0.27, but all 4 mismatch samples at tt stopped on a time
   step too small at the bias cell's stacked diode node (core_stack), at
   6.9 to 52.4 us: the co-simulation's adc bridge on osc sets a breakpoint
   at every slicer edge, and without it the step sequence changes. On
   sample 2, itl4 = 50 and a 1 pS shunt did not help and tighter abstol
   and vntol moved the stop to 21.8 us; an unloaded adc bridge on osc ran
   it through in 394 s, and trapezoidal integration in 228 s with the same
   figures (start 10.43 against 10.46 us, 64.52 mVpp both, trip band 0.172
   against 0.174). Over the 4 samples, though, trapezoidal integration
   stopped on sample 4 at 18.1 us, and a 6 fF wire load on core_stack
   under gear stopped samples 1 and 3 at 41.8 and 28.3 us. A stop that
   moves with the step sequence is not a fix, so the testmode bench keeps
   the co-simulation, under which these samples ran through, and ci_time
   stays in signoff/pending. The stop at core_stack (the node between the
   two halves of the bias core's stacked pmos diode) is the next thing to
   find before the replay can stand. Looser current tolerance points at
   it: under gear with abstol = 1e-10 (ngspice's default is 1e-12) the
   replayed sample 2 ran through in 7.5 minutes, while reltol = 1e-3 with
   the default abstol still stopped, at 23.4 us. Under the same abstol samples 1
   and 3 ran through in about 5.5 minutes each but sample 4 stopped at
   25.5 us, so the tolerance does not remove it either. With the kit's
   mismatch switched off (mm_ok = 0) on the two halves of the stacked
   diode, or on every device of the bias cell, sample 4 under gear ran
   through (it stops at 6.9 us otherwise), but that also moves vbp by
   2 mV and with it every operating point, so it does not single out the
   two devices.

On a 2 GHz machine with 8 runs at once, each test-mode run took 24 to 28
minutes in the CI run of the trip-band tree (89 min 37 s in all), and 26 to
30 minutes in the next (88 min 48 s in all), where the run at ff_cold
reached the bench's 30 minute time-out while it measured the slicer alone,
after its transient: that CI run ended in SIGNOFF FAIL, with an error on the
seven test-mode rows at ff_cold.
The bench now has 45 minutes; the cure for the time is the replay once the
stop at core_stack is found.

29 A loop margin a turn off at ss_hot
=====================================

In the CI run of this tree's parent commit, loop_phase_margin failed at
ss_hot with -270.7 degrees on xtest's clipped half at rest in test mode,
crossing unity at 43.3 MHz. The loop's phase there was -90.7 degrees: the
ladder's own test-mode resonance near 1 MHz, which is meant to oscillate,
lies inside every xtest loop and turns its phase through a full turn
between two points of the sweep (20 a decade), so the phase unwrapped from
1 kHz landed a turn below the loop's own. The margin is now 180 degrees
plus the phase at the crossing taken in (-360, 0], unwrapped only between
the two points beside it. At ss_hot the clipped half then has 89.3
degrees, and the least margin is return_n's 63.31 degrees at 80.6 MHz
(loops bench at ss_hot, signoff sim, schematic); a test holds a sparse
sweep through such a resonance and a loop past -180 degrees at its
crossing.
