# ------------------------------------------------------------------------------
# datasheet.tcl  doc/datasheet.rst from the last runs
# ------------------------------------------------------------------------------
# usage: tclsh scripts/datasheet.tcl TEMPLATE OUT.rst LABEL
#   (from the project root, after make datasheet's runs; LABEL names them)
package require csv
package require json
package require sha256

namespace eval sheet {
    variable corners  {tt ss_cold ff_hot}
    variable signoff  build/signoff
    variable runs     build/datasheet
    variable blocks   {pump_core comparator divider}

    # rows of the model's top run, by the sign-off figure they stand beside
    variable model_figures {
        top.vreg_v vreg_v  top.vreg_min_v vreg_min_v  top.vreg_max_v vreg_max_v
        top.twake_us twake_us  top.ripple_mv ripple_mv  top.pwr_mw pwr_mw
        top.tdis_us tdis_us  model.twake_us twake_us
    }

    # fitted parameters: name, unit, words
    variable parameters {
        voc_v         V    "open-circuit voltage"
        rout_kohm     kOhm "output resistance"
        cint_pf       pF   "internal charge as a capacitance"
        voc_low_v     V    "open-circuit voltage of the low-output line"
        rout_low_kohm kOhm "output resistance of the low-output line"
        vstart_v      V    "output through the header alone"
        rstart_kohm   kOhm "resistance of that path"
        vtrip_rise_v  V    "rising trip, referred to vout"
        vtrip_fall_v  V    "falling trip, referred to vout"
        tcmp_rise_ns  ns   "comparator delay, rising"
        tcmp_fall_ns  ns   "comparator delay, falling"
        rdiv_mohm     MOhm "divider resistance"
        cdiv_pf       pF   "divider capacitance at vout"
        rdis_kohm     kOhm "discharge path"
        ivdd_ratio    ""   "VDD current per pump output current"
        iq_vdd_ua     uA   "VDD current, pump idle"
        iq_vddl_ua    uA   "vddl current, pump idle"
    }
}

proc sheet::error {message} {
    return -code error "datasheet: $message"
}

proc sheet::read {path} {
    if {![file readable $path]} { sheet::error "missing $path" }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    return $text
}

# ---- inputs ----

# [[spec]] blocks of a limits file, as dicts of their keys
proc sheet::specs {path} {
    set result {}
    set inside 0
    foreach line [split [sheet::read $path] \n] {
        set line [string trim $line]
        if {[regexp {^\[} $line]} {
            if {$inside} { lappend result $current }
            set inside [expr {$line eq "\[\[spec\]\]"}]
            set current [dict create]
            continue
        }
        if {!$inside || ![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} continue
        if {[regexp {^"(.*)"$} $value -> text]} { set value $text }
        dict set current $key $value
    }
    if {$inside} { lappend result $current }
    return $result
}

# rows of a spec/values.csv: row where value unit netlist
proc sheet::values {path} {
    set lines [split [string trim [sheet::read $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} { sheet::error "$path has another header" }
    set result {}
    foreach line [lrange $lines 1 end] {
        set fields [csv::split $line]
        if {[llength $fields] != 5} { sheet::error "$path: unreadable line '$line'" }
        lappend result $fields
    }
    return $result
}

# "name = number" lines of a command's log
proc sheet::figures {path} {
    set result [dict create]
    foreach {match name value} [regexp -all -inline -line {^(\w+) = (\S+)$} [sheet::read $path]] {
        if {![string is double -strict $value]} { sheet::error "$path: $name = $value is not a number" }
        dict set result $name $value
    }
    return $result
}

# the one file that a glob finds
proc sheet::one {pattern} {
    set found [glob -nocomplain $pattern]
    if {[llength $found] != 1} { sheet::error "expected one file $pattern, found [llength $found]" }
    return [lindex $found 0]
}

# a sign-off report's figures stand for the tree only if every input that the
# run hashed is unchanged
proc sheet::check_inputs {report_path} {
    set report [json::json2dict [sheet::read $report_path]]
    if {![dict exists $report inputs] || ![dict size [dict get $report inputs]]} {
        sheet::error "$report_path lists no inputs, so its run can't be tied to these sources"
    }
    set changed {}
    dict for {path hash} [dict get $report inputs] {
        if {![file readable $path] || [sha2::sha256 -hex -file $path] ne $hash} { lappend changed $path }
    }
    if {[llength $changed]} {
        sheet::error "$report_path was run on other sources ([join $changed {, }] changed); run signoff again"
    }
    return $report
}

# ---- formatting ----

proc sheet::number {value} {
    if {$value eq ""} { return "" }
    if {![string is double -strict $value]} { return $value }
    if {$value == 0} { return 0 }
    set digits [expr {max(0, 3 - int(floor(log10(abs($value)))))}]
    return [format "%.${digits}f" $value]
}

# an rst list-table from a header row and rows
proc sheet::table {caption header rows} {
    set out [list ".. list-table:: $caption" "   :header-rows: 1" ""]
    foreach row [linsert $rows 0 $header] {
        set first 1
        foreach cell $row {
            lappend out [expr {$first ? "   * - $cell" : "     - $cell"}]
            set first 0
        }
    }
    return [join $out \n]
}

proc sheet::limit {spec} {
    set parts {}
    if {[dict exists $spec min]} { lappend parts "at least [dict get $spec min]" }
    if {[dict exists $spec max]} { lappend parts "at most [dict get $spec max]" }
    if {![llength $parts]} { return "printed" }
    if {[dict exists $spec stretch]} { lappend parts "stretch, gates nothing" }
    return [join $parts ", "]
}

# ---- sections ----

# every row at every corner: model, schematic, sign-off
proc sheet::rows_table {limits signoff_values schematic_values models} {
    variable model_figures
    set rows {}
    foreach spec [sheet::specs $limits] {
        set name [dict get $spec name]
        set figure [dict get $spec figure]
        set unit [expr {[dict exists $spec unit] ? [dict get $spec unit] : ""}]
        set label [dict get $spec about]
        set found 0
        foreach entry $signoff_values {
            lassign $entry row where value unit_printed netlist
            if {$row ne $name} continue
            set found 1
            set corner [lindex [split $where ,] 0]
            set model ""
            if {[dict exists $model_figures $figure] && [dict exists $models $corner]} {
                set key [dict get $model_figures $figure]
                if {[dict exists $models $corner $key]} { set model [sheet::number [dict get $models $corner $key]] }
            }
            set schematic ""
            foreach other $schematic_values {
                if {[lindex $other 0] eq $name && [lindex $other 1] eq $where} { set schematic [sheet::number [lindex $other 2]] }
            }
            # a command with no_corners is filed under tt; it ran at none
            set shown [expr {$netlist eq "configured" ? "no corner" : $where}]
            lappend rows [list $label [sheet::limit $spec] $unit $shown $model $schematic [sheet::number $value]]
        }
        if {!$found} { lappend rows [list $label [sheet::limit $spec] $unit "" "" "" "not measured"] }
    }
    return $rows
}

# the [[fault]] entries of a configuration, each as a dict of patch, fails and
# build; an empty dict is an empty string in Tcl, so a flag marks the entry
proc sheet::fault_entries {config} {
    set entries {}
    set inside 0
    foreach line [split [sheet::read $config] \n] {
        if {[string trim $line] eq "\[\[fault\]\]"} {
            if {$inside} { lappend entries $entry }
            set entry [dict create]
            set inside 1
        } elseif {$inside && [regexp {^\s*(patch|fails|build)\s*=\s*"(.*)"} $line -> key value]} {
            dict set entry $key $value
        } elseif {$inside && [regexp {^\s*\[} $line]} {
            lappend entries $entry
            set inside 0
        }
    }
    if {$inside} { lappend entries $entry }
    foreach entry $entries {
        foreach key {patch fails} {
            if {![dict exists $entry $key]} { sheet::error "$config: a \[\[fault\]\] has no $key" }
        }
    }
    return $entries
}

# a patch's description: its first lines, up to the first blank one, after
# "Deliberate test bug:"
proc sheet::description {patch} {
    set lines {}
    foreach line [split [sheet::read $patch] \n] {
        if {[string trim $line] eq ""} { break }
        lappend lines [string trim $line]
    }
    set text [join $lines " "]
    if {![regexp {^Deliberate test bug:[ ]*(\S.*)$} $text -> words]} {
        sheet::error "$patch does not start with its description"
    }
    return $words
}

# one row a planted fault: its patch, its description, the row that must
# catch it and what the sign-off report says of it
proc sheet::fault_rows {config report_path} {
    set name [file rootname [file tail $config]]
    set report [json::json2dict [sheet::read $report_path]]
    if {![dict exists $report checks faults items]} { sheet::error "$report_path has no faults section" }
    set items [dict get $report checks faults items]
    set rows {}
    foreach entry [sheet::fault_entries $config] {
        set patch [dict get $entry patch]
        set fault [file rootname [file tail $patch]]
        set words [sheet::description $patch]
        set result "not run"
        foreach item $items {
            if {[dict get $item name] eq $fault} { set result "[dict get $item status]: [dict get $item text]" }
        }
        lappend rows [list "``$patch``" $words "$name, [dict get $entry fails]" $result]
    }
    return $rows
}

proc sheet::faults_table {configs} {
    variable signoff
    set rows {}
    foreach config $configs {
        set name [file rootname [file tail $config]]
        lappend rows {*}[sheet::fault_rows $config [file join $signoff $name report.json]]
    }
    if {![llength $rows]} { sheet::error "no \[\[fault\]\] in [join $configs {, }]" }
    return $rows
}

proc sheet::model_table {models} {
    variable corners
    variable parameters
    set rows {}
    foreach {name unit words} $parameters {
        set row [list $words $unit]
        foreach corner $corners { lappend row [sheet::number [dict get $models $corner $name]] }
        lappend rows $row
    }
    set row [list "wake-up of the model's top run" us]
    foreach corner $corners { lappend row [sheet::number [dict get $models $corner twake_us]] }
    lappend rows $row
    return $rows
}

# the crossing table of the design notes, as it stands there
proc sheet::crossings {notes} {
    set text [sheet::read $notes]
    if {![regexp {7\.1 Crossing table\n-+\n(.*?)\n7\.2 } $text -> section]} { sheet::error "$notes has no section 7.1" }
    if {![regexp {(\.\. list-table::.*)$} [string trimright $section] -> table]} { sheet::error "$notes 7.1 has no table" }
    return $table
}

proc sheet::bursts {path} {
    set lines {}
    foreach line [split [string trim [sheet::read $path]] \n] {
        if {![regexp {^(\w+) = (.*)$} $line -> name value]} { sheet::error "$path: unreadable line '$line'" }
        lappend lines [list "``$name``" [sheet::number $value]]
    }
    return $lines
}

# ---- main ----

proc sheet::main {template out label} {
    variable corners
    variable signoff
    variable runs
    variable blocks

    set signoff_values [sheet::values [file join $signoff demand_boost spec values.csv]]
    set schematic_values [sheet::values [file join $runs schematic spec values.csv]]
    set models [dict create]
    foreach corner $corners {
        dict set models $corner [sheet::figures [sheet::one [file join $runs fit $corner spec model * command.log]]]
    }
    set report [sheet::check_inputs [file join $signoff demand_boost report.json]]
    set verdicts [list "SIGNOFF [dict get $report verdict] for demand_boost"]
    set block_rows {}
    foreach config $blocks {
        set block_report [sheet::check_inputs [file join $signoff $config report.json]]
        lappend verdicts "SIGNOFF [dict get $block_report verdict] for $config"
        foreach entry [sheet::values [file join $signoff $config spec values.csv]] {
            lassign $entry row where value unit netlist
            lappend block_rows [list $config $row $where [sheet::number $value] $unit $netlist]
        }
    }

    set rows [sheet::rows_table signoff/demand_boost.limits.toml $signoff_values $schematic_values $models]
    set goals {}
    foreach item [dict get $report checks goals items] {
        lappend goals [list [dict get $item name] [dict get $item status] [dict get $item text]]
    }

    set blocks [dict create \
        @LABEL@     $label \
        @VERDICT@   [join $verdicts ", "] \
        @ROWS@      [sheet::table "" {Row Limit Unit Corner Model "Schematic, every block, drawn ones without wire loads" "Sign-off, every analog block extracted"} $rows] \
        @BLOCKS@    [sheet::table "" {Configuration Row Corner Value Unit Netlist} $block_rows] \
        @GOALS@     [sheet::table "" {Goal Status Result} $goals] \
        @MODEL@     [sheet::table "" [concat Parameter Unit $corners] [sheet::model_table $models]] \
        @CROSSINGS@ [sheet::crossings doc/design_notes.rst] \
        @BURSTS@    [sheet::table "" {Figure Value} [sheet::bursts build/bursts/summary.txt]] \
        @FAULTS@    [sheet::table "" {Patch "Bug" "Row that must catch it" "Last run"} \
                        [sheet::faults_table [lmap config [concat demand_boost $blocks] {string cat signoff/ $config .toml}]]]]

    set text [sheet::read $template]
    dict for {token block} $blocks {
        if {[string first $token $text] < 0} { sheet::error "$template has no $token" }
        set text [string map [list $token $block] $text]
    }
    if {[regexp {@[A-Z]+@} $text token]} { sheet::error "$template: $token was not filled" }
    set channel [open $out w]
    puts -nonewline $channel $text
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh scripts/datasheet.tcl TEMPLATE OUT.rst LABEL"
        exit 2
    }
    if {[catch {sheet::main {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}
