* ------------------------------------------------------------------------------
* pump_core.spice  four-stage two-branch pass-gate charge pump
* ------------------------------------------------------------------------------

.subckt pump_core vdd vss pha phb off_h vout

* input header
Xheader         input   off_h   vdd     vdd     sky130_fd_pr__pfet_g5v0d10v5  w=40  l=0.5  nf=4  ad=21.6  as=21.6  pd=81.08  ps=81.08  $ 0.3 V at the 1.6 mA peak input current, tt

* stage 1
* The stage input is the header output, which does not move, so each pass
* gate is driven straight from the other branch's node and turns off as that
* node falls. Every NMOS of the core sits in a p-well and deep n-well pocket
* of its own, tied to its body node.
Xpass1a         a1      b1      input   input   sky130_fd_pr__nfet_g5v0d10v5  w=2  l=0.5  ad=1.08  as=1.08  pd=5.08  ps=5.08  $ as the later stages
Xpass1b         b1      a1      input   input   sky130_fd_pr__nfet_g5v0d10v5  w=2  l=0.5  ad=1.08  as=1.08  pd=5.08  ps=5.08

* stages 2 to 4, branch a
Xstage2a        a1      a2      b2      gate2a  pump_stage
Xstage3a        a2      a3      b3      gate3a  pump_stage
Xstage4a        a3      a4      b4      gate4a  pump_stage

* stages 2 to 4, branch b
Xstage2b        b1      b2      a2      gate2b  pump_stage
Xstage3b        b2      b3      a3      gate3b  pump_stage
Xstage4b        b3      b4      a4      gate4b  pump_stage

* start-up clamps
* While the output is still low, a falling phase would pull the later pump
* nodes below the substrate and forward-bias their wells. Each clamp holds its
* node within a threshold of an earlier node on the same phase, or of the
* input, and is reverse-biased once the pump runs.
Xclamp_a2       input   input   a2      input   sky130_fd_pr__nfet_g5v0d10v5  w=1  l=0.5  ad=0.54  as=0.54  pd=3.08  ps=3.08  $ own pocket on its body node
Xclamp_b2       input   input   b2      input   sky130_fd_pr__nfet_g5v0d10v5  w=1  l=0.5  ad=0.54  as=0.54  pd=3.08  ps=3.08
Xclamp_a3       a1      a1      a3      a1      sky130_fd_pr__nfet_g5v0d10v5  w=1  l=0.5  ad=0.54  as=0.54  pd=3.08  ps=3.08
Xclamp_b3       b1      b1      b3      b1      sky130_fd_pr__nfet_g5v0d10v5  w=1  l=0.5  ad=0.54  as=0.54  pd=3.08  ps=3.08
Xclamp_a4       a2      a2      a4      a2      sky130_fd_pr__nfet_g5v0d10v5  w=1  l=0.5  ad=0.54  as=0.54  pd=3.08  ps=3.08
Xclamp_b4       b2      b2      b4      b2      sky130_fd_pr__nfet_g5v0d10v5  w=1  l=0.5  ad=0.54  as=0.54  pd=3.08  ps=3.08

* couplers
* Every coupler is made of 1.5 pF units of 27.3 um, the largest square that
* the kit's MIM generator draws, with the top plate on the pump node. Stage 1
* holds about VDD and has one unit. Stages 2 to 4 hold more than the MIM's 5 V
* rating, so each has two pairs of units in series (3 pF and 3 pF, 1.5 pF in
* all). The series midpoint has no other DC path, so an n+ tap sets its level
* and keeps it from going below the substrate. The layout adds six dummy units
* with both plates on a phase, so that every unit has the same neighbours;
* LVS drops them as shorted, so they are not listed here.
Xcouple1a       a1      pha     sky130_fd_pr__cap_mim_m3_1  w=27.3  l=27.3  $ 1.5 pF
Xcouple1b       b1      phb     sky130_fd_pr__cap_mim_m3_1  w=27.3  l=27.3
Xcouple2a_top1  a2      mid2a   sky130_fd_pr__cap_mim_m3_1  w=27.3  l=27.3  $ 3 pF a pair
Xcouple2a_top2  a2      mid2a   sky130_fd_pr__cap_mim_m3_1  w=27.3  l=27.3
Xcouple2a_bot1  mid2a   phb     sky130_fd_pr__cap_mim_m3_1  w=27.3  l=27.3
Xcouple2a_bot2  mid2a   phb     sky130_fd_pr__cap_mim_m3_1  w=27.3  l=27.3
Xcouple2b_top1  b2      mid2b   sky130_fd_pr__cap_mim_m3_1  w=27.3  l=27.3
Xcouple2b_top2  b2      mid2b   sky130_fd_pr__cap_mim_m3_1  w=27.3  l=27.3
Xcouple2b_bot1  mid2b   pha     sky130_fd_pr__cap_mim_m3_1  w=27.3  l=27.3
Xcouple2b_bot2  mid2b   pha     sky130_fd_pr__cap_mim_m3_1  w=27.3  l=27.3
Xcouple3a_top1  a3      mid3a   sky130_fd_pr__cap_mim_m3_1  w=27.3  l=27.3
Xcouple3a_top2  a3      mid3a   sky130_fd_pr__cap_mim_m3_1  w=27.3  l=27.3
Xcouple3a_bot1  mid3a   pha     sky130_fd_pr__cap_mim_m3_1  w=27.3  l=27.3
Xcouple3a_bot2  mid3a   pha     sky130_fd_pr__cap_mim_m3_1  w=27.3  l=27.3
Xcouple3b_top1  b3      mid3b   sky130_fd_pr__cap_mim_m3_1  w=27.3  l=27.3
Xcouple3b_top2  b3      mid3b   sky130_fd_pr__cap_mim_m3_1  w=27.3  l=27.3
Xcouple3b_bot1  mid3b   phb     sky130_fd_pr__cap_mim_m3_1  w=27.3  l=27.3
Xcouple3b_bot2  mid3b   phb     sky130_fd_pr__cap_mim_m3_1  w=27.3  l=27.3
Xcouple4a_top1  a4      mid4a   sky130_fd_pr__cap_mim_m3_1  w=27.3  l=27.3
Xcouple4a_top2  a4      mid4a   sky130_fd_pr__cap_mim_m3_1  w=27.3  l=27.3
Xcouple4a_bot1  mid4a   phb     sky130_fd_pr__cap_mim_m3_1  w=27.3  l=27.3
Xcouple4a_bot2  mid4a   phb     sky130_fd_pr__cap_mim_m3_1  w=27.3  l=27.3
Xcouple4b_top1  b4      mid4b   sky130_fd_pr__cap_mim_m3_1  w=27.3  l=27.3
Xcouple4b_top2  b4      mid4b   sky130_fd_pr__cap_mim_m3_1  w=27.3  l=27.3
Xcouple4b_bot1  mid4b   pha     sky130_fd_pr__cap_mim_m3_1  w=27.3  l=27.3
Xcouple4b_bot2  mid4b   pha     sky130_fd_pr__cap_mim_m3_1  w=27.3  l=27.3

* midpoint taps
Xtap2a          vss     mid2a   sky130_fd_pr__diode_pw2nd_11v0  area=1  perim=4
Xtap2b          vss     mid2b   sky130_fd_pr__diode_pw2nd_11v0  area=1  perim=4
Xtap3a          vss     mid3a   sky130_fd_pr__diode_pw2nd_11v0  area=1  perim=4
Xtap3b          vss     mid3b   sky130_fd_pr__diode_pw2nd_11v0  area=1  perim=4
Xtap4a          vss     mid4a   sky130_fd_pr__diode_pw2nd_11v0  area=1  perim=4
Xtap4b          vss     mid4b   sky130_fd_pr__diode_pw2nd_11v0  area=1  perim=4

* output switches
* Each is diode-connected with its p-well and deep n-well on the stage-4 node,
* so its body diode points toward vout and the vertical NPN has its collector
* on its base.
Xoutput_a       a4      a4      vout    a4      sky130_fd_pr__nfet_g5v0d10v5  w=20  l=0.5  nf=2  ad=10.8  as=10.8  pd=41.08  ps=41.08  $ 0.4 V mean drop at 100 uA, tt
Xoutput_b       b4      b4      vout    b4      sky130_fd_pr__nfet_g5v0d10v5  w=20  l=0.5  nf=2  ad=10.8  as=10.8  pd=41.08  ps=41.08

.ends pump_core
