# ------------------------------------------------------------------------------
# datasheet.test  the datasheet generator's readers and its row table
# ------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts datasheet.tcl]
cd $root

proc case_file {name} {
    return [file join tests cases datasheet $name]
}

# ---- readers ----
test values-read "rows of a values file, each as its five fields" -body {
    sheet::values [case_file signoff_values.csv]
} -result {{wake ss_cold 4.12345 us extracted} {wake tt 3.45 us extracted} {logic_bench tt 0.0 {} configured}}

test values-header "a values file with another header fails" -body {
    sheet::values [case_file values_header.csv]
} -returnCodes error -match glob -result {*has another header*}

test values-short "a line with too few fields fails" -body {
    sheet::values [case_file values_short_line.csv]
} -returnCodes error -match glob -result {*unreadable line 'wake,tt,3.45'*}

test values-missing "a missing values file fails" -body {
    sheet::values [case_file no_such_values.csv]
} -returnCodes error -match glob -result {*missing tests/cases/datasheet/no_such_values.csv*}

test figures-garbled "a fitted figure that is not a number fails" -body {
    sheet::figures [case_file figures_garbled.log]
} -returnCodes error -match glob -result {*twake_us = 3.5x is not a number*}

# ---- the sign-off run against the sources ----
test inputs-same "a report whose inputs are unchanged is read" -body {
    dict get [sheet::check_inputs [case_file report_same.json]] verdict
} -result OPEN

test inputs-changed "a report run on other sources fails and names the file" -body {
    sheet::check_inputs [case_file report_changed.json]
} -returnCodes error -match glob -result {*run on other sources (tests/cases/datasheet/input.txt changed)*}

test inputs-none "a report without inputs fails" -body {
    sheet::check_inputs [case_file report_no_inputs.json]
} -returnCodes error -match glob -result {*lists no inputs*}

# ---- numbers and the row table ----
test number-digits "four significant digits, small and large" -body {
    list [sheet::number 8.95432] [sheet::number 113.54] [sheet::number 0.012345] [sheet::number 0] [sheet::number -]
} -result {8.954 113.5 0.01235 0 -}

test rows-columns "each corner's model, schematic and sign-off figures side by side, in either file order; a command without corners shown so" -body {
    set models [dict create tt [dict create twake_us 3.55]]
    sheet::rows_table [case_file limits.toml] [sheet::values [case_file signoff_values.csv]] \
        [sheet::values [case_file schematic_values.csv]] $models
} -result {{wake-up {at most 10} us ss_cold {} 4.000 4.123} {wake-up {at most 10} us tt 3.550 3.300 3.450} {power {at most 1.0} mW {} {} {} {not measured}} {{logic bench failures} {at most 0} {} {no corner} {} {} 0}}

# ---- planted faults ----
test faults-rows "each fault of a configuration with its description and the report's word; one the report lacks is not run" -body {
    sheet::fault_rows [case_file faults.toml] [case_file report_faults.json]
} -result {{``tests/cases/datasheet/fault_caught.patch`` {the ready flop has lost its reset, so it powers up unknown.} {faults, spec:logic_reset} {pass: caught by spec:logic_reset: 1 (at most 0) at tt}} {``tests/cases/datasheet/fault_not_run.patch`` {a second case that the report does not list.} {faults, spec:wake} {not run}}}

test faults-no-description "a patch that does not start with its description fails" -body {
    sheet::fault_rows [case_file faults_bad.toml] [case_file report_faults.json]
} -returnCodes error -match glob -result {*fault_no_description.patch does not start with its description*}

test faults-no-section "a report without a faults section fails" -body {
    sheet::fault_rows [case_file faults.toml] [case_file report_same.json]
} -returnCodes error -match glob -result {*has no faults section*}

test limit-stretch "a stretch row's limit says that it gates nothing; a row without a bound is printed" -body {
    list [sheet::limit {max 5 stretch true}] [sheet::limit {stretch true}] [sheet::limit {min 8.64 max 9.36}]
} -result {{at most 5, stretch, gates nothing} printed {at least 8.64, at most 9.36}}

cleanupTests
