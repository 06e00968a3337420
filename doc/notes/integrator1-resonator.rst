====================================
integrator1: resonator capacitor Cg
====================================

1 Design
========

Cg (xcg in integrator1_feedback) is a 1.47 um square cap_mim_m3_1. In phase
2 its bottom plate (cg_bot) takes out2 and its top plate (cg_top) takes vcm.
In phase 1 cg_top goes to vg and cg_bot to vcm, so Cg returns
-Cg (out2 - vcm) to vg together with B's packet while Ci1 is in its phase-1
orientation. This is the plate order of the compensation pair. With
y1 = Q/Ci1 as in the model, each phase 1 moves y1 by -g (out2 - vcm), where
g = Cg/Ci1, and out1 at the end of phase 1 rises by g (out2 - vcm) a period.
The other plate order gives the other sign, which moves the noise zeros off
the unit circle.

The kit's model gives C = camimc (w - 0.025 um)(l - 0.025 um) plus
cpmimc times the perimeter. Ci1 is mostly area, while a 6 fF square has
about a fifth of its value in the edge term, which the cap corners move as
shown below.

===========  ==================  ===============  ==============
Cap corner   camimc (fF/um2)     cpmimc (fF/um)   Used at
===========  ==================  ===============  ==============
typical      2.00                0.19             tt
high         2.231               0.35             ss
low          1.778               0.03             ff
===========  ==================  ===============  ==============

g therefore rises at ss and falls at ff, and the size is chosen to put the
two ends about equally far inside the 3e-4 to 5e-4 window. A square keeps the
edge share smallest. The kit's generator has a default minimum of 2 um
(9.3 fF at tt, g = 6.6e-4), but the rule capm.1 allows 1 um, and the
layout script passes w and l to the generator directly. The drawn plates add
0.55 fF between cg_top and cg_bot (0.31 fF in the MIM cell alone, the rest in
its wiring), so the MIM itself is 5.26 fF at tt. A first cut at 1.53 um read
g about 7% higher at every corner on the extracted netlist (4.6e-4 at ss,
read before the breakpoints of section 6).

2 Ports
=======

integrator1_feedback gained the ports listed below. integrator1 gained out2,
which sd2_modulator takes from integrator2, and its estimated wire load on
out2 is now 42 fF for a 200 um route.

=======  =========  ============================================
Port     Direction  Function
=======  =========  ============================================
out2     input      second integrator output, sampled on Cg
p2d      input      delayed phase 2, opens the out2 switch
p2db     input      complement of p2d
=======  =========  ============================================

The first-integrator benches (settling, offset, pole, noise, the drawn core
alone and the model's decks) hold out2 at vcm through the 100 Ohm vcm
network, so Cg only adds its switching there.

3 Switch timing
===============

Every switch is a transmission gate of minimum LVT devices (nfet 0.42/0.15,
pfet 0.42/0.35), which is ample for 6 fF. The switches are listed below in
the order in which they open at the end of each phase.

======  ==========  ========  ==========  ======================================
Switch  Plate       To        Gates       Opens
======  ==========  ========  ==========  ======================================
gn      cg_top      vcm       p2, p2b     end of phase 2, first
go      cg_bot      out2      p2d, p2db   end of phase 2, after gn
gg      cg_top      vg        p1, p1b     end of phase 1
gm      cg_bot      vcm       p1, p1b     end of phase 1
gd      cg_top      (dummy)   p1b, p1     closes when gg opens
======  ==========  ========  ==========  ======================================

Because cg_top leaves vcm before cg_bot leaves out2, the charge kept on
cg_top is set while its switch sees only vcm, and the injection of the out2
switch cannot reach it. This is what makes g independent of the out2 level
(review T3).

4 Measured g
============

The testbench benches/integrator1_resonator.sp runs the extracted first
integrator with the bias cell, the phase generator and integrator2 as the
load of out1. out2 is driven from a source through 1 kOhm. Five runs from
one period of reset at vin = vcm with alternating bits are made, one with
out2 at vcm and one at each level. measure.py resonator fits the difference
of out1 at five ends of phase 1 (before the first delivery and after four)
with a quadratic, and the sum of its linear and quadratic terms is the first
step, which holds no pole error of Ci1. The table below gives g from signoff
sim of integrator1_resonator at each corner (2026-12-25).

=======  ===========  ===========  ===========  ===========
Corner   +0.1 V       -0.1 V       +0.2 V       -0.2 V
=======  ===========  ===========  ===========  ===========
tt       3.947e-4     3.946e-4     3.946e-4     3.947e-4
ss       4.311e-4     4.312e-4     4.312e-4     4.311e-4
ff       3.604e-4     3.605e-4     3.604e-4     3.605e-4
=======  ===========  ===========  ===========  ===========

g varies by less than 0.05% with the level. The rows resonator_g_min and
resonator_g_max hold the smallest and largest signed value to 3e-4 and 5e-4
at every corner, which leaves 0.60e-4 at ff and 0.69e-4 at ss. The same runs
with a 5 ns and a 2 ns step read within 0.05% of these. The bench takes 48
to 53 CPU-seconds a corner.

The planted fault tests/faults/resonator_plates_exchanged.patch exchanges
the plates in phase 1 in the schematic and the layout script. The bench
then reads g from -9.6e-4 to -8.8e-4 at tt, ss and ff, larger than Cg alone,
because cg_bot brings the charge of its bottom-plate and wiring parasitics
to vg as well.

5 Injection
===========

The switches of Cg act once a period, so P2D does not cancel their charge.
It was read from the offset bench without mismatch, with Cg's branch removed,
without its dummy and with it. The runs were ngspice by hand on copies of
the schematic decks of signoff sim of integrator1_offset (2026-12-25) with
a 1 ns step and xmu = 0.45, because the bench's own step left the reading
uncertain by more than the charge sought (section 6). Cg was still at its
first size of 1.53 um. The table below gives the signed offset in mV, and
1 fC a period is 0.25 mV at the input.

=======  ==========  ============  ==========  ==============  ===========
Corner   Without Cg  Cg, no dummy  Cg, dummy   No dummy (fC)   Dummy (fC)
=======  ==========  ============  ==========  ==============  ===========
tt       -0.0436     -0.0289       -0.0431     +0.06           +0.00
ss       -0.0137     +0.0400       -0.0131     +0.21           +0.00
ff       -0.3472     -0.4197       -0.3681     -0.29           -0.08
=======  ==========  ============  ==========  ==============  ===========

The dummy, a minimum device on cg_top clocked against the vg switch, keeps
the charge within 0.1 fC. A half-size dummy cannot be drawn at the kit's
minimum width. In runs with a 2 ns step at ss and ff, dummies at the vcm
switch of cg_top or on the vg side of the vg switch doubled or reversed the
error, and a dummy on cg_bot changed nothing.

On the extracted core the same reading moved by +0.063 mV at tt, +0.047 mV
at ss and +0.091 mV at ff against the landed core without Cg (0.19 to
0.36 fC), as shown below. This is above the 0.2 fC of the plan at tt and
ff. It comes from the wiring of the new switches (coupling of cg_top to the
phase lines, of vg to the new pins), which was not separated further. The
offset itself fell in size at every corner.

=======  ===================  ==================
Corner   Landed core (mV)     With Cg (mV)
=======  ===================  ==================
tt       -0.114               -0.051
ss       -0.046               +0.001
ff       -0.217               -0.126
=======  ===================  ==================

6 Failures and fixes
====================

At ngspice's default integration the resonator bench read g up to 5% apart
between periods. out1 rang by up to 20 uV from one time point to the next
through phase 1 (the trapezoidal rule's undamped mode), as much as the
40 uV a period that g gives at 0.1 V. xmu = 0.45 damps it. A 20 ns step
then still moved g by up to 4% at ss, so the step stays at 10 ns.

Even so, g read up to 12% apart between the levels at ss and 2% high at tt
on the final layout, with no trend in the level. Each run placed its time
steps differently across the switching at the clock edges, where Cg is
sampled and delivered and Ci1 is reversed, and at ss out1 ends each
transfer 0.09% of its step short of its final value, so a transfer that
starts slightly late reads microvolts off. The bench now places breakpoints
every 0.5 ns from 1.5 ns to 11 ns after each clock edge, as modulator_dc
does, and every run takes the same steps there. With breakpoints every
0.1 ns over the same spans g moved by less than 0.03% at tt.

The offset bench shows the same ringing. On the extracted core at ff its
reading moved by 0.31 mV between a 2 ns and a 1 ns step at the default
integration, and by 0.03 mV with xmu = 0.45.

On the first drawing the port channel's stubs were placed from every switch
pin, so the new pins moved the vg stub beside the rst and p1 pins, and the
vg track ran 12 um further beside out1. That added 0.35 fF from p1 to vg
and 1 fF from out1 to vg, and the offset of the extracted core moved by
about 0.3 mV. The stubs are now placed from the pins that existed before
(anchors in port_channel), and the vg switch of Cg reaches vg in metal1
under the vss rail. The vcm switch of cg_top then had 0.24 fF from cg_top
to p2b, about 0.4 fC of the kept charge at each edge of p2b. Its plate side
is now on the left, away from the pfet's gate, which leaves 0.05 fF.

Cg's wiring couples 0.002 fF to each plate of Ci1 and 0.18 fF to vg, which
is harmless because cg_top sits at vcm or vg in both phases. out2 couples
0.22 fF to vg where the vg stubs cross the out2 track in integrator1's
channel. Its effect is a term in the change of y2 of about 4% of g's size.

7 Other rows
============

The rows of the first integrator were run again on the extracted core with
Cg (signoff sim of each bench, 2026-12-25, at the corners named) and are
given below. ota1 is a cell of its own and did not change.

======================  ==============================  ==============  =========
Bench                   Corners                         Worst           Limit
======================  ==============================  ==============  =========
integrator1_settling    tt, ss, ff                      0.0867% (ss)    0.1%
settling, core alone    ss (signoff run integrator1)    0.0420%         0.1%
integrator1_offset      tt, three mismatch samples      0.183 mV        1 mV
integrator1_pole        tt, ss, ff                      0.188% (ss)     0.3%
ota1_ac                 tt, ss, ff                      68.45 dB (ff)   60 dB
======================  ==============================  ==============  =========

