* ============================================================================
* phase_generator.spice   non-overlapping phases and DAC selects
* ============================================================================

.subckt phase_generator clk q qb ready p1 p1b p1d p1db p2 p2b p2d p2db clkc
+ ar1 ar1b ar0 ar0b br1 br1b br0 br0b vdd vss

* ---------------------------------------------------------------- clock input
xclkinv    clk                vss vss vdd vdd  clkb   sky130_fd_sc_hd__inv_1

* ---------------------------------------------------------------- phase 1
* Each phase starts from the loaded delayed port of the other phase, plus
* one delay cell of margin, so the gap holds whatever the port load is.
xp1nor     clkb p2dg          vss vss vdd vdd  p1n    sky130_fd_sc_hd__nor2_1
xp1drv     p1n                vss vss vdd vdd  p1     sky130_fd_sc_hd__buf_1
xp1bdrv    p1n                vss vss vdd vdd  p1b    sky130_fd_sc_hd__clkinv_1

* p1 to p1d delay
* clkdlybuf4s50 gives the most delay per cell. dlygate4sd3 is avoided because
* its hvt pfet fails the model parameter check at ss. Three cells give 0.7 ns
* at ff; longer lines made the modulator run too slow to simulate.
xp1dly1    p1n                vss vss vdd vdd  p1t1   sky130_fd_sc_hd__clkdlybuf4s50_1
xp1dly2    p1t1               vss vss vdd vdd  p1t2   sky130_fd_sc_hd__clkdlybuf4s50_1
xp1dly3    p1t2               vss vss vdd vdd  p1dn   sky130_fd_sc_hd__clkdlybuf4s50_1
xp1ddrv    p1dn               vss vss vdd vdd  p1d    sky130_fd_sc_hd__buf_1
xp1dbdrv   p1dn               vss vss vdd vdd  p1db   sky130_fd_sc_hd__clkinv_1

* p1d to p2 gap
xp1gap1    p1d                vss vss vdd vdd  p1dg   sky130_fd_sc_hd__clkdlybuf4s50_1

* ---------------------------------------------------------------- phase 2
xp2nor     clk p1dg           vss vss vdd vdd  p2n    sky130_fd_sc_hd__nor2_1
xp2drv     p2n                vss vss vdd vdd  p2     sky130_fd_sc_hd__buf_1
xp2bdrv    p2n                vss vss vdd vdd  p2b    sky130_fd_sc_hd__clkinv_1

* p2 to p2d delay
xp2dly1    p2n                vss vss vdd vdd  p2t1   sky130_fd_sc_hd__clkdlybuf4s50_1
xp2dly2    p2t1               vss vss vdd vdd  p2t2   sky130_fd_sc_hd__clkdlybuf4s50_1
xp2dly3    p2t2               vss vss vdd vdd  p2dn   sky130_fd_sc_hd__clkdlybuf4s50_1
xp2ddrv    p2dn               vss vss vdd vdd  p2d    sky130_fd_sc_hd__buf_1
xp2dbdrv   p2dn               vss vss vdd vdd  p2db   sky130_fd_sc_hd__clkinv_1

* p2d to p1 gap
xp2gap1    p2d                vss vss vdd vdd  p2dg   sky130_fd_sc_hd__clkdlybuf4s50_1

* ---------------------------------------------------------------- comparator clock
xclkcnor   p1 p1d             vss vss vdd vdd  clkc   sky130_fd_sc_hd__nor2_1

* ---------------------------------------------------------------- capacitor A selects
xar1nand   p2d ready q        vss vss vdd vdd  ar1b   sky130_fd_sc_hd__nand3_1
xar1inv    ar1b               vss vss vdd vdd  ar1    sky130_fd_sc_hd__inv_1
xar0nand   p2d ready qb       vss vss vdd vdd  ar0b   sky130_fd_sc_hd__nand3_1
xar0inv    ar0b               vss vss vdd vdd  ar0    sky130_fd_sc_hd__inv_1

* ---------------------------------------------------------------- capacitor B selects
xbr1nand   p1d q              vss vss vdd vdd  br1b   sky130_fd_sc_hd__nand2_1
xbr1inv    br1b               vss vss vdd vdd  br1    sky130_fd_sc_hd__inv_1
xbr0nand   p1d qb             vss vss vdd vdd  br0b   sky130_fd_sc_hd__nand2_1
xbr0inv    br0b               vss vss vdd vdd  br0    sky130_fd_sc_hd__inv_1

.ends phase_generator
