==========================================
Decimator: sinc3 decimator and its flow
==========================================

1 Design
========

The decimator turns the modulator's bit stream at 256 kHz into 22-bit words
at 2 kS/s. It is a Hogenauer sinc3 filter with three integrators clocked at
256 kHz, decimation by 128, and three combs that run once per output word.
The bit is taken as 0 or 1, so a constant 1 gives a word of 2^21, code 2^20
is mid-scale, and a DC input x (volts from vcm) gives 2^20 (1 + x / 0.4 V).

Every register is 22 bits wide and every sum wraps modulo 2^22. The true
sinc3 sum lies between 0 and 2^21, so the wrapped arithmetic returns it
exactly, although the integrators wrap many times a second. The combs are
three subtractors between the third integrator and the output register, and
their delay registers load together with data once every 128 clocks.

The ports are listed below.

=========  =========  ======================================================
Port       Direction  Function
=========  =========  ======================================================
clk        input      256 kHz, the modulator's clock
rst_n      input      synchronous reset, active low
bit        input      modulator bit, 0 or 1, sampled on the rising edge
data[21:0] output     sinc3 sum of 382 bits, unsigned
valid      output     high for one clock period when a new word is in data
=========  =========  ======================================================

The port bit is a SystemVerilog keyword, so the source names it with the
escaped identifier ``\bit``. The netlist port is plain bit.

The registers are listed below.

=====================  ====  ==============  ===============================
Register               Bits  Loaded          Function
=====================  ====  ==============  ===============================
integrator1 to 3       22    every clock     integrator chain
delay1 to delay3       22    once per word   comb delays
phase                  7     every clock     position within the word
data                   22    once per word   output word
valid                  1     every clock     word strobe
=====================  ====  ==============  ===============================

The design holds 162 flip-flops and 1035 cells after synthesis on sky130hd.

2 Timing and reset
==================

The modulator changes bit after the falling edge of clk, once the
comparator has decided, and the decimator samples it on the rising edge.
A word issued at rising edge n holds the bits sampled at edges n - 3 and
earlier, weighted by the sinc3 impulse response (three 128-long boxcars
convolved, 382 taps). valid is high for one clock period per word, and data
holds the word until the next one.

rst_n is synchronous and active low. It must be low for at least one rising
edge, which clears every register, so data and valid are 0 from that edge
on. bit may be unknown while rst_n is low. The first word follows the 128th
rising edge after release, and the first three words are partial sums of
the bits since release. The reset is synchronous so that rst_n is timed as
ordinary data and no recovery or removal check arises. Note that the outputs
are unknown from power-up to the first rising edge with rst_n low.

3 Testbench
===========

The testbench sinc3_decimator_tb feeds the decimator from sd2_model with the
ideal loop (PARAMETERS empty) and computes every expected word itself. It
keeps the last 385 bits taken at the rising edges and weights them with the
sinc3 impulse response, which it builds from three boxcars, starting three
bits behind the newest. Every word must equal this sum exactly and must come
exactly 128 clocks after the previous word or the release of reset. The
testbench also runs an unwrapped 64-bit copy of the integrator chain, which
shows how far past 22 bits the third integrator ran while the words stayed
exact.

The run is made of the segments listed below. Each starts with five clocks
of reset in which bit is unknown, and stops 57 clocks into a word, so the
next reset lands in the middle of a word.

========  ================  ===============================  =====
Segment   Source            Input                            Words
========  ================  ===============================  =====
sine      sd2_model         0.2 V (-6 dBFS) at 160.156 Hz    96
dc_minus  sd2_model         -0.2 V                           40
dc_zero   sd2_model         0 V                              40
dc_plus   sd2_model         +0.3 V                           40
ones      testbench         constant 1                       8
zeros     testbench         constant 0                       8
random    testbench         pseudo-random bits, seed 1       40
========  ================  ===============================  =====

The testbench prints the figures below.

=================  =========================================================
Figure             Counts
=================  =========================================================
words              words checked against the sinc3 sum
failures           words that differ from the sum or come at the wrong
                   clock, missing words, outputs not cleared in reset,
                   unknown bits after release and segments short of words
unknown_outputs    clock periods with an X or Z on data or valid, sampled
                   at every falling edge from the first rising edge after
                   release to the end
integrator3_wraps  multiples of 2^22 passed by the unwrapped third
                   integrator, summed over the segments
=================  =========================================================

The command ``bash tb/decimator_bench.sh`` builds the testbench with Icarus
(``iverilog -g2012``) and runs it in vvp. It takes the model from
model/sd2_model.sv unless SD2_MODEL names another file, and it fails when a
tool, a source or a summary line is missing.

4 Flow
======

The command ``bash flow/run_flow.sh`` runs the stock OpenROAD-flow-scripts
of $FLOW_HOME on sky130hd, from synthesis to the routed and filled database,
in build/decimator/flow on two cores. The settings are listed below.

==================  ========================================================
Setting             Value
==================  ========================================================
CORNERS             slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V)
clock               clk, 3906.25 ns
uncertainty         0.25 ns for setup, 0.05 ns for hold
derate              0.95 early and 1.05 late
bit                 arrives 0 to 100 ns after the falling edge
rst_n               arrives 0 to 781 ns after the rising edge
data, valid         required 781 ns before the rising edge, 10 fF load
CORE_UTILIZATION    40%
PLACE_DENSITY       0.60
HOLD_SLACK_MARGIN   0.1 ns
==================  ========================================================

The slow library (1.60 V, 100 C) lies beyond the slow end of the block's
range (1.62 V, 85 C). The fast library is the fastest that the kit ships
for sky130hd (1.95 V, -40 C), 30 mV below the top of the supply range and
20 C colder than its cold end. The derate is set in the SDC, so the flow
repairs with it.

After the flow, OpenSTA times the final database with its extracted
parasitics at each corner on its own, with the derate set again. The figure
violations is the sum of the router's remaining DRC violations, the nets
with antenna violations, and at each corner the setup and hold violating
endpoints and the max-slew and max-capacitance violations. Fanout is not
counted, because the sky130hd Liberty files set no fanout limit. The script
fails when the flow fails or a database, a report or a figure is missing.

5 Results
=========

The testbench figures below come from ``signoff sim signoff/modulator.toml
decimator_bench --corner tt`` with model/sd2_model.sv and its ideal
parameters.

=====  ========  ===============  =================
words  failures  unknown_outputs  integrator3_wraps
=====  ========  ===============  =================
272    0         0                50357
=====  ========  ===============  =================

The settled words of the DC segments equal the ideal codes exactly (524288,
1048576 and 1835008), and the ones segment gives 2^21. With the planted
fault of tests/faults, in which the third comb subtracts the second comb's
delay, the same run gives 252 failures.

The flow figures below come from ``signoff sim signoff/modulator.toml
decimator_flow --corner tt``. The worst setup path starts at bit, whose
budget ends at the next rising edge. The worst hold path is the phase
counter's first bit at the fast corner.

==========  ===========  ==============  =============  ==========
violations  routing_drc  setup_slack_ns  hold_slack_ns  flow time
==========  ===========  ==============  =============  ==========
0           0            1844.69         0.209          117 s
==========  ===========  ==============  =============  ==========

The flow time is that of the OpenROAD flow alone, and the whole command took
119 s. The die is 162.7 um square at 40% utilisation, and the flow inserted
one hold buffer.
