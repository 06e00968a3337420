* ------------------------------------------------------------------------------
* ota2.spice -- folded-cascode OTA of the second integrator
* ------------------------------------------------------------------------------

.subckt ota2 inp inn out ibias vdd vss

* bias
* xmcn1 and xmcn2 form one 30 um diode, because the models stop at
* l = 20 um. A stack of two 20 um devices failed its operating point at ss.
xmref   ibias ibias vdd   vdd  sky130_fd_pr__pfet_01v8     w=4     l=4    nf=4  ad=1.16   as=1.16   pd=10.32  ps=10.32  $ 0.5 uA, gm/ID 13
xmtail  tail  ibias vdd   vdd  sky130_fd_pr__pfet_01v8     w=8     l=4    nf=8  ad=2.32   as=2.32   pd=20.64  ps=20.64  $ 1 uA, keeps 0.34 V at ss
xmbsrc  nbn   ibias vdd   vdd  sky130_fd_pr__pfet_01v8     w=1     l=4    nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ 0.125 uA unit
xmbn    nbn   nbn   vss   vss  sky130_fd_pr__nfet_01v8     w=1     l=8    nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ 0.125 uA unit, gm/ID 16
xmcsrc  ncn   ibias vdd   vdd  sky130_fd_pr__pfet_01v8     w=1     l=4    nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ 0.125 uA unit
xmcn1   ncn   ncn   ncnm  vss  sky130_fd_pr__nfet_01v8     w=0.42  l=15   nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ upper half, gm/ID 9
xmcn2   ncnm  ncn   vss   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=15   nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ lower half
xmcsnk  ncp   nbn   vss   vss  sky130_fd_pr__nfet_01v8     w=1     l=8    nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ 0.125 uA unit
xmcp    ncp   ncp   vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=20   nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ gm/ID 4, mirror keeps 0.2 V

* input pair
* Each side is three instances so that every unit draws its own mismatch.
xminp1  folda inp   tail  tail sky130_fd_pr__pfet_01v8_lvt w=5     l=0.5  nf=1  ad=1.45   as=1.45   pd=10.58  ps=10.58  $ 0.5 uA, gm/ID 19 tt, 21 ss
xminp2  folda inp   tail  tail sky130_fd_pr__pfet_01v8_lvt w=5     l=0.5  nf=1  ad=1.45   as=1.45   pd=10.58  ps=10.58
xminp3  folda inp   tail  tail sky130_fd_pr__pfet_01v8_lvt w=5     l=0.5  nf=1  ad=1.45   as=1.45   pd=10.58  ps=10.58
xminn1  foldb inn   tail  tail sky130_fd_pr__pfet_01v8_lvt w=5     l=0.5  nf=1  ad=1.45   as=1.45   pd=10.58  ps=10.58  $ 0.5 uA, gm/ID 19 tt, 21 ss
xminn2  foldb inn   tail  tail sky130_fd_pr__pfet_01v8_lvt w=5     l=0.5  nf=1  ad=1.45   as=1.45   pd=10.58  ps=10.58
xminn3  foldb inn   tail  tail sky130_fd_pr__pfet_01v8_lvt w=5     l=0.5  nf=1  ad=1.45   as=1.45   pd=10.58  ps=10.58

* folding sinks
xmsa    folda nbn   vss   vss  sky130_fd_pr__nfet_01v8     w=7     l=8    nf=7  ad=2.03   as=2.03   pd=18.06  ps=18.06  $ 0.875 uA, gm/ID 16
xmsb    foldb nbn   vss   vss  sky130_fd_pr__nfet_01v8     w=7     l=8    nf=7  ad=2.03   as=2.03   pd=18.06  ps=18.06  $ 0.875 uA, gm/ID 16

* cascodes
xmna    mir   ncn   folda vss  sky130_fd_pr__nfet_01v8     w=2     l=2    nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ 0.375 uA, gm/ID 21
xmnb    out   ncn   foldb vss  sky130_fd_pr__nfet_01v8     w=2     l=2    nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ 0.375 uA, gm/ID 21
xmpa    mir   ncp   srca  vdd  sky130_fd_pr__pfet_01v8     w=2     l=2    nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ 0.375 uA, gm/ID 14
xmpb    out   ncp   srcb  vdd  sky130_fd_pr__pfet_01v8     w=2     l=2    nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ 0.375 uA, gm/ID 14

* mirror
* Short devices keep the gate capacitance on mir small, so the mirror pole
* stays well above the loop's crossover in the hold phase. At w = 2, l = 4
* the hold-phase margin was 39 deg at tt.
xmma    srca  mir   vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=1    nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58   $ 0.375 uA, gm/ID 11
xmmb    srcb  mir   vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=1    nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58   $ 0.375 uA, gm/ID 11

* output load
* In the hold phase the loop closes through Ci2 alone, and out2 carries only
* the comparator, Cg and about 70 fF of wire and plate estimates. One 0.1 pF
* unit of integrator 2's array sets the crossover there.
xcout   out   vss   sky130_fd_pr__cap_mim_m3_1  w=6.92  l=6.92  $ 0.1 pF, 72 deg in hold at tt

.ends ota2
