=====================================
OTA: integrator1 settling sample time
=====================================

With the bias cell in place of the 1 uA bench current (0.733 uA at ss) and the
wider reset switch, integrator1_settling read 0.145% at ss. In that run out1
starts to move about 2 ns before the bench clock reaches 10% of its edge, and
the slow run, printed every 16 ns, interpolates across that movement
differently from the fast run. The end of each phase is now taken 10 ns
before the edge of the bench clock, and the bench then reads 0.060% at ss.
