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
