============================
Phase generator: delay cells
============================

dlygate4sd3_1 stops an ngspice run at ss, because one of its hvt pfets falls
in a model bin whose parameter check gives a negative Dsub. Run alone at ff,
the other delay cells of the library give at most 0.35 ns each
(clkdlybuf4s50_1). With lines of five of them, phase_timing at ff read only
1.1 ns between a phase and its delayed phase.

The delay lines were lengthened to seven clkdlybuf4s50_1 cells each, and
phase_timing at ff then read the delayed phase falling 1.7 ns after its
phase. That is below the 2 ns target but above the 1 ns minimum. The lines
were later cut to three cells (see the note 'Phase generator: simulation
cost of the delay lines').
