=============================================
Model: settling residue taken as a lasting error
=============================================

1 Failure
=========

The model first read SNDR 66.1 dB at ss, with HD3 at -66.4 dBc, where tt
read 82.2 dB (model_sine, signoff sim of 2026-12-23).

2 Cause
=======

The settling residue was fitted to the change of the error from one
transfer to the next, as if each transfer left its residue in Ci1's charge.
In integrator1_settling at ss the error against the slow run does not build
up. It stays at about 0.23 mV after each A transfer and 0.07 mV after each
B transfer, so the changes alternate in sign. Over the narrow range of jumps
in that bench (0.27 V to 0.34 V) the fit turned the alternation into a
cubic term of 4.5e-3 per V^3, which the model then added to y1 at every
transfer.

3 Fix
=====

The residue is now fitted to the error itself, against the jump of out1
across the reversal, and the model applies it only to the value of y1 that
integrator 2 samples at the end of phase 2. With the same ss parameters and
only the residue refitted, the model read SNDR 82.9 dB and HD3 -94.8 dBc.
