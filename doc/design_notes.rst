=========================================
demand-boost design notes
=========================================

Each design failure met while building the macro is kept here with its cause
and its fix. Figures are from schematic simulation unless a note says
otherwise, and each names the bench and corner that gave it.

1. Level shifter and clock driver
=================================

1.1 vddl PMOS leakage at ff_hot
-------------------------------

The level shifter's input inverter with a pfet_01v8 of L 0.15 leaked 206 nA
at ff_hot (bench shifter), about 0.2 uA per um of width in the ff model at
125 C. Three blocks hold a shifter, so this alone used the VDD share of the
power-down budget. Every PMOS on vddl now has L 0.25, which leaks 0.05 nA.

1.2 Non-overlap gap at ff_hot
-----------------------------

Sensing the phases with a 5 V inverter on vddl gave a gap of only 0.71 ns at
ff_hot (bench driver). Each phase request now waits for the other phase's
output, sensed by a VDD-level inverter with a weak long PMOS (W/L 0.5/3),
which sets most of the gap. The gap is 1.96 ns at ff_hot and 3.38 ns at
ss_cold (bench driver with pump_core).

1.3 Phase cancelled by coupling from the pump
---------------------------------------------

With the pump idle and vout at 9 V, the couplers put a 0.54 V bump on the low
phase at tt, which could cancel a phase that had just started and make the
phases ring. Each request gate now holds itself once its phase has started.

The figure first given here, a bump of at most 0.026 V after the fix, was
wrong (review D12). The bench took the low phase's maximum in a fixed 15 ns
window after the clock edge, so it measured where the other phase's edge
fell in that window: with the driver's schematic (gap about 1.3 ns) the edge
came before it. The bench now takes each phase's highest level from its own
10% fall to its next 10% rise over every cycle, with its time
(scripts/post_driver.tcl). Rerun on the driver as it then was (30/0.5 output
NMOS, working tree of commit bfd1a7c with spice/clock_driver.spice and
layout/clock_driver.tcl of commit 30c4a86, core extracted), the low phase
rises to 0.507, 0.391 and 0.706 V at tt, ss_cold and ff_hot with the
driver's schematic and 0.406, 0.318 and 0.552 V drawn, and it falls 0.47 to
0.59 V below ground on the other edge (12.12). The request gates hold a
started phase, so no run cancelled one. With the 84/0.5 output NMOS of
12.13 the bump is 0.195, 0.150 and 0.269 V with the schematic and 0.165,
0.126 and 0.227 V drawn (`signoff sim benches/design/design.toml driver`,
with and without --schematic, commit bfd1a7c).

1.4 Time step at ss_cold
------------------------

The driver bench with the pump stopped with "timestep too small" at 153 ns at
ss_cold, also with Gear integration. A maximum step of 0.1 ns cleared it and
cut the tt run from 480 s to 50 s of CPU time.

1.5 Supply values in .control
-----------------------------

`{vdd}` and `{vddl}` are not substituted inside a `.control` block, so the
driver bench's thresholds read zero and its measures failed. The benches pass
them in with `.csparam`.

2. Pump core
============

2.1 Charge handed back at the phase edges
-----------------------------------------

The first stage as planned (pass NMOS 20/0.5, lift PMOS fed from the same
branch's next node) gave 7.7 V at 26 uA and about 8.5 V open circuit at tt
(bench pump, inverter drive, 5 pF and 300 kOhm). Stage 4 sent 2.0 pC a period
back against 2.4 pC forward, and the pump fell into a three-period
subharmonic. The lift node sat on the same phase as the stage input, so when
the input fell the pass device stayed on and the output followed it down
before the output-driven pull-down could act. Two non-overlapping phases give
no earlier turn-off. The lift now comes from the other branch's node of the
same stage, one phase swing above the input, which also keeps every gate at or
below 4.4 V. The pass device is 2/0.5, so its output cannot follow a 1 to
2.5 ns input edge and the pull-down (10/0.5) wins. Pass widths of 2, 3 and
4 um gave the same output within 0.03 V. Stage 1 is a plain cross-coupled
NMOS pair, because its input is the steady header output.

2.2 Lift drain forward-biasing its n-well
-----------------------------------------

The lift PMOS's drain forward-biased its n-well by up to 1.09 V when its rail
fell at the end of a transfer, which on silicon is a vertical PNP into the
substrate. A MIM from the gate to the lift node carries the gate down with
the rail. The first one, 50 fF, held the bias to 0.1 V in the pump bench at
tt, but that bench read the junctions only after 1.5 us of settled load, and
the start-up it did not see reaches 0.62 V (2.10). The capacitor is now
10 x 10 um.

2.3 Kit diodes at 27 C and -40 C
--------------------------------

The kit's diode models stop a transient with "timestep too small" when
forward-biased past about 0.3 V at 27 C and -40 C, and run at 125 C. A lone
ps2dn diode ramped to -0.6 V reproduced it, and a copy with tlevc=0 ran clean.
In the pump the stage-4 nodes went below ground at start-up. Six
diode-connected 1/0.5 start-up clamps on nodes 2 to 4, fed from the input or
from the node two stages down on the same phase, hold them up.

2.4 Floating series-MIM midpoints
---------------------------------

A series MIM pair's midpoint with only capacitors on it made the operating
point singular. Each midpoint has a 1 um2 n+ tap diode to the substrate,
which also keeps it from going below ground.

2.5 Pass p-well junctions in conduction
---------------------------------------

The pass and clamp p-well-to-drain junctions conduct toward the output at the
start of each transfer, in parallel with the channel, by 0.87 to 1.02 V
(bench pump, three corners). Their deep n-well is on the same node as the
p-well, so this charge reaches the next node and none reaches the substrate.
Every junction to the substrate stayed reverse-biased by at least 1.36 V.

2.6 Couplers over the MIM generator's size (review D1)
-------------------------------------------------------

The first core wrote each 3 pF coupler as one 38.58 um MIM, but the kit's
cap_mim_m3_1 generator stops at 30 um a side. Each is now two 27.3 um units
side by side (1.5 pF each), repeated as instances in spice/pump_core.spice
and drawn as such: the stage-1 couplers are one unit, each series pair of
stages 2 to 4 four units (two above the midpoint, two below), 26 units in
all. The couplers form one block of 16 columns of two units, six of them
shorted dummies so that every unit has the same neighbours, about
486 x 62 um, and the core is about 486 x 119 um (pump_core.area_um2 = 57712
from `make lvs` at commit 6a4d10e). The phase buses now run inside the core along that block,
so the top level keeps only the route from the driver to the core's pins
(10 fF a phase in spice/demand_boost.spice).

2.7 Pass junctions on the extracted core (review D2)
-----------------------------------------------------

The first core had the start-up clamp and the pull device in the pass
device's p-well, where their n+ at other potentials would collect the
electrons that the pass drain injects while its junction conducts, a
bipolar action the MOS model does not show. Every core NMOS now has a p-well
and deep n-well pocket of its own, on its body node, with its own n-well
ring and tap (layout/pump_core.tcl, proc pocket), so the only n+ in a pass
device's p-well are its own source and drain. The junction still conducts
at each transfer; its largest forward bias on the extracted core (design
bench pump, `signoff sim -j 1 benches/design/design.toml pump --corner C`,
commit 6a4d10e):

.. list-table::
   :header-rows: 1

   * - Pass device
     - tt
     - ss_cold
     - ff_hot
   * - 1a, 1b (V)
     - 0.947, 0.946
     - 0.963, 0.961
     - 0.863, 0.862
   * - 2a, 2b (V)
     - 0.971, 0.972
     - 1.051, 1.049
     - 0.866, 0.867
   * - 3a, 3b (V)
     - 0.965, 0.966
     - 1.009, 1.009
     - 0.856, 0.856
   * - 4a, 4b (V)
     - 0.963, 0.965
     - 1.008, 1.011
     - 0.858, 0.859

The electrons that the drain injects reach only the pass device's own source,
which is where the transfer goes. The pull devices' body junctions reached
0.38, 0.47 and 0.23 V and the clamps' 0.31, 0.04 and 0.57 V, and every junction
to the substrate stayed reverse-biased by at least 1.22 V. Across the
crossings of section 7 the largest pass junction bias is 1.13 V, at ff,
3.6 V, -40 C.

2.8 Midpoint drift at 125 C (review D3)
---------------------------------------

Each series-MIM midpoint's only DC path is its 1 um2 n+ tap. At 125 C the tap
leaks 2.39 pA (design bench midpoint_leak, commit 6a4d10e at tt and ss,
48a7a9f at ff, 10 ms, one midpoint of stage 2 and one of stage 4, each
written in the deck from kit devices as in the core's schematic), which pulls the 6 pF midpoint down by 0.40 V/s at tt,
0.45 V/s at ss and 0.35 V/s at ff
(`signoff sim -j 1 benches/design/design.toml midpoint_leak --corner tt --at temp=125`,
likewise ss_cold with --at temp=125, and ff_hot). The stage-4 top MIM peaks at
4.02 V in the top bench; with 0.5 V of offset carried over from earlier
bursts it passes its 5 V rating after 1.21 s (tt), 1.07 s (ss) or 1.36 s (ff)
of continuous enable. At 27 C the drift is below 1 mV/s. The design keeps
the taps as they are and states a longest continuous enable of 1 s at 125 C
in the README, for the model to carry over repeated bursts.
Balanced leakage paths to the stage node and to vss were not built. At -40 C the
bench stops with an error, because the drift is zero and the enable time
has no value; it is run at 125 C only.

2.9 Substrate tie of the core (review D6)
-----------------------------------------

The first drawn core tied the substrate through one 1 x 1 um tap at its left
edge. Every guard ring in it ties a device's own well (a p-well tap inside a
deep n-well pocket, or an n-tap), not the substrate, and the midpoint diodes'
p+ rings were local interconnect with nothing on them. The core now has a
p+ tap ring tied in metal 1 to vss around the device row and the coupler
block, with a bar between the two, p+ tap strips in every gap of the device
row and one under every coupler column, and each midpoint diode's ring tied
to the bar in local interconnect and metal 1 (layout/pump_core.tcl, section
"substrate ring and taps"). The vss pin sits on the ring's left side. The
core grows from 57712 to 60638 um2 (pump_core.area_um2, `make lvs` at commit
86f7c5c).

The kit's latch-up distance is 15 um from any n-diffusion to a p-tap (LU.2,
and LU.2.1 inside a deep n-well) and from any p-diffusion to an n-tap (LU.3),
in the periphery rules that Magic's sky130A tech file carries. Magic checks
them only under the chip-top marker, so they hold here by construction and
are not checked: each device has a tap ring of its own well within about
1.5 um, and the substrate strips stand at most about 5 um from every pocket.
Under the couplers there is no diffusion, and the column strips keep every
point within 15.2 um of a tap.

The extraction of commit 86f7c5c (`signoff extract signoff/pump_core.toml
pump_core`) puts 169 fF on pha and 188 fF on phb to vss, mostly bottom
plate, 48 to 67 fF on each pump node (deep n-well, n-well and wiring) and
32 fF on each series midpoint. A rising edge of pha at tt then pushes about
1.6 pC into the substrate: 0.56 pC from the plates (3.3 V), 0.71 pC from the
four pump nodes on that phase (about 3.0 V each) and 0.30 pC from its three
midpoints (about 3.15 V). Over a 2.5 ns edge that is 0.65 mA, about 0.8 mA at
ff_hot, reversed on the falling edge. The plates' share enters the substrate
under the coupler block and crosses at most 15 um of it to a column strip;
the pockets' share crosses at most 5 um to a strip of the device row. From
the strips it rises through their licon and mcon rows (hundreds of cuts a
strip, at 0.36 mA each at Tj 90 C) to metal 1 and returns along the ring to
vss. The extraction ties the substrate to vss as an ideal node, so no bench
shows the bounce of this path.

2.10 Lift drain at start-up and restart (review D7), four attempts
------------------------------------------------------------------

Each lift PMOS must keep its drain, the lifted gate, within 0.3 V of forward
bias of its n-well on the lift node, at start-up, restart and disable too.
The toggle bench (benches/design/toggle.sp) drops en for 150 ns in the ramp
and in regulation and raises it again 300 ns into a discharge. With the core
of commit 20aa4bb (50 fF bootstrap) extracted and the other blocks
schematics, the lift drains reached 0.618 V at tt and 0.543 V at ff_hot, both
on lift4a (`signoff sim -j 1 benches/design/design.toml toggle --corner C`).

The review of the plan (P2) traced the bias to a bootstrap ratio of 0.75 on
a falling rail. A scratch copy of the toggle deck that writes the stage-4
nodes (not committed) shows another cause. Every event falls in the first
0.2 to 0.5 us after the pump starts, at a falling edge of the lift's phase:
in the ramp after enable and after each restart, never in regulation or in
the discharge. While the output is low, the stage-4 nodes sit below stage 3,
because each output switch holds its node's high level near vout. In the
half-cycle that blocks stage 4a, the pull device holds gate4a on its input
a3, while the lift's n-well on b4 has fallen with the same phase to about
0.3 V below a3, and 0.5 V on the falling edge itself. The bootstrap
capacitor moves the gate with b4, but the pull puts it back on a3 within
the half-cycle. The same holds for branch b. Stages 2 and 3 stay below
0.22 V.

Four attempts were made.

1. A bootstrap of 10 x 10 um (178 fF at cap low, a share of 0.91 of the gate
   node), the fix that P2 names, drawn in the tile over the pull and lift
   devices. On the extracted core of commit 86f7c5c the lift drains reach
   0.490 V at tt and 0.415 V at ff_hot (driver schematic), and 0.499 and
   0.416 V with the driver, its level shifters and the core all extracted,
   the stacked sink and the comparator of 3.7 (commit bc12303). ready rose
   three times in each run, never early.
2. Larger bootstraps, on the core's schematic in a pump-through-driver copy
   of the toggle sequence (scratch, not committed, 43 s a run): 0.487 V at
   10 x 10 um, 0.432 V at 14 x 14 um and 0.368 V at 20 x 20 um at tt, 0.374 V
   at 14 x 14 um at ff_hot. The bias falls slowly with the capacitor, whose
   load on the lift nodes lowers the pump's unloaded output (10.98 V to
   10.43 V in the same runs), and 0.3 V lies beyond the generator's 30 um.
3. Diode-connected clamps from a3 to b4 and from b3 to a4 (4/0.5, each in a
   pocket on its earlier node), so that b4 cannot fall far below a3, on the
   same scratch bench: 0.464 V alone and 0.416 V with the 14 x 14 um
   bootstrap at tt. A 5 V NMOS clamps only at a threshold, about 0.6 V with
   its body forward-biased. The kit's native 5 V NMOS would clamp at about
   0.2 V, but it is drawn in the substrate, where its body effect at 9 V
   raises its threshold past a volt.
4. A well switch (review D16): two cross-coupled 5 V PMOS that take the
   lift's n-well to the higher of two nodes, with the bootstrap back to
   4.85 x 4.85 um (about 50 fF). The scratch bench was the pump through the
   clock driver with run and active low from 1.6 to 1.75 us, 50 pF and the
   5 uA sink (not committed, 16 s a run with the core's schematic). Switching
   between the lift node and the stage input, as the review names it, puts a
   p+ diffusion on the stage input into the well, and those two nodes part
   by up to 0.9 V at start-up, about the switches' threshold, so the well
   sits between them. Switching between the lift node and the lifted gate,
   which the bootstrap keeps within about 0.6 V of each other, with 6/0.5
   switches and a 3 x 3 um MIM from the well to the lift node, met the bound
   on the schematic core except for 0.32 V in the first edge after enable
   at ff_hot. That version was drawn (commit dd09c1a, `signoff run
   signoff/pump_core.toml --only drc` and `--only lvs` clean) and did worse
   on the extracted core than the 10 x 10 um bootstrap alone.

The next table gives the largest forward bias of the lift drain and of the
switches' other diffusions (lift node, then stage input where there is one)
over each run, in volts. The top and toggle rows are
`signoff sim -j 1 benches/design/design.toml top` (or toggle) `--corner C`,
the toggle runs with --schematic, at commit 7e041bf (schematic) and dd09c1a
(extracted core).

.. list-table::
   :header-rows: 1

   * - Well switch
     - Core, run
     - tt
     - ss_cold
     - ff_hot
   * - Lift node and input, 1/0.5, 178 fF bootstrap
     - schematic, scratch
     - 0.53, 1.00, 0.60
     - not run
     - not run
   * - Lift node and input, 20/0.5, MIMs of 2.5 um to the lift node and
       3.5 um to the input
     - schematic, scratch
     - 0.30, 0.36, 0.35
     - 0.36, 0.50, 0.39
     - 0.30, 0.25, 0.31
   * - Lift node and gate, 6/0.5, 3 um MIM
     - schematic, scratch
     - 0.25, 0.21
     - 0.22, 0.28
     - 0.32, 0.15
   * - Lift node and gate, 6/0.5, 3 um MIM
     - schematic, toggle
     - 0.259, 0.215
     - not run
     - 0.341, 0.159
   * - Lift node and gate, 6/0.5, 3 um MIM
     - extracted, scratch
     - not run
     - 0.75, 1.04
     - not run
   * - Lift node and gate, 6/0.5, 3 um MIM
     - extracted, top
     - not run
     - 0.720, 1.020
     - not run
   * - Lift node and gate, 6/0.5, 6 um MIM
     - extracted, scratch
     - not run
     - 0.50, 0.66
     - not run
   * - Lift-node switch gated from the stage output, 3 um MIM
     - extracted, scratch
     - 0.70, 0.68
     - 0.58, 0.72
     - 0.68, 0.57

On the extracted core the stage input, the lift node and the gate stay
within a threshold of one another for most of the first 2 us of a ramp, so
both switches are off and the well floats. The extraction gives each well
11 fF to the substrate against 20 fF of MIM and 5 fF of wiring to the lift
node, so the well rises by about two thirds of each 3 V edge and its
junctions take the rest, up to 1 V. The schematic carries no well
capacitance, which is why the scratch runs on it met the bound. A floating
well follows within 0.3 V only with a capacitor of about ten times its
substrate capacitance to the lift node: 6 x 6 um gave 0.50 and 0.66 V, and
8 x 8 um does not fit the tile as drawn. Gating the lift-node switch from
the stage output, which is on the other phase, turns it fully on in every
half-cycle in which the lift conducts, and brought stage 4 to 0.30 and
0.29 V at ss_cold, but stages 2 and 3 rose to 0.58 to 0.72 V.

The 50 fF bootstrap gives the wake-up back. The top bench at ss_cold with
the drawn well switch (commit dd09c1a) woke in 5.401 us against 6.251 us in
the CI run of commit 5975cee, regulated at 8.960 V with 72.8 mV of ripple,
and its worst device voltage was 94.1% of rating (well_a4 to the
substrate). On the scratch bench at tt the core reached 8.97 V in 3.23 us
against 3.43 us with the 10 x 10 um bootstrap and no switch.

The 10 x 10 um bootstrap is kept and the row stays open in signoff/pending
with the figures of the macro as built, 0.495, 0.535 and 0.408 V at tt,
ss_cold and ff_hot in the top bench of the CI run of commit bfd1a7c (0.499,
0.503 and 0.411 V in that of commit 5975cee, before the driver of 12.13).
The wake-up at ss_cold in that run is 6.201 us, against 5.451 us before the
bootstrap (CI run of commit 2152095) and 6.251 us with it (commit 5975cee),
so the 0.8 us that review D16 names is not recovered. The toggle bench on
the same commit (`signoff sim -j 3 --corner tt,ss_cold,ff_hot
benches/design/design.toml toggle`, with benches/design/toggle.sp saving the
phases, 12.13) gives 0.495, 0.535 and 0.416 V, and ready rose three times in
each run, never early. The drain is a
0.29 um2 p+ diffusion, and a DC sweep of that junction in the kit's pfet model
passes 1.5 nA at 0.4 V and 13 nA at 0.5 V at 125 C (scratch deck, not
committed), for the few nanoseconds of each falling edge in the first half
microsecond of a ramp. The core keeps its lift n-wells on the lift nodes
(commit 3eead37). A fix that holds 0.3 V must drive the well through every
common-mode edge rather than leave it floating inside the switches'
threshold, or release the pull while the lift node is below the stage
input. A pull that releases through a series NMOS gated from the lift node
was tried on the scratch bench (schematic core, tt) and left the gate
floating 0.50 V above the lift node.

3. Comparator and divider
=========================

3.1 Slow latch hysteresis
-------------------------

A cross-coupled hysteresis latch took 180 ns to decide at 10 mV of overdrive,
because it had to be overturned. Diode loads and a hysteresis current steered
into one side only while tripped bring it to 14.5 to 17.3 ns at the three
corners (bench cmp_delay). The rising threshold does not move with the
hysteresis.

3.2 Output chatter at ff_hot
----------------------------

With an output mirror ratio of 1 and a tail ratio of 12, the loads ran out of
headroom at ff_hot, the pair sat nearly in triode and the output chattered.
A mirror ratio of 2 and a tail ratio of 6 fixed it.

3.3 Offset of a current-source-loaded inverter
----------------------------------------------

A current-source-loaded first inverter gave -7 mV of offset at ff_hot. A
plain inverter is kept, at the price of up to 4 uA of crossover current in
the last 10 mV below the trip.

3.4 Divider compensation with a distributed string
--------------------------------------------------

R_top C_top = R_bot C_bot with lumped values left the string lagging by about
85 ns, because the string's own poly-to-substrate capacitance (about 290 fF)
is spread along it. The four top MIMs and the fb MIM were set by fitting
step and ramp responses at tt and checked with the trip bench's staircase at
three corners, where it trips within 5 mV of the slow ramp.

3.5 Staircase resolution
------------------------

One pass of 55 to 80 mV steps could not resolve a 10 mV early trip. The trip
bench now runs four passes that end on held levels 15 and 5 mV below and 5 and
15 mV above the ramp's level, and takes the lowest crossing.

3.6 Discharge current at high drain voltage (review D4)
--------------------------------------------------------

The upper discharge device, its gate at VDD, carried 1 to 2 mA at up to
8.8 V of drain voltage in the first 50 ns of each disable, a hot-carrier and
snapback hazard that the voltage-only stress row does not see. 10 kOhm of
res_high_po (1.41 x 42.2 um) now sits between vout and its drain. The top
bench prints the peak drain current after disable and the drain-source
voltage at that moment: 0.451 mA at 3.76 V (tt), 0.410 mA at 3.91 V
(ss_cold) and 0.455 mA at 3.99 V (ff_hot) in the CI run of commit b8c8afb,
and 0.626 mA at 2.11 V at ff, 3.6 V, -40 C (section 7), all on the extracted
core.
The discharge to 3.6 V now takes 0.70 to 0.74 us against 0.49 to 0.51 us
before, well inside the 5 us limit.

3.7 Hysteresis lost at sf, 3.6 V (review D11)
---------------------------------------------

The hysteresis current was steered into node_b by a PMOS on outb_h and
dumped to vss by an NMOS on outb_h. The NMOS held the common node near
ground, and so kept the current from node_b, until outb_h fell below its
threshold. The feedback therefore closed only once outb_h was within about
0.4 V of ground, while the down shifter raises cmp_out with outb_h still near
1.7 V. How much fb that interval takes depends on the gain ahead of outb_h.
At sf, 3.6 V, 125 C outb_h needs 1.3 mV of fb to fall from 1.8 to 1.0 V
(0.55 mV at tt), and cmp_out rose 3.0 mV of fb before half of the current
reached node_b (0.6 mV at tt). cmp_out then fell again on the transfer curve
without hysteresis, so the hysteresis at the output was the designed one less
this lag, none at that corner. These crossings come from a scratch copy of
bench cmp_delay that ramps fb at 0.5 mV/us and saves the switch currents
(not committed), on the comparator of commit 9eeb390.

The dump switch is now a PMOS on outd_h (Xhyst_off, 0.42/0.5 um, body at
VDD). With the PMOS on outb_h it forms a steering pair whose common node
follows the lower of the two gates, so the current moves to node_b where
outb_h falls below outd_h, which is where the down shifter flips. In the same
scratch runs the half-current point lies within 0.05 mV of fb of the cmp_out
crossing at tt, ff_hot, ss_cold, sf_3v6_1v62_hot and fs_3v6_1v62_cold. The
hysteresis current itself (0.11 uA at tt) is unchanged. At tt the hysteresis
is now 2.69 mV at fb, 20.1 mV at vout, against 20 mV in the ripple budget.

Bench cmp_delay read the falling threshold up to 0.5 mV low on its 2 mV/us
ramp, because the decision slows down close to a threshold. It now takes each
threshold from that ramp and crosses it again at 0.01 mV/us over 1.2 mV. At
tt this gives 2.694 mV, against 2.637 mV from a scratch copy of the deck at
0.001 mV/us and 3.125 mV from the 2 mV/us ramp alone. The coarse ramp now
spans 1.185 to 1.215 V, because the falling threshold at sf_3v6_1v62_cold lies
9.4 mV below vref. The bench also prints idd_inactive_na, the mean current of
both supplies over the fifth microsecond after active falls, as the idle
bench takes it.

Bench cmp_noise estimates the input-referred noise of divider and comparator
at fb with .noise. A ramp of fb at 2 mV/us finds the rising trip, and the DC
level is then set 0.5 mV at fb below it. That point lies inside the
hysteresis, so a nodeset starts the operating point on the untripped branch,
and the deck stops if cmp_out is high there. The hysteresis current then flows
entirely in the dump switch, and the positive feedback is open. The noise is
taken at out_h and referred to fb by the gain at 1 kHz. Integrating the output
noise from 1 kHz to 10 GHz weights the input noise with the comparator's own
response, which covers its bandwidth (3.9 to 25 MHz over the corners) without
a cut-off chosen by hand. The bench's own resistors are noiseless, so the
reference's 10 kOhm is not counted. ngspice has no periodic noise analysis and
its devices are silent in a transient, so the figure is a small-signal
estimate at one bias point, not a simulation of the decision. Biased 1 mV
below the trip instead of 0.5 mV it reads 11% higher at tt, and 0.25 mV below
it 5% lower (scratch copies of the deck). Noise far below the rate of the
regulation's limit cycle moves the threshold slowly, as offset does, so the
lower limit of 1 kHz errs high. Flicker noise is 8% of the power at tt.

The kit gives a fully-on nfet_g5v0d10v5 negative thermal noise. Four such
devices are on at the bias point: the pull-down Xpdb of the comparator's level
shifter, Xinv2_n, Xdown_l and the pull-down Xpd of the divider's level
shifter. They follow out_h and reach it only through gate overlap. The bench
prints their signed share of the noise at out_h (switch_share_ppm), which is
-0.45 to 3.3 ppm over the corners, and they are the only devices with a
negative share at any corner (noise_devices.txt in each run folder).

At tt the noise at fb is 149 uV rms, of which the divider gives 66 uV
(density at 1 MHz 49 nV/sqrt(Hz)). The power splits into 32% for the input
pair, 23% for the diode loads, 21% for the output devices and their mirror,
17% for the divider and 7% for the bias chain. At sf_3v6_1v62_hot it is
205 uV rms, 79 uV of it from the divider (56 nV/sqrt(Hz)). The lowest ratio of
hysteresis to noise is 13.8, at sf_3v6_1v62_hot.

The next table gives the comparator's figures at every corner, on the
schematics, from `signoff sim -j 1 benches/design/design.toml BENCH --corner
C`. Hysteresis, offset, delay and supply currents are from bench cmp_delay at
commit 39ab5c6, the column "before" from the same deck on the previous
comparator (commit 9eeb390), and the noise from bench cmp_noise at commit
544eb94. The supply current while active is VDD's, 8 to 10 mV below vref.

.. list-table::
   :header-rows: 1

   * - Corner
     - Hysteresis before (mV)
     - Hysteresis (mV)
     - Offset (mV)
     - Delay at 10 mV (ns)
     - Active (uA)
     - Inactive (nA)
     - Noise at fb (uV rms)
   * - tt
     - 2.32
     - 2.69
     - -0.34
     - 14.5
     - 19.5
     - 13.0
     - 149
   * - ss_cold
     - 2.76
     - 2.67
     - 1.09
     - 17.0
     - 11.0
     - 6.1
     - 134
   * - ff_hot
     - 1.59
     - 3.13
     - -0.59
     - 17.5
     - 24.5
     - 19.3
     - 138
   * - ss_3v0_hot
     - 2.12
     - 2.73
     - 2.84
     - 21.1
     - 14.0
     - 11.3
     - 160
   * - ss_3v0_cold_rlow_chigh
     - 2.64
     - 2.56
     - 3.03
     - 14.2
     - 15.1
     - 6.2
     - 127
   * - ff_3v0_hot
     - 2.19
     - 3.24
     - -0.20
     - 24.5
     - 12.4
     - 13.5
     - 133
   * - ff_3v6_hot_rhigh_clow
     - 1.55
     - 3.07
     - -1.37
     - 19.0
     - 22.6
     - 19.3
     - 153
   * - ff_3v6_cold
     - 2.63
     - 2.88
     - -1.61
     - 12.5
     - 24.4
     - 8.0
     - 127
   * - sf_3v6_1v62_cold
     - 0.51
     - 2.73
     - -6.69
     - 10.1
     - 45.5
     - 8.2
     - 186
   * - sf_3v6_1v62_hot
     - 0.00
     - 2.83
     - -2.40
     - 14.6
     - 34.4
     - 24.9
     - 205
   * - sf_3v0_1v98_cold
     - 2.83
     - 3.03
     - -0.68
     - 14.0
     - 13.7
     - 5.8
     - 141
   * - sf_3v0_1v98_hot
     - 1.77
     - 3.24
     - 0.14
     - 20.0
     - 15.9
     - 18.8
     - 161
   * - fs_3v6_1v62_cold
     - 2.00
     - 2.13
     - -1.42
     - 11.0
     - 28.3
     - 16.7
     - 145
   * - fs_3v6_1v62_hot
     - 1.91
     - 2.66
     - -0.10
     - 17.0
     - 24.2
     - 27.8
     - 155
   * - fs_3v0_1v98_cold
     - 2.83
     - 2.81
     - 0.72
     - 15.5
     - 12.0
     - 11.3
     - 119
   * - fs_3v0_1v98_hot
     - 2.44
     - 2.86
     - 0.80
     - 23.0
     - 13.0
     - 19.3
     - 137

Against the previous comparator the offset moved by at most 0.03 mV, the
delay at 10 mV by at most 0.4 ns and the supply currents by less than 0.1%
at every corner. The delay stays over the 20 ns budget at the hot crossings
with VDD 3.0 V, as in 5.2.

The trip level's sigma at tt is 21.3 mV over 30 samples (3 sigma 8.888 to
9.016 V, `signoff sim -j 1 benches/design/design.toml trip --corner tt
--samples 30`, commit 39ab5c6), against 26.1 mV from the same command on the
previous comparator. The single samples differ by up to 47 mV, which the
0.03 mV shift of the threshold cannot explain, so the mismatch draws
themselves changed with the netlist (one NMOS became a PMOS). Over 100 samples
the sigma is 27.1 mV, against 26.0 mV on the previous comparator, which is
within the 7% spread of a sigma from 100 samples (same command with
`--samples 100`, working tree after commit 544eb94 and a scratch
configuration holding the comparator of 9eeb390).

The top bench at ff_hot, with the pump core extracted and the other blocks
schematics (`make logic layout`, then `signoff sim -j 1
signoff/demand_boost.toml top --corner ff_hot`, working tree after commit
544eb94), gives level 8.954 V, lowest and highest output 8.897 and 9.010 V,
ripple 113.5 mV and wake-up 2.350 us, the figures of the run in 10.1. The
limit cycle has a period of seven clock cycles (0.35 us) and restarts at a
clock edge. At the droop of about 0.36 V/us the falling threshold, 11 mV
lower at vout, is reached about 30 ns later, which did not move the restart
to another edge. The model bench at tt (`signoff sim -j 1
signoff/demand_boost.toml model --corner tt`, same tree) now fits trip levels
of 8.958 and 8.935 V and gives a wake-up of 3.55 us and a ripple of 70.4 mV,
against 3.55 us and 70.3 mV in 9.2.


3.8 Divider layout
------------------

The divider is drawn by layout/divider.tcl from the kit's generators and is
built with the other blocks by `make layout`. The 112 string units and a
dummy at each end are one res_high_po_0p69 array of 114 units (w 0.69 um,
l 33 um, pitch 1.17 um) in a single row inside its own p+ guard ring, each
unit drawn with r0 up. Every unit has a metal 2 stub from its top contact
and a metal 2 riser from its bottom contact, which runs up over the unit's
own body into a channel above the row. Metal 3 links in the channel join each
riser to the next unit's stub. The dummies carry risers too, so every unit
has the same metal above it. The dummies and the lower end of the string are
tied to the guard ring, which is contacted to metal 1 on its top and bottom
sides and strapped to the block's substrate ring. Magic extracts the units as
sky130_fd_pr__res_high_po_0p69, which the kit's combined models map onto
sky130_fd_pr__res_high_po with w = 0.69, body capacitance and mismatch
included.

The four compensation MIMs stand in a row above the channel, each over its
own segment of the string, with metal 4 drops from its top plate and its
bottom-plate strip to the links at the two ends of the segment. The fb MIM
stands right of the row. The discharge stack lies left of the row: the
10 kOhm res_high_po (1.41 x 42.2 um) beside the vout end of the string, the
two 5 V NMOS switches in their guard rings, and the level_shifter tile read
from its GDS. The upper switch's drain and the resistor's poly, which reach
9.36 V, stand more than 10 um from the shifter's n-wells (nwell.8 asks 2 um
of a high-voltage well). The block is 203.5 x 77.4 um (divider.area_um2 =
15743 from `signoff run signoff/divider.toml` at commit 7479182, which
passes DRC, LVS, the row and the planted fault).

The 15 units from vss to fb stand in columns 5, 12, 19, 27, 34, 42, 49, 56,
64, 71, 79, 86, 94, 101 and 108 of the row (column 0 and 113 are the
dummies), in pairs about the middle of the string (column 56.5) with one in
column 56. Under a linear gradient g of sheet resistance along the row, a
unit at x from that middle has R0 (1 + g x), and to first order the ratio
becomes 15/112 (1 + g x_b), where x_b is the mean x of the 15 lower units.
The columns above give x_b = -0.5 x 1.17 um / 15 = -0.039 um. Placed in
order (columns 1 to 15) they give x_b = (8 - 56.5) x 1.17 um = -56.7 um. For
a gradient of 1% per 100 um, chosen for illustration, the ratio moves by
-3.9 ppm (0.035 mV at 8.97 V) against -5670 ppm (51 mV) in order. A gradient
across the row scales every unit alike, because every unit spans the same
height, and cancels in both placements. On a line of an even number of equally
spaced positions, the offsets from the middle are odd multiples of half a
pitch, and no 15 of them sum to zero. One row therefore leaves half a pitch
along the row and nothing across it. Seven rows of 16 would do as well against a
linear gradient, with links between the rows.

The next table gives the divider's figures at the three sign-off corners, on
the extracted divider. The step error is the row of signoff/divider.toml
(bench divider_step: fb against vout 15/112, referred to vout, 25 ns and
400 ns after a 100 mV step), from `signoff run signoff/divider.toml` at
commit 7479182. The trip levels and the discharge figures are from
`signoff sim -j 1 --corner C --samples 0 benches/design/design.toml divider
trip`, same commit, with the comparator as its schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - Step error, 25 ns (mV)
     - Step error, 400 ns (mV)
     - Trip, ramp (V)
     - Trip, staircase (V)
     - Discharge to 3.6 V (us)
     - Upper switch VDS (V)
     - Largest MIM voltage (V)
   * - tt
     - 0.67
     - -1.19
     - 8.9580
     - 8.9629
     - 0.867
     - 6.68
     - 2.10
   * - ss_cold
     - -0.77
     - -1.45
     - 8.9690
     - 8.9739
     - 0.937
     - 7.54
     - 2.10
   * - ff_hot
     - 2.31
     - -0.83
     - 8.9566
     - 8.9616
     - 0.859
     - 6.71
     - 2.10

The staircase trips 4.9 to 5.0 mV above the slow ramp at every corner, the
finest step the bench resolves. The schematic of commit a0e83aa gives 8.9581
and 8.9631 V at tt (scratch configuration holding that schematic, with
`--schematic`), and its discharge 0.865 us, against 0.867 us drawn.

The trip bench's 30 mismatch samples at tt (`signoff sim -j 1 --corner tt
benches/design/design.toml trip`, sources of commit 7479182) give a sigma of 29.3 mV on
the extracted divider and 21.2 mV with `--schematic`, against 30 mV in the
budget. The divider's own mismatch is alike in both. Its 30 samples on bench
divider_step (`signoff sim -j 1 --corner tt --samples 30
signoff/divider.toml divider_step`, same sources) spread fb by 9.5 mV
(sigma, at vout, 400 ns after the step) extracted and 10.3 mV with
`--schematic`, against 14 mV in the budget. The cause of the difference in
the trip sigma was not found.

Design failures met while drawing:

1. The resistor generator's guard-ring contacts on all four sides (viagl and
   viagr as well as viagt and viagb) broke the contact spacing and the
   metal 1 width at the ring's corners (KLayout ct.2 and m1.1, Magic mcon.2
   and met1.1, 16 places each). Contacts on the top and bottom sides alone
   are clean.
2. The via from vout's track to the 10 kOhm was first placed at the height
   of the resistor's contact, not on the track, and `signoff extract` found
   vout one res_high_po end short. The via now sits on the track.
3. With the schematic's fb MIM (18.2 um) the extracted divider left fb
   14.6 mV (at vout) low 25 ns after the step, because the drawing adds
   44 fF from fb to vss and 12 to 16 fF from each segment node to vss. A
   sweep of the fb MIM alone on the extraction at tt (bench divider_step,
   working tree after commit 288b38d) gave -8.1, -2.3, 0.7 and 3.8 mV at
   17.0, 16.0, 15.5 and 15.0 um, so the fb MIM is now 15.5 um (490 fF) in
   the layout and the schematic. The schematic's plate estimates are gone.
4. The schematic alone is now overcompensated: it gives 20.9 mV on bench
   divider_step at tt, and the trip bench's staircase trips at 8.862 V,
   95 mV below its ramp (`--schematic`, commit 7479182). Every bench that
   holds the divider must therefore simulate its extraction, and
   benches/design/design.toml and signoff/demand_boost.toml both list its
   layout.

3.9 Comparator layout
---------------------

`layout/comparator.tcl` (make layout) draws the comparator from the kit's
generators as one row of devices under a channel of metal 2 tracks, with its
own level_shifter tile read from build/layout/level_shifter.gds. The block is
289.8 x 41.5 um, 12025 um2 (comparator.area_um2, `signoff run
signoff/comparator.toml`, commit fcc7ebc).

The input pair is one generated pfet_g5v0d10v5 of six 15 x 2.5 um fingers
in the order D A B B A D, Xin (fb) on fingers 1 and 4 and Xref (vref) on 2
and 3, so the two devices share their centroid. The shared middle stripes are
the tail, node_b is the centre stripe and node_a the two outer drain
stripes. The dummies' gates and outer stripes sit on the tail, so each is an
off device on node_a. The generator's guard ring ties the pair's own n-well to
the tail. Metal 1 and its contacts cover only the lower fifth of each
stripe, which took 2 fF off node_a. fb and vref rise from the quad straight to
their pins in metal 1, with a vss shield in metal 1 on either side and no
track beneath them.

The diode loads and the output mirrors are matched rows of the same form,
six fingers with a dummy at each end and the two devices interleaved A B B A.
The load row has fingers of 0.5 x 2 um, the out row of 1 x 2 um and the
mirror row of 0.8 x 2 um. In the out and mirror rows out_h is the centre
stripe, so the dummies and the second drain stripe load mirror instead. The
out row stands directly over the mirror row, with their
out_h stripes on one x joined in metal 3 and their mirror drains joined
beside them. out_off and the first inverter stand under the mirror row, the
inverter's gates and out_off's drain on a 7 um out_h line. The mirror row's gates are joined to
its diode drain inside the row. Every other device keeps its generator's
guard ring in the row, NMOS rings dropping to the vss rail and PMOS bodies
rising to their supply.

The substrate ring is tap with its p+ implant, 0.6 um wide with a 1 um
bottom side over a 4 um metal 2 vss rail, tied in metal 1 all round. Every
gap beside a well in the row holds a 0.5 um tap strip, and the short row's
n-well stands between NMOS guard rings, which are substrate taps too. Every
diffusion thus lies within about 2 um of a tap of its own kind, against the
15 um of rules LU.2 and LU.3. The 1.8 V devices of
the output latch have wells of their own on vddl, separated from the 5 V
wells by such strips, and the level shifter tile keeps its own. Every 5 V PMOS
is in its generator's n-well on its body net: vdd, or the tail for the pair.
The bias string is 80 res_high_po units of 0.35 x 27.5 um in series, 20 for
each 550 um piece of the schematic, inside the generator's p+ guard ring.

The next table gives where each port is drawn.

.. list-table::
   :header-rows: 1

   * - Ports
     - Drawn
   * - fb, vref
     - metal 3, 0.4 um, top edge over the quad
   * - active, vddl, cmp_out
     - metal 3, 0.4 um, top edge over the level shifter tile
   * - vdd
     - metal 3, 2 um, top edge beside the level shifter tile
   * - vss
     - metal 2 rail, 4 um, along the bottom edge

The schematic (spice/comparator.spice) holds only drawn devices. The
parasitic well diode Xpair_nw and the six wire estimates are gone, and the
eight dummies (two each on the pair, the load, out and mirror rows) are
listed, since they are not shorted and LVS counts them. No other device or
size changed.

The next table gives the drawn comparator's figures beside its schematic's,
from bench cmp_delay at commit fcc7ebc: extracted from `signoff sim -j 3
--corner tt,ss_cold,ff_hot --out build/run_cmp signoff/comparator.toml
cmp_delay`, schematic from the same command with `--schematic`. Delays are at
1, 2, 5 and 10 mV of overdrive. The schematic of commit 6f8e3fb, which still
held the wire estimates, gave 13.0, 14.5 and 12.0 ns at 5 mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - View
     - Offset (mV)
     - Hysteresis (mV)
     - Delays (ns)
     - Active (uA)
   * - tt
     - schematic
     - 0.17
     - 1.50
     - 24.0, 18.0, 12.0, 9.0
     - 42.3
   * - tt
     - extracted
     - -0.53
     - 1.32
     - 46.3, 33.4, 21.1, 15.0
     - 38.0
   * - ss_cold
     - schematic
     - 0.77
     - 1.55
     - 27.5, 20.5, 13.5, 9.5
     - 30.7
   * - ss_cold
     - extracted
     - 0.30
     - 0.55
     - 31.0, 23.4, 15.8, 11.7
     - 32.6
   * - ff_hot
     - schematic
     - -0.50
     - 1.58
     - 21.0, 16.5, 11.5, 8.5
     - 58.4
   * - ff_hot
     - extracted
     - -1.77
     - 1.13
     - 42.1, 31.6, 20.7, 15.0
     - 54.1

The delay row of signoff/comparator.toml (at most 20 ns at 5 mV) is missed
at tt and ff_hot, and `signoff run signoff/comparator.toml` ends with SIGNOFF
FAIL while DRC, LVS and extraction pass. At tt the supply current is 4.3 uA
lower extracted. The kit's res_high_po_0p35 model and the 76 extra unit heads
raise the string's resistance, which accounts for 1.4 uA of it (a scratch
copy of the extracted netlist with the schematic's four resistors). At
ss_cold the extracted current is 1.8 uA higher, which was not investigated.

Three design failures were met while drawing it. The first drawn comparator put every device in one row and every net on a
track above the tallest device. Its delay at 5 mV was 49.0 ns at tt (`signoff
sim -j 1 --corner tt signoff/comparator.toml cmp_delay`, working tree after
commit 6f8e3fb), with 8.9 fF from out_h to vss and 4.0 fF to mirror in the
extraction, against the 1 fF the schematic assumed. out_h slews on the small
difference current of the output mirror, so each fF on it costs about 1.3 ns.
With every extracted capacitance removed from that netlist the delay was
11.5 ns, and 20.0 ns with only those on out_h removed (scratch copies run in
ngspice). The output path now has low tracks of its own, the out row stands
over the mirror row and the first inverter and out_off sit under them, which
brought out_h to 4.2 fF and the delay to 21.1 ns (commit fcc7ebc). The
rest is spread over node_a and node_b (18 and 21 fF, worth about 4.5 ns
together), outb_h (12 fF, about 4 ns) and mirror (8 fF, about 1.5 ns), each
figure from removing that net's capacitance from the tt netlist of commit
6a3e2a0 (22.1 ns) in a scratch copy. This stays
open. A compact two-dimensional placement of the pair, loads and output stage
might recover 1 to 3 ns (an estimate, not drawn), and beyond that the output
stage or the limit must change.

With the output stage moved, the hysteresis at ss_cold became -0.18 mV and
the output chattered on the slow ramps (working tree after commit fa0b68f).
The hysteresis current is a fraction of a microamp (its source is 0.5/5 um
since commit 6f8e3fb; 0.11 uA was the 0.5/6 um source's), and its node
carried 6.5 fF of track and leads coupled to outb_h and outd_h, so the
steered current lagged the output. Without that capacitance the same netlist gave
1.47 mV. The three devices on the node now stand together on one short
track (3.4 fF), which gave 0.89 mV (commit 6a3e2a0). Moving node_b's track
away from outb_h then saved 1 ns of delay but left 0.55 mV at ss_cold
(commit fcc7ebc).

Magic's full rules found three kinds of error on the way. Two vias of out_h
0.46 um apart left notches in metal 1 and metal 2, now painted over. The
first inverter's n-well stood 1.8 um from the mirror row's, against the
2.0 um of nwell.8 for 5 V wells, so the short row moved down. A metal 3 L
made of two centred wires left a notch narrower than 0.3 um at its corner.

4. Benches
==========

4.1 Figures printed twice
-------------------------

ngspice's meas prints its own "name = value" line, which the sign-off tool
reads as a figure. Figures are computed in the Tcl post scripts from the
waveforms the decks write, and the decks' stimulus measures are silenced.

4.2 Top bench CPU time
----------------------

The whole macro took about 8 ms of CPU a time point with ngspice's default
solver and a 0.1 ns step limit (2 us slice at tt, 165 s). KLU cut that to
131 s, and a 0.25 ns limit to 77 s with the same vout within 0.1 mV at 2 us.
A 0.5 ns limit moved vout by 15 mV and was not taken.

4.3 The specification's sink
----------------------------

The load's 5 uA sink is the subcircuit `sink` of `benches/sink.inc`, whose
parameter `current` sets it. Three nfet_g5v0d10v5 of W/L 4/4 in series carry
the output current, and a reference stack of the same three devices carries
the bench's ideal current source. Both bottom gates are on the reference
stack's top node. The upper gates are at 5.5 V and the middle gates at 2.5 V,
from a string of 11 equal res_high_po units on a 5.5 V bench supply, so the
bias follows neither the resistor corner nor temperature. At the three locked
corners and 9.36 V out the top device takes about 5 V, the middle one 3 V and
the bottom one 1.34 to 1.47 V. At 1 V out the bottom device has 0.90 to 0.94
V of drain, and the reference's bottom device has 0.93 to 1.09 V (the sink
deck's runs with node voltages added, not committed). The two upper devices
of each stack have their bodies on their sources, as in a p-well of their
own, so their impact-ionisation current (0.14 to 0.22 uA at 9 V) returns into
the stack. All the current that leaves vout passes the bottom device's drain,
whose body current is under 10 fA at 9 V. No gate-source voltage exceeds the
5.5 V rating down to 0 V out.

`benches/load.inc` places the sink behind a zero-volt source `vsink` at the
top level, so the top, idle and power-up benches read its current as
i(vsink). The regulation bench sets `current` from iload, the pump bench
switches a 10 uA sink in through its series resistor, and the driver,
pump_ramp and the model's two fit decks use 5 uA. `benches/model.tcl` runs
the fit decks in its work folder, so it makes their relative includes
absolute.

The design deck `benches/design/sink.sp` ramps the drain through 1 Ohm from 0
to 9.36 V in 100 us and reads the current at its ammeter. Only process and
temperature move the sink, because its bias has its own supply and its ratio
is a count, so corners that differ in supplies or passives alone gave equal
figures and share a row. Each corner was run on its own (`signoff sim -j 1
benches/design/design.toml sink --corner C`, commit c1a3cd6), because signoff
refuses a run over corners of different VDD for a deck that never uses {vdd}.
The table lists the sink current, the largest deviation from 5 uA between 1
and 9.36 V, and the upper devices' body current at 9 V.

.. list-table::
   :header-rows: 1

   * - Corners
     - 1 V (uA)
     - 5 V (uA)
     - 9 V (uA)
     - 9.36 V (uA)
     - Deviation (%)
     - Upper bodies at 9 V (nA)
   * - tt
     - 5.0012
     - 5.0217
     - 5.0216
     - 5.0216
     - 0.54
     - 182
   * - ss_cold, ss_3v0_cold_rlow_chigh
     - 4.9982
     - 5.0145
     - 5.0144
     - 5.0145
     - 0.40
     - 213
   * - ss_3v0_hot
     - 5.0015
     - 5.0290
     - 5.0288
     - 5.0289
     - 0.68
     - 156
   * - ff_hot, ff_3v0_hot, ff_3v6_hot_rhigh_clow
     - 5.0061
     - 5.0339
     - 5.0336
     - 5.0336
     - 0.77
     - 145
   * - ff_3v6_cold
     - 5.0014
     - 5.0187
     - 5.0186
     - 5.0187
     - 0.48
     - 200
   * - sf_3v6_1v62_cold, sf_3v0_1v98_cold
     - 5.0029
     - 5.0218
     - 5.0218
     - 5.0218
     - 0.55
     - 191
   * - sf_3v6_1v62_hot, sf_3v0_1v98_hot
     - 5.0083
     - 5.0380
     - 5.0377
     - 5.0377
     - 0.86
     - 138
   * - fs_3v6_1v62_cold, fs_3v0_1v98_cold
     - 4.9971
     - 5.0117
     - 5.0116
     - 5.0117
     - 0.34
     - 222
   * - fs_3v6_1v62_hot, fs_3v0_1v98_hot
     - 4.9997
     - 5.0254
     - 5.0253
     - 5.0253
     - 0.61
     - 163

The load curve's heavier settings stay in the regulation bench. At 1 uA the
sink holds within 1.6% from 1 to 9.36 V at tt, and at 10 to 50 uA within 0.6%
from 5 to 9.36 V, but above 20 uA it falls short at low drain voltage (42.5
uA at 1 V for 50 uA), which the curve does not see because it reads vsink
while regulating (copies of the sink deck's tt run with `current` changed,
not committed).

The lighter load moves the figures that the sink bears on. The table gives
them at tt with the mirror (commit 20aa4bb) and with the stacked sink (commit
3962344), both on the extracted core with the other blocks as schematics,
from `signoff sim -j 1 signoff/pump_core.toml pump_ramp --corner tt` and
`signoff sim -j 1 benches/design/design.toml regulation --corner tt`
(iload=5u).

.. list-table::
   :header-rows: 1

   * - Figure
     - Mirror
     - Stacked sink
   * - Core ramp from run to 8.97 V (us)
     - 3.106
     - 3.031
   * - Sink current in regulation (uA)
     - 13.10
     - 5.02
   * - Regulated level, mean (V)
     - 8.944
     - 8.958
   * - Lowest and highest output (V)
     - 8.904, 8.981
     - 8.916, 9.000
   * - Ready after en (us)
     - 3.45
     - 3.35

The model's fit at tt on commit 3962344 gives a wake-up of 3.451 us, a level
of 8.950 V and a ripple of 70.8 mV (`signoff sim -j 1
signoff/demand_boost.toml model --corner tt`). The top bench was not run with
the new sink here.

The lighter load narrows the margin of the planted fault phase_a_on_vddl. With
its patch on a copy of commit 3962344, the ramp row is met at tt (5.834 us
against 6.2) and missed at ss_cold, where the output never reaches 8.97 V in
the 9.9 us run, so the fault is still caught at ss_cold alone. The fault
phase_buffers_on_vddl still fails model_wake at tt (999 us, the model never
regulating). Both were run with the commands above on that copy.

A single long device does not hold 5 uA. The kit's model gives the body
current a share of the drain current that scales as alpha0/L, because alpha1
is zero and beta0 does not change with L above 8 um, so the share falls only
as 1/L. At 9 V and tt a 2/10 output device sank 8.22 uA, 3.15 uA of it into
its body, and 2/20 and 2/40 sank 6.42 and 5.59 uA (scratch operating points
of a two-device mirror, not committed), where review P4 had estimated about
2.6% a device for L of 10 um. A stack fixes it, because the ionisation falls
exponentially with each device's drain voltage.

A variant of the stack with every body on the substrate, run as a check,
missed by 17% at tt and 19% at ss_cold (5.86 and 5.94 uA at 9.36 V, the sink
deck's runs with the bodies moved, not committed). The body effect raised the
upper thresholds, so the top device took 5.8 V and its ionisation current
left through the substrate. A higher top gate would have restored the share
but put more than 5.5 V across its oxide at low output, so the upper bodies
are on their sources.

5. Open items
=============

5.1 Comparator offset over its share
------------------------------------

The trip level's sigma was 34.3 mV at tt (bench trip, 30 samples, schematic,
CI run of commit 4a26ca1) against the 30 mV budget; the CI run of commit
b8c8afb, with the same divider and comparator schematics, gave 26.1 mV. The divider ratio takes 9.6 mV of it and the comparator offset,
3.2 to 3.9 mV sigma at fb against 2.8 mV, the rest. Larger pair and load
devices cost 1 to 8 ns of delay. trip_3sigma and both 3-sigma goals are met
with margin, so the sizes stand for now.

5.2 Comparator delay at the hot, low-supply crossings
-----------------------------------------------------

At 10 mV of overdrive the comparator (schematic) takes 24.2 ns at ff, 3.0 V,
125 C, 21.1 ns at ss, 3.0 V, 125 C, 23.0 ns at fs and 20.0 ns at sf with
VDD 3.0 V, vddl 1.98 V, 125 C (bench cmp_delay, one run each, section 7.3),
over the 20 ns target. A tail ratio of 8 instead of 6 gives about 19.9 ns for about 10% more
current and a larger offset shift when hot. The ripple row, which this delay
feeds, is met at every corner and crossing (section 7.3).

5.3 Trip phase runs (review D5)
-------------------------------

Delaying en by 12.5, 25 and 37.5 ns at ff_hot (bench top with --at en_delay)
did not move the trip to the other clock phase. The sequencer starts the pump
at the same clk edge in all four runs, and the ripple stayed at 113.9 to
114.0 mV. The reference is now the handle: vref 3 mV above and below its
1.2 V moves the trip by about 22 mV at vout, a quarter of a pump step, and
so the phase in which the limit cycle trips. On the extracted core of commit
48a7a9f, with the other blocks schematics
(`signoff sim -j 1 benches/design/design.toml top --corner C --at vref_level=V`):

.. list-table::
   :header-rows: 1

   * - Run
     - vref 1.197 V
     - vref 1.200 V
     - vref 1.203 V
   * - ff_hot: ripple (mV), lowest and highest output (V)
     - 133.95; 8.866, 9.000
     - 113.61; 8.896, 9.010
     - 113.90; 8.915, 9.029
   * - ff, 3.6 V, -40 C: ripple (mV), lowest and highest output (V)
     - 115.83; 8.857, 8.973
     - 110.68; 8.877, 8.988
     - 117.84; 8.897, 9.015

The 1.200 V column comes from runs without --at: ff_hot on the core of
commit 48a7a9f, ff_3v6_cold the crossing run of section 7.3 (core of
6a4d10e, which adds only dummy MIM units). The ripple
row is read as the worst of these runs, 133.95 mV at ff_hot with vref
1.197 V, inside the 200 mV limit; the 100 mV stretch row is missed there as
in every ff run.

The limit cycle itself is sensitive to small changes. Two runs of bench top at
ss_cold with equivalent decks gave a ripple of 88.3 mV and 100.7 mV (lowest
output 8.907 V and 8.895 V), with the same wake-up time. The second deck had
the load moved into benches/load.inc, an en_delay parameter of zero added and
the temperature written as -40.0 (make sim). The CI run of commit 4a26ca1 (schematic) gave 100.7 mV. The ripple row is read as
the larger of such runs, and both are within the specification's limit.

5.4 Repeated level_shifter subcircuit
-------------------------------------

The sign-off tool's cell file for the benches holds level_shifter once for
each block that uses it, and ngspice warns "redefinition of .subckt
level_shifter, ignored". The copies are equal, so the warning is harmless.

6. Pump core layout
===================

6.1 How it is drawn
-------------------

layout/pump_core.tcl (make layout) draws the stage tile once, with its pass,
pull and lift devices and its bootstrap MIM from the kit's generators, and
places it six times, branch B the mirror image of branch A about the input
header. Each NMOS sits in a pocket of its own (design notes 2.7), each PMOS
in its generator's n-well on its source. The coupler block lies above the
devices, the phase buses run along its top in metal 3 over the full width,
and each phase carries seven coupler units and three dummies (design notes
2.6). Node wiring runs in metal 2 tracks between the devices and the
couplers; each series midpoint has its drawn n+ tap (diode_pw2nd_11v0).

The core's schematics (spice/pump_core.spice, spice/pump_stage.spice) now
hold only drawn devices, since LVS compares them. Their wire loads, MIM
bottom-plate estimates and the kit's parasitic-diode subcircuits (deep
n-well and n-well to substrate) went. Extraction gives the wire, plate and
well capacitance; the diodes' conduction is read from node voltages by the
design bench pump (every junction to the substrate reverse-biased by at
least 1.22 V), so no design bench needed the diode subcircuits back. A run
with --schematic simulates the core without any of these capacitances.

6.2 Tile mirror lost on a rerun
-------------------------------

A second run of the script placed branch B's tiles unmirrored: `load
pump_stage -force` read the tile from the previous run's .mag in build/layout
and the placement code then worked on the stale cell. The script now deletes
build/layout before it draws anything.

6.3 Phase wire skipped
----------------------

LVS found the lower couplers of stages 2 to 4 open at their bottom plates.
The column loop reached its `continue` for midpoint top plates before drawing
the bottom plate's wire to the phase bus. The phase wire is now drawn first.

6.4 Lifted gates not reachable by the benches
---------------------------------------------

On the extracted core the top bench stopped at ff_hot with 'RHS
"peak(v(xdut.xcore.xstage2a.gate), ...)" invalid'. signoff renames an inner
net of an extracted cell that the deck instantiates itself (xpump.xstage2a.gate
becomes xpump.xstage2a_gate), but the top bench reaches the core through the
schematic top level (xdut.xcore...), and the pump bench built gate names in
.control loops, and neither was renamed. The lifted gate is now a port of the
tile, named gate2a to gate4b in the core schematic and labelled at those
names in the layout, so one name serves the schematic and the extracted core.

6.5 A planted fault that slowed the simulator
---------------------------------------------

The first circuit fault planted for the ramp row held the input header off
(off_h from the wrong level-shifter output). ngspice took more than 7 minutes
of CPU for the 10 us ramp at tt (`signoff run signoff/pump_core.toml --only
faults`, stopped by hand) against about 6 s without the fault, too slow for
CI. The fault
is now phase a's output PMOS on vddl (tests/faults/phase_a_on_vddl.patch),
which misses the ramp at ss_cold in 37 s (`signoff sim -j 1
signoff/pump_core.toml pump_ramp --corner ss_cold` on a patched copy, 9.9 us
printed). The ramp bench prints the
run's length, 9.9 us, where vout never reaches the level, so such a fault
gives a figure that fails the row instead of a run with no value.

7. Crossings and mismatch
=========================

7.1 Crossing table
------------------

With every analog block drawn, the top, idle and trip benches and the
comparator's and divider's own benches ran once at each crossing, every
analog block extracted, the sequencer as its kit cells at transistor level
(`signoff sim -j 7 --corner CROSSINGS benches/design/design.toml cmp_delay
divider top idle trip`, commit cf78c04; the trip bench runs its 30 mismatch
samples). The crossings are those of 7.3, whose table also gives the level
shifter, clock driver and pump benches there; those blocks have not changed
since but for the driver (12.13, which gives its bench at every crossing).
Every run ended without error.

.. list-table::
   :header-rows: 1

   * - Corner
     - cmp_delay: offset, hysteresis (mV); delay at 5 mV (ns)
     - divider: trip from the ratio (V); discharge of 60 pF (us)
     - trip: 30 samples (V); sigma (mV)
     - idle: off current (uA)
     - top: level, lowest, highest (V); wake (us); ripple (mV); discharge (us)
   * - ss_3v0_hot
     - 5.11, 0.59; 18.7
     - 8.960; 1.26
     - 8.923 to 9.046; 30.7
     - 0.147
     - 8.994, 8.966, 9.020; 4.60; 53.7; 1.03
   * - ss_3v0_cold_rlow_chigh
     - 6.30, 0.57; 13.9
     - 8.960; 0.88
     - 8.927 to 9.065; 33.4
     - 0.119
     - 9.005, 8.978, 9.031; 5.00; 52.3; 0.72
   * - ff_3v0_hot
     - -0.96, 1.21; 26.0
     - 8.960; 1.11
     - 8.878 to 9.012; 32.5
     - 0.285
     - 8.953, 8.928, 8.977; 4.35; 49.3; 0.90
   * - ff_3v6_hot_rhigh_clow
     - -2.95, 1.16; 25.5
     - 8.960; 0.96
     - 8.866 to 8.996; 31.8
     - 0.502
     - 8.951, 8.909, 8.995; 2.95; 85.9; 0.79
   * - ff_3v6_cold
     - -1.84, 1.47; 20.1
     - 8.960; 0.71
     - 8.871 to 9.008; 33.3
     - 0.255
     - 8.951, 8.911, 9.006; 3.00; 95.0; 0.58
   * - sf_3v6_1v62_cold
     - -1.75, 1.65; 15.9
     - 8.960; 0.71
     - 8.872 to 9.004; 32.2
     - 0.134
     - 8.942, 8.910, 8.973; 3.00; 63.6; 0.58
   * - sf_3v6_1v62_hot
     - -1.89, 1.29; 21.0
     - 8.960; 0.91
     - 8.876 to 8.999; 30.5
     - 0.217
     - 8.945, 8.913, 8.976; 2.65; 62.4; 0.74
   * - sf_3v0_1v98_cold
     - -0.48, 1.71; 21.0
     - 8.960; 0.81
     - 8.881 to 9.019; 33.4
     - 0.187
     - 8.954, 8.920, 8.989; 4.95; 68.6; 0.66
   * - sf_3v0_1v98_hot
     - -0.40, 1.43; 24.7
     - 8.960; 1.11
     - 8.885 to 9.013; 31.5
     - 0.352
     - 8.954, 8.929, 8.978; 4.30; 49.3; 0.89
   * - fs_3v6_1v62_cold
     - -0.83, 1.17; 17.5
     - 8.960; 0.74
     - 8.882 to 9.012; 32.0
     - 0.116
     - 8.954, 8.919, 9.008; 3.15; 88.8; 0.61
   * - fs_3v6_1v62_hot
     - -0.58, 0.85; 22.3
     - 8.960; 0.99
     - 8.886 to 9.008; 30.3
     - 0.234
     - 8.957, 8.924, 8.984; 2.70; 60.1; 0.81
   * - fs_3v0_1v98_cold
     - 0.44, 1.25; 22.1
     - 8.960; 0.91
     - 8.888 to 9.025; 33.4
     - 0.188
     - 8.961, 8.927, 8.994; 5.35; 67.3; 0.74
   * - fs_3v0_1v98_hot
     - 1.00, 0.99; 26.1
     - 8.960; 1.27
     - 8.895 to 9.022; 31.1
     - 0.313
     - 8.964, 8.938, 8.991; 4.55; 53.7; 1.02

Every locked row that these benches measure holds at every crossing: level
8.942 to 9.005 V, lowest output at least 8.909 V, highest at most 9.031 V,
trip 3 sigma 8.846 to 9.112 V, wake-up at most 5.35 us, ripple at most
94.96 mV, power at most 0.632 mW, power-down current at most 0.502 uA,
discharge at most 1.03 us and device voltage at most 94.6% of rating. The
100 mV stretch ripple holds at every crossing. Its largest value is at
ff_3v6_cold, where the trip phases of vref 1.197 and 1.203 V give 92.7 and
93.8 mV (`--at vref_level=1.197,1.203`, same commit). The comparator's delay
at 5 mV exceeds its own 20 ns row at nine of the thirteen crossings (20.1
to 26.1 ns), which the ripple does not show. At the two ss crossings with
VDD 3.0 V its offset is 5.1 and 6.3 mV and its hysteresis 0.59 and 0.57 mV
(15.5); the trip and level rows hold there, with the level above the other
crossings (8.994 and 9.005 V against 8.942 to 8.953 V). No block stopped working, so no crossing was added to
the project's configuration. The trip sigma is 30.3 to 33.4 mV on the drawn
pair and string (7.2).

7.2 Mismatch
------------

Trip bench (divider and comparator schematics), 30 samples, commit 48a7a9f
(`signoff sim -j 1 benches/design/design.toml trip --corner C --samples 30`):
trip level 8.900 to 9.004 V at ss_cold (sigma 27.0 mV, 3 sigma 8.881 to
9.043 V) and 8.889 to 8.992 V at ff_hot (sigma 25.4 mV, 3 sigma 8.874 to
9.026 V). Top bench at ff_hot with three mismatch samples (`--samples 3`,
core of 48a7a9f): ripple 113.1 to 131.1 mV, highest output 9.000 to 9.076 V,
lowest 8.887 to 8.945 V, wake-up 2.35 to 2.40 us, all within the limits.

With the comparator and divider drawn, the trip bench's 30 samples give a
sigma of 31.8 mV at tt (3 sigma 8.864 to 9.054 V, CI run of commit 50b1150)
and 30.3 to 33.4 mV at the crossings (7.1), against 21.3 mV on the first
comparator and divider schematics (CI run of commit bfd1a7c) and 30 mV in
the architecture's budget (16).

7.3 Crossings of the first blocks
---------------------------------

Before the comparator and the divider were drawn, each block's shortest bench
ran once at each crossing of the specification's ranges, from the corners of benches/design/design.toml, with
`signoff sim -j 1 benches/design/design.toml BENCH --corner CORNER` (the
trip bench runs its 30 mismatch samples, because its rows ask for them).
ss_3v0_hot is ss, 3.0 V, 125 C; ss_3v0_cold_rlow_chigh is ss, 3.0 V, -40 C
with res low and cap high; ff_3v0_hot is ff, 3.0 V, 125 C, vddl 1.62 V;
ff_3v6_hot_rhigh_clow is ff, 3.6 V, 125 C with res high and cap low;
ff_3v6_cold is ff, 3.6 V, -40 C, vddl 1.98 V; sf and fs corners name VDD,
vddl and temperature. vddl is 1.62 V unless named. The driver, pump and top
benches simulate the extracted pump core: the driver and pump runs, and idle
at the two ss corners, the core of commit 48a7a9f, the other idle runs and
every top run that of commit 6a4d10e, which adds only the dummy MIM units.
The shifter, cmp_delay and trip benches hold only schematic blocks.
Every run ended without error.

.. list-table::
   :header-rows: 1

   * - Corner
     - shifter: delay rise, fall (ns); VDD leakage (nA)
     - driver: gap (ns); shortest phase pulse, stops included (ns)
     - cmp_delay: offset, hysteresis (mV); delay at 10 mV (ns)
     - trip: 30 samples (V)
     - pump: vout at 20 kOhm (V); wake (us); pass junction (V)
     - idle: off current (uA)
     - top: level, lowest, highest (V); wake (us); ripple (mV); discharge (us)
   * - ss_3v0_hot
     - 1.03, 0.51; 0.38
     - 3.80; 6.96
     - 2.92, 2.44; 21.1
     - 8.918 to 9.016
     - 8.470; 4.18; 0.78
     - 0.140
     - 8.969, 8.923, 9.017; 4.30; 94.3; 1.02
   * - ss_3v0_cold_rlow_chigh
     - 0.89, 0.62; 0.01
     - 3.29; 8.31
     - 3.08, 2.73; 14.3
     - 8.919 to 9.019
     - 8.631; 4.21; 1.06
     - 0.118
     - 8.962, 8.907, 9.009; 4.35; 102.5; 0.70
   * - ff_3v0_hot
     - 0.81, 0.42; 1.71
     - 2.75; 8.16
     - -0.08, 2.64; 24.2
     - 8.886 to 8.998
     - 8.536; 3.96; 0.79
     - 0.279
     - 8.947, 8.886, 9.003; 4.05; 117.0; 0.89
   * - ff_3v6_hot_rhigh_clow
     - 0.60, 0.32; 2.04
     - 2.05; 9.15
     - -1.28, 1.98; 19.0
     - 8.880 to 8.987
     - 9.053; 2.70; 0.86
     - 0.495
     - 8.934, 8.882, 8.988; 2.85; 105.9; 0.78
   * - ff_3v6_cold
     - 0.51, 0.37; 0.01
     - 1.61; 10.09
     - -1.56, 2.79; 12.5
     - 8.878 to 8.985
     - 9.230; 2.70; 1.13
     - 0.254
     - 8.931, 8.877, 8.988; 2.90; 110.7; 0.57
   * - sf_3v6_1v62_cold
     - 0.68, 0.62; 0.01
     - 2.00; 9.91
     - -6.68, 0.66; 10.1
     - 8.851 to 8.951
     - 9.248; 2.73; 1.12
     - 0.133
     - 8.902, 8.864, 8.939; 2.85; 74.9; 0.57
   * - sf_3v6_1v62_hot
     - 0.77, 0.51; 4.15
     - 2.38; 8.81
     - -2.36, 0.08; 14.6
     - 8.881 to 8.977
     - 9.266; 2.41; 0.85
     - 0.210
     - 8.936, 8.899, 8.971; 2.65; 71.0; 0.74
   * - sf_3v0_1v98_cold
     - 0.62, 0.42; 0.01
     - 2.73; 8.92
     - -0.60, 2.98; 14.0
     - 8.887 to 8.992
     - 8.527; 4.53; 1.05
     - 0.187
     - 8.934, 8.880, 8.984; 4.55; 103.2; 0.65
   * - sf_3v0_1v98_hot
     - 0.74, 0.36; 3.50
     - 3.18; 7.76
     - 0.24, 2.17; 20.0
     - 8.893 to 8.997
     - 8.535; 4.01; 0.78
     - 0.345
     - 8.944, 8.893, 8.995; 4.10; 102.7; 0.88
   * - fs_3v6_1v62_cold
     - 0.81, 0.59; 0.01
     - 2.00; 9.69
     - -1.36, 2.10; 11.0
     - 8.885 to 8.985
     - 9.207; 2.78; 1.12
     - 0.114
     - 8.940, 8.883, 8.997; 2.95; 114.3; 0.60
   * - fs_3v6_1v62_hot
     - 0.91, 0.48; 0.24
     - 2.40; 8.51
     - -0.04, 2.24; 17.0
     - 8.893 to 8.994
     - 9.242; 2.43; 0.85
     - 0.227
     - 8.954, 8.899, 9.008; 2.60; 109.0; 0.80
   * - fs_3v0_1v98_cold
     - 0.70, 0.37; 0.01
     - 2.67; 8.85
     - 0.80, 2.98; 15.5
     - 8.894 to 9.004
     - 8.482; 4.66; 1.04
     - 0.188
     - 8.948, 8.901, 8.997; 4.70; 95.8; 0.73
   * - fs_3v0_1v98_hot
     - 0.82, 0.31; 0.21
     - 3.15; 7.50
     - 0.92, 2.80; 23.0
     - 8.897 to 9.004
     - 8.502; 4.08; 0.79
     - 0.308
     - 8.950, 8.890, 9.007; 4.15; 116.8; 1.01

Every row of the specification that these benches measure holds at every
crossing: level 8.902 to 8.969 V, lowest output at least 8.864 V, highest at
most 9.017 V, wake-up at most 4.70 us, ripple at most 117.0 mV, discharge at
most 1.02 us, worst device voltage at most 94.6% of rating, power-down
current at most 0.495 uA. The comparator's delay at 10 mV of overdrive
exceeds the 20 ns budget of the architecture at the hot crossings with VDD
3.0 V (21.1, 24.2, 23.0 and 20.0 ns); the ripple that it feeds stays within
the limit there (94.3 to 117.0 mV), so the budget is left as it is (design
notes 5.2). At sf, 3.6 V, vddl 1.62 V the comparator's hysteresis falls to
0.66 mV (-40 C) and 0.08 mV (125 C), and its offset is -6.7 mV at -40 C; the
trip, ripple and level rows hold there (ripple 74.9 and 71.0 mV). No block
stopped working, so no crossing was added to the project's configuration.
The cmp_delay column is that of the comparator before 3.7, and its falling
threshold came from a ramp that read it up to 0.5 mV low; 3.7 gives the
hysteresis of the present comparator at every crossing, 2.1 to 3.2 mV.

8. Extracted core against the schematic
=======================================

The README's results table puts the CI run of commit b8c8afb (top and idle
benches on the extracted pump core, the other blocks schematics) beside the
first circuit's CI run of commit 4a26ca1 (all schematics, with the core's
wire, bottom-plate and well capacitance estimated by hand). Level, lowest and
highest output, wake-up, power, worst device voltage and power-down current
moved by at most 3.2% at every corner. Two figures moved by more than 10%:

- Discharge to 3.6 V: 0.49, 0.51, 0.51 us became 0.70, 0.75, 0.70 us
  (+37 to +47%). The cause is the 10 kOhm limit of review D4 in the discharge
  path (design notes 3.6), a change of the circuit, not of extraction.
- Ripple at ss_cold: 100.7 mV became 78.2 mV (-22%). The limit cycle at
  ss_cold moves with small changes of the deck (88.3 and 100.7 mV from two
  equivalent schematic decks, design notes 5.3), and the ripple depends on which clock
  phase the trip meets; no single change of capacitance was traced as its
  cause. tt and ff_hot moved by less than 1%.

The core's own ramp (row ramp of signoff/pump_core.toml, CI run of b8c8afb)
takes 3.106, 4.933 and 2.057 us at tt, ss_cold and ff_hot on the extracted
core, against 2.957, 4.556 and 1.982 us on its schematic, which now holds only
drawn devices (`signoff sim -j 1 signoff/pump_core.toml pump_ramp --corner C
--schematic`, commit b8c8afb): 4 to 8% slower from the capacitance that
extraction adds, inside the 6.2 us budget at every corner.

The datasheet's schematic column (`make datasheet` at commit 2152095) runs
every block as its schematic, the core's with drawn devices only, so it
lacks the core's wire, bottom-plate and well capacitance that the first
circuit estimated by hand. Against the sign-off column on the extracted core
it wakes 2 to 8% early (3.300, 5.001, 2.300 against 3.451, 5.451, 2.350 us)
and its ripple reads 93.8, 101.6 and 125.9 mV against 76.8, 77.6 and 113.5
mV, 11 to 31% more; the ripple's shift was not traced to one node. The rows
are judged on the extracted core. A schematic view of the core with its
estimated parasitics, apart from the netlist that LVS compares, is not built
yet.

9. Real-number model
====================

9.1 How it is fitted
--------------------

`make fit CORNER=C` runs the model bench (`benches/model.tcl`) through
`signoff sim`. It simulates four block decks in `benches/model/` on the
corner's models and netlists: the divider (resistance and the capacitance a
100 mV step sees), the discharge from 9 V into the top bench's load, the pump
core through the clock driver (settled at two loads, then waking into 50 pF
and 5 uA) and the comparator behind the divider (slow ramps for its trip
levels, then ramps at the pump's slopes for its delays). The pump's
open-circuit voltage and output resistance come from the two settled loads
and its internal charge (review R9) from the wake-up's crossings of 5 and
8.9 V. The model then runs the top bench's sequence in Icarus, and
`post_top.tcl` measures its waveform exactly as it measures the transistors'.

9.2 Wake-up too late at typical, three attempts
-----------------------------------------------

The goal model_wake_error_pct allows 10% between the model's wake-up and the
transistors' at tt, 3.450 us in the CI run of b8c8afb. Each attempt ran
`signoff sim -j 1 signoff/demand_boost.toml model --corner tt` on the working
tree that became commit fc3d70f.

1. Open-circuit voltage, output resistance and internal charge alone
   (16.0 V, 74 kOhm, 8.1 pF): 4.05 us, 17% late. Below 5 V the model rose
   more slowly than the transistors, although it tracked them from 5 V up.
2. The output also charges through the header and the pass devices as soon as
   `active` rises, before any pumping; the pump deck now holds run low for
   1 us after active and measures that level and its 90% time (1.43 V,
   2.3 kOhm into the load): 3.80 us, 10.1% late.
3. From 2 to 4 V the transistor pump gives 200 to 300 uA, against 170 to 190 uA
   on its 9 V line, because the start-up clamps let charge skip stages. A
   second, stiffer line fitted from the mean currents of the wake-up between
   2, 3 and 4 V (7.6 V behind 21 kOhm) now carries the pump wherever it gives
   more current: 3.55 us, 2.9% late, with level 8.949 V and ripple 70.3 mV
   against 8.944 V and 76.5 mV.

The model leaves out the sequencer's own supply current and the pump
driver's switching current while the pump is idle, and carried the sink as
5 uA where the benches' mirror then took 13 uA at 9 V (11.2), so its power
(0.28 mW at tt) was below the transistors' (0.49 mW). Power is not one of its
rows.

9.3 Low-output line at ff_hot
-----------------------------

The first fit at ff_hot stopped with "the current does not fall as the level
rises" (`signoff sim -j 1 signoff/demand_boost.toml model --corner ff_hot`,
working tree after commit fc3d70f). At 3.6 V and 125 C the header and the
pass devices alone lift the output to 2.20 V before run rises, so the 2 V
crossing came in that phase and the mean current from 2 to 3 V (75 uA)
included the wait for run. The stiffer line is now fitted over the first two
volts that the output climbs once the pump runs, from the first whole volt
above the header's level (3 to 5 V at ff_hot, 2 to 4 V at tt and ss_cold).
The fit at ff_hot then gives 13.0 V behind 34.7 kOhm for that line and a
model wake-up of 2.45 us, against 2.35 us on the transistors in the sign-off
run of the same tree. The tt fit is unchanged.

10. Sequencer
=============

10.1 run's clear released near its setting edge
-----------------------------------------------

The sequencer bench (`tb/sequencer_tb.sv`) drives a comparator pulse shorter
than a clock cycle that ends 0.5 ns before an edge. run's asynchronous clear
was released there while its D input, which sampled the synchronised
comparator a cycle earlier, was still high, so the edge set run inside its
recovery window, on the RTL and on the netlist. On silicon run could go
metastable and give a short pump half-cycle. run now has a companion flop,
run_armed, on the same clear with D tied high, and run loads active and
run_armed. Only run_armed can see the release near an edge; run reads it a
cycle later, so the pump restarted at the second edge after a trip ended
(run_armed now takes the falling edge, 15.3). The
bench's 31,938 checks then pass on both views (`tclsh scripts/logic.tcl`,
commit fc3d70f). The top bench at ff_hot, on the extracted core, gives
ripple 113.5 mV and level 8.954 V, as before (`signoff sim -j 1
signoff/demand_boost.toml top --corner ff_hot`, commit fc3d70f).

10.2 Stock flow
---------------

`make flow` runs the kit's stock OpenROAD flow on the sequencer with the slow
(ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty and a 5% derate.
At full supply the kit's cold ff view is faster than its 100 C one, so it
serves for hold. Left to itself, the flow's port buffering chose
clkdlybuf4s15_1, a delay cell in which Magic found 14 licon.8a errors, so
the flow is given buf_2 for the ports. en and cmp_out are asynchronous: their
paths are bounded at 5 ns and have no hold check. Commit fc3d70f routes with
no violations, 3.23 ns of setup slack (slow) and 0.15 ns of hold slack
(fast).

11. Datasheet curves
====================

11.1 A sink that wakes inside the averaging window
--------------------------------------------------

The regulation bench averages the last 3 us of its run. With iload=40u
(85.3 uA sunk at 9 V, tt) ready rose 18.7 us after en in a 20 us run, inside
that window, so the mean mixed the climb with regulation (`signoff sim -j 5
benches/design/design.toml regulation --corner tt --at iload=40u --at
tstop=20u`, working tree after fc3d70f). `scripts/plots.tcl` now refuses a
run whose ready rises inside its window, and the load sweep steps from 30u
(66.4 uA, ready at 5.2 us) to 50u, which the pump can't bring to the trip
level: 93.5 uA sunk, 8.576 V at the end of 20 us and ready never rose (the
same command with iload=50u). The plot marked that point as not regulating.
These figures are of the 5 V mirror of 11.2. With the stacked sink of 4.3
iload is the current sunk, and at 50u the output regulates at 8.895 V, 50.3
uA sunk (`make datasheet` in the clean clone of commit 5975cee).

11.2 The 5 uA sink takes 13 uA at 9 V
-------------------------------------

The load of the benches was the architecture's 5 V NMOS mirror set to 5 uA
(`benches/load.inc`). The regulation bench at iload=5u read 13.1 uA through
it at 8.944 V, tt (`make datasheet` at commit 2152095). A scratch DC sweep of
the mirror alone at tt (not committed) splits the output device's current at
9 V into 5.17 uA from its source and 7.49 uA into its body: impact
ionisation at 9 V of drain-source voltage. A cascode on the output device
only moves the effect to the cascode (8.6 uA at 9 V in the same sweep). The
macro's rows were therefore judged with a load harder than the
specification's 5 uA, which is conservative for level, wake-up, ripple and
power, and eases discharge, whose figure (0.75 us at most) is far inside its
5 us limit. The benches now take the stacked sink of 4.3 in its place.

The model still carries the sink as a constant 5 uA. Its power at tt read
0.282 mW against 0.497 mW on the transistors in the datasheet run. The sink's
extra 8.1 uA at 9 V, times the fitted 6.55 of VDD current per pump output
current at 3.3 V, comes to 0.175 mW of that 0.215 mW gap (a hand calculation
from the fitted parameters); the rest is the idle currents that 9.2 names.
Its ripple read low too (70.3 against 76.8 mV at tt, 55.7 against 77.6 mV
at ss_cold), in part for the same reason; the rest was not traced.
The stacked sink holds 5 uA within 1% from 1 to 9.36 V (4.3), so the
model's constant now matches the benches' load.

12. Level shifter and clock driver layout
=========================================

12.1 How they are drawn
-----------------------

`layout/level_shifter.tcl` (make layout) draws the level shifter as one tile
of 26.3 x 14.9 um from the kit's generators. The input inverter sits on the
tile's axis, and each half holds a 5 V pull-down and its cross-coupled load,
half b (in, outb_h) the mirror image of half a. Every device keeps its
generator's guard ring. Its terminals rise in metal 1 to one metal 2 track
per net above the devices, and the ports leave in metal 3 on the top edge.

`layout/clock_driver.tcl` draws the driver as one row of devices of 435 x
42 um under a channel of 17 tracks, with the three level_shifter tiles placed
as subcells. Phase a's path lies left of the axis and phase b's is its mirror
image. From the axis outwards each path holds its output stage, its two
buffers, its shifter, its request gate and the sensing inverter of the other
phase, which feeds that request gate. The nets of the two paths share tracks
in pairs (request_an and request_bn, and so on), one net on each side of the
axis. The run gate and the header control's shifter and buffer sit at the
left end, the inverted clock and phase b's enable latch at the right end. The
nets that swing to VDD run above the vddl track and the 1.8 V logic below it,
so the clock couples mostly to vddl (34 fF) and by less than 1.1 fF to any
phase or drive track in the extraction (`signoff extract
signoff/pump_core.toml clock_driver`, commit 45d0d62).

The driver's schematic no longer holds its wire loads, which the extraction
now gives. Its fingered devices state the drawn finger count (2 for the
second buffers' PMOS, 14 and 6 for the output PMOS and NMOS) with the junction
areas and perimeters of the drawn 0.29 um stripes. No width or length
changed, and spice/level_shifter.spice is unchanged. signoff extracts the
driver with wire resistance (`parasitics = "rc"`) in both configurations,
the shifter and the core with capacitance alone. The driver's extraction is
flat and holds its three shifters. The comparator and divider, still
schematics, keep the shifter's schematic, because signoff gives a schematic
parent its children's schematics, so the shifter's own extraction is checked
(DRC, LVS, pex) but no bench simulates it yet.

The next table gives where each port is drawn.

.. list-table::
   :header-rows: 1

   * - Block
     - Ports
     - Drawn
   * - level_shifter
     - in, out_h, outb_h, vdd, vddl
     - metal 3, 0.4 um, top edge
   * - level_shifter
     - vss
     - metal 1, the bottom side of the substrate ring
   * - clock_driver
     - pha, phb
     - metal 3, a 2 um bar over the two output straps, top edge left and
       right of the axis
   * - clock_driver
     - vdd
     - metal 3, 3 um, top edge over the axis
   * - clock_driver
     - vddl, pump_clk, run, active, off_h
     - metal 3, 0.4 um, top edge at the left end
   * - clock_driver
     - vss
     - metal 2 rail, 4 um, along the bottom edge

12.2 Output stage current and rails
-----------------------------------

The plan puts the current into the couplers at about 9 mA mean over a 2.5 ns
edge into 7 pF, 15 to 20 mA at its peak at ff_hot and about 1 mA on average.
The output stages are sized so that 20 mA stays within the kit's RMS figure
at 90 C (6.1 mA/um in metal 1 and metal 2, 14.9 mA/um in metal 3,
sky130_fd_sc_hd__nom.tlef), which holds the 1 mA mean more than ten times
within the average figure (2.8 and 6.8 mA/um). The next table lists each
path and the RMS current it may carry.

.. list-table::
   :header-rows: 1

   * - Path
     - Drawn
     - RMS limit (mA)
   * - vdd rail, the vdd track from the pin to the supply straps
     - metal 2, 4 um
     - 24.4
   * - vss rail along the bottom edge, tied to the ring's 1 um metal 1
       through 2714 via1 cuts
     - metal 2, 4 um
     - 24.4
   * - supply straps, each output PMOS's source plate to the vdd rail
     - metal 3, 2 um
     - 29.8
   * - phase straps and pin bar, the output drains to the pin
     - metal 3, 2 um
     - 29.8
   * - source and drain plates over the output devices
     - metal 2 and metal 3, 1.96 um high each
     - 41.2

The kit gives the cuts an average figure only (0.29 mA a via1 cut, 0.48 mA a
via2 cut). Each output PMOS has 48 via1 cuts on its sources, 42 on its drains
and 112 via2 cuts in each plate, and each output NMOS 24 and 18 via1 cuts and
52 via2 cuts in its drain plate. The fewest, 18 cuts, can carry fourteen
times a phase's mean current (0.36 mA at ff_hot, below).

A scratch bench measured the extracted driver between 1.0 and 1.5 us of the
ramp: the pump_ramp deck with the driver on a VDD supply and a vss return of
its own (not committed), run with `signoff sim -j 1` at each corner on a copy
of signoff/pump_core.toml's cells, layout of commit 45d0d62, which later
commits leave unchanged. The next table gives its figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - VDD current, peak (mA)
     - 8.46
     - 7.25
     - 9.21
   * - VDD current, mean (mA)
     - 0.580
     - 0.468
     - 0.721
   * - VDD current, RMS (mA)
     - 1.66
     - 1.41
     - 1.90
   * - vss current, peak (mA)
     - 5.90
     - 5.26
     - 6.10
   * - pha, phb rise, 10 to 90% (ns)
     - 1.733, 1.749
     - 1.558, 1.583
     - 2.020, 2.030
   * - pha, phb fall, 90 to 10% (ns)
     - 0.830, 0.868
     - 0.722, 0.744
     - 1.122, 1.180

The peak is 9.21 mA at ff_hot, half the plan's 20 mA, so the rails carry the
measured peak with a margin of more than two on the RMS figure. The edges of
the two phases agree within 0.03 ns on the rise and 0.06 ns on the fall.

12.3 Substrate ring and taps
----------------------------

Each block is closed by a p+ substrate ring of tap with its p+ implant,
licon, li, mcon and metal 1, outside every well: 0.5 um wide around the tile,
0.6 um around the driver with a 1 um bottom side under the vss rail. Every
NMOS guard ring of the generators is a p+ tap on the substrate and drops in
metal 1 to the ring's bottom side. A 0.5 um tap strip in metal 1 stands
beside every PMOS well of the driver and between the tile's 1.8 V and 5 V
wells. Every n-diffusion thus lies inside its own p+ guard ring, less than
1 um from a contact, and every p-diffusion inside its own n-tap ring, against
the 15 um that rules LU.2 and LU.3 of sky130A.tech allow (Magic's full rules
check both). Every PMOS has a well of its own, and a p+ tap (a strip, an
NMOS guard ring or the block's ring) lies between any two wells, which are
at least 2 um apart (nwell.8), so 1.8 V and 5 V devices never share a well.
Only vss taps the substrate.

Each phase edge pushes about 0.09 pC into the substrate through the driver.
pha carries 21.6 fF of wiring and plate capacitance to vss in the extraction
of commit 45d0d62, and its output NMOS drain adds about 6.4 fF of junction
(4.35 um2 and 31.7 um at the kit's 0.85 fF/um2 and 0.086 fF/um, zero bias),
28 fF at 3.3 V. That is a fifteenth of the core's 1.4 pC (review D6). It
returns through the NMOS guard rings and the ring, whose bottom side alone
has 1278 licon cuts.

12.4 Ramp row and simulation time
---------------------------------

With the driver and its shifters drawn, the ramp row of
signoff/pump_core.toml is judged on extracted blocks alone: 3.084, 4.963 and
2.033 us at tt, ss_cold and ff_hot against its 6.2 us limit (`signoff run -j
2 signoff/pump_core.toml`, SIGNOFF PASS, commit 7955da1). With the driver as
its schematic the row gave 3.106, 4.933 and 2.057 us (CI run of b8c8afb,
section 8), so drawing the driver moved the ramp by at most 1.2%.

Wire resistance makes the driver's extraction much larger. Its netlist holds
112 devices, 878 capacitors and 4343 resistors among 676 nodes. 2688 of the
resistors are on vss and 1167 on vdd, through the tap rings, strips and
guard rings, and 968 are above 1 MOhm. The next table gives the CPU time of
one `signoff sim -j 1` command at tt, extraction included, for three views of
the driver (scratch configurations under build/, layout of commit 0d5b8f2).

.. list-table::
   :header-rows: 1

   * - Bench
     - Driver
     - Figures
     - CPU time
   * - pump_ramp
     - schematic
     - ramp 3.155 us
     - 18 s
   * - pump_ramp
     - extracted, capacitance only
     - ramp 3.083 us
     - 23 s
   * - pump_ramp
     - extracted with resistance, as signed off
     - ramp 3.084 us
     - 83 s
   * - top
     - schematic
     - ripple 76.9 mV, wake-up 3.501 us
     - 7.4 min
   * - top
     - extracted, capacitance only
     - ripple 121.2 mV, wake-up 3.401 us
     - 9.5 min
   * - top
     - extracted with resistance, as signed off
     - ripple 114.3 mV, wake-up 3.401 us
     - 20.1 min

The time goes into the driver's resistor network, which moves the ramp by
0.01%, and mostly into its supply meshes. ngspice alone on the ramp's
netlist (the RC run above, edited by hand under /tmp and not kept) took
55.3 s as extracted, 57.1 s without the 968 resistors above 1 MOhm, 36.2 s
with the driver's vss network merged into one node, 28.4 s with vss, vdd and
vddl merged, and 18.9 s with capacitance alone, each ramp within 0.0004 us
of the others.

With the top bench at 20 minutes a corner, the clean run that the faults
check of demand_boost.toml makes on one thread (`signoff run -j 2
signoff/demand_boost.toml --only faults`, commit 7955da1) had finished the top
bench at its three corners and begun the trip bench when signoff's 60 minute
time-out stopped it, so the check ended in ERROR although both faults failed
their rows (section 12.5).

A whole `signoff run` of demand_boost.toml takes its faults check's clean
figures from its own spec check, so there the faults check reruns only the
faulted rows. Both configurations therefore extracted the driver with its
resistance at commit 5975cee. The design benches of benches/design/design.toml
keep capacitance alone, to halve the time of a whole-macro design run; in the
top bench at tt the two views give the same wake-up (3.401 us) and a ripple
of 121.2 against 114.3 mV (section 12.11).

Review D15 timed 2 us of the tt top deck with ngspice alone on one thread,
about 9,000 points each: 153 s with the driver's resistance, 72 s on
capacitance alone, and 11 s with the sequencer's 28 cells replaced by
sources as well. The sequencer stays at transistor level, because it is in
the regulation loop and its power and leakage are two rows. Since this
landing demand_boost.toml extracts the driver on capacitance alone, and
pump_core.toml keeps its resistance for the ramp row, where it moves the
ramp by 0.01%. The top bench ran once with the resistance at the three
corners, outside CI (`signoff sim -j 1 --corner C ... top` on
build/scratch/demand_boost_rc.toml, a copy of signoff/demand_boost.toml that
adds parasitics = "rc" to the driver, not committed; commit bfd1a7c, three
runs at once beside five driver runs). The next table sets it beside the CI
run of the same commit on capacitance alone (section 14), C first. The run time is that of the ngspice run alone, from its deck's
writing to its log's last line, one thread each.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, C and RC
     - ss_cold, C and RC
     - ff_hot, C and RC
   * - Regulated level, mean (V)
     - 8.945, 8.944
     - 8.955, 8.960
     - 8.962, 8.962
   * - Ripple (mV)
     - 76.8, 76.1
     - 70.6, 62.6
     - 117.4, 117.7
   * - Wake-up (us)
     - 3.701, 3.701
     - 6.201, 6.201
     - 2.400, 2.400
   * - Supply power (mW)
     - 0.473, 0.478
     - 0.398, 0.375
     - 0.449, 0.453
   * - Discharge (us)
     - 0.702, 0.702
     - 0.751, 0.752
     - 0.696, 0.696
   * - Lift drain forward bias (V)
     - 0.495, 0.498
     - 0.535, 0.533
     - 0.408, 0.402
   * - Driver output drain forward bias (V)
     - 0.144, 0.158
     - 0.102, 0.118
     - 0.190, 0.203
   * - ngspice run time (min)
     - 7.9, 11.8
     - 8.3, 11.9
     - 7.0, 11.8

The resistance moves the wake-up by nothing, the level by at most 5 mV and
the ripple at ss_cold by 8 mV, where a burst's step count decides it
(12.11), and costs half as much time again. The CI run on capacitance alone
took 16.9 min on 8 cores (section 14).

12.5 Planted faults
-------------------

Once the driver is drawn, a patch to its schematic reaches no simulation, so
its two circuit faults patch layout/clock_driver.tcl and the schematic alike
and are rebuilt with `make -B layout`. A third fault is a slip in the layout
alone. The next table gives what caught each (faults check of `signoff run -j
2 signoff/pump_core.toml` at commit 7955da1, and of `signoff run -j 2
signoff/demand_boost.toml --only faults` at commit 7955da1).

.. list-table::
   :header-rows: 1

   * - Fault
     - Change
     - Caught by
   * - phase_a_on_vddl
     - phase a's output PMOS with source and well on vddl
     - ramp row: 6.584 us at tt, 9.8995 us (the run's length) at ss_cold,
       3.332 us at ff_hot
   * - phase_buffers_on_vddl
     - both output PMOS with source and well on vddl
     - model_wake row: 999 us at tt, the model never wakes
   * - shifter_outputs_swapped
     - the buffer chains taken from the shifters' outb_h
     - LVS of clock_driver
   * - header_drawn_narrow
     - the core's input header drawn 10 um wide
     - LVS of pump_core

12.6 Tracks drawn before the pins' leads
----------------------------------------

The first level shifter failed LVS with "8 nets in the layout, 7 in the
schematic; in the layout, port vddl lacks 1 pfet_01v8 body" (`signoff
extract signoff/pump_core.toml level_shifter`, working tree after commit
20aa4bb). The script drew each track over the reach of the leads noted so
far, before the pins' metal 3 leads added theirs, so the vddl track ended
short of its pin. The tracks are now drawn after every lead, and the tracks
proc stops with an error where two nets on one track would overlap.

12.7 A generator's width is a finger's
--------------------------------------

Magic's full rules found 330 errors in the first clock driver (working tree
after commit 7f9194b). The second buffers' PMOS was drawn with w 10 and
nf 2, 20 um in all, and reached into the substrate ring, because the kit's
generators take w as the width of one finger. It is now drawn with w 5,
and the device proc takes a finger's width throughout.

12.8 Two rings' contacts side by side
-------------------------------------

In the same run, each shifter tile's ring overlapped the driver's bottom side
with its contact line 0.25 um from the driver's, which broke the licon, mcon
and li spacing rules. The tiles now sit 0.3 um above the driver's ring, their
rings joined to it in metal 1. After the fix of section 12.9 the last 8
errors were li spacing at the driver ring's bottom corners, where a wider tap
painted over the ring's bottom side carried a second contact line 0.2 um from
the first. The ring proc now takes the bottom side's width and stops the
sides at the top and bottom sides, so that no two contact lines meet.

12.9 Generated devices read back from .mag
------------------------------------------

With these fixed, Magic still found metal 1 spacing errors at four places in
every tile inside the driver, none in the tile's own GDS. The driver had read
the tile from its .mag files, and Magic writes a generated device's .mag on a
10 nm grid: the 5 V devices came back 5 nm off (their n-well at 1.680 um
from the centre against 1.685 um in the GDS), so the tile's own wires met
them with a notch. The driver now reads the tile from its GDS, which keeps
every coordinate.

12.10 Clock beside a phase track
--------------------------------

The first track order ran phb beside pump_clk over the whole row, with
12.6 fF between them in the extraction (working tree after commit 0e9b5f2),
a path for phase b's 3.3 V edges onto the sequencer's clock that no bench
would show with an ideal clock source. The nets that swing to VDD now run
above the vddl track, and pump_clk lies next to it (section 12.1).

12.11 Ripple with the driver drawn
----------------------------------

Not traced to its end. The top bench gives a ripple of 114.3, 85.1 and
133.0 mV at tt, ss_cold and ff_hot with the driver extracted, in the clean
run of section 12.4, against 76.8, 77.6 and 113.5 mV in the datasheet's run
of commit 2152095 with the driver's schematic. The next table counts the
half-cycle steps (about 36 mV each) in each burst of the regulation window
at tt, from the runs of section 12.4 and two more with vref moved by 3 mV
(`--at vref_level=1.197` and `1.203`, same commit).

.. list-table::
   :header-rows: 1

   * - Driver
     - vref (V)
     - Bursts of two steps
     - Bursts of three steps
     - Ripple (mV)
   * - schematic
     - 1.200
     - 20
     - 0
     - 76.9
   * - extracted, capacitance only
     - 1.200
     - 12
     - 6
     - 121.2
   * - extracted, capacitance only
     - 1.197
     - 6
     - 10
     - 118.7
   * - extracted, capacitance only
     - 1.203
     - 20
     - 0
     - 75.5
   * - extracted with resistance
     - 1.200
     - 17
     - 2
     - 114.3

Whether a burst lets a third step through depends on where the trip lands in
the clock cycle, and a 3 mV move of vref (about 22 mV at the output, section
5.3) is enough to decide it. The extracted driver's capacitance thus seems to
move the trip across that boundary rather than to slow the loop. The 200 mV
limit holds at every corner, and
the 100 mV stretch row is now missed at tt as well as at ff_hot. The
regulated level at tt is 8.943 V, the wake-up 3.401 us (3.451 us in the
datasheet's run), and the supply power at tt rose from 0.497 to 0.524 mW.

12.12 Crossings of the drawn shifter and driver
----------------------------------------------

The shifter and driver benches ran once at each crossing of section 7.3 on
the extracted blocks (`signoff sim -j 2 benches/design/design.toml BENCH
--corner` with the thirteen crossings, working tree of commit f67e3ac,
whose layouts are those of 5975cee; the driver with capacitance alone, the
core extracted). Every run ended without error, and the next table gives
their figures. A column for the bump on the low phase is removed: it was
taken in a fixed window and was wrong (review D12, below).

.. list-table::
   :header-rows: 1

   * - Corner
     - shifter: delay rise, fall (ns)
     - shifter: VDD leakage (nA)
     - driver: gap (ns)
     - driver: shortest phase pulse (ns)
   * - ss_3v0_hot
     - 1.56, 0.68
     - 0.36
     - 5.77
     - 5.68
   * - ss_3v0_cold_rlow_chigh
     - 1.31, 0.80
     - 0.01
     - 4.88
     - 7.39
   * - ff_3v0_hot
     - 1.25, 0.56
     - 1.70
     - 4.29
     - 7.12
   * - ff_3v6_hot_rhigh_clow
     - 0.95, 0.42
     - 2.02
     - 3.20
     - 8.37
   * - ff_3v6_cold
     - 0.77, 0.48
     - 0.02
     - 2.48
     - 9.58
   * - sf_3v6_1v62_cold
     - 1.01, 0.80
     - 0.02
     - 3.12
     - 9.35
   * - sf_3v6_1v62_hot
     - 1.20, 0.66
     - 4.13
     - 3.76
     - 7.97
   * - sf_3v0_1v98_cold
     - 1.02, 0.52
     - 0.01
     - 4.03
     - 8.06
   * - sf_3v0_1v98_hot
     - 1.23, 0.47
     - 3.49
     - 4.81
     - 6.48
   * - fs_3v6_1v62_cold
     - 1.12, 0.75
     - 0.01
     - 3.16
     - 9.12
   * - fs_3v6_1v62_hot
     - 1.31, 0.65
     - 0.22
     - 3.86
     - 7.69
   * - fs_3v0_1v98_cold
     - 1.03, 0.48
     - 0.01
     - 3.93
     - 7.97
   * - fs_3v0_1v98_hot
     - 1.25, 0.43
     - 0.19
     - 4.78
     - 6.31

Against the schematic figures of section 7.3 the shifter is 0.2 to 0.5 ns
slower on its rise and the non-overlap gap 0.9 to 2.0 ns wider, from the
wiring that extraction adds.

This section first gave a bump on the low phase of 0.36 to 0.55 V at the hot
crossings and 0.01 to 0.17 V cold, and put it down to the output NMOS's drain
wiring. Both were wrong (review D12). The bench took the maximum in a fixed
15 ns window after the clock edge, so the figure followed the non-overlap
gap: where the gap was wide, the other phase's rising edge fell inside the
window, and the table sorted by gap, not by temperature. The driver bench now
takes each phase's highest level from its own 10% fall to its next 10% rise
over every cycle, and its lowest and highest levels over the whole run
(scripts/post_driver.tcl). The next table gives that driver (30/0.5 output
NMOS) rerun with it at the three corners and the thirteen crossings, drawn
and as its schematic, in a working tree of commit bfd1a7c holding
spice/clock_driver.spice and layout/clock_driver.tcl of commit 30c4a86
(`signoff sim benches/design/design.toml driver`, with and without
--schematic, core extracted). Each voltage pair is the lowest level of either
phase below ground over the run, then the highest level of either phase
while low; the last column is the schematic's gap and shortest phase pulse,
which have no wire loads (the drawn gap and pulse agree with the table above
within 0.01 ns).

.. list-table::
   :header-rows: 1

   * - Corner
     - drawn: below ground, high while low (V)
     - schematic: below ground, high while low (V)
     - schematic: gap, shortest pulse (ns)
   * - tt
     - 0.387, 0.406
     - 0.472, 0.507
     - 1.30, 10.15
   * - ss_cold
     - 0.300, 0.318
     - 0.376, 0.391
     - 1.83, 9.97
   * - ff_hot
     - 0.475, 0.552
     - 0.589, 0.706
     - 0.96, 10.00
   * - ss_3v0_hot
     - 0.373, 0.401
     - 0.460, 0.492
     - 1.93, 8.83
   * - ss_3v0_cold_rlow_chigh
     - 0.331, 0.379
     - 0.404, 0.472
     - 1.74, 9.82
   * - ff_3v0_hot
     - 0.376, 0.408
     - 0.461, 0.531
     - 1.39, 9.54
   * - ff_3v6_hot_rhigh_clow
     - 0.443, 0.496
     - 0.547, 0.644
     - 1.08, 10.19
   * - ff_3v6_cold
     - 0.406, 0.442
     - 0.495, 0.552
     - 0.85, 10.91
   * - sf_3v6_1v62_cold
     - 0.394, 0.412
     - 0.476, 0.513
     - 1.14, 10.76
   * - sf_3v6_1v62_hot
     - 0.462, 0.472
     - 0.573, 0.611
     - 1.32, 9.91
   * - sf_3v0_1v98_cold
     - 0.322, 0.329
     - 0.371, 0.414
     - 1.46, 10.21
   * - sf_3v0_1v98_hot
     - 0.372, 0.375
     - 0.458, 0.476
     - 1.64, 9.27
   * - fs_3v6_1v62_cold
     - 0.408, 0.463
     - 0.502, 0.577
     - 1.11, 10.62
   * - fs_3v6_1v62_hot
     - 0.461, 0.550
     - 0.577, 0.695
     - 1.23, 9.71
   * - fs_3v0_1v98_cold
     - 0.327, 0.377
     - 0.398, 0.464
     - 1.36, 10.18
   * - fs_3v0_1v98_hot
     - 0.377, 0.442
     - 0.469, 0.561
     - 1.48, 9.18

The kick grows with VDD and mostly with temperature: 0.32 to 0.55 V up and
0.30 to 0.48 V down drawn, 0.39 to 0.71 V up and 0.37 to 0.59 V down as the
schematic. The schematic's edges are the faster (fall 0.87 against 0.95 ns
at tt), which may explain its larger kick; the two were not separated by a
run. Each edge of one
phase drives the pump's current through the couplers and the stage
capacitance into the other phase, and its output NMOS (30/0.5, about 85 ohm
against 5.6 to 6.2 mA peaks in the driver's vss, review D13) is what holds
it. Below ground, that NMOS's drain is forward-biased into the substrate on
every edge. Section 12.13 gives the repair.

12.13 Phases held above ground (review D13)
-------------------------------------------

Each edge of one phase drives the pump's current through the couplers into
the other phase, which its output NMOS holds low. With a 30/0.5 device
(about 85 ohm against 5.6 to 6.2 mA peaks in the driver's vss) the held
phase fell 0.30 to 0.48 V below ground on the drawn driver (12.12), and the
NMOS's drain, 4.35 um2 of n+ in the substrate beside the VDD wells, was
forward-biased on every edge at 20 MHz. No bench printed it.

The driver now holds each output drain within 0.3 V of forward bias.

- The output NMOS is 84/0.5, 14 fingers of 6 um (spice/clock_driver.spice),
  about a third of the resistance. The second buffer's PMOS is 3/0.5
  (10/0.5 before), so the wider gate turns on slowly and the phase's fall
  stays near 1.1 ns at ff_hot, and its NMOS is 7/0.5 (5/0.5) so that the
  phase's rise keeps its pace with the larger gate load.
- Each output NMOS lies in an n-tap ring on vdd, 1.2 um of n-well 1 um
  outside its substrate guard ring (layout/clock_driver.tcl, proc nring in
  layout/paint.tcl), which collects what its drain still injects.
- The driver grew from 435.1 x 42.1 um to 453.2 x 44.4 um (18,319 to
  20,122 um2, bounding boxes of the two GDS files), and `make drc lvs`
  signed it off clean at commit c761895.
- The driver bench prints each phase's lowest and highest level over the run
  and its highest level while low, each with its time, and the top and
  toggle benches' junction report adds both output NMOS drains below vss and
  both output PMOS drains above vdd, by name (benches/junctions.inc, class
  driver).

The next table gives the driver bench at the three corners and the thirteen
crossings (`signoff sim benches/design/design.toml driver`, with and without
--schematic, commit bfd1a7c, core extracted, driver on capacitance alone).
Each voltage pair is the lowest level of either phase below ground, then the
highest level of either phase while low. The supply charge is VDD's charge a
cycle, over four cycles from 699.5 ns, for the drawn driver before (rerun of
12.12) and after.

.. list-table::
   :header-rows: 1

   * - Corner
     - drawn: below ground, high while low (V)
     - schematic: below ground, high while low (V)
     - gap, drawn and schematic (ns)
     - supply charge, before and after (pC)
   * - tt
     - 0.143, 0.165
     - 0.164, 0.195
     - 3.91, 1.56
     - 30.5, 34.2
   * - ss_cold
     - 0.104, 0.126
     - 0.119, 0.150
     - 4.89, 1.93
     - 24.3, 26.0
   * - ff_hot
     - 0.191, 0.227
     - 0.222, 0.269
     - 3.35, 1.35
     - 37.2, 43.9
   * - ss_3v0_hot
     - 0.140, 0.161
     - 0.165, 0.183
     - 5.98, 2.36
     - 27.5, 30.6
   * - ss_3v0_cold_rlow_chigh
     - 0.121, 0.149
     - 0.136, 0.174
     - 4.89, 1.92
     - 28.9, 30.6
   * - ff_3v0_hot
     - 0.142, 0.169
     - 0.167, 0.195
     - 4.51, 1.79
     - 28.3, 32.6
   * - ff_3v6_hot_rhigh_clow
     - 0.166, 0.188
     - 0.192, 0.242
     - 3.38, 1.38
     - 31.4, 38.3
   * - ff_3v6_cold
     - 0.154, 0.168
     - 0.175, 0.202
     - 2.58, 1.04
     - 33.4, 38.5
   * - sf_3v6_1v62_cold
     - 0.146, 0.161
     - 0.168, 0.191
     - 3.17, 1.30
     - 33.2, 37.7
   * - sf_3v6_1v62_hot
     - 0.172, 0.198
     - 0.203, 0.228
     - 3.93, 1.60
     - 33.9, 40.3
   * - sf_3v0_1v98_cold
     - 0.108, 0.127
     - 0.126, 0.156
     - 4.01, 1.57
     - 27.0, 29.4
   * - sf_3v0_1v98_hot
     - 0.135, 0.151
     - 0.159, 0.177
     - 4.96, 1.95
     - 27.7, 31.7
   * - fs_3v6_1v62_cold
     - 0.158, 0.178
     - 0.178, 0.210
     - 3.27, 1.33
     - 33.0, 37.1
   * - fs_3v6_1v62_hot
     - 0.183, 0.228
     - 0.213, 0.257
     - 4.14, 1.68
     - 34.0, 39.8
   * - fs_3v0_1v98_cold
     - 0.120, 0.150
     - 0.137, 0.175
     - 3.98, 1.57
     - 26.9, 28.8
   * - fs_3v0_1v98_hot
     - 0.147, 0.177
     - 0.172, 0.206
     - 5.09, 1.99
     - 28.1, 31.5

Below ground the worst is 0.191 V drawn and 0.222 V as the schematic, both
at ff_hot, against 0.475 and 0.589 V before; above vdd the phases stay
within 0.020 V drawn and 0.023 V as the schematic. The high level while low,
which the request gates ride through (1.3), fell from 0.32 to 0.55 V to 0.13
to 0.23 V drawn. The gap widened by at most 0.31 ns (4.78 to 5.09 ns at
fs_3v0_1v98_hot).

The supply charge a cycle rose by 12% at tt (30.5 to 34.2 pC), 7% at
ss_cold and 18% at ff_hot (37.2 to 43.9 pC). The two wider output gates
take about 0.5 pC of it at 3.3 V (54 um of extra width each at 0.5 um, and
3.0 fF/um2 from the kit's 11.6 nm oxide; arithmetic, not simulated). The
rest is likely current through both output devices while the slower second
stage turns them over; the shares were not separated by a run.
The macro's supply power in the top bench is in section 14.

The top bench's junction report, through the whole macro, puts the
driver's output drains at 0.144, 0.102 and 0.190 V forward at tt, ss_cold
and ff_hot in the CI run of commit bfd1a7c (driver on capacitance alone),
and at 0.158, 0.118 and 0.203 V with the driver's wire resistance (12.4).

The toggle bench includes the same junction report, but its first run after
the change failed at every corner: ngspice could not read v(xdut.pha),
because the deck saved only the core's nodes. It now saves the phases and
off_h, and gives the driver's drains 0.144, 0.102 and 0.190 V forward at tt,
ss_cold and ff_hot (working tree of commit bfd1a7c with that fix), the top
bench's figures within 0.001 V.

Section 12.2's current table and via counts are for the 30/0.5 output NMOS
(layout of commit 45d0d62). The 84/0.5 device has seven drain stripes
against three, of 6 um against 5, built the same way, so more cuts on each
plate; they were not recounted.

13. Figures against the previous landing
========================================

The README of commit 30c4a86 took its table from the CI run of commit
5975cee (`.ci/run` on a clean clone, every drawn block extracted, the
driver with its wire resistance, the stacked sink, the comparator of 3.7).
Against the table in
the README of commit 7ef7985 (core extracted, other blocks schematics, the
5 V mirror as sink) the level, the extremes and their 3-sigma goals, the
discharge, the device voltage and the power-down current moved by at most
0.9%, the wake-up at tt by 7.2% and at ff_hot by 2.1%, and the ripple at tt
and ff_hot by 3.5% at most. The core's ramp at tt and ff_hot moved by 6.5%
and 2.5%, and the model's wake-up, which follows the transistors, by 5.7%.
Five figures moved by more than 10%.

- Wake-up at ss_cold, 5.451 to 6.251 us (+14.7%), and the core's ramp at
  ss_cold, 4.933 to 5.586 us (+13.2%). Drawing the driver alone moved the
  ramp by 1.2% (12.4: 4.963 us on the core of commit 20aa4bb), and the
  stacked sink alone made it faster (4.3). The rest comes with the core of
  commit 86f7c5c, which adds two loads. Each 10 x 10 um bootstrap capacitor
  (2.10) is charged from its lift node in every half-cycle in which the pull
  device holds the gate, about 200 fF on a pump node against its 1.5 pF
  coupler, and the substrate ring's metal under the couplers adds 28 and
  33 fF to pha and phb (2.9). How much each one adds was not measured. The
  wake-up stays
  inside the 10 us limit and the architecture's 6.5 us worst-case target, and
  the ramp inside its 6.2 us.
- Supply power at tt, 0.497 to 0.396 mW (-20.3%). The sink takes 5.02 uA
  while regulating, against about 13.1 uA for the mirror, and 8.1 uA less
  output current at the fitted 6.55 of VDD current per output current is
  0.175 mW less at 3.3 V (11.2). The extracted driver's switching power and
  the bootstrap capacitors give part of it back (0.497 to 0.524 mW with the
  driver drawn, 12.11).
- Trip sigma at tt, 26.1 to 21.3 mV (-18.5%). The comparator of 3.7 changes
  the netlist and with it the mismatch draws of the 30 samples. A sigma of 30
  samples spreads by about 13% (one over the square root of 58), and 100
  samples gave 27.1 mV on the present comparator and 26.0 mV on the previous
  one (a scratch configuration of 3.7, not committed).
- Ripple at ss_cold, 77.6 to 69.3 mV (-10.6%). The limit cycle moves between
  two and three half-cycle steps a burst with small changes (5.3, 12.11), and
  the lighter sink lowers the droop between bursts. It was not traced
  further.

The top bench's CPU time a corner, read from its run folder in the same CI
run (one ngspice thread each, eight runs sharing the eight cores), was
17.6 min at tt, 19.2 min at ss_cold and 14.8 min at ff_hot, against 9.0,
8.8 and 6.2 min with the core alone extracted (review R10). The driver's
resistor network takes most of the difference (12.4). The whole CI run took 31.6 min against
the 30 minutes it aims at, of which the spec check of demand_boost took
19.6 min and its faults check 6.3 min.


14. Figures against commit 30c4a86
==================================

The README's table now comes from the CI run of commit bfd1a7c (`.ci/run` on
a clean clone with an empty HOME, 2026-12-25, 16.9 min on 8 cores, 167
passed, 0 failed, SIGNOFF PASS for both configurations): the driver of
12.13, extracted on capacitance alone in demand_boost.toml (12.4), and the
core with its lift n-wells on the lift nodes and the 10 x 10 um bootstrap
(2.10). Against the table in the README of commit 30c4a86 (CI run of commit
5975cee) the level, the extremes and their 3-sigma goals, the trip, the
wake-up at tt and ff_hot, the discharge, the device voltage, the sink, the
power-down current, the model's wake-up and the core's ramp moved by at most
0.2%. The ripple moved from 76.3, 69.3 and 117.5 mV to 76.8, 70.6 and
117.4 mV, the lift drain from 0.499, 0.503 and 0.411 V to 0.495, 0.535 and
0.408 V at tt, ss_cold and ff_hot, and the wake-up at ss_cold from 6.251 to
6.201 us (5.451 us in the run of commit 2152095, before the bootstrap of
2.10). One row moved by more than 10%.

- Supply power at tt, 0.396 to 0.473 mW (+19.5%). Between the two commits
  the circuit differs in the driver alone (spice/pump_stage.spice changed
  in its comments only), and the top bench with the driver's resistance
  gives 0.478 mW on commit bfd1a7c (12.4), so the change of view accounts
  for at most 0.005 mW. The driver's VDD charge a cycle rose by 3.7 pC at
  tt (12.13), 0.245 mW at 20 MHz and 3.3 V while the pump runs, and the
  0.077 mW matches it if the pump runs about a third of the regulation
  window. That share was not measured, since the top bench does not write
  the phases. The row's limit is 1 mW.

The driver's output drains, a new printed row, are 0.144, 0.102 and 0.190 V
forward at tt, ss_cold and ff_hot. The lift row stays open in
signoff/pending with the figures above (2.10).

The top bench's ngspice run took 7.9, 8.3 and 7.0 min at tt, ss_cold and
ff_hot in that run, against 17.6, 19.2 and 14.8 min with the driver's
resistance in the CI run of commit 5975cee, each from its deck's writing to
its log's last line, one thread each, with signoff running the runs of each
check side by side on the eight cores. The spec check of demand_boost took
8.4 min and its faults check 2.8 min (19.6 and 6.3 min before), and
pump_core's spec and faults checks 2.1 and 3.2 min. The whole CI run took
16.9 min against the 20 minutes it aims at.

15. Regulation loop and the stretch ripple
==========================================

15.1 The worst trip phase (review D17)
--------------------------------------

In regulation vout falls by the load (5 uA of sink and 5 uA of divider into
50 pF, about 0.2 mV/ns) until the comparator falls, and the sequencer then
restarts the pump, whose half-cycles add one step each (51 to 56 mV at
ff_hot) until the comparator rises and clears run. A burst ends at its first
step only if that step lands far enough past the rising trip for the
comparator to decide within the next half-cycle. The lowest level of a burst
lies below the rising trip by the hysteresis at vout, the falling
decision's lag and the droop over the restart. The first step therefore
ends the burst in every trip phase if it is larger than the sum of those
three and the overdrive that the comparator needs within a half-cycle. The
ripple is then one step plus the spread of the bursts' lowest levels, and
no trip phase gives two steps.

The first cut missed this condition at ff_hot: 25 mV of hysteresis at vout,
8 mV of falling lag, 21 mV of droop over a restart of two rising clock edges
and up to 20 mV of overdrive, 74 mV against a 55 mV step. About half of its
bursts took two steps, and the ripple was 117.4 mV (CI run of commit
bfd1a7c) and up to 133.95 mV with vref 3 mV low (5.3). The fix cuts each
term: a comparator about twice as fast with less hysteresis (15.2) and a
restart half a cycle shorter (15.3). From the schematic's bench figures at
ff_hot the sum is now at most about 52 mV: 12.7 mV of hysteresis, about
4 mV of falling lag, 5 to 15 mV over the restart and 5 mV more where a
burst loses its first half-cycle, and about 15 mV of overdrive for a
decision within 17 ns. Those delays are taken from steps that start 20 mV
below the trip at fb, which overstates the loop's case, where fb sits a few
mV below it. The runs of 15.3 and 15.4 are the check.

15.2 Comparator
---------------

The tail is three times as wide (36/2 um, 13.5 uA at tt), and the diode
loads (1/2 um), output devices (2/2 um) and mirror (1.6/2 um) are shorter.
The hysteresis device (0.5/5 um) gives 1.5 to 1.7 mV at fb, 11 to 13 mV at
vout. A first try with a 2/1 um mirror was as fast but put out_h's balance
point above the first inverter's threshold, an offset of -3.4 mV at tt and
-6.9 mV at ff_hot. A mirror with the first cut's overdrive (1.6/2 um at three
times the current) brings it within 0.8 mV. Loads and output devices of four
times the area (2/4 and 4/4 um), tried against the trip sigma, doubled every
delay (47 ns at 1 mV and 23.5 ns at 5 mV at tt) and were dropped.

The next table gives the comparator's figures on its schematic at commit
6f8e3fb (`signoff sim -j 3 --corner tt,ss_cold,ff_hot
benches/design/design.toml cmp_delay`, and cmp_noise alike) beside the
first cut's (same bench at commit a0e83aa, which stepped 1, 3, 8 and 10 mV).
The delays run from a step's midpoint, 20 mV below the rising threshold, to
cmp_out at half of vddl. The active current is VDD's, 8 to 10 mV below vref.

.. list-table::
   :header-rows: 1

   * - Corner
     - Delay at 1, 2, 5, 10 mV (ns)
     - First cut at 1, 3, 8, 10 mV (ns)
     - Offset (mV)
     - Hysteresis (mV)
     - Noise at fb (uV rms)
     - Active (uA)
     - First cut active (uA)
   * - tt
     - 25.5, 19.2, 13.0, 9.5
     - 34.5, 23.5, 16.0, 14.5
     - 0.16
     - 1.53
     - 150
     - 42.3
     - 19.5
   * - ss_cold
     - 29.6, 22.0, 14.5, 10.1
     - 39.6, 26.9, 18.5, 17.0
     - 0.76
     - 1.57
     - 135
     - 30.7
     - 11.0
   * - ff_hot
     - 22.0, 17.1, 12.0, 9.0
     - 45.0, 29.0, 19.0, 17.5
     - -0.50
     - 1.70
     - 179
     - 58.4
     - 24.5

The noise is bench cmp_noise's estimate (3.7). The hysteresis is 9.5 to
11.6 times the noise at the three corners, and 9.2 times at
sf_3v6_1v62_hot (1.64 mV against 179 uV), against 13.8 at least with the
first cut, which had 2.7 to 3.1 mV. A limit cycle that sees the noise cross
a 9-sigma hysteresis is not expected, and a crossing would only move one
burst, because run rises only at a clock edge. Bench cmp_noise reads the share
of named schematic devices, so since the comparator is drawn it runs with
`--schematic` only. On the extraction it stops with an error at every
corner (commit e2b8cc0), so the drawn comparator has no noise figure of
its own.

15.3 Restart
------------

run_armed now takes the falling clock edge and run the next rising one, so
the pump restarts 25 to 75 ns after cmp_out falls, against 50 to 100 ns with
two rising edges (10.1). run_armed alone can see its clear's release inside
its recovery window, and it has half a cycle to resolve before run samples
it. The sequencer bench passes with it (`signoff sim signoff/demand_boost.toml
logic`, commit 6f8e3fb). A burst that starts on the phase that ended the
last one delivers nothing in that half-cycle, because that branch's last
node has not been refilled, so its step comes a half-cycle later. In a
scratch copy of the top deck at ff_hot that saves the loop's nodes (not
committed, commit 6f8e3fb, 6 to 12 us, core and driver extracted,
comparator and divider schematics), the restart took 26 to 75 ns and 10
of 20 bursts lost their first half-cycle this way. Every burst ended at its
first delivered step.

15.4 Ripple on the drawn macro
------------------------------

The next table gives the top bench's ripple, level and extremes with the
comparator of commit 6f8e3fb as its schematic (the divider's schematic of
that commit too), and with every analog block extracted at commit cf78c04
(`signoff sim -j 5 --corner tt,ss_cold,ff_hot signoff/demand_boost.toml
top`, and `--corner ff_hot --at vref_level=1.197,1.203` for the other trip
phases, 5.3).

.. list-table::
   :header-rows: 1

   * - Run
     - Schematic comparator and divider: ripple (mV); lowest, highest (V)
     - Every block extracted: ripple (mV); lowest, highest (V)
   * - tt
     - 69.5; 8.929, 8.999
     - 63.2; 8.934, 8.997
   * - ss_cold
     - 40.3; 8.941, 8.981
     - 40.1; 8.939, 8.979
   * - ff_hot
     - 67.7; 8.923, 8.991
     - 62.7; 8.919, 8.982
   * - ff_hot, vref 1.197 V
     - 68.9; 8.901, 8.970
     - 69.6; 8.893, 8.962
   * - ff_hot, vref 1.203 V
     - 67.2; 8.946, 9.013
     - 62.8; 8.938, 9.001

The ripple is within the 100 mV stretch row in every run, against 117.4 mV
at ff_hot and 133.95 mV with vref 3 mV low before. The wake-up is unchanged
(3.700, 6.201 and 2.400 us at tt, ss_cold and ff_hot on both views), since
the comparator only acts at the first trip. The crossings are in 7.1.

15.5 The drawn comparator's delay, three attempts
-------------------------------------------------

The comparator's own row (signoff/comparator.toml) asks for a decision
within 20 ns of a 5 mV step at fb, so that a pump step landing that far past
the trip is seen inside the half-cycle that follows it. The drawn
comparator takes 21.06, 15.75 and 20.69 ns at tt, ss_cold and ff_hot
(extracted, commit fcc7ebc) against 12.0, 13.5 and 11.5 ns on its schematic,
because its wiring adds 4.2 fF to out_h, 18 and 22 fF to node_a and node_b
and 12 fF to outb_h (3.9). The row stays open in signoff/pending. The loop
itself does not need the 20 ns: with every block extracted the ripple holds
in every trip phase (15.4) and at every crossing (7.1).

Three attempts were made, the last two on a scratch copy of the extracted netlist
of commit cf78c04 run as a schematic on bench cmp_delay (`signoff sim
--schematic` with a scratch configuration, build/scratch, not committed).

1. The output stage drawn as a column across the row, with out_h on one
   stripe of the out and mirror rows (3.9): 49 ns at tt with every net on a
   channel track, 21.1 ns after.
2. A tail 1.5 times as wide (27 um a side): 17.1 and 16.1 ns at tt and
   ff_hot, but the hysteresis fell to 0.77 mV at tt and the falling
   threshold at ss_cold was not found. With the hysteresis current raised
   alike (0.5/3.3 um) the loads ran out of headroom at ss_cold, an offset of
   7.8 mV, and the falling threshold at tt was not found.
3. The hysteresis current steered between node_a and node_b, not dumped to
   vss, so that its node no longer slews, with the tail 1.5 times as wide:
   15.6 to 16.7 ns at the three corners and sf_3v6_1v62_hot, hysteresis
   1.05 to 1.27 mV (0.5/7 um source), but an offset of 8.1 to 8.6 mV at
   ss_cold. The steering alone, at the present tail, gave 20.0 to 20.9 ns
   and 0.55 mV of hysteresis at ss_cold.

A fourth run widened the loads, output devices and mirror 1.5 times with
the tail (0.75, 1.5 and 1.2 um fingers) and kept the steering (0.5/7 um
source): 17.6, 19.4 and 16.5 ns at tt, ss_cold and ff_hot and 18.0 ns at
sf_3v6_1v62_hot, hysteresis 0.92 to 1.54 mV, offsets within 1.7 mV, and
58.5 uA at tt against 38.0 uA. That is on the present wiring, which wider
rows would lengthen, and it leaves 0.6 ns at ss_cold, so it was not drawn.

Taking 70% of outb_h's wiring off in the same way gave 19.1 and 18.7 ns at
tt and ff_hot, but -0.64 mV of hysteresis at ss_cold. A faster drawn
comparator needs wider loads and output devices for the larger tail, and a
compact placement of the pair, loads and output stage; neither is drawn.

The junction report of the top and toggle benches (benches/junctions.inc)
still covers the pump core and the clock driver's output drains only. The
drawn comparator's and divider's drains in the substrate and PMOS drains
over their n-wells are not printed yet, and signoff/pending lists them.

The drawn hysteresis is 1.32, 0.55 and 1.13 mV at tt, ss_cold and ff_hot
(commit fcc7ebc) against 1.50, 1.55 and 1.58 mV on the schematic. At
ss_cold it is four times the noise estimate of the schematic (135 uV), and
the hysteresis at ss_cold moves with the wiring of outb_h and of the
hysteresis node (3.9), which was not explained. The top bench at ss_cold,
every block extracted, regulates with 40.1 mV of ripple.

16. Figures against commit a0e83aa
==================================

The README's table now comes from the CI run of commit 50b1150 (`.ci/run`
on a clean clone with an empty HOME, 2026-12-26, 20.4 min on 8 cores, 169
passed, 0 failed, SIGNOFF PASS for demand_boost, divider and pump_core,
SIGNOFF OPEN for comparator with its delay row pending), with every analog
block extracted. Against the table in the README of commit a0e83aa (CI run
of commit bfd1a7c) the level, the extremes and their 3-sigma goals, the
wake-up, the power, the discharge, the device voltage, the sink, the
power-down current, the junction rows, the model's wake-up and the core's
ramp moved by at most 1%, and the flow's hold slack by 4.3% (0.1545 to
0.1479 ns). Two figures moved by more than 10%.

- Ripple, 76.8, 70.6 and 117.4 mV to 63.2, 40.1 and 62.7 mV at tt, ss_cold
  and ff_hot. Before, a burst often took two pump steps; now every burst
  ends at its first delivered step (15.1 to 15.4). The ss_cold figure fell
  the most because its smaller steps had mostly come in pairs.
- Trip sigma, 21.3 to 31.8 mV at tt (30 samples each). The trip bench gave
  25.7 mV on the schematics of commit 6f8e3fb, whose comparator has the
  shorter loads of 15.2, and 34.9 mV with the divider drawn and the
  comparator still a schematic (working tree after commit 55f9e86, `signoff
  sim -j 3 --corner tt signoff/demand_boost.toml trip`). At the crossings it
  is 30.3 to 33.4 mV (7.1). A sigma from 30 samples is uncertain by about
  13%, so the split between the comparator and the drawn string was not
  resolved (3.8 gives the divider's own spread, 9.5 mV). The 3-sigma window
  of the trip is 8.864 to 9.054 V against 8.64 to 9.36 V, and that of the
  output 8.824 to 9.093 V.

The supply power at tt is 0.475 mW against 0.473 mW, although the
comparator draws about 20 uA more while active (15.2): the top bench with
the comparator and divider as schematics of commit 6f8e3fb gave 0.544 mW
(15.4), and the drawn comparator's current at tt is 38.0 uA against 42.3 uA
on its schematic (3.9). The rest of the difference between the two views was
not traced.

The top bench's ngspice run took 9.9, 10.1 and 9.2 min at tt, ss_cold and
ff_hot in that run (7.9, 8.3 and 7.0 min with the comparator and divider as
schematics), each from its deck's writing to its log's last line. The spec
check of demand_boost took 10.2 min and its faults check 3.7 min, and the
whole CI run 20.4 min against the 30 minutes it aims at.

`make datasheet` in the CI clone of commit 50b1150, run with an empty HOME,
made every run and then stopped in its plot step: gnuplot's pngcairo
terminal crashed with a segmentation fault on the first plot, and does so on
any plot where HOME is empty (a one-line plot of sin(x) too), but not with
HOME=/tmp. The recipe's last two commands (scripts/plots.tcl and
scripts/datasheet.tcl) were then run by hand in that clone with the same
label and HOME=/tmp, from the runs the recipe had made. The Makefile now
gives the plot step HOME=/tmp where HOME is empty.
