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
clean clone of commit 5a348a3, started on 2026-12-24 with an empty HOME,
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
| phase_gap (own row) | at least 0.5 ns | 0.689 ns (ff) | schematic | met |
| comparator_hold (own row) | 0 | 0 (every corner, both bits) | schematic | met |
| wrong_packets, all three rows (own) | 0 | 0 (every corner and level, and the nine agreement runs) | extracted core | met |

The five planted faults were caught: two in the drawn core by LVS, the
comparator's ready gate by comparator_ready, ota2's output cascode by the
model's SNDR at ss, and a missing comb delay by decimator_bench. The model,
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

CI holds sixteen transistor modulator runs on the extracted first
integrator: the seven of modulator_dc and the nine of model_agreement
(three levels at each corner). Each run places breakpoints every 0.5 ns in
the first 11 ns of phase 1 and otherwise steps at the default trtol, in
place of trtol = 1 everywhere. That step was accepted after the thirteen
transistor conditions of CI read no wrong or lost packet and densities
within 0.01% of full scale of the trtol = 1 runs (note 'modulator_dc: a
packet lost to the time step').

The CPU time by kind of run is given below. The after column was sampled
from /proc by tools/cpu_watch.py during the clean-clone CI run of commit
5a348a3 pinned to two cores, and summed by tools/cpu_table.py. The
watcher missed magic, netgen and the flow's tools, so the layout, DRC,
LVS, extraction and flow rows undercount them; signoff's report gives the
drawn core's DRC, LVS and extraction 42 s of wall time.
The before column is the same count of runs at the per-run CPU time of the
decks of commit 96b8057. For the transistor runs that is about 17
CPU-minutes at trtol = 1, from the after run's modulator_dc runs (7.6 to
8.6 CPU-minutes) times the ratio of Newton iterations of full runs at
trtol = 1 and with the breakpoints (2.0 to 2.2, note 'modulator_dc: a
packet lost to the time step'). The characterisation lost about 2% (note
'Model characterisation: CPU cost'), and the other decks are unchanged.

| Kind of run | Runs | Before (CPU min) | After (CPU min) |
|---|---|---|---|
| transistor modulator runs: modulator_dc | 7 | about 120 | 57.8 |
| transistor modulator runs: model_agreement | 9 | about 155 | 104.9 |
| model characterisations | 15 | about 89 | 87.6 (with the ota2 fault's) |
| offset samples | 90 | 29 | 29.0 |
| other spec runs (ac, settling, pole, bias, phases, comparator) | 22 | 11.2 | 11.2 |
| faults (decimator, comparator, ota2 cascode, two LVS) | 5 | 2.0 | 2.0 |
| decimator bench and flow | 2 | 0.1 (flow not sampled) | 0.1 (flow not sampled) |
| layout, gm/ID tables, DRC, LVS, extraction, pytest | | 4.4 | 4.4 |
| total | | about 410 | 297.0 |

The clean-clone run of commit 5a348a3 with an empty HOME, pinned to two
cores (`taskset -c 0,1 bash .ci/run`), was green and took 9129 s (152
minutes; signoff's spec check alone 8707 s). That is above the 120
minutes at which CI is stopped, so CI does not yet land on a two-core
machine. The agreement runs cost more than the modulator_dc runs (11.7
against 8.3 CPU-minutes each) because model_agreement started its three
transistor decks and its characterisation decks at once, which on two
cores shared each core among several simulations.

Commit de5cac8 changed three things. The model benches now run one
ngspice deck at a time on fewer than eight CPUs (two from eight), and
model_agreement runs its transistor decks after the characterisation;
the parameters and the model's densities at tt came out identical to those
of the 5a348a3 run (signoff sim of model_agreement at tt, one CPU). The
offset bench releases reset after two periods in place of four and uses
KLU, 10 to 11 CPU-seconds a run against 16 to 24 (note 'integrator1: time
step of the offset bench'). Two further cuts were measured and rejected:
a thinner comb of breakpoints, which took one B packet with the wrong bit
at tt, level 0.25 (note 'modulator_dc: a packet lost to the time step'),
and a split characterisation, which moved the model's HD2 by 0.6 dB on the
mean of 500 noise draws (note 'Model characterisation: CPU cost').

No two-core run of commit de5cac8 was made. From the per-run figures
above, about 74 CPU-minutes for the agreement runs at 8.2 each, about 80 for
the characterisations and about 16 for the offset samples, CI should cost
about 245 CPU-minutes, or about 125 minutes on two cores, still above the
aim of 110.

## 4 Open items

- CI time: 152 minutes on two cores for commit 5a348a3 (section 3.1),
  against an aim of about 110, and an estimated 125 for commit de5cac8,
  which was not timed on two cores. Five cuts of the step and the
  characterisation are recorded as attempts: the default step (off by
  0.034% of full scale at ff), breakpoints after the rising clock edge
  (taken), breakpoints after both edges (costlier), a comb of 1 ns (a
  wrong B packet at tt, level 0.25) and a split characterisation (HD2
  moved 0.6 dB). What holds CI is the sixteen transistor runs (about 130
  CPU-minutes) and the fifteen characterisations (about 80).
- The taken comb reads differently in the CI run of commit 5a348a3 than in
  its validation by hand at ss, level 0: the density lies 0.0137% of full
  scale from trtol = 1, above the 0.01% of the acceptance, and one phase-2
  transfer lies 8.7 mV from its fit, under the 10 mV of wrong_packets. The
  cause has not been found.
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
