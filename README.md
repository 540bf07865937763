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

The pump core is drawn (`layout/pump_core.tcl`) and every figure in the
columns tt, ss_cold and ff_hot below comes from its Magic extraction, with
the other blocks (clock driver, comparator, divider, sequencer cells) still
simulated as schematics because they are not drawn yet. Those figures come
from the CI run of `.ci/run` on a clean clone of commit CI_COMMIT
(CI_DATE, CI_MINUTES minutes on 8 cores). Figures marked * come from
`signoff sim` runs of the same benches on the extracted core, at the corners
that the CI run does not simulate for that row (design notes 7). The column
"schematic" repeats the first circuit's figures at tt, ss_cold and ff_hot,
all on schematics, from the CI run of commit 4a26ca1 (2026-12-24); design
notes 8 explains every shift of more than 10%. All figures are from
ngspice. The limits are the specification's.

RESULTS_TABLE

The stretch ripple row is missed at ff_hot. The worst ripple of the runs
that move the trip to either clock phase (review D5) is 133.95 mV at ff_hot
with vref 3 mV low, inside the 200 mV limit (design notes 5.3). The row
`ramp` of `signoff/pump_core.toml` (the core's own ramp through the clock
driver, 6.2 us of the wake-up budget) is met with the extracted core and the
driver's schematic, and stays in `signoff/pending` until the driver is
drawn. The model, the logic bench around it, the flow, the datasheet and one
of the four planted faults are not built yet and stand in `signoff/pending`.
The three planted faults that are built are caught: a sequencer flop without
its reset (reset test), phase a's output PMOS on vddl (ramp row) and the
input header drawn a quarter wide (LVS).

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

Operating conditions: `en` must be low for at least 3 `clk` cycles after both
supplies are up. The system's power-on reset holds it there, because the
sequencer's flops power up at random. A continuous enable must not last
longer than 1 s at 125 C: each series-MIM midpoint drifts down by its tap's
leakage at up to 0.45 V/s, and after about 1.07 s the stage-4 top MIM would
pass its 5 V rating (review D3, design notes 2.8). At 27 C the same bench
shows less than 1 mV/s. The model of the next issue is to carry the limit
over repeated bursts.

`make layout` draws the pump core with Magic from the kit's generators and
writes `build/layout/pump_core.gds`; `make drc`, `make lvs` and `make pex`
check and extract it with `signoff` (`signoff/pump_core.toml`), and `make
plot` renders `doc/pump_core.png` from the GDS with KLayout's Python module
(`$PYTHON_EXE`).

![pump core](doc/pump_core.png)

## 3. Tools

The project needs ngspice 45, Yosys with read_slang, Icarus Verilog, Magic,
netgen, KLayout (and its Python module for `make plot`), Tcl 8.6 with tcllib,
the sky130A PDK under `$PDK_ROOT`, and `signoff`. `signoff` is the project's
sign-off tool. Its last line is the verdict, and only `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed is on the pending list
`signoff/pending`, which CI prints.

## 4. Layout of the project

The table below lists where things are.

| Path | Content |
|---|---|
| spice/ | one block a file, hand-written SPICE, and the top level |
| layout/ | the pump core's Magic script and the KLayout plot script |
| rtl/, tb/ | the sequencer and its reset test |
| benches/ | sign-off benches (top, trip, idle, pump_ramp) and design benches |
| scripts/ | Tcl: synthesis, netlist writer, measurements, test driver |
| tests/ | tcltest tests, their cases, planted faults |
| signoff/ | locked limits copy, configuration, pending list |
| doc/ | design review table, design notes and the layout plot |
