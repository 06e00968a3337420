============================================================================
swap-sigma datasheet
============================================================================

1 Design
========

swap-sigma is a second-order discrete-time delta-sigma modulator with a 1-bit
quantizer, clocked at 256 kHz with an oversampling ratio of 128. It converts
one single-ended voltage into a bitstream whose density follows
(vin - vcm) / 0.4 V. Both integrators are switched-capacitor integrators on
folded-cascode OTAs, and the loop has distributed feedback.

The first integrator has a P2D input. Capacitor A samples vin in phase 1 and
transfers in phase 2. Capacitor B samples vin in phase 2 with its plates
exchanged and transfers in phase 1, so its packet is the negation of A's.
Ci1 is reversed at every half period, so B's packet adds with the same sign
as A's, while the OTA offset enters the two packets with opposite signs and
cancels. With x = vin - vcm, Vref = 0.4 V and y1 the charge of Ci1 over Ci1,
one clock period adds 2a (x - v Vref) to y1, where a = Cs/Ci1 and v = +/-1
is the bit. ota1's output is vcm + y1 in phase 2 and vcm - y1 in phase 1.

Each plate of Ci1 arriving at vg from out1 brings its bottom-plate parasitic
charge into vg, which would move the pole of the first integrator to about
1.011 per period (integrator1_pole read +1.11% per period at tt with the
compensation pair shrunk, schematic). Ci1 is built of 28 units of 0.5 pF, half facing each way, so
both plates carry the same parasitic. A compensation pair of 75 fF MIM
capacitors samples out1 against vcm in one phase and is turned round onto vg
in the next, returning the opposite charge at each reversal.

The second integrator samples out1 at the end of phase 2 and adds
c y1 - d v Vref in phase 1. The comparator decides the sign of out2 - vcm on
the fall of phase 1 and raises ready. A's reference switches close on p2d,
ready and the bit, so a late decision only delays the connection of a
floating bottom plate. B and integrator 2 use the latched bit in phase 1.

2 Capacitors and coefficients
=============================

The loop coefficients are set by the capacitor ratios listed below, which
give a c / d = 0.25.

=========  =============================  =========  ===========
Symbol     Capacitors                     Ratio      Units
=========  =============================  =========  ===========
a          CsA = CsB = 2 pF, Ci1 = 14 pF  1/7        0.5 pF
c          Cin2 = 0.7 pF, Ci2 = 1.4 pF    1/2        0.1 pF
d          Cd = 0.4 pF, Ci2 = 1.4 pF      2/7        0.1 pF
Cc         2 x 75 fF                      --         one each
=========  =============================  =========  ===========

3 Timing
========

One clock period runs as shown below. Phase 1 is high while clk is high.

====  ==============  =================================================
Step  Edge            Action
====  ==============  =================================================
1     p1 rises        A samples vin. B transfers with R(-v). Ci1 in
                      orientation 1. Integrator 2 transfers c y1 - d v.
2     p1 falls        the comparator is clocked and raises ready; the SR
                      latch holds the bit.
3     p2, p2d rise    A transfers with R(v) once ready is high. Ci1 in
                      orientation 2. Integrator 2 samples out1. B samples
                      vin.
====  ==============  =================================================

The phase generator is made of 28 sky130_fd_sc_hd cells. Each delayed phase
follows its phase through three clkdlybuf4s50_1 cells, and each phase starts
one delay cell after the other delayed phase has fallen.

4 Blocks
========

The leaf cells and their supply currents at tt are listed below.

======================  ===================================  ===========
Cell                    Contents                             Current
======================  ===================================  ===========
p2d_sampler             CsA, CsB and 10 LVT transmission     --
                        gates
integrator1_feedback    Ci1, the Cc pair, reversal and       --
                        reset switches
ota1                    folded cascode, pfet_01v8_lvt pair   9.2 uA
integrator2_network     Ci2, Cin2, Cd and their switches     --
ota2                    folded cascode, ota1 scaled by 1/4   2.6 uA
comparator              StrongARM latch, SR latch, ready     below 0.1 uA
bias                    beta multiplier on res_xhigh_po,     1.3 uA
                        cascoded outputs, start-up
phase_generator         28 standard cells                    0.37 uA
======================  ===================================  ===========

The OTA currents include their 1.0 uA and 0.5 uA references. They are from
ota1_ac and ota2_ac at tt, the bias current from bias_startup at tt, and the
comparator and phase generator currents from their design benches
comparator_decision and phase_timing at tt (schematic).

5 Bench figures
===============

Every bench drives the circuit through real source impedances (vin 1 kOhm,
vcm and references 100 Ohm, clk and rst 50 Ohm, 5 ns edges), starts from
reset, and loads each block with its next stage. The figures are defined as
follows.

=====================  =====================================================
Figure                 Definition
=====================  =====================================================
modulator_dc           vin = vcm + 0.4 V x level. 4 periods of reset, 64 to
error_pct              settle, 512 measured. The bits are read in the middle
                       of phase 1, weighted by a triangular window, mapped
                       to -1..+1 and compared with level. The error is given
                       in percent of the 0.8 V full scale.
modulator_dc           every current from vdd, averaged over the 512
power_uw               measured periods, times vdd
ota1_ac gain_db,       open-loop gain at 1 Hz and loop phase margin in the
pm_deg                 transfer-phase configuration, worst over out at vcm
                       and vcm +/- 0.35 V (ota2: +/- 0.3 V)
integrator1_settling   six transfers of large packets from reset at
error_pct              vin = vcm - 0.24 V, against the same run at eight
                       times the period, in percent of each step, read 10 ns
                       before each clock edge
integrator1_offset     two runs from reset at vin = vcm with bits 1, 0 and
offset_mv              0, 1. Each gives the net step of y1 over four packets
                       divided by 4a; the offset is the magnitude of their
                       mean, so the pole term cancels. The run fails if
                       the first bit's two packets are not 2a Vref within
                       10%.
integrator1_pole       two runs from reset, preset by one bit of 0 and of 1,
pole_error_pct         then the same alternating bits for 64 periods. The
                       pole is fitted to the difference of the two y1
                       trajectories; the figure is its distance from one.
                       The run fails if the presets are not 4a Vref apart
                       within 10%.
bias_startup           time from the end of the supply ramp until both bias
settle_us              currents stay within 1% of the values of a second
                       bias held in its conducting state in the same deck;
                       the run fails if they never get there
=====================  =====================================================

6 Plots
=======

The plots below were drawn by tools/plot_datasheet.py from the waveforms of
the sign-off run of 2026-12-23 (schematic). The first shows out1, out2 and
the bit over eight periods at tt and level 0.5; out1 alternates between
vcm + y1 and vcm - y1 as Ci1 is reversed.

.. image:: plots/modulator_waveforms.png

The second shows the bitstream density error of the four levels of
function_typical and of level 0.5, against the 0.5% limit.

.. image:: plots/density_error.png
