* ============================================================================
* integrator2_network.spice -- second integrator capacitors and switches
* ============================================================================
* cin_bot, cd_bot: bottom plates of the input and DAC capacitors, brought out
* for the parent's estimates. Ci2 has its bottom plate on out2.

.subckt integrator2_network in vcm vrefp vrefn vg2 out2
+ p1 p1b p1d p1db p2 p2b p2d p2db br1 br1b br0 br0b rst
+ cin_bot cd_bot vdd vss

* ---------------------------------------------------------------- Ci2, 14 x 0.1 pF
xci1    vg2      out2     sky130_fd_pr__cap_mim_m3_1  w=6.92  l=6.92
xci2    vg2      out2     sky130_fd_pr__cap_mim_m3_1  w=6.92  l=6.92
xci3    vg2      out2     sky130_fd_pr__cap_mim_m3_1  w=6.92  l=6.92
xci4    vg2      out2     sky130_fd_pr__cap_mim_m3_1  w=6.92  l=6.92
xci5    vg2      out2     sky130_fd_pr__cap_mim_m3_1  w=6.92  l=6.92
xci6    vg2      out2     sky130_fd_pr__cap_mim_m3_1  w=6.92  l=6.92
xci7    vg2      out2     sky130_fd_pr__cap_mim_m3_1  w=6.92  l=6.92
xci8    vg2      out2     sky130_fd_pr__cap_mim_m3_1  w=6.92  l=6.92
xci9    vg2      out2     sky130_fd_pr__cap_mim_m3_1  w=6.92  l=6.92
xci10   vg2      out2     sky130_fd_pr__cap_mim_m3_1  w=6.92  l=6.92
xci11   vg2      out2     sky130_fd_pr__cap_mim_m3_1  w=6.92  l=6.92
xci12   vg2      out2     sky130_fd_pr__cap_mim_m3_1  w=6.92  l=6.92
xci13   vg2      out2     sky130_fd_pr__cap_mim_m3_1  w=6.92  l=6.92
xci14   vg2      out2     sky130_fd_pr__cap_mim_m3_1  w=6.92  l=6.92

* ---------------------------------------------------------------- input capacitor, 7 x 0.1 pF (c = 0.5)
xcin1   top      cin_bot  sky130_fd_pr__cap_mim_m3_1  w=6.92  l=6.92
xcin2   top      cin_bot  sky130_fd_pr__cap_mim_m3_1  w=6.92  l=6.92
xcin3   top      cin_bot  sky130_fd_pr__cap_mim_m3_1  w=6.92  l=6.92
xcin4   top      cin_bot  sky130_fd_pr__cap_mim_m3_1  w=6.92  l=6.92
xcin5   top      cin_bot  sky130_fd_pr__cap_mim_m3_1  w=6.92  l=6.92
xcin6   top      cin_bot  sky130_fd_pr__cap_mim_m3_1  w=6.92  l=6.92
xcin7   top      cin_bot  sky130_fd_pr__cap_mim_m3_1  w=6.92  l=6.92

* ---------------------------------------------------------------- DAC capacitor, 4 x 0.1 pF (d = 2/7)
xcd1    top      cd_bot   sky130_fd_pr__cap_mim_m3_1  w=6.92  l=6.92
xcd2    top      cd_bot   sky130_fd_pr__cap_mim_m3_1  w=6.92  l=6.92
xcd3    top      cd_bot   sky130_fd_pr__cap_mim_m3_1  w=6.92  l=6.92
xcd4    top      cd_bot   sky130_fd_pr__cap_mim_m3_1  w=6.92  l=6.92

* ---------------------------------------------------------------- phase 2: sample out1 against vcm
* the shared top plate opens first (p2), the bottom plates follow on p2d
xntm     top      p2    vcm      vss  sky130_fd_pr__nfet_01v8_lvt  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
xptm     top      p2b   vcm      vdd  sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.35  ad=0.29   as=0.29   pd=2.58  ps=2.58
xnin     cin_bot  p2d   in       vss  sky130_fd_pr__nfet_01v8_lvt  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
xpin     cin_bot  p2db  in       vdd  sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.35  ad=0.29   as=0.29   pd=2.58  ps=2.58
xndm     cd_bot   p2d   vcm      vss  sky130_fd_pr__nfet_01v8_lvt  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
xpdm     cd_bot   p2db  vcm      vdd  sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.35  ad=0.29   as=0.29   pd=2.58  ps=2.58

* ---------------------------------------------------------------- phase 1: transfer c y1 - d v
xntg     top      p1    vg2      vss  sky130_fd_pr__nfet_01v8_lvt  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
xptg     top      p1b   vg2      vdd  sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.35  ad=0.29   as=0.29   pd=2.58  ps=2.58
xnim     cin_bot  p1d   vcm      vss  sky130_fd_pr__nfet_01v8_lvt  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
xpim     cin_bot  p1db  vcm      vdd  sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.35  ad=0.29   as=0.29   pd=2.58  ps=2.58
xnrp     cd_bot   br1   vrefp    vss  sky130_fd_pr__nfet_01v8_lvt  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
xprp     cd_bot   br1b  vrefp    vdd  sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.35  ad=0.29   as=0.29   pd=2.58  ps=2.58
xnrn     cd_bot   br0   vrefn    vss  sky130_fd_pr__nfet_01v8_lvt  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
xprn     cd_bot   br0b  vrefn    vdd  sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.35  ad=0.29   as=0.29   pd=2.58  ps=2.58

* ---------------------------------------------------------------- reset
xnrst_i  rstb     rst   vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xprst_i  rstb     rst   vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xnrst    vg2      rst   out2     vss  sky130_fd_pr__nfet_01v8_lvt  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
xprst    vg2      rstb  out2     vdd  sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.35  ad=0.29   as=0.29   pd=2.58  ps=2.58

.ends integrator2_network
