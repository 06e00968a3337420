=================================================
ota1: sampled noise of the first integrator's OTA
=================================================

1 Design
========

ota1 keeps its folded-cascode topology, port list and 1 uA bias input, and
its cell outline and port positions, so integrator1 places it unchanged.
Three changes lower its thermal noise in the transfer phase. The folding
sinks are ten nfet_01v8_lvt units a side, each 0.42/1.5 um at 0.5 uA, and
both sides stand on a res_high_po of about 11 kOhm (50 mV), which cuts the
drain noise current of the sink transistors by 1 + gm R, about 1.7. The tail
carries 7.5 uA instead of 4 uA, so the input pair takes most of the sink
current. The cascode branches carry about 1 uA, with the cascodes and the
mirror scaled to match. The sink bias diode is four units fed with 2 uA, and
it and xmcsnk stand on two resistor units in series, so that every unit sees
the same drop. ota1 draws 13.45 uA at tt against 9.23 uA before.

The sizes that changed are listed below (design currents with 1 uA on ibias).

======  ============  ===========================  ===============================
Device  Role          Before                       After
======  ============  ===========================  ===============================
xmtail  tail          16/2, nf 8, 4 uA             30/2, nf 15, 7.5 uA
xmbsrc  sink bias     2/2, 0.5 uA                  8/2, nf 4, 2 uA
xmbn    sink bias     nfet_01v8 1/4                4 x nfet_01v8_lvt 0.42/1.5
xmcsnk  ncp sink      nfet_01v8 1/4                nfet_01v8_lvt 0.42/1.5
xmsa/b  sinks         nfet_01v8 7/4, nf 7, gm/ID   10 x nfet_01v8_lvt 0.42/1.5,
                      14                           gm/ID 13, degenerated
xrsa/b  sink res.     none                         res_high_po_0p35, l = 10
xrb1/2  bias res.     none                         2 x res_high_po_0p35, l = 10
xmna/b  nfet casc.    6/2, 1.5 uA                  4/2, 1 uA
xmpa/b  pfet casc.    12/2, nf 2, 1.5 uA           8/2, nf 2, 1 uA
xmma/b  mirror        8/2, nf 2, 1.5 uA            2/2, 1 uA
======  ============  ===========================  ===============================

The input pair, the ibias diode and the cascode bias diodes are unchanged.
Every sink and bias unit is an instance of its own in the schematic (see
section 6). In the layout the sink rows hold twelve slots at 2.4 um with a
dummy at each end, and four tracks on each side of the rows carry folda,
foldb and the two source nets. Seven tail fingers stay in the bias row and
two quarters of four sit at the ends of the mirror row. The resistors form
one column beside the input pair with a dummy at each end.

2 Finding
=========

The testbench integrator1_noise holds the first integrator in phase 2 with
the bias cell, the sampler and the feedback network in place, integrates the
noise across Ci1 from 64 kHz to 10 GHz and refers it to the input through
Ci1/Cs = 7. The figure noise_ratio compares that noise with kT/Cs of the
2 pF sampling capacitor in power, and the budget of the plan is
noise_ratio <= 1. Before the change the per-device summary of the noise
analysis put the folding sinks far ahead of the input pair. The reason is
the kit's nfet_01v8 model, whose thermal drain noise is 2.1 to 2.5 times
4kT gm in saturation. A .noise run of single devices at 1 MHz (tt, 27 C,
near 0.5 uA for the nfets and 0.8 uA for the pfet) gives the noise current
per unit drain current shown below.

===================  ========  =====  ===============
Device               w/l (um)  gm/ID  S_id / (4kT ID)
===================  ========  =====  ===============
nfet_01v8            1/4       13.5   31.7
nfet_01v8            0.5/4     9.6    23.3
nfet_01v8_lvt        0.5/4     9.6    16.7
pfet_01v8_lvt        6/0.5     16.4   10.1
===================  ========  =====  ===============

With 3.5 uA in each sink against 2 uA in each half of the input pair, the
sinks put out about five times the noise power of the pair. A resistor R
under a sink adds 4kT/R, which at a drop of 50 mV is 20 in the units of the
table, and with source degeneration the sink puts out
(S_id + 4kT/R (gm R)^2) / (1 + gm R)^2.

3 Results
=========

Every figure of this section comes from the extracted ota1 and integrator1,
in runs of 2026-12-25 listed at the end of the section. The noise is listed
below.

======  =================  ======  ===========  ===========
Corner  transfer_noise_uv  ktc_uv  noise_ratio  Before
======  =================  ======  ===========  ===========
tt      63.7               45.5    1.96         4.86
ss      47.0               41.8    1.26         3.13
ff      77.9               49.7    2.45         5.93
======  =================  ======  ===========  ===========

ota1_ac reads as follows at the three corners and at five crossings. The
crossings are ss at 1.62 V and 85 C (ss_hot_low), ff at 1.62 V and 85 C
(ff_hot_low), ff at 1.98 V and -20 C (ff_cold_high), ss at 1.62 V and -20 C
with low passives (ss_passive_low) and ff at 1.98 V and 85 C with high
passives (ff_passive_high). The thinnest gain is at ff_hot_low and
ss_hot_low with out at vcm - 0.35 V.

===============  =======  ======  ======  =======  ======  ======
Corner           gain_db  pm_deg  idd_ua  gain_db  pm_deg  idd_ua
                                          before   before  before
===============  =======  ======  ======  =======  ======  ======
tt               67.3     87.9    13.45   69.3     87.9    9.23
ss               68.0     96.2    9.75    69.5     93.5    6.70
ff               66.3     86.6    19.50   68.5     86.9    13.36
ss_hot_low       61.1     92.2    15.89
ff_hot_low       61.0     88.2    15.68
ff_cold_high     66.4     86.5    11.58
ss_passive_low   68.1     97.1    14.09
ff_passive_high  65.3     87.5    13.51
===============  =======  ======  ======  =======  ======  ======

The other rows of the first integrator read as follows.

=========================  =========================  ===============  ==========
Row                        Bench                      After            Before
=========================  =========================  ===============  ==========
settling, ss               integrator1_settling,      0.045%           0.084%
                           modulator.toml
settling, drawn core, ss   integrator1_settling,      0.014%           0.041%
                           integrator1.toml
offset, 30 samples         integrator1_offset         0.412 mV (ff,    0.349 mV
                                                      sample 2)        (ff)
pole error                 integrator1_pole           0.193% (ff)      0.195% (ff)
analog power, tt           modulator_dc, level 0.25   32.34 uW         24.71 uW (0.5)
=========================  =========================  ===============  ==========

The offset reads at most 0.242 mV at tt and 0.119 mV at ss. The estimate of
analog power from idd_ua was 24.7 + (13.45 - 9.23) x 1.8 V = 32.3 uW. The
run of modulator_dc read 32.34 uW, a density error of 0.050% and no lost or
wrong packet. signoff run signoff/integrator1.toml passes with DRC, LVS, its
settling row and both faults.

The runs that made these figures are listed below.

==================================  =================================================
Figures                             Command
==================================  =================================================
noise                               signoff sim signoff/modulator.toml
                                    integrator1_noise --corner tt,ss,ff
gain, phase margin, idd             signoff sim signoff/modulator.toml ota1_ac
                                    --corner tt,ss,ff
crossings                           signoff sim benches/crossings.toml ota1_ac
                                    --corner ss_hot_low,ff_hot_low,ff_cold_high,
                                    ss_passive_low,ff_passive_high
settling                            signoff sim signoff/modulator.toml
                                    integrator1_settling --corner ss
settling of the drawn core          signoff run signoff/integrator1.toml
offset                              signoff sim signoff/modulator.toml
                                    integrator1_offset --corner tt,ss,ff --samples 30
pole                                signoff sim signoff/modulator.toml
                                    integrator1_pole --corner tt,ss,ff
analog power                        signoff sim signoff/modulator.toml modulator_dc
                                    --corner tt --at level=0.25
==================================  =================================================

The figures before the change come from the same commands on the landed
ota1 (2026-12-25), except the offset, the pole and the power, which are
those of the datasheet.

4 Attempts
==========

Three designs were drawn and measured on the extracted core, each with DRC
and LVS clean and the outline and port positions of the landed cell. They
are summarized below (noise_ratio at tt, ss and ff, settling of
signoff/modulator.toml at ss, and the worst gain and phase margin over the
corners and crossings of section 3).

=======  =================  ================  ========  =========  ======  =======  ========
Attempt  Change             noise_ratio       Settling  Gain (dB)  PM      idd_ua   Result
                                                                   (deg)   tt
=======  =================  ================  ========  =========  ======  =======  ========
1        8 uA tail, 10      2.34, 1.44, 2.96  0.046%    61.2       85.0    12.00    rejected
         sink units, one
         bias unit
2        7.5 uA tail, four  2.39, 1.50, 3.01  0.052%    60.8       86.2    13.45    met
         bias units
3        attempt 2 with     1.96, 1.26, 2.45  0.045%    61.0       86.5    13.45    kept
         degenerated sinks
=======  =================  ================  ========  =========  ======  =======  ========

Gain and phase margin of each attempt at the three corners and at the
thinnest crossing are listed below.

==========  ===========  ===========  ===========
Corner      Attempt 1    Attempt 2    Attempt 3
            dB / deg     dB / deg     dB / deg
==========  ===========  ===========  ===========
tt          68.4 / 86.6  67.5 / 87.7  67.3 / 87.9
ss          68.7 / 95.2  67.9 / 96.1  68.0 / 96.2
ff          67.8 / 85.3  66.8 / 86.4  66.3 / 86.6
ss_hot_low  61.2 / 91.2  60.8 / 92.1  61.1 / 92.2
ff_hot_low  62.6 / 87.1  61.6 / 88.1  61.0 / 88.2
==========  ===========  ===========  ===========

4.1 Attempt 1
-------------

The tail was 16 fingers (8 uA), the sinks ten nfet_01v8_lvt units of
0.42/2.95 um a side at gm/ID 10, and the sink bias diode and xmcsnk single
units of the same size fed with 0.5 uA. The cascodes and the mirror were
those of section 1. The settling of the drawn core alone read 0.013% and
the pole error 0.205% (ff). The estimate of analog power was
24.7 + (12.00 - 9.23) x 1.8 V = 29.7 uW. The offset row failed: at ss, 3
of the 30 samples gave no value, because out1 moved by -83, 50 and 95 mV
where the bench expects 114 mV from the reference packets (tt and ff read
at most 0.252 mV and 0.408 mV). The cause is described in section 5. The
figures come from the commands of section 3 on 2026-12-25.

4.2 Attempt 2
-------------

The tail was cut to 15 fingers (7.5 uA) and the sink bias diode made four
units fed with 2 uA, with the sinks of attempt 1. Every row held. The
settling of the drawn core alone read 0.013%, the offset at most 0.354 mV
(ff, sample 22), 0.234 mV (tt) and 0.102 mV (ss), and the pole error 0.194%
(ff). The estimate of analog power was 32.3 uW. It was committed as a design
that meets every row (runs of section 3, 2026-12-25).

4.3 Attempt 3
-------------

Attempt 2 with shorter sink units (0.42/1.5 um) over the degeneration
resistors of section 1. It meets every row with the lowest noise of the
three and the same supply current as attempt 2, so it is kept. The figures
are those of section 3. The sink resistors add noise of their own (0.25 of
noise_ratio at tt), but less than they take from the transistors.

5 Cascode branch current and mismatch
=====================================

With 10 units in each sink against 8 tail fingers for the pair, the cascode
branches of attempt 1 carried only about a sixth of the sink current, 0.8 uA
at tt and 0.55 uA at ss. The sink current follows the single bias unit, and
an nfet_01v8_lvt of 0.42/2.95 um has a threshold sigma of 4.9 mV (5.456 mV
um over the root of its area), which at gm/ID 10 to 12 moves the sink
current by 5 to 6% and the branch current by some 40% of itself for one
sigma. The single pfet finger of xmbsrc adds about 4%. In the samples that
failed, a branch fell to nearly zero and the integrator stopped integrating.
Four bias units halve both terms, and a tail of 7.5 uA lifts the branches to
a fifth of the sink current. Attempts 2 and 3 then pass all 90 offset
samples.

The branch current also sets the settling at ss. The ss deck of
integrator1_settling, run in ngspice on the landed extraction with the drawn
devices of ota1 replaced by schematic ones and the sinks written as one
instance a side (2026-12-25), read 0.19% for a 16-finger tail over nine
0.5/4 um sink units a side (0.5 uA branches) and 0.042% over ten (1 uA
branches).

6 Schematic and drawn figures at the corners
============================================

The kit shifts the threshold of a device at the ss and ff corners by an
amount that depends on the instance's w, which is the total width of all its
fingers. A sink written as one instance of nf = 7 gets the shift of a 3.5 um
device, while its bias unit and every drawn finger get that of a 0.5 um one,
so at ss the schematic sinks carried more current than the drawn ones. This
accounts for about half of the gap between the schematic and drawn settling
of the earlier quieter ota1 (section 8), 0.034% against 0.157%. With today's
integrator1, its drawn core reads 0.156% at ss (signoff sim of
integrator1_settling, 2026-12-25, its schematic and layout of commit ea9b61c
in a copy of the project), and the same deck run in ngspice with its OTA
devices replaced by the schematic ones reads 0.091%. The sinks and bias
units of ota1 are therefore one instance a unit, as the input pair already
was.

7 Limits
========

The budget of noise_ratio <= 1 is out of reach with a folded cascode at this
current and load. The split of the noise power of the kept design is shown
below as parts of noise_ratio (per-device summary of integrator1_noise on
the schematic, which reads 1.91, 1.24 and 2.39).

======  ==========  ===========  =========  ======  =========  ===========  =====
Corner  Input pair  Sink         Sink       Mirror  Other OTA  Outside OTA  Total
                    transistors  resistors
======  ==========  ===========  =========  ======  =========  ===========  =====
tt      0.49        0.40         0.25       0.18    0.12       0.48         1.91
ss      0.25        0.24         0.14       0.10    0.04       0.47         1.24
ff      0.66        0.46         0.29       0.23    0.19       0.55         2.39
======  ==========  ===========  =========  ======  =========  ===========  =====

The input pair and the devices outside the OTA (sampler, feedback switches,
bias cell, next-stage switch) alone give 0.97 at tt and 1.21 at ff. Their
share is set by kT over the load seen by the closed loop, not by gm, so only
a narrower noise bandwidth lowers it. A larger resistor lowers the sinks'
part further but takes the headroom of the sinks at 85 C and 1.62 V: with
l = 12 the gain at ff_hot_low fell to 60.2 dB (schematic), and with the
attempt-2 sinks of 0.42/2.95 um over 10 kOhm to 57.7 dB. Of the 11 uW of
the power limit that were unused, 3.7 uW remain.

8 Earlier design
================

An earlier quieter ota1 used nfet_01v8_lvt folding sinks of 7 x 0.5/4 um in
one instance each side at gm/ID 9.5, a 5.5 uA tail and 0.75 uA cascode
branches, at the old supply current. Its schematic read a noise_ratio of
2.27 (tt), 1.48 (ss) and 2.83 (ff) and settled to 0.034% at ss. On the
drawn first integrator it read 0.157% at ss (CI run of 2026-12-23, extracted
integrator1), and more bias current or a smaller tail settled it but took
the gain at ss and ff, 1.62 V, 85 C to 49.8 dB and 59.1 dB, so it was
withdrawn. Section 6 gives the reason that its schematic and drawn figures
differed.
