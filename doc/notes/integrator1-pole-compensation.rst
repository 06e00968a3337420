===========================================
integrator1: pole error of the reversed Ci1
===========================================

With the compensation pair shrunk to 0.5 um by 0.5 um, integrator1_pole read
+1.11% per period at tt and +1.26% at ff (schematic, signoff sim of
integrator1_pole, compensation shrunk in a scratch copy). The pole lies above
one because each plate of Ci1 that arrives at vg from out1 brings the charge
of its 70 fF bottom-plate estimate and its switch junctions into vg. The
75 fF compensation pair returns the opposite charge at each reversal, and
with it the bench reads 0.052% at tt, 0.099% at ss and 0.219% at ff (CI run
of 2026-12-23). At ff the MIM capacitors are low while the bottom-plate
estimates are fixed, so the pair falls short of what it cancels. That is the
likely cause of the larger error there, but no run has separated it from the
junction capacitances yet.
