* ============================================================================
* p2d_sampler.spice -- P2D ping-pong sampling capacitors and switches
* ============================================================================

.subckt p2d_sampler vin vcm vrefp vrefn vg
+ p1 p1b p1d p1db p2 p2b p2d p2db
+ ar1 ar1b ar0 ar0b br1 br1b br0 br0b
+ vdd vss

* ---------------------------------------------------------------- CsA, 4 x 0.5 pF
* top plate a_top faces vg in phase 2
xca1   a_top  csa_bot  sky130_fd_pr__cap_mim_m3_1  w=15.66  l=15.66
xca2   a_top  csa_bot  sky130_fd_pr__cap_mim_m3_1  w=15.66  l=15.66
xca3   a_top  csa_bot  sky130_fd_pr__cap_mim_m3_1  w=15.66  l=15.66
xca4   a_top  csa_bot  sky130_fd_pr__cap_mim_m3_1  w=15.66  l=15.66

* ---------------------------------------------------------------- CsB, 4 x 0.5 pF
* plates exchanged: the top plate takes vin, so B's packet is A's negation
xcb1   b_top  csb_bot  sky130_fd_pr__cap_mim_m3_1  w=15.66  l=15.66
xcb2   b_top  csb_bot  sky130_fd_pr__cap_mim_m3_1  w=15.66  l=15.66
xcb3   b_top  csb_bot  sky130_fd_pr__cap_mim_m3_1  w=15.66  l=15.66
xcb4   b_top  csb_bot  sky130_fd_pr__cap_mim_m3_1  w=15.66  l=15.66

* ---------------------------------------------------------------- A, phase 1: sample
* vcm on the top plate opens first (p1), so the sampling instant is
* signal-independent; vin follows on p1d.
* LVT pairs at 0.5/0.15 and 1/0.35 stay below 5 kOhm at mid-rail (ss) and
* inject well under 1 fC each.
xna_vcm  a_top    p1    vcm      vss  sky130_fd_pr__nfet_01v8_lvt  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
xpa_vcm  a_top    p1b   vcm      vdd  sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.35  ad=0.29   as=0.29   pd=2.58  ps=2.58
xna_in   csa_bot  p1d   vin      vss  sky130_fd_pr__nfet_01v8_lvt  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
xpa_in   csa_bot  p1db  vin      vdd  sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.35  ad=0.29   as=0.29   pd=2.58  ps=2.58

* ---------------------------------------------------------------- A, phase 2: transfer with R(v)
xna_vg   a_top    p2    vg       vss  sky130_fd_pr__nfet_01v8_lvt  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
xpa_vg   a_top    p2b   vg       vdd  sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.35  ad=0.29   as=0.29   pd=2.58  ps=2.58
xna_rp   csa_bot  ar1   vrefp    vss  sky130_fd_pr__nfet_01v8_lvt  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
xpa_rp   csa_bot  ar1b  vrefp    vdd  sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.35  ad=0.29   as=0.29   pd=2.58  ps=2.58
xna_rn   csa_bot  ar0   vrefn    vss  sky130_fd_pr__nfet_01v8_lvt  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
xpa_rn   csa_bot  ar0b  vrefn    vdd  sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.35  ad=0.29   as=0.29   pd=2.58  ps=2.58

* ---------------------------------------------------------------- B, phase 2: sample, plates exchanged
xnb_vcm  csb_bot  p2    vcm      vss  sky130_fd_pr__nfet_01v8_lvt  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
xpb_vcm  csb_bot  p2b   vcm      vdd  sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.35  ad=0.29   as=0.29   pd=2.58  ps=2.58
xnb_in   b_top    p2d   vin      vss  sky130_fd_pr__nfet_01v8_lvt  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
xpb_in   b_top    p2db  vin      vdd  sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.35  ad=0.29   as=0.29   pd=2.58  ps=2.58

* ---------------------------------------------------------------- B, phase 1: transfer with R(-v)
* bit 1 takes vrefn here (br1), bit 0 takes vrefp (br0)
xnb_vg   b_top    p1    vg       vss  sky130_fd_pr__nfet_01v8_lvt  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
xpb_vg   b_top    p1b   vg       vdd  sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.35  ad=0.29   as=0.29   pd=2.58  ps=2.58
xnb_rn   csb_bot  br1   vrefn    vss  sky130_fd_pr__nfet_01v8_lvt  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
xpb_rn   csb_bot  br1b  vrefn    vdd  sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.35  ad=0.29   as=0.29   pd=2.58  ps=2.58
xnb_rp   csb_bot  br0   vrefp    vss  sky130_fd_pr__nfet_01v8_lvt  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
xpb_rp   csb_bot  br0b  vrefp    vdd  sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.35  ad=0.29   as=0.29   pd=2.58  ps=2.58

.ends p2d_sampler
