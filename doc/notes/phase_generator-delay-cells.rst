Phase generator delay cells and gaps
====================================

1 Failures
----------

dlygate4sd3_1 stops an ngspice run at ss, because one of its hvt pfets
falls in a model bin whose parameter check gives a negative Dsub. The other
delay cells of the library give at most 0.35 ns each at ff
(clkdlybuf4s50_1), so five cells gave only 1.1 ns between a phase and its
delayed phase at ff.

With the delayed phase port fed straight back into the NOR of the other
phase, the non-overlap gap was 0.2 ns at ff. The DAC selects (NAND of p2d or
p1d, then an inverter) fell only 0.02 ns at ss and 0.08 ns at ff before the
next phase rose, so a select could overlap the vcm switch of the same plate.

2 Fix
-----

Each delay line uses seven clkdlybuf4s50_1 cells, and two more cells delay
the delayed phase port before it enters the other phase's NOR. Driving the
phases with buf_1 instead of two inverters frees the cells, so the generator
has 38 cells. The gap is now 0.93 ns at ff and the selects fall at least
0.63 ns before the next phase. The delayed phase falls 1.7 ns after its phase
at ff, which is below the 2 ns target but above the 1 ns requirement. The
time lost from each half period is 12.6 ns at ss, inside the 20 ns budget.
