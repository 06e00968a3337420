# Test cases

## 1. Excerpts of modulator runs

The waveform files here are excerpts of modulator_dc runs
(benches/modulator_dc.sp on the extracted integrator1). They are generated
by tools/cut_case.py, which copies the rows of a number of whole periods
from a run's modulator.txt, unchanged and with the columns time, v(bit),
v(clk), v(vdd) and v(xdut.out1) only. No row is added or edited. An excerpt
starts a quarter period into phase 1 of its first period, so it holds no
reset release, and tests/test_packets.py reads it from its first sample.
The generator checks that the excerpt reads as the same transfers as the
whole run.

The excerpts are listed in the table below. Periods are counted from the
start of the run (reset is released 4.25 periods in).

| File                | Run                                             | Rows kept                     | Periods | Wrong transfers      |
|---------------------|-------------------------------------------------|-------------------------------|---------|----------------------|
| `packets_clean.txt` | ff, level 0.5, default trtol, 2.2676 ms         | 1024.50 to 1117.63 us (2,397) | 24      | none                 |
| `packets_wrong.txt` | ff, level 0.5, default trtol, tmax 1 us, 120 us | 25.02 to 117.51 us (1,804)    | 24      | phase 2 of period 15 |

Both runs are the deck of the sign-off run at ff, level 0.5, with trtol = 1
removed from .options, so ngspice used its default. The second also ran
for 120 us only with a maximum step of 1 us (`tran 10n 120u 0 1u`).

The clean run read no wrong transfer in its 1,150, the largest 1.2 mV off
the fit, and lost no packet. Its excerpt covers period 274, where an older
run at the same settings took B's packet from the wrong reference.

In the short run, ready never rose in phase 2 of period 15, so A's packet
of bit 1, a (x - Vref) = -28.6 mV, was lost and that transfer lies 28.6 mV
off the fit. The others lie within 4.8 mV, because the 1 us step leaves the
run far less accurate than the bench.

The excerpts were made with:

    python3 tools/cut_case.py RUN/modulator.txt tests/cases/packets_clean.txt --first 262 --periods 24
    python3 tools/cut_case.py RUN/modulator.txt tests/cases/packets_wrong.txt --first 6 --periods 24
