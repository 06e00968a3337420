==========================
Bias: start-up pull-up
==========================

1 Start-up that never released
==============================

The first start-up pulled its start node up through one pfet_01v8
(w = 0.42 um, l = 20 um) with its gate at vss. At tt and 1.8 V that pfet
sourced more than the unit nfet on nbias could sink, so the start node sat
at 1.23 V in the conducting state. The kick device stayed on and pushed
extra current into nbias. The gate of the pull-up was moved to nbias, which
released the start node (7 mV at tt), but the pull-up still drew 57 nA at tt
and 0.14 uA at tt with 1.98 V.

2 Fix
=====

The pull-up gate now sits on the cascode bias (0.88 V), which is near vss
only while the core is off. The device is split into three pfets of
l = 20 um in series, because an instance with l = 60 um stops ngspice with
"could not find a valid modelname" (the pfet_01v8 bins end at l = 20 um).
The pull-up now draws 1.5 nA at tt and 15 nA at ff, and every ramp of
bias_startup still starts.
