* ota1_ac
* ------------------------------------------------------------------------------
* ota1_ac.sp -- ota1 gain and phase margin, transfer phase
* ------------------------------------------------------------------------------

* supplies and references
vdda      vdda   0      {vdd}
vddg      vdd    0      {vdd}
vcmsrc    vcmx   0      {vcm}
rcm       vcmx   inp    100
vrefsrc   vrefx  0      {vcm}
rref      vrefx  ref    100
vcm2src   vcm2x  0      {vcm}
rcm2      vcm2x  vcm2   100

* bias, on its own supply so that idd_ua is the OTA alone
vddb      vddb   0      {vdd}
xbias     ibias ibias_spare vddb 0  bias

* device under test
xdut      inp    inn    out    ibias  vdda   0      ota1

* loop-gain probe
vprobe    inn    vg     0      ac     1

* DC feedback, open at AC
vlevel    out    fb     0
lfb       fb     vg     1e12

* integrating capacitor, 14 pF
xci       vg     out    sky130_fd_pr__cap_mim_m3_1 w=83.5 l=83.5
cci       out    0      140f

* sampling capacitor and its switch, 2 pF
xcs       vg     csb    sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
ccs       csb    0      20f
xsn       csb    vdd    ref    0      sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp       csb    0      ref    vdd    sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cvg       vg     0      0.4p

* integrator 2 sampling capacitor and estimates on out, 1 pF
xs2n      out    vdd    s2     0      sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2p      out    0      s2     vdd    sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc2       s2     vcm2   sky130_fd_pr__cap_mim_m3_1 w=18.56 l=18.56
cout      out    0      0.3p

* output short, closed for the transconductance run only
cshort    out    short  1e-18
vshort    short  0      0

.control
set num_threads=1

save v(out) v(inp) v(inn) v(vg) i(vdda) i(vshort)

* Gain is measured open loop as v(out)/(v(inp) - v(inn)) at 1 Hz. The probe
* drives inn, and lfb closes the loop at DC only.

* out at vcm
alter vlevel dc = 0
op
let vo = v(out)
let idd = -i(vdda)*1e6
set vout_mid = "$&vo"
set idd_ua = "$&idd"
ac dec 20 0.1 1e9
let adiff = db(v(out)/(v(inp) - v(inn)))
let loop = -v(vg)/v(inn)
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)
meas ac gain_mid find adiff at=1
meas ac fc_mid when loopdb=0 fall=1
meas ac ph_mid find loopph at=fc_mid
let pm = 180 + ph_mid
set gain_mid = "$&gain_mid"
set pm_mid = "$&pm"
set fc_mid = "$&fc_mid"

* out at vcm + 0.35 V
alter vlevel dc = 0.35
op
let vo = v(out)
set vout_high = "$&vo"
ac dec 20 0.1 1e9
let adiff = db(v(out)/(v(inp) - v(inn)))
let loop = -v(vg)/v(inn)
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)
meas ac gain_high find adiff at=1
meas ac fc_high when loopdb=0 fall=1
meas ac ph_high find loopph at=fc_high
let pm = 180 + ph_high
set gain_high = "$&gain_high"
set pm_high = "$&pm"
set fc_high = "$&fc_high"

* out at vcm - 0.35 V
alter vlevel dc = -0.35
op
let vo = v(out)
set vout_low = "$&vo"
ac dec 20 0.1 1e9
let adiff = db(v(out)/(v(inp) - v(inn)))
let loop = -v(vg)/v(inn)
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)
meas ac gain_low find adiff at=1
meas ac fc_low when loopdb=0 fall=1
meas ac ph_low find loopph at=fc_low
let pm = 180 + ph_low
set gain_low = "$&gain_low"
set pm_low = "$&pm"
set fc_low = "$&fc_low"

* transconductance, out shorted to AC ground at vcm
alter vlevel dc = 0
alter cshort = 1
ac lin 1 1e3 1e3
let gm = abs(i(vshort)/(v(inp) - v(inn)))*1e6
set gm_us = "$&gm"

* worst level
let gains = vector(3)
let gains[0] = $gain_mid
let gains[1] = $gain_high
let gains[2] = $gain_low
let margins = vector(3)
let margins[0] = $pm_mid
let margins[1] = $pm_high
let margins[2] = $pm_low
let gain_db = vecmin(gains)
let pm_deg = vecmin(margins)
let fc_mhz = $fc_mid/1e6
echo "gain_db = $&gain_db"
echo "pm_deg = $&pm_deg"
echo "idd_ua = $idd_ua"
echo "gm_us = $gm_us"
echo "fc_mhz = $&fc_mhz"
echo "vout_mid = $vout_mid"
echo "vout_high = $vout_high"
echo "vout_low = $vout_low"
echo "pm_mid = $pm_mid"
echo "pm_high = $pm_high"
echo "pm_low = $pm_low"
.endc
.end
