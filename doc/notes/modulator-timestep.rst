================================================
modulator_dc: a packet lost to the time step
================================================

With the redesigned comparator, modulator_dc at tt, level -0.15, on the
extracted integrator1 still counted one period in 576 whose phase 2 saw no
ready (lost_packets = 1), with the default trtol of ngspice. The comparator
bench, which runs with trtol = 1, decides every input from 0.1 mV to 0.3 V
in at most 5.6 ns. The same modulator run with trtol = 1 lost no packet at
tt or ff, and its density error was 0.069% at tt and 0.118% at ff against
0.009% and 0.103% at the default (signoff sim of modulator_dc at level
-0.15, both on the extracted netlist).

At the default, ngspice crosses the clock edges in steps of about 1 ns,
which is as long as the comparator's regeneration, so a decision close to
balance can be integrated wrongly, as the note on the comparator's decision
time describes. modulator_dc now sets trtol = 1. One run takes about three
times the CPU time, 19 CPU-minutes at tt against 6.
