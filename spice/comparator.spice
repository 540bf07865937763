* ------------------------------------------------------------------------------
* comparator.spice  PMOS-input comparator with hysteresis, vddl output
* ------------------------------------------------------------------------------

.subckt comparator vdd vddl vss vref fb active cmp_out

* enable at VDD level
Xshift    vddl      vdd        vss   active  active_h  activeb_h  level_shifter

* bias reference, 1 uA at tt
Xbias_sw  bias_top  activeb_h  vdd   vdd   sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5  ad=0.54  as=0.54  pd=3.08  ps=3.08   $ switch, drop under 10 mV
Xbias_r1  bias_top  bias_1     vss         sky130_fd_pr__res_high_po    w=0.35 l=550                                        $ four 548 kOhm pieces
Xbias_r2  bias_1    bias_2     vss         sky130_fd_pr__res_high_po    w=0.35 l=550
Xbias_r3  bias_2    bias_3     vss         sky130_fd_pr__res_high_po    w=0.35 l=550
Xbias_r4  bias_3    nbias      vss         sky130_fd_pr__res_high_po    w=0.35 l=550
Xbias_d   nbias     nbias      vss   vss   sky130_fd_pr__nfet_g5v0d10v5 w=2    l=4    ad=1.08  as=1.08  pd=5.08  ps=5.08   $ reference diode
Xbias_off nbias     activeb_h  vss   vss   sky130_fd_pr__nfet_g5v0d10v5 w=0.5  l=0.5  ad=0.27  as=0.27  pd=2.08  ps=2.08   $ holds the mirrors off

* PMOS bias
Xpbias_n  pbias     nbias      vss   vss   sky130_fd_pr__nfet_g5v0d10v5 w=2    l=4    ad=1.08  as=1.08  pd=5.08  ps=5.08   $ 1:1 with the reference
Xpbias_d  pbias     pbias      vdd   vdd   sky130_fd_pr__pfet_g5v0d10v5 w=2    l=2    ad=1.08  as=1.08  pd=5.08  ps=5.08
Xpbias_off pbias    active_h   vdd   vdd   sky130_fd_pr__pfet_g5v0d10v5 w=0.5  l=0.5  ad=0.27  as=0.27  pd=2.08  ps=2.08   $ holds the tail off

* tail
* Three times the current of the first cut, so that a pump step that lands a
* few mV past the trip is seen within the half-cycle that follows it.
Xtail     tail      pbias      vdd   vdd   sky130_fd_pr__pfet_g5v0d10v5 w=36   l=2    ad=19.44 as=19.44 pd=73.08 ps=73.08  $ 13.5 uA at tt, 9.3 uA at ss_cold

* input pair in an n-well of its own on the tail
Xin       node_a    fb         tail  tail  sky130_fd_pr__pfet_g5v0d10v5 w=30   l=2.5  nf=2  ad=8.1  as=16.2  pd=31.08 ps=62.16  $ 2.0 mV offset sigma
Xref      node_b    vref       tail  tail  sky130_fd_pr__pfet_g5v0d10v5 w=30   l=2.5  nf=2  ad=8.1  as=16.2  pd=31.08 ps=62.16  $ 2.0 mV offset sigma

* quad dummies, off, on the outer drains
* The pair is drawn D A B B A D, so both end fingers share a stripe with
* node_a. Their gates and outer stripes sit on the tail.
Xpair_dl  node_a    tail       tail  tail  sky130_fd_pr__pfet_g5v0d10v5 w=15   l=2.5  ad=2.175 as=4.35  pd=15.29 ps=30.58
Xpair_dr  node_a    tail       tail  tail  sky130_fd_pr__pfet_g5v0d10v5 w=15   l=2.5  ad=2.175 as=4.35  pd=15.29 ps=30.58

* diode loads
* The loads and the output stage are short, for speed. The mirror keeps the
* same overdrive as the first cut, so out_h still balances near the first
* inverter's threshold and the systematic offset stays under 1 mV.
Xload_a   node_a    node_a     vss   vss   sky130_fd_pr__nfet_g5v0d10v5 w=1    l=2    ad=0.54  as=0.54  pd=3.08  ps=3.08
Xload_b   node_b    node_b     vss   vss   sky130_fd_pr__nfet_g5v0d10v5 w=1    l=2    ad=0.54  as=0.54  pd=3.08  ps=3.08
* The load, out and mirror rows are drawn like the pair, each with an off
* dummy at either end on its outer drain.
Xload_dl  node_b    vss        vss   vss   sky130_fd_pr__nfet_g5v0d10v5 w=0.5  l=2    ad=0.073 as=0.145 pd=0.79  ps=1.58   $ dummy
Xload_dr  node_b    vss        vss   vss   sky130_fd_pr__nfet_g5v0d10v5 w=0.5  l=2    ad=0.073 as=0.145 pd=0.79  ps=1.58   $ dummy

* hysteresis current into node_b while tripped
* The current is dumped to vss while the output is low, so the rising (trip)
* threshold does not move with it; only the falling one does.
* The two switches are a PMOS pair on outb_h and outd_h, so the current
* changes side where those cross, at the output's own decision. An NMOS dump
* on outb_h let go only near ground, up to 3 mV of fb after cmp_out rose.
Xhyst     hyst      pbias      vdd   vdd   sky130_fd_pr__pfet_g5v0d10v5 w=0.5  l=5    ad=0.27  as=0.27  pd=2.08  ps=2.08   $ 1.5 mV at fb, nine times the noise
Xhyst_on  node_b    outb_h     hyst  vdd   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5  ad=0.227 as=0.227 pd=1.92  ps=1.92
Xhyst_off vss       outd_h     hyst  vdd   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5  ad=0.227 as=0.227 pd=1.92  ps=1.92

* output stage
Xout_a    out_h     node_a     vss   vss   sky130_fd_pr__nfet_g5v0d10v5 w=2    l=2    ad=1.08  as=1.08  pd=5.08  ps=5.08   $ twice the load
Xout_b    mirror    node_b     vss   vss   sky130_fd_pr__nfet_g5v0d10v5 w=2    l=2    ad=1.08  as=1.08  pd=5.08  ps=5.08   $ twice the load
Xmirror_d mirror    mirror     vdd   vdd   sky130_fd_pr__pfet_g5v0d10v5 w=1.6  l=2    ad=0.864 as=0.864 pd=4.28  ps=4.28
Xmirror_o out_h     mirror     vdd   vdd   sky130_fd_pr__pfet_g5v0d10v5 w=1.6  l=2    ad=0.864 as=0.864 pd=4.28  ps=4.28
Xout_dl   mirror    vss        vss   vss   sky130_fd_pr__nfet_g5v0d10v5 w=1    l=2    ad=0.145 as=0.29  pd=1.29  ps=2.58   $ dummy
Xout_dr   mirror    vss        vss   vss   sky130_fd_pr__nfet_g5v0d10v5 w=1    l=2    ad=0.145 as=0.29  pd=1.29  ps=2.58   $ dummy
Xmirror_dl mirror   vdd        vdd   vdd   sky130_fd_pr__pfet_g5v0d10v5 w=0.8  l=2    ad=0.116 as=0.232 pd=1.09  ps=2.18   $ dummy
Xmirror_dr mirror   vdd        vdd   vdd   sky130_fd_pr__pfet_g5v0d10v5 w=0.8  l=2    ad=0.116 as=0.232 pd=1.09  ps=2.18   $ dummy
Xout_off  out_h     activeb_h  vss   vss   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5  ad=0.227 as=0.227 pd=1.92  ps=1.92   $ low while inactive

* VDD inverters
* In the last few mV below the trip out_h already sits near the first
* inverter's threshold: this is what makes the decision fast, and it costs
* crossover current there.
Xinv1_p   outb_h    out_h      vdd   vdd   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5  ad=0.227 as=0.227 pd=1.92  ps=1.92   $ minimum load on out_h
Xinv1_n   outb_h    out_h      vss   vss   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5  ad=0.227 as=0.227 pd=1.92  ps=1.92
Xinv2_p   outd_h    outb_h     vdd   vdd   sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5  ad=0.54  as=0.54  pd=3.08  ps=3.08
Xinv2_n   outd_h    outb_h     vss   vss   sky130_fd_pr__nfet_g5v0d10v5 w=0.5  l=0.5  ad=0.27  as=0.27  pd=2.08  ps=2.08

* down shifter to vddl
Xdown_b   cmp_b     outd_h     vss   vss   sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5  ad=0.54  as=0.54  pd=3.08  ps=3.08   $ 5 V gate takes VDD
Xdown_l   cmp_l     outb_h     vss   vss   sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5  ad=0.54  as=0.54  pd=3.08  ps=3.08   $ 5 V gate takes VDD
Xup_b     cmp_b     cmp_l      vddl  vddl  sky130_fd_pr__pfet_01v8      w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ weak, a pull-down wins
Xup_l     cmp_l     cmp_b      vddl  vddl  sky130_fd_pr__pfet_01v8      w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ weak, a pull-down wins
Xbuf_p    cmp_out   cmp_b      vddl  vddl  sky130_fd_pr__pfet_01v8      w=1    l=0.25 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ at l=0.15 it leaks 0.2 uA at ff_hot
Xbuf_n    cmp_out   cmp_b      vss   vss   sky130_fd_pr__nfet_01v8      w=0.65 l=0.25 ad=0.189 as=0.189 pd=1.88  ps=1.88

.ends comparator
