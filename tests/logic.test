# ------------------------------------------------------------------------------
# logic.test  logic bench parsers, model and its harnesses
# ------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts logic.tcl]
source [file join $root scripts post_top.tcl]

namespace eval logic_test {}

proc logic_test::near {value expected tolerance} {
    expr {$value ne "" && abs($value - $expected) <= $tolerance}
}

proc logic_test::case_text {name} {
    set channel [open [file join $::root tests cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# ---- bench output ----
test bench-pass "a clean bench output gives no failures" -body {
    lassign [logic::parse_bench [logic_test::case_text logic_bench_pass.txt]] failures checks lines
    list $failures $checks [llength $lines]
} -result {0 31747 0}

test bench-two "two failed checks are counted and listed" -body {
    lassign [logic::parse_bench [logic_test::case_text logic_bench_two.txt]] failures checks lines
    list $failures [llength $lines] [string match "FAIL comparator stuck high:*" [lindex $lines 1]]
} -result {2 2 1}

test bench-truncated "a run cut off before its summary is an error" -body {
    logic::parse_bench [logic_test::case_text logic_bench_truncated.txt]
} -returnCodes error -match glob -result {*0 failures lines*}

test bench-mismatch "a summary that disagrees with its FAIL lines is an error" -body {
    logic::parse_bench [logic_test::case_text logic_bench_mismatch.txt]
} -returnCodes error -match glob -result {*1 FAIL lines but failures = 2*}

test bench-no-checks "a bench that ran no checks is an error" -body {
    logic::parse_bench [logic_test::case_text logic_bench_no_checks.txt]
} -returnCodes error -match glob -result {*no count of checks*}

test reset-three "unknown bits of the reset test" -body {
    logic::parse_reset [logic_test::case_text logic_reset_three.txt]
} -result 3

test reset-garbled "a reset count that is not a number is an error" -body {
    logic::parse_reset [logic_test::case_text logic_reset_garbled.txt]
} -returnCodes error -match glob -result {*not a count*}

test reset-missing "bench output holds no reset count" -body {
    logic::parse_reset [logic_test::case_text logic_bench_pass.txt]
} -returnCodes error -match glob -result {*0 reset_unknown lines*}

test clock-net "the R2 clock net is found in a netlist" -body {
    logic::has_clock_net [file join $root tests cases logic_netlist_core_clk.v]
} -result 1

test clock-net-renamed "a netlist whose gated clock was renamed lacks it" -body {
    logic::has_clock_net [file join $root tests cases logic_netlist_renamed.v]
} -result 0

test clock-net-missing "a missing design file is an error" -body {
    logic::has_clock_net [file join $root tests cases logic_absent.v]
} -returnCodes error -match glob -result {*no design file*}

test totals "failures add up, reset_unknown takes the worse design" -body {
    logic::totals {rtl {failures 1 reset_unknown 0} netlist {failures 2 reset_unknown 2}}
} -result {3 2}

# ---- model harnesses ----
set logic_test::scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] logic_test_[pid]]
file mkdir $logic_test::scratch

# a full parameter set, so the known answers do not follow the model's defaults
set logic_test::fixed {
    vdd_v 3.3  voc_v 14.5  rout_ohm 54e3  cint_f 7.5e-12  vstart_v 0  rstart_ohm 20e3
    voc_low_v 0  rout_low_ohm 1e3
    vtrip_rise_v 8.95  vtrip_fall_v 8.93
    tcmp_rise_ns 20  tcmp_fall_ns 20  cload_f 50e-12  iload_a 5e-6  rdiv_ohm 1.8e6  cdiv_f 0.5e-12
    rdis_ohm 15.5e3  ivdd_ratio 5  iq_vdd_a 15e-6  iq_vddl_a 15e-6  tstep_ns 0.5
    midpoint_drift_v_per_s 0  midpoint_clamp_v 0.5  mim_peak_v 4.02
}

proc logic_test::plusargs {changes} {
    set arguments {}
    dict for {name value} [dict merge $logic_test::fixed $changes] { lappend arguments +$name=$value }
    return $arguments
}

proc logic_test::build {top} {
    set kit [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
    set image [file join $logic_test::scratch $top.vvp]
    exec iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o $image -s $top \
        $kit/primitives.v $kit/sky130_fd_sc_hd.v [file join $::root rtl sequencer.sv] \
        [file join $::root model demand_boost_model.sv] [file join $::root tb $top.sv] 2>@1
    return $image
}

proc logic_test::top_figures {changes} {
    set wave [file join $logic_test::scratch top.dat]
    exec vvp -n [logic_test::build model_top_tb] +wave=$wave {*}[logic_test::plusargs $changes] 2>@1
    return [top::figures [measure::read_wave $wave]]
}

# wake-up from the exact RC rise: the pump starts 100.5 ns after en (second
# clock edge), and ready follows the trip by the comparator delay and 2 to 3
# cycles of synchroniser
proc logic_test::expected_wake_us {capacitance} {
    set conductance [expr {1 / 54e3 + 1 / 1.8e6}]
    set v_final [expr {(14.5 / 54e3 - 5e-6) / $conductance}]
    set tau_us [expr {$capacitance / $conductance * 1e6}]
    set trip_us [expr {$tau_us * log($v_final / ($v_final - 8.95))}]
    return [expr {0.1005 + $trip_us + 0.020 + 0.125}]
}

test model-wake "wake-up with the pump's internal charge" -body {
    set figures [logic_test::top_figures {}]
    set expected [logic_test::expected_wake_us [expr {50e-12 + 0.5e-12 + 7.5e-12}]]
    logic_test::near [dict get $figures twake_us] $expected 0.030
} -result 1

test model-wake-no-cint "wake-up without the internal charge is earlier" -body {
    set figures [logic_test::top_figures {cint_f 0}]
    set expected [logic_test::expected_wake_us [expr {50e-12 + 0.5e-12}]]
    logic_test::near [dict get $figures twake_us] $expected 0.030
} -result 1

test model-discharge "discharge time from the RC decay with the sink" -body {
    set figures [logic_test::top_figures {}]
    set conductance [expr {1 / 15.5e3 + 1 / 1.8e6}]
    set tau_us [expr {50.5e-12 / $conductance * 1e6}]
    set offset [expr {5e-6 / $conductance}]
    set fastest [expr {$tau_us * log(([dict get $figures vreg_min_v] + $offset) / (3.6 + $offset))}]
    set slowest [expr {$tau_us * log(([dict get $figures vreg_max_v] + $offset) / (3.6 + $offset))}]
    set tdis [dict get $figures tdis_us]
    expr {$tdis >= $fastest - 0.002 && $tdis <= $slowest + 0.002}
} -result 1

# Without cint the pump's mean output current equals the load's over the
# window, up to one ripple of charge on 50.5 pF (about 5% of the power).
test model-power "supply power from charge balance in regulation" -body {
    set figures [logic_test::top_figures {cint_f 0}]
    set load [expr {5e-6 + [dict get $figures vreg_v] / 1.8e6}]
    set expected_mw [expr {(3.3 * (5 * $load + 15e-6) + 1.8 * 15e-6) * 1e3}]
    logic_test::near [dict get $figures pwr_mw] $expected_mw [expr {0.06 * $expected_mw}]
} -result 1

# The start path alone, with the pump's output resistance made huge, holds the
# output at the Thevenin level of vstart through rstart against the divider
# and a 50 uA sink.
test model-start-path "output through the header and pass devices alone" -body {
    set figures [logic_test::top_figures {rout_ohm 1e12 vstart_v 2.0 rstart_ohm 10e3 iload_a 50e-6}]
    set expected [expr {(2.0 / 10e3 - 50e-6) / (1 / 10e3 + 1 / 1.8e6)}]
    list [logic_test::near [dict get $figures vreg_v] $expected 0.001] [dict get $figures twake_us]
} -result {1 999}

test model-garbled "a parameter that is not a number stops the model" -body {
    exec vvp -n [logic_test::build model_top_tb] +wave=[file join $logic_test::scratch garbled.dat] +rout_ohm=54k 2>@1
} -returnCodes error -match glob -result {*rout_ohm=54k is not a number*}

test top-no-wave "the top harness refuses to run without +wave" -body {
    exec vvp -n [logic_test::build model_top_tb] 2>@1
} -returnCodes error -match glob -result {*+wave=FILE is required*}

# post_top interpolates vout at the en crossing, where the model has already
# begun to discharge, so its window may end up to 3 mV low; the burst bench
# stops at its last sample before en falls.
test bursts-match-top "the burst bench measures the first burst as post_top does" -body {
    set figures [logic_test::top_figures {}]
    set records [file join $logic_test::scratch records.txt]
    exec vvp -n [logic_test::build model_bursts_tb] +bursts=2 +records=$records {*}[logic_test::plusargs {}] 2>@1
    set channel [open $records r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    lassign [lindex $lines 1] burst wake_us level_v ripple_mv midpoint_v mim_peak_v tdis_us
    list [llength $lines] $burst \
        [logic_test::near $wake_us   [dict get $figures twake_us]  0.001] \
        [logic_test::near $level_v   [dict get $figures vreg_v]    0.0005] \
        [logic_test::near $ripple_mv [dict get $figures ripple_mv] 3.5] \
        [logic_test::near $tdis_us   [dict get $figures tdis_us]   0.001]
} -result {3 1 1 1 1 1}

test bursts-midpoint "midpoint offset grows while enabled and is clamped when disabled" -body {
    set records [file join $logic_test::scratch records.txt]
    exec vvp -n [logic_test::build model_bursts_tb] +bursts=4 +records=$records \
        {*}[logic_test::plusargs {midpoint_drift_v_per_s 1e4}] 2>@1
    set channel [open $records r]
    set lines [lrange [split [string trim [read $channel]] \n] 1 end]
    close $channel
    set result {}
    foreach line [list [lindex $lines 0] [lindex $lines 3]] {
        lassign $line burst wake_us level_v ripple_mv midpoint_v mim_peak_v
        lappend result [format %.3f $midpoint_v] [format %.3f $mim_peak_v]
    }
    set result
} -result {0.150 4.170 0.500 4.620}

test bursts-no-records "the burst bench refuses to run without +records" -body {
    exec vvp -n [logic_test::build model_bursts_tb] +bursts=1 2>@1
} -returnCodes error -match glob -result {*+records=FILE is required*}

test bursts-garbled-count "a burst count that is not a number is an error" -body {
    exec vvp -n [logic_test::build model_bursts_tb] +bursts=ten +records=[file join $logic_test::scratch records.txt] 2>@1
} -returnCodes error -match glob -result {*not a positive count*}

file delete -force $logic_test::scratch
cleanupTests
