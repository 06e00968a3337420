* integrator1_alone -- drawn first integrator alone, settling of each transfer
* ============================================================================
* The phases come from the bench's sources on the phase generator's schedule
* at ss (edges 1 ns, non-overlap 1.5 to 2 ns), ibias1 from a bench current,
* and out1 drives the second integrator. The transfers and the measure are
* those of integrator1_settling: vin = vcm - 0.24 V, bits 1, 0, 0, ..., at the
* real period and at eight times the period.
* ============================================================================
.include ip/integrator2.spice
.include ip/integrator2_network.spice
.include ip/ota2.spice

.param per=3906.25n vin_offset=-0.24

* ---------------------------------------------------------------- supply, references, input
vdd       vdd           0      {vdd}
vvcm      vcm_source    0      {vcm}
rvcm      vcm_source    vcm    100
vvrefp    vrefp_source  0      {vcm+0.4}
rvrefp    vrefp_source  vrefp  100
vvrefn    vrefn_source  0      {vcm-0.4}
rvrefn    vrefn_source  vrefn  100
vvin      vin_source    0      {vcm+vin_offset}
rvin      vin_source    vin    1k
iibias1   ibias1        0      1u
iibias2   ibias2        0      0.5u

* ---------------------------------------------------------------- clock and reset
* clk only marks the phases for the measure; the phases below follow it
vclk      clk           0      pulse({vdd} 0 {per/2} 5n 5n {per/2-5n} {per})
vrst      rst_source    0      pwl(0 {vdd} {4.25*per} {vdd} {4.25*per+5n} 0)
rrst      rst_source    rst    50

* ---------------------------------------------------------------- phases
* delays from the middle of the clock edge, as the phase generator gives
* them at ss: p2 falls 1 ns after clk rises, p2d 2.5 ns, p1 rises 5 ns and
* p1d 7 ns; p1 falls 1.5 ns after clk falls, p1d 3 ns, p2 rises 5.5 ns and
* p2d 7.5 ns
vp1       p1            0      pulse(0 {vdd} 7.5n 1n 1n {per/2-4.5n} {per})
vp1b      p1b           0      pulse({vdd} 0 7.5n 1n 1n {per/2-4.5n} {per})
vp1d      p1d           0      pulse(0 {vdd} 9n 1n 1n {per/2-5n} {per})
vp1db     p1db          0      pulse({vdd} 0 9n 1n 1n {per/2-5n} {per})
vp2       p2            0      pulse(0 {vdd} {per/2+7.5n} 1n 1n {per/2-5.5n} {per})
vp2b      p2b           0      pulse({vdd} 0 {per/2+7.5n} 1n 1n {per/2-5.5n} {per})
vp2d      p2d           0      pulse(0 {vdd} {per/2+9.5n} 1n 1n {per/2-6n} {per})
vp2db     p2db          0      pulse({vdd} 0 {per/2+9.5n} 1n 1n {per/2-6n} {per})

* ---------------------------------------------------------------- decision, v(4) = 1, then 0
* ready rises 50 ns into phase 2; the selects are the phase generator's gates
vready    ready         0      pulse(0 {vdd} {per/2+50n} 1n 1n {per/2-60n} {per})
vq        q             0      pwl(0 0 {4.5*per+20n} 0 {4.5*per+21n} {vdd} {5.5*per+20n} {vdd} {5.5*per+21n} 0)
vqb       qb            0      pwl(0 {vdd} {4.5*per+20n} {vdd} {4.5*per+21n} 0 {5.5*per+20n} 0 {5.5*per+21n} {vdd})
xar1nand  p2d ready q   0 0 vdd vdd  ar1b  sky130_fd_sc_hd__nand3_1
xar1inv   ar1b          0 0 vdd vdd  ar1   sky130_fd_sc_hd__inv_1
xar0nand  p2d ready qb  0 0 vdd vdd  ar0b  sky130_fd_sc_hd__nand3_1
xar0inv   ar0b          0 0 vdd vdd  ar0   sky130_fd_sc_hd__inv_1
xbr1nand  p1d q         0 0 vdd vdd  br1b  sky130_fd_sc_hd__nand2_1
xbr1inv   br1b          0 0 vdd vdd  br1   sky130_fd_sc_hd__inv_1
xbr0nand  p1d qb        0 0 vdd vdd  br0b  sky130_fd_sc_hd__nand2_1
xbr0inv   br0b          0 0 vdd vdd  br0   sky130_fd_sc_hd__inv_1

* ---------------------------------------------------------------- first integrator and its load
xint1     vin vcm vrefp vrefn out1 vcm
+         p1 p1b p1d p1db p2 p2b p2d p2db
+         ar1 ar1b ar0 ar0b br1 br1b br0 br0b
+         rst ibias1 vdd 0  integrator1
xint2     out1 vcm vrefp vrefn out2
+         p1 p1b p1d p1db p2 p2b p2d p2db br1 br1b br0 br0b
+         rst ibias2 vdd 0  integrator2

.save v(out1) v(clk) v(rst) v(vdd)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* real period, to the end of phase 1 of period 7
tran 2n 30.3u
wrdata settling_fast.txt v(out1) v(clk) v(rst) v(vdd)

* eight times the period
alterparam per=31.25u
reset
tran 16n 242.2u
wrdata settling_slow.txt v(out1) v(clk) v(rst) v(vdd)
.endc
.end
