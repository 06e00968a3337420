================================================
modulator_dc: a packet lost to the time step
================================================

With the redesigned comparator, modulator_dc at tt, level -0.15, on the
extracted integrator1 still counted one period in 576 whose phase 2 saw no
ready (lost_packets = 1), with the default trtol of ngspice. The comparator
bench, which runs with trtol = 1, decides every input from 0.1 mV to 0.3 V
in at most 5.6 ns. The same modulator run with trtol = 1 lost no packet at
tt or ff, and its density error was 0.069% at tt and 0.118% at ff against
0.009% and 0.103% at the default (signoff sim of modulator_dc at level
-0.15, both on the extracted netlist).

At the default, ngspice crosses the clock edges in steps of about 1 ns,
which is as long as the comparator's regeneration, so a decision close to
balance can be integrated wrongly, as the note on the comparator's decision
time describes. modulator_dc now sets trtol = 1. One run takes about three
times the CPU time, 19 CPU-minutes at tt against 6.

Later check: a wrong B packet at ff
===================================

A run at the default trtol cost 7 to 8 CPU-minutes against 20 to 22 at
trtol = 1, so the default was tried again to bring CI nearer its 30
minutes (copies of modulator_dc runs on the extracted netlist, ngspice by
hand, 2026-12-23). At tt and ss, levels -0.15 and 0.5, the default lost no
packet, and where a trtol = 1 run exists (tt at both levels, ss at 0.5) the
density errors lay within 0.002% of it. At ff, level 0.5, it lost no A
packet either, but the density error read 0.116% against 0.237% at
trtol = 1.

Each half period's change of out1 was fitted against the bit and the level
(per-period read of out1 at the ends of both phases). At trtol = 1 the fit
leaves 45 uV and 75 uV rms, and no transfer more than 1 mV off. At the
default, one phase-1 transfer in 512 was 114 mV off, which is the 2 a Vref
of B's packet taken from the other reference: the bit that B used was not
the bit that the record holds. lost_packets counts only A's packets, so
the run passed while one feedback packet was wrong. A tighter charge
tolerance at the default trtol did not mend it: chgtol = 1e-15 read 0.271%
with no wrong transfer, and chgtol = 1e-16 read 0.479% with 389 phase-1
transfers about 2.3 mV off. The model, characterised at reltol = 1e-5,
agrees with the trtol = 1 runs at ff within 0.023% (model_agreement), so
trtol = 1 stays, and CI stays near an hour.

KLU, which this ngspice has built in, solves the same steps as Sparse in
nine tenths of the time: 30 periods at ff took 59.6 s against 66.8 s, and
out1 agreed within 15 uV. modulator_dc and modulator_sine now use it.

A middle setting, trtol = 3, was then run at the thirteen conditions of CI
(modulator_dc's seven, and model_agreement's levels -0.5, 0 and 0.5 at each
corner), copies of the decks by hand on the extracted netlist, 2026-12-23,
and read period by period as above against the trtol = 1 runs of the CI run
of commit ec0d7f9. It took 13 to 16 CPU-minutes a run on a loaded machine.
At ss, level -0.5, one phase-2 transfer was 107.5 mV off: A's packet had
the other sign from the bit recorded at the end of the period. The other
twelve runs had no transfer more than 0.32 mV off, and their densities lay
within 0.026% of full scale of those at trtol = 1. The trtol = 1 runs had no
transfer more than 0.19 mV off at any of the thirteen. trtol = 3 is not safe
either, and trtol = 1 stays in modulator_dc and modulator_sine.

Both wrong periods were run again up to the period with the comparator's
and the phase generator's nodes saved (same settings, the same transfers
came out):

- Default trtol, ff, period 274: ngspice crossed the rising clock edge in
  one step of 0.85 ns. In that step ready fell and q went from 1 to 0 while
  the comparator clock was still high, before any precharge, so B's select
  took bit 0 where the decision had been 1.
- trtol = 3, ss, period 544: with out2 80 mV below vcm the comparator
  raised ready on bit 1, and A's packet followed it; about 750 ns later,
  still in phase 2 with the clock high, the latch fell over to 0, which is
  the bit the record read.

The comparator bench decides every level of 10 mV and more of either sign
correctly at trtol = 1 (its threshold lies at +5 to +7 mV, so levels from
+0.1 to +3 mV read 0), so a wrong decision at 80 mV is an integration
error, not the circuit. The hold cases of comparator_decision later showed
that a decided state is held against a 300 mV step of out2 to the other
side at every corner (note 'Comparator: holding the bit after ready has
risen'), so the fall-over belongs with that run's wrong decision. lost_packets counts only A's packets that never
came, and would not see either case; the period-by-period read of every
transfer was made by hand on these runs and is not part of CI.

Breakpoints at the start of phase 1
===================================

With the transfer check in measure.py (wrong_packets), the default step
was run again at ff, levels -0.5, 0 and 0.5, and at tt, level 0.6, with
KLU (copies of the modulator_dc decks, ngspice by hand, 2026-12-24). No
transfer was wrong and no packet lost, but at ff the largest transfer left
by the fit was 1.2 mV, against 0.19 mV at trtol = 1, and at level 0.5 the
density error read 0.2705% against 0.237% at trtol = 1, 0.034% of full
scale away. The fit of each half over 24 periods at ff, level 0.5, put the
difference in phase 1. At the default B's packet read 114.33 mV and the
constant -86.25 mV, against 113.98 mV and -85.92 mV at trtol = 1. Phase 2
agreed within 0.03 mV. Phase 1 starts with the end of phase 2, the
reversal of Ci1 and B's packet, all within about 10 ns of the rising clock
edge, and ngspice crossed that window in steps of 0.3 ns and more.

The deck now places a breakpoint every 0.5 ns from 1.5 to 11.5 ns after
each rising clock edge, from five pulse sources that drive only their
resistors, and keeps the default trtol elsewhere. It takes about 1.6
times the Newton iterations per period of the default step (full runs
against a 30-period copy at ff). In 30-period copies at ff, trtol = 1 took
3.1 times, Gear integration 2.1 times, trtol = 3 2.0 times and a comb after
both clock edges 1.8 times. A maximum step of 1 us in
place of 100 ns saved a fifth of the default's time but lost one A packet
in 30 periods, so the maximum step stays at 100 ns.

The thirteen transistor conditions of CI (modulator_dc's seven, and the
three levels of model_agreement at each corner) were run with the
breakpoints, on copies of the decks by hand (2026-12-24). Every run read
wrong_packets = 0 and lost_packets = 0, and no transfer lay more than
2.1 mV from its fit. The densities are compared below with trtol = 1 runs:
the six levels at tt of the make levels run recorded in the datasheet
(section 8, Sparse solver), ff level 0.5 of the CI run of commit ec0d7f9
(error 0.237%), and six runs at trtol = 1 with KLU made for this
comparison, which also read no wrong packet, with no transfer more than
0.07 mV from its fit.

=====  ======  ==========  ===========  ============
Corner Level   trtol = 1   Breakpoints  Difference
                                        (% of FS)
=====  ======  ==========  ===========  ============
tt     -0.6    -0.604086   -0.604146    0.0030
tt     -0.5    -0.503526   -0.503587    0.0031
tt     -0.25   -0.251946   -0.252067    0.0061
tt     0       -0.000426   -0.000578    0.0076
tt     0.25    +0.251034   +0.251003    0.0015
tt     0.5     +0.502614   +0.502523    0.0045
tt     0.6     +0.603204   +0.603082    0.0061
ss     -0.5    -0.501003   -0.501064    0.0030
ss     0       -0.000274   -0.000304    0.0015
ss     0.5     +0.500547   +0.500547    0.0000
ff     -0.5    -0.506171   -0.506323    0.0076
ff     0       -0.000730   -0.000851    0.0061
ff     0.5     +0.504740   +0.504590    0.0075
=====  ======  ==========  ===========  ============

Every difference is within 0.01% of full scale, the worst 0.0076% (tt
and ff). The runs at trtol = 1 took 1.23 to 1.42 million Newton
iterations and those with the breakpoints 0.61 to 0.68 million.

A comb after both clock edges was started at the same thirteen conditions
and stopped unfinished once the comb after the rising edge alone had
passed, so only its cost on 30 periods is known. In the clean-clone CI run
of commit 5a348a3, pinned to two cores, one modulator_dc run with the
breakpoints took 7.6 to 8.6 CPU-minutes, against about 17 at trtol = 1
(by the ratio of Newton iterations of the full runs above, 2.0 to 2.2)
and 5.5 at the default alone (ff, level 0.5, by hand).

A thinner comb
==============

Thinner combs were tried to bring the cost of the breakpoints down
(copies of the CI decks of commit 5a348a3, ngspice by hand, 2026-12-24).
Each was first run for 30 periods at ff, level 0.5, with `rusage all`.
B's phase-1 packet was fitted to the bit and a constant over 24 periods,
the same fit that gave 114.33 mV at the default and 113.98 mV at trtol = 1
above. The costs and packets of the 30-period runs are listed below.

==========================  ===========  ==========  =========  ==========
Step control                Breakpoints  Newton      Ratio to   B's packet
                            per period   iterations  default    (mV)
==========================  ===========  ==========  =========  ==========
Default trtol               0            20,337      1.00       114.32
trtol = 1                   0            64,051      3.15       113.98
0.5 ns, 1.5 to 11 ns (now)  20           31,833      1.57       114.01
0.5 ns, 1.5 to 7 ns         12           30,606      1.50       114.05
0.5 ns, 1.5 to 5 ns         8            29,023      1.43       113.98
1 ns, 1.5 to 12.5 ns        12           28,877      1.42       114.00
1 ns, 1.5 to 8.5 ns         8            28,058      1.38       114.02
1 ns, 1.5 to 4.5 ns         4            27,540      1.35       113.92
2 ns, 1.5 to 15.5 ns        8            26,417      1.30       113.78
2 ns, 1.5 to 7.5 ns         4            25,160      1.24       114.28
==========================  ===========  ==========  =========  ==========

Most of the cost comes with the first breakpoints, because each one makes
ngspice restart at first order with a short step, and the count of them
matters less. Breakpoints 2 ns apart let B's packet drift by 0.2 to 0.3 mV,
as the default step does. The cheapest comb that kept the packet, four
breakpoints 1 ns apart from 1.5 to 4.5 ns (one pulse source with 1 ns
edges and width), was run in full at the thirteen conditions, three at a
time on a machine loaded by other runs. In full at ff, level 0.5, it took
524,841 Newton iterations and 7.9 CPU-minutes, against 612,494 and 9.8
for the present comb and 381,208 and 5.5 for the default step, all on the
same machine.

The full runs are compared below with the trtol = 1 densities of the
previous table.

=====  ======  ==========  ===========  ============  =========
Corner Level   trtol = 1   1 ns comb    Difference    CPU-min
                                        (% of FS)
=====  ======  ==========  ===========  ============  =========
tt     -0.6    -0.604086   -0.604177    0.0045        7.9
tt     -0.5    -0.503526   -0.503617    0.0045        9.0
tt     -0.25   -0.251946   -0.252067    0.0060        8.8
tt     0       -0.000426   -0.000547    0.0060        8.8
tt     0.25    +0.251034   +0.250243    0.0395        8.0
tt     0.5     +0.502614   +0.502523    0.0045        8.3
tt     0.6     +0.603204   +0.603113    0.0045        8.1
ss     -0.5    -0.501003   -0.501094    0.0046        8.0
ss     0       -0.000274   -0.000304    0.0015        7.9
ss     0.5     +0.500547   +0.500517    0.0015        7.4
ff     -0.5    -0.506171   -0.506262    0.0045        8.0
ff     0       -0.000730   -0.000760    0.0015        8.6
ff     0.5     +0.504740   +0.504742    0.0001        8.0
=====  ======  ==========  ===========  ============  =========

Every run lost no packet. At tt, level 0.25, two transfers were wrong
(wrong_packets = 2), in the period that ends at 1968.75 us: phase 2 lay
42.5 mV off its fit and the next phase 1 113.7 mV off, which is B's
packet taken with the other bit. That run's density lay 0.0395% of full
scale from trtol = 1. The other twelve lay within 0.0060%, with no
transfer more than 1.2 mV from its fit. The runs took 0.52 to 0.59 million
Newton iterations. The comb of 1 ns is not safe, and modulator_dc keeps
its breakpoints every 0.5 ns.

The comb of 1 ns from 1.5 to 8.5 ns (two sources) was then run in full at
tt, levels -0.25, 0 and 0.25 only. It read no wrong or lost packet, and
its densities lay 0.0060%, 0.0091% and 0.0016% of full scale from
trtol = 1, but at 0.58 to 0.60 million Newton iterations it saves little
over the present comb, and the other ten conditions were not run.

The present comb itself reads differently in the CI run of commit 5a348a3
at ss, level 0: the density is 0.000000, 0.0137% of full scale from
trtol = 1 (the hand run in the previous table read -0.000304), and one
phase-2 transfer lies 8.7 mV from its fit, just under the 10 mV at which
wrong_packets counts it. Every other transfer of that run lies within
0.8 mV.

The comb on the deck as CI writes it
====================================

The hand runs of the tables above placed the five step sources in an
include file just above the deck's options, under other names (vbpr0 to
vbpr4), while CI writes them in the deck after the load. That is the only
difference
between the decks (diff of the hand deck at ss, level 0, against a CI deck
of commit de5cac8), and it changes the order of the circuit's equations.
The CI run of commit de5cac8 read the same densities as the hand runs at
seven of the thirteen conditions, to six digits, and different ones at six:

=====  ======  ==========  ==========  ==========  ===========
Corner Level   trtol = 1   Hand deck   CI deck     CI deck from
                                                   trtol = 1
                                                   (% of FS)
=====  ======  ==========  ==========  ==========  ===========
tt     -0.5    -0.503526   -0.503587   -0.503617   0.0046
tt     -0.25   -0.251946   -0.252067   -0.252037   0.0046
tt     0       -0.000426   -0.000578   -0.000547   0.0061
ss     0       -0.000274   -0.000304   -0.000000   0.0137
ff     0       -0.000730   -0.000851   -0.000882   0.0076
ff     0.5     +0.504740   +0.504590   +0.504651   0.0045
=====  ======  ==========  ==========  ==========  ===========

So the comb's density of 512 periods moves by up to 0.0152% of full scale
(ss, level 0) with nothing but the order of the netlist. The CI deck of
ss, level 0, was then run at trtol = 1 with its step sources left in place
(ngspice by hand, 2026-12-24, 1177 CPU-s): it read -0.000274, the same as
the trtol = 1 run of the table to six digits, with no wrong packet and no
transfer more than 0.05 mV from its fit. trtol = 1 did not move with the
order, and the comb did. On the deck that CI runs, the comb at ss, level 0,
lies 0.0137% of full scale from trtol = 1, above the 0.01% by which the
step was accepted; the other twelve conditions lie within 0.0076%. Every
transfer of every CI run lies within 10 mV of its fit (wrong_packets = 0)
and the rows that use the densities keep wide margins (function rows at
most 0.5%, worst 0.233%; agreement at most 1%, worst 0.035%), so the comb
stays, and the miss of the acceptance at ss, level 0, is listed in the
README's open items.

A smooth window of short steps
==============================

Each breakpoint of the comb makes ngspice restart at first order with a
step of a tenth of the gap, so the comb costs about 105 time points per
period in the 8 ns after the clock edge (median step 0.067 ns), against
15 at the default step (median 0.275 ns) and 129 at trtol = 1 (median
0.029 ns). A step held short by the truncation error in place of
breakpoints was tried: a behavioural source across 1 pF, 1.5 V plus a sine
inside a smooth window from 0.5 to 12.5 ns after each rising edge, with no
breakpoints of its own (30 periods at ff, level 0.5, copies of a CI deck of
commit de5cac8, ngspice by hand, 2026-12-24). B's packet is fitted to the
bit and a constant over 24 periods, as in the table of the thinner combs.

==================  ==========  ========  ===========  ==============
Step control        Newton      CPU (s)   B's packet   Worst transfer
                    iterations            (mV)         from fit (mV)
==================  ==========  ========  ===========  ==============
Default trtol       20,294      17.3      114.32       0.46
Comb (CI)           31,777      29.2      114.01       0.54
trtol = 1           63,979      60.9      113.98       0.14
Window, sine 2 ns   25,734      22.8      97.71        97.5
Window, sine 4 ns   24,124      23.7      114.18       0.37
Window, sine 8 ns   21,820      22.9      113.91       0.35
==================  ==========  ========  ===========  ==============

The window held the step near 0.25 ns, no finer than the default's median
there, and with a sine of 2 ns one phase-1 transfer of 23 lay 116 mV from
measure.py's fit (wrong_packets = 1): B's packet taken with the wrong bit. The packet's value did not follow the window's period
either way. The window saves only a fifth of the comb's iterations and is
not safe, so it is rejected.
