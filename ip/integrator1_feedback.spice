* ============================================================================
* integrator1_feedback.spice -- reversed Ci1, compensation pair and reset
* ============================================================================

* plate1 and plate2, Ci1's plates, are brought out for the noise bench and
* left open in integrator1.

.subckt integrator1_feedback vg out1 vcm out2 p1 p1b p2 p2b p2d p2db rst vdd vss plate1 plate2

* ---------------------------------------------------------------- Ci1, 28 x 0.5 pF
* Half of the units face each way, so both plates carry the same bottom-plate
* parasitic and the compensation pair can be one size.
xci1   plate1  plate2  sky130_fd_pr__cap_mim_m3_1  w=15.66  l=15.66
xci2   plate1  plate2  sky130_fd_pr__cap_mim_m3_1  w=15.66  l=15.66
xci3   plate1  plate2  sky130_fd_pr__cap_mim_m3_1  w=15.66  l=15.66
xci4   plate1  plate2  sky130_fd_pr__cap_mim_m3_1  w=15.66  l=15.66
xci5   plate1  plate2  sky130_fd_pr__cap_mim_m3_1  w=15.66  l=15.66
xci6   plate1  plate2  sky130_fd_pr__cap_mim_m3_1  w=15.66  l=15.66
xci7   plate1  plate2  sky130_fd_pr__cap_mim_m3_1  w=15.66  l=15.66
xci8   plate1  plate2  sky130_fd_pr__cap_mim_m3_1  w=15.66  l=15.66
xci9   plate1  plate2  sky130_fd_pr__cap_mim_m3_1  w=15.66  l=15.66
xci10  plate1  plate2  sky130_fd_pr__cap_mim_m3_1  w=15.66  l=15.66
xci11  plate1  plate2  sky130_fd_pr__cap_mim_m3_1  w=15.66  l=15.66
xci12  plate1  plate2  sky130_fd_pr__cap_mim_m3_1  w=15.66  l=15.66
xci13  plate1  plate2  sky130_fd_pr__cap_mim_m3_1  w=15.66  l=15.66
xci14  plate1  plate2  sky130_fd_pr__cap_mim_m3_1  w=15.66  l=15.66
xci15  plate2  plate1  sky130_fd_pr__cap_mim_m3_1  w=15.66  l=15.66
xci16  plate2  plate1  sky130_fd_pr__cap_mim_m3_1  w=15.66  l=15.66
xci17  plate2  plate1  sky130_fd_pr__cap_mim_m3_1  w=15.66  l=15.66
xci18  plate2  plate1  sky130_fd_pr__cap_mim_m3_1  w=15.66  l=15.66
xci19  plate2  plate1  sky130_fd_pr__cap_mim_m3_1  w=15.66  l=15.66
xci20  plate2  plate1  sky130_fd_pr__cap_mim_m3_1  w=15.66  l=15.66
xci21  plate2  plate1  sky130_fd_pr__cap_mim_m3_1  w=15.66  l=15.66
xci22  plate2  plate1  sky130_fd_pr__cap_mim_m3_1  w=15.66  l=15.66
xci23  plate2  plate1  sky130_fd_pr__cap_mim_m3_1  w=15.66  l=15.66
xci24  plate2  plate1  sky130_fd_pr__cap_mim_m3_1  w=15.66  l=15.66
xci25  plate2  plate1  sky130_fd_pr__cap_mim_m3_1  w=15.66  l=15.66
xci26  plate2  plate1  sky130_fd_pr__cap_mim_m3_1  w=15.66  l=15.66
xci27  plate2  plate1  sky130_fd_pr__cap_mim_m3_1  w=15.66  l=15.66
xci28  plate2  plate1  sky130_fd_pr__cap_mim_m3_1  w=15.66  l=15.66

* ---------------------------------------------------------------- reversal
* phase 1: plate1 on vg, plate2 on out1; phase 2 the other way round
xn1g     plate1   p1    vg       vss  sky130_fd_pr__nfet_01v8_lvt  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
xp1g     plate1   p1b   vg       vdd  sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.35  ad=0.29   as=0.29   pd=2.58  ps=2.58
xn2o     plate2   p1    out1     vss  sky130_fd_pr__nfet_01v8_lvt  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
xp2o     plate2   p1b   out1     vdd  sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.35  ad=0.29   as=0.29   pd=2.58  ps=2.58
xn1o     plate1   p2    out1     vss  sky130_fd_pr__nfet_01v8_lvt  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
xp1o     plate1   p2b   out1     vdd  sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.35  ad=0.29   as=0.29   pd=2.58  ps=2.58
xn2g     plate2   p2    vg       vss  sky130_fd_pr__nfet_01v8_lvt  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
xp2g     plate2   p2b   vg       vdd  sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.35  ad=0.29   as=0.29   pd=2.58  ps=2.58

* ---------------------------------------------------------------- compensation pair, 2 x 103 fF
* Each plate arriving at vg from out1 dumps its parasitic charge into vg and
* moves the pole above one. Cc samples out1 against vcm in one phase and is
* turned round onto vg in the next, returning the opposite charge. The size
* nulls the pole of the extracted integrator1 at tt: a side of 5.97 um left
* +0.40% per period and 8.35 um -0.60%.
xcc1     cc1_top  cc1_bot  sky130_fd_pr__cap_mim_m3_1  w=7  l=7
xcc2     cc2_top  cc2_bot  sky130_fd_pr__cap_mim_m3_1  w=7  l=7

* Cc1 samples in phase 1, delivers in phase 2
xnc1o    cc1_bot  p1    out1     vss  sky130_fd_pr__nfet_01v8_lvt  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
xpc1o    cc1_bot  p1b   out1     vdd  sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.35  ad=0.29   as=0.29   pd=2.58  ps=2.58
xnc1m    cc1_top  p1    vcm      vss  sky130_fd_pr__nfet_01v8_lvt  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
xpc1m    cc1_top  p1b   vcm      vdd  sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.35  ad=0.29   as=0.29   pd=2.58  ps=2.58
xnc1n    cc1_bot  p2    vcm      vss  sky130_fd_pr__nfet_01v8_lvt  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
xpc1n    cc1_bot  p2b   vcm      vdd  sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.35  ad=0.29   as=0.29   pd=2.58  ps=2.58
xnc1g    cc1_top  p2    vg       vss  sky130_fd_pr__nfet_01v8_lvt  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
xpc1g    cc1_top  p2b   vg       vdd  sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.35  ad=0.29   as=0.29   pd=2.58  ps=2.58

* Cc2 samples in phase 2, delivers in phase 1
xnc2o    cc2_bot  p2    out1     vss  sky130_fd_pr__nfet_01v8_lvt  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
xpc2o    cc2_bot  p2b   out1     vdd  sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.35  ad=0.29   as=0.29   pd=2.58  ps=2.58
xnc2m    cc2_top  p2    vcm      vss  sky130_fd_pr__nfet_01v8_lvt  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
xpc2m    cc2_top  p2b   vcm      vdd  sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.35  ad=0.29   as=0.29   pd=2.58  ps=2.58
xnc2n    cc2_bot  p1    vcm      vss  sky130_fd_pr__nfet_01v8_lvt  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
xpc2n    cc2_bot  p1b   vcm      vdd  sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.35  ad=0.29   as=0.29   pd=2.58  ps=2.58
xnc2g    cc2_top  p1    vg       vss  sky130_fd_pr__nfet_01v8_lvt  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
xpc2g    cc2_top  p1b   vg       vdd  sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.35  ad=0.29   as=0.29   pd=2.58  ps=2.58

* ---------------------------------------------------------------- resonator Cg, 1.47 x 1.47 um
* g = Cg/Ci1 = 3.9e-4 at tt, with the 0.55 fF that the drawn plates add
* between them. A square has the least edge for its area, which matters
* because the kit's edge term runs from 0.03 to 0.35 fF/um between the cap
* corners while Ci1 moves with its area alone: g is 3.6e-4 at ff and 4.3e-4
* at ss.
xcg      cg_top   cg_bot   sky130_fd_pr__cap_mim_m3_1  w=1.47  l=1.47

* Cg samples out2 against vcm in phase 2 and is turned round onto vg in
* phase 1, returning -Cg (out2 - vcm). cg_top leaves vcm on p2, before
* cg_bot leaves out2 on p2d, so the charge kept does not depend on out2.
* Minimum LVT devices are enough for the 6 fF of Cg.
xngn     cg_top   p2    vcm      vss  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xpgn     cg_top   p2b   vcm      vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.35  ad=0.122  as=0.122  pd=1.42  ps=1.42
xngo     cg_bot   p2d   out2     vss  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xpgo     cg_bot   p2db  out2     vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.35  ad=0.122  as=0.122  pd=1.42  ps=1.42
xngm     cg_bot   p1    vcm      vss  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xpgm     cg_bot   p1b   vcm      vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.35  ad=0.122  as=0.122  pd=1.42  ps=1.42
xngg     cg_top   p1    vg       vss  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xpgg     cg_top   p1b   vg       vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.35  ad=0.122  as=0.122  pd=1.42  ps=1.42

* Dummy on cg_top, clocked against the vg switch. Without it Cg put 0.21 fC
* a period into vg at ss and -0.29 fC at ff (0.05 and 0.07 mV of offset),
* with it at most 0.08 fC. A half-size dummy is below the kit's minimum
* width. Dummies at the vcm switch or on the vg side doubled or reversed the
* error.
xndg     cg_top   p1b   cg_top   vss  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xpdg     cg_top   p1    cg_top   vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.35  ad=0.122  as=0.122  pd=1.42  ps=1.42

* ---------------------------------------------------------------- reset
* rst shorts Ci1, so ota1 settles as a follower at vcm plus its offset.
* 4/0.15 and 8/0.35 empty Ci1 within 0.1 us of a reset.
xnrst_i  rstb     rst   vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xprst_i  rstb     rst   vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xnrst    plate1   rst   plate2   vss  sky130_fd_pr__nfet_01v8_lvt  w=4    l=0.15  ad=1.16   as=1.16   pd=8.58  ps=8.58
xprst    plate1   rstb  plate2   vdd  sky130_fd_pr__pfet_01v8_lvt  w=8    l=0.35  ad=2.32   as=2.32   pd=16.58 ps=16.58

.ends integrator1_feedback
