* ------------------------------------------------------------------------------
* ota1.spice -- folded-cascode OTA of the first integrator
* ------------------------------------------------------------------------------

.subckt ota1 inp inn out ibias vdd vss

* bias
* The cascode bias diodes run in strong inversion, so their gate voltage
* sits about 0.2 V above the weakly inverted cascodes they drive. The sink
* bias diode is four units fed with 2 uA, because the cascode branches carry
* only a fifth of the sink current, and with a single unit its mismatch
* starved them in some samples at ss.
xmref   ibias ibias vdd   vdd  sky130_fd_pr__pfet_01v8     w=4     l=2    nf=2  ad=1.16   as=1.16   pd=9.16   ps=9.16   $ 1 uA, gm/ID 13
xmtail  tail  ibias vdd   vdd  sky130_fd_pr__pfet_01v8     w=30    l=2    nf=15 ad=8.7    as=8.7    pd=68.7   ps=68.7   $ 7.5 uA, keeps 0.33 V at ss
xmbsrc  nbn   ibias vdd   vdd  sky130_fd_pr__pfet_01v8     w=8     l=2    nf=4  ad=2.32   as=2.32   pd=18.32  ps=18.32  $ 2 uA
xmbn1   nbn   nbn   degn  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42  l=1.5  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ four sink units, gm/ID 13
xmbn2   nbn   nbn   degn  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42  l=1.5  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmbn3   nbn   nbn   degn  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42  l=1.5  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmbn4   nbn   nbn   degn  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42  l=1.5  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmcsrc  ncn   ibias vdd   vdd  sky130_fd_pr__pfet_01v8     w=2     l=2    nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ 0.5 uA unit
xmcn    ncn   ncn   vss   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=8    nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ gm/ID 6, folding nodes 0.2 V
xmcsnk  ncp   nbn   degn  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42  l=1.5  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ sink unit
xmcp    ncp   ncp   vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=6    nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ gm/ID 4, mirror keeps 0.2 V

* input pair
* Each side is four instances so that every unit draws its own mismatch.
xminp1  folda inp   tail  tail sky130_fd_pr__pfet_01v8_lvt w=18    l=0.5  nf=3  ad=5.22   as=5.22   pd=37.74  ps=37.74  $ 3.75 uA, gm/ID 19
xminp2  folda inp   tail  tail sky130_fd_pr__pfet_01v8_lvt w=18    l=0.5  nf=3  ad=5.22   as=5.22   pd=37.74  ps=37.74
xminp3  folda inp   tail  tail sky130_fd_pr__pfet_01v8_lvt w=18    l=0.5  nf=3  ad=5.22   as=5.22   pd=37.74  ps=37.74
xminp4  folda inp   tail  tail sky130_fd_pr__pfet_01v8_lvt w=18    l=0.5  nf=3  ad=5.22   as=5.22   pd=37.74  ps=37.74
xminn1  foldb inn   tail  tail sky130_fd_pr__pfet_01v8_lvt w=18    l=0.5  nf=3  ad=5.22   as=5.22   pd=37.74  ps=37.74  $ 3.75 uA, gm/ID 19
xminn2  foldb inn   tail  tail sky130_fd_pr__pfet_01v8_lvt w=18    l=0.5  nf=3  ad=5.22   as=5.22   pd=37.74  ps=37.74
xminn3  foldb inn   tail  tail sky130_fd_pr__pfet_01v8_lvt w=18    l=0.5  nf=3  ad=5.22   as=5.22   pd=37.74  ps=37.74
xminn4  foldb inn   tail  tail sky130_fd_pr__pfet_01v8_lvt w=18    l=0.5  nf=3  ad=5.22   as=5.22   pd=37.74  ps=37.74

* folding sinks
* Low-Vt units at gm/ID 13 over a degeneration resistor. Each unit is an
* instance of its own, because the kit shifts the threshold at a corner by an
* amount that depends on the instance width, and the bias units and the drawn
* units are single fingers.
xmsa1   folda nbn   dega  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42  l=1.5  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ 5 uA in ten units
xmsa2   folda nbn   dega  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42  l=1.5  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmsa3   folda nbn   dega  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42  l=1.5  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmsa4   folda nbn   dega  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42  l=1.5  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmsa5   folda nbn   dega  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42  l=1.5  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmsa6   folda nbn   dega  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42  l=1.5  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmsa7   folda nbn   dega  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42  l=1.5  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmsa8   folda nbn   dega  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42  l=1.5  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmsa9   folda nbn   dega  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42  l=1.5  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmsa10  folda nbn   dega  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42  l=1.5  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmsb1   foldb nbn   degb  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42  l=1.5  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ 5 uA in ten units
xmsb2   foldb nbn   degb  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42  l=1.5  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmsb3   foldb nbn   degb  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42  l=1.5  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmsb4   foldb nbn   degb  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42  l=1.5  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmsb5   foldb nbn   degb  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42  l=1.5  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmsb6   foldb nbn   degb  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42  l=1.5  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmsb7   foldb nbn   degb  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42  l=1.5  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmsb8   foldb nbn   degb  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42  l=1.5  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmsb9   foldb nbn   degb  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42  l=1.5  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmsb10  foldb nbn   degb  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42  l=1.5  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* degeneration
* Each sink side and the bias diode stand on about 50 mV of res_high_po,
* which cuts the drain noise current of the sink transistors by 1 + gm R,
* about 1.7. The bias resistor is two units in series, because it carries
* 2.5 uA (with xmcsnk) against 5 uA in each side.
xrsa    dega  vss   vss  sky130_fd_pr__res_high_po_0p35 l=10  $ about 11 kOhm
xrsb    degb  vss   vss  sky130_fd_pr__res_high_po_0p35 l=10
xrb1    degn  degm  vss  sky130_fd_pr__res_high_po_0p35 l=10
xrb2    degm  vss   vss  sky130_fd_pr__res_high_po_0p35 l=10

* cascodes
xmna    mir   ncn   folda vss  sky130_fd_pr__nfet_01v8     w=4     l=2    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 1 uA, gm/ID 21
xmnb    out   ncn   foldb vss  sky130_fd_pr__nfet_01v8     w=4     l=2    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 1 uA, gm/ID 21
xmpa    mir   ncp   srca  vdd  sky130_fd_pr__pfet_01v8     w=8     l=2    nf=2  ad=2.32   as=2.32   pd=17.16  ps=17.16  $ 1 uA, gm/ID 16
xmpb    out   ncp   srcb  vdd  sky130_fd_pr__pfet_01v8     w=8     l=2    nf=2  ad=2.32   as=2.32   pd=17.16  ps=17.16  $ 1 uA, gm/ID 16

* mirror
xmma    srca  mir   vdd   vdd  sky130_fd_pr__pfet_01v8     w=2     l=2    nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ 1 uA, gm/ID 10
xmmb    srcb  mir   vdd   vdd  sky130_fd_pr__pfet_01v8     w=2     l=2    nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ 1 uA, gm/ID 10

.ends ota1
