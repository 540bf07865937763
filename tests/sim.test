# ------------------------------------------------------------------------------
# sim.test  make sim's netlist tags
# ------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts sim.tcl]

proc case_text {name} {
    sim::read_file [file join $::root tests cases $name]
}

set config {
[[cell]]
name   = "pump_core"
layout = "build/layout/pump_core.gds"

[[cell]]
name       = "clock_driver"
layout     = "build/layout/clock_driver.gds"
parasitics = "rc"

[spice]
init = ["set num_threads=1"]
}

# ---- blocks of a run ----
test blocks-views "drawn blocks extracted, others schematic with their children" -body {
    sim::blocks [case_text sim_cells.spice]
} -result {{clock_driver extracted {}} {pump_core extracted {}} {comparator schematic level_shifter} {divider schematic level_shifter} {sequencer cells 2}}

test blocks-no-block "a subcircuit before any block fails" -body {
    sim::blocks [case_text sim_cells_no_block.spice]
} -returnCodes error -match glob -result {*before any block*}

test blocks-no-title "a file that is not a cells file fails" -body {
    sim::blocks [case_text sim_cells_no_title.spice]
} -returnCodes error -match glob -result {*not a signoff cells file*}

test blocks-missing "a missing cells file fails" -body {
    case_text sim_no_such_cells.spice
} -returnCodes error -match glob -result {*no file*}

# ---- parasitics ----
test parasitics-default "capacitance unless a cell asks for resistance" -body {
    sim::parasitics $config
} -result {pump_core c clock_driver rc}

# ---- tags ----
test tags-phrases "one phrase a block, resistance and children named" -body {
    sim::tags [sim::blocks [case_text sim_cells.spice]] [sim::parasitics $config] \
        [dict create clock_driver "3 level_shifters"]
} -result {clock_driver extracted (with wire resistance, with its 3 level_shifters); pump_core extracted (capacitance only); comparator schematic (its level_shifter schematic too); divider schematic (its level_shifter schematic too); sequencer as kit cells at transistor level (2 cell types)}

test tags-all-schematic "a run with no drawn block says schematic for each" -body {
    sim::tags {{pump_core schematic {}} {comparator schematic level_shifter}} {}
} -result {pump_core schematic; comparator schematic (its level_shifter schematic too)}

test drawn-children "the driver's schematic holds three level shifters" -body {
    set here [pwd]
    cd $::root
    set result [sim::drawn_children {{clock_driver extracted {}} {comparator schematic level_shifter}} \
        {level_shifter pump_stage pump_core clock_driver comparator divider}]
    cd $here
    set result
} -result {clock_driver {3 level_shifters}}

cleanupTests
