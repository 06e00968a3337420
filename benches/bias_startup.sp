bias_startup: bias settling after a supply ramp
* ============================================================================
* bias_startup.sp   Bias start-up after a supply ramp
* ============================================================================

.param ramp_us = 1
.param rsource = 10

* ---------------------------------------------------------------- ramped bias
vramp        supply_ramp  0            pwl(0 0 {ramp_us*1u} {vdd})
rramp        supply_ramp  vdd_ramp     {rsource}
vcore_ramp   vdd_ramp     core_ramp    0
xramp        ibias1_ramp  ibias2_ramp  core_ramp  0  bias

* the OTAs as loads, inputs at mid-supply
vload1_ramp  load1_ramp   ibias1_ramp  0
vload2_ramp  load2_ramp   ibias2_ramp  0
xload1_ramp   mid_ramp   mid_ramp   out1_ramp   load1_ramp   vdd_ramp  0  ota1
xload2_ramp   mid_ramp   mid_ramp   out2_ramp   load2_ramp   vdd_ramp  0  ota2
rtop_ramp     vdd_ramp   mid_ramp   1meg
rbot_ramp     mid_ramp    0          1meg
cwire1_ramp  ibias1_ramp  0            42f
cwire2_ramp  ibias2_ramp  0            42f

* ---------------------------------------------------------------- reference bias
* Steady supply and a core forced on at t = 0, so these currents are the
* conducting-state values whether or not the start-up works.
vsteady      supply_ref   0            {vdd}
rsteady      supply_ref   vdd_ref      {rsource}
xref         ibias1_ref   ibias2_ref   vdd_ref    0  bias

vload1_ref   load1_ref    ibias1_ref   0
vload2_ref   load2_ref    ibias2_ref   0
xload1_ref    mid_ref    mid_ref    out1_ref    load1_ref    vdd_ref   0  ota1
xload2_ref    mid_ref    mid_ref    out2_ref    load2_ref    vdd_ref   0  ota2
rtop_ref      vdd_ref    mid_ref    1meg
rbot_ref      mid_ref     0          1meg
cwire1_ref   ibias1_ref   0            42f
cwire2_ref   ibias2_ref   0            42f

.ic v(xref.nbias)=0.6 v(xref.pbias)={vdd-1}

* ramp length, read back in .control
vmark        mark         0            {ramp_us}

* Gear integration, because trapezoidal ringing on the meter currents is
* larger than the 1% band.
.option method=gear
.tran 0.1u {ramp_us*1u + 200u}

.control
set num_threads=1
save i(vload1_ramp) i(vload2_ramp) i(vload1_ref) i(vload2_ref) i(vcore_ramp) v(mark)
run

* conducting-state values
let tend  = time[length(time) - 1]
let tlate = tend - 20u
meas tran ibias1_ref avg i(vload1_ref) from=$&tlate to=$&tend
meas tran ibias2_ref avg i(vload2_ref) from=$&tlate to=$&tend
meas tran idd        avg i(vcore_ramp) from=$&tlate to=$&tend

* settling into the 1% band
let deviation1    = abs(i(vload1_ramp) / ibias1_ref - 1)
let deviation2    = abs(i(vload2_ramp) / ibias2_ref - 1)
let deviation     = (deviation1 + deviation2 + abs(deviation1 - deviation2)) / 2
let deviation_end = deviation[length(deviation) - 1]

* A bias still outside the band at the end has not settled. The band is then
* moved below zero, so the measure fails and voids the run.
let band = 0.01
if deviation_end ge band
  let band = -1
end
meas tran tsettle when deviation=$&band fall=last

* A bias already inside the band when the ramp ends counts as zero.
let ramp_end  = v(mark)[0] * 1u
let settle_us = (tsettle - ramp_end) * 1e6
if settle_us lt 0
  let settle_us = 0
end

let ibias1_ua = ibias1_ref * 1e6
let ibias2_ua = ibias2_ref * 1e6
let idd_ua    = idd * 1e6
echo "settle_us = $&settle_us"
echo "ibias1_ua = $&ibias1_ua"
echo "ibias2_ua = $&ibias2_ua"
echo "idd_ua = $&idd_ua"
.endc
.end
