==========================================
integrator1: time step of the offset bench
==========================================

With the largest time step at 50 ns, integrator1_offset read 0.279 mV at tt
without mismatch. The same deck read 0.036 mV with a 10 ns step and 0.039 mV
with a 2 ns step (schematic, signoff sim of integrator1_offset at tt, no
mismatch). The offset is a step of well under a millivolt on out1 after four
packets, so the integration error of the long steps between edges is of the
same size. The bench now limits the step to 10 ns, which takes 14 s a run.

Shorter reset and KLU
=====================

The offset row runs the bench at 30 mismatch samples at each corner, 90
runs that cost 29 CPU-minutes in the clean-clone CI run of commit 5a348a3.
Four of the six simulated periods of each transient were reset. Copies of
that run's decks were run by hand (2026-12-24) with KLU and with shorter
resets, and read by measure.py.

===============  =========  =========  ==============  ==============
Sample           CI (mV)    KLU (mV)   1 period (mV)   2 periods (mV)
===============  =========  =========  ==============  ==============
tt, sample 1     0.095699   0.095699   0.095707
tt, sample 2     0.123370   0.123370   0.123359
tt, sample 3     0.071083   0.071083   0.070752        0.071083
ss, sample 1     0.063739   0.063739   0.062004        0.063730
ff, sample 1     0.182479   0.182479   0.182167
ff, sample 24    0.348704   0.348704   0.355442        0.348704
===============  =========  =========  ==============  ==============

KLU changed no figure. One period of reset moved the offset by up to
7 uV, and three periods at ss moved it as much (0.061973 mV), while two
read it within 0.01 uV of four, so the parity of the reset count matters
and it is kept even. The bench now releases reset after two periods and
uses KLU, which takes 10 to 11 CPU-seconds a run against 16 to 24 before.
signoff sim of integrator1_offset at ss with two samples read 0.063730 mV
and 0.063948 mV, the second the same as the CI run.

A longer maximum step
=====================

The bench's maximum step of 10 ns sets most of its time points, so 50 ns
and 100 ns were tried on copies of the CI decks of commit de5cac8
(ngspice by hand, 2026-12-24, read by measure.py offset).

===============  ==============  ==============  ==============
Sample           10 ns (mV)      50 ns (mV)      100 ns (mV)
===============  ==============  ==============  ==============
tt, sample 3     0.071083                        0.234492
ff, sample 24    0.348704        0.384187        0.337767
CPU seconds      13.0 and 15.9   8.2             8.1 and 8.1
===============  ==============  ==============  ==============

A longer step halves the time but moves the offset by up to 0.16 mV, so the
bench keeps 10 ns.
