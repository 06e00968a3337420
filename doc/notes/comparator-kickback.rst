===========================
Comparator: kickback offset
===========================

The first cut of the comparator had a minimum tail switch (w = 1 um,
l = 0.15 um) and a 1 um input pair. comparator_decision at tt decided +1 mV
as 0 three times out of twelve, at the vcm and vcm + 0.3 V common modes, and
the peak disturbance on inp was 27 mV. The drains of the input pair and the
tail node slew fast when the evaluate edge arrives, and the gate capacitance
of each input device couples that slew back into its source. The bench feeds
inp through 1 kOhm and inn through 100 Ohm, so the same kick leaves a ten
times larger error on inp, and the difference acts as an input offset of more
than 1 mV during the integration that sets the decision.

The tail was made long (w = 0.42 um, l = 4 um) and the input pair was reduced
to w = 0.42 um, l = 0.5 um. The drains now slew more slowly and couple less
charge, and comparator_decision decides every 1 mV and 0.5 mV input
correctly at tt, ss and ff. A 0.25 mV input still fails once at each corner,
at vcm + 0.3 V, so the residual threshold shift is between 0.25 mV and
0.5 mV with these source impedances. With inp also fed through 100 Ohm, every
0.25 mV decision is correct, which confirms the cause.

Other sizes did worse in comparator_decision at ff. A shorter tail (l = 2 um)
left a shift between 0.5 mV and 1 mV, and a longer tail (l = 8 um) failed the
0.5 mV input at vcm - 0.3 V. A shorter input pair (l = 0.15 um) did not help,
because the overlap capacitance dominates. The long tail costs decision time,
and the worst clk-to-ready delay in comparator_decision at ss is about 70 ns,
with the input at vcm - 0.3 V.
