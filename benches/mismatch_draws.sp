mismatch_draws -- values drawn for CsA, CsB units and input-pair fingers
* ============================================================================
* mismatch_draws.sp -- one operating point of the extracted first integrator
* ============================================================================
* Run with mismatch samples outside CI to see that every MIM unit and every
* input-pair finger of the extracted integrator1 draws its own value. The
* instance names are those of the current extraction (x65, x70, x104, x205
* are CsA units, x5 and x76 CsB units, x42 and x56 inp fingers, x12 and x23
* inn fingers); a stale name makes ngspice fail the run.

vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
vrp vrefp 0 {vcm+0.4}
vrn vrefn 0 {vcm-0.4}
vin vin 0 {vcm}

iib ibias1 0 1u
vp1 p1 0 {vdd}
vp1b p1b 0 0
vp1d p1d 0 {vdd}
vp1db p1db 0 0
vp2 p2 0 0
vp2b p2b 0 {vdd}
vp2d p2d 0 0
vp2db p2db 0 {vdd}
var1 ar1 0 0
var1b ar1b 0 {vdd}
var0 ar0 0 0
var0b ar0b 0 {vdd}
vbr1 br1 0 0
vbr1b br1b 0 {vdd}
vbr0 br0 0 0
vbr0b br0b 0 {vdd}
vrst rst 0 {vdd}
xint1 vin vcm vrefp vrefn out1 vcm p1 p1b p1d p1db p2 p2b p2d p2db ar1 ar1b ar0 ar0b br1 br1b br0 br0b rst ibias1 vdd 0 integrator1
.control
set num_threads=1
op
let csa1 = @c.xint1.x65.c1[capacitance]*1e15
let csa2 = @c.xint1.x70.c1[capacitance]*1e15
let csa3 = @c.xint1.x104.c1[capacitance]*1e15
let csa4 = @c.xint1.x205.c1[capacitance]*1e15
let csb1 = @c.xint1.x5.c1[capacitance]*1e15
let csb2 = @c.xint1.x76.c1[capacitance]*1e15
let vth_p1 = @m.xint1.x42.msky130_fd_pr__pfet_01v8_lvt[vth]*1e3
let vth_p2 = @m.xint1.x56.msky130_fd_pr__pfet_01v8_lvt[vth]*1e3
let vth_n1 = @m.xint1.x12.msky130_fd_pr__pfet_01v8_lvt[vth]*1e3
let vth_n2 = @m.xint1.x23.msky130_fd_pr__pfet_01v8_lvt[vth]*1e3
echo "csa1_ff = $&csa1"
echo "csa2_ff = $&csa2"
echo "csa3_ff = $&csa3"
echo "csa4_ff = $&csa4"
echo "csb1_ff = $&csb1"
echo "csb2_ff = $&csb2"
echo "vth_inp1_mv = $&vth_p1"
echo "vth_inp2_mv = $&vth_p2"
echo "vth_inn1_mv = $&vth_n1"
echo "vth_inn2_mv = $&vth_n2"
.endc
.end
