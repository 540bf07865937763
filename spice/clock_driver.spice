* ------------------------------------------------------------------------------
* clock_driver.spice  two-phase non-overlapping pump clock driver
* ------------------------------------------------------------------------------

.subckt clock_driver vddl vdd vss pump_clk run active pha phb off_h

* run gated by active
Xrunp1   run_n    run       vddl   vddl   sky130_fd_pr__pfet_01v8       w=1    l=0.25  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ 0.25 um long against ff_hot leakage
Xrunp2   run_n    active    vddl   vddl   sky130_fd_pr__pfet_01v8       w=1    l=0.25  ad=0.29   as=0.29   pd=2.58   ps=2.58
Xrunn1   run_n    run       run_s  vss    sky130_fd_pr__nfet_01v8       w=1    l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ two in series
Xrunn2   run_s    active    vss    vss    sky130_fd_pr__nfet_01v8       w=1    l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
Xrungp   run_g    run_n     vddl   vddl   sky130_fd_pr__pfet_01v8       w=1    l=0.25  ad=0.29   as=0.29   pd=2.58   ps=2.58
Xrungn   run_g    run_n     vss    vss    sky130_fd_pr__nfet_01v8       w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58

* inverted clock
Xclkbp   clk_b    pump_clk  vddl   vddl   sky130_fd_pr__pfet_01v8       w=1    l=0.25  ad=0.29   as=0.29   pd=2.58   ps=2.58
Xclkbn   clk_b    pump_clk  vss    vss    sky130_fd_pr__nfet_01v8       w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58

* phase b enable
* enable_b = run_g and (pump_clk or enable_b). It can only be set while
* pump_clk is high, when phase b is held low by the clock, so a run that rises
* near the rising clock edge never starts a short phase b pulse. It clears at
* once with run_g.
Xenbp1   enable_bn  run_g     vddl     vddl   sky130_fd_pr__pfet_01v8     w=1    l=0.25  ad=0.29   as=0.29   pd=2.58   ps=2.58
Xenbp2   enable_bn  pump_clk  enable_s vddl   sky130_fd_pr__pfet_01v8     w=2    l=0.25  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ two in series
Xenbp3   enable_s   enable_b  vddl     vddl   sky130_fd_pr__pfet_01v8     w=2    l=0.25  ad=0.58   as=0.58   pd=4.58   ps=4.58
Xenbn1   enable_bn  pump_clk  enable_d vss    sky130_fd_pr__nfet_01v8     w=1    l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
Xenbn2   enable_bn  enable_b  enable_d vss    sky130_fd_pr__nfet_01v8     w=1    l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
Xenbn3   enable_d   run_g     vss      vss    sky130_fd_pr__nfet_01v8     w=1    l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
Xenbip   enable_b   enable_bn vddl     vddl   sky130_fd_pr__pfet_01v8     w=1    l=0.25  ad=0.29   as=0.29   pd=2.58   ps=2.58
Xenbin   enable_b   enable_bn vss      vss    sky130_fd_pr__nfet_01v8     w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58

* phase output sensing
* A phase may start only once the other phase itself has fallen below about
* one NMOS threshold. The sensing inverters run at VDD from 5 V devices, which
* vary less between ss_cold and ff_hot than the 1.8 V gates, and their slow
* rise sets most of the gap. The request gates take them on 5 V devices.
Xsenap   pha_n_h  pha       vdd    vdd    sky130_fd_pr__pfet_g5v0d10v5  w=0.5  l=3     ad=0.27   as=0.27   pd=2.08   ps=2.08   $ weak, its rise is the gap
Xsenan   pha_n_h  pha       vss    vss    sky130_fd_pr__nfet_g5v0d10v5  w=2    l=0.5   ad=1.08   as=1.08   pd=5.08   ps=5.08   $ strong, trips low in the phase edge
Xsenbp   phb_n_h  phb       vdd    vdd    sky130_fd_pr__pfet_g5v0d10v5  w=0.5  l=3     ad=0.27   as=0.27   pd=2.08   ps=2.08
Xsenbn   phb_n_h  phb       vss    vss    sky130_fd_pr__nfet_g5v0d10v5  w=2    l=0.5   ad=1.08   as=1.08   pd=5.08   ps=5.08

* phase a request
* request_an = not(pump_clk and run_g and (phb_n_h or request_a)). Once a
* phase has started it holds itself until its clock half or run_g ends, so
* the bump that the pump couples onto the low phase cannot cancel it.
Xreqap1  request_an  pump_clk   vddl        vddl  sky130_fd_pr__pfet_01v8       w=1    l=0.25  ad=0.29   as=0.29   pd=2.58   ps=2.58
Xreqap2  request_an  run_g      vddl        vddl  sky130_fd_pr__pfet_01v8       w=1    l=0.25  ad=0.29   as=0.29   pd=2.58   ps=2.58
Xreqap3  request_an  phb_n_h    request_ap  vddl  sky130_fd_pr__pfet_g5v0d10v5  w=1    l=0.5   ad=0.54   as=0.54   pd=3.08   ps=3.08   $ gate at VDD
Xreqap4  request_ap  request_a  vddl        vddl  sky130_fd_pr__pfet_01v8       w=1    l=0.25  ad=0.29   as=0.29   pd=2.58   ps=2.58
Xreqan1  request_an  pump_clk   request_a1  vss   sky130_fd_pr__nfet_01v8       w=1.5  l=0.15  ad=0.435  as=0.435  pd=3.58   ps=3.58   $ three in series
Xreqan2  request_a1  run_g      request_a2  vss   sky130_fd_pr__nfet_01v8       w=1.5  l=0.15  ad=0.435  as=0.435  pd=3.58   ps=3.58
Xreqan3  request_a2  phb_n_h    vss         vss   sky130_fd_pr__nfet_g5v0d10v5  w=2    l=0.5   ad=1.08   as=1.08   pd=5.08   ps=5.08   $ gate at VDD
Xreqan4  request_a2  request_a  vss         vss   sky130_fd_pr__nfet_01v8       w=1.5  l=0.15  ad=0.435  as=0.435  pd=3.58   ps=3.58
Xreqaip  request_a   request_an vddl        vddl  sky130_fd_pr__pfet_01v8       w=1    l=0.25  ad=0.29   as=0.29   pd=2.58   ps=2.58
Xreqain  request_a   request_an vss         vss   sky130_fd_pr__nfet_01v8       w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58

* phase b request
Xreqbp1  request_bn  clk_b      vddl        vddl  sky130_fd_pr__pfet_01v8       w=1    l=0.25  ad=0.29   as=0.29   pd=2.58   ps=2.58
Xreqbp2  request_bn  enable_b   vddl        vddl  sky130_fd_pr__pfet_01v8       w=1    l=0.25  ad=0.29   as=0.29   pd=2.58   ps=2.58
Xreqbp3  request_bn  pha_n_h    request_bp  vddl  sky130_fd_pr__pfet_g5v0d10v5  w=1    l=0.5   ad=0.54   as=0.54   pd=3.08   ps=3.08   $ gate at VDD
Xreqbp4  request_bp  request_b  vddl        vddl  sky130_fd_pr__pfet_01v8       w=1    l=0.25  ad=0.29   as=0.29   pd=2.58   ps=2.58
Xreqbn1  request_bn  clk_b      request_b1  vss   sky130_fd_pr__nfet_01v8       w=1.5  l=0.15  ad=0.435  as=0.435  pd=3.58   ps=3.58   $ three in series
Xreqbn2  request_b1  enable_b   request_b2  vss   sky130_fd_pr__nfet_01v8       w=1.5  l=0.15  ad=0.435  as=0.435  pd=3.58   ps=3.58
Xreqbn3  request_b2  pha_n_h    vss         vss   sky130_fd_pr__nfet_g5v0d10v5  w=2    l=0.5   ad=1.08   as=1.08   pd=5.08   ps=5.08   $ gate at VDD
Xreqbn4  request_b2  request_b  vss         vss   sky130_fd_pr__nfet_01v8       w=1.5  l=0.15  ad=0.435  as=0.435  pd=3.58   ps=3.58
Xreqbip  request_b   request_bn vddl        vddl  sky130_fd_pr__pfet_01v8       w=1    l=0.25  ad=0.29   as=0.29   pd=2.58   ps=2.58
Xreqbin  request_b   request_bn vss         vss   sky130_fd_pr__nfet_01v8       w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58

* level shifters
Xshifta  vddl vdd vss  request_an  drive_a0  spare_a   level_shifter
Xshiftb  vddl vdd vss  request_bn  drive_b0  spare_b   level_shifter
Xshifto  vddl vdd vss  active      active_h  off_h0    level_shifter

* phase a buffer
* Each edge of one phase drives pump current back through the other phase's
* output NMOS, which must hold that phase within 0.3 V of ground, so it is
* 84/0.5. The weak second-stage PMOS turns it on slowly and keeps the fall near
* 1.1 ns at ff_hot, because the kick grows with the other phase's edge rate.
Xbufa1p  drive_a1  drive_a0  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  w=2   l=0.5  ad=1.08   as=1.08   pd=5.08    ps=5.08    $ shifter load as in its bench
Xbufa1n  drive_a1  drive_a0  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  w=1   l=0.5  ad=0.54   as=0.54   pd=3.08    ps=3.08
Xbufa2p  drive_a2  drive_a1  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  w=3   l=0.5  ad=1.62   as=1.62   pd=7.08    ps=7.08    $ weak, the fall stays near 1.1 ns
Xbufa2n  drive_a2  drive_a1  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  w=7   l=0.5  ad=3.78   as=3.78   pd=15.08   ps=15.08   $ rise kept with the larger load
Xbufa3p  pha       drive_a2  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  w=70  l=0.5  nf=14  ad=10.15  as=11.6   pd=74.06   ps=84.64  $ 2.5 ns edges into 7 pF at ss_cold
Xbufa3n  pha       drive_a2  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  w=84  l=0.5  nf=14  ad=12.18  as=13.92  pd=88.06   ps=100.64  $ holds the low phase against the pump

* phase b buffer
Xbufb1p  drive_b1  drive_b0  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  w=2   l=0.5  ad=1.08   as=1.08   pd=5.08    ps=5.08    $ shifter load as in its bench
Xbufb1n  drive_b1  drive_b0  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  w=1   l=0.5  ad=0.54   as=0.54   pd=3.08    ps=3.08
Xbufb2p  drive_b2  drive_b1  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  w=3   l=0.5  ad=1.62   as=1.62   pd=7.08    ps=7.08    $ weak, the fall stays near 1.1 ns
Xbufb2n  drive_b2  drive_b1  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  w=7   l=0.5  ad=3.78   as=3.78   pd=15.08   ps=15.08   $ rise kept with the larger load
Xbufb3p  phb       drive_b2  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  w=70  l=0.5  nf=14  ad=10.15  as=11.6   pd=74.06   ps=84.64  $ 2.5 ns edges into 7 pF at ss_cold
Xbufb3n  phb       drive_b2  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  w=84  l=0.5  nf=14  ad=12.18  as=13.92  pd=88.06   ps=100.64  $ holds the low phase against the pump

* header control buffer
Xbufo1p  off_h1    off_h0    vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  w=2   l=0.5  ad=1.08   as=1.08   pd=5.08    ps=5.08
Xbufo1n  off_h1    off_h0    vss  vss  sky130_fd_pr__nfet_g5v0d10v5  w=1   l=0.5  ad=0.54   as=0.54   pd=3.08    ps=3.08
Xbufo2p  off_h     off_h1    vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  w=4   l=0.5  ad=2.16   as=2.16   pd=9.08    ps=9.08    $ header gate about 0.1 pF
Xbufo2n  off_h     off_h1    vss  vss  sky130_fd_pr__nfet_g5v0d10v5  w=2   l=0.5  ad=1.08   as=1.08   pd=5.08    ps=5.08

.ends clock_driver
