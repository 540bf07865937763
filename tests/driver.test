# ------------------------------------------------------------------------------
# driver.test  known-answer tests of the driver bench's phase levels
# ------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts measure.tcl]
source [file join $root scripts post_driver.tcl]

proc near {value expected tolerance} {
    expr {$value ne "" && abs($value - $expected) <= $tolerance}
}

# the synthetic phases, written by their generator into a temporary folder
set cases [makeDirectory driver_cases]
exec [info nameofexecutable] [file join $root tests cases driver_make_cases.tcl] $cases

proc case_wave {name} {
    measure::read_wave [file join $::cases $name]
}

proc pick {result names} {
    lmap name $names { dict get $result $name }
}

set pha_worst [driver::figures [case_wave driver_pha_worst.dat]]
set phb_worst [driver::figures [case_wave driver_phb_worst.dat]]

# ---- low stretches ----
test stretches-edges "a stretch opens on the fall and closes on the next rise, not the other way" -body {
    driver::low_stretches {3 3 0 0 0 3 3 0 0} 0.5 2.5
} -result {{2 4} {7 8}}

test stretches-kick "a kick through 10% that falls back stays inside its stretch" -body {
    driver::low_stretches {3 0 1 0 0 3} 0.5 2.5
} -result {{1 4}}

test stretches-start "a phase low from the start has no stretch before its first rise" -body {
    driver::low_stretches {0 1 0 3 3 0 0} 0.5 2.5
} -result {{5 6}}

# ---- known answers, pha worst ----
test low-max-pha "highest level while low over every cycle, a kick over 10%" -body {
    list [near [dict get $pha_worst pha_low_max_v] 0.6 1e-6] [near [dict get $pha_worst pha_low_max_ns] 86 0.05] \
         [near [dict get $pha_worst phb_low_max_v] 0.3 1e-6] [near [dict get $pha_worst phb_low_max_ns] 111 0.05]
} -result {1 1 1 1}

test low-max-edges "the edges through 10% are not read as a level while low" -body {
    near [dict get $phb_worst pha_low_max_v] 0.05 1e-6
} -result 1

test minimum-sign "a dip below ground is a negative minimum, in the last stretch" -body {
    list [near [dict get $pha_worst pha_min_v] -0.45 1e-6] [near [dict get $pha_worst pha_min_ns] 206 0.05] \
         [near [dict get $pha_worst below_vss_v] 0.45 1e-6]
} -result {1 1 1}

test maximum "overshoot over vdd at the end of a rise" -body {
    list [near [dict get $pha_worst pha_max_v] 3.55 1e-6] [near [dict get $pha_worst pha_max_ns] 111 0.05] \
         [near [dict get $pha_worst pha_over_vdd_v] 0.25 1e-6] [near [dict get $pha_worst phb_max_v] 3.4 1e-6]
} -result {1 1 1 1}

# ---- worst phase in both orders ----
test worst-pha "pha worst in every figure" -body {
    pick $pha_worst {low_max_phase below_vss_phase over_vdd_phase}
} -result {pha pha pha}

test worst-phb "phb worst in every figure" -body {
    list {*}[pick $phb_worst {low_max_phase below_vss_phase over_vdd_phase}] \
         [near [dict get $phb_worst low_max_v] 0.5 1e-6] [near [dict get $phb_worst below_vss_v] 0.4 1e-6] \
         [near [dict get $phb_worst over_vdd_v] 0.2 1e-6]
} -result {phb phb phb 1 1 1}

test print-worst "the readable line names the worst phase" -body {
    set channel [open |[list [info nameofexecutable] << [join [list \
        "source [file join $root scripts measure.tcl]" \
        "source [file join $root scripts post_driver.tcl]" \
        "driver::print \[driver::figures \[measure::read_wave [file join $cases driver_phb_worst.dat]\]\]"] \n]] r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    list [lsearch -inline $lines {below_vss_v = *}] [string match "worst: phb 0.400 V below ground at 81.00 ns*" [lindex $lines end]]
} -result {{below_vss_v = 0.4} 1}

# ---- bad input ----
test stuck-phase "a phase that never switches fails" -body {
    driver::figures [case_wave driver_stuck.dat]
} -returnCodes error -match glob -result {*never falls*}

test no-supply "a run without the supply fails" -body {
    driver::figures [case_wave driver_no_vdd.dat]
} -returnCodes error -match glob -result {*no vector 'v(vdd)'*}

test garbled "a NaN from a failed simulation fails" -body {
    case_wave driver_nan.dat
} -returnCodes error -match glob -result {*'nan' is not a number*}

test missing "a missing waveform file fails" -body {
    case_wave no_such_driver.dat
} -returnCodes error -match glob -result {*no waveform file*}

removeDirectory driver_cases
cleanupTests
