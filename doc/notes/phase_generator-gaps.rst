=================================
Phase generator: non-overlap gaps
=================================

With the delayed phase port fed straight back into the NOR of the other
phase, phase_timing at ff read a non-overlap gap of 0.2 ns. The DAC selects
(a NAND of p2d or p1d, then an inverter) fell only 0.02 ns at ss and 0.08 ns
at ff before the next phase rose, so a select could overlap the vcm switch of
the same plate. Fed straight back, the port gave the next phase no delay
beyond its own edge.

Each phase now starts from the delayed port of the other phase through extra
delay cells. Driving the phases with buf_1 instead of two inverters freed the
cells for this. With two cells in each gap path (38 cells in all),
phase_timing read a gap of 0.93 ns at ff, with the selects falling at least
0.63 ns before the next phase, and 12.6 ns lost from each half period at ss,
inside the 20 ns budget. The gap paths were later cut to one cell (see the
note 'Phase generator: simulation cost of the delay lines').
