============================================================================
Design review
============================================================================

The plan was reviewed before design by reviewers who had only the
specification and the plan. Findings R1 to R8 came from that review and C1 to
C3 from a second reading of the plan. F1 to F3 came from a review of the
first transistor modulator, read as netlists and waveforms, and T1 from a
review of the plan's CPU budget against the first full build. T2 and T3
came from a review of the resonator plan, and T4 to T6 and T9 from a review
of the CI structure, which read the netlists, decks
and run folders of the landed project. S1 and S2 came from readings of
the second integrator in both of its phases and of the results tables. Every finding
below held for the design as it stood. The table gives the failing case, its
severity, the fix taken and the bench or run that covers it here.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Reversing Ci1 brings each arriving plate's bottom-plate parasitic
       (about 1% of the unit) onto vg, so the first integrator's pole sits
       near 1.01 per period and the DC gain error reaches 2e.
     - serious
     - Ci1 is split so that both plates carry the same parasitic, and a pair
       of 103 fF MIM capacitors, sized on the extracted plates, samples out1
       against vcm and is turned round onto vg at each reversal.
     - Bench integrator1_pole, row integrator1_pole (at most 0.3% per period,
       every corner); function_typical and function_corners.
   * - R2
     - Swing after B's packet reaches vcm +/- 0.38 V at a = 0.2, beyond the
       OTA's gain region at the slow corner.
     - serious
     - a = 1/7 (Ci1 = 14 pF), c = 0.5, d = 2/7. ota1 holds 60 dB over
       vcm +/- 0.35 V and ota2 over vcm +/- 0.3 V.
     - ota1_ac and ota2_ac print the worst gain over those output levels;
       modulator_dc prints the extremes of out1 and out2. model_sine prints
       the peaks of y1 over both halves and of y2, and the model takes the
       OTA gain against output level from 17 levels of each OTA.
   * - R3
     - The SNDR budget left out the harmonics and fell to 77.8 dB.
     - serious
     - In-band harmonics together at most -90 dBc at ss; budget 82 dB.
     - model_sine at ss prints SNDR, SNR, THD and HD2 to HD6 (row sndr), and
       the packet characterisation gives the model each half's second- and
       third-order terms for each bit (row hd2, 10 mismatch samples).
   * - R4
     - A 20 ns non-overlap from standard cells needs about 56 delay cells and
       makes the transistor run too slow.
     - serious
     - The comparator is clocked on the fall of phase 1 and raises ready;
       A's reference switches wait for ready, so gaps are a few gates and the
       phase generator stays under 40 cells.
     - CPU time of one modulator_dc run and the CI wall time in the README.
   * - R5
     - A 160 Hz tone is off-bin in a 65,536-point record and leaks.
     - serious
     - The tone sits on bin 41 (160.156 Hz).
     - tests/test_spectrum.py: an on-bin tone with known noise reads its
       SNDR within 0.5 dB, and a tone on bin 40.96 is refused; model_sine
       runs on bin 41.
   * - R6
     - P2D does not cancel switch charge injection.
     - minor
     - Injection kept small with 0.5/0.15 LVT n-switches on vg and vcm.
     - Row offset (30 samples, every corner, extracted); the crossing runs
       outside CI, ff 1.62 V 85 C among them.
   * - R7
     - Agreement levels of +/-0.5 of full scale put vin on the references.
     - minor
     - A DC level is a fraction of the 0.4 V reference.
     - modulator_dc prints the vin it applied; model_agreement runs the
       model and the transistors at vin = vcm - 0.2 V, vcm and vcm + 0.2 V
       and prints each vin (row model_agreement, every corner).
   * - R8
     - The loop rule was stated as c/d = 0.25.
     - minor
     - The rule is a c/d = 0.25, held by the capacitor ratios 2/14, 0.7/1.4
       and 0.4/1.4.
     - model_sine prints a c/d from the characterised packet gain and the
       capacitor ratios of integrator 2 (0.251 at tt and ss).
   * - C1
     - Wires between the drawn leaves of the first integrator (vg, out1,
       phases) belong to no sign-off cell, so DRC, LVS and extraction miss
       them; 1 fF of extra phase coupling onto Ci1 is 1 mV of offset.
     - serious
     - integrator1 is drawn as a cell that places the drawn ota1,
       p2d_sampler and integrator1_feedback and wires them in its own
       channel. It has its own DRC, LVS and extraction, and every
       first-integrator and modulator row runs on its extracted netlist.
     - Configuration integrator1 (DRC and LVS of the four cells, row
       settling on the drawn core alone); the extracted netlist in every
       modulator row; the planted layout fault (a Ci1 unit facing the wrong
       way), which LVS refuses.
   * - C2
     - A single net step from reset reads the pole error as offset, up to
       0.6 mV low.
     - serious
     - The offset is the mean of two net steps from reset, bits 1 then 0 and
       0 then 1, so the pole term cancels.
     - Bench integrator1_offset, row offset.
   * - C3
     - A bias that never starts reads as settled at once when the reference
       value is the end of the same run.
     - serious
     - Both bias currents are compared with their conducting-state values
       from a second bias held in its conducting state in the same deck, and
       the run fails if they never come within 1%.
     - Bench bias_startup, row bias_startup.
   * - F1
     - At tt the StrongARM did not regenerate for out2 - vcm of about 9 to
       22 mV. ready stayed low for the whole of phase 2, so A's reference
       switches never closed and A's packet was lost in 13 to 27 of 568
       periods of each modulator_dc run at tt; the density error reached
       0.43% at level -0.15.
     - serious
     - The comparator was redesigned for speed and certain regeneration,
       with ready within 50 ns of its clock for every difference from
       0.1 mV to 0.3 V of either sign. The first-integrator benches raise
       their ready source 50 ns into phase 2.
     - Bench comparator_decision (logarithmic sweep of the difference, both
       signs, inp driven by ota2 through integrator 2's feedback) and row
       comparator_ready; modulator_agreement and modulator_dc print
       lost_packets, with the rows lost_packets (the agreement's nine runs,
       every corner) and lost_packets_typical (four levels at tt); the
       planted circuit fault that swaps the comparator's ready gate.
   * - F2
     - The plan let a late decision only delay a floating plate and set no
       bound on the decision time, so a comparator that never decides drops
       a whole reference packet.
     - serious
     - The plan bounds the decision time and asks for a decision for every
       input, as in F1.
     - As F1.
   * - F3
     - With F1 in the loop, the function rows' margin was spent by lost
       packets, not by the circuit's offset or gain.
     - minor
     - None beyond F1; the level sweep is repeated after the fix.
     - make levels (modulator_dc at the function levels and eight between
       them at tt), recorded in the datasheet.
   * - T1
     - The plan set CI at about 200 CPU-minutes, but the first full build
       cost about 520. Sixteen transistor modulator runs took 20 to 22
       CPU-minutes each at trtol = 1. At the default step they took 7 to 8,
       but twice took a feedback packet from the wrong reference, which
       lost_packets does not count, so a check of every packet would fail
       at random.
     - serious (budgets)
     - Every transfer of the first integrator in every transistor
       modulator run is read against the bit and the level, and a transfer
       more than 10 mV from the fitted packet is counted. The step is
       loosened only where that count is zero at all thirteen transistor
       conditions of CI and the densities stay within 0.01% of full scale
       of the trtol = 1 runs. The CPU time of each kind of run is measured
       and recorded, and CI is timed on two cores.
     - Rows wrong_packets (the nine runs of modulator_agreement) and
       wrong_packets_typical (modulator_dc) with benches/measure.py and
       tests/test_packets.py on excerpts in tests/cases; row
       comparator_hold; the step validation in the note 'modulator_dc: a
       packet lost to the time step', with its miss at ss, level 0, on the
       CI deck. The cuts taken since: breakpoints over the start of phase 1
       in place of trtol = 1, 32 settling periods in place of 64, the
       first-integrator characterisation split into packet, pole and
       short-reset settling decks, and the agreement's transistor decks
       started beside its characterisation (notes 'CI without shared runs'
       and 'Model characterisation: CPU cost'). The CPU table and the wall
       times are in the README.
   * - T2
     - The SNDR budget reached 86 dB only by leaving out the pole error and
       distortion and by taking the transfer noise as kT/Cs, while the
       landed ota1 read 3.13 times kT/Cs at ss. The quieter ota1 of the
       first noise work read 1.48 on the schematic and 0.157% settling at
       ss on the drawn core.
     - serious (budgets)
     - The resonator is the sure lever. ota1 was made quieter in three
       recorded attempts; the third (LVT folding sinks over res_high_po
       degeneration, 7.5 uA tail) reads 1.96, 1.26 and 2.45 times kT/Cs at
       tt, ss and ff, with the settling row met at ss and 32.5 uW of analog
       power at tt.
     - Row sndr on the mean spectrum of four fixed noise draws of the model
       at ss (model_sine), with sndr_stretch printed; integrator1_noise
       inside every characterisation; the settling rows on the extracted
       core; note 'ota1: sampled noise of the first integrator's OTA'.
   * - T3
     - A switch of the landed size releases about 3.5 fC per volt of out2,
       more than Cg's own signal charge, so with both plates released on
       one edge g would move by 6 to 16% with level and corner and leave
       the 3e-4 to 5e-4 window.
     - serious (ordinary operation)
     - Cg samples with its bottom plate: the switch on the plate facing vcm
       opens on p2 and the one on out2 on p2d. Its switches are minimum LVT
       transmission gates with one minimum dummy on the plate that meets
       vg. g reads within 2% over the four levels at every corner.
     - Bench integrator1_resonator on the extracted first integrator at
       out2 - vcm = +/-0.1 V and +/-0.2 V, rows resonator_g_min and
       resonator_g_max at every corner, and the planted fault with Cg's
       plates exchanged; note 'integrator1: resonator capacitor Cg'.
   * - T4
     - The budget of about 200 CPU-minutes used the cheapest measured
       rates. At the rates of the last clean-clone run the structure with
       thirteen transistor runs and fifteen characterisations costs about
       236 CPU-minutes, about 129 minutes on two cores, past the 120-minute
       stop.
     - serious (budgets)
     - The budget is set at the last measured rates: a clean-clone run
       pinned to two cores within about 105 minutes. The cost was cut
       without reducing any row, corner, level or sample: 32 settling
       periods (the loop is within its steady range by period 20 at ff,
       level +0.5), and the split characterisation, each measured against
       the landed figures on the mean of fixed noise draws.
     - The README's CPU table and the wall times on eight cores and pinned
       to two cores; notes 'CI without shared runs' and 'Model
       characterisation: CPU cost'.
   * - T5
     - One agreement corner ran its characterisation and then its
       transistor decks one or two at a time, so its last run held the
       critical path while other cores were idle.
     - serious (budgets)
     - modulator_agreement starts its three transistor decks first and
       runs the characterisation's decks beside them as its slots free.
       Every ngspice process of a command bench takes a slot. Because
       signoff already runs one worker per CPU, and two runs sharing a core
       each took 1.5 times the CPU time of a run alone, a bench has half as
       many slots as the CPUs of its affinity, and one below four CPUs
       (model/ngspice.py).
     - The wall times on eight cores and pinned to two in the README; note
       'CI without shared runs'.
   * - T6
     - The landed agreement bench printed error_pct as the worst difference
       between model and transistors (0.035%), while function_corners now
       reads modulator_agreement.error_pct as the transistors' own density
       error, so a renamed bench would have passed function_corners on the
       wrong figure.
     - serious (ordinary operation)
     - modulator_agreement prints error_pct as the worst |density - level|
       of its transistor runs, agreement_pct as the worst |model -
       transistors| and power_uw as the largest power of the three levels.
       No row on it has a level, so its nine runs are made once.
     - tests/test_model.py holds the two figures apart with unequal values
       in both orders and takes the worst level in either order; rows
       function_corners, analog_power, model_agreement, lost_packets and
       wrong_packets.
   * - T9
     - The model's settling deck was the locked settling row's own bench,
       so a shorter-reset copy for the model would change that row's
       condition; hd2 was judged only at nominal corners.
     - minor (budgets)
     - The model's decks are its own (model/decks): the settling copy
       releases reset in period 1, and the settling row keeps its bench.
       Each change of the characterisation is judged on every one of the
       hd2 row's ten mismatch samples.
     - Note 'Model characterisation: CPU cost', section 6.
   * - S1
     - In integrator 2's hold phase ota2 crossed over near 10 MHz at 39.5
       to 40.9 deg; ota2_ac measured only the transfer phase.
     - serious
     - A 0.5/1 um mirror and 0.1 pF on out: 71.7 deg.
     - ota2_ac, both phases.
   * - S2
     - Tables gave analog power from before ota1's noise work (24.71
       against 32.34 uW) and phase 2's noise estimate for both phases.
     - minor (documents)
     - Every row names its run. The noise figures name their phase.
     - Datasheet, sections 5, 8 and 12.
