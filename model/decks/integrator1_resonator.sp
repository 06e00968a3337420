integrator1_resonator -- resonator coefficient g for the model
* ============================================================================
* integrator1_resonator.sp -- the resonator bench at out2 - vcm = +/- 0.2 V
* ============================================================================
* Three runs from one period of reset at vin = vcm with the same alternating
* bits, out2 at vcm and then at vcm +/- 0.2 V. The model takes the mean of
* the two values of g, read as the bench reads them.
* ============================================================================
.include ip/integrator1.spice
.include ip/integrator2.spice

.param per=3906.25n out2_offset=0

* ---------------------------------------------------------------- supply, references, input
vdd       vdd           0      {vdd}
vvcm      vcm_source    0      {vcm}
rvcm      vcm_source    vcm    100
vvrefp    vrefp_source  0      {vcm+0.4}
rvrefp    vrefp_source  vrefp  100
vvrefn    vrefn_source  0      {vcm-0.4}
rvrefn    vrefn_source  vrefn  100
vvin      vin_source    0      {vcm}
rvin      vin_source    vin    1k

* out2 stands for integrator2's output, which holds its level in phase 2
vout2     out2_source   0      {vcm+out2_offset}
rout2     out2_source   out2   1k

* ---------------------------------------------------------------- clock, reset, decision
vclk      clk_source    0      pulse({vdd} 0 {per/2} 5n 5n {per/2-5n} {per})
rclk      clk_source    clk    50
vrst      rst_source    0      pwl(0 {vdd} {1.25*per} {vdd} {1.25*per+5n} 0)
rrst      rst_source    rst    50
vready    ready_source  0      pulse(0 {vdd} {per/2+50n} 5n 5n {per/2-60n} {per})
rready    ready_source  ready  50

* bits 1, 0, 1, ... from period 1, so y1 stays within two packets of vcm
vq        q_source      0      pwl(0 0 {1.5*per+20n} 0 {1.5*per+25n} {vdd}
+                                  {2.5*per+20n} {vdd} {2.5*per+25n} 0
+                                  {3.5*per+20n} 0 {3.5*per+25n} {vdd}) r={1.5*per+25n}
vqb       qb_source     0      pwl(0 {vdd} {1.5*per+20n} {vdd} {1.5*per+25n} 0
+                                  {2.5*per+20n} 0 {2.5*per+25n} {vdd}
+                                  {3.5*per+20n} {vdd} {3.5*per+25n} 0) r={1.5*per+25n}
rq        q_source      q      50
rqb       qb_source     qb     50

* ---------------------------------------------------------------- blocks
xbias     ibias1 ibias2 vdd 0  bias
xphases   clk q qb ready
+         p1 p1b p1d p1db p2 p2b p2d p2db clkc
+         ar1 ar1b ar0 ar0b br1 br1b br0 br0b vdd 0  phase_generator
xint1     vin vcm vrefp vrefn out1 out2
+         p1 p1b p1d p1db p2 p2b p2d p2db
+         ar1 ar1b ar0 ar0b br1 br1b br0 br0b
+         rst ibias1 vdd 0  integrator1

* ---------------------------------------------------------------- next stage
xint2     out1 vcm vrefp vrefn int2_out
+         p1 p1b p1d p1db p2 p2b p2d p2db br1 br1b br0 br0b
+         rst ibias2 vdd 0  integrator2

* ---------------------------------------------------------------- step control
* g moves out1 by only 40 uV a period at 0.1 V, while at ss out1 ends each
* transfer 0.09% of its step short of its final value. A transfer that
* starts a fraction of a nanosecond late in one run then reads several
* microvolts off, so every run is made to take the same short steps over
* the first 11 ns after each clock edge: breakpoints every 0.5 ns from 1.5
* ns, as in modulator_dc. Without them g read up to 12% apart between
* levels at ss. These sources drive nothing but their resistors.
vstep0    step0         0      pulse(0 1 1.5n 0.5n 0.5n 0.5n {per})
rstep0    step0         0      1k
vstep1    step1         0      pulse(0 1 3.5n 0.5n 0.5n 0.5n {per})
rstep1    step1         0      1k
vstep2    step2         0      pulse(0 1 5.5n 0.5n 0.5n 0.5n {per})
rstep2    step2         0      1k
vstep3    step3         0      pulse(0 1 7.5n 0.5n 0.5n 0.5n {per})
rstep3    step3         0      1k
vstep4    step4         0      pulse(0 1 9.5n 0.5n 0.5n 0.5n {per})
rstep4    step4         0      1k
vstep5    step5         0      pulse(0 1 {per/2+1.5n} 0.5n 0.5n 0.5n {per})
rstep5    step5         0      1k
vstep6    step6         0      pulse(0 1 {per/2+3.5n} 0.5n 0.5n 0.5n {per})
rstep6    step6         0      1k
vstep7    step7         0      pulse(0 1 {per/2+5.5n} 0.5n 0.5n 0.5n {per})
rstep7    step7         0      1k
vstep8    step8         0      pulse(0 1 {per/2+7.5n} 0.5n 0.5n 0.5n {per})
rstep8    step8         0      1k
vstep9    step9         0      pulse(0 1 {per/2+9.5n} 0.5n 0.5n 0.5n {per})
rstep9    step9         0      1k

* xmu = 0.45 damps the trapezoidal rule a little. At the default, out1
* rang by up to 20 uV from one time point to the next in phase 1. The step
* is held at 10 ns, because 20 ns moved g by up to 4% at ss.
.options klu xmu=0.45

.save v(out1) v(clk) v(rst) v(vdd) v(out2_source) v(vcm_source)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* reference with out2 at vcm, then +/- 0.2 V, each to the end of phase 1
* of period 5
tran 10n 21.55u 0 10n
wrdata resonator_0.txt v(out1) v(clk) v(rst) v(vdd) v(out2_source) v(vcm_source)

alterparam out2_offset=0.2
reset
tran 10n 21.55u 0 10n
wrdata resonator_p02.txt v(out1) v(clk) v(rst) v(vdd) v(out2_source) v(vcm_source)

alterparam out2_offset=-0.2
reset
tran 10n 21.55u 0 10n
wrdata resonator_m02.txt v(out1) v(clk) v(rst) v(vdd) v(out2_source) v(vcm_source)
.endc
.end
