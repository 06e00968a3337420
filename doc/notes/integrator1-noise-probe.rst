========================================================
integrator1_noise: the switches' own noise read as charge
========================================================

The first version of integrator1_noise took the noise of v(out1, vg) in the
held transfer phase as the voltage across Ci1. It read 3.6 mV at the input
at tt (schematic, first leaves wired in the bench), eighty times kT/C. The
spectrum stayed near 10 nV/rtHz up to 1 GHz, where Ci1 is a short. Between
out1 and vg lie Ci1 and the two reversal switches in series, so the thermal
noise of those switches appeared in full at every frequency, although it
leaves no charge on Ci1 once the switches open.

Ci1's plates were brought out of integrator1_feedback (plate1, plate2, left
open in integrator1), and the bench now reads the noise across the plates
through a noiseless controlled source. The spectrum falls off above the
closed-loop bandwidth of a few MHz, and the same run reads 98.9 uV at the
input, 4.7 times the power of kT/Cs, with the folding sinks of ota1 the
largest part.

A probe of a net inside a subcircuit cannot serve here: ngspice's noise
analysis aborted with an internal error on v(xfeedback.plate1,
xfeedback.plate2), and a controlled source named on those nets at the top
level made new, floating nets.
