* ============================================================================
* integrator2.spice -- second integrator with estimated parasitics
* ============================================================================

.subckt integrator2 in vcm vrefp vrefn out2
+ p1 p1b p1d p1db p2 p2b p2d p2db br1 br1b br0 br0b
+ rst ibias2 vdd vss

* ---------------------------------------------------------------- leaves
xnetwork  in vcm vrefp vrefn vg2 out2
+         p1 p1b p1d p1db p2 p2b p2d p2db br1 br1b br0 br0b rst
+         cin_bot cd_bot vdd vss  integrator2_network
xota      vcm vg2 out2 ibias2 vdd vss  ota2

* ---------------------------------------------------------------- bottom-plate estimates, 1% of each MIM
cest_cin    cin_bot  vss  7f
cest_cd     cd_bot   vss  4f

* ---------------------------------------------------------------- wire estimates, 2 fF + 0.2 fF/um
cest_vg2    vg2      vss  12f
cest_out2   out2     vss  12f

.ends integrator2
