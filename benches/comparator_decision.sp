comparator_decision: comparator decisions at 1 mV, clocked by the phase generator
* ============================================================================
* comparator_decision.sp   1 mV decisions, delay and current
* ============================================================================

.param tper = 3.90625u

* ---------------------------------------------------------------- supplies
vdd     vdd     0   {vdd}
vddcmp  vddc    0   {vdd}

* ---------------------------------------------------------------- clock
vclk    clks    0   pulse(0 {vdd} 100n 5n 5n {tper/2-5n} {tper})
rclk    clks    clk 50

* ---------------------------------------------------------------- inputs
* Levels change in the middle of phase 1, while the comparator is in reset.
* Each common mode gets both signs, and at vcm a 0.3 V decision precedes a
* 1 mV decision of the opposite sign to expose any memory.
vinp    inps    0   pwl(
+ 0 {vcm+0.001}  4206.25n {vcm+0.001}  4211.25n {vcm-0.001}  8112.50n {vcm-0.001}
+ 8117.50n {vcm+0.3}  12018.75n {vcm+0.3}  12023.75n {vcm-0.001}  15925.00n {vcm-0.001}
+ 15930.00n {vcm-0.3}  19831.25n {vcm-0.3}  19836.25n {vcm+0.001}  23737.50n {vcm+0.001}
+ 23742.50n {vcm-0.3+0.001}  27643.75n {vcm-0.3+0.001}  27648.75n {vcm-0.3-0.001}  31550.00n {vcm-0.3-0.001}
+ 31555.00n {vcm-0.3+0.001}  35456.25n {vcm-0.3+0.001}  35461.25n {vcm+0.3-0.001}  39362.50n {vcm+0.3-0.001}
+ 39367.50n {vcm+0.3+0.001}  43268.75n {vcm+0.3+0.001}  43273.75n {vcm+0.3-0.001}
+ )
rinp    inps    inp 1k
vinn    inns    0   pwl(
+ 0 {vcm}  4206.25n {vcm}  4211.25n {vcm}  8112.50n {vcm}
+ 8117.50n {vcm}  12018.75n {vcm}  12023.75n {vcm}  15925.00n {vcm}
+ 15930.00n {vcm}  19831.25n {vcm}  19836.25n {vcm}  23737.50n {vcm}
+ 23742.50n {vcm-0.3}  27643.75n {vcm-0.3}  27648.75n {vcm-0.3}  31550.00n {vcm-0.3}
+ 31555.00n {vcm-0.3}  35456.25n {vcm-0.3}  35461.25n {vcm+0.3}  39362.50n {vcm+0.3}
+ 39367.50n {vcm+0.3}  43268.75n {vcm+0.3}  43273.75n {vcm+0.3}
+ )
rinn    inns    inn 100

* ---------------------------------------------------------------- devices
xdut    inp inn clkc q qb ready vddc 0  comparator
xgen    clk q qb ready p1 p1b p1d p1db p2 p2b p2d p2db clkc
+       ar1 ar1b ar0 ar0b br1 br1b br0 br0b vdd 0  phase_generator

* ---------------------------------------------------------------- loads
* transmission-gate gates and wire
xcp1     p1      0   sky130_fd_pr__cap_mim_m3_1  w=5.42  l=5.42
xcp1b    p1b     0   sky130_fd_pr__cap_mim_m3_1  w=5.42  l=5.42
xcp1d    p1d     0   sky130_fd_pr__cap_mim_m3_1  w=5.42  l=5.42
xcp1db   p1db    0   sky130_fd_pr__cap_mim_m3_1  w=5.42  l=5.42
xcp2     p2      0   sky130_fd_pr__cap_mim_m3_1  w=5.42  l=5.42
xcp2b    p2b     0   sky130_fd_pr__cap_mim_m3_1  w=5.42  l=5.42
xcp2d    p2d     0   sky130_fd_pr__cap_mim_m3_1  w=5.42  l=5.42
xcp2db   p2db    0   sky130_fd_pr__cap_mim_m3_1  w=5.42  l=5.42

* DAC selects
xcar1    ar1     0   sky130_fd_pr__cap_mim_m3_1  w=2.71  l=2.71
xcar1b   ar1b    0   sky130_fd_pr__cap_mim_m3_1  w=2.71  l=2.71
xcar0    ar0     0   sky130_fd_pr__cap_mim_m3_1  w=2.71  l=2.71
xcar0b   ar0b    0   sky130_fd_pr__cap_mim_m3_1  w=2.71  l=2.71
xcbr1    br1     0   sky130_fd_pr__cap_mim_m3_1  w=2.71  l=2.71
xcbr1b   br1b    0   sky130_fd_pr__cap_mim_m3_1  w=2.71  l=2.71
xcbr0    br0     0   sky130_fd_pr__cap_mim_m3_1  w=2.71  l=2.71
xcbr0b   br0b    0   sky130_fd_pr__cap_mim_m3_1  w=2.71  l=2.71

* comparator clock wire
xcclkc   clkc    0   sky130_fd_pr__cap_mim_m3_1  w=2.21  l=2.21

* The step is capped at 5 ns and trtol is tightened instead of the cap. This
* matches a 0.1 ns cap within 30 ps on every edge at a fraction of the run time.
.options trtol=1
.tran 5n 47.075u

.control
set num_threads=1
save v(vdd) v(clkc) v(q) v(ready) v(inp) v(inps) i(vddcmp)
run
let vh = v(vdd)[0]/2

* decisions
* Each bit is read 1 us after the evaluate edge, and each delay runs from
* the evaluate edge to ready.
meas tran bit0  find v(q) at=3.05313e-06
meas tran dly0  trig v(clkc) val=$&vh rise=1 td=1.07656e-06 targ v(ready) val=$&vh rise=1 td=1.07656e-06
meas tran bit1  find v(q) at=6.95938e-06
meas tran dly1  trig v(clkc) val=$&vh rise=1 td=4.98281e-06 targ v(ready) val=$&vh rise=1 td=4.98281e-06
meas tran bit2  find v(q) at=1.08656e-05
meas tran dly2  trig v(clkc) val=$&vh rise=1 td=8.88906e-06 targ v(ready) val=$&vh rise=1 td=8.88906e-06
meas tran bit3  find v(q) at=1.47719e-05
meas tran dly3  trig v(clkc) val=$&vh rise=1 td=1.27953e-05 targ v(ready) val=$&vh rise=1 td=1.27953e-05
meas tran bit4  find v(q) at=1.86781e-05
meas tran dly4  trig v(clkc) val=$&vh rise=1 td=1.67016e-05 targ v(ready) val=$&vh rise=1 td=1.67016e-05
meas tran bit5  find v(q) at=2.25844e-05
meas tran dly5  trig v(clkc) val=$&vh rise=1 td=2.06078e-05 targ v(ready) val=$&vh rise=1 td=2.06078e-05
meas tran bit6  find v(q) at=2.64906e-05
meas tran dly6  trig v(clkc) val=$&vh rise=1 td=2.45141e-05 targ v(ready) val=$&vh rise=1 td=2.45141e-05
meas tran bit7  find v(q) at=3.03969e-05
meas tran dly7  trig v(clkc) val=$&vh rise=1 td=2.84203e-05 targ v(ready) val=$&vh rise=1 td=2.84203e-05
meas tran bit8  find v(q) at=3.43031e-05
meas tran dly8  trig v(clkc) val=$&vh rise=1 td=3.23266e-05 targ v(ready) val=$&vh rise=1 td=3.23266e-05
meas tran bit9  find v(q) at=3.82094e-05
meas tran dly9  trig v(clkc) val=$&vh rise=1 td=3.62328e-05 targ v(ready) val=$&vh rise=1 td=3.62328e-05
meas tran bit10 find v(q) at=4.21156e-05
meas tran dly10 trig v(clkc) val=$&vh rise=1 td=4.01391e-05 targ v(ready) val=$&vh rise=1 td=4.01391e-05
meas tran bit11 find v(q) at=4.60219e-05
meas tran dly11 trig v(clkc) val=$&vh rise=1 td=4.40453e-05 targ v(ready) val=$&vh rise=1 td=4.40453e-05

* wrong decisions
let errors = 0
let errors = errors + abs((bit0 gt vh) - 1)
let errors = errors + abs((bit1 gt vh) - 0)
let errors = errors + abs((bit2 gt vh) - 1)
let errors = errors + abs((bit3 gt vh) - 0)
let errors = errors + abs((bit4 gt vh) - 0)
let errors = errors + abs((bit5 gt vh) - 1)
let errors = errors + abs((bit6 gt vh) - 1)
let errors = errors + abs((bit7 gt vh) - 0)
let errors = errors + abs((bit8 gt vh) - 1)
let errors = errors + abs((bit9 gt vh) - 0)
let errors = errors + abs((bit10 gt vh) - 1)
let errors = errors + abs((bit11 gt vh) - 0)

* worst delay
let delays = unitvec(12)
let delays[0] = dly0
let delays[1] = dly1
let delays[2] = dly2
let delays[3] = dly3
let delays[4] = dly4
let delays[5] = dly5
let delays[6] = dly6
let delays[7] = dly7
let delays[8] = dly8
let delays[9] = dly9
let delays[10] = dly10
let delays[11] = dly11
let delay_ns = vecmax(delays) * 1e9

* kickback on inp
let kick = v(inp) - v(inps)
meas tran kickmax max kick from=1.0000e-07 to=4.69750e-05
meas tran kickmin min kick from=1.0000e-07 to=4.69750e-05
let kickback_mv = ((kickmax gt -kickmin) * kickmax + (kickmax le -kickmin) * -kickmin) * 1e3

* comparator current
meas tran icmp avg i(vddcmp) from=1.0000e-07 to=4.69750e-05
let idd_ua = -icmp * 1e6

echo "errors = $&errors"
echo "delay_ns = $&delay_ns"
echo "kickback_mv = $&kickback_mv"
echo "idd_ua = $&idd_ua"
.endc

.end
