* ============================================================================
* integrator1.spice -- P2D first integrator, drawn core
* ============================================================================

.subckt integrator1 vin vcm vrefp vrefn out1 out2
+ p1 p1b p1d p1db p2 p2b p2d p2db
+ ar1 ar1b ar0 ar0b br1 br1b br0 br0b
+ rst ibias1 vdd vss

* ---------------------------------------------------------------- leaves
* The parasitics come from the extracted layout.
xsampler  vin vcm vrefp vrefn vg
+         p1 p1b p1d p1db p2 p2b p2d p2db
+         ar1 ar1b ar0 ar0b br1 br1b br0 br0b vdd vss  p2d_sampler
xfeedback vg out1 vcm out2 p1 p1b p2 p2b p2d p2db rst vdd vss plate1 plate2  integrator1_feedback
xota      vcm vg out1 ibias1 vdd vss  ota1

.ends integrator1
