==============================
tatune 1 MHz channel filter
==============================

1 Design
========

tatune is a third-order elliptic gm-C lowpass with its -3 dB edge at 1.00 MHz,
one instance for each I and Q baseband channel of a low-IF receiver on IHP
SG13G2. It simulates the doubly terminated LC ladder with 0.1 dB ripple
(C1 = C3 = 0.8740, C2 = 0.2411, L2 = 0.9083), so its passband is flat and its
least loss from 2 to 20 MHz is 22.2 dB for ideal elements. The floating
inductor is a gyrator of two transconductors and a grounded capacitor, and
the terminations are transconductors fed back on their own node.

Every transconductor is a fully differential source-follower pair whose
sources are joined by a triode NMOS pair. The gate of that pair is the tuning
pin vtune, so one voltage sets every G of 40 uS. The signal current is
mirrored to two output pairs, and a common-mode amplifier on each ladder node
sets the level of the outputs that drive it. A constant-gm bias cell with
start-up feeds every cell and sets vcm from a replica of the input stack.

In test mode the terminations are steered off the resonance and a split
negative transconductor (a clipped 3G/4 half against a linear G/2 half) makes
the ladder oscillate near its open resonance at a bounded amplitude. A
continuous-time slicer with two gates a side turns (v(n3p) + v(n1n) - v(n1p)
- v(n3n)) / 2 into the logic signal osc, and the counter gives the tester one count over a window of its clock.

The block diagram shows the signal flow.

::

   vinp/vinn --> xin (2G) --> [n1] --xg1--> [nl] <--xg3-- [n3] --> buffer --> voutp/voutn
                               |  <--xgl (-G)--'  '--xgl (+G)-->  |          (2 pF each)
                               |-- C2 (floating, each side) ------|
                               xg1 B and xg3 B terminate n1 and n3 (steered in test mode)
                               xtest (G/4 net, test mode) reads (v3 - v1)/2
                               slicer (n3p + n1n) - (n1p + n3n) --> osc --> counter --> count, done, pass
   bias (constant gm, start-up, input-stack replica) feeds every cell
   drawn gyrator: xg1, xg3, the common-mode amplifier of nl and CL

The ladder follows the elliptic example of "Lesson 7: Filter synthesis with
Gm-C elements" (its headings are in Swedish and cited here in translation).

2 Pins
======

The analog top level (netlist/tatune.spice) has the pins below.

============ ========= ====================================================
Pin          Direction Function
============ ========= ====================================================
vinp, vinn   in        differential input, common mode at vcm
voutp, voutn out       buffered output, drives 2 pF on each side
vtune        in        tuning voltage, 0.55 V to vdd - 0.05 V
test         in        logic 1 selects test mode
osc          out       slicer output in test mode, 0 in normal mode
vcm          out       common-mode level for the driving stage (gates only)
vdd, vss     supply    1.08 to 1.32 V
============ ========= ====================================================

The counter (rtl/tatune_counter.sv) has the ports below. Every port is
synchronous to clk except rst_n and osc.

=========== ========= ====== ==================================================
Port        Direction Width  Function
=========== ========= ====== ==================================================
clk         in        1      tester clock, 20 MHz
rst_n       in        1      asynchronous reset, active low
start       in        1      a rising edge starts a window
osc         in        1      slicer output, synchronised by two stages
window      in        16     window length in clk cycles
limit_lo    in        16     least count that passes
limit_hi    in        16     greatest count that passes
count       out       16     rising edges of osc in the window, saturating
done        out       1      asserted at the end of the window until the next start
pass        out       1      done and limit_lo <= count <= limit_hi
=========== ========= ====== ==================================================

3 Operating conditions
======================

The filter is specified over the conditions below. The benches drive the input
through 1 kOhm a side around vcm and load each output with 2 pF.

================= ====================== ==============================
Quantity          Range                  Note
================= ====================== ==============================
Supply vdd        1.08 to 1.32 V         one supply
Temperature       -40 to 85 C
Process corners   tt, ss, ff             passives follow at wcs and bcs
Tuning voltage    0.55 V to vdd - 0.05 V set by the tuning loop
Input common mode vcm +- 30 mV           DC gain moves, see below
Output load       2 pF a side            next stage
Tester clock      20 MHz                 test mode only
================= ====================== ==============================

The input common mode may lie within 30 mV of vcm. Over that range the edge
moves by 0.07% at most (incm_edge), but the DC gain moves by up to 1.91 dB at
ff_cold (incm_gain, not met), because xin's triode gate stays at vtune while
its follower sources follow the input (incm bench, section 8).

The sign-off corners are listed below.

======= ======= ====== =========== ===============
Corner  Process vdd    Temperature res, cap, hbt
======= ======= ====== =========== ===============
tt      tt      1.20 V 27 C        typical
ss_cold ss      1.08 V -40 C       wcs
ss_hot  ss      1.08 V 85 C        wcs
ff_cold ff      1.32 V -40 C       bcs
ff_hot  ff      1.08 V 85 C        bcs
======= ======= ====== =========== ===============

4 Results
=========

The table gives the worst figure of each row at each corner, from the CI run
(.ci/run on a clean clone of commit 0adbcb8). That run ended in SIGNOFF FAIL
for tatune, because its test-mode run at ff_cold reached the bench's 30-minute
time-out after its transient, so the hysteresis and count rows have no
figure at ff_cold; section 6 gives that corner from the CI run of commit
8a56b8a, whose test-mode runs are the same. Every filter row simulates the drawn gyrator's extracted netlist (capacitance
only) with the other blocks from their schematics and the kit's estimated wire
loads. The model rows come from the characterised model at the same corner,
and the counter and flow rows from its RTL and routed layout, which no process
corner bears on (a dash marks a corner where a row is not run). A figure in
bold misses its limit, and signoff/pending gives its reason.

.. corners begin

===================  ===============  ====  ==========  ==========  ==========  =========  =========
Row                  Limit            Unit  tt          ss_cold     ss_hot      ff_cold    ff_hot
===================  ===============  ====  ==========  ==========  ==========  =========  =========
edge                 0.96 to 1.04     MHz   1.002       1.001       1.007       0.9954     0.9992
stopband             at least 18      dB    22.81       23          23          22.65      22.65
noise                at most 250      uV    125.3       98.87       127.7       124.8      151
noise_stretch        at most 180      uV    125.3       98.87       127.7       124.8      151
hd3                  at most -38      dBc   -47.82      -43.11      -45.75      -52.63     -49.39
hd3_stretch          at most -45      dBc   -47.82      **-43.11**  -45.75      -52.63     -49.39
cm_phase_margin      at least 55      deg   86.44       86.77       87.65       84.87      86.33
testmode_start       at most 20       us    8.135       6.944       8.201       8.61       10.07
testmode_edge        at most 3        %     0.221       0.251       0.146       0.09       0.632
power                at most 1.2      mW    0.6674      -           -           -          -
function_tt_pass     -1 to 1          dB    -0.21       -           -           -          -
function_tt_reject   at least 18      dB    23.01       -           -           -          -
function_pass        -1 to 1          dB    -0.21       -0.107      -0.096      -0.43      -0.16
function_reject      at least 18      dB    23.01       23.24       23.3        22.79      22.82
loop_phase_margin    at least 55      deg   60.54       59.7        63.31       57.14      61.89
startup              at most 10       us    1.071       1.136       1.553       0.962      1.434
model_edge           at most 2        %     0.03544     0.02085     0.0005328   0.0257     0.04946
counter_bench        at most 0              0           -           -           -          -
counter_reset        at most 0              0           -           -           -          -
flow_slack           at least 0       ns    0.1506      -           -           -          -
flow_routing         at most 0              0           -           -           -          -
cm_dip_recovery      at most 10       us    -           0.014       -           0          -
follower_headroom    at least 50      mV    376.4       437.3       347.6       401.2      283.8
mirror_headroom      at least 50      mV    **-40.4**   **-41.5**   **-36.6**   **-37.6**  **-38.6**
twotone_im3          at most -40      dBc   **-31.14**  **-26.15**  **-29.45**  **-34**    **-33.4**
incm_gain            at most 0.5      dB    **0.9152**  **1.336**   0.3247      **1.907**  **0.604**
incm_edge            at most 1        %     0.033       0.0621      0.0067      0.0669     0.0172
xtest_headroom       at least 50      mV    342.4       429.3       308.2       373.9      218.8
testmode_amplitude   30 to 120        mV    64.6        54.99       65.86       67.85      76.72
testmode_growth      at least 110000  1/s   2.941e+05   2.837e+05   3.34e+05    2.671e+05  2.526e+05
testmode_hysteresis  0 to 0.2               0.0786      0.0844      0.0385      -          0.0352
testmode_trip_band   at most 0.25           0.1892      0.1985      0.1586      0.1862     0.1393
model_edge_window    0.96 to 1.04     MHz   1.001       1.001       1.007       0.9956     0.9987
testmode_count       -1 to 1                0.252       0.29        0.377       -          0.37
rppd_noise           0.9 to 1.1             1           1           1           1          1
rhigh_noise          0.9 to 1.1             1.002       1.003       1.002       1.002      1.001
===================  ===============  ====  ==========  ==========  ==========  =========  =========

.. corners end

The mismatch rows use fixed-seed samples in the same run. Over 8 samples at
tt the edge lies between 0.966 and 1.015 MHz (edge_mismatch), a sigma over
mean of 1.87% (edge_sigma). Over 8 samples at ff_cold it lies between 0.930
and 1.028 MHz (edge_mismatch_ff_cold), a sigma over mean of 3.68%
(edge_sigma_ff_cold), and 4 of the 8 fall below 0.96 MHz. Over 4 samples at
tt the test mode starts within 6.9 to 10.5 us (testmode_mismatch), and over
4 samples at ss_cold within 5.4 to 10.0 us (testmode_mismatch_ss_cold), where
the slicer's trip band is at most 0.231 of the swing with at least 16.2 mV
from a trip to a peak (testmode_trip_band_ss_cold).

.. offset begin

The untrimmed differential output offset (row offset) over 8 fixed-seed mismatch samples at tt has a mean of 2.84 mV and a 3 sigma of 14.56 mV, with samples from -2.44 to 12.27 mV (signoff run of signoff/tatune.toml, schematic cells with the extracted gyrator).

.. offset end

The curves below come from the CI run (make plots). The frequency response
at the five corners is drawn against the ideal ladder of the design values,
with the stopband limit and the edge window in grey.

.. image:: response.png

The input-referred noise density of the differential input is drawn at the
five corners (noise bench, .noise of the whole filter).

.. image:: noise.png

4.1 I/Q match
-------------

The two channels of an I/Q pair share the tuning voltage, so they differ by
their ladders' mismatch alone. Consecutive mismatch samples at tt (1 and 2,
3 and 4, 5 and 6, 7 and 8) stand for the two channels of one die. Each
sample also tunes its own replica, so a pair's difference also holds the
mismatch between the two replicas, which one shared tuner would remove. The
sigma of the edge difference is taken about zero, because the two channels
are alike. The gain and phase come from the ac bench's response at 500 kHz
and 900 kHz, and the image rejection that a gain ratio g and a phase
difference phi allow is
IRR = 10 log10((1 + 2 g cos(phi) + g^2) / (1 - 2 g cos(phi) + g^2)).

.. iq begin

The table gives each pair of samples at tt, first sample minus second, from the signoff run of signoff/tatune.toml, schematic cells with the extracted gyrator.

====  =======  ======  ===============  =================  ==============  ===============  =================  ==============
Pair  Samples  Edge %  Gain dB 500 kHz  Phase deg 500 kHz  IRR dB 500 kHz  Gain dB 900 kHz  Phase deg 900 kHz  IRR dB 900 kHz
====  =======  ======  ===============  =================  ==============  ===============  =================  ==============
1     1 - 2    +0.148  -0.3144          +0.847             34.2            -0.3937          +2.942             29.3
2     3 - 4    +1.635  +0.0165          +0.676             44.5            +0.3065          +2.571             30.9
3     5 - 6    -5.041  -0.1891          -2.923             31.1            -0.8708          -10.616            19.5
4     7 - 8    +1.984  +0.0062          +1.072             40.6            +0.2935          +4.118             28.0
====  =======  ======  ===============  =================  ==============  ===============  =================  ==============

Over the 4 pairs the edge difference has a sigma of 2.830% about zero, and the least image rejection is 19.5 dB (pair 3 at 900 kHz).

.. iq end

5 Model
=======

The model (tatune/model.py) holds the ladder's three state equations with
each cell's transconductance on each output, excess phase as a first-order lag,
output conductance, cubic coefficient, current limit and noise density, and
the buffer's measured response. The model bench fills it at its corner and
tuning from block benches of every cell, the drawn gyrator as a three-port in
normal and test mode, and the loads of each node, each block held at the
common mode of the node that it drives. The table compares the model with the
filter's own benches at the same corner and tuning (model bench, the CI run).

The table gives the model and the filter at each corner.

=======  ==============  ===============  =======  =======================  ======================  ======
Corner   Model edge MHz  Filter edge MHz  Error %  Noise uV model / filter  HD3 dBc model / filter  Ratio
=======  ==============  ===============  =======  =======================  ======================  ======
tt       1.0012          1.0015           0.035    120.0 / 125.3            -47.2 / -47.8           1.0428
ss_cold  1.0008          1.0010           0.021    94.2 / 98.9              -42.6 / -43.1           1.0434
ss_hot   1.0075          1.0075           0.001    121.6 / 127.6            -46.0 / -45.8           1.0544
ff_cold  0.9956          0.9954           0.026    120.3 / 124.8            -48.1 / -52.6           1.0352
ff_hot   0.9987          0.9992           0.049    145.1 / 151.0            -49.8 / -49.4           1.0404
=======  ==============  ===============  =======  =======================  ======================  ======

The model's HD3 at ff_cold is 4.5 dB worse than the transistors'. The other
corners agree within 0.6 dB. The model's noise reads 4.5 to 6.1 uV low, because it
leaves out the buffer's and the common-mode amplifiers' noise.

Two-tone intermodulation near the edge also runs on the transistors at every
corner in CI (twotone bench, row twotone_im3 in section 4), with the same
tones at 900 and 950 kHz through the 1 kOhm source. The pair at 400 and 500 kHz
and the long output spectrum run on the model alone, because they are too long
for CI. The table comes from the spectra bench of
records/tatune.toml (signoff sim at each corner, as make spectra runs it), run
at three corners before the last change of the tuning search, whose result
moves by less than its 0.1% tolerance. Each
tone is 50 mVpp for the two-tone products, and the long record is 1024 periods
of a 100 mVpp tone at 200 kHz.

======= ============== ============== ================= ===================
Corner  IM3 400/500    IM3 900/950    Worst spur (HD3)  Noise floor at
        kHz (dBc)      kHz (dBc)      at 600 kHz (dBc)  100 kHz (dBc/bin)
======= ============== ============== ================= ===================
tt      -48.2          -31.5          -47.2             -85.6
ss_cold -43.7          -26.7          -42.7             -87.7
ff_hot  -50.8          -34.2          -49.8             -83.9
======= ============== ============== ================= ===================

The pair near the edge gives the larger products, since the nodes swing most
there (the inductor current peaks at 1.8 times the input near 900 kHz).

6 Test mode and counter
=======================

With test asserted the terminations are steered off the resonance, xtest
makes the ladder oscillate, and the slicer drives osc. The tester applies a
10 mV differential input step, waits at least 20 us, and gives start a rising
edge. The counter counts the rising edges of osc over window clock cycles, and
done then holds the count and the pass flag until the next start. The edge is
the oscillation frequency times the model's ratio of f3dB over fosc, so the
limits for a window of N cycles at 20 MHz are N / 20e6 times 0.96 MHz and
1.04 MHz over that ratio.

xtest's clipped half limits when one of its follower sinks runs out of
current, so the clip point is set by that sink's resting current. A slow servo
holds it to a source of its own from vbn. Quarter copies of the two sinks are
summed and compared with that source, and the difference drives a share of the
follower's extra current. The clip point then rests on one small current and
the copies' matching, not on the difference of the larger fold and sink
currents. The servo settles within 2.5 us of test rising (testmode transient
at tt, schematic), ahead of the tester's step.

The slicer reads n3p and n1n on one side of its input pair and n1p and n3n on
the other, so the common modes of n3 and n1, which mismatch moves apart, cancel
at its input. Its loads are short and its tail draws 28 uA in test mode only,
so that its trips keep up with the swing's slew. The trip band column gives
the rising less the falling trip level while the ladder oscillates, over the
settled swing at the slicer's input, and the margin column the least distance
from a trip to the swing's peak.

The table gives the test mode at each corner (testmode bench, the CI run of
commit 8a56b8a, whose other figures the CI run of commit 0adbcb8 repeats). The
ratio comes from the model characterised in the same bench at that corner, and
the counter runs under d_cosim in Icarus on the transistor slicer's output
with a 20 MHz clock from a 50 Ohm source, over a window of 600 cycles.

=======  ========  ========  ======  ============  ========  ==============  =========  =========  =====  ===========
Corner   Edge MHz  fosc kHz  Ratio   Edge error %  Start us  Amplitude mVpp  Trip band  Margin mV  Count  Count error
=======  ========  ========  ======  ============  ========  ==============  =========  =========  =====  ===========
tt       1.0015    958.3     1.0428  0.22          8.1       64.6            0.189      26.1       29     +0.25
ss_cold  1.0010    957.0     1.0434  0.25          6.9       55.0            0.199      21.7       29     +0.29
ss_hot   1.0075    954.1     1.0544  0.15          8.2       65.9            0.159      27.4       29     +0.38
ff_cold  0.9954    960.7     1.0352  0.09          8.6       67.8            0.186      27.8       29     +0.18
ff_hot   0.9992    954.3     1.0404  0.63          10.1      76.7            0.139      33.0       29     +0.37
=======  ========  ========  ======  ============  ========  ==============  =========  =========  =====  ===========

The test-mode start is drawn below at the typical corner.

.. image:: testmode.png

The counter's self-checking testbench (counter bench) drives osc at the
frequencies that the model predicts for an edge at 0.96, 1.00 and 1.04 MHz and
outside that window, with the slicer's duty cycle and seeded jitter. It
compares each count with the window times that frequency to within one count,
and checks done, pass at and beside both limits, a window of 0 and 1, a start
held high and a start pulsed while busy. In the CI run it ran 12 cases with 0 failures and a worst count error of 0.84 counts, and the reset test found 0 unknown outputs over 993 clock edges after reset. A no-corner bench gets no corner's transistor models, so it covers the edge window that every corner's tuned edge must fall in, and the count on the transistor slicer at each corner is the testmode bench's (table above).

7 Layout
========

The gyrator (xg1, xg3, the common-mode amplifier of nl and CL) is drawn in
Magic with the devices of xg1 and xg3 in common-centroid rows and CL as an
array of cap_cmim units. Each triode device is split into two units in two
adjacent rows, so both devices share one centroid in x and y, and the sinks'
output copies stand in the same row as their masters, interleaved with them. Its extracted netlist (capacitance only) is simulated in every filter bench. In the CI run the drawn block is DRC clean and matches its schematic, and its inductance at 1 MHz is 4.34 to 5.29 mH with a Q of 41 to 104 over the corners (gyrator bench on the extraction). It covers 58,031 um2. The DRC of signoff runs the kit's KLayout deck,
which holds the latch-up rule LU.b and the wide-metal spacing rules.

.. image:: gyrator.png

The counter goes through the kit's stock OpenROAD flow (make flow), timed one
corner at a time at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty
with a 5% derate. In the CI run the routed counter has 0 routing violations, 420 cells and a core of 11,583 um2. The worst slack is 0.151 ns (hold at the fast corner); setup slack is 28.1 ns slow and 29.1 ns fast, and hold slack 0.428 ns slow. The picture is the flow's own from the CI run,
drawn small by make plots.

.. image:: counter.png

8 Limits not met
================

The rows and parts below are not met in the CI run and stay in
signoff/pending.

======================= ==========================================================
Item                    Figure and reason
======================= ==========================================================
hd3_stretch             -43.1 dBc at ss_cold against the stretch row's -45 dBc
                        (the binding -38 dBc is met). The mirror masters sit
                        25 mV above saturation at ss_cold with no signal and
                        reach triode at the swing's peaks.
mirror_headroom         -41.5 mV at ss_cold and -36.6 to -40.4 mV at the other
                        corners against 50 mV, on xg1's mirror from xn (its
                        master and the copy into can) at the peak of a 100 mVpp
                        input at 900 kHz.
twotone_im3             -26.2 dBc at ss_cold, -29.5 at ss_hot, -31.1 at tt,
                        -33.4 at ff_hot and -34.0 at ff_cold against -40 dBc.
                        The mirror masters leave saturation at the peaks of the
                        two tones' sum. A redesign that raised the masters met
                        the row but missed the pass gain (design failures,
                        section 24).
edge_sigma              the edge's sigma over mean is 1.87% over the 8 samples
                        at tt (0.966 to 1.015 MHz) against 0.8%. The triode
                        pair's threshold over its overdrive and the common-mode
                        amplifier's offset set most of it (design failures,
                        sections 17 and 24).
edge_sigma_ff_cold      3.68% over the 8 samples at ff_cold (0.930 to
                        1.028 MHz) against 1.0%. The tuned triode overdrive is
                        lowest there, so the same mismatch spreads the edge
                        most.
edge_mismatch_ff_cold   4 of the 8 samples at ff_cold lie outside 0.96 to
                        1.04 MHz (0.930 to 0.957 MHz), from the same spread.
edge_mismatch_sigma     the plan's sigma of 0.8% at tt and 1.0% at ff_cold,
                        which the two sigma rows carry.
excess_phase            0.56 to 1.28 degrees a cell at 1 MHz against the plan's
                        0.5 degree. The model carries it, so the test-mode ratio
                        and the edge follow.
incm_gain               the DC gain moves by 1.91 dB at ff_cold, 1.34 at
                        ss_cold, 0.92 at tt, 0.60 at ff_hot and 0.32 at ss_hot
                        against 0.5 dB with the input common mode 30 mV from
                        vcm. xin's triode gate stays at vtune while its follower
                        sources follow the input. A tracker of that gate met
                        the row but draws its current from the vtune pin
                        (design failures, section 26).
ci_time                 .ci/run on a clean clone takes 89 to 90 minutes on 8 cores
                        against 25 minutes. The 13 test-mode transients carry
                        the tester clock's edges into the co-simulated
                        counter, and replaying the slicer's edges after the
                        transient uncovered a time-step stop at the bias core
                        in the mismatch samples (design failures, section 28).
======================= ==========================================================
