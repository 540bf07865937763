* ------------------------------------------------------------------------------
* pump_stage.spice  pass switch of one pump branch stage
* ------------------------------------------------------------------------------
* Drawn as one tile of the pump core layout. Each NMOS has a p-well and deep
* n-well pocket of its own on the stage input, so no n+ at another potential
* collects the electrons that the pass drain injects while it conducts. The
* lifted gate and the lift's switched n-well are ports so that benches probe
* them by one name, gate2a, well2a and so on, on the schematic and on the
* extracted core alike.

.subckt pump_stage input output lift gate well

* pass device
Xpass   output  gate    input   input   sky130_fd_pr__nfet_g5v0d10v5  w=2   l=0.5        ad=1.08  as=1.08  pd=5.08   ps=5.08   $ slow, so the output cannot follow a falling input

* gate control
* The lift takes the gate to the other branch's node of this stage, one phase
* swing above the input, while the input phase is high. The pull is driven by
* the stage output and clamps the gate to the input once the output is a
* threshold above it. A wider pass device lets the output follow the falling
* input before the pull acts, and the charge flows back.
Xpull   gate    output  input   input   sky130_fd_pr__nfet_g5v0d10v5  w=10  l=0.5  nf=2  ad=5.4   as=5.4   pd=21.08  ps=21.08  $ overpowers the lift at the input edges
Xlift   gate    output  lift    well    sky130_fd_pr__pfet_g5v0d10v5  w=1   l=2          ad=0.54  as=0.54  pd=3.08  ps=3.08   $ weak, so the pull wins

* gate bootstrap
* The lift turns off while its rail falls at the end of a transfer. This
* capacitor carries the gate down with the rail, so the gate never stays
* above the lift's source by more than the n-well switch allows for.
Xboot   gate    lift    sky130_fd_pr__cap_mim_m3_1  w=4.85  l=4.85  $ about 50 fF, the least that holds the bound

* n-well switch
* The lift's n-well goes to the higher of its own source and drain, the lift
* node and the lifted gate. The gate is carried along with the lift node, so
* the two part by at most about 0.6 V at start-up, against about 1 V between
* the lift node and the stage input. While the lift conducts, both switches
* are off and the capacitor carries the well along with the lift node.
Xwell_lift   well  gate  lift   well  sky130_fd_pr__pfet_g5v0d10v5  w=6  l=0.5  nf=2  ad=3.24  as=3.24  pd=13.08  ps=13.08  $ 0.3 V bound at ss_cold
Xwell_gate   well  lift  gate   well  sky130_fd_pr__pfet_g5v0d10v5  w=6  l=0.5  nf=2  ad=3.24  as=3.24  pd=13.08  ps=13.08
Xwell_hold   well  lift  sky130_fd_pr__cap_mim_m3_1  w=3     l=3     $ about 20 fF, against the lift gate's pull on the well from the output

.ends pump_stage
