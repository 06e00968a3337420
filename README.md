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
and simulated on transistors in ngspice. The sinc3 decimator, the
real-number model and the layout of the first integrator are not built yet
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
integrator1, integrator2 and sd2_modulator join them and carry the estimated
wire and bottom-plate capacitances. The top cell has the ports below.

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

The figures below come from the CI run of `signoff run signoff/modulator.toml`
on 2026-12-23. Every figure is from the schematic (transistors, with junction
areas and estimated parasitics); nothing is extracted yet and the model is not
built. The worst value over the row's corners, levels and samples is given,
and then the value at tt.

| Row | Limit | Worst (where) | tt | Source | Status |
|---|---|---|---|---|---|
| analog_power | at most 36 uW | 24.52 uW (tt, level 0.5) | 24.52 uW | schematic | met |
| function_typical | at most 0.5% | 0.353% (tt, level -0.25) | 0.353% | schematic | met |
| function_corners | at most 0.5% | 0.281% (tt, level 0.5) | 0.281% | schematic | met |
| ota1_gain | at least 60 dB | 68.76 dB (ff) | 69.29 dB | schematic | met |
| ota1_phase_margin | at least 60 deg | 87.3 deg (ff) | 88.4 deg | schematic | met |
| settling | at most 0.1% | 0.060% (ss) | (ss only) | schematic | met |
| offset | at most 1 mV | 0.678 mV (ff, sample 24) | 0.259 mV | schematic, 30 samples | met |
| ota2_phase_margin | at least 45 deg | 83.9 deg (ff) | 84.7 deg | schematic | met |
| bias_startup | at most 100 us | 4.67 us (ss, 1 us ramp) | 2.07 us | schematic | met |
| integrator1_pole (own row) | at most 0.3% | 0.219% (ff) | 0.052% | schematic | met |
| sndr, sndr_stretch, hd2 | | | | model | pending: model not built |
| model_agreement | at most 1% | | | model | pending: model not built |
| decimator rows | | | | logic | pending: decimator not built |

Every transistor row is met at ss and ff as well as at tt. The run's
modulator_dc benches at level 0.5 printed the settled extremes of out1 and
out2 below, read at the end of every phase over the 512 measured periods.

| Corner | vcm (V) | out1 (V) | out2 (V) |
|---|---|---|---|
| tt | 0.90 | 0.651 to 1.120 | 0.815 to 1.100 |
| ss | 0.81 | 0.512 to 1.079 | 0.686 to 1.061 |
| ff | 0.99 | 0.718 to 1.234 | 0.897 to 1.219 |

At tt out1 stays within vcm - 0.249 V and vcm + 0.220 V, and out2 within
vcm - 0.085 V and vcm + 0.200 V. The unsettled peaks are larger. At tt the
same run printed out1 from 0.519 V to 1.246 V and out2 from 0.581 V to
1.388 V (out1_peak and out2_peak), the short excursions at the start of each
transfer before the OTAs have responded.

One modulator_dc run (580 clock periods, 305 MOSFETs of which 134 are in the
phase generator's standard cells) took 4 min 36 s of CPU time at tt on this
machine (schematic, `signoff sim` at tt, level 0.5). The whole CI run took
the wall time given in section 3.

## 3 Use

The project needs `signoff`, the sign-off command installed on this machine
(`signoff help`); only its last line SIGNOFF PASS means signed off. It also
needs ngspice with the sky130A kit under `$PDK_ROOT`, GNU make, and Python 3
with numpy and pytest. The two commands below set up the tools and run the
tests and the sign-off.

    make setup
    make test

`make test` runs the short tests of the measurement code (pytest), builds the
gm/ID tables (`make gmid`, into build/gmid), runs `signoff run` on every
configuration in signoff/ and prints signoff/pending, the list of what is not
met or not built yet. `signoff sim signoff/modulator.toml BENCH --corner tt`
runs one bench at one corner, including the design benches phase_timing and
comparator_decision, which have no rows. Two CI runs of 2026-12-23 (`bash
.ci/run` in a clean clone, empty HOME) took 525 s and 678 s of wall time on
8 cores, of which the sign-off took 476 s and 620 s.

## 4 Not built yet

The real-number SystemVerilog model with its characterisation and FFT code,
the sinc3 decimator with its benches and flow script, the layout of the first
integrator, and the planted faults in the model, the layout and the logic are
not built. Each stands in signoff/pending with its reason.

## 5 Documents

The swap-sigma datasheet gives the design, the timing, the budgets and the
definition of every bench figure. The design review table keeps the findings
against the plan and the bench that covers each, and doc/notes holds one note
for each design failure met so far and one design note for each block.
