# ------------------------------------------------------------------------------
# flow.tcl  stock ORFS flow of the sequencer and its figures
# ------------------------------------------------------------------------------
# usage: tclsh flow/flow.tcl   (from the project root)
package require json

namespace eval flow {
    variable corners   {slow fast}
    variable threads   2
    variable tolerance 0.002
}

# ---- report parsers ----

# Tcl's own test takes Inf and NaN as numbers, so a plain decimal is required.
proc flow::number {value what} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        error "$what is not a number: $value"
    }
    return $value
}

# Worst slack of each corner and side in the final timing report, as
# {corner {setup ns hold ns}}. Each section holds OpenSTA's slack_only table.
proc flow::corner_slacks {text} {
    variable corners
    set result {}
    set section ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [regexp {^Group\s+Slack$} $line] || [regexp {^-+$} $line]} continue
        if {[regexp {^corner (\S+) (setup|hold)$} $line -> corner side]} {
            set section [list $corner $side]
            if {[dict exists $result {*}$section]} { error "corner $corner $side appears twice" }
            dict set result {*}$section ""
            continue
        }
        if {$section eq ""} { error "timing report line outside a corner: $line" }
        if {![regexp {^(.+?)\s+(\S+)$} $line -> group value]} { error "unreadable timing report line: $line" }
        number $value "slack of group $group"
        set worst [dict get $result {*}$section]
        if {$worst eq "" || $value < $worst} { dict set result {*}$section $value }
    }

    foreach corner $corners {
        foreach side {setup hold} {
            if {![dict exists $result $corner $side]} { error "timing report lacks corner $corner $side" }
            if {[dict get $result $corner $side] eq ""} { error "corner $corner $side has no timed path" }
        }
    }
    return $result
}

# worst of one side over the corners
proc flow::worst {slacks side} {
    set worst ""
    dict for {corner sides} $slacks {
        set value [dict get $sides $side]
        if {$worst eq "" || $value < $worst} { set worst $value }
    }
    return $worst
}

proc flow::metrics {text what} {
    if {[catch {json::json2dict $text} metrics] || [catch {dict size $metrics}]} {
        error "$what metrics are not a JSON object"
    }
    return $metrics
}

proc flow::metric {metrics key} {
    if {![dict exists $metrics $key]} { error "metrics lack $key" }
    return [number [dict get $metrics $key] "metric $key"]
}

# Detailed-route DRC errors plus the nets that still break the antenna rule,
# both from the route stage's metrics, the last stage that routes.
proc flow::route_violations {text} {
    set metrics [metrics $text route]
    set total 0
    foreach key {detailedroute__route__drc_errors detailedroute__antenna__violating__nets} {
        set count [metric $metrics $key]
        if {![string is entier -strict $count] || $count < 0} { error "metric $key is not a count: $count" }
        incr total $count
    }
    return $total
}

# the flow's own worst slacks of the finish stage, to hold the report against
proc flow::finish_slacks {text} {
    set metrics [metrics $text finish]
    return [dict create \
        setup [metric $metrics finish__timing__setup__ws] \
        hold  [metric $metrics finish__timing__hold__ws]]
}

proc flow::figures {route_text finish_text timing_text} {
    variable corners
    variable tolerance
    set slacks [corner_slacks $timing_text]
    set finish [finish_slacks $finish_text]
    set result [dict create route_violations [route_violations $route_text]]
    foreach side {setup hold} {
        set worst [worst $slacks $side]
        if {abs($worst - [dict get $finish $side]) > $tolerance} {
            error "$side slack $worst ns differs from the flow's own [dict get $finish $side] ns"
        }
        dict set result ${side}_slack_ns $worst
        foreach corner $corners {
            dict set result ${side}_slack_${corner}_ns [dict get $slacks $corner $side]
        }
    }
    return $result
}

proc flow::print {result} {
    puts [format "route_violations = %d" [dict get $result route_violations]]
    dict for {name value} $result {
        if {$name ne "route_violations"} { puts [format "%s = %.4f" $name $value] }
    }
}

proc flow::read_text {path} {
    if {![file readable $path]} { error "missing $path" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} { error "empty $path" }
    return $text
}

# ---- run ----

# Timing of 6_final.odb with each corner's Liberty and the SPEF that the
# finish stage extracted, one slack table for each corner and side.
proc flow::timing_script {results liberty report} {
    variable corners
    set lines [list [list define_corners {*}$corners]]
    foreach corner $corners {
        foreach file [dict get $liberty $corner] { lappend lines [list read_liberty -corner $corner $file] }
    }
    lappend lines \
        [list read_db $results/6_final.odb] \
        [list read_sdc $results/6_final.sdc] \
        [list read_spef $results/6_final.spef] \
        {set_propagated_clock [all_clocks]} \
        [list file delete $report]
    foreach corner $corners {
        foreach {side delay} {setup max hold min} {
            lappend lines \
                "set channel \[open [list $report] a\]; puts \$channel [list "corner $corner $side"]; close \$channel" \
                [list report_checks -scenes $corner -path_delay $delay -format slack_only -digits 4 >> $report]
        }
    }
    return [join $lines \n]\n
}

proc flow::run {root} {
    variable corners
    variable threads
    foreach name {FLOW_HOME PDK_ROOT} {
        if {![info exists ::env($name)]} { error "$name is not set" }
    }

    # Yosys's abc can hang under a long TMPDIR, so it is set here.
    set ::env(TMPDIR) /tmp

    set base [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : [file join $root build flow]}]
    set work [file normalize [file join $base orfs]]
    file delete -force $work
    file mkdir $work
    set config [file join $root flow config.mk]
    set make [list make -C $::env(FLOW_HOME) DESIGN_CONFIG=$config WORK_HOME=$work NUM_CORES=$threads]

    # flow to the routed, filled and reported layout
    set log [file join $work flow.log]
    if {[catch {exec {*}$make finish >& $log} message]} {
        error "ORFS flow failed, see $log: [lindex [split $message \n] end]"
    }

    # the corners' Liberty as the flow read it
    set liberty {}
    foreach corner $corners {
        set key [string toupper $corner]_LIB_FILES
        if {[catch {exec {*}$make -s --no-print-directory print-$key} output]
                || ![regexp -line "^$key: (.*\\S.*)$" $output -> files]} {
            error "no $key in the configuration: $output"
        }
        dict set liberty $corner [string trim $files]
    }

    set results [file join $work results sky130hd sequencer base]
    set logs    [file join $work logs sky130hd sequencer base]
    set report  [file join $work final_corners.rpt]
    set script  [file join $work final_corners.tcl]
    set channel [open $script w]
    puts -nonewline $channel [timing_script $results $liberty $report]
    close $channel
    set timing_log [file join $work final_corners.log]
    if {[catch {exec openroad -no_init -threads 1 -exit $script >& $timing_log}]} {
        error "timing of 6_final.odb failed, see $timing_log"
    }

    return [figures [read_text [file join $logs 5_2_route.json]] \
                    [read_text [file join $logs 6_report.json]] \
                    [read_text $report]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    if {[catch {flow::print [flow::run $root]} message]} {
        puts stderr "flow: $message"
        exit 1
    }
}
