* ------------------------------------------------------------------------------
* ota1.spice -- folded-cascode OTA of the first integrator
* ------------------------------------------------------------------------------

.subckt ota1 inp inn out ibias vdd vss

* bias
* The cascode bias diodes run in strong inversion, so their gate voltage
* sits about 0.2 V above the weakly inverted cascodes they drive.
xmref   ibias ibias vdd   vdd  sky130_fd_pr__pfet_01v8     w=4     l=2    nf=2  ad=1.16   as=1.16   pd=9.16   ps=9.16   $ 1 uA, gm/ID 13
xmtail  tail  ibias vdd   vdd  sky130_fd_pr__pfet_01v8     w=16    l=2    nf=8  ad=4.64   as=4.64   pd=36.64  ps=36.64  $ 4 uA, keeps 0.34 V at ss
xmbsrc  nbn   ibias vdd   vdd  sky130_fd_pr__pfet_01v8     w=2     l=2    nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ 0.5 uA unit
xmbn    nbn   nbn   vss   vss  sky130_fd_pr__nfet_01v8     w=1     l=4    nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ 0.5 uA unit, gm/ID 14
xmcsrc  ncn   ibias vdd   vdd  sky130_fd_pr__pfet_01v8     w=2     l=2    nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ 0.5 uA unit
xmcn    ncn   ncn   vss   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=8    nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ gm/ID 6, folding nodes 0.2 V
xmcsnk  ncp   nbn   vss   vss  sky130_fd_pr__nfet_01v8     w=1     l=4    nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ 0.5 uA unit
xmcp    ncp   ncp   vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=6    nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ gm/ID 4, mirror keeps 0.2 V

* input pair
* Each side is four instances so that every unit draws its own mismatch.
xminp1  folda inp   tail  tail sky130_fd_pr__pfet_01v8_lvt w=18    l=0.5  nf=3  ad=5.22   as=5.22   pd=37.74  ps=37.74  $ 2 uA, gm/ID 20 tt, 22 ss
xminp2  folda inp   tail  tail sky130_fd_pr__pfet_01v8_lvt w=18    l=0.5  nf=3  ad=5.22   as=5.22   pd=37.74  ps=37.74
xminp3  folda inp   tail  tail sky130_fd_pr__pfet_01v8_lvt w=18    l=0.5  nf=3  ad=5.22   as=5.22   pd=37.74  ps=37.74
xminp4  folda inp   tail  tail sky130_fd_pr__pfet_01v8_lvt w=18    l=0.5  nf=3  ad=5.22   as=5.22   pd=37.74  ps=37.74
xminn1  foldb inn   tail  tail sky130_fd_pr__pfet_01v8_lvt w=18    l=0.5  nf=3  ad=5.22   as=5.22   pd=37.74  ps=37.74  $ 2 uA, gm/ID 20 tt, 22 ss
xminn2  foldb inn   tail  tail sky130_fd_pr__pfet_01v8_lvt w=18    l=0.5  nf=3  ad=5.22   as=5.22   pd=37.74  ps=37.74
xminn3  foldb inn   tail  tail sky130_fd_pr__pfet_01v8_lvt w=18    l=0.5  nf=3  ad=5.22   as=5.22   pd=37.74  ps=37.74
xminn4  foldb inn   tail  tail sky130_fd_pr__pfet_01v8_lvt w=18    l=0.5  nf=3  ad=5.22   as=5.22   pd=37.74  ps=37.74

* folding sinks
xmsa    folda nbn   vss   vss  sky130_fd_pr__nfet_01v8     w=7     l=4    nf=7  ad=2.03   as=2.03   pd=18.06  ps=18.06  $ 3.5 uA, gm/ID 14
xmsb    foldb nbn   vss   vss  sky130_fd_pr__nfet_01v8     w=7     l=4    nf=7  ad=2.03   as=2.03   pd=18.06  ps=18.06  $ 3.5 uA, gm/ID 14

* cascodes
xmna    mir   ncn   folda vss  sky130_fd_pr__nfet_01v8     w=6     l=2    nf=1  ad=1.74   as=1.74   pd=12.58  ps=12.58  $ 1.5 uA, gm/ID 21
xmnb    out   ncn   foldb vss  sky130_fd_pr__nfet_01v8     w=6     l=2    nf=1  ad=1.74   as=1.74   pd=12.58  ps=12.58  $ 1.5 uA, gm/ID 21
xmpa    mir   ncp   srca  vdd  sky130_fd_pr__pfet_01v8     w=12    l=2    nf=2  ad=3.48   as=3.48   pd=25.16  ps=25.16  $ 1.5 uA, gm/ID 16
xmpb    out   ncp   srcb  vdd  sky130_fd_pr__pfet_01v8     w=12    l=2    nf=2  ad=3.48   as=3.48   pd=25.16  ps=25.16  $ 1.5 uA, gm/ID 16

* mirror
xmma    srca  mir   vdd   vdd  sky130_fd_pr__pfet_01v8     w=8     l=2    nf=2  ad=2.32   as=2.32   pd=17.16  ps=17.16  $ 1.5 uA, gm/ID 14
xmmb    srcb  mir   vdd   vdd  sky130_fd_pr__pfet_01v8     w=8     l=2    nf=2  ad=2.32   as=2.32   pd=17.16  ps=17.16  $ 1.5 uA, gm/ID 14

.ends ota1
