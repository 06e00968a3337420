==========================
Bias: start-up testbench
==========================

1 Ringing on the meter currents
===============================

The first bias_startup runs reported that the bias at ss with the 1 us ramp
never settled, and at tt the final sample was 4% off although the core had
started. The currents through the 0 V meters of the ramped bias alternated
by about 4% from one time step to the next, long after start-up, while the
node voltages were steady. This is trapezoidal ringing. The testbench now
sets method=gear, and the last sample agrees with the reference bias to
1e-7.

2 A guard measure that did not void the run
===========================================

The check that the ramped currents end inside the 1% band was first written
as a measure that fails on purpose. signoff only voids a run when a printed
figure rests on the failed measure, so settle_us was still printed. The
band level of the settling measure itself is now moved below zero when the
final sample lies outside the band, so tsettle fails and the run is void.

With the kick device removed from the bias, five of the six runs at tt, ss
and ff are void. At ff with the 1 ms ramp the core starts from leakage
alone, 134 us after the ramp, which misses the 100 us limit.
