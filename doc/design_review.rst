=========================================
demand-boost design review
=========================================

1. Scope
========

The plan was reviewed against the specification before design work by
reviewers who had no part in it, working by reading and arithmetic with the
kit's model files. A second review added two cases (S1 and S2), a review
of the first whole circuit (commit becf3a7) five more (D1 to D5), a review of
the drawn core and the model six more (D6 to D11), a review of the plan
for the drawn blocks five more (P1 to P5), and a review of the landing with
the drawn driver and the repaired core (commit 5975cee) six more (D12 to
D17), and a session's finding on supply order one more (D18). Each finding
is listed with its failing case, its severity, the fix in the design and the
test or run that covers it. The last column says whether that test or run has
been made and where its result stands.

2. Findings
===========

The table below holds every finding.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - R1
     - Disabled at ff_hot with vout discharged, the pass devices' body
       junctions form a chain of forward diodes from VDD into vout.
     - Blocks powerdown_current
     - pfet_g5v0d10v5 input header from VDD to stage 1, off while disabled
       (off_h).
     - Run. Bench idle (schematic): 0.488 uA at ff_hot (VDD 0.026, vddl 0.463)
       and 0.146 uA at tt (VDD 0.003, vddl 0.143), clk running. Design bench
       pump_leak at ff_hot, phases low, vout held at 0 V and at 2 V: 0.00045 uA
       from VDD.
   * - R2
     - A free-running clk keeps the sequencer's flops switching while
       disabled (5 to 7 uA).
     - Blocks powerdown_current
     - One latch-based clock gate on en at the sequencer's root, every flop
       reset asynchronously while en is low.
     - Run. Bench idle as for R1, clk running through the 4 us disabled
       window. The sequencer bench (tb/sequencer_tb.sv, row logic_bench)
       checks at every step that the gated flop clock and pump_clk do not
       rise while en is low, on the RTL and on the synthesised netlist:
       0 failures in the sign-off run of make datasheet on a clean clone
       of commit 2152095.
   * - R3
     - A p-well tied to the conducting source forward-biases in the blocking
       half-cycle and hands the stage's charge back.
     - Blocks regulates, wake
     - Pass-device p-well and deep n-well on the stage input (the lower node
       while blocking); output-switch wells on the stage-4 node.
     - Run. Design bench pump through the clock driver, loaded to stay at or
       below 10 V, read after 1.5 us of settled load: junctions to the
       substrate, PMOS drains and pull drains forward at most 0.20 V (tt),
       0.21 V (ff_hot), 0.29 V (ss_cold). Pass p-well-to-drain junctions
       conduct toward the output by 0.87 to 1.02 V in parallel with the
       channel, with their deep n-well on the same node, so nothing reaches
       the substrate (design notes 2.5). That bench did not see start-up:
       the lift drains reach 0.62 V there, see D7.
   * - R4
     - Divider compensation written inverted passes fast steps to fb at 0.87
       instead of 0.133 and trips about 0.4 V early.
     - Blocks regulates, vout_low
     - R_top C_top = R_bot C_bot, every fb capacitance counted in C_bot.
     - Run. Bench trip (schematic), slow ramp against staircase: 8.958 and
       8.963 V at tt, 8.957 and 8.962 V at ff_hot, 8.968 and 8.963 V at
       ss_cold, within 5 mV. Every one of 30 mismatch samples at tt is also
       5.0 mV apart.
   * - R5
     - Ripple at ff_hot of 240 to 280 mV with 2 pF couplers and a
       clock-gate latency of two half-cycles.
     - Blocks ripple, vout_high_3sigma
     - 1.5 pF couplers; run clears asynchronously on the comparator's rising
       output and sets only at a clock edge; trip at 8.96 V.
     - Run. Bench top at ff_hot (schematic): ripple 113.9 mV. Four runs with
       en delayed by 0, 12.5, 25 and 37.5 ns gave 113.9 to 114.0 mV, but the
       sequencer starts the pump at the same clk edge in all four, so these
       runs do not move the trip to the other phase. Comparator delay at 10 mV
       of overdrive is 17.3 ns (ff_hot) and 17.0 ns (ss_cold), and at 1, 3 and
       8 mV it is 44.0, 28.8 and 19.0 ns (ff_hot) and 38.9, 26.6 and 18.5 ns
       (ss_cold). At the hot 3.0 V crossings it is 22.0 to 22.5 ns, over the
       20 ns target.
   * - R6
     - Power-up with en high leaves the sequencer's flops at random, so ready
       can rise at once.
     - Blocks use
     - en low for 3 clk cycles after both supplies are up (operating
       condition); ready only on a rising synchronised cmp_out after
       blanking.
     - Run outside CI, design bench powerup at tt (schematic): vddl up at
       1 us, VDD ramped from 5 to 6 us, en low until 8 us. ready stayed below
       0.28 V and vout below 0.2 mV before en. Wake-up after en was 3.45 us.
       Bench logic (Icarus, RTL and synthesised netlist, flops starting
       unknown, en low for 3 clk cycles): no unknown output.
   * - R7
     - MIMs and wells beyond their ratings: divider top capacitor 8.1 V,
       stage couplers up to 7.3 V, node 4 near the well breakdown open
       circuit.
     - Margin, reliability
     - Series MIM pairs in stages 2 to 4, divider compensation split along
       its taps, the pump never runs open circuit.
     - Run. stress_pct of bench top (schematic): 93.2% at tt, 94.0% at
       ss_cold, 92.0% at ff_hot. The worst is the stage-4 deep n-well to the
       substrate (9.87 V against 10.5 V). The largest MIM voltage is 4.02 V.
   * - R8
     - A discharge of 4.5 to 5 us is not seen inside the top bench's run.
     - Minor
     - en high at 0.1 us, low at 15.1 us (4.9 us of reach); a failing
       tdis_us is printed when there is no crossing.
     - Run. tests/measure.test: a waveform crossing 3.6 V 4.7 us after
       disable gives 4.70 us, and one that never crosses prints 999.
   * - R9
     - A model of Voc, Rout and the load alone wakes 13 to 17% early.
     - Blocks model_wake_error_pct
     - The model carries the pump's internal charge, fitted from a
       pump-through-driver transient.
     - Run. Row model_wake, the bench that make fit CORNER=tt runs, fitted
       on the extracted core: model wake-up 3.55 us against 3.45 us on the
       transistors, error 2.9% against 10%, in the sign-off run of make
       datasheet on a clean clone of commit 2152095. Three attempts are in
       design notes 9.2, a second pump line for the start-up clamps among
       them.
   * - R10
     - The top bench may take 4 to 8 minutes a corner.
     - Margin
     - CPU time of the top bench is measured at each corner.
     - Run. Bench top CPU time (schematic, KLU, 0.25 ns step limit, seven
       runs sharing the machine): 9.6 min at tt, 9.4 min at ss_cold, 8.9 min
       at ff_hot. With the extracted core (signoff sim -j 1, commit 48a7a9f,
       five to eight runs sharing the machine): 9.0 min at tt, 8.8 min at
       ss_cold, 6.2 min at ff_hot. With the driver and its level shifters
       drawn and the driver's wire resistance extracted (CI run of commit
       5975cee, eight runs sharing eight cores): 17.6 min at tt, 19.2 min
       at ss_cold, 14.8 min at ff_hot, the whole CI run 31.6 min (design
       notes 12.4 and 13).
   * - R11
     - Minimum-width divider units give 0.2% ratio sigma.
     - Margin
     - Units at least 0.69 um wide.
     - Run. Bench trip, 30 samples: sigma 34.3 mV at tt (36.7 mV at
       ss_cold, 32.5 mV at ff_hot), over the 30 mV budget. The divider ratio
       sigma is 0.108% (9.6 mV), and the comparator offset (3.2 to 3.9 mV
       sigma against 2.8 mV) takes the excess. trip_3sigma is met, 8.857 to
       9.063 V at tt.
   * - S1
     - Output, wake-up and ripple are judged only on the schematic, while
       layout can raise the pump's parasitic capacitance enough to miss the
       wake-up limit.
     - Blocks wake, ripple, vout_low, vout_high
     - Once the core is drawn, the top bench runs with the extracted core at
       all three corners and its figures are tagged extracted.
     - Run. signoff/demand_boost.toml gives pump_core its layout, so CI's
       top and idle benches simulate the core as Magic extracts it, with
       the other blocks still schematics. Every top row is met at tt,
       ss_cold and ff_hot (README, section 1, CI run of commit b8c8afb); the largest
       shifts against the schematic are explained in design notes 8.
   * - S2
     - A PMOS output switch conducting through its p+/n-well junction loses
       charge to the substrate through a vertical PNP that the MOS model does
       not show.
     - Blocks wake on silicon
     - NMOS output switches, diode-connected, with p-well and deep n-well both
       on the stage-4 node, so the NPN's collector is its base.
     - Built in spice/pump_core.spice, with stress and well checks in
       benches top and pump. The NPN is not in the kit's MOS model, so no
       simulation shows the substrate current either way.
   * - D1
     - The kit's MIM generator stops at 30 um a side, so the 3 pF couplers of
       38.58 um cannot be drawn as written.
     - Blocks the layout
     - Each 3 pF is two 27.3 um units, repeated instances in schematic and
       layout; six shorted dummy units give every unit the same neighbours.
     - Run. make lvs: pump_stage and pump_core match, 26 coupler units;
       make drc: clean in Magic's full rules and the kit's KLayout deck.
       Floorplan re-estimated in design notes 2.6.
   * - D2
     - A pass device's p-well junction carries each transfer at about 1 V of
       forward bias, and other n+ in that p-well collect the electrons.
     - Silicon risk to wake and vout_low
     - Every core NMOS in a p-well and deep n-well pocket of its own, on its
       body node, so only the pass device's own source and drain are in its
       p-well.
     - Run. Design bench pump on the extracted core of commit 6a4d10e,
       driver schematic: largest pass junction
       forward bias 0.97 V (tt), 1.05 V (ss_cold), 0.87 V (ff_hot), each
       device in design notes 2.7. The pockets are drawn by proc pocket of
       layout/pump_core.tcl. LVS checks each p-well's node through the
       transistor's body terminal; the deep n-well's tie to the same node
       is drawn there but not checked, because Magic extracts no well diode.
   * - D3
     - Each series-MIM midpoint's only DC path is its n+ tap, whose leakage
       at 125 C pulls it down until the stage-4 top MIM passes 5 V.
     - Silicon risk to the MIMs
     - A longest continuous enable of 1 s at 125 C in the README, for the
       model to carry over repeated bursts.
     - Run. Design bench midpoint_leak at 125 C, kit devices in the deck,
       commits 6a4d10e and 48a7a9f: 0.40 V/s (tt), 0.45 V/s
       (ss), 0.35 V/s (ff); the rating is reached after 1.07 to 1.36 s
       (design notes 2.8). make bursts runs 1,000 bursts of 15 us on the
       model fitted at tt and 125 C and records the midpoint offset of each;
       its summary is in doc/datasheet.rst.
   * - D4
     - The upper discharge device carries 1 to 2 mA at up to 8.8 V of drain
       voltage in the first 50 ns of each disable.
     - Silicon risk to that device
     - 10 kOhm of res_high_po in series with the discharge stack.
     - Run. Top bench (extracted core, CI run of commit b8c8afb) prints the
       peak drain current and its drain voltage:
       0.45 mA at 3.8 V (tt), 0.41 mA at 3.9 V (ss_cold), 0.45 mA at 4.0 V
       (ff_hot); discharge 0.70 to 0.74 us (design notes 3.6).
   * - D5
     - Delaying en did not move the trip to the other clock phase, so the
       ripple row was read from one phase only.
     - Confidence in the ripple row
     - vref moved by 3 mV either way with --at vref_level, at ff_hot and at
       ff, 3.6 V, -40 C.
     - Run. Top bench on the extracted core of commit 48a7a9f. The trip
       moved to the other phase at ff_hot with vref 1.197 V:
       ripple 133.95 mV against 113.6 to 113.9 mV, the worst of the six runs
       and inside 200 mV (design notes 5.3).
   * - D6
     - The core's substrate is held by one 1 um2 tap at its left edge, while
       each phase edge pushes about 1.4 pC into it.
     - Silicon risk (bounce, latch-up)
     - A metal-tied p+ ring around the device row and the coupler block, tap
       strips in every gap of the device row and under every coupler column,
       the midpoint diodes' rings tied to it.
     - Run. make drc and make lvs pass on the core of commit 86f7c5c; the
       taps stand within the kit's 15 um (LU.2, LU.3) by construction. The
       edge current, 1.6 pC a rising edge at tt from the extracted bottom
       plate, node and midpoint capacitance, and its path are in design
       notes 2.9. No bench shows substrate bounce, because the extraction
       ties the substrate to vss.
   * - D7
     - The lift PMOS drains forward-bias their n-wells by 0.54 V (ff_hot)
       and 0.57 V (tt) after enable; the records said 0.21 V.
     - Silicon risk (PNP to substrate)
     - Bootstrap of 10 x 10 um (share 0.91); the top bench prints the
       largest signed forward bias of each junction class over the whole
       run; a design bench toggles en in start-up, regulation and discharge.
     - Open. Toggle bench, every drawn block extracted (commit bc12303):
       0.499 V (tt), 0.416 V (ff_hot) against 0.3 V, ready never early; top
       bench in the CI run of commit 5975cee: 0.499, 0.503 and 0.411 V. The
       cause is the pull device holding the gate on a stage-4 input that
       sits above the lift's n-well while the output is low; three attempts
       are in design notes 2.10, and the row is in signoff/pending.
   * - D8
     - The model is fitted on the crossing times of the figure it is
       compared on.
     - Blocks the model's purpose
     - Parameters from static block runs, wake-up predicted.
     - Not built yet; taken up next.
   * - D9
     - The pump_core ramp row can never be judged, because the clock driver
       in its bench has no layout.
     - Blocks SIGNOFF PASS of pump_core
     - The clock driver and its three level shifters drawn
       (layout/clock_driver.tcl, layout/level_shifter.tcl), the driver
       extracted with wire resistance.
     - Run. CI run of commit 5975cee: pump_core SIGNOFF PASS with nothing
       pending, DRC, LVS and pex pass, ramp 3.309, 5.586 and 2.108 us at
       tt, ss_cold and ff_hot against 6.2 us, every block of the bench
       extracted (design notes 12).
   * - D10
     - The benches' 5 uA sink takes 13 uA at 9 V by impact ionisation.
     - Rows judged on another load
     - Three stacked 5 V NMOS with the reference stacked alike, gates from a
       resistor string on a bench supply (benches/sink.inc).
     - Run. Design bench sink, commit c1a3cd6: 5 uA within 0.86% from 1 to
       9.36 V at the three corners and every crossing (design notes 4.3).
       The top bench prints the sink's current while regulating: 5.021,
       5.014 and 5.033 uA at tt, ss_cold and ff_hot in the CI run of commit
       5975cee.
   * - D11
     - The comparator's hysteresis at fb falls to 0.08 mV at sf, 3.6 V,
       125 C.
     - Risk of chatter
     - The hysteresis current's dump switch is a PMOS on outd_h, so the
       current is handed over where the output decides.
     - Run. Bench cmp_delay, commit 39ab5c6: 2.1 to 3.2 mV at fb at every
       corner and crossing; bench cmp_noise, commit 544eb94: 149 uV rms
       (tt) and 205 uV rms (sf_3v6_1v62_hot) at fb, at least 13.8 times
       below the hysteresis (design notes 3.7).
   * - D12
     - The driver bench's bump on the low phase is taken in a fixed 15 ns
       window after the clock edge, so it follows the non-overlap gap:
       0.55 V drawn, 0.019 V as the schematic, where the kick is 0.59 to
       0.62 V. Design notes 1.3 and 12.12 rest on it.
     - A stated figure and its cause are false
     - Each phase's highest level while low, from its own 10% fall to its
       next 10% rise over every cycle, with its time
       (scripts/post_driver.tcl, tests/driver.test); notes 1.3 and 12.12
       corrected.
     - Run. Bench driver at the three corners and the thirteen crossings,
       drawn and schematic, on the driver of commit 30c4a86 and on the
       present one (commit bfd1a7c): 0.32 to 0.55 V drawn and 0.39 to
       0.71 V as the schematic before, 0.13 to 0.23 V and 0.15 to 0.27 V
       after (design notes 12.12, 12.13).
   * - D13
     - The held-low phase goes 0.30 to 0.48 V below ground on every edge of
       the other phase (drawn driver), forward-biasing the output NMOS
       drain into the substrate at 20 MHz; no bench prints it.
     - Silicon risk
     - Output NMOS 84/0.5 in 14 fingers, a slower second stage, and an
       n-tap ring on vdd around each output NMOS; the driver and top
       benches print each phase's extremes, and the junction report adds
       the driver's output drains.
     - Run. Bench driver, commit bfd1a7c: at most 0.191 V below ground
       drawn and 0.222 V as the schematic over the three corners and the
       thirteen crossings (0.475 and 0.589 V before). Top bench junction
       report, CI run of commit bfd1a7c: driver drains 0.144, 0.102 and
       0.190 V at tt, ss_cold and ff_hot. make drc and make lvs clean at
       commit c761895 and in the same CI run (design notes 12.13).
   * - D14
     - The drawn blocks' schematics carry no wire loads, and the datasheet's
       schematic column and make sim's tags do not say which blocks are
       extracted.
     - Minor
     - The datasheet says which schematics carry no wire loads, its column
       headers name the blocks extracted, and make sim tags each block as
       its netlist was read.
     - Run. tests/sim.test (make sim's tags, with the comparator's and
       divider's own shifters as schematics); doc/datasheet.rst of the CI
       run of commit bfd1a7c.
   * - D15
     - A macro run costs 17 ms a time point, half of it the driver's supply
       mesh; CI 29.5 min on 8 cores.
     - Blocks later runs
     - demand_boost extracts the driver on capacitance alone, pump_core
       keeps its resistance for the ramp row; the top bench run once with
       resistance at the three corners beside it; the sequencer stays at
       transistor level.
     - Run. Top bench, C against RC at the three corners (design notes
       12.4): 7.9, 8.3 and 7.0 min on capacitance in the CI run of commit
       bfd1a7c against 11.8 to 11.9 min with resistance; that CI run took
       16.9 min on 8 cores, against 31.6 min before (design notes 14).
   * - D16
     - The 10 x 10 um bootstrap costs 0.8 us of wake-up at ss_cold and
       leaves the lift drain at 0.49 V.
     - Margin
     - A well switch between the lift node and the stage input, then
       between the lift node and the gate, drawn at commit dd09c1a; it did
       worse on the extracted core, so the bootstrap stays.
     - Open. Fourth attempt in design notes 2.10; the row
       review:lift_junction stays in signoff/pending with 0.495, 0.535 and
       0.408 V at tt, ss_cold and ff_hot (CI run of commit bfd1a7c), and
       the wake-up at ss_cold is 6.201 us against 5.451 us (commit 2152095)
       and 6.251 us (commit 5975cee). Toggle bench, commit bfd1a7c with
       the phases saved: 0.495, 0.535 and 0.416 V, ready rising three
       times in each run, never early.
   * - D17
     - The ripple's worst trip phase is two pump steps, whatever the
       comparator: 117.6 mV at ff_hot against the 100 mV stretch row.
     - Misses the stretch row at ff_hot
     - The comparator's speed, its hysteresis and the restart after it
       falls budgeted together, so that the first delivered step of a
       burst ends it in every trip phase: a tail three times as wide,
       shorter loads and output devices, 1.5 mV of hysteresis at fb, and
       run_armed on the falling clock edge (design notes 15).
     - Run. Top bench with every analog block extracted (commit cf78c04):
       63.2, 40.1 and 62.7 mV at tt, ss_cold and ff_hot, and 69.6 and
       62.8 mV at ff_hot with vref 1.197 and 1.203 V (design notes 15.4);
       the thirteen crossings in design notes 7.1. The drawn comparator
       misses its own delay row (21.06 ns against 20 ns at 5 mV), listed
       in signoff/pending with its attempts (design notes 15.5).
   * - D18
     - VDD up with vddl at 0 V: a level shifter output floats and the VDD
       stage it drives conducts.
     - Documents only
     - Operating conditions: vddl in range whenever VDD is up.
     - Not run; stated in the README and datasheet template.
   * - P1
     - Once the driver is drawn, the faults that patch its schematic reach
       no simulation.
     - Blocks the faults check
     - Both faults move into layout/clock_driver.tcl, rebuilt with make -B
       layout and aimed at spec:model_wake and spec:ramp; a layout fault of
       the driver is added (shifter outputs swapped, caught by LVS).
     - Run. The faults check of both configurations in the CI run of
       commit 5975cee: 2 of 2 and 3 of 3 caught.
   * - P2
     - Holding each lifted gate at its stage input forward-biases the lift
       drain during every discharge.
     - Breaks D7's bound
     - No hold; a bootstrap share of at least 0.91.
     - Run. No hold is built. The toggle bench shows no lift event in the
       discharge, but the start-up events of D7 remain (design notes 2.10).
   * - P3
     - A model from DC load points alone misses the 10% wake-up agreement.
     - Blocks model_wake_error_pct
     - Internal charge, low-output line and pre-charge from static runs.
     - Not built yet; taken up with D8.
   * - P4
     - Two stacked 2/4 devices barely make 10% at 9.36 V and need a gate near
       6.8 V.
     - Breaks D10's acceptance
     - Three stacked devices, the upper two with their bodies on their
       sources; long devices alone fail (design notes 4.3).
     - Run. As D10.
   * - P5
     - A 0.5 ns model step cannot carry 1 s of enable.
     - Blocks D8's burst record
     - One step per clock half-cycle.
     - Not built yet; taken up with D8.
