# ------------------------------------------------------------------------------
# plots.test  data reduction behind the datasheet plots
# ------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts plots.tcl]

proc near {value expected tolerance} {
    expr {$value ne "" && abs($value - $expected) <= $tolerance}
}

proc case_file {name} {
    file join $::root tests cases $name
}

set small [measure::read_wave [case_file plots_ripple_small.dat]]
set large [measure::read_wave [case_file plots_ripple_large.dat]]

# ---- worst ripple ----
test ripple-value "peak-to-peak over the window of a 60 mV triangle" -body {
    near [plots::ripple $small] 0.060 1e-6
} -result 1

test ripple-pick-large-last "the larger ripple wins when it comes last" -body {
    lassign [plots::worst_ripple [dict create tt $small ff_hot $large]] corner ripple
    list $corner [near $ripple 0.140 1e-6]
} -result {ff_hot 1}

test ripple-pick-large-first "the larger ripple wins when it comes first" -body {
    lassign [plots::worst_ripple [dict create ff_hot $large tt $small]] corner ripple
    list $corner [near $ripple 0.140 1e-6]
} -result {ff_hot 1}

test ripple-pick-none "no runs to compare fails" -body {
    plots::worst_ripple {}
} -returnCodes error -match glob -result {*no runs*}

test ripple-slice "a slice of 1 us inside the window, with the window's extremes" -body {
    set slice [plots::ripple_slice $large]
    set times [lmap row [dict get $slice rows] {lindex $row 0}]
    list [near [expr {[lindex $times end] - [lindex $times 0]}] 1.0 1e-9] \
         [expr {[lindex $times 0] >= 1.1 - 1e-9 && [lindex $times end] <= 6.1 + 1e-9}] \
         [near [dict get $slice low] 8.93 1e-6] [near [dict get $slice high] 9.07 1e-6]
} -result {1 1 1 1}

# ---- wake-up ----
test wake-ready "ready marker in us from en rising, on the vout ramp" -body {
    set marker [dict get [plots::wake $small] ready]
    list [near [lindex $marker 0] 0.78 1e-6] [near [lindex $marker 1] 7.9 1e-3]
} -result {1 1}

test wake-start "the curve starts at the run's start and is timed from en rising" -body {
    near [lindex [dict get [plots::wake $small] rows] 0 0] -0.11 1e-6
} -result 1

# ---- run figures ----
test figures-regulating "figures of a run that regulates" -body {
    set figures [plots::run_figures [case_file plots_curves/load_low/spec/regulation/tt_iload_5u/run.log]]
    list [near [dict get $figures vreg_v] 8.94665 1e-9] [near [dict get $figures iload_ua] 13.4162 1e-9] \
         [dict get $figures regulating]
} -result {1 1 1}

test figures-garbled "a figure that is not a number fails" -body {
    plots::run_figures [case_file plots_run_garbled.log]
} -returnCodes error -match glob -result {*iload_ua '1.3.4' is not a number*}

test figures-short "a log without vdd_v fails" -body {
    plots::run_figures [case_file plots_run_short.log]
} -returnCodes error -match glob -result {*prints no vdd_v*}

test figures-no-ready "a log that says nothing of ready fails" -body {
    plots::run_figures [case_file plots_run_no_ready.log]
} -returnCodes error -match glob -result {*neither tready_us*}

test figures-late-ready "a ready inside the averaging window fails" -body {
    plots::run_figures [case_file plots_run_late_ready.log]
} -returnCodes error -match glob -result {*ready rose 12.8 us after en, inside the averaging window from 11.9 us*}

test figures-missing "a missing run log fails" -body {
    plots::run_figures [case_file plots_no_such_run.log]
} -returnCodes error -match glob -result {*no run log*}

# ---- curves ----
test curve-order "points sorted by measured current, drop-out marked" -body {
    set curve [plots::curve [case_file plots_curves] load_* iload_ua]
    set points [dict get $curve points]
    list [lmap point $points {dict get $point iload_ua}] [lmap point $points {dict get $point regulating}] \
         [dict get $curve netlist] [plots::common $points vdd]
} -result {{13.4162 95.2} {1 0} {pump_core extracted, other blocks schematic} 3.3}

test curve-none "a pattern with no runs fails" -body {
    plots::curve [case_file plots_curves] vdd_* vdd_v
} -returnCodes error -match glob -result {*no regulation runs*}

# ---- missing inputs ----
test top-missing "a folder without the corner runs fails" -body {
    plots::top_waves [case_file plots_curves]
} -returnCodes error -match glob -result {*no waveform file*}

test netlist-missing "a run without its cells file has no known netlist" -body {
    plots::netlist [case_file plots_curves/load_low]
} -returnCodes error -match glob -result {*netlist is unknown*}

test script-missing-input "the script exits non-zero on a missing folder and draws nothing" -body {
    set out [makeDirectory plots_out]
    set failed [catch {exec tclsh [file join $root scripts plots.tcl] $out --label test \
        --curves [case_file plots_no_such_folder] --only load 2>@1} message]
    list $failed [string match {*no regulation runs*} $message] [file exists [file join $out load.png]]
} -cleanup {
    removeDirectory plots_out
} -result {1 1 0}

test script-missing-option "a plot without its input option fails" -body {
    catch {exec tclsh [file join $root scripts plots.tcl] [temporaryDirectory] --label test --only ripple 2>@1} message
    set message
} -match glob -result {*ripple.png needs --top-runs*}

cleanupTests
