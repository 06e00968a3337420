=============================
CI without shared runs
=============================

1 Failure
=========

To save CPU time, CI once kept every ngspice run of a command bench under
build/runs, keyed by the text that ngspice reads, and handed it to any later
deck with the same key. modulator_dc's figures at level 0.5 and the ss
characterisation of model_sine then came from runs made for another bench.
The key covered only what ngspice reads through .include and .lib, so a
planted fault or an edit in anything else that a run depends on (a file read
by a control-block command, the script that writes a deck, an environment
variable) would have been judged on a run made before it.

The store was removed. Every bench simulates every deck that it judges,
every time, and nothing is kept between runs or benches. modulator_dc is a
plain deck bench again and keeps only the four levels of function_typical.
modulator_agreement runs its own three transistor decks at each corner, and
its nine runs carry function_corners, analog_power, lost_packets and
wrong_packets besides model_agreement. It prints error_pct as the worst
|density - level| of the transistors and agreement_pct as the worst
|model - transistors|. The landed bench had printed the second under the
first name.

2 Settling periods
==================

Each transistor run simulated 4 periods of reset and 64 to settle before its
512 measured periods. The periods that the loop needs were read from
modulator_dc runs of 64 settling periods at the worst levels of CI (tt at
-0.6 and +0.6, ss and ff at -0.5 and +0.5; ``signoff sim
signoff/modulator.toml modulator_dc`` on 2026-12-24, extracted core) by
``tools/settle_periods.py runs``. The figure is the first period after which
out1 and out2, read at the end of every phase, stay within their range over
the last 512 periods.

======  ======  =============  =============
Corner  Level   out1 (period)  out2 (period)
======  ======  =============  =============
tt      -0.6    2              2
tt      +0.6    0              0
ss      -0.5    2              2
ss      +0.5    0              0
ff      -0.5    8              10
ff      +0.5    20             18
======  ======  =============  =============

At ff, level +0.5, the loop's step response from reset carries out2 to
1.59 V, 0.38 V beyond its steady range, and it is back within range by
period 20. The model gave the same answer for the density. Over 200 noise
seeds of the ss, tt and ff parameters (``tools/settle_periods.py model``),
the mean triangular density after 8, 16, 24 and 32 settling periods lay
within 0.0016% of full scale of that after 64, with no trend in the count;
the differences come from where the window falls on the loop's pattern, not
from the start. The benches now count 32 settling periods, which cuts the
simulated time of a transistor run from 580.5 to 548.5 periods.

3 Parallel runs
===============

A command bench that starts several ngspice processes shares the cores with
signoff's other workers, one for each CPU. A 30-period copy of the
modulator_dc deck at tt took 26.0 CPU-seconds alone on one core, and 39.5
CPU-seconds each when two copies shared one core (``taskset`` with
``/usr/bin/time``, 2026-12-24), so a core shared by two runs finishes them
later than one core taking them in turn. Every ngspice process of a command
bench takes one of its slots (model/ngspice.py), and a bench has half as
many slots as the CPUs of its affinity, and one below four CPUs.
modulator_agreement starts its transistor decks first, so on eight cores
they run beside the characterisation and on two cores they follow one
another.

4 First run
===========

A clean clone of commit cd332d1, which still gave a bench as many slots as
CPUs and ran the pole deck at reltol = 1e-4, was run by ``.ci/run`` on eight
cores with an empty HOME on 2026-12-24, while two design runs used four of
the cores. Both configurations ended SIGNOFF PASS with signoff/pending
empty, in 3482 s. The transistor runs took 10.6 to 12.0 CPU-minutes each,
against about 8 for the same deck alone (from the 30-period copy of section 3), and the load average stayed near
20 on the eight cores. The CPU time by kind of run and the later runs are
in the README.
