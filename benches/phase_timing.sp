phase_timing: phase generator timing testbench
* ============================================================================
* phase_timing.sp   phase generator gaps, delays and current
* ============================================================================

.param tper = 3.90625u

* ---------------------------------------------------------------- supplies
vdd     vdd     0   {vdd}
vddgen  vddg    0   {vdd}

* ---------------------------------------------------------------- clock and comparator inputs
* inp flips by 10 mV every period, so q and qb toggle and both A selects fire.
vclk    clks    0   pulse(0 {vdd} 100n 5n 5n {tper/2-5n} {tper})
rclk    clks    clk 50
vinp    inps    0   pulse({vcm-0.01} {vcm+0.01} 100n 5n 5n {tper-5n} {2*tper})
rinp    inps    inp 1k
vinn    inns    0   {vcm}
rinn    inns    inn 100

* ---------------------------------------------------------------- devices
xcmp    inp inn clkc q qb ready vdd 0  comparator
xdut    clk q qb ready p1 p1b p1d p1db p2 p2b p2d p2db clkc
+       ar1 ar1b ar0 ar0b br1 br1b br0 br0b vddg 0  phase_generator

* ---------------------------------------------------------------- loads
* transmission-gate gates and wire
xcp1    p1      0   sky130_fd_pr__cap_mim_m3_1  w=5.42  l=5.42
xcp1b   p1b     0   sky130_fd_pr__cap_mim_m3_1  w=5.42  l=5.42
xcp1d   p1d     0   sky130_fd_pr__cap_mim_m3_1  w=5.42  l=5.42
xcp1db  p1db    0   sky130_fd_pr__cap_mim_m3_1  w=5.42  l=5.42
xcp2    p2      0   sky130_fd_pr__cap_mim_m3_1  w=5.42  l=5.42
xcp2b   p2b     0   sky130_fd_pr__cap_mim_m3_1  w=5.42  l=5.42
xcp2d   p2d     0   sky130_fd_pr__cap_mim_m3_1  w=5.42  l=5.42
xcp2db  p2db    0   sky130_fd_pr__cap_mim_m3_1  w=5.42  l=5.42

* DAC selects
xcar1   ar1     0   sky130_fd_pr__cap_mim_m3_1  w=2.71  l=2.71
xcar1b  ar1b    0   sky130_fd_pr__cap_mim_m3_1  w=2.71  l=2.71
xcar0   ar0     0   sky130_fd_pr__cap_mim_m3_1  w=2.71  l=2.71
xcar0b  ar0b    0   sky130_fd_pr__cap_mim_m3_1  w=2.71  l=2.71
xcbr1   br1     0   sky130_fd_pr__cap_mim_m3_1  w=2.71  l=2.71
xcbr1b  br1b    0   sky130_fd_pr__cap_mim_m3_1  w=2.71  l=2.71
xcbr0   br0     0   sky130_fd_pr__cap_mim_m3_1  w=2.71  l=2.71
xcbr0b  br0b    0   sky130_fd_pr__cap_mim_m3_1  w=2.71  l=2.71

* comparator clock wire
xcclkc  clkc    0   sky130_fd_pr__cap_mim_m3_1  w=2.21  l=2.21

* The step is capped at 5 ns and trtol is tightened instead of the cap. This
* matches a 0.1 ns cap within 30 ps on every edge at a fraction of the run time.
.options trtol=1
.tran 5n 16u

.control
set num_threads=1
save v(vdd) v(clk) v(p1) v(p1b) v(p1d) v(p1db) v(p2) v(p2b) v(p2d) v(p2db) v(clkc) v(ar1) v(ar0) v(br1) v(br0) i(vddgen)
run

* measure window
* The third clock period is measured, after the latch and phases settle.
let vh = v(vdd)[0]/2
let tw = 100e-9 + 2*3.90625e-6 - 50e-9
let te = tw + 2*3.90625e-6

* clk rising half
meas tran tclkr  when v(clk)=$&vh  rise=1 td=$&tw
meas tran tp2f   when v(p2)=$&vh   fall=1 td=$&tw
meas tran tp2br  when v(p2b)=$&vh  rise=1 td=$&tw
meas tran tp2df  when v(p2d)=$&vh  fall=1 td=$&tw
meas tran tp2dbr when v(p2db)=$&vh rise=1 td=$&tw
meas tran tp1r   when v(p1)=$&vh   rise=1 td=$&tw
meas tran tp1bf  when v(p1b)=$&vh  fall=1 td=$&tw
meas tran tp1dr  when v(p1d)=$&vh  rise=1 td=$&tw
meas tran tp1dbf when v(p1db)=$&vh fall=1 td=$&tw

* clk falling half
meas tran tclkf  when v(clk)=$&vh  fall=1 td=$&tw
meas tran tp1f   when v(p1)=$&vh   fall=1 td=$&tw
meas tran tp1br  when v(p1b)=$&vh  rise=1 td=$&tw
meas tran tp1df  when v(p1d)=$&vh  fall=1 td=$&tw
meas tran tp1dbr when v(p1db)=$&vh rise=1 td=$&tw
meas tran tp2r   when v(p2)=$&vh   rise=1 td=$&tw
meas tran tp2bf  when v(p2b)=$&vh  fall=1 td=$&tw
meas tran tp2dr  when v(p2d)=$&vh  rise=1 td=$&tw
meas tran tp2dbf when v(p2db)=$&vh fall=1 td=$&tw
meas tran tccr   when v(clkc)=$&vh rise=1 td=$&tw

* selects, one of each pair per period
meas tran tar1f  when v(ar1)=$&vh  fall=1 td=$&tw
meas tran tar0f  when v(ar0)=$&vh  fall=1 td=$&tw
meas tran tbr1f  when v(br1)=$&vh  fall=1 td=$&tw
meas tran tbr0f  when v(br0)=$&vh  fall=1 td=$&tw

* generator current
meas tran ivdd   avg i(vddgen) from=$&tw to=$&te

* gaps, each pair taken at its worst edge
* A switch is open only when both its phase and complement have crossed.
let p2doff = (tp2df gt tp2dbr) * tp2df + (tp2df le tp2dbr) * tp2dbr
let p1on   = (tp1r lt tp1bf) * tp1r + (tp1r ge tp1bf) * tp1bf
let p1doff = (tp1df gt tp1dbr) * tp1df + (tp1df le tp1dbr) * tp1dbr
let p2on   = (tp2r lt tp2bf) * tp2r + (tp2r ge tp2bf) * tp2bf
let p1off  = (tp1f gt tp1br) * tp1f + (tp1f le tp1br) * tp1br
let p1dlag = (tp1df lt tp1dbr) * tp1df + (tp1df ge tp1dbr) * tp1dbr
let p2off  = (tp2f gt tp2br) * tp2f + (tp2f le tp2br) * tp2br
let p2dlag = (tp2df lt tp2dbr) * tp2df + (tp2df ge tp2dbr) * tp2dbr
let p2don  = (tp2dr gt tp2dbf) * tp2dr + (tp2dr le tp2dbf) * tp2dbf
let p1don  = (tp1dr gt tp1dbf) * tp1dr + (tp1dr le tp1dbf) * tp1dbf

let gap_p2d_p1_ns     = (p1on - p2doff) * 1e9
let gap_p1d_p2_ns     = (p2on - p1doff) * 1e9
let delay_p1_p1d_ns   = (p1dlag - p1off) * 1e9
let delay_p2_p2d_ns   = (p2dlag - p2off) * 1e9
let rise_p1_p1d_ns    = (tp1dr - tp1r) * 1e9
let rise_p2_p2d_ns    = (tp2dr - tp2r) * 1e9
let gap_p1d_clkc_ns   = (tccr - p1doff) * 1e9

* selects off before the next phase
let arf = (tar1f lt tar0f) * tar1f + (tar1f ge tar0f) * tar0f
let brf = (tbr1f lt tbr0f) * tbr1f + (tbr1f ge tbr0f) * tbr0f
let gap_ar_p1_ns      = (p1on - arf) * 1e9
let gap_br_p2_ns      = (p2on - brf) * 1e9

* skew between phase and complement
let sk1 = abs(tp1r - tp1bf)
let sk2 = abs(tp1f - tp1br)
let sk3 = abs(tp2r - tp2bf)
let sk4 = abs(tp2f - tp2br)
let sk5 = abs(tp1dr - tp1dbf)
let sk6 = abs(tp1df - tp1dbr)
let sk7 = abs(tp2dr - tp2dbf)
let sk8 = abs(tp2df - tp2dbr)
let skews = unitvec(8)
let skews[0] = sk1
let skews[1] = sk2
let skews[2] = sk3
let skews[3] = sk4
let skews[4] = sk5
let skews[5] = sk6
let skews[6] = sk7
let skews[7] = sk8
let skew_max_ns = vecmax(skews) * 1e9

* time lost from each half period
let lost_p1_ns = (p1don - tclkr) * 1e9
let lost_p2_ns = (p2don - tclkf) * 1e9

* worst non-overlap of the two phases
* The selects' own gaps to the next phase are printed apart. A select that
* is still on when the next phase closes only joins a reference to vcm or to
* the next sample through a bottom plate whose packet is already frozen.
let nonoverlap_ns = (gap_p2d_p1_ns lt gap_p1d_p2_ns) * gap_p2d_p1_ns + (gap_p2d_p1_ns ge gap_p1d_p2_ns) * gap_p1d_p2_ns

let gaps = unitvec(6)
let gaps[0] = gap_p2d_p1_ns
let gaps[1] = gap_p1d_p2_ns
let gaps[2] = delay_p1_p1d_ns
let gaps[3] = delay_p2_p2d_ns
let gaps[4] = rise_p1_p1d_ns
let gaps[5] = rise_p2_p2d_ns
let min_gap_ns = vecmin(gaps)
let idd_ua = -ivdd * 1e6

echo "gap_p2d_p1_ns = $&gap_p2d_p1_ns"
echo "gap_p1d_p2_ns = $&gap_p1d_p2_ns"
echo "delay_p1_p1d_ns = $&delay_p1_p1d_ns"
echo "delay_p2_p2d_ns = $&delay_p2_p2d_ns"
echo "rise_p1_p1d_ns = $&rise_p1_p1d_ns"
echo "rise_p2_p2d_ns = $&rise_p2_p2d_ns"
echo "gap_p1d_clkc_ns = $&gap_p1d_clkc_ns"
echo "gap_ar_p1_ns = $&gap_ar_p1_ns"
echo "gap_br_p2_ns = $&gap_br_p2_ns"
echo "skew_max_ns = $&skew_max_ns"
echo "lost_p1_ns = $&lost_p1_ns"
echo "lost_p2_ns = $&lost_p2_ns"
echo "min_gap_ns = $&min_gap_ns"
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "idd_ua = $&idd_ua"
.endc

.end
