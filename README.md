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

The figures below come from three sets of runs, named in the Run column.

- CI: one run of `taskset -c 0,1 bash .ci/run` in a clean clone of commit
  0b58091, started on 2026-12-25 with an empty HOME, in which
  signoff/integrator1.toml and signoff/modulator.toml both ended SIGNOFF
  PASS and signoff/pending was empty. It predates the quieter ota1, the
  resonator and ota2's load capacitor, so its rows are of that earlier
  circuit.
- ota1 note: the signoff sim runs of 2026-12-25 listed in the note 'ota1:
  sampled noise of the first integrator's OTA', on the kept ota1 before
  the resonator was added.
- 1d737cf: signoff sim runs of ota2_ac and comparator_decision at tt, ss
  and ff on commit 1d737cf (2026-12-25), with ota2's short mirror and load
  capacitor.

The first integrator and ota1 are simulated from their extracted layout and
every other block from its schematic (signoff's table says "on the
schematic" for every row of a configuration of kind models). The worst
value over the row's corners, levels and samples is given.

| Row | Limit | Worst (where) | Source | Run | Status |
|---|---|---|---|---|---|
| analog_power | at most 36 uW | 32.34 uW (tt, modulator_dc at level 0.25) | extracted core | ota1 note | met |
| function_typical | at most 0.5% | 0.206% (tt, level -0.6) | extracted core | CI | met |
| function_corners | at most 0.5% | 0.318% (ff, level -0.5) | extracted core | CI | met |
| ota1_gain | at least 60 dB | 66.3 dB (ff) | extracted ota1 | ota1 note | met |
| ota1_phase_margin | at least 60 deg | 86.6 deg (ff) | extracted ota1 | ota1 note | met |
| settling | at most 0.1% | 0.045% (ss) | extracted core | ota1 note | met |
| settling, drawn core alone | at most 0.1% | 0.014% (ss) | extracted core | ota1 note | met |
| offset | at most 1 mV | 0.412 mV (ff, sample 2) | extracted core, 30 samples | ota1 note | met |
| ota2_phase_margin | at least 45 deg | 71.7 deg (ss, hold phase) | schematic | 1d737cf | met |
| bias_startup | at most 100 us | 4.63 us (ss, 1 us ramp) | schematic | CI | met |
| sndr | at least 80 dB | 82.6 dB (ss) | model, ss parameters | CI | met |
| sndr_stretch | at least 86 dB | 82.6 dB (ss) | model, ss parameters | CI | missed (stretch, gates nothing) |
| hd2 | at most -70 dBc | -94.4 dBc (tt, sample 3) | model, 10 mismatch samples | CI | met |
| model_agreement | at most 1% | 0.033% (ss) | model against extracted core | CI | met |
| decimator_bench | 0 failures | 0 of 272 words | logic, Icarus | CI | met |
| decimator_reset | 0 unknown outputs | 0 | logic, Icarus | CI | met |
| decimator_routing | 0 violations | 0 | OpenROAD flow, sky130hd | CI | met |
| decimator_setup | at least 0 ns | 1844.7 ns | flow, slow and fast, 5% derate | CI | met |
| decimator_hold | at least 0 ns | 0.209 ns | flow, slow and fast, 5% derate | CI | met |
| integrator1_pole (own row) | at most 0.3% | 0.193% (ff) | extracted core | ota1 note | met |
| comparator_ready (own row) | at most 50 ns | 5.94 ns (ss) | schematic | 1d737cf | met |
| lost_packets, both rows (own) | 0 | 0 (the nine agreement runs and the four levels at tt) | extracted core | CI | met |
| ota2_gain (own row) | at least 60 dB | 69.26 dB (ss) | schematic | 1d737cf | met |
| phase_gap (own row) | at least 0.5 ns | 0.689 ns (ff) | schematic | CI | met |
| comparator_hold (own row) | 0 | 0 (every corner, both bits) | schematic | CI | met |
| wrong_packets, both rows (own) | 0 | 0 (the nine agreement runs and the four levels at tt) | extracted core | CI | met |

In the CI run the six planted faults were caught: two in the drawn core by
LVS, the comparator's ready gate by comparator_ready, ota2's output cascode
by ota2_gain (6.78 dB at ss) and by sndr (the model's SNDR at ss fell to
61.1 dB), and a missing comb delay by decimator_bench. The model's figures
moved with the split characterisation (sndr 82.9 to 82.6 dB on one noise
draw), and function_corners now reads the transistors' own error at all
three levels rather than at level 0.5 alone. The model, the decimator, the
DC transfer at thirteen levels, the mismatch runs and the corner crossings
are in the datasheet.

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

CI holds thirteen transistor modulator runs on the extracted first
integrator: the four levels of function_typical in modulator_dc, and the
nine runs of modulator_agreement (DC -0.5, 0 and +0.5 of full scale at each
corner), which also carry function_corners, analog_power, lost_packets and
wrong_packets. Every bench simulates every deck that it judges, and nothing
is kept between runs or benches. Each run places breakpoints every 0.5 ns in
the first 11 ns of phase 1 and otherwise steps at the default trtol, in
place of trtol = 1 everywhere. That step was accepted after the thirteen
transistor conditions of CI read no wrong or lost packet and densities
within 0.01% of full scale of the trtol = 1 runs (note 'modulator_dc: a
packet lost to the time step'); on the decks as CI writes them one
condition lies 0.0137% away (section 4). The maximum step was since halved
to 50 ns, because one 83 ns step threw the held comparator latch into
balance and a packet came from the wrong reference. With 50 ns the
thirteen conditions read no wrong or lost packet, for 15% more time points
(note 'modulator_dc: a latch thrown by a long time step').

The cost was cut without reducing any row, corner, level, sample or limit:

- a transistor run counts 32 settling periods after reset in place of 64.
  At ff, level +0.5, the loop is back within its steady range by period 20,
  and every other CI condition by period 10 (note 'CI without shared
  runs');
- the first integrator's characterisation runs four decks: the packets at
  reltol = 1e-5 as before, the pole at reltol = 1e-3 with KLU, and the
  model's own copy of the settling bench with reset released in period 1.
  On the mean of fixed noise draws, sndr at ss moved by 0.09 dB, hd2 by at
  most 0.21 dB on each of the hd2 row's ten samples and every DC density
  by at most 0.0012% of full scale (note 'Model characterisation: CPU
  cost', section 6);
- a command bench runs at most half as many ngspice processes at once as
  it has CPUs, because two runs sharing a core each took 1.5 times the CPU
  time of one alone. modulator_agreement starts its transistor decks first,
  so on eight cores they run beside its characterisation.

The CPU time by kind of run is given below. It was sampled from /proc by
tools/cpu_watch.py during the clean-clone CI run of commit 0b58091 pinned
to two cores, and summed by tools/cpu_table.py over the processes of that
clone and of signoff's fault copies. The watcher misses Magic, netgen and
the flow's tools, so the layout, DRC, LVS, extraction and flow rows
undercount them; signoff's report gives the drawn core's DRC, LVS and
extraction 44 s of wall time. The run of commit 8dbbd70 is given beside it.

| Kind of run | Runs (0b58091) | 8dbbd70 (CPU min) | 0b58091 (CPU min) |
|---|---|---|---|
| transistor modulator runs | 13 | 122.6 | 116.2 |
| model characterisations (3 agreement, 1 sndr, 10 hd2, 1 for the sndr fault) | 15 | 68.9 (13) | 47.8 |
| offset samples | 90 | 19.1 | 19.3 |
| other spec runs | 23 | 10.4 | 10.3 |
| faults (decimator, comparator, ota2 cascode twice, two LVS) | 6 | 1.7 | 1.8 |
| decimator bench and flow, layout, gm/ID tables, DRC, LVS, extraction, pytest, signoff itself | | 2.7 | 0.6 (flow and Magic not sampled) |
| total | | 225.2 | 196.1 |

The transistor runs took 8.0 to 9.8 CPU-minutes each.

| Run | Commit | Cores | Wall time |
|---|---|---|---|
| `taskset -c 0,1 bash .ci/run`, clean clone, empty HOME, 2026-12-25 | 0b58091 | 2 | 6213 s (103.6 minutes) |
| `bash .ci/run`, clean clone, empty HOME, 2026-12-24 | cd332d1 | 8 | 3482 s (58 minutes) |
| `taskset -c 0,1 bash .ci/run`, clean clone, empty HOME, 2026-12-24 | 8dbbd70 | 2 | 7377 s (123 minutes) |

Both runs of 2026-12-24 and 2026-12-25 ended with both configurations
SIGNOFF PASS and signoff/pending empty. The two-core run of commit 0b58091
is within the 105 minutes that the plan sets for two cores, at a packing of
95% (196 CPU-minutes in 2 x 103.6 minutes). While it ran, design
simulations used four of the other six cores. The eight-core run of commit
cd332d1 shared the machine with those design runs as well (load average
near 20), and it still gave every bench as many slots as CPUs, so its
transistor runs took 10.6 to 12.0 CPU-minutes each; it is far above the aim
of 30 minutes and says little about an idle machine. No eight-core run of
commit 0b58091 was made.

## 4 Open items

- CI on eight cores: the aim of 30 minutes was not reached. The only
  eight-core run of this structure (commit cd332d1, 58 minutes) shared the
  machine with design runs. The thirteen transistor runs and the fifteen
  characterisations set the critical path.
- The comb of breakpoints misses its own acceptance at one condition. On
  the decks as CI wrote them for the runs of commits de5cac8 and 8dbbd70,
  the step read ss, level 0, at 0.0137% of full scale from trtol = 1,
  above the 0.01% by which it was accepted; the other twelve conditions lie
  within 0.0076%, and no transfer of any run lies 10 mV from its fit. The
  comb's density of 512 periods moves by up to 0.0152% of full scale with
  the order of the netlist, while the same CI deck at trtol = 1 read the
  reference to six digits (note 'modulator_dc: a packet lost to the time
  step', section 'The comb on the deck as CI writes it'). The rows that use
  the densities keep wide margins (0.318% against 0.5%, 0.033% against
  1%). The comparison was not repeated with 32 settling periods.
- The 50 ns maximum step of the transistor runs has not been compared with
  trtol = 1 runs of the same circuit. Its thirteen conditions read no wrong
  or lost packet and fit residuals a tenth of those at 100 ns (note
  'modulator_dc: a latch thrown by a long time step').
- sndr_stretch: the model reads 82.6 dB at ss against the stretch of 86 dB.
  The ideal second-order loop with one bit reads 84.5 dB at OSR 128, so the
  stretch waits for the resonator and a quieter first integrator. The row
  is printed and gates nothing.
- The comparator's offset with mismatch reaches -45.9 mV (sigma 26 mV over
  the hd2 row's ten samples), above the 10 mV that the plan calls harmless.
  No row moved with it (datasheet, section 8).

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
