======================
Bias: start-up pull-up
======================

The first start-up pulled its start node up through one pfet_01v8
(w = 0.42 um, l = 20 um) with its gate at vss. In bias_startup at tt and
1.8 V that pfet sourced more than the unit nfet on nbias could sink, so the
start node sat at 1.23 V in the conducting state. The kick device stayed on
and pushed extra current into nbias. Moving the gate of the pull-up to nbias
released the start node (7 mV at tt), but the pull-up then drew 57 nA at tt
and 0.14 uA at tt with 1.98 V.

The pull-up gate now sits on the cascode bias, which is near vss only while
the core is off. The device is split into three pfets of l = 20 um in series,
because an instance with l = 60 um stops ngspice with "could not find a valid
modelname" (the pfet_01v8 bins end at l = 20 um). In bias_startup the pull-up
now draws 1.5 nA at tt and 15 nA at ff, and every ramp still starts.
