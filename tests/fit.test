# ------------------------------------------------------------------------------
# fit.test  known-answer tests of the model fit
# ------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts fit.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# a 15 V, 70 kOhm source at 90 and 100 uA
set light {8.7 90e-6}
set heavy {8.0 100e-6}

# ---- open-circuit voltage and output resistance ----
test pump-dc-known "15 V behind 70 kOhm from two loads" -body {
    set dc [fit::pump_dc $light $heavy]
    list [near [dict get $dc voc] 15.0 1e-9] [near [dict get $dc rout] 70e3 1e-6]
} -result {1 1}

test pump-dc-swapped "loads given heavy first fail" -body {
    fit::pump_dc $heavy $light
} -returnCodes error -match glob -result {fit: the heavier load draws no more current*}

test pump-dc-rising "an output that rises under load fails" -body {
    fit::pump_dc {8.0 90e-6} {8.7 100e-6}
} -returnCodes error -match glob -result {fit: the output does not fall under load*}

# ---- internal charge ----
# crossing times of 58 pF charged by the source above, with 1.8 MOhm and 5 uA
# on the output, from 5 V to 8.9 V
proc crossing_times {ctotal} {
    lassign [fit::thevenin 15.0 70e3 1.8e6 5e-6] settled conductance
    set tau [expr {$ctotal / $conductance}]
    list [expr {-$tau * log(($settled - 5.0) / $settled)}] [expr {-$tau * log(($settled - 8.9) / $settled)}]
}

test internal-charge-known "58 pF in all, 8 pF of it inside the pump" -body {
    lassign [crossing_times 58e-12] t1 t2
    set charge [fit::internal_charge 15.0 70e3 1.8e6 5e-6 5.0 $t1 8.9 $t2 50e-12]
    list [near [dict get $charge ctotal] 58e-12 1e-16] [near [dict get $charge cint] 8e-12 1e-16]
} -result {1 1}

test internal-charge-double "twice the time gives twice the capacitance" -body {
    lassign [crossing_times 116e-12] t1 t2
    set charge [fit::internal_charge 15.0 70e3 1.8e6 5e-6 5.0 $t1 8.9 $t2 50e-12]
    near [dict get $charge cint] 66e-12 1e-16
} -result 1

test internal-charge-reversed "crossings out of order fail" -body {
    fit::internal_charge 15.0 70e3 1.8e6 5e-6 5.0 2e-6 8.9 1e-6 50e-12
} -returnCodes error -match glob -result {fit: the crossings must rise*}

test internal-charge-unreached "a level above the settled output fails" -body {
    fit::internal_charge 9.0 70e3 1.8e6 5e-6 5.0 1e-6 8.9 2e-6 50e-12
} -returnCodes error -match glob -result {fit: the pump settles at*}

test internal-charge-garbled "a resistance that is not a number fails" -body {
    fit::internal_charge 15.0 abc 1.8e6 5e-6 5.0 1e-6 8.9 2e-6 50e-12
} -returnCodes error -match glob -result {fit: rout must be a positive number*}

# ---- line at a low output ----
test pump-current-known "58 pF rising 1 V in 200 ns, with 5 uA and 1.8 MOhm" -body {
    lassign [fit::pump_current 58e-12 1.8e6 5e-6 2.0 1.0e-6 3.0 1.2e-6] level current
    list [near $level 2.5 1e-12] [near $current [expr {290e-6 + 5e-6 + 2.5 / 1.8e6}] 1e-12]
} -result {1 1}

test line-known "6 V behind 10 kOhm from two points" -body {
    set line [fit::line {2.5 350e-6} {3.5 250e-6}]
    list [near [dict get $line voc] 6.0 1e-9] [near [dict get $line rout] 10e3 1e-6]
} -result {1 1}

test line-swapped "points given upper first fail" -body {
    fit::line {3.5 250e-6} {2.5 350e-6}
} -returnCodes error -match glob -result {fit: the points must be given in rising level*}

test line-rising-current "a current that rises with the level fails" -body {
    fit::line {2.5 250e-6} {3.5 350e-6}
} -returnCodes error -match glob -result {fit: the current does not fall*}

# ---- discharge path ----
test climb-low-header "a header level below 2 V climbs from 2 V" -body {
    list [fit::climb 1.43] [fit::climb 0]
} -result {{2 3 4} {2 3 4}}

test climb-high-header "a header level of 2.2 V climbs from 3 V, and 3.0 V from 4 V" -body {
    list [fit::climb 2.2] [fit::climb 3.0]
} -result {{3 4 5} {4 5 6}}

test climb-garbled "a header level that is not a number fails" -body {
    fit::climb 2.2V
} -returnCodes error -match glob -result {*not '2.2V'*}

test discharge-known "15 kOhm from its fall time" -body {
    set parallel [expr {1.0 / (1.0 / 15e3 + 1.0 / 1.8e6)}]
    set tfall [fit::fall_time 50.3e-12 $parallel 5e-6 9.0 3.6]
    near [fit::discharge_resistance 50.3e-12 1.8e6 5e-6 9.0 3.6 $tfall] 15e3 0.01
} -result 1

test discharge-double "twice the fall time gives about twice the resistance" -body {
    set parallel [expr {1.0 / (1.0 / 15e3 + 1.0 / 1.8e6)}]
    set tfall [fit::fall_time 50.3e-12 $parallel 5e-6 9.0 3.6]
    set resistance [fit::discharge_resistance 50.3e-12 1.8e6 5e-6 9.0 3.6 [expr {2 * $tfall}]]
    expr {$resistance > 29e3 && $resistance < 31e3}
} -result 1

test discharge-too-slow "a fall slower than the divider alone fails" -body {
    fit::discharge_resistance 50.3e-12 1.8e6 5e-6 9.0 3.6 1.0
} -returnCodes error -match glob -result {fit: the divider and sink alone*}

test discharge-low-start "an output that starts below the level fails" -body {
    fit::discharge_resistance 50.3e-12 1.8e6 5e-6 3.0 3.6 1e-6
} -returnCodes error -match glob -result {fit: the output starts at*}

cleanupTests
