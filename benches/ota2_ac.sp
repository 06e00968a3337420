* ota2_ac
* ------------------------------------------------------------------------------
* ota2_ac.sp -- ota2 gain and phase margin, transfer and hold phases
* ------------------------------------------------------------------------------

* supplies and references
vdda      vdda     0        {vdd}
vddg      vdd      0        {vdd}
vcmsrc    vcmx     0        {vcm}
rcm       vcmx     vcm      100
vrefpsrc  vrefpx   0        {vcm+0.4}
rrefp     vrefpx   vrefp    100
vrefnsrc  vrefnx   0        {vcm-0.4}
rrefn     vrefnx   vrefn    100
vout1     out1x    0        {vcm}
rout1     out1x    out1     1k

* bias, on its own supply so that idd_ua is the OTA alone
vddb      vddb     0        {vdd}
xbias     ibias_spare ibias vddb 0  bias
cib2      ibias    0        42f

* phase lines
* ph1 is high in the transfer phase and ph2 in the hold phase. The control
* block swaps them. The bit is 1, so the DAC takes vrefp in the transfer.
vph1      ph1      0        {vdd}
vph2      ph2      0        0

* device under test in integrator 2
xnetwork  out1 vcm vrefp vrefn vg2 out2
+         ph1 ph2 ph1 ph2 ph2 ph1 ph2 ph1 ph1 ph2 0 vdd 0
+         cin_bot cd_bot vdd 0  integrator2_network
xdut      vcm      inn      out2     ibias    vdda     0        ota2

* integrator 2 estimates, Ci2's bottom plate on out2
cest_cin  cin_bot  0        7f
cest_cd   cd_bot   0        4f
cest_vg2  vg2      0        12f
cest_out2 out2     0        12f
cest_ci2  out2     0        14f

* top-level wire on out2
cwire     out2     0        42f

* resonator Cg and its switches, as in integrator1_feedback
xcg       cg_top   cg_bot   sky130_fd_pr__cap_mim_m3_1  w=1.47  l=1.47
xngn      cg_top   ph2      vcm      0    sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xpgn      cg_top   ph1      vcm      vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.35  ad=0.122  as=0.122  pd=1.42  ps=1.42
xngo      cg_bot   ph2      out2     0    sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xpgo      cg_bot   ph1      out2     vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.35  ad=0.122  as=0.122  pd=1.42  ps=1.42
xngm      cg_bot   ph1      vcm      0    sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xpgm      cg_bot   ph2      vcm      vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.35  ad=0.122  as=0.122  pd=1.42  ps=1.42
xngg      cg_top   ph1      vcm      0    sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xpgg      cg_top   ph2      vcm      vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.35  ad=0.122  as=0.122  pd=1.42  ps=1.42

* comparator on out2
* At out2 = vcm the operating point finds the latch balanced, at +/- 0.3 V it
* is decided. The margins of the three levels agree within 0.2 deg.
xcomp     out2     vcm      ph2      q        qb       ready    vdd      0   comparator

* loop-gain probe at ota2's gate, voltage and current injection
vprobe    inn      vg2      0        ac       1
iprobe    0        vg2      0        ac       0

* DC feedback, open at AC
vlevel    out2     fb       0
lfb       fb       vg2      1e12

* output short, closed for the transconductance run only
cshort    out2     short    1e-18
vshort    short    0        0

.control
set num_threads=1
save v(out2) v(vcm) v(inn) v(vg2) v(vdd) i(vdda) vprobe#branch i(vshort)

let gains = vector(6)
let margins = vector(6)
let crossovers = vector(6)
let index = 0
op
set opplot = "$curplot"
setplot const
let supply = {$opplot}.v(vdd)

foreach step 1 2

  * In transfer, integrator 2 takes c y1 - d v onto vg2. In hold, ota2
  * closes its loop through Ci2 alone, and Cg and the comparator, clocked,
  * sample out2.
  set phase = transfer
  if $step = 2
    set phase = hold
    alter vph1 dc = 0
    alter vph2 dc = $&supply
  end

  foreach level 0 0.3 -0.3
    alter vlevel dc = $level
    op
    let vo = v(out2) - v(vcm)
    let idd = -i(vdda)*1e6
    echo "vout_{$phase}_{$level} = $&vo"
    echo "idd_{$phase}_{$level} = $&idd"

    * Middlebrook: Tv from the voltage source, Ti from the current source
    alter vprobe ac = 1
    alter iprobe ac = 0
    ac dec 20 0.1 1e9
    set vplot = "$curplot"
    alter vprobe ac = 0
    alter iprobe ac = 1
    ac dec 20 0.1 1e9
    let tv = -{$vplot}.v(vg2)/{$vplot}.v(inn)
    let ti = -(vprobe#branch + 1)/vprobe#branch
    let loop = (tv*ti - 1)/(tv + ti + 2)
    let loopdb = db(loop)
    let loopph = 180/pi*cph(loop)
    let adiff = db({$vplot}.v(out2)/({$vplot}.v(vcm) - {$vplot}.v(inn)))
    meas ac open_gain_db find adiff at=1
    meas ac loop_fc_hz when loopdb=0 fall=1 from=1e3
    meas ac loop_phase_deg find loopph at=loop_fc_hz
    let pm = 180 + loop_phase_deg
    let fcm = loop_fc_hz/1e6
    echo "gain_{$phase}_{$level} = $&open_gain_db"
    echo "pm_{$phase}_{$level} = $&pm"
    echo "fc_{$phase}_{$level} = $&fcm"
    set acplot = "$curplot"
    setplot const
    let gains[index] = {$acplot}.open_gain_db
    let margins[index] = {$acplot}.pm
    let crossovers[index] = {$acplot}.fcm
    let index = index + 1
  end
end

* transconductance, out2 shorted to AC ground at vcm, transfer phase
alter vph1 dc = $&supply
alter vph2 dc = 0
alter vlevel dc = 0
alter vprobe ac = 1
alter iprobe ac = 0
alter cshort = 1
op
let idd = -i(vdda)*1e6
echo "idd_ua = $&idd"
ac lin 1 1e3 1e3
let gm = abs(i(vshort)/(v(vcm) - v(inn)))*1e6
echo "gm_us = $&gm"

* worst of both phases and three levels
setplot const
let gain_db = vecmin(gains)
let pm_deg = vecmin(margins)
let pm_transfer = vecmin(margins[0,2])
let pm_hold = vecmin(margins[3,5])
let fc_transfer_mhz = crossovers[0]
let fc_hold_mhz = crossovers[3]
echo "gain_db = $&gain_db"
echo "pm_deg = $&pm_deg"
echo "pm_transfer = $&pm_transfer"
echo "pm_hold = $&pm_hold"
echo "fc_transfer_mhz = $&fc_transfer_mhz"
echo "fc_hold_mhz = $&fc_hold_mhz"
.endc
.end
