* ============================================================================
* integrator1.spice -- P2D first integrator with estimated parasitics
* ============================================================================

.subckt integrator1 vin vcm vrefp vrefn out1
+ p1 p1b p1d p1db p2 p2b p2d p2db
+ ar1 ar1b ar0 ar0b br1 br1b br0 br0b
+ rst ibias1 vdd vss

* ---------------------------------------------------------------- leaves
xsampler  vin vcm vrefp vrefn vg
+         p1 p1b p1d p1db p2 p2b p2d p2db
+         ar1 ar1b ar0 ar0b br1 br1b br0 br0b
+         csa_bot csb_bot vdd vss  p2d_sampler
xfeedback vg out1 vcm p1 p1b p2 p2b rst
+         plate1 plate2 cc1_bot cc2_bot vdd vss  integrator1_feedback
xota      vcm vg out1 ibias1 vdd vss  ota1

* ---------------------------------------------------------------- bottom-plate estimates, 1% of each MIM
cest_csa    csa_bot  vss  20f
cest_csb    csb_bot  vss  20f
cest_pl1    plate1   vss  70f
cest_pl2    plate2   vss  70f
cest_cc1    cc1_bot  vss  0.75f
cest_cc2    cc2_bot  vss  0.75f

* ---------------------------------------------------------------- wire estimates, 2 fF + 0.2 fF/um
cest_vg     vg       vss  22f
cest_out1   out1     vss  22f
cest_vin    vin      vss  12f
cest_vcm    vcm      vss  22f
cest_vrefp  vrefp    vss  12f
cest_vrefn  vrefn    vss  12f

.ends integrator1
