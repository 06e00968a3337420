=================================================
ota1: sampled noise of the first integrator's OTA
=================================================

1 Design
========

ota1 keeps its folded-cascode topology, port list and 1 uA bias input. Three
changes lower its thermal noise in the transfer phase. The folding sinks and
their bias units are nfet_01v8_lvt devices of w = 0.5 um and l = 4 um, which
run at gm/ID 9.5 instead of 14. The tail carries 5.5 uA instead of 4 uA, so
the input pair takes more of the sink current. The cascode branches and the
pfet mirror carry 0.75 uA each instead of 1.5 uA, with the cascodes and the
mirror scaled to match. The supply current is unchanged.

The sizes that changed are listed below (design currents with 1 uA on ibias).

=========  ===========  ===========================  ===============================
Device     Role         Before                       After
=========  ===========  ===========================  ===============================
xmtail     tail         16/2, nf 8, 4 uA             22/2, nf 11, 5.5 uA
xmsa/b     sinks        nfet_01v8 7/4, nf 7, gm/ID   nfet_01v8_lvt 3.5/4, nf 7,
                        14                           gm/ID 9.5
xmbn       sink bias    nfet_01v8 1/4                nfet_01v8_lvt 0.5/4
xmcsnk     ncp sink     nfet_01v8 1/4                nfet_01v8_lvt 0.5/4
xmna/b     nfet casc.   6/2, 1.5 uA                  3/2, 0.75 uA
xmpa/b     pfet casc.   12/2, nf 2, 1.5 uA           6/2, nf 1, 0.75 uA
xmma/b     mirror       8/2, nf 2, 1.5 uA            3/2, nf 1, 0.75 uA
=========  ===========  ===========================  ===============================

The input pair, the ibias diode and the cascode bias diodes are unchanged.
In the layout the tail row is wider, so the ncp diode (xmcp) moved into the
mirror row, where its gate meets the ncp track directly.

2 Finding
=========

The testbench integrator1_noise holds the first integrator in phase 2 with
the bias cell, the sampler and the feedback network in place, integrates the
noise across Ci1 from 64 kHz to 10 GHz and refers it to the input through
Ci1/Cs = 7. The figure noise_ratio compares that noise with kT/Cs of the
2 pF sampling capacitor in power, and the budget of the plan is
noise_ratio <= 1. The schematic read as follows before the change
(signoff sim of integrator1_noise at the project corners).

======  =================  ======  ===========
Corner  transfer_noise_uv  ktc_uv  noise_ratio
======  =================  ======  ===========
tt      98.9               45.5    4.73
ss      73.5               41.8    3.09
ff      119.1              49.7    5.74
======  =================  ======  ===========

The per-device summary of the noise analysis put the folding sinks far ahead
of the input pair. The reason is the kit's nfet_01v8 model, whose thermal
drain noise is 2.1 to 2.5 times 4kT gm in saturation. A .noise run of single
devices at 1 MHz (tt, 27 C, near 0.5 uA for the nfets and 0.8 uA for the
pfet) gives the noise current per unit drain current shown below.

===================  ========  =====  ===============
Device               w/l (um)  gm/ID  S_id / (4kT ID)
===================  ========  =====  ===============
nfet_01v8            1/4       13.5   31.7
nfet_01v8            0.5/4     9.6    23.3
nfet_01v8_lvt        0.5/4     9.6    16.7
pfet_01v8_lvt        6/0.5     16.4   10.1
===================  ========  =====  ===============

With 3.5 uA in each sink against 2 uA in each half of the input pair, the
sinks put out about five times the noise power of the pair.

3 Results
=========

The noise after the change is listed below (schematic, signoff sim of
integrator1_noise).

======  =================  ======  ===========  ===========
Corner  transfer_noise_uv  ktc_uv  noise_ratio  Before
======  =================  ======  ===========  ===========
tt      68.6               45.5    2.27         4.73
ss      50.9               41.8    1.48         3.09
ff      83.6               49.7    2.83         5.74
======  =================  ======  ===========  ===========

ota1_ac reads as follows on the schematic at the three corners and at five
crossings. The crossings are ss at 1.62 V and 85 C (ss_hot_low), ff at
1.62 V and 85 C (ff_hot_low), ff at 1.98 V and -20 C (ff_cold_high), ss at
1.62 V and -20 C with low passives (ss_passive_low) and ff at 1.98 V and
85 C with high passives (ff_passive_high). The thinnest gain is at
ss_hot_low with out at vcm - 0.35 V.

===============  =======  ======  ======  =======  ======  ======
Corner           gain_db  pm_deg  idd_ua  gain_db  pm_deg  idd_ua
                 after    after   after   before   before  before
===============  =======  ======  ======  =======  ======  ======
tt               68.1     87.6    9.15    69.3     88.4    9.23
ss               67.7     94.6    6.81    69.0     94.3    6.91
ff               67.9     86.3    13.03   68.8     87.3    13.08
ss_hot_low       61.0     91.4    11.01   61.7     91.5    11.16
ff_hot_low       62.7     87.5    10.50   63.3     88.3    10.54
ff_cold_high     69.2     85.7    7.68    69.6     87.1    7.72
ss_passive_low   67.8     95.5    9.82    68.9     95.2    9.96
ff_passive_high  67.7     86.9    9.01    68.5     87.8    9.04
===============  =======  ======  ======  =======  ======  ======

integrator1_settling reads 0.034% at ss against 0.061% before (schematic,
signoff/modulator.toml). The redrawn cell passes DRC with no violation and
LVS with 24 devices and 6 ports matched.

4 Limits
========

The budget of noise_ratio <= 1 is out of reach with a folded cascode at this
current and load. The split of the noise power after the change is shown
below as parts of noise_ratio (per-device summary of integrator1_noise).

======  ==========  =====  ======  ==========  ============  =====
Corner  Input pair  Sinks  Mirror  Other OTA   Outside OTA   Total
======  ==========  =====  ======  ==========  ============  =====
tt      0.51        0.97   0.20    0.13        0.46          2.27
ss      0.28        0.60   0.12    0.04        0.43          1.48
ff      0.68        1.13   0.24    0.21        0.56          2.83
======  ==========  =====  ======  ==========  ============  =====

The input pair and the devices outside the OTA (sampler, feedback switches,
bias cell, next-stage switch) alone give 0.97 at tt and 1.24 at ff. Their
share is set by kT over the load seen by the closed loop, not by gm, so only
a narrower noise bandwidth lowers it. A 0.8 pF MIM from out to vss took
noise_ratio to 1.97 (tt), 1.37 (ss) and 2.39 (ff) and integrator1_settling
to 0.050% at ss. A 1.15 pF load, tried with a 2 um mirror, gave 1.83, 1.31
and 2.20 with 0.092%, too close to the settling limit. No load capacitor is drawn, because the cell has
no free metal3 area large enough for 0.8 pF and the settling margin is better
kept for the extracted parent.

The sinks cannot go below gm/ID 9.5. At ss, 1.62 V, 85 C the folding node
sits 35 mV above the sinks' saturation voltage with out at vcm - 0.35 V.
Narrower sinks (w = 0.42 um) or a folding node raised by a longer ncn diode
dropped the gain at that crossing to between 57.1 dB and 59.9 dB. More
current in the pair at the same split changes little, because the pair's
own share does not depend on its gm.

5 Cascode branch current
========================

With 6 uA in the tail and 0.5 uA in each cascode branch, integrator1_settling
read 0.47% at ss (schematic). The bias cell feeds 0.733 uA at ss, so each
branch then carries about 0.37 uA, and its slow recovery after the reversal
step is the likely cause. No run has separated it further. The tail was set
to 5.5 uA, which leaves 0.75 uA in each branch, and the bench then read
0.034%.

Withdrawn
=========

On the drawn first integrator the quieter ota1 did not settle at ss. With
the bias cell's current, 27% low at ss, its 0.6 uA cascode branches slewed
too slowly through the reversal steps, and integrator1_settling read 0.157%
against the 0.1% limit (CI run of 2026-12-23, extracted integrator1). More
bias current (1.5 uA) or a smaller tail settled it (0.048% and 0.081%) but
took the gain at ss and ff, 1.62 V, 85 C to 49.8 dB and 59.1 dB. The earlier
ota1 reads 0.084% at ss on the same drawn core with gain of at least 61.7 dB
at every crossing, so it is kept, and its noise ratio of 4.86 (tt), 3.13 (ss)
and 5.93 (ff) stays open in signoff/pending (signoff sim runs of
2026-12-23, extracted integrator1).
