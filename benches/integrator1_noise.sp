integrator1_noise -- sampled noise of the first integrator's transfer phase
* ============================================================================
* integrator1_noise.sp -- .noise of the first integrator held in phase 2
* ============================================================================
* ngspice has no periodic noise analysis, so the switches are held in their
* phase-2 state and the noise charge on Ci1 is integrated from 64 kHz up.
* P2D takes the difference of two transfers half a period apart, which passes
* white noise at twice its power but suppresses the OTA's noise well below a
* quarter of the clock rate, so the 1/f noise below 64 kHz is left out.
* The result is an estimate of the noise that each transfer leaves on Ci1,
* referred to the input through Ci1 / Cs = 7.

* ---------------------------------------------------------------- supply, references, input
vdd       vdd           0      {vdd}
vvcm      vcm_source    0      {vcm}
rvcm      vcm_source    vcm    100
vvrefp    vrefp_source  0      {vcm+0.4}
rvrefp    vrefp_source  vrefp  100
vvrefn    vrefn_source  0      {vcm-0.4}
rvrefn    vrefn_source  vrefn  100
vvin      vin_source    0      {vcm} ac 1
rvin      vin_source    vin    1k

* ---------------------------------------------------------------- phase 2, bit 1
vp1       p1            0      0
vp1b      p1b           0      {vdd}
vp1d      p1d           0      0
vp1db     p1db          0      {vdd}
vp2       p2            0      {vdd}
vp2b      p2b           0      0
vp2d      p2d           0      {vdd}
vp2db     p2db          0      0
var1      ar1           0      {vdd}
var1b     ar1b          0      0
var0      ar0           0      0
var0b     ar0b          0      {vdd}
vbr1      br1           0      0
vbr1b     br1b          0      {vdd}
vbr0      br0           0      0
vbr0b     br0b          0      {vdd}
vrst      rst           0      0

* ---------------------------------------------------------------- first integrator, leaves wired as in integrator1
* vg is needed at the bench level for the DC path below, so the leaves are
* placed here one by one; wire parasitics of the drawn parent are left out.
xbias     ibias1 ibias2 vdd 0  bias
xsampler  vin vcm vrefp vrefn vg
+         p1 p1b p1d p1db p2 p2b p2d p2db
+         ar1 ar1b ar0 ar0b br1 br1b br0 br0b vdd 0  p2d_sampler
xfeedback vg out1 vcm vcm p1 p1b p2 p2b p2d p2db rst vdd 0 plate1 plate2  integrator1_feedback
xota      vcm vg out1 ibias1 vdd 0  ota1

* DC path around Ci1, open above a fraction of a hertz and noiseless
lfb       out1          vg     1e12

* ---------------------------------------------------------------- next stage samples out1 on Cin2
xs2n      out1 p2  s2 0    sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs2p      out1 p2b s2 vdd  sky130_fd_pr__pfet_01v8_lvt w=1   l=0.35 ad=0.29  as=0.29  pd=2.58 ps=2.58
xcin2     s2   vcm        sky130_fd_pr__cap_mim_m3_1  w=18.56 l=18.56

* voltage across Ci1, read by a noiseless controlled source
eci1      ci1_voltage   0      plate1 plate2 1

* temperature for kT/C
btemp     temp_node     0      v=temper

.control
set num_threads=1
op
let kelvin = v(temp_node) + 273.15

* charge noise on Ci1, as the voltage across it
noise v(ci1_voltage) vvin dec 20 64k 10g 1
let ci1_uv = onoise_total * 1e6
let transfer_uv = 7 * ci1_uv
let ktc_uv = sqrt(1.380649e-23 * kelvin / 2e-12) * 1e6
let noise_ratio = (transfer_uv / ktc_uv)^2
let packet_uv = sqrt(transfer_uv^2 + ktc_uv^2)

* The kit's res_xhigh_po body is a behavioural resistor, which .noise treats
* as silent, so only its two head resistors can show noise here.
let bias_head_uv = sqrt(onoise_total_r.xbias.xr1.rend1^2 + onoise_total_r.xbias.xr1.rend2^2) * 1e6
echo "transfer_noise_uv = $&transfer_uv"
echo "ktc_uv = $&ktc_uv"
echo "noise_ratio = $&noise_ratio"
echo "packet_noise_uv = $&packet_uv"
echo "bias_head_noise_uv = $&bias_head_uv"
.endc
.end
