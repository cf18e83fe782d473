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

testmode_start and testmode_mismatch stay in signoff/pending. A faster start
needs less loss on the resonance (output conductance of 0.25 to 0.68 uS an
output, against G/200 in the plan) or a sharper limit in xtest.

10 Edge over mismatch
=====================

Over 8 mismatch samples at the typical corner the edge first spread from 0.953
to 1.066 MHz (sigma 3.8%), and 3 samples missed edge_mismatch. After the
bottom devices and their copies were drawn with equal 2 um fingers and each
steered share got its own copy, the same samples read 0.964 to 1.035 MHz. The
row is met, but the lowest sample is 4 kHz from its limit. The replica has its
own bias cell and CMFB, and nothing yet matches it to the ladder.
