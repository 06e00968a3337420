==============================================
Bias: settling guard that did not void the run
==============================================

The check that the ramped currents end inside the 1% band was first written
in bias_startup as a measure that fails on purpose. The sign-off flow voids a
run only when a printed figure rests on the failed measure, so settle_us was
still printed for a bias that had not settled. The band level of the
settling measure itself is now moved below zero when the final sample lies
outside the band, so tsettle fails and the run is void.

With the kick device removed from the bias, five of the six bias_startup runs
at tt, ss and ff are void. In the ff run with the 1 ms ramp the core starts
from leakage alone, 134 us after the ramp, which misses the 100 us limit.
