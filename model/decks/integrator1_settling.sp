* integrator1_settling -- settling residue of the first integrator for the model
* ============================================================================
* integrator1_settling.sp -- the settling bench with reset released in period 1
* ============================================================================
* The settling row's bench releases reset in period 4. Here it is released a
* quarter into period 1 and the bits and stops move three periods earlier,
* so half of each run is no longer spent in reset.
.include ip/integrator1.spice
.include ip/integrator2.spice
.include benches/integrator1_bench.inc

.param per=3906.25n vin_offset=-0.24 release=1.25

* ---------------------------------------------------------------- bits v(1) = 1, then 0
vq   q_source   0  pwl(0 0 {1.5*per+20n} 0 {1.5*per+25n} {vdd} {2.5*per+20n} {vdd} {2.5*per+25n} 0)
vqb  qb_source  0  pwl(0 {vdd} {1.5*per+20n} {vdd} {1.5*per+25n} 0 {2.5*per+20n} 0 {2.5*per+25n} {vdd})

.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* real period, to the end of phase 1 of period 4
tran 2n 18.58u
wrdata settling_fast.txt v(out1) v(clk) v(rst) v(vdd)

* eight times the period
alterparam per=31.25u
reset
tran 16n 148.45u
wrdata settling_slow.txt v(out1) v(clk) v(rst) v(vdd)
.endc
.end
