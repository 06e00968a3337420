Comparator kickback offset
==========================

1 Failure
---------

The first cut of the comparator had a minimum tail switch (w=1, l=0.15) and
a 1 um input pair. In the comparator_decision testbench at tt it decided
+1 mV as 0 three times out of twelve, at the vcm and vcm + 0.3 V common modes.
The peak disturbance on inp was 27 mV.

2 Cause
-------

The drains of the input pair and the tail node slew fast when the evaluate
edge arrives, and the gate capacitance of each input device couples that
slew back into its source. inp is fed through 1 kOhm and inn through
100 Ohm, so the same kick leaves a ten times larger error on inp. The
difference acts as an input offset of more than 1 mV during the integration
that sets the decision.

3 Fix
-----

The tail was made long (w=0.42, l=4) and the input pair was reduced to
w=0.42, l=0.5. The drains now slew more slowly and couple less charge, so
every 1 mV and 0.5 mV decision is correct at tt, ss and ff. A 0.25 mV test
still fails once at each corner, at vcm + 0.3 V, so the residual threshold
shift is between 0.25 and 0.5 mV with these source impedances. With inp also
fed through 100 Ohm every 0.25 mV decision is correct, which confirms the
cause.

A shorter tail (l=2) left a shift between 0.5 and 1 mV at ff. A shorter input
pair (l=0.15) did not help, because the overlap capacitance dominates. A longer
tail (l=8) failed the 0.5 mV test at vcm - 0.3 V at ff. The longer tail costs
decision time, and the worst clk-to-ready delay is about 70 ns at ss with the
input at vcm - 0.3 V.
