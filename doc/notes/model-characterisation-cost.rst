=========================================
Model characterisation: CPU cost
=========================================

1 Cost by deck
==============

Every model row characterises the blocks at its corner and sample before
it runs sd2_model.sv. The characterisation runs six ngspice decks through
$SIGNOFF_HEADER and $SIGNOFF_NETLIST, and the real-number model itself takes
about 5 CPU-seconds. The following table gives the CPU time (user + sys) of
each deck, rerun one at a time by /usr/bin/time from the decks of
``signoff sim signoff/modulator.toml model_sine --corner C --samples 0 -j 1
--out build/helper_model/C_before`` on the commit 96b8057. The machine ran
other simulations at a load of 20 to 27 on 8 cores throughout, and repeated
runs of one deck differed by up to 10%.

=====================  =========  =========
Deck                   tt (s)     ss (s)
=====================  =========  =========
integrator1_model      265.3      258.5
integrator1_settling   71.6       86.0
comparator_blocks      13.8       11.8
ota1_blocks            1.7        2.4
ota2_blocks            0.9        1.2
integrator1_noise      0.7        0.8
Sum of the decks       353.9      360.7
Whole model_sine       338.4      355.3
=====================  =========  =========

The last row is the whole signoff sim command, characterisation and model
together. The packet and pole deck is three quarters of the cost. Starting
ngspice, loading the kit's models and expanding the netlist takes about
0.8 s of each deck, so merging decks into one process would save under 3 s.

2 What changed
==============

Two changes leave every parameter and every figure bit for bit as before.
The packet and pole run now stops at its last reading, 43.5 periods rather
than 44.25 (1.7% of its simulated time), and each comparator probe stops at
450 ns rather than 500 ns, 43 ns after the last reading of q. The table
below compares the reference runs with ``... --out
build/helper_model/C_strict``.

=======================  ===================  ===================
Figure                   tt before / after    ss before / after
=======================  ===================  ===================
sndr_db                  81.556 / 81.556      82.875 / 82.875
snr_db                   81.908 / 81.908      83.347 / 83.347
thd_db                   -87.581 / -87.581    -88.797 / -88.797
hd2_dbc                  -95.809 / -95.809    -94.923 / -94.923
Whole model_sine (s)     338.4 / 347.7        355.3 / 343.2
=======================  ===================  ===================

The parameter files are identical at tt and ss, and at ff, where the
characterisation of commit 96b8057 and the present one were run against the
same ff header and netlist by a script outside the repository. The model's
DC densities at -0.5, 0 and +0.5 are therefore unchanged at every corner.
The saving, about 2%, is below the spread of CPU time on the loaded machine.
Rerun one at a time, the shortened packet and pole deck at ss took 275.0 s
and the comparator deck 13.7 s (decks of ``--out
build/helper_model/ss_after2``, which are the same decks), against 258.5 s
and 11.8 s before, and the two ff characterisations took 356.1 s and
325.4 s.

3 Cheaper settings measured
===========================

Larger savings were measured, but each moves some parameter, and the
model's figures move with any change of a packet term. Perturbing
step_a0_c0 alone by 1e-9 of its value moved sndr_db at ss from 82.875 to
82.725 dB, and by 1e-7 to 82.130 dB. Ten noise seeds of the reference
parameters at ss gave sndr_db from 81.19 to 83.22 dB (standard deviation
0.57 dB) and hd2_dbc with a standard deviation of 0.60 dB. A bound of
0.1 dB on one run is therefore met only by parameters that do not change.

The settings below were measured at tt on copies of the reference decks
(CPU time of the packet and pole deck, 265.3 s at reltol = 1e-5 with Sparse).

========================================  ==========  ====================================
Setting                                   CPU (s)     Effect
========================================  ==========  ====================================
reltol = 1e-4                             138         packet offsets up to 77 uV off
reltol = 1e-5, trtol = 70                 157         as reltol = 1e-4
reltol = 1e-3                             38          packet offsets up to 47 uV off
KLU, reltol = 1e-5                        218         packet offsets within 2.3 uV
packets alone, KLU                        122         as the line above
pole alone, reltol = 1e-3, KLU            16          pole error 8e-6 off (ss: 1.4%)
pole alone, reltol = 1e-4, KLU            65          pole error 1.3e-6 off (ss: 0.1%)
packets from period 1, KLU                106         offsets within 1.8 uV of period 4
========================================  ==========  ====================================

The settling deck spends about half of both its runs in the reset before
the first transfer. Releasing reset a quarter into period 1 rather than
period 4 (the transfers and the stop moved by three periods) cut it from
68.9 s to 43.0 s at tt and from 86.0 s to 53.2 s at ss. The residue moved
by 0.1% (linear) and 0.9% (cubic) at ss, and by 1e-6 at tt, where it is
below a microvolt. KLU took another tenth off and moved the linear term by
8e-11.

Packets alone at reltol = 1e-5 with KLU, the pole alone at the default
tolerance with KLU, and the short-reset settling deck with KLU brought the
characterisation at ss to 202.5 s (``--out build/helper_model/ss_after1``),
43% less. sndr_db read 82.577 dB and hd2_dbc -94.483 dBc, 0.30 dB and
0.44 dB from the reference. The short-reset settling deck alone kept every
figure at ss, within 0.001 dB, but moved sndr_db at tt by 0.11 dB and thd_db by 0.27 dB
(``--out build/helper_model/C_after2``). None of these is in the decks.

4 Offset bench
==============

integrator1_offset runs twice from reset in one ngspice process, 18.9 CPU-s
for a mismatch sample at tt (ngspice by hand on the deck of ``signoff sim
signoff/modulator.toml integrator1_offset --corner tt --samples 2 -j 1
--out build/helper_model/offset_tt_samples``). The following table splits
that time.

==================================================  ==========
Part                                                CPU (s)
==================================================  ==========
start, kit models, mismatch expansion, parsing      0.8
first operating point                               0.3
alterparam, reset (a second expansion), second op   1.0
two transients of 26.5 us                           16.8
==================================================  ==========

The expansion and parsing are of the header that signoff writes for each
sample, and the mismatch draw is made per run, so they stay. The second
expansion can be avoided by altering the PWL vectors of vq and vqb in place
of alterparam and reset. That gave bit-identical waveforms at tt without
mismatch and saved about 0.25 s a run, under half a CPU-minute over the
90 runs of the offset row, at the cost of transition times written as numbers in the control
block, so the bench is unchanged. The first 4.5 periods of both runs are
identical and are two thirds of each transient, but ngspice can't continue
a transient from a saved state.

5 Split packet and pole decks
=============================

The split of section 3 was characterised at tt, ss and ff on 2026-12-24 and
rejected. The packets ran alone at reltol = 1e-5 with KLU and the pole alone
at reltol = 1e-4 with KLU, as two decks from the one template, with the
packet schedule and read points kept and the pole started at period 4. The
settling deck was unchanged.

A single model run can't judge a change of parameters, because the 1-bit
loop is chaotic. The figures were therefore taken from 500 fixed noise seeds
(1 to 500) of each parameter file by ``tools/model_draws.py``. The sine
figures are those of the mean power spectrum and the DC densities are the
means of the draws. The standard error of each difference is a paired
jackknife over the seeds for the sine figures and the standard error of the
per-seed differences for the densities. The standard deviation of a single
draw's sndr_db was 0.46 dB at ss and 0.43 dB at tt.

The parameters were characterised by hand with ``bench.characterise()`` on
copies of the model_agreement folders of the CI run of commit 5a348a3 (its
header.spice and cells.spice, and the .spiceinit of that run). The
reference characterisation at ss with the present code reproduced that
run's model_parameters.txt exactly. The following table compares the
reference parameters with the split. Densities are given as differences in
percent of full scale (100 d / 2).

=====================  ===========  ===========  ==============  ==========
Figure                 Reference    Split        Difference      Std. error
=====================  ===========  ===========  ==============  ==========
sndr_db, ss            82.416       82.410       -0.006          0.029
hd2_dbc, ss            -94.795      -94.643      +0.152          0.024
sndr_db, tt            81.907       81.843       -0.064          0.025
hd2_dbc, tt            -96.492      -97.102      -0.611          0.030
density -0.5, tt       -0.5034185   -0.5034100   +0.00042%       0.00006%
density 0, tt          -0.0003515   -0.0003460   +0.00027%       0.00005%
density +0.5, tt       +0.5026968   +0.5026978   +0.00005%       0.00005%
density -0.5, ss       -0.5004901   -0.5004915   -0.00007%       0.00002%
density 0, ss          +0.0003382   +0.0003383   +0.00001%       0.00001%
density +0.5, ss       +0.5012240   +0.5012251   +0.00005%       0.00005%
density -0.5, ff       -0.5057232   -0.5057418   -0.00093%       0.00006%
density 0, ff          -0.0003071   -0.0003260   -0.00094%       0.00008%
density +0.5, ff       +0.5050817   +0.5050758   -0.00029%       0.00006%
=====================  ===========  ===========  ==============  ==========

Every density is within 0.005% of full scale and both sndr_db figures are
within 0.1 dB, but hd2_dbc moved by 0.15 dB at ss and 0.61 dB at tt, 6 and
20 standard errors, against a bound of 0.1 dB. The packet offsets moved by
up to 2.3 uV at tt and 5.7 uV at ff, and the c2 and c3 terms by up to
2e-4 at ff. The split is therefore not in the decks.

The CPU time (user + sys) of the whole characterisation was measured by
/usr/bin/time, one deck at a time on one core, as run_decks does below four
CPUs. It is given in the following table.

======  ===============  ===========
Corner  Reference (s)    Split (s)
======  ===============  ===========
tt      330.3            264.1
ss      366.7            248.9
ff      352.2            257.1
======  ===============  ===========

The split saved 20% to 32%. The looser pole (reltol = 1e-3) was not tried,
because the split already fails at reltol = 1e-4. Whether the packet deck or
the pole deck moves hd2_dbc was not measured.

6 Split decks taken
===================

The plan bounds a cheaper characterisation by its effect on the model,
judged on the mean of fixed noise draws: sndr_db at ss by less than 0.1 dB,
hd2_dbc by less than 1 dB on each of the hd2 row's ten mismatch samples,
and every DC density by less than 0.005% of full scale. Under these bounds
the first integrator's characterisation now runs four decks side by side.

===========================  ==============================================
Deck                         Settings
===========================  ==============================================
integrator1_packets          the packets of the old combined deck, stopping
                             at the last packet reading, reltol = 1e-5 with
                             the default solver
integrator1_pole             the two pole trajectories from period 4,
                             reltol = 1e-3 with KLU
integrator1_settling         the model's own copy of the settling bench,
                             reset released a quarter into period 1 rather
                             than period 4, KLU (model/decks)
integrator1_noise            unchanged
===========================  ==============================================

The packet deck reproduces the packet terms of the combined deck to every
printed digit at all thirteen conditions of the comparison (tt, ss and ff
without mismatch, and the ten samples at tt), because ngspice takes the same
steps until the last packet reading. With KLU the packets ran 10% faster,
but their second-order terms moved by a few microvolts, and hd2_dbc moved
by -1.31 dB (standard error 0.08 dB) on sample 1, +0.86 dB on sample 2,
+0.73 dB on sample 5 and -0.56 dB at tt without mismatch, so KLU stays out
of the packet deck. A parameter file with the old packet terms and the new
pole and settling terms read within 0.03 dB of the old one on sample 1.

The comparison was made on 2026-12-24. The reference parameters came from
``signoff sim signoff/modulator.toml model_sine --corner tt,ss,ff --samples
0`` and ``... --corner tt --samples 10`` on the decks of commit 58e2a10, and
the new ones from the same commands on the split decks. The pole at
reltol = 1e-3 was run from the new pole decks of those folders. The figures
were drawn by ``tools/model_draws.py NEW --against OLD`` on the same seeds,
200 seeds for the nominal corners and 50 for the samples. The differences
(new less old) are listed below with their paired standard errors.

=====================  ===========  ===========  =========================
Figure                 New          Difference   Standard error
=====================  ===========  ===========  =========================
sndr_db, ss            82.448       +0.088       0.046
hd2_dbc, ss            -94.714      +0.022       0.039
density -0.5, tt                    -0.00061%    0.00009%
density +0.5, tt                    +0.00055%    0.00009%
density -0.5, ss                    -0.00103%    0.00009%
density +0.5, ss                    +0.00123%    0.00010%
density -0.5, ff                    -0.00119%    0.00011%
density +0.5, ff                    +0.00090%    0.00012%
=====================  ===========  ===========  =========================

The densities at level 0 did not move. The reltol = 1e-4 pole of the first
split read sndr_db at ss +0.012 dB (0.046 dB) from the reference; the
looser pole moved pole_error by at most 2.2e-5 per period (ss) and took
the rest of the 0.088 dB. hd2_dbc on the hd2 row's samples at tt is listed
below.

======  ===========  ===========  ===============
Sample  New (dBc)    Difference   Standard error
======  ===========  ===========  ===============
1       -98.09       +0.02        0.11
2       -96.10       -0.03        0.08
3       -95.19       +0.02        0.07
4       -95.33       -0.17        0.09
5       -96.51       -0.10        0.10
6       -95.77       -0.04        0.06
7       -96.64       +0.21        0.10
8       -96.10       +0.11        0.10
9       -97.79       -0.09        0.12
10      -97.17       +0.01        0.09
======  ===========  ===========  ===============

Every figure is inside its bound. The CPU time of the decks, sampled from
/proc while the thirteen characterisations ran on a loaded machine, was
150 to 165 s for the packet deck, 50 to 57 s for the short-reset settling
deck and 13 to 16 s for the comparator deck. The pole deck took 60 to 85 s
at reltol = 1e-4 and 18 to 20 s at 1e-3 (run alone). The whole
characterisation came to about 300 s at reltol = 1e-4 on that machine, and
about 245 s with the looser pole, against 330 to 367 s for the combined
deck in section 1.
