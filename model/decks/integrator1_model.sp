* integrator1_model -- first-integrator packets and pole for the model
* ============================================================================
* integrator1_model.sp -- packets against vin and the signed pole
* ============================================================================
* One run from reset. The sources vin, rst, q and qb, the options and the
* waveform file are written by model/integrator.py at the markers: short
* resets, each followed by one packet of A and one of B at a vin and a bit,
* or by a pole trajectory.

.include ip/integrator2.spice

* ---------------------------------------------------------------- supply, references
vdd       vdd           0      {vdd}
vvcm      vcm_source    0      {vcm}
rvcm      vcm_source    vcm    100
vvrefp    vrefp_source  0      {vcm+0.4}
rvrefp    vrefp_source  vrefp  100
vvrefn    vrefn_source  0      {vcm-0.4}
rvrefn    vrefn_source  vrefn  100
rvin      vin_source    vin    1k

* ---------------------------------------------------------------- clock, reset, decision
vclk      clk_source    0      pulse({vdd} 0 {per/2} 5n 5n {per/2-5n} {per})
rclk      clk_source    clk    50
rrst      rst_source    rst    50
vready    ready_source  0      pulse(0 {vdd} {per/2+50n} 5n 5n {per/2-60n} {per})
rready    ready_source  ready  50
rq        q_source      q      50
rqb       qb_source     qb     50

* ---------------------------------------------------------------- blocks
xbias     ibias1 ibias2 vdd 0  bias
xphases   clk q qb ready
+         p1 p1b p1d p1db p2 p2b p2d p2db clkc
+         ar1 ar1b ar0 ar0b br1 br1b br0 br0b vdd 0  phase_generator
xint1     vin vcm vrefp vrefn out1 vcm
+         p1 p1b p1d p1db p2 p2b p2d p2db
+         ar1 ar1b ar0 ar0b br1 br1b br0 br0b
+         rst ibias1 vdd 0  integrator1
xint2     out1 vcm vrefp vrefn out2
+         p1 p1b p1d p1db p2 p2b p2d p2db br1 br1b br0 br0b
+         rst ibias2 vdd 0  integrator2

*OPTIONS*
.save v(out1) v(clk) v(rst) v(vdd) v(vin_source) v(vcm_source)

* ---------------------------------------------------------------- sources
*SOURCES*

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n *STOP* 0 50n
wrdata *WAVES* v(out1) v(clk) v(rst) v(vdd) v(vin_source) v(vcm_source)
.endc
.end
