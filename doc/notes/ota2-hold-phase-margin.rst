===============================================
ota2: phase margin in integrator 2's hold phase
===============================================

1 Finding
=========

ota2 runs in a closed loop in both phases. In phase 1 integrator 2
transfers, and Cin2 and Cd load vg2. In phase 2 it holds. The top plate of
Cin2 and Cd is on vcm, so ota2 closes its loop through Ci2 alone with a
feedback factor near one, and out2 carries only the comparator's input, Cg
while it samples out2, and about 70 fF of estimates (12 fF of integrator 2's
wire, 42 fF of the top-level wire and 14 fF for Ci2's bottom plate).

ota2_ac built only the transfer phase, with bench capacitors for the
network, and read 83.9 deg at worst. With the hold phase added (commit
9d490d3, signoff sim of ota2_ac at tt, ss and ff), the loop crossed over
near 10 MHz and read the margins below against the 45 deg of
ota2_phase_margin.

======  ==============  ===============  ==============
Corner  Hold (deg)      Hold crossover   Transfer (deg)
                        (MHz)
======  ==============  ===============  ==============
tt      39.5            9.7              86.7
ss      39.6            7.4              97.6
ff      40.9            12.1             84.8
======  ==============  ===============  ==============

Without the 14 fF of Ci2's bottom plate, which integrator2 does not
estimate, tt read 36.5 deg. A closed-loop copy of the tt deck, with the
probe shorted and an AC source in series with ota2's inp, showed out2
peaking by 3.0 dB in the hold phase. The comparator decides and kicks out2
at the start of phase 2, where that poor damping matters.

2 Cause
=======

The crossover sat close to the non-dominant poles of ota2. By their gate
area, the two 2/4 um mirror devices put about 0.1 pF on the mirror node
against 4 uS of gm, a pole near 7 MHz. The folding node and the pfet
cascode source on the output side carry some 40 fF against 5 to 8 uS,
poles near 30 MHz by the same estimate. In the transfer phase the load of
Cin2, Cd and Ci2 holds the crossover near 1 MHz, below all of them. The
attempts below bear the estimate out: the short mirror alone gained 15 to
18 deg.

3 Attempts
==========

Each change below was run with signoff sim of ota2_ac at tt, ss and ff on
2026-12-25, on drafts of the bench of commit 9d490d3. The drafts held a
nodeset on the comparator, dropped before the commit, which moved the
margins by at most 0.03 deg. The table gives the hold-phase margin, the worst gain and the
transfer-phase crossover at tt.

=========================================  ==================  =========  ===========
Change                                     Hold margin (deg)   Gain (dB)  Transfer fc
                                           tt / ss / ff        worst      tt (MHz)
=========================================  ==================  =========  ===========
none                                       39.5 / 39.6 / 40.9  69.77      1.16
0.1 pF from out to vss                     55.0 / 53.9 / 54.7  69.77      1.02
0.2 pF from out to vss                     63.8 / 62.4 / 63.0  69.77      0.90
0.3 pF from out to vss                     69.5 / 68.2 / 68.5  69.77      0.81
0.4 pF from out to vss                     73.2 / 72.1 / 72.2  69.77      0.74
mirror 1/2 um                              48.0 / 44.9 / 49.5  69.65      1.17
mirror 0.5/1 um                            57.7 / 54.9 / 59.5  69.26      1.17
mirror 0.5/1, nfet cascodes 1/1 um         61.0 / 55.3 / 65.4  64.32      1.16
mirror 0.5/1, both cascodes 1/1 um         62.0 / 57.1 / 66.2  64.60      1.16
mirror 0.5/1, pfet cascodes 1/1, nfet      62.4 / 60.3 / 64.3  69.47      1.17
cascodes 2/1.5 um
mirror 0.5/1 and 0.1 pF (kept)             72.6 / 71.7 / 72.8  69.26      1.02
=========================================  ==================  =========  ===========

A capacitor alone needs 0.3 pF for about 68 deg and pulls the transfer
crossover down with it. The short mirror alone leaves the ss margin near
55 deg, and shorter nfet cascodes take 5 dB of gain. The short mirror with
one 0.1 pF unit gives the most margin for the least load.

In the run with the shorter nfet cascodes the transfer-phase crossover at
ss was first read at 0.1 Hz, where the bench's DC feedback path closes the
loop. The bench now looks for the crossover above 1 kHz.

4 Fix
=====

The mirror devices xmma and xmmb are 0.5/1 um, the W/L of the 2/4 um
devices that they replace, so their gm/ID stays near 11 (11.3 at tt) and
the mirror drains keep their 0.2 V. Their gate area is 16 times smaller.
xcout, one 0.1 pF unit of cap_mim_m3_1 as in integrator 2's array, loads
out from inside ota2 with its bottom plate on vss. ota2_ac on commit
1d737cf reads as follows (signoff sim, 2026-12-25, schematic).

======  =======  ========  ========  ===========  ===========  ======
Corner  gain_db  Transfer  Hold      Transfer fc  Hold fc      idd_ua
                 (deg)     (deg)     (MHz)        (MHz)
======  =======  ========  ========  ===========  ===========  ======
tt      70.91    90.5      72.6      1.02         6.98         2.58
ss      69.26    99.8      71.7      0.77         5.37         1.91
ff      70.64    89.5      72.8      1.42         9.25         3.68
======  =======  ========  ========  ===========  ===========  ======

The closed-loop copy of the deck shows no peaking of out2 in either phase at
tt, ss or ff. At the five crossings of the datasheet the hold phase reads
70.1 to 74.6 deg, the transfer phase 88.5 to 103.2 deg and the gain 67.0 to
71.1 dB (signoff sim of benches/crossings.toml, same commit). ota2 draws the
same 2.58 uA at tt as before, so the analog power does not move.

The transfer crossover falls from 0.89 to 0.77 MHz at ss. Its time constant
of 0.21 us still fits about nine times into the half period.

The larger load on out2 also lowers the comparator's kickback.
comparator_decision on the same commit reads a kickback of 3.6, 2.6 and
4.7 mV at tt, ss and ff, and clock to ready of 2.18, 5.94 and 1.51 ns, with
no undecided or wrong decision and no hold change.
