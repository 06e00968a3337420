=================================================
modulator_dc: a latch thrown by a long time step
=================================================

1 Failure
=========

With ota2's short mirror and load capacitor (commit 1d737cf),
modulator_agreement at ss (signoff sim, 2026-12-25) counted one wrong
packet in its run at level 0: B's phase-1 transfer ending at 2064.45 us lay
114 mV from its fit, the 2 a Vref of a packet from the other reference. The
same deck with the earlier ota2 read no wrong packet, and the landed CI had
read none at any of its thirteen conditions.

The run was repeated with the comparator's and the phase generator's nodes
saved (a copy of the deck, ngspice by hand, same transfers). The comparator
decided at 2060.55 us with out2 90 mV above vcm, and ready rose. About 490
ns later, with clkc high and nothing switching near the comparator, one
time step of 82.6 ns took outa from 0 to 0.79 V and outb from 1.62 V to
0.75 V, the latch's balanced point, a solution of its DC equations that the
held latch cannot reach. set fell, ready fell and cut A's packet 4 mV
short. The latch then sat at the balance, outa and outb swapping sides at
every time point, until the short steps at the next clock edge let it
regenerate, to the wrong side, 9 ns before clkc fell. reset rose, q went to
0, and B took its reference from bit 0.

2 Cause
=======

The steps far from the clock edges reach the 100 ns maximum of the tran
line: a run at ss has about 17,000 steps longer than 80 ns, with or without
ota2's change. The trapezoidal rule leaves the latch's inner nodes ringing
after each decision. da, db and tail swapped sign by 0.1 to 0.6 mV at every
step for the whole of phase 2, neither growing nor decaying. One of the
some 17,000 steps longer than 80 ns in that run put the Newton iteration on
the balanced solution. A fast unstable mode at a step far longer than its
time constant is multiplied by about -1 per step under the trapezoidal
rule, so once there the latch neither regenerates nor settles, as in the
note 'Comparator: undecided periods in loop'.

The same ringing leaves numerical noise on every transfer. The fit of each
half's transfers to the bit and y1 (benches/measure.py) leaves the
residuals below at ss, level 0, on commit 1d737cf.

===============================  ===========  ===========  ============
Maximum step                     Phase 1 rms  Phase 2 rms  Time points
                                 (mV)         (mV)
===============================  ===========  ===========  ============
100 ns                           0.339        0.392        119,073
100 ns, earlier ota2             0.318        0.365        118,745
100 ns, xmu = 0.4                0.008        0.010        119,448
50 ns                            0.027        0.029        136,611
===============================  ===========  ===========  ============

The first row also holds the wrong packet, and its rms leaves that transfer
out.

3 Attempts
==========

xmu below 0.5 blends the trapezoidal rule with backward Euler and damps the
ringing, as in the resonator bench. With xmu = 0.4 the failing run read no
wrong packet, the smallest residuals above and the same time points. With
xmu = 0.45 the six runs at ss and ff read no wrong packet at level 0, but
at ss, level -0.5, the comparator left one phase 2 undecided (out2 0.5 mV
below vcm): A's packet was lost and two transfers were wrong. A damped rule
multiplies a fast unstable mode at a long step by less than one, so a
balanced latch becomes numerically stable, which is worse for a comparator
than the trapezoidal rule's neutral factor. xmu was dropped.

A maximum step of 50 ns read no wrong packet in the failing run, with
residuals a tenth of those at 100 ns, for 15% more time points.

4 Fix
=====

modulator_dc, and with it the transistor decks of modulator_agreement,
holds the step to 50 ns in place of 100 ns, and keeps the trapezoidal rule.
The thirteen transistor conditions of CI were run with it on commit 1d737cf
with the 50 ns step in its deck (signoff sim of modulator_dc at the seven
levels at tt and at -0.5, 0 and 0.5 at ss and ff, 2026-12-25). Every run
read wrong_packets = 0 and lost_packets = 0. The largest transfer left by
the fit was 0.13 mV, except one transfer of 2.4 mV at ff, level 0, in
period 16 of the settling periods. The runs are listed below.

=====  ======  ==========  =========  ==========  ============
Corner Level   Density     Error (%)  Power (uW)  Largest fit
                                                  residual (mV)
=====  ======  ==========  =========  ==========  ============
tt     -0.6    -0.603599   0.180      32.37       0.076
tt     -0.5    -0.503040   0.152      32.38       0.111
tt     -0.25   -0.251794   0.090      32.43       0.108
tt     0       -0.000426   0.021      32.45       0.104
tt     0.25    +0.250973   0.049      32.46       0.124
tt     0.5     +0.502310   0.116      32.45       0.115
tt     0.6     +0.602809   0.140      32.45       0.107
ss     -0.5    -0.500608   0.030      21.40       0.106
ss     0       -0.000152   0.008      21.47       0.127
ss     0.5     +0.500334   0.017      21.46       0.092
ff     -0.5    -0.505897   0.295      51.31       0.113
ff     0       -0.000760   0.038      51.35       2.391
ff     0.5     +0.504438   0.222      51.35       0.109
=====  ======  ==========  =========  ==========  ============

At 100 ns the same circuit read 0.0304%, 0.0228% and 0.0182% at ss, levels
-0.5, 0 and 0.5 (the agreement run of section 1, with the wrong packet at
level 0). The runs at 50 ns took 14.7% more time points at ss. A comparison
of the thirteen densities with trtol = 1 runs was started with signoff sim
on a machine shared by 26 runs and was stopped by the bench's 100-minute
time-out, so it has not been made.

modulator_sine runs at trtol = 1 with a maximum step of 100 ns and was not
changed. Its records of the datasheet were made with that deck.
