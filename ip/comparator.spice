* ============================================================================
* comparator.spice   StrongARM comparator with SR latch
* ============================================================================

.subckt comparator inp inn clk q qb ready vdd vss

* ---------------------------------------------------------------- StrongARM core
* outa falls first when inp is above inn. The input pair is the smallest the
* kit allows, because out2 offers only about 0.15 pF to the kickback in
* phase 2, most of it ota2's load capacitor. When out2 offered 50 fF, a pair
* 0.3 um long moved it by 16 mV before the decision.
xtail   tail   clk    vss   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=1     ad=0.122  as=0.122  pd=1.42  ps=1.42  $ long, decision in 1.2 to 5.9 ns
xinp    da     inp    tail  vss  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ minimum, least kickback
xinn    db     inn    tail  vss  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ matches xinp
xna     outa   outb   da    vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26  $ latch, twice the pair
xnb     outb   outa   db    vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26  $ matches xna
xpa     outa   outb   vdd   vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26  $ latch, regenerates from vdd
xpb     outb   outa   vdd   vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26  $ matches xpa

* precharge
* The tail is reset to vdd with the other inner nodes. Left floating, it was
* pumped far above vdd by the tail switch in the loop run, and its drop at
* the evaluate edge kicked out2 by more than 20 mV.
xrsta   outa   clk    vdd   vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ minimum, 2 us to reset
xrstb   outb   clk    vdd   vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ minimum
xrstda  da     clk    vdd   vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ minimum
xrstdb  db     clk    vdd   vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ minimum
xrstt   tail   clk    vdd   vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ minimum

* ---------------------------------------------------------------- output inverters
* A weak pull-up keeps the trip point low. Near balance the losing output
* stays 0.1 V above it at ss, so set and reset never rise together.
xsp     set    outa   vdd   vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42  ps=1.42  $ weak, low trip point
xsn     set    outa   vss   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ minimum
xrp     reset  outb   vdd   vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42  ps=1.42  $ weak, low trip point
xrn     reset  outb   vss   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ minimum

* ---------------------------------------------------------------- SR latch
* q = nor(reset, qb)
xqp1    qp     reset  vdd   vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26  $ series pair, twice nmos
xqp2    q      qb     qp    vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26  $ series pair
xqn1    q      reset  vss   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ minimum
xqn2    q      qb     vss   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ minimum

* qb = nor(set, q)
xqbp1   qbp    set    vdd   vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26  $ series pair, twice nmos
xqbp2   qb     q      qbp   vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26  $ series pair
xqbn1   qb     set    vss   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ minimum
xqbn2   qb     q      vss   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ minimum

* ---------------------------------------------------------------- ready
* ready = (set and q) or (reset and qb). It waits for the latch itself, not
* for the StrongARM outputs, so the DAC selects never see a stale bit.
xyp1    yp     set    vdd   vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26  $ parallel pair, vdd side
xyp2    yp     q      vdd   vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26  $ parallel pair
xyp3    readyb reset  yp    vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26  $ parallel pair, output side
xyp4    readyb qb     yp    vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26  $ parallel pair
xyn1    readyb set    yn1   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ series pair
xyn2    yn1    q      vss   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ series pair
xyn3    readyb reset  yn2   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ series pair
xyn4    yn2    qb     vss   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ series pair
xrdyp   ready  readyb vdd   vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26  $ drives two nand3 inputs
xrdyn   ready  readyb vss   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ minimum

.ends comparator
