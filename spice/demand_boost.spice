* ------------------------------------------------------------------------------
* demand_boost.spice  top level of the 9 V program-voltage pump
* ------------------------------------------------------------------------------
* The sequencer is the synthesised netlist build/logic/sequencer.spice, which
* the benches include beside this file.

.subckt demand_boost vdd vddl vss clk en vref vout ready

* blocks
xseq    vddl vss clk en cmp_out pump_clk run active ready discharge   sequencer
xdrv    vddl vdd vss pump_clk run active pha phb off_h                clock_driver
xcore   vdd vss pha phb off_h vout                                    pump_core
xcmp    vdd vddl vss vref fb active cmp_out                           comparator
xdiv    vdd vddl vss vout fb discharge                                divider

* wire loads between blocks
* Estimates for met2/met3 routes of the planned floorplan at about 0.1 fF/um
* including fringe. fb is short and shielded, and the divider counts it in its
* bottom capacitance.
cw_pump_clk   pump_clk   vss   10f    $ 100 um, sequencer to driver
cw_run        run        vss   10f    $ 100 um, sequencer to driver
cw_active     active     vss   25f    $ 250 um, to driver and comparator
cw_discharge  discharge  vss   20f    $ 200 um, sequencer to divider
cw_cmp_out    cmp_out    vss   15f    $ 150 um, comparator to sequencer
cw_off_h      off_h      vss   15f    $ 150 um, driver to pump header
cw_pha        pha        vss   10f    $ 100 um, driver to core
cw_phb        phb        vss   10f    $ 100 um, driver to core
cw_vout       vout       vss   30f    $ 300 um, pump to divider and pin
cw_fb         fb         vss   5f     $ 50 um, divider tap to comparator
cw_vref       vref       vss   20f    $ 200 um from the pin

.ends demand_boost
