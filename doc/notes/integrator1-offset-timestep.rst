==========================================
integrator1: time step of the offset bench
==========================================

With the largest time step at 50 ns, integrator1_offset read 0.279 mV at tt
without mismatch. The same deck read 0.036 mV with a 10 ns step and 0.039 mV
with a 2 ns step (schematic, signoff sim of integrator1_offset at tt, no
mismatch). The offset is a step of well under a millivolt on out1 after four
packets, so the integration error of the long steps between edges is of the
same size. The bench now limits the step to 10 ns, which takes 14 s a run.
