.. Written by scripts/datasheet.tcl from scripts/datasheet.rst.in (make datasheet).
.. Edit the template or the generator, never this file.

==========================================
demand-boost 9 V program-voltage pump
==========================================

1. Description
==============

demand-boost supplies the 9 V program voltage of a floating-gate trim store on
SKY130. A four-stage, two-branch charge pump runs from VDD on a 20 MHz
two-phase clock, with each pass gate lifted above its stage input by an
auxiliary PMOS fed from the next node ("Analysis and Design of CMOS Charge
Pump for EEPROM", Yin et al., section "Improved charge pump circuits"). A
res_high_po divider and a comparator with hysteresis stop the pump while the
output is above its trip level. A sequencer on the 1.8 V logic supply starts
the pump when ``en`` rises, raises ``ready`` at the first trip after 8 cycles
of blanking, and on disable stops the clock, turns off the pump's input
header and discharges the output through 10 kOhm and a stacked switch.

Every analog block is drawn by a Magic script from the kit's generators
(``layout/pump_core.tcl``, ``layout/clock_driver.tcl``,
``layout/level_shifter.tcl``, ``layout/comparator.tcl``,
``layout/divider.tcl``), and their extracted netlists are what the sign-off
benches simulate. The macro's benches take every extraction with
capacitance alone, and the core's ramp row takes the driver with its wire
resistance too. The sequencer is its kit cells at transistor level. The
blocks are not yet joined into one macro layout.

Figures in this datasheet come from: make datasheet at commit 50b1150, 2026-12-26. The sign-off verdicts of that
run are SIGNOFF PASS for demand_boost, SIGNOFF PASS for pump_core, SIGNOFF OPEN for comparator, SIGNOFF PASS for divider, and ``signoff/pending`` lists what is still open.

2. Ports
========

The macro has the following ports.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - vdd
     - supply
     - 3.0 to 3.6 V
     - pump, clock buffers, comparator, level shifters
   * - vddl
     - supply
     - 1.62 to 1.98 V
     - sequencer, non-overlap generator
   * - vss
     - supply
     - 0 V
     - ground and substrate
   * - clk
     - input
     - vddl
     - 20 MHz clock, free-running
   * - en
     - input
     - vddl
     - enable, asynchronous
   * - vref
     - input
     - 1.2 V
     - reference, gates only
   * - vout
     - output
     - 0 to 9.36 V
     - program voltage
   * - ready
     - output
     - vddl
     - high once the output has first reached its level, until en falls

3. Operating conditions
=======================

The figures hold under the following conditions.

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - VDD
     - 3.0 to 3.6 V
   * - vddl
     - 1.62 to 1.98 V
   * - Junction temperature
     - -40 to 125 C
   * - Clock
     - 20 MHz
   * - Reference
     - 1.2 V through up to 10 kOhm
   * - Load
     - 50 pF and a 5 uA sink of three stacked 5 V NMOS, which holds its
       current within 1% from 1 to 9.36 V at every corner (design notes 4.3)
   * - en at power-up
     - low for at least 3 clk cycles after both supplies are up, held by the
       system's power-on reset, because the sequencer's flops power up at random
   * - Longest continuous enable
     - 1 s at 125 C, because each series-MIM midpoint drifts down by its tap's
       leakage and the stage-4 top MIM would pass its 5 V rating after about
       1.07 s at ss (design notes 2.8)

4. Electrical characteristics
=============================

Every row of the specification is listed at each corner where it is judged,
in three columns:

- The model column is the real-number model in Icarus, fitted at that corner
  (section 6), on the rows of the top bench and the model's own wake-up row.
- The schematic column is ngspice on the top and idle benches with every
  block as its schematic. The schematics of the drawn blocks hold only their
  drawn devices, the netlists that LVS compares, so this column carries no
  wire loads and lacks the wire, MIM bottom-plate and well capacitance that
  their extraction carries (design notes 8). The divider's compensation is
  set on its extraction, so its schematic alone is overcompensated (design
  notes 3.8).
- The sign-off column is the sign-off run. Its ngspice benches simulate
  every analog block as Magic extracts it, with capacitance alone, wherever
  a bench holds it (top, trip, idle, model fit). The sequencer's cells are
  the kit's transistors. Rows of the logic bench and the flow run at no
  transistor corner.

An empty cell was not simulated for that view. tt is 3.3 V and 27 C, ss_cold is 3.0 V and -40 C
with high resistors and low capacitors, ff_hot is 3.6 V and 125 C with low
resistors and high capacitors.

.. list-table:: 
   :header-rows: 1

   * - Row
     - Limit
     - Unit
     - Corner
     - Model
     - Schematic, every block, drawn ones without wire loads
     - Sign-off, every analog block extracted
   * - Regulated level, mean over 5 us of regulation, typical
     - at least 8.64, at most 9.36
     - V
     - tt
     - 8.956
     - 8.957
     - 8.966
   * - Regulated level, mean over 5 us of regulation, every corner
     - at least 8.64, at most 9.36
     - V
     - tt
     - 8.956
     - 8.957
     - 8.966
   * - Regulated level, mean over 5 us of regulation, every corner
     - at least 8.64, at most 9.36
     - V
     - ss_cold
     - 8.958
     - 8.961
     - 8.959
   * - Regulated level, mean over 5 us of regulation, every corner
     - at least 8.64, at most 9.36
     - V
     - ff_hot
     - 8.952
     - 8.965
     - 8.951
   * - Lowest output while regulating
     - at least 8.64
     - V
     - tt
     - 8.928
     - 8.935
     - 8.934
   * - Lowest output while regulating
     - at least 8.64
     - V
     - ss_cold
     - 8.940
     - 8.934
     - 8.939
   * - Lowest output while regulating
     - at least 8.64
     - V
     - ff_hot
     - 8.923
     - 8.930
     - 8.919
   * - Highest output while regulating
     - at most 9.36
     - V
     - tt
     - 8.982
     - 8.979
     - 8.997
   * - Highest output while regulating
     - at most 9.36
     - V
     - ss_cold
     - 8.975
     - 8.989
     - 8.979
   * - Highest output while regulating
     - at most 9.36
     - V
     - ff_hot
     - 8.980
     - 9.006
     - 8.982
   * - Comparator trip level referred to the output, mean +- 3 sigma of mismatch
     - at least 8.64, at most 9.36
     - V
     - no corner
     - 
     - 
     - 8.864
   * - Comparator trip level referred to the output, mean +- 3 sigma of mismatch
     - at least 8.64, at most 9.36
     - V
     - no corner
     - 
     - 
     - 9.054
   * - Sigma of the output-referred trip level (comparator offset and divider mismatch); widens vout_low and vout_high in the goals
     - printed
     - V
     - no corner
     - 
     - 
     - 0.03178
   * - Enable to within 2% of the settled level with ready high
     - at most 10
     - us
     - tt
     - 3.751
     - 3.451
     - 3.701
   * - Enable to within 2% of the settled level with ready high
     - at most 10
     - us
     - ss_cold
     - 6.351
     - 5.401
     - 6.201
   * - Enable to within 2% of the settled level with ready high
     - at most 10
     - us
     - ff_hot
     - 2.450
     - 2.350
     - 2.400
   * - Wake-up at typical, stretch
     - at most 5, stretch, gates nothing
     - us
     - tt
     - 3.751
     - 3.451
     - 3.701
   * - Output ripple peak-to-peak while regulating
     - at most 200
     - mV
     - tt
     - 53.95
     - 44.01
     - 63.19
   * - Output ripple peak-to-peak while regulating
     - at most 200
     - mV
     - ss_cold
     - 35.63
     - 55.21
     - 40.12
   * - Output ripple peak-to-peak while regulating
     - at most 200
     - mV
     - ff_hot
     - 57.05
     - 75.75
     - 62.75
   * - Output ripple peak-to-peak while regulating, stretch
     - at most 100, stretch, gates nothing
     - mV
     - tt
     - 53.95
     - 44.01
     - 63.19
   * - Output ripple peak-to-peak while regulating, stretch
     - at most 100, stretch, gates nothing
     - mV
     - ss_cold
     - 35.63
     - 55.21
     - 40.12
   * - Output ripple peak-to-peak while regulating, stretch
     - at most 100, stretch, gates nothing
     - mV
     - ff_hot
     - 57.05
     - 75.75
     - 62.75
   * - Power from both supplies, averaged over 5 us of regulation
     - at most 1.0
     - mW
     - tt
     - 0.3545
     - 0.4853
     - 0.4747
   * - Current from both supplies while disabled, after a run and its discharge
     - at most 2.0
     - uA
     - ff_hot
     - 
     - 0.4967
     - 0.5004
   * - Disable to output below 3.6 V
     - at most 5
     - us
     - tt
     - 0.6668
     - 0.6973
     - 0.7041
   * - Disable to output below 3.6 V
     - at most 5
     - us
     - ss_cold
     - 0.7228
     - 0.7482
     - 0.7534
   * - Disable to output below 3.6 V
     - at most 5
     - us
     - ff_hot
     - 0.6638
     - 0.7014
     - 0.7050
   * - Worst device voltage as a share of its rating (printed, not binding)
     - at most 100, stretch, gates nothing
     - %
     - tt
     - 
     - 93.12
     - 93.31
   * - Worst device voltage as a share of its rating (printed, not binding)
     - at most 100, stretch, gates nothing
     - %
     - ss_cold
     - 
     - 93.95
     - 93.82
   * - Worst device voltage as a share of its rating (printed, not binding)
     - at most 100, stretch, gates nothing
     - %
     - ff_hot
     - 
     - 92.01
     - 92.04
   * - Model wake-up at typical
     - at most 10
     - us
     - no corner
     - 3.751
     - 
     - 3.751
   * - Failed checks in the sequencer's self-checking bench around the model
     - at most 0
     - 
     - no corner
     - 
     - 
     - 0
   * - Unknown output bits after reset, in Icarus
     - at most 0
     - 
     - no corner
     - 
     - 
     - 0
   * - Routing and design-rule violations after the stock flow
     - at most 0
     - 
     - no corner
     - 
     - 
     - 0
   * - Worst setup slack at the slow and fast corners, 5% derate
     - at least 0
     - ns
     - no corner
     - 
     - 
     - 3.272
   * - Worst hold slack at the slow and fast corners, 5% derate
     - at least 0
     - ns
     - no corner
     - 
     - 
     - 0.1479

The goals of the sign-off run, which combine rows, are the following.

.. list-table:: 
   :header-rows: 1

   * - Goal
     - Status
     - Result
   * - vout_low_3sigma
     - pass
     - 8.8239 (at least 8.64)
   * - vout_high_3sigma
     - pass
     - 9.0926 (at most 9.36)
   * - model_wake_error_pct
     - pass
     - 1.3506 (at most 10)

The drawn blocks have configurations of their own, each with its rows on
that block alone: the pump core's ramp through the drawn driver, which is
extracted there with its wire resistance, the comparator's delay at 5 mV of
overdrive, and the divider's error 25 ns after a 100 mV step.

.. list-table:: 
   :header-rows: 1

   * - Configuration
     - Row
     - Corner
     - Value
     - Unit
     - Netlist
   * - pump_core
     - ramp
     - tt
     - 3.310
     - us
     - layout
   * - pump_core
     - ramp
     - ss_cold
     - 5.586
     - us
     - layout
   * - pump_core
     - ramp
     - ff_hot
     - 2.109
     - us
     - layout
   * - comparator
     - delay
     - tt
     - 21.06
     - ns
     - layout
   * - comparator
     - delay
     - ss_cold
     - 15.75
     - ns
     - layout
   * - comparator
     - delay
     - ff_hot
     - 20.69
     - ns
     - layout
   * - divider
     - step_error
     - tt
     - 0.6668
     - mV
     - layout
   * - divider
     - step_error
     - ss_cold
     - -0.7702
     - mV
     - layout
   * - divider
     - step_error
     - ff_hot
     - 2.306
     - mV
     - layout

5. Crossings
============

The top, idle and trip benches and the comparator's and divider's own
benches also ran at thirteen crossing corners with every analog block
extracted. The table is that of design notes 7.1, with the runs it names;
the level shifter, clock driver and pump benches at the same crossings are
in design notes 7.3 and 12.13.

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

6. Model
========

The real-number model (``model/demand_boost_model.sv``) carries the pump as
two source lines and its internal charge, the comparator as its trip levels
and delays, and the divider and discharge path as their resistance and
capacitance, around the sequencer's own RTL. ``make fit CORNER=...`` fits it
from block runs of the pump through the clock driver, the divider and the
comparator, then runs it through the top bench's sequence. Its parameters at
each corner are the following.

.. list-table:: 
   :header-rows: 1

   * - Parameter
     - Unit
     - tt
     - ss_cold
     - ff_hot
   * - open-circuit voltage
     - V
     - 13.13
     - 11.95
     - 14.56
   * - output resistance
     - kOhm
     - 56.20
     - 74.14
     - 46.42
   * - internal charge as a capacitance
     - pF
     - 6.788
     - 5.796
     - 6.533
   * - open-circuit voltage of the low-output line
     - V
     - 8.289
     - 8.021
     - 13.38
   * - output resistance of the low-output line
     - kOhm
     - 24.45
     - 35.84
     - 37.81
   * - output through the header alone
     - V
     - 1.431
     - 0.8392
     - 2.199
   * - resistance of that path
     - kOhm
     - 2.300
     - 3.531
     - 1.728
   * - rising trip, referred to vout
     - V
     - 8.957
     - 8.963
     - 8.948
   * - falling trip, referred to vout
     - V
     - 8.945
     - 8.951
     - 8.933
   * - comparator delay, rising
     - ns
     - 21.82
     - 21.81
     - 16.60
   * - comparator delay, falling
     - ns
     - 25.86
     - 9.719
     - 0.6510
   * - divider resistance
     - MOhm
     - 1.800
     - 1.960
     - 1.652
   * - divider capacitance at vout
     - pF
     - 0.3501
     - 0.3175
     - 0.3838
   * - discharge path
     - kOhm
     - 14.90
     - 16.10
     - 14.77
   * - VDD current per pump output current
     - 
     - 8.390
     - 8.754
     - 8.328
   * - VDD current, pump idle
     - uA
     - 17.32
     - 11.97
     - 26.17
   * - vddl current, pump idle
     - uA
     - 0.9891
     - 0.9095
     - 1.149
   * - wake-up of the model's top run
     - us
     - 3.751
     - 6.351
     - 2.450

The model carries the sink as a constant 5 uA, as the benches' stacked sink
holds it (section 3). It leaves out the sequencer's supply current and the
driver's switching current while the pump is idle, so its power reads low
against the sign-off column (design notes 9.2). The model is judged on its
wake-up only (row ``model_wake`` and goal ``model_wake_error_pct``).

``make bursts`` fits the model at tt and 125 C, takes the midpoint drift of
the 125 C leakage bench, and runs 1,000 write bursts of 15 us enabled and
5 us disabled. Its summary is the following.

.. list-table:: 
   :header-rows: 1

   * - Figure
     - Value
   * - ``command``
     - make bursts (tclsh scripts/bursts.tcl build/bursts 1000)
   * - ``corner``
     - tt at 125 C, model fitted from the block runs at that corner
   * - ``drift4_v_per_s``
     - -0.3966
   * - ``bursts``
     - 1000
   * - ``wake_us_min``
     - 3.350
   * - ``wake_us_max``
     - 3.350
   * - ``level_v_min``
     - 8.959
   * - ``level_v_max``
     - 8.959
   * - ``ripple_mv_min``
     - 50.44
   * - ``ripple_mv_max``
     - 50.44
   * - ``midpoint_v_min``
     - 0.000005949
   * - ``midpoint_v_max``
     - 0.005949
   * - ``mim_peak_v_min``
     - 4.020
   * - ``mim_peak_v_max``
     - 4.026
   * - ``tdis_us_min``
     - 0.8021
   * - ``tdis_us_max``
     - 0.8022
   * - ``midpoint_last_v``
     - 0.005949

The model has no noise or mismatch, so each burst repeats the last but for
the series-MIM midpoint offset (review D3), which grows by the 125 C drift
over each burst's enabled time. While en is low the model caps it at the
0.5 V that the tap diode clamps. It never comes near that here, so the whole
offset is carried from burst to burst.

7. Planted faults
=================

Each fault is a patch that signoff applies to a copy of the project. The row
named must fail on it.

.. list-table:: 
   :header-rows: 1

   * - Patch
     - Bug
     - Row that must catch it
     - Last run
   * - ``tests/faults/ready_no_reset.patch``
     - the ready flop has lost its asynchronous reset on en, so it powers up unknown. The sequencer reset test must catch it.
     - demand_boost, spec:logic_reset
     - pass: caught by spec:logic_reset: 1 (at most 0) at tt
   * - ``tests/faults/phase_buffers_on_vddl.patch``
     - the output PMOS of both phases has its source and its well on vddl in place of vdd, in the clock driver's layout and schematic alike, so both phases swing only to about vddl and the pump settles below its trip level. The model fitted from the blocks then never wakes, and the model_wake row must catch it.
     - demand_boost, spec:model_wake
     - pass: caught by spec:model_wake: 999 us (at most 10) at tt
   * - ``tests/faults/phase_a_on_vddl.patch``
     - phase a's output PMOS has its source and its well on vddl in place of vdd, in the clock driver's layout and schematic alike, so phase a swings only to about vddl and its couplers pass less charge on each edge. The pump_core ramp row must catch it.
     - pump_core, spec:ramp
     - pass: caught by spec:ramp: 9.8995 us (at most 6.2) at ss_cold; 3 values from 3.3329 to 9.8995, 1 outside
   * - ``tests/faults/header_drawn_narrow.patch``
     - the input header's finger width is divided by the finger count once more, so it is drawn 2.5 um a finger, 10 um in all, where the schematic's header is 40 um (four fingers of 10 um). LVS must catch it.
     - pump_core, lvs
     - pass: caught by lvs:pump_core: Xheader is pfet_g5v0d10v5 W=40 L=0.5 in the schematic and W=10 L=0.5 in the layout
   * - ``tests/faults/shifter_outputs_swapped.patch``
     - the clock driver's layout takes each phase's buffer chain from the shifter's outb_h where the schematic takes out_h, so the buffers are driven by the inverted request. LVS must catch it.
     - pump_core, lvs
     - pass: caught by lvs:clock_driver: devices wired differently in the layout: nfet_g5v0d10v5 on vss net@(-79.97,-2.285) net@(-83.42,-0.555), nfet_g5v0d10v5 on vss net@(67.87,-2.285) net@(51.26,-1.31), nfet_g5v0d10v5 on net@(-84.42,-0.685) net@(-132.21,-0.68) vss, nfet_g5v0d10v5 on net@(63.42,-0.685) net@(72.195,-0.405) vss; devices wired differently in the schematic: Xshifta/Xpdb on spare_a request_an vss, Xshifta/Xpd on drive_a0 xshifta/inb vss, Xshiftb/Xpdb on spare_b request_bn vss, Xshiftb/Xpd on drive_b0 xshiftb/inb vss
   * - ``tests/faults/divider_tap_one_low.patch``
     - the layout counts 14 units from vss to fb where the schematic has 15, so fb is tapped one unit too low and the ratio is 14/112 in place of 15/112 (vout about 0.64 V high at the trip). LVS must catch it.
     - divider, lvs
     - pass: caught by lvs:divider: Xr015 is res_high_po W=0.69 L=495 in the schematic and W=0.69 L=462 in the layout

8. Plots
========

Each plot's title names the run that made it. The load and VDD curves are
this datasheet's runs of the design bench ``regulation`` at tt
(``benches/design/regulation.sp``): the sink set to 1, 5, 10, 20, 30
and 50 uA over 20 us, and VDD 3.0 to 3.6 V with the sink at 5 uA over
10 us. Each point is the mean, least and greatest output over the last 3 us
of its run, against the sink current measured at the output.

.. figure:: wake_corners.png

   Wake-up at the three corners, sign-off run, pump core, clock driver and its
   level shifters extracted.

.. figure:: ripple.png

   Regulation ripple at the corner with the largest ripple, sign-off run.

.. figure:: load.png

   Regulated output against load current at tt, design bench regulation.

.. figure:: vdd.png

   Regulated output against VDD at tt, design bench regulation.

.. figure:: model_wake.png

   The model against the transistors on one wake-up at tt.

.. figure:: pump_core.png

   The pump core as drawn (``make plot``).

.. figure:: clock_driver.png

   The clock driver around its three level shifters, as drawn (``make plot``).

.. figure:: level_shifter.png

   The level shifter tile, as drawn (``make plot``).

.. figure:: comparator.png

   The comparator around its level shifter, as drawn (``make plot``).

.. figure:: divider.png

   The divider, its compensation and its discharge stack, as drawn
   (``make plot``).
