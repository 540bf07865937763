# ------------------------------------------------------------------------------
# sim.tcl  whole-macro run at one corner for make sim
# ------------------------------------------------------------------------------
# usage: tclsh scripts/sim.tcl CORNER VDD TEMP   (VDD and TEMP may be empty)

namespace eval sim {
    variable config signoff/demand_boost.toml

    # process letters to the locked corners
    variable corners {tt tt ss ss_cold ff ff_hot ss_cold ss_cold ff_hot ff_hot}
}

proc sim::error {message} {
    return -code error "sim: $message"
}

proc sim::read_file {path} {
    if {![file readable $path]} { sim::error "no file $path" }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# parasitics of each [[cell]] of a configuration: a dict of cell -> c or rc
proc sim::parasitics {text} {
    set result [dict create]
    set name ""
    set in_cell 0
    foreach line [split $text \n] {
        if {[regexp {^\s*\[} $line]} {
            set name ""
            set in_cell [regexp {^\s*\[\[cell\]\]} $line]
        } elseif {$in_cell && [regexp {^\s*name\s*=\s*"([^"]+)"} $line -> value]} {
            set name $value
            dict set result $name c
        } elseif {$in_cell && $name ne "" && [regexp {^\s*parasitics\s*=\s*"([^"]+)"} $line -> value]} {
            dict set result $name $value
        }
    }
    return $result
}

# Blocks of a run as signoff netlisted them, from the cells file beside its
# deck: a list of {block view children}, view "extracted" or "schematic",
# children the schematic subcircuits netlisted inside a schematic block.
# The kit's logic cells are gathered into one entry, "sequencer".
proc sim::blocks {text} {
    set lines [split $text \n]
    if {![string match "\* The cells of bench *" [lindex $lines 0]]} {
        sim::error "not a signoff cells file"
    }
    set blocks {}
    set logic 0
    set block ""
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\* (\S+?)(, extracted by .*)?$} $line -> name extracted]} {
            if {$block ne ""} { lappend blocks [list $block $view $children] }
            set block $name
            set view [expr {$extracted eq "" ? "schematic" : "extracted"}]
            set children {}
        } elseif {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            if {$block eq ""} { sim::error "subcircuit $name before any block" }
            if {$name ne $block && $name ni $children} { lappend children $name }
        }
    }
    if {$block ne ""} { lappend blocks [list $block $view $children] }

    set result {}
    foreach entry $blocks {
        if {[string match sky130_fd_sc_* [lindex $entry 0]]} {
            incr logic
        } else {
            lappend result $entry
        }
    }
    if {![llength $result]} { sim::error "the cells file names no block" }
    if {$logic} { lappend result [list sequencer cells $logic] }
    return $result
}

# one phrase a block, as printed beside each figure
proc sim::tags {blocks parasitics {drawn_children {}}} {
    set phrases {}
    foreach entry $blocks {
        lassign $entry block view children
        switch $view {
            extracted {
                set kind [expr {[dict exists $parasitics $block] && [dict get $parasitics $block] eq "rc"
                                ? "with wire resistance" : "capacitance only"}]
                set phrase "$block extracted ($kind"
                if {[dict exists $drawn_children $block]} {
                    append phrase ", with its [dict get $drawn_children $block]"
                }
                append phrase ")"
            }
            schematic {
                set phrase "$block schematic"
                if {[llength $children]} { append phrase " (its [join $children {, }] schematic too)" }
            }
            cells {
                set phrase "sequencer as kit cells at transistor level ($children cell types)"
            }
        }
        lappend phrases $phrase
    }
    return [join $phrases "; "]
}

# the drawn children of a block, counted from its schematic's instances
proc sim::drawn_children {blocks library} {
    set result [dict create]
    foreach entry $blocks {
        lassign $entry block view
        if {$view ne "extracted"} continue
        set path [file join spice $block.spice]
        if {![file readable $path]} continue
        set counts [dict create]
        foreach line [split [sim::read_file $path] \n] {
            if {[regexp {^X\S*\s.*\s(\S+)\s*$} $line -> model] && $model in $library} {
                dict incr counts $model
            }
        }
        set parts {}
        dict for {model count} $counts {
            lappend parts [expr {$count == 1 ? $model : "$count ${model}s"}]
        }
        if {[llength $parts]} { dict set result $block [join $parts " and "] }
    }
    return $result
}

proc sim::main {corner vdd temp} {
    variable config
    variable corners
    if {![dict exists $corners $corner]} { sim::error "CORNER must be tt, ss or ff, not '$corner'" }
    set locked [dict get $corners $corner]
    set command [list signoff sim $config top --corner $locked]
    set at {}
    if {$vdd ne ""} { lappend at "vdd=$vdd" }
    if {$temp ne ""} { lappend at "temp=$temp" }
    foreach setting $at { lappend command --at $setting }
    set out [join [list build/sim/$corner {*}$at] _]
    lappend command --out $out

    puts [join $command]
    if {[catch {exec {*}$command 2>@1} output]} {
        puts $output
        sim::error "the top bench failed"
    }
    puts $output

    # the blocks as this run netlisted them
    set cells [glob -nocomplain -directory [file join $out spec top] */cells.spice]
    if {[llength $cells] != 1} { sim::error "expected one cells file under $out/spec/top, found [llength $cells]" }
    set text [sim::read_file $config]
    regexp {cells\s*=\s*\[([^\]]*)\]} $text -> library
    set library [regexp -all -inline {[A-Za-z_0-9]+} $library]
    set blocks [sim::blocks [sim::read_file [lindex $cells 0]]]
    set view [sim::tags $blocks [sim::parasitics $text] [sim::drawn_children $blocks $library]]

    set figures [dict create]
    foreach {match name value} [regexp -all -inline {(\w+)\s*=\s*([-+0-9.eE]+)} $output] {
        dict set figures $name $value
    }
    puts ""
    foreach {name label unit} {twake_us "wake-up time" us vreg_v "regulated level" V ripple_mv "ripple" mV} {
        if {![dict exists $figures $name]} { sim::error "the run printed no $name" }
        puts [format "%-16s %10.4g %-3s (%s)" $label [dict get $figures $name] $unit $view]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sim::main {*}[lrange [concat $argv {"" "" ""}] 0 2]} message]} {
        puts stderr $message
        exit 1
    }
}
