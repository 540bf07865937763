# ------------------------------------------------------------------------------
# measure.test  known-answer tests of the waveform measurements
# ------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts measure.tcl]
source [file join $root scripts post_top.tcl]
source [file join $root scripts post_idle.tcl]
source [file join $root scripts post_trip.tcl]
source [file join $root scripts post_toggle.tcl]

proc near {value expected tolerance} {
    expr {$value ne "" && abs($value - $expected) <= $tolerance}
}

proc case_file {name} {
    file join $::root tests cases $name
}

# ramp 0 to 10 V over 10 us and back down over the next 10 us
set ramp_time  {0 10e-6 20e-6}
set ramp_value {0 10 0}

# ---- crossings ----
test crossing-rise "rising crossing of a ramp" -body {
    near [measure::crossing $ramp_time $ramp_value 3.6 rise] 3.6e-6 1e-12
} -result 1

test crossing-fall "falling crossing is on the way down, not up" -body {
    near [measure::crossing $ramp_time $ramp_value 3.6 fall] 16.4e-6 1e-12
} -result 1

test crossing-from "a crossing before the start time is skipped" -body {
    measure::crossing $ramp_time $ramp_value 3.6 rise 5e-6
} -result {}

test crossing-count "second rising crossing of a two-pulse wave" -body {
    near [measure::crossing {0 1 2 3 4} {0 2 0 2 0} 1.0 rise 0 2] 2.5 1e-12
} -result 1

test crossing-none "no crossing gives an empty result" -body {
    measure::crossing $ramp_time $ramp_value 12 rise
} -result {}

test crossing-direction "an unknown direction is an error" -body {
    measure::crossing $ramp_time $ramp_value 1 up
} -returnCodes error -match glob -result {*rise or fall*}

# ---- mean and extrema ----
test mean-step "mean of a step over a window half on each level" -body {
    near [measure::mean {0 1 1 2} {0 0 2 2} 0 2] 1.0 1e-12
} -result 1

test mean-window "mean of the ramp over its second quarter" -body {
    near [measure::mean $ramp_time $ramp_value 5e-6 10e-6] 7.5 1e-9
} -result 1

test mean-outside "a window past the run is an error" -body {
    measure::mean $ramp_time $ramp_value 5e-6 30e-6
} -returnCodes error -match glob -result {*outside the run*}

test extrema-high-first "high before low" -body {
    measure::extrema {0 1 2 3} {5 9 1 5} 0 3
} -result {1 9}

test extrema-low-first "low before high" -body {
    measure::extrema {0 1 2 3} {5 1 9 5} 0 3
} -result {1 9}

test last-outside "entry into the band for good after an excursion" -body {
    near [measure::last_outside {0 1 2 3 4 5} {0 10 12 10 10 10} 9 11 0 5] 2.5 1e-12
} -result 1

test last-outside-ends-out "a wave that ends outside has no entry" -body {
    measure::last_outside {0 1 2} {0 10 20} 9 11 0 2
} -result {}

# ---- waveform files ----
test read-missing "a missing file fails" -body {
    measure::read_wave [file join [temporaryDirectory] no_such.dat]
} -returnCodes error -match glob -result {*no waveform file*}

test read-garbled "a non-number fails" -body {
    measure::read_wave [case_file garbled.dat]
} -returnCodes error -match glob -result {*not a number*}

test read-nan "a NaN from a failed simulation fails" -body {
    measure::read_wave [case_file discharge_nan.dat]
} -returnCodes error -match glob -result {*'nan' is not a number*}

test read-short-row "a short row fails" -body {
    measure::read_wave [case_file short_row.dat]
} -returnCodes error -match glob -result {*expected 3*}

test read-missing-vector "asking for an absent vector fails" -body {
    measure::column [measure::read_wave [case_file two_points.dat]] ready
} -returnCodes error -match glob -result {*no vector 'ready'*}

# ---- top bench figures ----
set late  [top::figures [measure::read_wave [file join $root tests cases top_ready_late.dat]]]
set early [top::figures [measure::read_wave [file join $root tests cases top_ready_early.dat]]]

test top-level "regulated level, extremes and ripple" -body {
    list [near [dict get $late vreg_v] 9.0 1e-3] [near [dict get $late vreg_min_v] 8.95 1e-6] \
         [near [dict get $late vreg_max_v] 9.05 1e-6] [near [dict get $late ripple_mv] 100 0.1]
} -result {1 1 1 1}

test top-power "power is averaged over the regulation window only" -body {
    near [dict get $late pwr_mw] 0.4 1e-6
} -result 1

test top-sink "the sink's current is averaged over the regulation window only" -body {
    near [dict get $late isink_ua] 4.8 1e-6
} -result 1

test top-wake-ready-late "wake-up waits for a late ready" -body {
    near [dict get $late twake_us] 4.39 0.02
} -result 1

test top-wake-ready-early "wake-up waits for the level when ready is early" -body {
    near [dict get $early twake_us] 3.915 0.02
} -result 1

test top-discharge-late "discharge crossing 4.7 us after disable is seen" -body {
    near [dict get $late tdis_us] 4.7 0.01
} -result 1

test top-discharge-never "no crossing prints a failing figure" -body {
    dict get $early tdis_us
} -result 999

test top-no-enable "a run whose en never switches fails" -body {
    top::figures [measure::read_wave [case_file top_en_flat.dat]]
} -returnCodes error -match glob -result {*en never switches*}

# ---- discharge peak ----
test discharge-peak-second "the higher pulse after disable, coming second, and the spike before disable ignored" -body {
    set result [top::discharge_peak [measure::read_wave [case_file discharge_high_second.dat]]]
    list [near [dict get $result dis_peak_ma] 0.9 1e-9] [near [dict get $result dis_peak_vds_v] 5.5 1e-9]
} -result {1 1}

test discharge-peak-first "the higher pulse after disable, coming first" -body {
    set result [top::discharge_peak [measure::read_wave [case_file discharge_high_first.dat]]]
    list [near [dict get $result dis_peak_ma] 0.9 1e-9] [near [dict get $result dis_peak_vds_v] 8.0 1e-9]
} -result {1 1}

test discharge-reversed "current out of the drain only prints failing figures" -body {
    set result [top::discharge_peak [measure::read_wave [case_file discharge_reversed.dat]]]
    list [dict get $result dis_peak_ma] [dict get $result dis_peak_vds_v]
} -result {999 999}

test discharge-no-current "a waveform without the drain current fails" -body {
    top::discharge_peak [measure::read_wave [case_file top_ready_late.dat]]
} -returnCodes error -match glob -result {*no vector 'dis_id'*}

test discharge-missing "a missing discharge file fails" -body {
    top::discharge_peak [measure::read_wave [case_file no_such_discharge.dat]]
} -returnCodes error -match glob -result {*no waveform file*}

# ---- device stress ----
test stress-worst "worst share over classes, a negative voltage counted by size" -body {
    lassign [top::stress [file join $root tests cases stress_mixed.txt]] share label
    list [near $share [expr {5.0 / 5.5 * 100}] 1e-9] $label
} -result {1 {gate lift3b}}

test stress-unknown "an unknown class fails" -body {
    top::stress [file join $root tests cases stress_unknown.txt]
} -returnCodes error -match glob -result {*unknown stress class*}

test stress-missing "a missing stress file fails" -body {
    top::stress [file join $root tests cases no_such_stress.txt]
} -returnCodes error -match glob -result {*no stress file*}

# ---- idle bench figures ----
set idle [idle::figures [measure::read_wave [file join $root tests cases idle_off.dat]]]

test idle-parts "each supply is averaged over the last microsecond" -body {
    list [near [dict get $idle idd_off_vdd_ua] 0.4 1e-6] [near [dict get $idle idd_off_vddl_ua] 1.0 1e-6] \
         [near [dict get $idle idd_off_ua] 1.4 1e-6]
} -result {1 1 1}

test idle-late-disable "a window that is not wholly disabled fails" -body {
    idle::figures [measure::read_wave [file join $root tests cases idle_late_disable.dat]]
} -returnCodes error -match glob -result {*not low through*}

# ---- trip bench figures ----
proc case_wave {name} {
    measure::read_wave [file join $::root tests cases $name]
}

test trip-ramp "ramp trip level and the lowest staircase trip, low one in the middle" -body {
    set result [trip::figures [case_wave trip_ramp.dat] [case_wave trip_stair_low_middle.dat]]
    list [near [dict get $result vtrip_v] 8.96 0.001] [near [dict get $result vtrip_stair_v] 8.95 1e-9]
} -result {1 1}

test trip-stair-order "the lowest staircase trip when it comes first" -body {
    set result [trip::figures [case_wave trip_ramp.dat] [case_wave trip_stair_low_first.dat]]
    near [dict get $result vtrip_stair_v] 8.95 1e-9
} -result 1

test trip-never "a comparator that never trips prints a failing level" -body {
    dict get [trip::figures [case_wave trip_ramp_never.dat] [case_wave trip_stair_low_first.dat]] vtrip_v
} -result 0

# ---- core junctions ----
test junction-worst "largest signed bias of each class, worst one in the middle" -body {
    set worst [top::junctions [case_file junction_mixed.txt]]
    list [dict get $worst lift] [dict get $worst substrate] [dict get $worst clamp] [dict get $worst pass]
} -result {{0.45 lift4a} {-0.9 well_mid4b} {0.31 clamp4b} {0.95 pass2a}}

test junction-order "the same worst in the reverse order" -body {
    set worst [top::junctions [case_file junction_reversed.txt]]
    list [dict get $worst lift] [dict get $worst substrate] [dict get $worst header] [dict get $worst pull]
} -result {{0.45 lift4a} {-0.9 well_mid4b} {-3.3 header} {0.20 pull2a}}

test junction-missing-class "a file without a class fails" -body {
    top::junctions [case_file junction_no_header.txt]
} -returnCodes error -match glob -result {*no header junction*}

test junction-nan "a non-number fails" -body {
    top::junctions [case_file junction_nan.txt]
} -returnCodes error -match glob -result {*'nan' of pull2a is not a number*}

test junction-short-line "a line without its device fails" -body {
    top::junctions [case_file junction_short_line.txt]
} -returnCodes error -match glob -result {*is not CLASS DEVICE VOLTS*}

test junction-missing "a missing junction file fails" -body {
    top::junctions [case_file no_such_junction.txt]
} -returnCodes error -match glob -result {*no junction file*}

# ---- toggle bench figures ----
test toggle-good "two rises of ready, both at the level" -body {
    set result [toggle::figures [case_wave toggle_ready_good.dat]]
    list [dict get $result ready_rises] [dict get $result ready_early] [near [dict get $result vreg_v] 9.0 1e-3]
} -result {2 0 1}

test toggle-early-first "a rise far below the level, first of three" -body {
    set result [toggle::figures [case_wave toggle_ready_early_first.dat]]
    list [dict get $result ready_rises] [dict get $result ready_early] \
         [near [lindex [dict get $result early_times] 0] 1.0e-6 0.01e-6]
} -result {3 1 1}

test toggle-early-last "a rise while en is low, last of three" -body {
    set result [toggle::figures [case_wave toggle_ready_early_last.dat]]
    list [dict get $result ready_rises] [dict get $result ready_early] \
         [near [lindex [dict get $result early_times] 0] 19.7e-6 0.01e-6]
} -result {3 1 1}

test toggle-no-ready "a wave without ready fails" -body {
    toggle::figures [case_wave trip_ramp.dat]
} -returnCodes error -match glob -result {*no vector*}

cleanupTests
