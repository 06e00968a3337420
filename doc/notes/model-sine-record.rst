=====================================================
Model: the transistor sine record read with few bins
=====================================================

1 Failure
=========

The first comparison of the transistor modulator with the model on a
-6 dBFS sine at tt (4,096 periods, bin 7, make sine of 2026-12-23 at
trtol = 1) read SNDR 77.1 dB for the transistors against 81.2 dB for the
model, a gap of 4.1 dB where the model must hold 2 dB. HD2 read -82.5 dBc
against -86.0 dBc. The post-processing of both runs had stopped ("no noise
bins beside bins 4 to 10"), and the figures were computed by hand with the
harmonic windows left out.

2 Cause
=======

The gap was the scatter of the estimate, not a missing effect.

A 4,096-period record holds 16 bins below 1 kHz. The spectrum code's windows
of +/-3 bins and its DC bins 0 to 3 leave six of them as noise bins, so
the noise under the signal and HD2 windows was extrapolated from a handful
of bins, each a chi-square draw of two degrees of freedom. The model with
the same tt parameters, run on a record of the same length and bin with 16
noise seeds, scattered from 76.5 dB to 79.0 dB when the noise was summed
over every in-band bin but the signal's three, and from 78.4 dB to 85.1 dB
with the narrow windows of the fix below. The model record and the
transistor record of the first comparison were one draw each.

The transistors' own record was also read period by period
(tools/integrator_fit.py on that record): out1 at the end of each phase,
fitted against the bit, vin to the third power, y1 to the third power and
vin's slope, leaves 5.8 uV rms after phase 1 and 19.9 uV after phase 2, and
no transfer more than 0.07 mV off. Referred to the input, the in-band part
of what the fit leaves is 1.6 uV rms, 98.7 dB below the signal. The first
integrator of the transistor run therefore does nothing per period that the
model's packets do not hold, at the level of the gap.

3 Fix
=====

- model/spectrum.py takes the DC and tone windows as arguments. A short
  coherent record uses the exact windows of the periodic Hann window: DC
  bins 0 and 1 and +/-1 bin around each tone, which leaves nine noise bins
  on this record. It also prints the noise floor expected under each
  harmonic window (hd2_floor_dbc), so that a harmonic at its floor reads as
  noise.
- The sine of benches/modulator_sine.sp starts at the release of reset with
  a phase given per run, as the model's input does, and make sine runs it
  at four phases. model_record runs the model at the same phase on 16 noise
  draws, and once without noise, since the transient has no device noise.
- tools/sine_record.py averages the power spectra of all transistor records
  and of all model draws and compares the two means, with the spread of the
  model's single draws beside them.

The figures of the averaged comparison are in the datasheet (section 7).

4 Results
=========

On the mean of four transistor records at tt (make sine, 2026-12-23 and
24, trtol = 1), the transistors read SNDR 82.7 dB and HD2 -85.0 dBc; the
model on the same records read 81.1 dB and -85.2 dBc with its noise (64
draws) and 81.5 dB and -84.2 dBc without it (4 records). Every difference
is within 2 dB. Single transistor records read from 79.1 dB to 88.4 dB.
The period-by-period fit of the four records leaves 1.5 to 2.3 uV rms in
band, referred to the input.
