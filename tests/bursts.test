# ------------------------------------------------------------------------------
# bursts.test  known-answer tests of the burst records summary
# ------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts bursts.tcl]

proc case_file {name} {
    file join $::root tests cases $name
}

# three bursts: the worst of each column sits in a different one
test summary-extremes "least and greatest of each column" -body {
    set result [bursts::summary [case_file bursts_three.txt]]
    list [dict get $result bursts] \
        [dict get $result wake_us_min] [dict get $result wake_us_max] \
        [dict get $result level_v_min] [dict get $result level_v_max] \
        [dict get $result ripple_mv_max] [dict get $result tdis_us_max]
} -result {3 3.20 3.80 8.93 8.97 90.0 0.70}

test summary-last-midpoint "midpoint offset of the last burst, not the largest" -body {
    dict get [bursts::summary [case_file bursts_three.txt]] midpoint_last_v
} -result 2.0e-05

test summary-missing "a missing file fails" -body {
    bursts::summary [case_file no_such_records.txt]
} -returnCodes error -match glob -result {bursts: no records file*}

test summary-short-row "a short line fails" -body {
    bursts::summary [case_file bursts_short_row.txt]
} -returnCodes error -match glob -result {*line 3 has 6 values}

test summary-garbled "a value that is not a number fails" -body {
    bursts::summary [case_file bursts_garbled.txt]
} -returnCodes error -match glob -result {*'nan' is not a number}

test summary-header "a file with other columns fails" -body {
    bursts::summary [case_file bursts_old_header.txt]
} -returnCodes error -match glob -result {*does not start with the header*}

cleanupTests
