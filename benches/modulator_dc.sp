* modulator_dc -- whole modulator from reset at a DC input
* ============================================================================
* 4 periods of reset, 32 periods to settle, 512 measured. The density and the
* count of periods whose phase 2 never saw ready are taken
* by benches/measure.py from the bits written here; power is every current
* from vdd over the measured periods.
* ============================================================================
.include ip/integrator1.spice
.include ip/integrator2.spice
.include ip/sd2_modulator.spice

.param per=3906.25n level=0.5

* ---------------------------------------------------------------- supply, references, input
vdd       vdd           0      {vdd}
vvcm      vcm_source    0      {vcm}
rvcm      vcm_source    vcm    100
vvrefp    vrefp_source  0      {vcm+0.4}
rvrefp    vrefp_source  vrefp  100
vvrefn    vrefn_source  0      {vcm-0.4}
rvrefn    vrefn_source  vrefn  100
vvin      vin_source    0      {vcm+0.4*level}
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

* ---------------------------------------------------------------- step control
* Breakpoints every 0.5 ns from 1.5 to 11 ns after each rising clock edge,
* where phase 2 ends, Ci1 is reversed and B's packet arrives. ngspice cuts
* its step at each one, so the start of phase 1 is taken in short steps and
* the rest of the period at the default trtol. At the default alone, B's
* packet came out 0.3% large at ff and moved the density by 0.034% of full
* scale; trtol = 1 everywhere costs three times the CPU time (note
* 'modulator_dc: a packet lost to the time step'). These sources drive
* nothing but their resistors.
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

* Device bypass is left off: at ff it let internal nodes of the delay cells
* bounce by 20 mV and multiplied the time points by six. KLU solves the same
* steps as Sparse in nine tenths of the time.
.options abstol=1e-11 vntol=1e-5 klu

.save v(bit) v(clk) v(rst) v(vdd) v(vin_source) v(vcm_source) v(vrefp_source) v(vrefn_source)
+     v(xdut.out1) v(xdut.out2) v(xdut.ready) i(vdd)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* reset, 32 settling periods, 512 measured, half a period to spare
* The step is held to 50 ns. With 100 ns one step at ss threw the held
* StrongARM latch into balance and a packet came from the wrong reference
* (note 'modulator_dc: a latch thrown by a long time step').
tran 10n 2.1426m 0 50n

* measured periods: from 36.25 periods to 548.25 periods
meas tran idd_avg avg i(vdd) from=141.6u to=2.1416m
meas tran out1_peak_max max v(xdut.out1) from=141.6u to=2.1416m
meas tran out1_peak_min min v(xdut.out1) from=141.6u to=2.1416m
meas tran out2_peak_max max v(xdut.out2) from=141.6u to=2.1416m
meas tran out2_peak_min min v(xdut.out2) from=141.6u to=2.1416m
let power_uw = -idd_avg*v(vdd)[0]*1e6
echo "power_uw = $&power_uw"
wrdata modulator.txt v(bit) v(clk) v(rst) v(vdd) v(vin_source) v(vcm_source) v(vrefp_source) v(vrefn_source) v(xdut.out1) v(xdut.out2) v(xdut.ready)
.endc
.end
