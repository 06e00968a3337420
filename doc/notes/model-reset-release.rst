==============================================
Model: packets read after an early reset release
==============================================

1 Failure
=========

The first characterisation of the first integrator for the model read A's
packet at ss up to 7.3 mV away from a (x -/+ Vref) at x = +/-0.4 V with
bit 0, and B's packet by the same amount the other way. The check of the
packets stopped the model bench at ss. At tt the split was below 1 mV.

2 Cause
=======

Each packet run starts from a reset released a quarter into phase 1. In
that phase B transfers the packet it sampled at the previous setting, and
with Ci1 shorted the OTA must dump it through the reset switch. At ss the
OTA slews for about 1.2 us on the largest packets, so a quarter period
(0.98 us) was not enough and the rest of the packet reached Ci1 after the
release. out1 at the end of phase 1, taken as y1 = 0, then held that rest,
which showed up twice in A's reading and was taken back from B's. The sum
of the two packets was correct within 0.1 mV.

3 Fix
=====

The packet and pole runs now hold reset until 0.45 of the way into phase 1.
At ss the two halves then agree with a (x -/+ Vref) within 1 mV and their
sum within 0.7 mV over x = -0.4 to +0.4 V (model_sine at ss, signoff sim of
2026-12-23). A tighter tolerance (reltol 1e-5) changed the sums by less
than 0.1 mV, and is kept, because at the default the sums scattered by
about 0.1 mV, which the cubic fit turned into HD2 of -71 dBc at tt.
