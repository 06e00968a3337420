comparator_decision: comparator decision time over a logarithmic input sweep
* ============================================================================
* comparator_decision.sp   comparator decision time, bits and current
* ============================================================================

.param tper = 3.90625u
.param tmid = 1.08u
.param thold = 2.153u
.param tflip = 0.3u
.param trim = 0

* ---------------------------------------------------------------- supplies
vdd      vdd      0        {vdd}
vddcmp   vddc     0        {vdd}

* ---------------------------------------------------------------- clock
vclk     clks     0        pulse(0 {vdd} 100n 5n 5n {tper/2-5n} {tper})
rclk     clks     clk      50

* ---------------------------------------------------------------- references
vvcm     vcms     0        {vcm}
rvcm     vcms     vcm      100
vvrefp   vrefps   0        {vcm+0.4}
rvrefp   vrefps   vrefp    100
vvrefn   vrefns   0        {vcm-0.4}
rvrefn   vrefns   vrefn    100

* ---------------------------------------------------------------- difference schedule
* v(level) is the nominal out2 - vcm, read back by the measurements. It steps
* in the middle of phase 1. Every small level follows a large one of the
* other sign, to expose any memory of the last decision. trim cancels the
* offset of ota2.
* Hold cases, periods 22 and 23: the comparator decides near its threshold,
* which lies at +5 to +7 mV, -0.1 mV giving 0 and 10 mV giving 1 (the
* slowest decision of the sweep). 100 ns after the evaluate edge, after any
* ready that meets 50 ns, the level steps to 300 mV of the other sign, and
* out2 follows within 0.5 us. Early in phase 1 of period 23 the level is
* taken to -300 mV, so that 10 mV follows a large level of the other sign.
vlevel   level    0        pwl(
+ 0                         0
+ {tmid+1*tper}           0   {tmid+1*tper+5n}        300m
+ {tmid+2*tper}        300m   {tmid+2*tper+5n}       -0.1m
+ {tmid+3*tper}       -0.1m   {tmid+3*tper+5n}       -300m
+ {tmid+4*tper}       -300m   {tmid+4*tper+5n}        0.1m
+ {tmid+5*tper}        0.1m   {tmid+5*tper+5n}        100m
+ {tmid+6*tper}        100m   {tmid+6*tper+5n}       -0.3m
+ {tmid+7*tper}       -0.3m   {tmid+7*tper+5n}       -100m
+ {tmid+8*tper}       -100m   {tmid+8*tper+5n}        0.3m
+ {tmid+9*tper}        0.3m   {tmid+9*tper+5n}         30m
+ {tmid+10*tper}        30m   {tmid+10*tper+5n}        -1m
+ {tmid+11*tper}        -1m   {tmid+11*tper+5n}       -30m
+ {tmid+12*tper}       -30m   {tmid+12*tper+5n}         1m
+ {tmid+13*tper}         1m   {tmid+13*tper+5n}        20m
+ {tmid+14*tper}        20m   {tmid+14*tper+5n}        -3m
+ {tmid+15*tper}        -3m   {tmid+15*tper+5n}       -20m
+ {tmid+16*tper}       -20m   {tmid+16*tper+5n}         3m
+ {tmid+17*tper}         3m   {tmid+17*tper+5n}        15m
+ {tmid+18*tper}        15m   {tmid+18*tper+5n}       -10m
+ {tmid+19*tper}       -10m   {tmid+19*tper+5n}       -15m
+ {tmid+20*tper}       -15m   {tmid+20*tper+5n}        10m
+ {tmid+21*tper}        10m   {tmid+21*tper+5n}      -0.1m
+ {thold+21*tper}      -0.1m   {thold+21*tper+5n}      300m
+ {tflip+22*tper}      300m   {tflip+22*tper+5n}      -300m
+ {tmid+22*tper}      -300m   {tmid+22*tper+5n}         10m
+ {thold+22*tper}        10m   {thold+22*tper+5n}     -300m
+ )
vshift   sets     level    {vcm-trim}
rset     sets     set      100

* ---------------------------------------------------------------- out2 source
* Integrator 2 is held in phase 2, where the comparator decides. p1 has
* opened before clkc rises, so Cin2 and Cd sit on vcm and only Ci2 faces
* vg2, and out2 offers about 0.15 pF to the kickback. rdc closes the loop at
* DC, so out2 follows the level. Its time constant with Ci2 is 70 ns, far
* above the decision and far below the 1 us that each level has to settle.
xbias    ibias1   ibias2   vdd      0        bias
xnetwork vcm vcm vrefp vrefn vg2 out2
+        0 vdd 0 vdd vdd 0 vdd 0 0 vdd 0 vdd 0
+        cin_bot cd_bot vdd 0  integrator2_network
xota2    set      vg2      out2     ibias2   vdd      0        ota2
rdc      out2     vg2      50k

* integrator 2 estimates
ccin     cin_bot  0        7f
ccd      cd_bot   0        4f
cvg2     vg2      0        12f
cout2    out2     0        12f

* top-level estimates
cwire    out2     0        12f
cib1     ibias1   0        42f
cib2     ibias2   0        42f

* ota1 reference diode on ibias1
xref1    ibias1   ibias1   vdd      vdd  sky130_fd_pr__pfet_01v8  w=4  l=2  nf=2  ad=1.16  as=1.16  pd=9.16  ps=9.16

* ---------------------------------------------------------------- devices
xdut     out2 vcm clkc q qb ready vddc 0  comparator
xgen     clk q qb ready p1 p1b p1d p1db p2 p2b p2d p2db clkc
+        ar1 ar1b ar0 ar0b br1 br1b br0 br0b vdd 0  phase_generator

* ---------------------------------------------------------------- phase loads
* transmission-gate gates and wire
xcp1     p1       0        sky130_fd_pr__cap_mim_m3_1  w=5.42  l=5.42
xcp1b    p1b      0        sky130_fd_pr__cap_mim_m3_1  w=5.42  l=5.42
xcp1d    p1d      0        sky130_fd_pr__cap_mim_m3_1  w=5.42  l=5.42
xcp1db   p1db     0        sky130_fd_pr__cap_mim_m3_1  w=5.42  l=5.42
xcp2     p2       0        sky130_fd_pr__cap_mim_m3_1  w=5.42  l=5.42
xcp2b    p2b      0        sky130_fd_pr__cap_mim_m3_1  w=5.42  l=5.42
xcp2d    p2d      0        sky130_fd_pr__cap_mim_m3_1  w=5.42  l=5.42
xcp2db   p2db     0        sky130_fd_pr__cap_mim_m3_1  w=5.42  l=5.42

* DAC selects
xcar1    ar1      0        sky130_fd_pr__cap_mim_m3_1  w=2.71  l=2.71
xcar1b   ar1b     0        sky130_fd_pr__cap_mim_m3_1  w=2.71  l=2.71
xcar0    ar0      0        sky130_fd_pr__cap_mim_m3_1  w=2.71  l=2.71
xcar0b   ar0b     0        sky130_fd_pr__cap_mim_m3_1  w=2.71  l=2.71
xcbr1    br1      0        sky130_fd_pr__cap_mim_m3_1  w=2.71  l=2.71
xcbr1b   br1b     0        sky130_fd_pr__cap_mim_m3_1  w=2.71  l=2.71
xcbr0    br0      0        sky130_fd_pr__cap_mim_m3_1  w=2.71  l=2.71
xcbr0b   br0b     0        sky130_fd_pr__cap_mim_m3_1  w=2.71  l=2.71

* comparator clock wire
xcclkc   clkc     0        sky130_fd_pr__cap_mim_m3_1  w=2.21  l=2.21

* trtol is tightened to 1. At its default ngspice may step about 1.4 ns over
* the evaluate edge, and a latch that decides within one step can settle
* either way. Steps are capped at 20 ns, because at 50 ns the settling of
* ota2 after a level step is integrated loosely and the 0.1 mV levels come
* out 0.4 mV wrong.
.options trtol=1

.control
set num_threads=1
save v(vdd) v(clkc) v(ready) v(q) v(qb) v(out2) v(vcm) v(level) i(vddcmp)

* ota2 offset
* One period at level 0. The difference at its evaluate edge is taken out
* of the level source, and the run starts again.
tran 5n 2.2u 0 20n
let vlow = v(vdd)[0]/10
let diff = v(out2) - v(vcm)
meas tran trimedge when v(clkc)=$&vlow rise=1
let trimat = trimedge - 2n
meas tran offset find diff at=$&trimat
let trimmv = offset*1e3
set trim_mv = "$&trimmv"
alterparam trim = $&offset
reset

* sweep
* 20 decisions from the second period on, then the two hold cases, whose
* decisions also give the last ones a later ready edge to find.
tran 5n 90.2u 0 20n
let vh    = v(vdd)[0]/2
let vlow  = v(vdd)[0]/10
let diff  = v(out2) - v(vcm)
let count = 20
let delays = vector(count)
let undecided = 0
let wrong = 0
let stale = 0
let kick = 0
let early = 0
let smallest = 1
let largest = 0

let k = 0
while k < count
  let number = k + 2

  * difference just before the clock edge couples into out2
  meas tran start when v(clkc)=$&vlow rise=$&number
  let before = start - 2n
  meas tran nominal find v(level) at=$&before
  meas tran input find diff at=$&before

  * clock to ready; a missing ready is found in a later period
  meas tran edge when v(clkc)=$&vh rise=$&number
  meas tran readyat when v(ready)=$&vh rise=1 td=$&start
  meas tran phaseend when v(clkc)=$&vh fall=1 td=$&edge
  let delays[k] = readyat - edge
  let undecided = undecided + (readyat gt phaseend)

  * bit 1 us after the edge, and q where ready rises
  let late = edge + 1u
  meas tran bit find v(q) at=$&late
  meas tran qready find v(q) at=$&readyat
  let expected = nominal gt 0
  let wrong = wrong + (abs(nominal) ge 19.9m) * ((bit gt vh) ne expected)
  let stale = stale + ((qready gt vh) ne (bit gt vh))

  * input disturbance over the 50 ns after the edge
  let stop = edge + 50n
  meas tran high max diff from=$&before to=$&stop
  meas tran low min diff from=$&before to=$&stop
  let swing = (high - input)*(high - input gt input - low) + (input - low)*(high - input le input - low)
  let kick = kick*(kick ge swing) + swing*(kick lt swing)
  meas tran earlyhigh max diff from=$&before to=$&readyat
  meas tran earlylow min diff from=$&before to=$&readyat
  let swing = (earlyhigh - input)*(earlyhigh - input gt input - earlylow) + (input - earlylow)*(earlyhigh - input le input - earlylow)
  let early = early*(early ge swing) + swing*(early lt swing)

  let inputmv = input*1e3
  let delayns = delays[k]*1e9
  let smallest = smallest*(smallest le abs(input)) + abs(input)*(smallest gt abs(input))
  let largest = largest*(largest ge abs(input)) + abs(input)*(largest lt abs(input))
  echo "decision $&number  diff $&inputmv mV  ready $&delayns ns  q $&bit"
  let k = k + 1
end

* hold
* q and qb must not cross vdd/2 from the rise of ready to the fall of clkc.
* A case is measured only if ready rose before the step, the bit opposes
* the step, and out2 ended at least 250 mV on the step's side. A case that
* is not measured counts as a change.
let hold_changes = 0
let hold_unmeasured = 0
let number = 22
while number < 24
  meas tran hstart when v(clkc)=$&vlow rise=$&number
  meas tran hedge when v(clkc)=$&vh rise=$&number
  meas tran hready when v(ready)=$&vh rise=1 td=$&hstart
  meas tran hend when v(clkc)=$&vh fall=1 td=$&hedge
  meas tran hstep when v(level)=0 cross=1 td=$&hedge
  let before = hstart - 2n
  let settled = hend - 10n
  meas tran hinput find diff at=$&before
  meas tran hafter find diff at=$&settled
  meas tran hlevel find v(level) at=$&settled
  let from = hready*(hready lt hstep) + hstep*(hready ge hstep)
  meas tran hbit find v(q) at=$&from
  meas tran qhigh max v(q) from=$&from to=$&hend
  meas tran qlow min v(q) from=$&from to=$&hend
  meas tran qbhigh max v(qb) from=$&from to=$&hend
  meas tran qblow min v(qb) from=$&from to=$&hend
  let up = hlevel gt 0
  let valid = (hready lt hstep) * ((hbit gt vh) ne up) * (abs(hafter) ge 0.25) * ((hafter gt 0) eq up)
  let changed = ((qhigh gt vh)*(qlow lt vh) + (qbhigh gt vh)*(qblow lt vh)) gt 0
  let hold_changes = hold_changes + valid*changed + (1 - valid)
  let hold_unmeasured = hold_unmeasured + (1 - valid)
  let inputmv = hinput*1e3
  let aftermv = hafter*1e3
  let delayns = (hready - hedge)*1e9
  let qhighv = qhigh
  let qlowv = qlow
  echo "hold $&number  diff $&inputmv mV then $&aftermv mV  ready $&delayns ns  q $&hbit  q from $&qlowv to $&qhighv  measured $&valid  changed $&changed"
  let number = number + 1
end

* comparator current over the sweep
meas tran icmp avg i(vddcmp) from=3.90625u to=82.03125u

let ready_ns = vecmax(delays)*1e9
let wrong_decisions = wrong
let kickback_mv = kick*1e3
let early_mv = early*1e3
let idd_ua = -icmp*1e6
let smallest_mv = smallest*1e3
let largest_mv = largest*1e3
echo "ready_ns = $&ready_ns"
echo "undecided = $&undecided"
echo "wrong_decisions = $&wrong_decisions"
echo "stale_bits = $&stale"
echo "kickback_mv = $&kickback_mv"
echo "kickback_decision_mv = $&early_mv"
echo "idd_ua = $&idd_ua"
echo "smallest_mv = $&smallest_mv"
echo "largest_mv = $&largest_mv"
echo "trim_mv = $trim_mv"
echo "hold_changes = $&hold_changes"
echo "hold_unmeasured = $&hold_unmeasured"
.endc

.end
