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
netlist. The sinc3 decimator and the real-number model are not built yet
(section 4).

## 1 Block diagram

```
             vrefp vrefn vcm                          vrefp vrefn
                |    |    |                              |    |
 vin --> p2d_sampler --vg--> ota1 --out1--> integrator2_network --vg2--> ota2 --out2--> comparator --> bit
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

The figures below come from one run of `bash .ci/run` in a clean clone of
commit b271cb0 on 2026-12-23, with an empty HOME. The first integrator and
ota1 are simulated from their extracted layout, every other block from its
schematic (signoff's table says "on the schematic" for every row of this
configuration of kind models). The worst value over the row's corners,
levels and samples is given.

| Row | Limit | Worst (where) | Source | Status |
|---|---|---|---|---|
| analog_power | at most 36 uW | 24.71 uW (tt, level 0.5) | extracted core | met |
| function_typical | at most 0.5% | 0.204% (tt, level -0.6) | extracted core | met |
| function_corners | at most 0.5% | 0.237% (ff, level 0.5) | extracted core | met |
| ota1_gain | at least 60 dB | 68.45 dB (ff) | extracted ota1 | met |
| ota1_phase_margin | at least 60 deg | 86.9 deg (ff) | extracted ota1 | met |
| settling | at most 0.1% | 0.084% (ss) | extracted core | met |
| settling, drawn core alone | at most 0.1% | 0.041% (ss) | extracted core | met |
| offset | at most 1 mV | 0.349 mV (ff, sample 24) | extracted core, 30 samples | met |
| ota2_phase_margin | at least 45 deg | 83.9 deg (ff) | schematic | met |
| bias_startup | at most 100 us | 4.63 us (ss, 1 us ramp) | schematic | met |
| integrator1_pole (own row) | at most 0.3% | 0.195% (ff) | extracted core | met |
| comparator_ready (own row) | at most 50 ns | 5.60 ns (ss) | schematic | met |
| lost_packets, both rows (own) | 0 | 0 (every corner and level) | extracted core | met |
| phase_gap (own row) | at least 0.5 ns | 0.689 ns (ff) | schematic | met |
| sndr, sndr_stretch, hd2, model_agreement | | | model | pending: model not built |
| decimator rows | | | logic | pending: decimator not built |

signoff/integrator1.toml ended SIGNOFF PASS (DRC and LVS of the four drawn
cells, the settling row of the drawn core alone, two planted faults caught)
and signoff/modulator.toml SIGNOFF OPEN, with only the model and decimator
rows open. The corner crossings, the noise estimate and the layout are in
the datasheet.

## 3 Use

The project needs `signoff`, the sign-off command installed on this machine
(`signoff help`); only its last line SIGNOFF PASS means signed off. It also
needs ngspice with the sky130A kit under `$PDK_ROOT`, Magic and KLayout, GNU
make, and Python 3 with numpy and pytest. The two commands below set up the
tools and run the tests and the sign-off.

    make setup
    make test

`make test` runs the short tests of the measurement code (pytest), builds the
gm/ID tables (`make gmid`, into build/gmid) and the GDS of the drawn first
integrator (`make layout`, into build/layout), runs `signoff run` on every
configuration in signoff/ and prints signoff/pending, the list of what is not
met or not built yet. signoff/integrator1.toml checks DRC and LVS of the
four drawn cells and the settling of the drawn core alone;
signoff/modulator.toml holds every other row.

`signoff sim signoff/modulator.toml BENCH --corner tt` runs one bench at one
corner. Three make targets run what is too long for CI and is recorded in the
datasheet: `make crossings` (each block's shortest bench at the five corner
crossings), `make levels` (modulator_dc at thirteen DC levels at tt) and
`make mismatch` (modulator_dc with ten mismatch samples, and the check that
every capacitor unit and input-pair finger draws its own mismatch).

One modulator_dc run on the extracted first integrator takes about 19
minutes of CPU time at tt (signoff sim at level -0.15, trtol = 1, two runs
together took 37.5 CPU-minutes), three times the 6 minutes it took at the
default time step. The CI run named in section 2 took 1307 s of wall time on
8 cores.

## 4 Not built yet

The real-number SystemVerilog model with its characterisation and FFT code,
the sinc3 decimator with its benches and flow script, and the planted faults
in the model and the logic are not built. Each stands in signoff/pending with
its reason, as does the noise budget of ota1, which is measured and not met.

## 5 Documents

The swap-sigma datasheet gives the design, the timing, the budgets and the
definition of every bench figure. The design review table keeps the findings
against the plan and the bench that covers each, and doc/notes holds one note
for each design failure met so far and one design note for each block.
