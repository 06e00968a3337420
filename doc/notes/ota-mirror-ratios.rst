============================
OTA: current ratios by width
============================

The first cut of ota1 set its mirror ratios by width alone. In an operating
point of that cell at tt, a pfet_01v8 source of w = 1 um beside the w = 2 um
ibias diode carried 0.71 uA instead of 0.5 uA, and the w = 7 um folding sinks
carried 8.9 times the current of their w = 1 um diode instead of 7 times. The
cell drew 15.3 uA from vdd against the 11 uA budget. The narrow-width effect
of the PDK makes the current per micron depend on the finger width. Every
ratio is now built from identical fingers (nf) of one unit device, and
ota1_ac at tt reads 9.2 uA with each branch within 3% of its design current.
