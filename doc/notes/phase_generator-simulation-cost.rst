===================================================
Phase generator: simulation cost of the delay lines
===================================================

With delay lines of seven clkdlybuf4s50_1 cells and two cells in each gap
path, the phase generator had 38 cells, and one modulator_dc run took
5.5 CPU-minutes. The cost came from simulating the delay lines, which switch
on every edge of every phase. Each delay line now has three clkdlybuf4s50_1
cells and each gap path one, so the generator has 28 cells.

The gaps and delays of the 28-cell generator are listed below (schematic,
signoff sim of phase_timing at ff and ss).

======  ========  ==========
Corner  Gap (ns)  Delay (ns)
======  ========  ==========
ff      0.69      0.72
ss      1.61      1.45
======  ========  ==========

The delay at ff is now below the 1 ns minimum that the seven-cell lines met
(see the note 'Phase generator: delay cells').
