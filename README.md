# swap-sigma

swap-sigma is the readout channel of a SKY130 sensor chip: a microwatt
second-order switched-capacitor delta-sigma modulator with a 1-bit quantizer,
clocked at 256 kHz, with an oversampling ratio of 128 for a 1 kHz band. Its
first integrator has a pseudo-pseudo-differential (P2D) input. Two 2 pF
sampling capacitors work in ping-pong, one taking the input in each half
period and the other its negation, and the 14 pF integrating capacitor is
reversed between the two transfers. The OTA's offset and the even-order
errors of the single-ended path cancel within each clock period. The circuit
runs from one supply of 1.62 V to 1.98 V over -20 C to 85 C, on the kit's
1.8 V devices.

The modulator is built as hand-written SPICE subcircuits, one block a file,
and simulated on transistors in ngspice. The first integrator is drawn with
Magic and the kit's device generators (layout/), passes DRC and LVS, and
every figure of it and of the whole modulator comes from its extracted
netlist. A real-number SystemVerilog model of the modulator takes its
parameters from block simulations at each corner and mismatch sample and
carries the spectral rows, and a sinc3 decimator in SystemVerilog divides
the bitstream by 128 to 22-bit words at 2 kS/s.

## 1 Block diagram

```
             vrefp vrefn vcm                          vrefp vrefn
                |    |    |                              |    |
 vin --> p2d_sampler --vg--> ota1 --out1--> integrator2_network --vg2--> ota2 --out2--> comparator --> bit --> sinc3_decimator --> data[21:0], valid
         (CsA, CsB 2 pF)  integrator1_feedback           (Ci2 1.4 pF)                 (StrongARM,
                          (Ci1 14 pF reversed,                                         SR latch, ready)
                           Cc pair, reset)
 clk --> phase_generator: p1 p1d p2 p2d and complements, comparator clock, reference selects
 bias --> ibias1 (ota1), ibias2 (ota2)
```

The leaves are in ip/: p2d_sampler, integrator1_feedback, ota1,
integrator2_network, ota2, comparator, bias and phase_generator. The parents
integrator2 and sd2_modulator join them and carry the estimated wire and
bottom-plate capacitances. integrator1 is drawn: layout/ places the drawn
ota1, p2d_sampler and integrator1_feedback and wires them, and its extracted
netlist stands in every bench. The top cell has the ports below.

| Port | Direction | Function |
|---|---|---|
| vin | input | signal; vcm +/- 0.4 V is full scale (0.8 V p-p) |
| vcm | input | common mode, half the supply |
| vrefp, vrefn | input | vcm + 0.4 V and vcm - 0.4 V |
| clk | input | 256 kHz, 50% duty; phase 1 while high |
| rst | input | integrator reset, active high |
| bit | output | 1 when the input is above the feedback |
| vdd, vss | supply | 1.62 V to 1.98 V |

## 2 Results

The figures below come from one run of `taskset -c 0,1 bash .ci/run` in a
clean clone of commit 8dbbd70, started on 2026-12-24 with an empty HOME,
in which signoff/integrator1.toml and signoff/modulator.toml both ended
SIGNOFF PASS and signoff/pending was empty. The first integrator and ota1 are
simulated from their extracted layout and every other block from its
schematic (signoff's table says "on the schematic" for every row of a
configuration of kind models). The worst value over the row's corners,
levels and samples is given.

| Row | Limit | Worst (where) | Source | Status |
|---|---|---|---|---|
| analog_power | at most 36 uW | 24.71 uW (tt, level 0.5) | extracted core | met |
| function_typical | at most 0.5% | 0.207% (tt, level -0.6) | extracted core | met |
| function_corners | at most 0.5% | 0.233% (ff, level 0.5) | extracted core | met |
| ota1_gain | at least 60 dB | 68.45 dB (ff) | extracted ota1 | met |
| ota1_phase_margin | at least 60 deg | 86.9 deg (ff) | extracted ota1 | met |
| settling | at most 0.1% | 0.084% (ss) | extracted core | met |
| settling, drawn core alone | at most 0.1% | 0.041% (ss) | extracted core | met |
| offset | at most 1 mV | 0.349 mV (ff, sample 24) | extracted core, 30 samples | met |
| ota2_phase_margin | at least 45 deg | 83.9 deg (ff) | schematic | met |
| bias_startup | at most 100 us | 4.63 us (ss, 1 us ramp) | schematic | met |
| sndr | at least 80 dB | 82.9 dB (ss) | model, ss parameters | met |
| sndr_stretch | at least 86 dB | 82.9 dB (ss) | model, ss parameters | missed (stretch, gates nothing) |
| hd2 | at most -70 dBc | -94.6 dBc (tt, sample 8) | model, 10 mismatch samples | met |
| model_agreement | at most 1% | 0.035% (ss) | model against extracted core | met |
| decimator_bench | 0 failures | 0 of 272 words | logic, Icarus | met |
| decimator_reset | 0 unknown outputs | 0 | logic, Icarus | met |
| decimator_routing | 0 violations | 0 | OpenROAD flow, sky130hd | met |
| decimator_setup | at least 0 ns | 1844.7 ns | flow, slow and fast, 5% derate | met |
| decimator_hold | at least 0 ns | 0.209 ns | flow, slow and fast, 5% derate | met |
| integrator1_pole (own row) | at most 0.3% | 0.195% (ff) | extracted core | met |
| comparator_ready (own row) | at most 50 ns | 5.60 ns (ss) | schematic | met |
| lost_packets, both rows (own) | 0 | 0 (every corner and level) | extracted core | met |
| ota2_gain (own row) | at least 60 dB | 69.81 dB (ss) | schematic | met |
| phase_gap (own row) | at least 0.5 ns | 0.689 ns (ff) | schematic | met |
| comparator_hold (own row) | 0 | 0 (every corner, both bits) | schematic | met |
| wrong_packets, all three rows (own) | 0 | 0 (every corner and level, and the nine agreement runs) | extracted core | met |

The five planted faults were caught: two in the drawn core by LVS, the
comparator's ready gate by comparator_ready, ota2's output cascode by
ota2_gain (6.78 dB at ss), and a missing comb delay by decimator_bench.
Every figure of the rows that the run of commit 5a348a3 also held is the
same to the digits shown. The model,
the decimator, the DC transfer at thirteen levels, the mismatch runs and
the corner crossings are in the datasheet.

## 3 Use

The project needs `signoff`, the sign-off command installed on this machine
(`signoff help`); only its last line SIGNOFF PASS means signed off. It also
needs ngspice with the sky130A kit under `$PDK_ROOT`, Magic and KLayout,
Icarus Verilog, OpenROAD with Yosys and the OpenROAD-flow-scripts in
`$FLOW_HOME`, GNU make, and Python 3 with numpy and pytest. The two commands
below set up the tools and run the tests and the sign-off.

    make setup
    make test

`make test` runs the short tests of the measurement, characterisation and
FFT code and of the model (pytest), builds the gm/ID tables (`make gmid`,
into build/gmid) and the GDS of the drawn first integrator (`make layout`,
into build/layout), runs `signoff run` on every configuration in signoff/
and prints signoff/pending, the list of what is not met or not built yet.
signoff/integrator1.toml checks DRC and LVS of the four drawn cells and the
settling of the drawn core alone; signoff/modulator.toml holds every other
row, the decimator's testbench and flow among them.

`signoff sim signoff/modulator.toml BENCH --corner tt` runs one bench at one
corner. The make targets below run what is too long for CI, and their
results are recorded in the datasheet.

| Target | Runs |
|---|---|
| `make crossings` | each block's shortest bench at the five corner crossings |
| `make levels` | modulator_dc at thirteen DC levels at tt |
| `make mismatch` | modulator_dc with ten mismatch samples at level 0.5, and the check that every capacitor unit and input-pair finger draws its own mismatch |
| `make sine` | the transistor modulator on a coherent -6 dBFS sine of 4,096 periods at tt at four phases (over two CPU hours each), the model on the same records, their mean spectra compared (tools/sine_record.py) and the first integrator's transfers read from the records (tools/integrator_fit.py) |
| `make decimator` | the decimator's testbench and flow |
| `make plots` | the datasheet's plots from the runs above and from `signoff run` |

### 3.1 CI time

CI holds thirteen distinct transistor modulator runs on the extracted first
integrator: the seven of modulator_dc and the nine of model_agreement (three
levels at each corner), of which the agreement runs at level 0.5 are the
same decks as modulator_dc's at level 0.5. Each run places breakpoints every
0.5 ns in the first 11 ns of phase 1 and otherwise steps at the default
trtol, in place of trtol = 1 everywhere. That step was accepted after the
thirteen transistor conditions of CI read no wrong or lost packet and
densities within 0.01% of full scale of the trtol = 1 runs (note
'modulator_dc: a packet lost to the time step'); on the decks as CI writes
them one condition lies 0.0137% away (section 4).

A deck that two benches run the same way is simulated once. The deck store
(model/deckstore.py) keys each deck by the SHA-256 of what ngspice reads:
the deck with its included files read in, without comment lines and
without a .param line that a later line sets to the same value, and the
.spiceinit files and the ngspice binary. The first bench to run a deck
keeps its log and the files it writes under build/runs; a later deck of
the same key copies them and notes where from in DECK.store, and a bench
that finds the key being simulated waits for it. modulator_dc is a command
bench for this (benches/modulator_dc.py runs benches/modulator_dc.sp at
the run's level), so the three agreement runs at level 0.5 read
modulator_dc's runs, and model_sine and model_agreement share the
characterisation at ss. `make signoff` empties build/runs first. The
modulator_dc run at tt, level 0.5, wrote the same waveform file, byte for
byte, as the deck bench of the CI run of commit de5cac8, and
model_agreement at tt read the same parameters and densities, with its
level-0.5 run copied (signoff sim of each, 2026-12-24).

The planted ota2 cascode fault is aimed at the cheapest row that catches
it, ota2_gain (60 dB over vcm +/- 0.3 V, plan section 5), on ota2_ac: with
the fault ota2's gain reads 6.8 to 16.4 dB (the fault run of the two-core
CI run of commit 8dbbd70). Before, it was aimed at sndr,
which cost a characterisation at ss of its own.

The CPU time by kind of run is given below. The two measured columns were
sampled from /proc by tools/cpu_watch.py during clean-clone CI runs pinned
to two cores, and summed by tools/cpu_table.py. The watcher misses magic,
netgen and the flow's tools, so the layout, DRC, LVS, extraction and flow
rows undercount them; signoff's report gives the drawn core's DRC, LVS and
extraction 42 s of wall time. The first column is the same count of runs
at the per-run CPU time of the decks of commit 96b8057 (about 17
CPU-minutes a transistor run at trtol = 1, from the ratio of Newton
iterations of full runs at trtol = 1 and with the breakpoints, 2.0 to 2.2).

| Kind of run | Runs | 96b8057, estimated (CPU min) | 5a348a3, measured (CPU min) | 8dbbd70, measured (CPU min) |
|---|---|---|---|---|
| transistor modulator runs: modulator_dc | 7 | about 120 | 57.8 | 66.0 |
| transistor modulator runs: model_agreement | 9 (6 simulated in 8dbbd70) | about 155 | 104.9 | 56.6 |
| model characterisations | 15 (13 in 8dbbd70) | about 89 | 87.6 (with the ota2 fault's) | 68.9 |
| offset samples | 90 | 29 | 29.0 | 19.1 |
| other spec runs (ac, settling, pole, bias, phases, comparator) | about 22 | 11.2 | 11.2 | 10.4 |
| faults (decimator, comparator, ota2 cascode, two LVS) | 5 | 2.0 | 2.0 | 1.7 |
| decimator bench and flow | 2 | 0.1 (flow not sampled) | 0.1 (flow not sampled) | 0.0 (flow not sampled) |
| layout, gm/ID tables, DRC, LVS, extraction, pytest, signoff itself | | 4.4 | 4.4 | 2.7 |
| total | | about 410 | 297.0 | 225.2 |

The clean-clone run of commit 5a348a3 took 9129 s (152 minutes). Between
the two measured runs, commit de5cac8 made the model benches run one
ngspice deck at a time below eight CPUs (the agreement runs' transistor
decks after the characterisation; they had cost 11.7 CPU-minutes each
against 8.3 for modulator_dc's, sharing the cores with the
characterisation) and shortened the offset bench's reset to two periods,
with KLU (note 'integrator1: time step of the offset bench'); commit
8dbbd70 added the deck store and aimed the ota2 fault at ota2_gain.

The clean-clone run of commit 8dbbd70 with an empty HOME, pinned to two
cores (`taskset -c 0,1 bash .ci/run`, 2026-12-24), was green and took
7377 s (123 minutes; signoff's spec check of the modulator alone 7157 s):
both configurations ended SIGNOFF PASS and signoff/pending was empty. It
is above the aim of about 110 minutes and above the 120 minutes at which
CI is stopped, so CI still does not land on a two-core machine. What holds
it:

- the thirteen transistor runs, 122.6 CPU-minutes, more than half of the
  total. In this run each took 9.1 to 10.2 CPU-minutes, against 7.6 to 8.6
  for the same decks in the run of commit 5a348a3; at those, the run would
  have been about 14 CPU-minutes cheaper;
- the thirteen characterisations, 68.9 CPU-minutes, of which the first
  integrator's transfers take most (note 'Model characterisation: CPU
  cost'); they can't be cut without moving the model's HD2 (section 4);
- the tail: the run's 225 CPU-minutes would fill two cores for 113
  minutes. The last agreement run (ff) characterises and then runs its two
  transistor decks one after the other, about 23 minutes, while the other
  core runs out of work: in this run signoff started the benches in the
  order of the rows (the times of the run folders), and agreement's row
  comes late.

Cuts measured and rejected, each recorded in its note: the default step
(density 0.034% of full scale off at ff), trtol = 3 (a wrong A packet at
ss), Gear integration and a comb after both clock edges (costlier), a
comb of 1 ns (a wrong B packet at tt, level 0.25), a smooth window of short
steps in place of breakpoints (a wrong B packet at ff in 24 periods;
'modulator_dc: a packet lost to the time step'), a split characterisation
(HD2 moved 0.6 dB on the mean of 500 draws; 'Model characterisation: CPU
cost'), and a longer maximum step in the offset bench (offset moved up to
0.16 mV; 'integrator1: time step of the offset bench').

## 4 Open items

- CI time: 123 minutes on two cores for commit 8dbbd70 (section 3.1),
  against an aim of about 110 and above the 120 at which CI is stopped,
  after 152 for commit 5a348a3. The cuts listed in section 3.1 were
  measured and rejected; the breakpoints, the one-deck-at-a-time model
  benches, the shorter offset bench and the deck store were kept.
  What holds CI is the thirteen transistor runs (122.6 CPU-minutes), the
  thirteen characterisations (68.9) and an idle core at the end while the
  last agreement run finishes.
- The comb of breakpoints misses its own acceptance at one condition. On
  the decks as CI writes them (the CI runs of commits de5cac8 and 8dbbd70,
  which read the same thirteen densities), the step reads ss, level 0, at
  0.0137% of full scale from trtol = 1, above the 0.01% by which it was
  accepted; the other twelve conditions lie within 0.0076%, and no transfer
  of any run lies 10 mV from its fit. The hand runs of the acceptance, whose
  decks differ only in where the step sources stand and what they are
  called, read it 0.0015% away: the comb's density of 512 periods moves by
  up to 0.0152% of full scale with the order of the netlist, while the
  same CI deck at trtol = 1 read the reference to six digits (note 'modulator_dc: a packet lost to the
  time step', section 'The comb on the deck as CI writes it'). The rows
  that use the densities keep wide margins (0.233% against 0.5%, 0.035%
  against 1%).
- sndr_stretch: the model reads 82.9 dB at ss against the stretch of 86 dB.
  The ideal second-order loop with one bit reads 84.5 dB at OSR 128, so the
  stretch waits for the resonator and the multi-bit quantizer. The row is
  printed and gates nothing.
- The comparator's offset with mismatch reaches -45.9 mV (sigma 26 mV over
  the hd2 row's ten samples), above the 10 mV that the plan calls harmless.
  No row moved with it (datasheet, section 8).
- The model's single-draw SNDR moves by 0.15 dB when one packet term moves
  by 1e-9 of its value, so a cheaper characterisation cannot be shown to
  move the model figures by less than 0.1 dB, and the characterisation was
  only trimmed (note 'Model characterisation: CPU cost').

The transistor-against-model sine comparison of the model issue is closed:
on the mean of four 4,096-period records at tt, the transistors read SNDR
82.7 dB and HD2 -85.0 dBc, the model 81.1 dB and -85.2 dBc with its noise,
and 81.5 dB and -84.2 dBc without it (make sine, datasheet section 7).

## 5 Documents

The swap-sigma datasheet gives the design, the timing, the performance with
the run behind each figure, the model and its characterisation, the DC
transfer, the decimator, the layout, the corner crossings and the noise
estimate. The design review table keeps the findings against the plan and
the bench that covers each, and doc/notes holds one note for each design
failure met so far and one design note for each block.
