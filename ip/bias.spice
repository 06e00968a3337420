* ============================================================================
* bias.spice   Beta-multiplier current reference with start-up
* ============================================================================

.subckt bias ibias1 ibias2 vdd vss

* ---------------------------------------------------------------- core
* pmos mirror
xmp1    pbias       pbias    vdd          vdd  sky130_fd_pr__pfet_01v8  w=8     l=2    ad=2.32   as=2.32   pd=16.58  ps=16.58   $ 0.5 uA, vsg 1.04 V at tt
xmp2    nbias       pbias    vdd          vdd  sky130_fd_pr__pfet_01v8  w=8     l=2    ad=2.32   as=2.32   pd=16.58  ps=16.58   $ matches xmp1
xmp3    cascode     pbias    vdd          vdd  sky130_fd_pr__pfet_01v8  w=4     l=2    ad=1.16   as=1.16   pd=8.58   ps=8.58    $ 0.3 uA to the cascode bias

* unit side
xmc1    nbias       cascode  reference    vss  sky130_fd_pr__nfet_01v8  w=2     l=4    ad=0.58   as=0.58   pd=4.58   ps=4.58    $ holds xmn1 at the output vds
xmn1    reference   nbias    vss          vss  sky130_fd_pr__nfet_01v8  w=2     l=4    ad=0.58   as=0.58   pd=4.58   ps=4.58    $ unit, 0.5 uA, moderate inversion

* four-unit side
xmc2a   pbias       cascode  degenerated  vss  sky130_fd_pr__nfet_01v8  w=2     l=4    ad=0.58   as=0.58   pd=4.58   ps=4.58    $ cuts supply pull of xmn2
xmc2b   pbias       cascode  degenerated  vss  sky130_fd_pr__nfet_01v8  w=2     l=4    ad=0.58   as=0.58   pd=4.58   ps=4.58
xmc2c   pbias       cascode  degenerated  vss  sky130_fd_pr__nfet_01v8  w=2     l=4    ad=0.58   as=0.58   pd=4.58   ps=4.58
xmc2d   pbias       cascode  degenerated  vss  sky130_fd_pr__nfet_01v8  w=2     l=4    ad=0.58   as=0.58   pd=4.58   ps=4.58
xmn2a   degenerated nbias    source       vss  sky130_fd_pr__nfet_01v8  w=2     l=4    ad=0.58   as=0.58   pd=4.58   ps=4.58    $ K = 4 units
xmn2b   degenerated nbias    source       vss  sky130_fd_pr__nfet_01v8  w=2     l=4    ad=0.58   as=0.58   pd=4.58   ps=4.58
xmn2c   degenerated nbias    source       vss  sky130_fd_pr__nfet_01v8  w=2     l=4    ad=0.58   as=0.58   pd=4.58   ps=4.58
xmn2d   degenerated nbias    source       vss  sky130_fd_pr__nfet_01v8  w=2     l=4    ad=0.58   as=0.58   pd=4.58   ps=4.58

* degeneration
xr1     source      vss      vss               sky130_fd_pr__res_xhigh_po  w=0.69  l=36.6                                     $ 115 kOhm, 58 mV at 0.5 uA

* cascode bias
xmcb    cascode     cascode  vss          vss  sky130_fd_pr__nfet_01v8  w=0.42  l=16   ad=0.12   as=0.12   pd=1.42   ps=1.42    $ 0.88 V, unit vds 0.2 V

* ---------------------------------------------------------------- start-up
* The pull-up is three pfets in series because the model bins stop at
* l = 20. Its gate sits on the cascode bias, so it conducts fully only while
* the core is off and leaks 1.5 nA at tt once the core runs.
xmsu1   pullup1     cascode  vdd          vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=20   ad=0.12   as=0.12   pd=1.42   ps=1.42    $ weak pull-up
xmsu2   pullup2     cascode  pullup1      vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=20   ad=0.12   as=0.12   pd=1.42   ps=1.42
xmsu3   start       cascode  pullup2      vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=20   ad=0.12   as=0.12   pd=1.42   ps=1.42
xmsd    start       nbias    vss          vss  sky130_fd_pr__nfet_01v8  w=2     l=4    ad=0.58   as=0.58   pd=4.58   ps=4.58    $ unit, sinks far more than the pull-up
xmsk    pbias       start    nbias        vss  sky130_fd_pr__nfet_01v8  w=0.42  l=1    ad=0.12   as=0.12   pd=1.42   ps=1.42    $ kick from pbias into nbias

* ---------------------------------------------------------------- outputs
* ibias1, two units
xmo1a   sink1       nbias    vss          vss  sky130_fd_pr__nfet_01v8  w=2     l=4    ad=0.58   as=0.58   pd=4.58   ps=4.58    $ unit mirror
xmo1b   sink1       nbias    vss          vss  sky130_fd_pr__nfet_01v8  w=2     l=4    ad=0.58   as=0.58   pd=4.58   ps=4.58
xmoc1a  ibias1      cascode  sink1        vss  sky130_fd_pr__nfet_01v8  w=2     l=4    ad=0.58   as=0.58   pd=4.58   ps=4.58    $ within 1% down to 0.3 V
xmoc1b  ibias1      cascode  sink1        vss  sky130_fd_pr__nfet_01v8  w=2     l=4    ad=0.58   as=0.58   pd=4.58   ps=4.58

* ibias2, one unit
xmo2    sink2       nbias    vss          vss  sky130_fd_pr__nfet_01v8  w=2     l=4    ad=0.58   as=0.58   pd=4.58   ps=4.58    $ unit mirror
xmoc2   ibias2      cascode  sink2        vss  sky130_fd_pr__nfet_01v8  w=2     l=4    ad=0.58   as=0.58   pd=4.58   ps=4.58    $ within 1% down to 0.3 V

.ends bias
