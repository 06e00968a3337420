* modulator_sine -- whole modulator on a coherent -6 dBFS sine
* ============================================================================
* 4 periods of reset, 64 to settle, 4096 recorded. The sine sits on bin 7 of
* the 4096-point record (437.5 Hz), so its second harmonic falls in band. It
* starts at the release of reset with the phase given (degrees), as the
* model's record does; records at several phases are averaged.
* ============================================================================
.include ip/integrator1.spice
.include ip/integrator2.spice
.include ip/sd2_modulator.spice

.param per=3906.25n fin=437.5 amplitude=0.2 phase=0

* ---------------------------------------------------------------- supply, references, input
vdd       vdd           0      {vdd}
vvcm      vcm_source    0      {vcm}
rvcm      vcm_source    vcm    100
vvrefp    vrefp_source  0      {vcm+0.4}
rvrefp    vrefp_source  vrefp  100
vvrefn    vrefn_source  0      {vcm-0.4}
rvrefn    vrefn_source  vrefn  100
vvin      vin_source    0      sin({vcm} {amplitude} {fin} {4.25*per} 0 {phase})
rvin      vin_source    vin    1k

* ---------------------------------------------------------------- clock and reset
vclk      clk_source    0      pulse({vdd} 0 {per/2} 5n 5n {per/2-5n} {per})
rclk      clk_source    clk    50
vrst      rst_source    0      pwl(0 {vdd} {4.25*per} {vdd} {4.25*per+5n} 0)
rrst      rst_source    rst    50

* ---------------------------------------------------------------- modulator and its load
xdut      vin vcm vrefp vrefn clk rst bit vdd 0  sd2_modulator
vload     vdd_load      0      {vdd}
xload     bit 0 0 vdd_load vdd_load bit_load  sky130_fd_sc_hd__inv_1

* as modulator_dc
.options abstol=1e-11 vntol=1e-5 trtol=1 klu

.save v(bit) v(clk) v(rst) v(vdd) v(vin_source) v(xdut.out1) v(xdut.out2)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* reset, 64 settling periods, 4096 recorded, half a period to spare
tran 10n 16.2764m 0 100n
wrdata modulator.txt v(bit) v(clk) v(rst) v(vdd) v(vin_source) v(xdut.out1) v(xdut.out2)
echo "periods = 4096"
.endc
.end
