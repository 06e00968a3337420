* integrator1_offset -- input-referred offset of the first integrator
* ============================================================================
* Two runs from reset at vin = vcm: bits 1 then 0, and 0 then 1. The offset is
* the mean of the two net steps, so the pole error cancels.
* ============================================================================
.include ip/integrator1.spice
.include ip/integrator2.spice
.include benches/integrator1_bench.inc

.param per=3906.25n vin_offset=0 first_bit=1 release=2.25

* Two periods of reset in place of four. The count is kept even: one or
* three periods moved the offset by up to 7 uV, and two read it within
* 0.01 uV of four at three samples (tt, ss and ff).

* ---------------------------------------------------------------- bits v(4), v(5)
vq   q_source   0  pwl(0 0 {2.5*per+20n} 0 {2.5*per+25n} {first_bit*vdd}
+                      {3.5*per+20n} {first_bit*vdd} {3.5*per+25n} {(1-first_bit)*vdd}
+                      {4.5*per+20n} {(1-first_bit)*vdd} {4.5*per+25n} 0)
vqb  qb_source  0  pwl(0 {vdd} {2.5*per+20n} {vdd} {2.5*per+25n} {(1-first_bit)*vdd}
+                      {3.5*per+20n} {(1-first_bit)*vdd} {3.5*per+25n} {first_bit*vdd}
+                      {4.5*per+20n} {first_bit*vdd} {4.5*per+25n} {vdd})

.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* bits 1, 0
tran 10n 18.69u 0 10n
wrdata offset_10.txt v(out1) v(clk) v(rst) v(vdd) v(vin_source) v(vcm_source)

* bits 0, 1
alterparam first_bit=0
reset
tran 10n 18.69u 0 10n
wrdata offset_01.txt v(out1) v(clk) v(rst) v(vdd) v(vin_source) v(vcm_source)
.endc
.end
