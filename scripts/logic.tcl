# ------------------------------------------------------------------------------
# logic.tcl  sequencer benches in Icarus, RTL and synthesised netlist
# ------------------------------------------------------------------------------
# usage: tclsh scripts/logic.tcl   (from the project root; make logic first)

namespace eval logic {
    variable designs {rtl rtl/sequencer.sv netlist build/logic/sequencer.v}
    variable model   model/demand_boost_model.sv
}

proc logic::error {message} {
    return -code error "logic: $message"
}

# ---- parsers ----

# unknown output bits printed by the reset test
proc logic::parse_reset {output} {
    set counts [regexp -all -inline -line {^reset_unknown = (\S+)$} $output]
    if {[llength $counts] != 2} { logic::error "reset test printed [expr {[llength $counts] / 2}] reset_unknown lines, expected 1" }
    set count [lindex $counts 1]
    if {![string is digit -strict $count]} { logic::error "reset_unknown '$count' is not a count" }
    return $count
}

# failures of sequencer_tb and its FAIL lines; the two must agree
proc logic::parse_bench {output} {
    set summaries [regexp -all -inline -line {^failures = (\S+)$} $output]
    if {[llength $summaries] != 2} { logic::error "bench printed [expr {[llength $summaries] / 2}] failures lines, expected 1" }
    set failures [lindex $summaries 1]
    if {![string is digit -strict $failures]} { logic::error "failures '$failures' is not a count" }

    if {![regexp -line {^checks = (\d+)$} $output -> checks] || $checks == 0} {
        logic::error "bench printed no count of checks run"
    }

    set fail_lines [regexp -all -inline -line {^FAIL .*$} $output]
    if {[llength $fail_lines] != $failures} {
        logic::error "bench printed [llength $fail_lines] FAIL lines but failures = $failures"
    }
    return [list $failures $checks $fail_lines]
}

# the gated root clock that the R2 check watches, declared in a design file
proc logic::has_clock_net {path} {
    if {![file readable $path]} { logic::error "no design file $path" }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [regexp {\m(wire|logic)\s+core_clk\s*;} $text]
}

# failures add up over the designs; reset_unknown is the worse design's
proc logic::totals {results} {
    set failures 0
    set unknown 0
    foreach {label result} $results {
        incr failures [dict get $result failures]
        set unknown [expr {max($unknown, [dict get $result reset_unknown])}]
    }
    return [list $failures $unknown]
}

# ---- runs ----

proc logic::simulate {label top sources image} {
    if {[catch {exec iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o $image -s $top {*}$sources 2>@1} message]} {
        logic::error "$label $top does not compile: $message"
    }
    if {[catch {exec vvp -n $image 2>@1} output]} { logic::error "$label $top run failed: $output" }
    return $output
}

proc logic::run_design {label design kit work} {
    variable model
    if {![logic::has_clock_net $design]} { logic::error "$label $design declares no core_clk for the R2 check" }
    set cells [list $kit/primitives.v $kit/sky130_fd_sc_hd.v]

    set output [logic::simulate $label sequencer_reset_tb \
        [concat $cells [list $design tb/sequencer_reset_tb.sv]] [file join $work reset_$label.vvp]]
    set unknown [logic::parse_reset $output]
    puts "$label: $unknown unknown output bits after reset"

    set output [logic::simulate $label sequencer_tb \
        [concat $cells [list $design $model tb/sequencer_tb.sv]] [file join $work bench_$label.vvp]]
    lassign [logic::parse_bench $output] failures checks fail_lines
    foreach line $fail_lines { puts "$label: $line" }
    puts "$label: $failures failed of $checks checks in sequencer_tb"

    return [dict create failures $failures reset_unknown $unknown]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        if {![info exists env(PDK_ROOT)]} { logic::error "PDK_ROOT is not set" }
        set kit  [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
        set work [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "build/logic"}]
        file mkdir $work
        if {![file readable build/logic/sequencer.v]} { logic::error "no synthesised netlist; run make logic" }

        set results {}
        foreach {label design} $logic::designs {
            lappend results $label [logic::run_design $label $design $kit $work]
        }
        lassign [logic::totals $results] failures unknown
        puts "failures = $failures"
        puts "reset_unknown = $unknown"
    } message]} {
        puts stderr $message
        exit 1
    }
}
