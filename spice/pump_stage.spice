* ------------------------------------------------------------------------------
* pump_stage.spice  pass switch of one pump branch stage
* ------------------------------------------------------------------------------
* Drawn as one tile of the pump core layout. Each NMOS has a p-well and deep
* n-well pocket of its own on the stage input, so no n+ at another potential
* collects the electrons that the pass drain injects while it conducts. The
* lifted gate is a port so that benches probe it by one name, gate2a and so
* on, on the schematic and on the extracted core alike.

.subckt pump_stage input output lift gate

* pass device
Xpass   output  gate    input   input   sky130_fd_pr__nfet_g5v0d10v5  w=2   l=0.5        ad=1.08  as=1.08  pd=5.08   ps=5.08   $ slow, so the output cannot follow a falling input

* gate control
* The lift takes the gate to the other branch's node of this stage, one phase
* swing above the input, while the input phase is high. The pull is driven by
* the stage output and clamps the gate to the input once the output is a
* threshold above it. A wider pass device lets the output follow the falling
* input before the pull acts, and the charge flows back.
Xpull   gate    output  input   input   sky130_fd_pr__nfet_g5v0d10v5  w=10  l=0.5  nf=2  ad=5.4   as=5.4   pd=21.08  ps=21.08  $ overpowers the lift at the input edges
Xlift   gate    output  lift    lift    sky130_fd_pr__pfet_g5v0d10v5  w=1   l=2          ad=0.54  as=0.54  pd=3.08  ps=3.08   $ weak, so the pull wins

* gate bootstrap
* The lift turns off while its rail falls at the end of a transfer, and at
* start-up, restart and disable. This capacitor carries the gate down with
* the rail with a share of about 0.91 of the gate node. That share does not
* hold the lift drain within 0.3 V of its n-well in the first half
* microsecond of a ramp, where the pull holds the gate on the stage input
* while the lift node sits below it (design notes 2.10).
Xboot   gate    lift    sky130_fd_pr__cap_mim_m3_1  w=10    l=10    $ 178 fF at cap low against about 17 fF of gate node

.ends pump_stage
