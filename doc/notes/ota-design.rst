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
cascodes. This holds the folding nodes at 0.20 V to 0.25 V and the mirror
drains at 0.20 V to 0.29 V below vdd over the three corners.

Every current ratio is built from identical fingers (nf), because a ratio
set by width alone was off by up to 40% (see ota-mirror-ratios.rst).
Each input device is split into repeated instances (four in ota1, three in
ota2) so that every unit draws its own mismatch. ota2 is ota1 scaled down by
four, with the nfet cascode bias diode made of two 15 um devices in series.

The devices were sized from the tables of tools/gmid.py (build/gmid). The
operating points at tt and ss are listed below for ota1.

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

The ibias pin sits at a diode drop below vdd, which is 0.44 V above vss at
ss and 0.99 V at ff for ota1 (0.48 V and 1.02 V for ota2).

3 Results
=========

The figures below come from benches/ota1_ac.sp and benches/ota2_ac.sp with
a 1.0 uA or 0.5 uA bench sink on ibias. The gain is the worst open-loop DC
gain over the three output levels, the phase margin is that of the loop gain
in the transfer phase, and gm_us is the transconductance with out shorted to
AC ground.

=====  ======  =======  ======  ======  ======  ======  =======  ======
Cell   Corner  gain_db  pm_deg  idd_ua  gm_us   fc_mhz  vout_lo  vout_hi
=====  ======  =======  ======  ======  ======  ======  =======  ======
ota1   tt      69.3     88.4    9.24    37.4    1.58    0.550    1.250
ota1   ss      69.0     96.5    9.44    41.1    1.65    0.460    1.160
ota1   ff      68.5     87.0    9.06    32.8    1.52    0.640    1.340
ota2   tt      71.1     84.7    2.58    9.19    1.11    0.600    1.200
ota2   ss      70.6     89.2    2.61    10.0    1.10    0.510    1.110
ota2   ff      70.6     83.8    2.56    8.18    1.11    0.690    1.290
=====  ======  =======  ======  ======  ======  ======  =======  ======

The loop crossover fc_mhz gives a settling time constant of 96 ns for ota1 at
ss. As a unity-gain buffer into 3 pF, ota1 moves 0.55 V within 0.1% in
820 ns to 950 ns, and the slew current is about 3.4 uA. The crossover of ota2
gives a linear settling time of its packet to 1% of about 0.7 us.

The benches also pass at ss 1.62 V 85 C, ff 1.62 V 85 C and ff 1.98 V -20 C.
The lowest gain there is 63.7 dB for ota1 at ss 85 C with out at
vcm - 0.35 V, where the nfet cascode keeps only 0.21 V.

4 Caveats
=========

The input-referred noise of ota1 at tt is 66 nV/sqrt(Hz) at 100 kHz and
288 nV/sqrt(Hz) at 1 kHz. The folding sinks add about as much thermal noise
as the input pair, so the sampled OTA noise is estimated at about 1.5 times
the kT/C noise of the sampling capacitors rather than at most equal to it.
Lowering the sinks' gm/ID would need more than the 0.2 V they have at ss.

With the bias cell in place of the bench sink, the OTA currents follow the
cell's corner spread. Fed with 0.733 uA at ss, ota1 has 31.4 uS and a
crossover of 1.24 MHz (a time constant of 128 ns). integrator1_settling
then reads 0.060% once the reset and sampling effects described in
ota-settling.rst are removed. Fed with 1.434 uA at ff, ota1
draws 13.1 uA and ota2 3.7 uA, above their budgets of 11 uA and 3 uA.
