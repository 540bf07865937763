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

The pump core, the clock driver and its three level shifters are drawn
(``layout/pump_core.tcl``, ``layout/clock_driver.tcl``,
``layout/level_shifter.tcl``), and their extracted netlists are what the
sign-off benches simulate. The macro's benches take every extraction with
capacitance alone, and the core's ramp row takes the driver with its wire
resistance too. The comparator and divider, with their own level shifters,
are schematics with estimated wire loads, and the sequencer is its kit cells
at transistor level.

Figures in this datasheet come from: make datasheet at commit bfd1a7c, 2026-12-25. The sign-off verdicts of that
run are SIGNOFF PASS for demand_boost and SIGNOFF PASS for pump_core, and ``signoff/pending`` lists what is still open.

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
  block as its schematic. The schematics of the drawn blocks (pump core,
  clock driver, level shifter) hold only their drawn devices, the netlists
  that LVS compares, so this column carries no wire loads for them and lacks
  the wire, MIM bottom-plate and well capacitance that their extraction
  carries (design notes 8). The comparator and divider keep their estimated
  wire loads.
- The sign-off column is the sign-off run. Its ngspice benches simulate the
  pump core, the clock driver and the driver's three level shifters as Magic
  extracts them, with capacitance alone, wherever a bench holds them (top,
  idle, model fit). The comparator, the divider, their own level shifters
  and the sequencer's cells are schematics. Rows of the logic bench and the
  flow run at no transistor corner.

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
     - Sign-off, pump core, clock driver and its level shifters extracted
   * - Regulated level, mean over 5 us of regulation, typical
     - at least 8.64, at most 9.36
     - V
     - tt
     - 8.950
     - 8.953
     - 8.945
   * - Regulated level, mean over 5 us of regulation, every corner
     - at least 8.64, at most 9.36
     - V
     - tt
     - 8.950
     - 8.953
     - 8.945
   * - Regulated level, mean over 5 us of regulation, every corner
     - at least 8.64, at most 9.36
     - V
     - ss_cold
     - 8.957
     - 8.958
     - 8.955
   * - Regulated level, mean over 5 us of regulation, every corner
     - at least 8.64, at most 9.36
     - V
     - ff_hot
     - 8.955
     - 8.967
     - 8.962
   * - Lowest output while regulating
     - at least 8.64
     - V
     - tt
     - 8.920
     - 8.911
     - 8.906
   * - Lowest output while regulating
     - at least 8.64
     - V
     - ss_cold
     - 8.932
     - 8.919
     - 8.919
   * - Lowest output while regulating
     - at least 8.64
     - V
     - ff_hot
     - 8.912
     - 8.907
     - 8.903
   * - Highest output while regulating
     - at most 9.36
     - V
     - tt
     - 8.979
     - 8.995
     - 8.982
   * - Highest output while regulating
     - at most 9.36
     - V
     - ss_cold
     - 8.982
     - 8.996
     - 8.990
   * - Highest output while regulating
     - at most 9.36
     - V
     - ff_hot
     - 8.997
     - 9.026
     - 9.020
   * - Comparator trip level referred to the output, mean +- 3 sigma of mismatch
     - at least 8.64, at most 9.36
     - V
     - tt, 3sigma of 30 samples
     - 
     - 
     - 8.888
   * - Comparator trip level referred to the output, mean +- 3 sigma of mismatch
     - at least 8.64, at most 9.36
     - V
     - tt, 3sigma of 30 samples
     - 
     - 
     - 9.016
   * - Sigma of the output-referred trip level (comparator offset and divider mismatch); widens vout_low and vout_high in the goals
     - printed
     - V
     - tt, sigma of 30 samples
     - 
     - 
     - 0.02126
   * - Enable to within 2% of the settled level with ready high
     - at most 10
     - us
     - tt
     - 3.751
     - 3.501
     - 3.701
   * - Enable to within 2% of the settled level with ready high
     - at most 10
     - us
     - ss_cold
     - 6.301
     - 5.451
     - 6.201
   * - Enable to within 2% of the settled level with ready high
     - at most 10
     - us
     - ff_hot
     - 2.450
     - 2.400
     - 2.400
   * - Wake-up at typical, stretch
     - at most 5, stretch, gates nothing
     - us
     - tt
     - 3.751
     - 3.501
     - 3.701
   * - Output ripple peak-to-peak while regulating
     - at most 200
     - mV
     - tt
     - 59.60
     - 83.06
     - 76.76
   * - Output ripple peak-to-peak while regulating
     - at most 200
     - mV
     - ss_cold
     - 49.83
     - 77.52
     - 70.58
   * - Output ripple peak-to-peak while regulating
     - at most 200
     - mV
     - ff_hot
     - 84.88
     - 118.9
     - 117.4
   * - Output ripple peak-to-peak while regulating, stretch
     - at most 100, stretch, gates nothing
     - mV
     - tt
     - 59.60
     - 83.06
     - 76.76
   * - Output ripple peak-to-peak while regulating, stretch
     - at most 100, stretch, gates nothing
     - mV
     - ss_cold
     - 49.83
     - 77.52
     - 70.58
   * - Output ripple peak-to-peak while regulating, stretch
     - at most 100, stretch, gates nothing
     - mV
     - ff_hot
     - 84.88
     - 118.9
     - 117.4
   * - Power from both supplies, averaged over 5 us of regulation
     - at most 1.0
     - mW
     - tt
     - 0.3237
     - 0.3265
     - 0.4734
   * - Current from both supplies while disabled, after a run and its discharge
     - at most 2.0
     - uA
     - ff_hot
     - 
     - 0.4956
     - 0.4975
   * - Disable to output below 3.6 V
     - at most 5
     - us
     - tt
     - 0.6672
     - 0.6956
     - 0.7022
   * - Disable to output below 3.6 V
     - at most 5
     - us
     - ss_cold
     - 0.7215
     - 0.7487
     - 0.7506
   * - Disable to output below 3.6 V
     - at most 5
     - us
     - ff_hot
     - 0.6642
     - 0.6951
     - 0.6955
   * - Worst device voltage as a share of its rating (printed, not binding)
     - at most 100, stretch, gates nothing
     - %
     - tt
     - 
     - 93.20
     - 93.11
   * - Worst device voltage as a share of its rating (printed, not binding)
     - at most 100, stretch, gates nothing
     - %
     - ss_cold
     - 
     - 94.05
     - 93.85
   * - Worst device voltage as a share of its rating (printed, not binding)
     - at most 100, stretch, gates nothing
     - %
     - ff_hot
     - 
     - 92.26
     - 92.19
   * - Model wake-up at typical
     - at most 10
     - us
     - tt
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
     - 3.227
   * - Worst hold slack at the slow and fast corners, 5% derate
     - at least 0
     - ns
     - no corner
     - 
     - 
     - 0.1545

The goals of the sign-off run, which combine rows, are the following.

.. list-table:: 
   :header-rows: 1

   * - Goal
     - Status
     - Result
   * - vout_low_3sigma
     - pass
     - 8.8388 (at least 8.64)
   * - vout_high_3sigma
     - pass
     - 9.0839 (at most 9.36)
   * - model_wake_error_pct
     - pass
     - 1.3509 (at most 10)

The drawn pump path (core, driver and level shifter) has a configuration of
its own, with one row, the core's ramp through the drawn driver, which is
extracted there with its wire resistance.

.. list-table:: 
   :header-rows: 1

   * - Row
     - Corner
     - Value
     - Unit
     - Netlist
   * - ramp
     - tt
     - 3.310
     - us
     - layout
   * - ramp
     - ss_cold
     - 5.586
     - us
     - layout
   * - ramp
     - ff_hot
     - 2.109
     - us
     - layout

5. Crossings
============

Each block's shortest bench also ran at thirteen crossing corners. The table
is that of design notes 7.1, with the runs it names.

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
     - 13.09
     - 11.93
     - 14.51
   * - output resistance
     - kOhm
     - 55.70
     - 73.73
     - 46.11
   * - internal charge as a capacitance
     - pF
     - 6.845
     - 5.617
     - 6.651
   * - open-circuit voltage of the low-output line
     - V
     - 8.341
     - 7.740
     - 13.39
   * - output resistance of the low-output line
     - kOhm
     - 24.68
     - 33.92
     - 37.82
   * - output through the header alone
     - V
     - 1.431
     - 0.8394
     - 2.199
   * - resistance of that path
     - kOhm
     - 2.299
     - 3.536
     - 1.727
   * - rising trip, referred to vout
     - V
     - 8.958
     - 8.970
     - 8.957
   * - falling trip, referred to vout
     - V
     - 8.934
     - 8.947
     - 8.932
   * - comparator delay, rising
     - ns
     - 18.96
     - 21.81
     - 20.83
   * - comparator delay, falling
     - ns
     - 16.43
     - 16.13
     - 36.61
   * - divider resistance
     - MOhm
     - 1.800
     - 1.960
     - 1.652
   * - divider capacitance at vout
     - pF
     - 0.2817
     - 0.2485
     - 0.3157
   * - discharge path
     - kOhm
     - 14.89
     - 16.09
     - 14.76
   * - VDD current per pump output current
     - 
     - 8.288
     - 8.608
     - 8.180
   * - VDD current, pump idle
     - uA
     - 7.191
     - 4.996
     - 11.85
   * - vddl current, pump idle
     - uA
     - 0.9891
     - 0.9094
     - 1.148
   * - wake-up of the model's top run
     - us
     - 3.751
     - 6.301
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
     - 8.951
   * - ``level_v_max``
     - 8.952
   * - ``ripple_mv_min``
     - 74.86
   * - ``ripple_mv_max``
     - 74.91
   * - ``midpoint_v_min``
     - 0.000005949
   * - ``midpoint_v_max``
     - 0.005949
   * - ``mim_peak_v_min``
     - 4.020
   * - ``mim_peak_v_max``
     - 4.026
   * - ``tdis_us_min``
     - 0.8005
   * - ``tdis_us_max``
     - 0.8005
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
