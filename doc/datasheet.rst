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
compensation pair shrunk, schematic). Ci1 is built of 28 units of 0.5 pF,
half facing each way, so both plates carry the same parasitic. A
compensation pair of 103 fF MIM capacitors samples out1 against vcm in one
phase and is turned round onto vg in the next, returning the opposite charge
at each reversal. The pair is sized on the extracted layout, where each
plate carries about 150 fF.

The second integrator samples out1 at the end of phase 2 and adds
c y1 - d v Vref in phase 1. The comparator decides the sign of out2 - vcm on
the fall of phase 1 and raises ready. A's reference switches close on p2d,
ready and the bit, so a late decision only delays the connection of a
floating bottom plate. A decision that never came would drop A's whole
packet, so the comparator must raise ready within 50 ns of its clock for
every input from 0.1 mV to 0.3 V of either sign. Its offset and kickback
may reach 10 mV, since both integrators shape them. B and integrator 2 use
the latched bit in phase 1.

The first integrator (ota1, p2d_sampler and integrator1_feedback) is drawn,
and every figure of it and of the whole modulator comes from its extracted
netlist. The other blocks are schematics with junction areas and estimated
wire loads.

2 Capacitors and coefficients
=============================

The loop coefficients are set by the capacitor ratios listed below, which
give a c / d = 0.25.

=========  ==============================  =========  ==========  ==========  ===========  ===========  ======
Figure                  ss 1.62 V  ff 1.62 V   ff 1.98 V   ss 1.62 V    ff 1.98 V    Limit
                        85 C       85 C        -20 C       -20 C, R C   85 C, R C
                                                           low          high
======================  =========  ==========  ==========  ===========  ===========  ======
ota1 gain (dB)          61.7       63.0        68.9        69.3         68.1         >= 60
ota1 phase (deg)        90.8       88.0        86.8        94.3         87.5         >= 60
ota2 gain (dB)          67.4       67.1        71.2        70.7         70.6         --
ota2 phase (deg)        87.1       85.1        83.4        87.7         85.1         >= 45
settling (%)            0.022      0.018       0.001       0.046        0.025        <= 0.1
pole error (%)          +0.009     -0.005      -0.008      +0.213       -0.196       <= 0.3
offset, nominal (mV)    0.088      0.032       0.124       0.053        0.157        <= 1
comparator ready (ns)   4.52       2.15        1.18        5.57         1.41         <= 50
kickback (mV)           8.6        10.3        12.5        7.9          12.9         --
phase non-overlap (ns)  1.54       0.99        0.69        1.45         0.78         >= 0.5
bias start-up (us)      2.78       2.02        1.40        4.56         1.26         <= 100
======================  =========  ==========  ==========  ===========  ===========  ======

The bias start-up figure is the 1 us supply ramp; with the 1 ms ramp the
currents were settled when the ramp ended at every crossing. The comparator
made no wrong decision at 20 mV or more and left no decision undecided at
any crossing. The DAC selects leave 0.35 ns (ff 1.98 V -20 C) to 0.79 ns
before the next phase closes; a select still on at that moment only joins a
reference to vcm or to vin through a bottom plate whose packet is already
frozen.

The pole error follows the capacitor corner alone. With typical capacitors
it stays within 0.01% at the three crossings, while low capacitors give
+0.21% and high ones -0.18%, because the kit's corner scales the MIM
compensation pair but not the extracted wiring that it cancels.


9 Noise
=======

The noise of the first integrator's transfer phase is estimated with
integrator1_noise on the extracted integrator1 (signoff sim runs of
2026-12-23), because ngspice has no periodic noise analysis. The figures
below are referred to the input and are the noise that one transfer leaves
on Ci1, against kT/Cs of one 2 pF sampling capacitor. The model takes them
with kT/Cs as the noise of each packet.

======  ==================  =========  ===========  ==================
Corner  transfer_noise_uv   ktc_uv     noise_ratio  packet_noise_uv
======  ==================  =========  ===========  ==================
tt      100.3               45.5       4.86         110.2
ss      74.0                41.8       3.13         85.0
ff      121.1               49.7       5.93         130.9
======  ==================  =========  ===========  ==================

The architecture budgets ota1's noise at most equal to kT/C. The input pair
and the switches alone give about that much, and ota1's folding sinks most
of the rest. A quieter ota1 halved the ratio but left the drawn core
slew-limited at ss, and was withdrawn (note 'ota1: sampled noise of the
first integrator's OTA'). The budget is open in signoff/pending until the
model shows what the SNDR row needs.

The bias cell's res_xhigh_po shows noise only in its two head resistors
(about 0.027 uV across Ci1 at tt). The kit models its body as a behavioural
resistor, which ngspice's .noise treats as silent, so the figures above do
not hold the body's noise.

10 Plots
========

The plots below were drawn by tools/plot_datasheet.py from the waveforms of
the sign-off run of 2026-12-23 (schematic). The first shows out1, out2 and
the bit over eight periods at tt and level 0.5; out1 alternates between
vcm + y1 and vcm - y1 as Ci1 is reversed.

.. image:: plots/modulator_waveforms.png

The second shows the bitstream density error of the four levels of
function_typical and of level 0.5, against the 0.5% limit.

.. image:: plots/density_error.png
