* ------------------------------------------------------------------------------
* ota1.spice -- folded-cascode OTA of the first integrator
* ------------------------------------------------------------------------------

.subckt ota1 inp inn out ibias vdd vss

* bias
* The cascode bias diodes run in strong inversion, so their gate voltage
* sits about 0.2 V above the weakly inverted cascodes they drive.
xmref   ibias ibias vdd   vdd  sky130_fd_pr__pfet_01v8     w=4     l=2    nf=2  ad=1.16   as=1.16   pd=9.16   ps=9.16   $ 1 uA, gm/ID 13
xmtail  tail  ibias vdd   vdd  sky130_fd_pr__pfet_01v8     w=22    l=2    nf=11 ad=6.38   as=6.38   pd=50.38  ps=50.38  $ 5.5 uA at tt, keeps 0.35 V at ss
xmbsrc  nbn   ibias vdd   vdd  sky130_fd_pr__pfet_01v8     w=2     l=2    nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ 0.5 uA unit
xmbn    nbn   nbn   vss   vss  sky130_fd_pr__nfet_01v8_lvt w=0.5   l=4    nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58   $ 0.5 uA unit, gm/ID 9.7
xmcsrc  ncn   ibias vdd   vdd  sky130_fd_pr__pfet_01v8     w=2     l=2    nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ 0.5 uA unit
xmcn    ncn   ncn   vss   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=8    nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ gm/ID 6, folding nodes 0.2 V
xmcsnk  ncp   nbn   vss   vss  sky130_fd_pr__nfet_01v8_lvt w=0.5   l=4    nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58   $ 0.5 uA unit
xmcp    ncp   ncp   vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=6    nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ gm/ID 4, mirror keeps 0.2 V

* input pair
* The tail carries 5.5 uA and each cascode branch 0.75 uA by design, at the
* old supply current, so the noisy sinks carry little more than the pair's own
* current. With 0.5 uA in the cascode branches the first integrator no longer
* settled at ss.
* Each side is four instances so that every unit draws its own mismatch.
xminp1  folda inp   tail  tail sky130_fd_pr__pfet_01v8_lvt w=18    l=0.5  nf=3  ad=5.22   as=5.22   pd=37.74  ps=37.74  $ 2.7 uA at tt, gm/ID 19
xminp2  folda inp   tail  tail sky130_fd_pr__pfet_01v8_lvt w=18    l=0.5  nf=3  ad=5.22   as=5.22   pd=37.74  ps=37.74
xminp3  folda inp   tail  tail sky130_fd_pr__pfet_01v8_lvt w=18    l=0.5  nf=3  ad=5.22   as=5.22   pd=37.74  ps=37.74
xminp4  folda inp   tail  tail sky130_fd_pr__pfet_01v8_lvt w=18    l=0.5  nf=3  ad=5.22   as=5.22   pd=37.74  ps=37.74
xminn1  foldb inn   tail  tail sky130_fd_pr__pfet_01v8_lvt w=18    l=0.5  nf=3  ad=5.22   as=5.22   pd=37.74  ps=37.74  $ 2.7 uA at tt, gm/ID 19
xminn2  foldb inn   tail  tail sky130_fd_pr__pfet_01v8_lvt w=18    l=0.5  nf=3  ad=5.22   as=5.22   pd=37.74  ps=37.74
xminn3  foldb inn   tail  tail sky130_fd_pr__pfet_01v8_lvt w=18    l=0.5  nf=3  ad=5.22   as=5.22   pd=37.74  ps=37.74
xminn4  foldb inn   tail  tail sky130_fd_pr__pfet_01v8_lvt w=18    l=0.5  nf=3  ad=5.22   as=5.22   pd=37.74  ps=37.74

* folding sinks
* The sinks are low-Vt devices, because the kit's nfet_01v8 shows about a third
* more thermal noise than nfet_01v8_lvt at the same gm/ID. The folding node
* leaves them no room below gm/ID 9.5 at ss, 1.62 V, 85 C.
xmsa    folda nbn   vss   vss  sky130_fd_pr__nfet_01v8_lvt w=3.5   l=4    nf=7  ad=1.015  as=1.015  pd=11.06  ps=11.06  $ 3.3 uA at tt, gm/ID 9.5
xmsb    foldb nbn   vss   vss  sky130_fd_pr__nfet_01v8_lvt w=3.5   l=4    nf=7  ad=1.015  as=1.015  pd=11.06  ps=11.06  $ 3.3 uA at tt, gm/ID 9.5

* cascodes
xmna    mir   ncn   folda vss  sky130_fd_pr__nfet_01v8     w=3     l=2    nf=1  ad=0.87   as=0.87   pd=6.58   ps=6.58   $ 0.6 uA at tt, gm/ID 21
xmnb    out   ncn   foldb vss  sky130_fd_pr__nfet_01v8     w=3     l=2    nf=1  ad=0.87   as=0.87   pd=6.58   ps=6.58   $ 0.6 uA at tt, gm/ID 21
xmpa    mir   ncp   srca  vdd  sky130_fd_pr__pfet_01v8     w=6     l=2    nf=1  ad=1.74   as=1.74   pd=12.58  ps=12.58  $ 0.6 uA at tt, gm/ID 16
xmpb    out   ncp   srcb  vdd  sky130_fd_pr__pfet_01v8     w=6     l=2    nf=1  ad=1.74   as=1.74   pd=12.58  ps=12.58  $ 0.6 uA at tt, gm/ID 16

* mirror
xmma    srca  mir   vdd   vdd  sky130_fd_pr__pfet_01v8     w=3     l=2    nf=1  ad=0.87   as=0.87   pd=6.58   ps=6.58   $ 0.6 uA at tt, gm/ID 14
xmmb    srcb  mir   vdd   vdd  sky130_fd_pr__pfet_01v8     w=3     l=2    nf=1  ad=0.87   as=0.87   pd=6.58   ps=6.58   $ 0.6 uA at tt, gm/ID 14

.ends ota1
