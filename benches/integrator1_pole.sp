* integrator1_pole -- pole error of the reversed first integrator
* ============================================================================
* Two runs from reset at vin = vcm, preset by one bit of 0 or 1 and then fed
* the same alternating bits for 64 periods. The two y1 trajectories differ by
* a term that only the integrator's pole moves.
* ============================================================================
.include ip/integrator1.spice
.include ip/integrator2.spice
.include benches/integrator1_bench.inc

.param per=3906.25n vin_offset=0 first_bit=0 release=4.25

* ---------------------------------------------------------------- preset v(4), then 1, 0, 1, ...
* the repeated segment starts just after the rising edge of period 5 and
* lasts exactly two periods
vq   q_source   0  pwl(0 0 {4.5*per+20n} 0 {4.5*per+25n} {first_bit*vdd}
+                      {5.5*per+20n} {first_bit*vdd} {5.5*per+25n} {vdd}
+                      {6.5*per+20n} {vdd} {6.5*per+25n} 0
+                      {7.5*per+20n} 0 {7.5*per+25n} {vdd}) r={5.5*per+25n}
vqb  qb_source  0  pwl(0 {vdd} {4.5*per+20n} {vdd} {4.5*per+25n} {(1-first_bit)*vdd}
+                      {5.5*per+20n} {(1-first_bit)*vdd} {5.5*per+25n} 0
+                      {6.5*per+20n} 0 {6.5*per+25n} {vdd}
+                      {7.5*per+20n} {vdd} {7.5*per+25n} 0) r={5.5*per+25n}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* preset 0, to the end of phase 1 of period 69
tran 10n 272.5u 0 50n
wrdata pole_0.txt v(out1) v(clk) v(rst) v(vdd)

* preset 1
alterparam first_bit=1
reset
tran 10n 272.5u 0 50n
wrdata pole_1.txt v(out1) v(clk) v(rst) v(vdd)
.endc
.end
