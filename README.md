# demand-boost

demand-boost is a 9 V program-voltage charge pump for the floating-gate trim
store of a sensor-interface chip, on SKY130. A four-stage, two-branch
pass-gate pump runs from VDD (3.0 to 3.6 V) on a 20 MHz two-phase clock. A
res_high_po divider and a PMOS-input comparator with hysteresis stop the pump
while the output is above its trip level. A small sequencer on the 1.8 V logic
supply starts the pump, raises `ready` at the first trip, and on disable stops
the clock, turns off the pump's input header and discharges the output. Each
pass gate is lifted above its stage input by an auxiliary PMOS fed from the
next node, after the NCP-2 pump of "Analysis and Design of CMOS Charge Pump
for EEPROM" (Yin et al., section "Improved charge pump circuits"), so a stage
loses no threshold.

```
 clk, en --->+-----------+ pump_clk, run +--------------+ pha, phb +-----------+ vout
   (vddl)    | sequencer |-------------->| clock_driver |--------->| pump_core |--+--> 50 pF
 ready <-----|  (vddl)   | active        | non-overlap, | off_h    | header,   |  |   + 5 uA
             |           |-------------->| level shift, |--------->| 4 stages  |  |
             |           |<----+         | buffers      |  (VDD)   +-----------+  |
             +-----------+     |         +--------------+                         |
               | active,       |                      +-------------+  fb  +------+------+
               | discharge     +---- cmp_out (vddl) --| comparator  |<-----| divider and |
               |                              vref -->| hysteresis  |      | discharge   |
               +------------------------------------->+-------------+      +-------------+
```

## 1. Results

The datasheet, `doc/datasheet.rst`, lists every row of the specification at
every corner in three columns (model, all blocks as schematics, sign-off with
the drawn blocks extracted), the goals, the drawn blocks' own rows, the
crossing table, the model's fitted parameters, 1,000 write bursts on the
model, the planted faults with what caught them, and the plots. The table
below is the sign-off column of the CI run of commit 50b1150 (`.ci/run` on a
clean clone with an empty HOME, 2026-12-26, 20.4 minutes on 8 cores, 169
passed, 0 failed, SIGNOFF PASS for demand_boost, divider and pump_core and
SIGNOFF OPEN for comparator), and the datasheet and its plots were written
by `make datasheet` in that clone from the same sign-off reports. Its plot
step crashed there in gnuplot with an empty HOME, so the plot and sheet
steps were run again by hand with the same label and HOME=/tmp (design
notes 16); the Makefile now sets that HOME itself. Every
analog block is drawn, and the top, trip and idle benches simulate all of
them as Magic extracts them (the clock driver with capacitance alone), with
the sequencer as its kit cells at transistor level. signoff tags those rows
"schematic" because the kit cells have no layout here; each run's cell file
names every analog block as extracted. The core's ramp row (pump_core) takes
the driver with its wire resistance. All figures are from ngspice but the
model's, which is Icarus. The limits are the specification's, but those of
the drawn blocks' own rows, which are the project's.

| Figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Regulated level, mean (V) | 8.64 to 9.36 | 8.966 | 8.959 | 8.951 | top |
| Lowest output while regulating (V) | at least 8.64 | 8.934 | 8.939 | 8.919 | top |
| Highest output while regulating (V) | at most 9.36 | 8.997 | 8.979 | 8.982 | top |
| Lowest and highest output with 3 sigma of trip (V) | 8.64 to 9.36 | 8.824, 9.093 | | | top, trip |
| Wake-up to 2% with ready high (us) | at most 10 (stretch 5 at tt) | 3.701 | 6.201 | 2.400 | top |
| Ripple peak-to-peak (mV) | at most 200 (stretch 100) | 63.2 | 40.1 | 62.7 | top |
| Supply power while regulating (mW) | at most 1.0 at tt | 0.475 | | | top |
| Disable to output below 3.6 V (us) | at most 5 | 0.704 | 0.753 | 0.705 | top |
| Worst device voltage (% of rating, printed) | 100 | 93.3 | 93.8 | 92.0 | top |
| Sink current while regulating (uA, printed) | 5, the load | 5.021 | 5.014 | 5.033 | top |
| Largest lift drain forward bias (V, printed) | 0.3 (review D7) | 0.494 | 0.535 | 0.408 | top |
| Largest driver output drain forward bias (V, printed) | 0.3 (review D13) | 0.144 | 0.102 | 0.191 | top |
| Power-down current, both supplies (uA) | at most 2 at ff_hot | | | 0.500 | idle |
| Trip level, 3 sigma of 30 samples (V) | 8.64 to 9.36 | 8.864 to 9.054 | | | trip |
| Trip level, sigma of 30 samples (mV) | widens the window | 31.8 | | | trip |
| Model wake-up (us), and its error against the top bench | at most 10; error at most 10% | 3.751, 1.4% | | | model (Icarus, fitted on the extracted blocks) |
| Failed checks of the sequencer bench | 0 | 0 | | | logic (Icarus, RTL and netlist) |
| Unknown sequencer outputs after reset | 0 | 0 | | | logic (Icarus, RTL and netlist) |
| Flow: routing and DRC violations; setup, hold slack (ns) | 0; at least 0 | 0; 3.272, 0.1479 | | | flow (OpenROAD, ss and ff, 5% derate) |
| Core ramp through the driver (us), pump_core | at most 6.2 | 3.310 | 5.586 | 2.109 | pump_ramp |
| Comparator delay at 5 mV of overdrive (ns), comparator | at most 20 (the project's) | 21.06 | 15.75 | 20.69 | cmp_delay, open |
| Divider error 25 ns after a 100 mV step (mV at vout), divider | -5 to 5 (the project's) | 0.67 | -0.77 | 2.31 | divider_step |

Against the previous landing (the README of commit a0e83aa, CI run of
commit bfd1a7c) two figures moved by more than 10%, explained in design
notes 16. The ripple fell from 76.8, 70.6 and 117.4 mV to 63.2, 40.1 and
62.7 mV at tt, ss_cold and ff_hot: a faster comparator with less
hysteresis and a restart half a clock cycle shorter end every burst at its
first delivered step (design notes 15, review D17). The stretch ripple row
(100 mV) is now met at the three corners, at ff_hot with vref 3 mV either
way (69.6 and 62.8 mV) and at every crossing (at most 94.96 mV, design
notes 7.1). The trip sigma rose from 21.3 to 31.8 mV, from the comparator's
shorter loads and from the drawn pair and string, and the 3-sigma window
of the output widened from 8.839 to 9.084 V to 8.824 to 9.093 V. Every
other row moved by at most 5%. The top bench's ngspice run took 9.9, 10.1
and 9.2 minutes at tt, ss_cold and ff_hot, against 7.9, 8.3 and 7.0 with
the comparator and divider as schematics, and the whole CI run 20.4 minutes
against 16.9.

`signoff/pending` lists what is open. The drawn comparator takes 21.06 ns
to decide on 5 mV of overdrive at tt, against its own 20 ns row, because of
its wiring capacitance (three attempts in design notes 15.5); the loop's
ripple is within the stretch row regardless. The lift PMOS drains still
forward-bias their n-wells by up to 0.535 V in the first half microsecond
of each ramp, against the 0.3 V that review D7 asks (four attempts in
design notes 2.10). The drawn comparator's and divider's junctions are
not yet in the top bench's junction report. The blocks are not yet
assembled into one macro layout, and the model is still fitted on the transistors' crossing times
(review D8). The six planted faults are caught: a sequencer flop without
its reset (reset test), phase a's output PMOS on vddl in the driver's
layout (ramp row), both phase buffers on vddl in the driver's layout (the
model's wake-up row, through the fit), the shifters' outputs swapped in the
driver's layout (LVS), the input header drawn a quarter wide (LVS), and the
divider's fb tapped one unit low in its layout (LVS).

## 2. Use

`make sim` runs the whole macro in ngspice through enable, regulation and
power-down (20 us) and prints wake-up time, regulated level and ripple, each
tagged schematic or extracted. It takes a process corner and optional supply
and temperature:

    make sim                                  # typical, 3.3 V, 27 C
    make sim CORNER=ss VDD=3.0 TEMP=-40

`make test` runs the project's own tests, then `signoff run` on every
configuration in `signoff/`, prints `signoff/pending`, and ends with a line
`N passed, N failed`. It is what CI runs (`.ci/run`). `make logic` synthesises
the sequencer to sky130_fd_sc_hd cells and writes the transistor-level
subcircuit that the benches include (`build/logic/sequencer.spice`).

Operating conditions: `vddl` must be within 1.62 to 1.98 V whenever VDD is up.
With `vddl` off, one output of each level shifter floats and the VDD stage
it drives conducts, so the power-down current holds only with both supplies
up. `en` must be low for at least 3
`clk` cycles after both supplies are up. The system's power-on reset holds it
there, because the sequencer's flops power up at random. A continuous enable
must not last longer than 1 s at 125 C: each series-MIM midpoint drifts down
by its tap's leakage at up to 0.45 V/s, and after about 1.07 s the stage-4 top
MIM would pass its 5 V rating (review D3, design notes 2.8). At 27 C the same
bench shows less than 1 mV/s. `make bursts` carries the drift over 1,000
repeated write bursts on the model; its result is in the datasheet.

`make fit CORNER=tt` (or ss, ff, or any corner's name) fits the real-number
model (`model/demand_boost_model.sv`) from block runs of the pump through its
clock driver, the divider and the comparator at that corner, prints the
fitted parameters with their units, runs the model through the top bench's
sequence around the sequencer's RTL and prints its `twake_us`. `make bursts`
runs the model fitted at tt and 125 C through 1,000 write bursts and writes
`build/bursts/records.txt` and `summary.txt`. `make flow` runs the stock
OpenROAD flow (ORFS in `$FLOW_HOME`, sky130hd) on the sequencer and prints
`route_violations`, `setup_slack_ns` and `hold_slack_ns`.

`make datasheet` writes `doc/datasheet.rst` and its plots in `doc/` from the
last sign-off run (`build/signoff`, made by `make test`; run here when there
is none) and runs of its own: the 1,000 bursts, the fit at three corners,
every block as its schematic, and the regulation bench against load and VDD.
It refuses a
sign-off run whose inputs differ from the sources, and names the commit in
every table and plot. It needs gnuplot (Debian's `gnuplot-nox`).

`make layout` draws every analog block with Magic from the kit's generators
(the pump core, the level shifter, the clock driver around three level
shifters, the comparator and the divider, each around its own level
shifter) and writes their GDS to `build/layout/`. `make drc`, `make lvs`
and `make pex` check and extract them with `signoff`, each through its own
configuration (`signoff/pump_core.toml`, `signoff/comparator.toml`,
`signoff/divider.toml`), and `make plot` renders `doc/BLOCK.png` from each
GDS with KLayout's Python module (`$PYTHON_EXE`).

![pump core](doc/pump_core.png)

![clock driver](doc/clock_driver.png)

![comparator](doc/comparator.png)

![divider](doc/divider.png)

## 3. Tools

The project needs ngspice 45, Yosys with read_slang, Icarus Verilog, Magic,
netgen, KLayout (and its Python module for `make plot`), OpenROAD with the
OpenROAD flow scripts in `$FLOW_HOME`, Tcl 8.6 with tcllib, gnuplot, the
sky130A PDK under `$PDK_ROOT`, and `signoff`. `signoff` is the project's
sign-off tool. Its last line is the verdict, and only `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed is on the pending list
`signoff/pending`, which CI prints.

## 4. Layout of the project

The table below lists where things are.

| Path | Content |
|---|---|
| spice/ | one block a file, hand-written SPICE, and the top level |
| layout/ | Magic scripts of the pump core, clock driver, level shifter, comparator and divider, their painting procs, and the KLayout plot script |
| rtl/ | the sequencer |
| model/ | the real-number model of the macro |
| tb/ | the sequencer's reset test and self-checking bench, the model's top and burst benches |
| flow/ | the OpenROAD flow's configuration, constraints and driver |
| benches/ | sign-off benches (top, trip, idle, pump_ramp, divider_step, model fit), the load and its stacked sink, the junction checks of the core and the driver's output drains (typed out by junctions.tcl), and design benches |
| scripts/ | Tcl: synthesis, netlist writer, measurements, fit, bursts, plots, datasheet, test driver |
| tests/ | tcltest tests, their cases, planted faults |
| signoff/ | locked limits copy, configurations, pending list |
| doc/ | datasheet and its plots, design review table, design notes, layout plots |
