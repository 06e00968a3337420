=====================================
OTA: ota1 gain at ss, 1.62 V and 85 C
=====================================

ota1_ac met its gain at the three corners, but at ss with 1.62 V and 85 C it
read 56.8 dB with out at vcm - 0.35 V (0.46 V). The nfet cascode had
l = 1 um and kept only 0.15 V. The strongly inverted bias diodes lose less
gate voltage with temperature than the weakly inverted cascodes, so in the
same runs the folding node rose from 0.22 V at -20 C to 0.27 V at 85 C. The
pfet side lost its margin the same way at vcm + 0.35 V.

The cascodes were lengthened to l = 2 um and widened into weak inversion, and
the ncn and ncp diodes were shortened (l = 8 um and 6 um) to bring both the
folding node and the mirror drain back to about 0.2 V at -20 C. ota1_ac, fed
by a fixed 1 uA bench current, then read 63.7 dB at that crossing, where the nfet cascode keeps 0.21 V, and
68.5 dB or more at the three corners.
