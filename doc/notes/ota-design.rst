===========================================
OTA: folded-cascode OTAs of the integrators
===========================================

1 Design
========

Both OTAs are single-stage folded cascodes with a pfet_01v8_lvt input pair,
nfet folding sinks, nfet cascodes and a low-voltage cascode pfet mirror that
turns the two folded currents into one output. The pfet diode on ibias sets
the tail, and three small branches derived from it bias the sinks (nbn), the
nfet cascodes (ncn) and the pfet cascodes (ncp). The cascode bias diodes run
in strong inversion, so their gates sit about 0.2 V above the weakly inverted
cascodes. This holds the folding nodes and the mirror drains about 0.2 V from
their rails.

Every current ratio is built from identical fingers (nf), because ratios set
by width alone were far off (see the note 'OTA: current ratios by width').
Each input device is split into repeated instances (four in ota1, three in
ota2) so that every unit draws its own mismatch. ota2 is the earlier ota1
scaled down by four, with the nfet cascode bias diode made of two 15 um
devices in series (see the note 'OTA: ota2 nfet cascode bias'), a mirror of
0.5/1 um devices and a 0.1 pF MIM load on out (see the note 'ota2: phase
margin in integrator 2's hold phase').

The devices were sized from the gm/ID tables of tools/gmid.py. The design
currents of ota1 and the gm/ID that the tables give for them at tt and ss
are listed below.

========  ===========  =======  =================  =====  =====
Device    Role         Current  Size               gm/ID  gm/ID
                       (uA)     (w/l um, nf)       tt     ss
========  ===========  =======  =================  =====  =====
xmref     ibias diode  1.0      4/2, 2             13.0   14.6
xmtail    tail         4.0      16/2, 8            13.0   14.6
xminp/n   input pair   2.0      4 x 18/0.5, 3      20.1   21.9
xmsa/b    sinks        3.5      7/4, 7             13.5   14.2
xmna/b    nfet casc.   1.5      6/2, 1             20.6   22.9
xmpa/b    pfet casc.   1.5      12/2, 2            15.8   17.8
xmma/b    mirror       1.5      8/2, 2             14.3   15.8
========  ===========  =======  =================  =====  =====

The three bias branches draw 0.5 uA each in ota1 and 0.125 uA each in ota2.

2 Ports
=======

The two cells share the port list below.

======  =========  ====================================================
Port    Direction  Function
======  =========  ====================================================
inp     input      non-inverting input, held at vcm
inn     input      inverting input, the integrator's virtual ground
out     output     drives the integrating capacitor
ibias   sink       1.0 uA (ota1) or 0.5 uA (ota2) drawn out of the pin
vdd     supply     1.62 V to 1.98 V
vss     supply     ground
======  =========  ====================================================

The ibias pin sits at a diode drop below vdd.

3 Results
=========

The ota1_ac and ota2_ac testbenches place each OTA in its integrator's
transfer phase and take the reference current from the real bias cell.
ota2_ac also holds integrator2_network in its hold phase, with the
comparator, Cg and the top level's estimates on out2. The gain is the worst
open-loop DC gain over the three output levels, the phase margin is that of
the loop gain (in both phases for ota2), and gm_us is the transconductance
with out shorted to AC ground.

Fed from the bias cell at ss (0.733 uA), ota1 reads as follows (schematic,
signoff sim of ota1_ac at ss).

=======  =======  ======  ======  ======
gain_db  pm_deg   idd_ua  gm_us   fc_mhz
=======  =======  ======  ======  ======
69.0     94       6.9     31.3    1.24
=======  =======  ======  ======  ======

The crossover gives a settling time constant of 128 ns. At ff the bias cell
feeds 1.434 uA, and ota1 draws 13.1 uA (schematic, signoff sim of ota1_ac at
ff), above its budget of 11 uA. ota2_ac at ff with the bias cell reads
3.7 uA for ota2 (schematic, signoff sim of ota2_ac at ff), above its budget
of 3 uA.

Before the benches took the bias cell, they drew a fixed 1.0 uA or 0.5 uA
from ibias with a bench current sink. Those schematic runs of ota1_ac and
ota2_ac show the OTAs at their design currents over the three corners, as
listed below.

=====  ======  =======  ======  ======  ======  ======  =======  =======
Cell   Corner  gain_db  pm_deg  idd_ua  gm_us   fc_mhz  vout_lo  vout_hi
=====  ======  =======  ======  ======  ======  ======  =======  =======
ota1   tt      69.3     88.4    9.24    37.4    1.58    0.550    1.250
ota1   ss      69.0     96.5    9.44    41.1    1.65    0.460    1.160
ota1   ff      68.5     87.0    9.06    32.8    1.52    0.640    1.340
ota2   tt      71.1     84.7    2.58    9.19    1.11    0.600    1.200
ota2   ss      70.6     89.2    2.61    10.0    1.10    0.510    1.110
ota2   ff      70.6     83.8    2.56    8.18    1.11    0.690    1.290
=====  ======  =======  ======  ======  ======  ======  =======  =======

The ota2 rows are of the earlier ota2, with a 2/4 um mirror and no load
capacitor, in the transfer phase alone. With the bias cell, the present
ota2 reads as follows (signoff sim of ota2_ac on commit 1d737cf).

======  =======  ============  ========  ======  ======
Corner  gain_db  pm transfer   pm hold   idd_ua  gm_us
======  =======  ============  ========  ======  ======
tt      70.9     90.5          72.6      2.58    9.18
ss      69.3     99.8          71.7      1.91    7.62
ff      70.6     89.5          72.8      3.68    11.29
======  =======  ============  ========  ======  ======

Its transfer crossover of 0.77 MHz at ss gives a linear settling of its
packet to 1% in about 1 us. With the bench current sink, both benches also
passed at the crossings of ss at 1.62 V and 85 C, ff at 1.62 V and 85 C,
and ff at 1.98 V and -20 C. The lowest gain among them is described in the
note 'OTA: ota1 gain at ss, 1.62 V and 85 C'. The datasheet's crossings
give both OTAs with the bias cell.

With ota1 fed from the bias cell at ss, integrator1_settling reads 0.060%
(see the note 'OTA: integrator1 settling sample time').

4 Caveats
=========

The sampled noise of ota1 in the first integrator's transfer phase is taken
by the bench integrator1_noise; it is 3.1 to 5.9 times the kT/C of the
sampling capacitors, and the note 'ota1: sampled noise of the first
integrator's OTA' gives the figures and a quieter design that was withdrawn.

The OTA currents follow the corner spread of the bias cell, so the supply
currents at ff exceed their budgets as given in section 3.
