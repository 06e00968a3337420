* ============================================================================
* sd2_modulator.spice -- second-order P2D delta-sigma modulator, top level
* ============================================================================

.subckt sd2_modulator vin vcm vrefp vrefn clk rst bit vdd vss

* ---------------------------------------------------------------- blocks
xbias     ibias1 ibias2 vdd vss  bias
xphases   clk bit qb ready
+         p1 p1b p1d p1db p2 p2b p2d p2db clkc
+         ar1 ar1b ar0 ar0b br1 br1b br0 br0b vdd vss  phase_generator
xint1     vin vcm vrefp vrefn out1 out2
+         p1 p1b p1d p1db p2 p2b p2d p2db
+         ar1 ar1b ar0 ar0b br1 br1b br0 br0b
+         rst ibias1 vdd vss  integrator1
xint2     out1 vcm vrefp vrefn out2
+         p1 p1b p1d p1db p2 p2b p2d p2db br1 br1b br0 br0b
+         rst ibias2 vdd vss  integrator2
xcomp     out2 vcm clkc bit qb ready vdd vss  comparator

* ---------------------------------------------------------------- wire estimates, 2 fF + 0.2 fF/um
* phases and selects run about 150 um, bias lines, out1 and out2 about 200 um
cest_p1     p1      vss  32f
cest_p1b    p1b     vss  32f
cest_p1d    p1d     vss  32f
cest_p1db   p1db    vss  32f
cest_p2     p2      vss  32f
cest_p2b    p2b     vss  32f
cest_p2d    p2d     vss  32f
cest_p2db   p2db    vss  32f
cest_ar1    ar1     vss  22f
cest_ar1b   ar1b    vss  22f
cest_ar0    ar0     vss  22f
cest_ar0b   ar0b    vss  22f
cest_br1    br1     vss  32f
cest_br1b   br1b    vss  32f
cest_br0    br0     vss  32f
cest_br0b   br0b    vss  32f
cest_clkc   clkc    vss  12f
cest_bit    bit     vss  12f
cest_qb     qb      vss  12f
cest_ready  ready   vss  12f
cest_ib1    ibias1  vss  42f
cest_ib2    ibias2  vss  42f
cest_out1   out1    vss  42f
cest_out2   out2    vss  42f

.ends sd2_modulator
