* integrator1_settling -- first-integrator settling at the end of each transfer
* ============================================================================
* Six transfers of large packets from reset (vin = vcm - 0.24 V, bits 1, 0,
* 0, ...), run at the real period and again at eight times the period. The
* error of each transfer is taken against the slow run, in percent of its step.
* ============================================================================
.include ip/integrator1.spice
.include ip/integrator2.spice
.include benches/integrator1_bench.inc

.param per=3906.25n vin_offset=-0.24 release=4.25

* ---------------------------------------------------------------- bits v(4) = 1, then 0
vq   q_source   0  pwl(0 0 {4.5*per+20n} 0 {4.5*per+25n} {vdd} {5.5*per+20n} {vdd} {5.5*per+25n} 0)
vqb  qb_source  0  pwl(0 {vdd} {4.5*per+20n} {vdd} {4.5*per+25n} 0 {5.5*per+20n} 0 {5.5*per+25n} {vdd})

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
