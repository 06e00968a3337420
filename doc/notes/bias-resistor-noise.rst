======================================================
bias: the resistor body is silent in ngspice's .noise
======================================================

integrator1_noise prints the noise that the bias cell's res_xhigh_po leaves
across Ci1. Its per-device summary lists only the two head resistors of the
kit's model (rend1 and rend2, about 90 Ohm each), at 0.023 uV across Ci1 at
tt, and no entry at all for the 115 kOhm body (extracted integrator1, run of
integrator1_noise at tt). The kit draws the body as a resistor whose value
is an expression of its own voltage, which ngspice turns into a behavioural
source, and a behavioural source has no noise in ngspice.

The body's current noise, sqrt(4kT/115 kOhm) = 0.38 pA/rtHz, reaches ota1
only as a common-mode change of the tail and sink currents, which cancels in
the folded cascode to first order. That estimate was not simulated, and the
noise figures of this project do not hold the body's noise.
