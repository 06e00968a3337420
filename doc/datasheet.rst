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

A resonator capacitor Cg of about 5.5 fF returns -g y2 to the first
integrator once a period, with g = Cg/Ci1 near 4e-4. Cg samples out2
against vcm in phase 2, when integrator 2 holds y2, and is delivered to vg
together with B's packet in phase 1. The feedback moves the two zeros of the
noise transfer function from DC to about fB/sqrt(3) in the band. In the
loop model with ideal elements it raises the SQNR of a -6 dBFS sine from
84.6 dB to 87.7 dB, and the other sign would lower it to 80.6 dB
(tests/test_model.py checks both directions). Cg samples with its bottom
plate: the switch on the plate that faces vcm opens at the end of p2 and the
one on out2 at the end of p2d, so the charge that the out2 switch releases
never reaches the sampled plate, and g stays within 2% over out2 - vcm of
+/-0.2 V.

The first integrator (ota1, p2d_sampler and integrator1_feedback) is drawn,
and every figure of it and of the whole modulator comes from its extracted
netlist. The other blocks are schematics with junction areas and estimated
wire loads.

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
Cc         2 x 103 fF                     --         one each
g          Cg = 1.47 um square, Ci1       3.6e-4 to  one
                                          4.3e-4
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
                      vin. Cg samples out2 against vcm (its vcm side opens
                      with p2, its out2 side with p2d).
1'    p1 rises        Cg's vcm side goes to vg and its out2 side to vcm,
                      so -g y2 joins B's packet.
====  ==============  =================================================

The phase generator is made of 28 sky130_fd_sc_hd cells. Each delayed phase
follows its phase through three clkdlybuf4s50_1 cells, and each phase starts
one delay cell after the other delayed phase has fallen. The timing limits
that the benches check are listed below.

=========================  =======  ===================================
Interval                   Limit    Bench and figure
=========================  =======  ===================================
non-overlap of p1 and p2   0.5 ns   phase_timing nonoverlap_ns, worst of
                                    both gaps
comparator clock to ready  50 ns    comparator_decision ready_ns, worst
                                    over the sweep
ready in every phase 2     always   modulator_dc lost_packets = 0
=========================  =======  ===================================

4 Blocks
========

The leaf cells and their supply currents at tt are listed below.

======================  ===================================  ===========
Cell                    Contents                             Current
======================  ===================================  ===========
p2d_sampler             CsA, CsB and 10 LVT transmission     --
                        gates
integrator1_feedback    Ci1, the Cc pair, Cg, reversal and   --
                        reset switches
ota1                    folded cascode, pfet_01v8_lvt pair,  13.5 uA
                        LVT folding sinks over res_high_po
integrator2_network     Ci2, Cin2, Cd and their switches     --
ota2                    folded cascode with a short mirror   2.6 uA
                        and a 0.1 pF load on out
comparator              StrongARM latch, SR latch, ready     0.014 uA
bias                    beta multiplier on res_xhigh_po,     1.3 uA
                        cascoded outputs, start-up
phase_generator         28 standard cells                    0.36 uA
======================  ===================================  ===========

The OTA currents include their 1.0 uA and 0.5 uA references. At tt, the ota1
figure is from ota1_ac in the runs of the ota1 noise note (extracted), the
ota2 figure from ota2_ac on commit 1d737cf and the bias figure from
bias_startup in the CI run of commit 0b58091 (both schematic). The
comparator and phase generator currents are from signoff sim runs of
comparator_decision and phase_timing at tt on 2026-12-23 (schematic).

5 Performance
=============

Every row of the specification and of the project is listed below with its
worst figure over its corners, levels and samples, except the two rows of
the resonator, whose range of g is given in section 2. The figures come
from three sets of runs, named in the last column.

=========  ================================================================
Run        Runs
=========  ================================================================
CI         one run of the CI script in a clean clone of commit 0b58091,
           pinned to two cores and started on 2026-12-25, in which both
           configurations ended SIGNOFF PASS and signoff/pending was empty.
           It predates the quieter ota1, the resonator and ota2's load
           capacitor, so its rows are of that earlier circuit.
ota1 note  the signoff sim runs of 2026-12-25 listed in the note 'ota1:
           sampled noise of the first integrator's OTA', on the kept ota1
           before the resonator was added
1d737cf    signoff sim runs of ota2_ac and comparator_decision at tt, ss and
           ff on commit 1d737cf (2026-12-25), with ota2's short mirror and
           load capacitor
=========  ================================================================

The source says whether the figure comes from the extracted first
integrator (with the other blocks as schematics), from schematics alone,
from the model, or from logic. signoff's own table marks every row of a
configuration of kind models as simulated on the schematic, because the
drawn cells are extracted by their layout keys.

=======================  ============  ==================  ===============  =========
Row                      Limit         Worst (where)       Source           Run
=======================  ============  ==================  ===============  =========
analog_power             <= 36 uW      32.34 uW (tt,       extracted core   ota1 note
                                       level 0.25)
function_typical         <= 0.5%       0.206% (tt, -0.6)   extracted core   CI
function_corners         <= 0.5%       0.318% (ff, -0.5)   extracted core   CI
ota1_gain                >= 60 dB      66.3 dB (ff)        extracted ota1   ota1 note
ota1_phase_margin        >= 60 deg     86.6 deg (ff)       extracted ota1   ota1 note
settling                 <= 0.1%       0.045% (ss)         extracted core   ota1 note
settling, core alone     <= 0.1%       0.014% (ss)         extracted core   ota1 note
offset                   <= 1 mV       0.412 mV (ff, s2)   extracted core,  ota1 note
                                                           30 samples
ota2_phase_margin        >= 45 deg     71.7 deg (ss,       schematic        1d737cf
                                       hold phase)
bias_startup             <= 100 us     4.63 us (ss, 1 us)  schematic        CI
sndr                     >= 80 dB      82.6 dB (ss)        model            CI
sndr_stretch             >= 86 dB      82.6 dB (ss)        model, missed,   CI
                                                           gates nothing
hd2                      <= -70 dBc    -94.4 dBc (tt, s3)  model, 10        CI
                                                           samples
model_agreement          <= 1%         0.033% (ss)         model and        CI
                                                           extracted core
decimator_bench          0 failures    0 (272 words)       logic            CI
decimator_reset          0 unknown     0                   logic            CI
decimator_routing        0             0                   flow             CI
decimator_setup          >= 0 ns       1844.7 ns           flow             CI
decimator_hold           >= 0 ns       0.209 ns            flow             CI
integrator1_pole         <= 0.3%       0.193% (ff)         extracted core   ota1 note
comparator_ready         <= 50 ns      5.94 ns (ss)        schematic        1d737cf
comparator_hold          0             0                   schematic        CI
lost_packets (both)      0             0                   extracted core   CI
wrong_packets (both)     0             0                   extracted core   CI
ota2_gain                >= 60 dB      69.26 dB (ss)       schematic        1d737cf
phase_gap                >= 0.5 ns     0.689 ns (ff)       schematic        CI
=======================  ============  ==================  ===============  =========

The model figures at each corner of the CI run are listed below. SNDR at
tt is the nominal figure of the hd2 samples' range.

===================  ==============  ==============  ==============
Figure               tt (10 samples) ss              ff
===================  ==============  ==============  ==============
sndr_db              81.4 to 82.4    82.6            --
hd2_dbc              -99.5 to -94.4  -96.0           --
y1 peak (V)          0.272 to 0.277  0.275           --
y2 peak (V)          0.219 to 0.263  0.222           --
a c / d              0.251           0.251           --
agreement (%)        0.009           0.033           0.030
===================  ==============  ==============  ==============

The six planted faults of the CI run were caught: a Ci1 unit flipped in
the layout and ota1's cascode bias swapped (LVS of integrator1), the
comparator's ready gate swapped (comparator_ready), ota2's output cascode
with its gate on the output, twice, and a comb of the decimator without its
own delay (decimator_bench: 252 failures). The cascode fault drops ota2's
gain to 6.8 to 16.4 dB over vcm +/- 0.3 V at the three corners (ota2_gain),
and the model's SNDR at ss to 61.1 dB (sndr), the circuit fault that moves
a figure of the model.

6 Bench figures
===============

Every bench drives the circuit through real source impedances (vin 1 kOhm,
vcm and references 100 Ohm, clk and rst 50 Ohm, 5 ns edges), starts from
reset, and loads each block with its next stage. The figures are defined as
follows.

=====================  =====================================================
Figure                 Definition
=====================  =====================================================
modulator_dc           vin = vcm + 0.4 V x level. 4 periods of reset, 32 to
error_pct              settle, 512 measured. The bits are read in the middle
                       of phase 1, weighted by a triangular window, mapped
                       to -1..+1 and compared with level. The error is given
                       in percent of the 0.8 V full scale.
modulator_dc           every current from vdd, averaged over the 512
power_uw               measured periods, times vdd
ota1_ac gain_db,       open-loop gain at 1 Hz and loop phase margin in the
pm_deg                 transfer-phase configuration, worst over out at vcm
                       and vcm +/- 0.35 V
ota2_ac gain_db,       open-loop gain at 1 Hz and loop phase margin from
pm_deg                 voltage and current injection at ota2's gate, with
                       integrator2_network held in the transfer phase and in
                       the hold phase, the comparator, Cg and the wire and
                       bottom-plate estimates on out2, worst over both
                       phases and out2 at vcm and vcm +/- 0.3 V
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
modulator_dc           count of phases 2 after reset, of 544, in which
lost_packets           ready never rose, so A's reference packet was lost
modulator_dc           count of transfers of the first integrator, of 1,086
wrong_packets          (both phases of the 543 periods after the first),
                       whose change of y1 lies more than 10 mV from the
                       packet fitted to the recorded bit and the previous
                       half's y1. y1 is read 10 ns before each clock edge.
                       A packet from the wrong reference is 114 mV off. The
                       run fails if the packets of the two bits are not
                       2a Vref apart within 10%. modulator_agreement prints
                       both counts summed over its three transistor runs
comparator_decision    clock (clkc at vdd/2) to ready (at vdd/2), worst over
ready_ns               20 decisions from 0.1 mV to 300 mV of both signs, inp
                       driven by ota2 with the bias cell inside
                       integrator2_network held in phase 2; a ready that
                       never rises is found in a later period and reads
                       microseconds
comparator_decision    count of two hold cases (a decision near the
hold_changes           threshold, then out2 stepped 300 mV to the other
                       side 100 ns after the clock) in which q or qb
                       crossed vdd/2 between the rise of ready and the end
                       of phase 2; a case that cannot be measured counts
phase_timing           the smaller of the two gaps between a delayed phase
nonoverlap_ns          turning off and the other phase turning on, each edge
                       taken where both the phase and its complement have
                       crossed vdd/2
integrator1_settling   the drawn core alone, with phases from the bench's
error_pct (drawn)      sources on the phase generator's schedule at ss, a
                       1 uA bench bias and integrator 2 as its load,
                       measured as above
integrator1_noise      switches held in phase 2, .noise across Ci1 from
noise_ratio            64 kHz to 10 GHz, referred to the input through
                       Ci1/Cs = 7, over kT/Cs of one 2 pF capacitor at the
                       corner's temperature (an estimate: ngspice has no
                       periodic noise analysis)
=====================  =====================================================

7 Model
=======

The real-number model (model/sd2_model.sv) follows the circuit's order of
events. At the rise of clk, B's packet with the previous bit and -g y2 from
the resonator are added to y1, integrator 2 adds c y1 - d v Vref with y1 as it was sampled at the end of
phase 2, and A samples vin. At the fall of clk the comparator decides the
sign of y2 less its offset, and A's packet with the new bit is added to y1,
which integrator 2 then samples. Each packet is a cubic in x = vin - vcm,
measured on the transistors for each half and each bit, so the gain, offset
and even- and odd-order terms that P2D leaves are those of the circuit. The
model adds the effects listed below.

=========================  =================================================
Effect                     Form in the model
=========================  =================================================
packet of A and of B       c0 + c1 x + c2 x^2 + c3 x^3 for each bit
pole of the first          y1 loses pole_error of itself per period
integrator
resonator                  y1 loses resonator_g y2 with each phase-1
                           transfer, y2 as held through phase 2
OTA gain against level     y1 loses (Cs + Cvg)/Ci1 (1/A(out) - 1/A(0)) of
                           itself per transfer, y2 loses (Cin2 + Cd +
                           Cvg2)/Ci2 / A(out) per period, A from a table
                           over out - vcm = -0.40 to +0.40 V
output limits              y1 and y2 held within the OTA's overdriven
                           output range
settling residue           integrator 2 samples y1 + s1 J + s3 J^3, where J
                           is the jump of out1 across the reversal (y1
                           before and after A's transfer)
comparator offset          the bit is 1 when y2 exceeds the offset
noise                      each packet adds a Gaussian draw of
                           packet_noise_uv, referred to the input, from a
                           seeded stream. packet_noise_uv is estimated in
                           phase 2 (A's transfer) and applied to both
                           packets. Phase 1 (B's transfer) was not
                           estimated
=========================  =================================================

The command bench model/bench.py characterises the blocks at the run's
corner and mismatch sample through the header and netlist that signoff
supplies, writes the parameter file and runs the model in Icarus. The
simulations are listed below.

=========================  ================================  ===============
Parameters                 Simulation                        Netlist
=========================  ================================  ===============
packets                    integrator1 from short resets at  extracted
                           five levels and both bits
                           (reltol 1e-5)
pole_error                 two pole trajectories of 8        extracted
                           periods (reltol 1e-3, KLU)
settle_linear,             the model's copy of               extracted
settle_cubic               integrator1_settling, real and
                           eight-fold period, reset released
                           in period 1
resonator_g                the model's copy of               extracted
                           integrator1_resonator at
                           out2 - vcm = +/-0.2 V, the mean
                           of the two
packet_noise_uv            integrator1_noise (.noise, an     extracted
                           estimate)
ota1_gain_db_00 to 16,     ota1 in its transfer-phase load,  extracted
ota1_out_high, low         17 levels, and overdriven
ota2_gain_db_00 to 16,     as ota1                           schematic
ota2_out_high, low
comparator_offset_mv       bisection of the decision with    schematic
                           inp driven through integrator 2
c_coeff, d_coeff,          the drawn capacitor units         --
load ratios
=========================  ================================  ===============

The reset of each packet run is held until 0.45 of the way into phase 1.
B's packet of that phase is dumped through the reset switch, and at ss the
OTA had not finished it a quarter into the phase, which put 7 mV of y1 into
the next reading (note 'Model: packets read after an early reset release').

model_sine runs the model on a -6 dBFS sine on bin 41 of 65,536 periods
(160.156 Hz) after 1,024 periods of settling, with four fixed noise seeds
(1 to 4, named in model/bench.py), and computes the figures from the mean of
their power spectra with model/spectrum.py (Hann window, signal and harmonic windows of +/-3 bins,
DC bins 0 to 3 left out, noise up to 1 kHz). modulator_agreement runs the
transistor modulator (the modulator_dc deck) and the model at
vin = vcm - 0.2 V, vcm and vcm + 0.2 V, each over 32 settling and 512
measured periods. It gives agreement_pct, the worst difference of the
triangular-weighted densities in percent of the 0.8 V full scale, and the
transistors' own error_pct and power_uw, the worst over the three levels.

The transistor modulator was run on a coherent -6 dBFS sine on bin 7 of
4,096 periods (437.5 Hz) at tt, after 64 settling periods, at four phases
of the sine (0, 90, 180 and 270 degrees at the release of reset), and the
model on the same records with tt parameters, on 16 noise draws and once
without noise (make sine, signoff sim of modulator_sine and model_record
on 2026-12-23 and 24, trtol = 1, the extracted first integrator). The
transient has no device noise, so the model without noise is the
like-for-like record. Each record is read with DC bins 0 and 1 and windows
of +/-1 bin around the tone and HD2 (model/spectrum.py), which leaves nine
noise bins; tools/sine_record.py averages the power spectra of each kind
and reads the mean spectrum.

=====  ======================  ======================  ======================
Phase  Transistors             Model, with noise       Model, without noise
(deg)  SNDR (dB) / HD2 (dBc)   SNDR (dB) / HD2 (dBc)   SNDR (dB) / HD2 (dBc)
=====  ======================  ======================  ======================
0      88.4 / -94.7            81.6 / -85.7            78.2 / -79.9
90     79.1 / -80.3            81.1 / -85.2            86.1 / -89.2
180    84.0 / -86.2            81.1 / -85.1            83.1 / -91.8
270    84.3 / -92.4            80.7 / -84.9            82.4 / -85.0
mean   82.7 / -85.0            81.1 / -85.2            81.5 / -84.2
=====  ======================  ======================  ======================

The model's single noise draws read from 77.8 dB to 85.6 dB, and the
transistor records from 79.1 dB to 88.4 dB: one 4,096-period record
scatters by several dB, which is why the first comparison, one record
each read with six noise bins, showed a gap of 4.1 dB (note 'Model: the
transistor sine record read with few bins'). On the means, the transistors
read 1.6 dB more SNDR than the model with noise and 1.2 dB more than the
model without, and HD2 within 0.9 dB of both, inside the 2 dB that the
model must hold. Their SNR is 85.2 dB against 82.0 dB for the model with
noise and 83.5 dB without: the model's kT/C and OTA noise, which the
transient leaves out, accounts for about half of the difference in noise,
and the rest lies within the scatter of four records. HD2
moves from record to record in the noise-free runs too (-79.9 dBc to
-91.8 dBc for the model, -80.3 dBc to -94.7 dBc for the transistors), so a
single record's HD2 is pattern noise of the one-bit loop as much as
distortion; the 65,536-point model_sine reads -94.6 dBc at worst.

The first integrator's transfers were also read from the four transistor
records, period by period (tools/integrator_fit.py, same run). out1 at the
end of each phase, fitted against the bit, vin and y1 to the third power
and vin's slope, leaves 5.7 to 5.9 uV rms after phase 1 and 19.8 to
20.4 uV after phase 2, with no transfer more than 0.07 mV off. Referred to
the input, the in-band part of what the fit leaves is 1.5 to 2.3 uV rms,
95.7 to 99.3 dB below the signal. The reference packet is 57.0 mV after
phase 1 and 56.9 mV after phase 2 in every record.

.. image:: plots/transistor_model_spectra.png

8 DC transfer and mismatch
==========================

modulator_dc was run at tt at the four levels of function_typical, at
level 0.5 and at eight levels between them (make levels, signoff sim of
2026-12-23 on the extracted first integrator, trtol = 1). The signed
density errors are listed below, with the settled extremes of out1 and
out2 over the 512 measured periods.

=======  =======  ==========  ==========  ====  ==============  ==============
Level    vin (V)  Density     Error (%)   Lost  out1 (V)        out2 (V)
=======  =======  ==========  ==========  ====  ==============  ==============
-0.60    0.660    -0.604086   -0.204      0     0.639 - 1.183   0.682 - 0.998
-0.50    0.700    -0.503526   -0.176      0     0.660 - 1.168   0.700 - 1.012
-0.40    0.740    -0.402937   -0.147      0     0.693 - 1.141   0.714 - 1.023
-0.25    0.800    -0.251946   -0.097      0     0.725 - 1.118   0.718 - 1.044
-0.15    0.840    -0.151386   -0.069      0     0.750 - 1.099   0.722 - 1.047
-0.05    0.880    -0.050766   -0.038      0     0.751 - 1.077   0.731 - 1.059
+0.05    0.920    +0.049854   -0.007      0     0.723 - 1.053   0.740 - 1.074
+0.15    0.960    +0.150474   +0.024      0     0.712 - 1.040   0.754 - 1.077
+0.25    1.000    +0.251034   +0.052      0     0.679 - 1.078   0.766 - 1.085
+0.35    1.040    +0.351654   +0.083      0     0.664 - 1.098   0.772 - 1.088
+0.45    1.080    +0.452274   +0.114      0     0.645 - 1.123   0.792 - 1.100
+0.50    1.100    +0.502614   +0.131      0     0.627 - 1.144   0.786 - 1.112
+0.60    1.140    +0.603204   +0.160      0     0.611 - 1.166   0.802 - 1.133
=======  =======  ==========  ==========  ====  ==============  ==============

The error is a straight line in the level, a gain of 1.0060 and an offset of
-0.02% of full scale (0.18 mV at the input), with no step or scatter between
neighbouring levels. The gain follows from the packets. The model's
characterisation at tt gives a signal gain of 0.2866 per period and a
reference gain of 0.2848, whose ratio is 1.0063. No period lost its packet
(lost_packets = 0 at every level), where the first comparator lost 13 to 27
periods in each run (design review F3).

modulator_dc was also run at tt, level 0.5, with ten mismatch samples (make
mismatch, signoff sim of 2026-12-23, seeds 1 to 10). Every sample is listed
below with the nominal run.

=======  ==========  ====  ==============  ==========
Sample   Error (%)   Lost  out1 (V)        Power (uW)
=======  ==========  ====  ==============  ==========
none     0.131       0     0.627 - 1.144   24.71
1        0.128       0     0.618 - 1.142   27.59
2        0.128       0     0.627 - 1.148   30.05
3        0.132       0     0.613 - 1.152   27.84
4        0.126       0     0.611 - 1.154   23.06
5        0.128       0     0.617 - 1.149   25.78
6        0.126       0     0.617 - 1.151   27.86
7        0.126       0     0.612 - 1.148   25.42
8        0.131       0     0.624 - 1.144   26.07
9        0.131       0     0.613 - 1.159   26.10
10       0.137       0     0.635 - 1.151   24.89
=======  ==========  ====  ==============  ==========

The worst error is 0.137% (sample 10), against 0.5% for the function rows,
and it moves by at most 0.006% from the nominal run, so the error is the
gain of the packets and not the mismatch. The power moves with the bias
cell's mirrors. These power figures are of the earlier ota1, before its
noise work, which adds about 7.6 uW at tt (32.34 against 24.71 uW in
section 5). The landed circuit has not been run with mismatch, so they
show no margin to the power limit. The same make target printed CsA, CsB and the input-pair thresholds of three
samples from benches/mismatch_draws.sp, and every unit and finger drew its
own value.

The comparator's offset is larger than the plan allows. In the CI run of
commit 0b58091, before ota2 carried its 0.1 pF load, it was +5.3 to
+6.4 mV without mismatch (kickback onto out2), and in the ten mismatch
samples of the hd2 row at tt it ranged from -45.9 to +35.1 mV (sigma
26 mV, the model's characterisation), against the 10 mV that the
architecture calls harmless. With the load, comparator_decision reads a
kickback of 2.6 to 4.7 mV at the three corners (signoff sim on commit
1d737cf). The input pair is
the smallest that the kit allows, chosen for decision time. Both
integrators shape the offset, and no row moved with it: the ten samples
above, the model rows with each sample's offset (section 5), and the
offset row of the first integrator. A sample's model parameters come from
decks whose devices draw in another order than in modulator_dc, so they are
an equal draw of the same statistics, not the same devices.

9 Decimator
===========

The decimator (rtl/sinc3_decimator.sv) is a Hogenauer sinc3 filter that
turns the bitstream into 22-bit words at 2 kS/s. Three 22-bit integrators
run at 256 kHz and three combs once per word, and every sum wraps modulo
2^22, which returns the sinc3 sum exactly because it lies between 0 and
2^21. The bit is taken as 0 or 1, so a DC input x gives the word
2^20 (1 + x / 0.4 V). The ports are listed below.

==========  =========  ====================================================
Port        Direction  Function
==========  =========  ====================================================
clk         input      256 kHz, the modulator's clock
rst_n       input      synchronous reset, active low
bit         input      modulator bit, sampled on the rising edge of clk
data[21:0]  output     sinc3 sum of 382 bits, unsigned, 2^20 at mid-scale
valid       output     high for one clock period when a new word is in data
==========  =========  ====================================================

The modulator changes bit after the fall of clk and the decimator samples
it on the rise. A word issued at rising edge n holds the bits up to edge
n - 3. The first word follows the 128th rising edge after reset, and the
first three words are partial sums. The decimator's own note ('Decimator:
sinc3 decimator and its flow') gives the registers and the testbench
segments.

The testbench (tb/) feeds the decimator from the real-number model with
ideal parameters, on a -6 dBFS sine, three DC levels, constant ones and
zeros and random bits, and compares every word with a direct sinc3 sum
that it computes itself. Reset falls in the middle of words with the bit
unknown, and any X or Z on data or valid after the first release counts as
an unknown output. The flow script (flow/) runs the kit's stock
OpenROAD-flow-scripts on sky130hd to a routed layout, with the slow
(1.60 V, 100 C) and fast (1.95 V, -40 C) libraries and a 5% derate, and
times the final database at each corner on its own.

10 Layout
=========

The first integrator is drawn by layout/ with Magic and the kit's device
generators, and CI builds its GDS (make layout). It holds four cells. ota1,
p2d_sampler and integrator1_feedback are drawn as cells of their own, each
with its ports brought to one edge as metal2 stubs, and integrator1 places
them and joins them through a channel with one metal3 track per net. The
cell sizes are listed below.

====================  ==============  =============================================
Cell                  Size (um)       Arrangement
====================  ==============  =============================================
ota1                  49.8 x 51.3     input pair as 2 rows ABBA over BAAB with
                                      dummies, in its own n-well on tail; folding
                                      sinks interleaved over two rows with
                                      dummies; matched pairs mirrored about the
                                      centre line
p2d_sampler           145.1 x 113.2   CsA and CsB in one 6 x 4 array, ABBA over BAAB
                                      with a ring of dummies; ten transmission
                                      gates below
integrator1_feedback  189.2 x 166.9   Ci1 as 28 units in a 6 x 5 block, both
                                      orientations on one centroid, the Cc pair in
                                      the two corners of the lowest row, a ring of
                                      dummies; switches below, Cg and its
                                      switches beside them
integrator1           344.3 x 256.6   sampler and feedback side by side, ota1 below
                                      the channel
====================  ==============  =============================================

Every dummy has all its terminals on one supply, so LVS drops it. Both plates
of Ci1 are routed alike and carry 135 fF each to the substrate in the
extraction, with 150 fF in all once the switch junctions are counted
(signoff extract and a small AC deck on the extracted leaves, 2026-12-23). The
extracted netlist keeps every MIM unit and every input-pair finger as a
device of its own, so each draws its own mismatch.

The picture below was drawn by tools/plot_layout.py (make plots) from the GDS
that make layout builds.

.. image:: plots/integrator1_layout.png

11 Corners and crossings
========================

Each block's shortest bench was run once outside CI at the crossings that
the supply and temperature ranges allow, with the real bias cell, on the
extracted integrator1 and ota1 and the schematic of the other blocks
(benches/crossings.toml with signoff sim, runs of 2026-12-23; make crossings
repeats them). The ota2 and comparator rows are from runs of 2026-12-25 on
commit 1d737cf, with ota2's short mirror and load capacitor. The bias
start-up runs held the schematic ota1 as load, and the ota2, comparator and
phase generator runs are schematic. The passive corner is typical unless
named. Every row holds at every crossing, and the worst figures are listed
below.

======================  =========  ==========  ==========  ===========  ===========  ======
Figure                  ss 1.62 V  ff 1.62 V   ff 1.98 V   ss 1.62 V    ff 1.98 V    Limit
                        85 C       85 C        -20 C       -20 C, R C   85 C, R C
                                                           low          high
======================  =========  ==========  ==========  ===========  ===========  ======
ota1 gain (dB)          61.7       63.0        68.9        69.3         68.1         >= 60
ota1 phase (deg)        90.8       88.0        86.8        94.3         87.5         >= 60
ota2 gain (dB)          67.3       67.0        71.1        70.5         70.4         >= 60
ota2 transfer (deg)     96.2       90.6        88.5        103.2        89.4         >= 45
ota2 hold (deg)         74.6       73.4        70.1        70.9         74.0         >= 45
settling (%)            0.022      0.018       0.001       0.046        0.025        <= 0.1
pole error (%)          +0.009     -0.005      -0.008      +0.213       -0.196       <= 0.3
offset, nominal (mV)    0.088      0.032       0.124       0.053        0.157        <= 1
comparator ready (ns)   4.84       2.31        1.22        5.92         1.51         <= 50
kickback (mV)           3.0        3.5         4.2         3.1          3.9          --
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
+0.21% and high ones -0.20%, because the kit's corner scales the MIM
compensation pair but not the extracted wiring that it cancels.


12 Noise
========

The noise of the first integrator's transfer in phase 2, where A
transfers, is estimated with integrator1_noise on the extracted integrator1
(signoff sim runs of 2026-12-25 on commit d0ae320), because ngspice has no
periodic noise analysis. Phase 1, where B transfers with Ci1 the other way
round, was not estimated. The figures below are referred to the input and
are the noise that A's transfer leaves on Ci1, against kT/Cs of one 2 pF
sampling capacitor. The model takes packet_noise_uv, the two together, as
the noise of both A's and B's packets. The landed ota1 before the quieter one is given beside them
(runs of 2026-12-23).

======  ==================  =========  ===========  ===============  ===========
Corner  transfer_noise_uv   ktc_uv     noise_ratio  packet_noise_uv  noise_ratio
                                                                     before
======  ==================  =========  ===========  ===============  ===========
tt      63.7                45.5       1.96         78.3             4.86
ss      47.0                41.8       1.26         62.9             3.13
ff      77.9                49.7       2.45         92.4             5.93
======  ==================  =========  ===========  ===============  ===========

The plan budgets the transfer noise at kT/Cs (noise_ratio 1), which stays
out of reach. ota1's folding sinks are low-threshold devices over
res_high_po degeneration, and the input pair and the devices outside the OTA
alone give about 0.97 at tt, a share set by kT over the closed loop's load
rather than by gm. Three recorded attempts and their rows are in the note
'ota1: sampled noise of the first integrator's OTA'. The attempt kept meets
every row on the extracted core and raises the analog power at tt to the
figure of section 5.

The bias cell's res_xhigh_po shows noise only in its two head resistors
(about 0.027 uV across Ci1 at tt). The kit models its body as a behavioural
resistor, which ngspice's .noise treats as silent, so the figures above do
not hold the body's noise.

13 Plots
========

The plots below were drawn by tools/plot_datasheet.py (make plots). The
first shows out1, out2 and the bit over eight periods of modulator_dc at
tt, level 0.5, from the make levels run; out1 alternates between vcm + y1
and vcm - y1 as Ci1 is reversed.

.. image:: plots/modulator_waveforms.png

The second is the DC transfer of the transistor modulator, the signed
density error at the thirteen levels of section 8.

.. image:: plots/density_error.png

The third is the model's spectrum at ss from the sndr row of the CI run of
commit 0b58091 (section 5).

.. image:: plots/model_spectrum_ss.png

The mean spectra of the sine records in section 7 were drawn by
tools/sine_record.py at the end of make sine.
