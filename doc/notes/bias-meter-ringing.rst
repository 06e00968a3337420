================================================
Bias: ringing on the bias_startup meter currents
================================================

The first bias_startup runs at ss with the 1 us ramp never settled, and at
tt the final sample was 4% off although the core had started. The currents
through the 0 V meters of the ramped bias alternated by about 4% from one
time step to the next, long after start-up, while the node voltages were
steady. The cause is trapezoidal ringing on the meter currents. The testbench
now integrates with method=gear, and the last sample agrees with the
reference bias.
