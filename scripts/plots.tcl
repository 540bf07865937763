# ------------------------------------------------------------------------------
# plots.tcl  datasheet plots of the bench runs, drawn by gnuplot
# ------------------------------------------------------------------------------
# usage: tclsh scripts/plots.tcl OUTDIR --label TEXT [--top-runs DIR] [--curves DIR] [--model-wave FILE --transistor-wave FILE] [--only NAME,...]
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] post_top.tcl]

namespace eval plots {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable data_folder [file join $root build plots]
    variable plot_names {wake_corners ripple load vdd model_wake}
    variable corners    {tt ss_cold ff_hot}
    variable figures    {vreg_v vreg_min_v vreg_max_v iload_ua vdd_v twindow_us}

    # plotted span around en rising, us
    variable wake_before_us 0.5
    variable wake_after_us  10.0
    variable slice_us       1.0
}

proc plots::error {message} {
    return -code error "plots: $message"
}

proc plots::usage {} {
    return "usage: tclsh scripts/plots.tcl OUTDIR --label TEXT \[--top-runs DIR\] \[--curves DIR\] \[--model-wave FILE --transistor-wave FILE\] \[--only NAME,...\]"
}

# ==============================================================================
# Data reduction
# ==============================================================================

# netlist of a run from the cells file that signoff leaves beside it
proc plots::netlist {folder} {
    set path [file join $folder cells.spice]
    if {![file readable $path]} { plots::error "no cells.spice in $folder, so the run's netlist is unknown" }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^\* The cells of bench } $text]} { plots::error "$path is not a signoff cells file" }

    set extracted {}
    foreach {match cell} [regexp -all -line -inline {^\* (\S+), extracted by } $text] {
        lappend extracted $cell
    }
    if {![llength $extracted]} { return "schematic" }
    return "[join $extracted {, }] extracted, other blocks schematic"
}

# corner, VDD and temperature from the title line that signoff gives a run's deck
proc plots::conditions {folder} {
    set path [file join $folder run.sp]
    if {![file readable $path]} { plots::error "no run.sp in $folder" }
    set channel [open $path r]
    set title [gets $channel]
    close $channel
    if {![regexp {^\* run at (\S+), (\S+) V, (\S+) C} $title match corner vdd temp]} {
        plots::error "$path does not begin with signoff's '* run at CORNER, VDD V, TEMP C'"
    }
    return [dict create corner $corner vdd $vdd temp $temp]
}

# time en rises, at half its swing
proc plots::enable_time {wave} {
    set time [measure::column $wave time]
    set en   [measure::column $wave v(en)]
    lassign [measure::extrema $time $en [lindex $time 0] [lindex $time end]] low high
    if {$high - $low < 1.0} { plots::error "en never switches (swing [expr {$high - $low}] V)" }
    set half [expr {0.5 * ($low + $high)}]
    set t_enable [measure::crossing $time $en $half rise]
    if {$t_enable eq ""} { plots::error "en never rises" }
    return [list $t_enable $half]
}

# vout from just before en rises, and the point where ready rises; times in us
# from en rising
proc plots::wake {wave} {
    variable wake_before_us
    variable wake_after_us
    set time  [measure::column $wave time]
    set ready [measure::column $wave v(ready)]
    set vout  [measure::column $wave v(vout)]
    lassign [plots::enable_time $wave] t_enable half

    set t_ready [measure::crossing $time $ready $half rise $t_enable]
    if {$t_ready eq ""} { plots::error "ready never rises" }
    set from [expr {max($t_enable - $wake_before_us * 1e-6, [lindex $time 0])}]
    set to   [expr {min($t_enable + $wake_after_us * 1e-6, [lindex $time end])}]
    if {$t_ready > $to} { plots::error "ready rises after the plotted span" }

    set rows {}
    foreach t $time v $vout {
        if {$t >= $from && $t <= $to} {
            lappend rows [list [expr {($t - $t_enable) * 1e6}] $v]
        }
    }
    set marker [list [expr {($t_ready - $t_enable) * 1e6}] [measure::value_at $time $vout $t_ready]]
    return [dict create rows $rows ready $marker]
}

# regulation window of the top bench: the last window_us before en falls
proc plots::window {wave} {
    set time [measure::column $wave time]
    lassign [top::edges $time [measure::column $wave v(en)]] t_enable t_disable
    set start [expr {$t_disable - $top::window_us * 1e-6}]
    if {$start <= $t_enable} { plots::error "regulation window starts before enable" }
    return [list $start $t_disable]
}

proc plots::ripple {wave} {
    lassign [plots::window $wave] start stop
    lassign [measure::extrema [measure::column $wave time] [measure::column $wave v(vout)] $start $stop] low high
    return [expr {$high - $low}]
}

# corner of the largest peak-to-peak output over the window, from a dict of
# corner -> wave; the first of equals wins
proc plots::worst_ripple {waves} {
    if {![dict size $waves]} { plots::error "no runs to compare ripple" }
    set worst ""
    set worst_ripple -1.0
    dict for {corner wave} $waves {
        set ripple [plots::ripple $wave]
        if {$ripple > $worst_ripple} {
            set worst $corner
            set worst_ripple $ripple
        }
    }
    return [list $worst $worst_ripple]
}

# the slice_us piece of the window with the largest peak-to-peak output
proc plots::ripple_slice {wave} {
    variable slice_us
    lassign [plots::window $wave] start stop
    set time [measure::column $wave time]
    set vout [measure::column $wave v(vout)]
    set count [expr {int(round(($stop - $start) / ($slice_us * 1e-6)))}]
    if {$count < 1} { plots::error "regulation window is shorter than $slice_us us" }

    set best_start $start
    set best -1.0
    for {set index 0} {$index < $count} {incr index} {
        set from [expr {$start + $index * $slice_us * 1e-6}]
        lassign [measure::extrema $time $vout $from [expr {$from + $slice_us * 1e-6}]] low high
        if {$high - $low > $best} {
            set best [expr {$high - $low}]
            set best_start $from
        }
    }
    set best_stop [expr {$best_start + $slice_us * 1e-6}]
    lassign [measure::window $time $vout $best_start $best_stop] t_slice v_slice
    set rows {}
    foreach t $t_slice v $v_slice {
        lappend rows [list [expr {$t * 1e6}] $v]
    }
    lassign [measure::extrema $time $vout $start $stop] low high
    return [dict create rows $rows low $low high $high]
}

# "name = number" figures of a regulation run; each wanted name exactly once
proc plots::run_figures {path} {
    variable figures
    if {![file readable $path]} { plots::error "no run log $path" }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set found [dict create]
    foreach {match name value} [regexp -all -line -inline {^\s*(\w+) = (\S+)\s*$} $text] {
        if {$name ni [concat $figures tready_us]} { continue }
        if {[dict exists $found $name]} { plots::error "$path prints $name twice" }
        if {![string is double -strict $value] || [catch {expr {abs($value) <= 1e308}} finite] || !$finite} {
            plots::error "$path: $name '$value' is not a number"
        }
        dict set found $name $value
    }
    foreach name $figures {
        if {![dict exists $found $name]} { plots::error "$path prints no $name" }
    }

    # a run whose output never reached the trip level says so in place of tready_us
    set never [regexp -line {^ready never rose\s*$} $text]
    if {[dict exists $found tready_us] == $never} { plots::error "$path prints neither tready_us nor 'ready never rose', or both" }
    dict set found regulating [expr {!$never}]

    # the levels of a run that reached its trip level late still hold the wake-up
    if {!$never && [dict get $found tready_us] >= [dict get $found twindow_us]} {
        plots::error [format "%s: ready rose %.3g us after en, inside the averaging window from %.3g us; run it longer"  $path [dict get $found tready_us] [dict get $found twindow_us]]
    }
    return $found
}

# points of one curve: every regulation run under DIR/PATTERN, sorted on key
proc plots::curve {folder pattern key} {
    set logs [lsort [glob -nocomplain -types f [file join $folder $pattern spec regulation * run.log]]]
    if {![llength $logs]} { plots::error "no regulation runs match [file join $folder $pattern]" }

    set points {}
    set netlists {}
    foreach log $logs {
        set run [file dirname $log]
        set point [plots::run_figures $log]
        dict set point conditions [plots::conditions $run]
        lappend points $point
        lappend netlists [plots::netlist $run]
    }
    set netlists [lsort -unique $netlists]
    if {[llength $netlists] > 1} { plots::error "runs under [file join $folder $pattern] differ in netlist: [join $netlists {; }]" }
    set sorted [lsort -real -index 1 [lmap point $points {list $point [dict get $point $key]}]]
    return [dict create points [lmap entry $sorted {lindex $entry 0}] netlist [lindex $netlists 0]]
}

# one condition shared by every point of a curve
proc plots::common {points name} {
    set values [lsort -unique [lmap point $points {dict get $point conditions $name}]]
    if {[llength $values] != 1} { plots::error "the runs of one curve differ in $name: [join $values {, }]" }
    return [lindex $values 0]
}

# ==============================================================================
# Plot jobs: data files and a gnuplot script each, built before anything is drawn
# ==============================================================================

# gnuplot string; double quotes so that a newline can be written as \n
proc plots::quote {text} {
    return "\"[string map [list \\ \\\\ \" \\\" \n \\n] $text]\""
}

proc plots::table {rows} {
    set lines {}
    foreach row $rows {
        lappend lines [join [lmap value $row {format %.9g $value}] " "]
    }
    return "[join $lines \n]\n"
}

proc plots::header {png title subtitle} {
    return [join [list \
        "set terminal pngcairo size 640,400 font 'sans,9' noenhanced" \
        "set output [plots::quote $png]" \
        "set title [plots::quote "$title\n$subtitle"]" \
        "set grid" \
        "set key bottom right" \
        ""] \n]
}

proc plots::plot {lines} {
    return "plot [join $lines ", \\\n     "]\n"
}

proc plots::wake_axes {} {
    variable wake_before_us
    variable wake_after_us
    return "set xlabel 'time from en rising (us)'\nset ylabel 'vout (V)'\nset xrange \[-$wake_before_us:$wake_after_us\]\n"
}

# the three corner runs, read once for both plots that use them
proc plots::top_waves {folder} {
    variable corners
    variable top_cache
    if {[info exists top_cache($folder)]} { return $top_cache($folder) }
    set waves [dict create]
    set netlists {}
    foreach corner $corners {
        set run [file join $folder $corner]
        dict set waves $corner [measure::read_wave [file join $run top.dat]]
        lappend netlists [plots::netlist $run]
    }
    set netlists [lsort -unique $netlists]
    if {[llength $netlists] > 1} { plots::error "the top runs in $folder differ in netlist: [join $netlists {; }]" }
    set top_cache($folder) [list $waves [lindex $netlists 0]]
    return $top_cache($folder)
}

proc plots::job_wake_corners {options png} {
    variable data_folder
    lassign [plots::top_waves [dict get $options top-runs]] waves netlist
    set data {}
    set lines {}
    set line_type 0
    dict for {corner wave} $waves {
        incr line_type
        set wake [plots::wake $wave]
        set curve [file join $data_folder wake_$corner.dat]
        set marker [file join $data_folder wake_${corner}_ready.dat]
        lappend data $curve [plots::table [dict get $wake rows]] $marker [plots::table [list [dict get $wake ready]]]
        lappend lines "[plots::quote $curve] using 1:2 with lines lt $line_type lw 1.5 title [plots::quote $corner]"
        lappend lines "[plots::quote $marker] using 1:2 with points lt $line_type pt 7 ps 1.2 notitle"
    }
    lappend lines "keyentry with points lc 'black' pt 7 ps 1.2 title 'ready rises'"

    set script [plots::header $png "Wake-up at the corners" "[dict get $options label], $netlist"]
    append script [plots::wake_axes]
    append script [plots::plot $lines]
    return [dict create png $png data $data script $script]
}

proc plots::job_ripple {options png} {
    variable data_folder
    lassign [plots::top_waves [dict get $options top-runs]] waves netlist
    lassign [plots::worst_ripple $waves] corner ripple
    set slice [plots::ripple_slice [dict get $waves $corner]]
    set curve [file join $data_folder ripple_$corner.dat]

    set script [plots::header $png "Output ripple at $corner, the corner with the most" "[dict get $options label], $netlist"]
    append script "set xlabel 'time (us)'\nset ylabel 'vout (V)'\nset autoscale xfix\nset key below\n"
    foreach level [list [dict get $slice low] [dict get $slice high]] {
        append script "set arrow from graph 0, first $level to graph 1, first $level nohead dt 2 lc 'gray40'\n"
    }
    append script "set offsets 0, 0, 0.01, 0.01\n"
    append script "plot [plots::quote $curve] using 1:2 with lines lt 1 lw 1.5 title [plots::quote [format {vout, %.1f mV peak-to-peak over the %g us window (dashed)} [expr {$ripple * 1e3}] $top::window_us]]\n"
    return [dict create png $png data [list $curve [plots::table [dict get $slice rows]]] script $script]
}

# load.png and vdd.png: mean with min and max of each run, ready never rising marked apart
proc plots::job_curve {options png pattern key title xlabel} {
    variable data_folder
    set curve [plots::curve [dict get $options curves] $pattern $key]
    set points [dict get $curve points]
    set rows {}
    set regulating 0
    foreach point $points {
        lappend rows [list [dict get $point $key] [dict get $point vreg_v] [dict get $point vreg_min_v] \
                           [dict get $point vreg_max_v] [dict get $point regulating]]
        incr regulating [dict get $point regulating]
    }
    set corner [plots::common $points corner]
    set temp   [plots::common $points temp]
    if {$key eq "iload_ua"} {
        set condition "$corner, [plots::common $points vdd] V, $temp C"
    } else {
        set currents [lmap point $points {format %.1f [dict get $point iload_ua]}]
        set least [tcl::mathfunc::min {*}$currents]
        set most  [tcl::mathfunc::max {*}$currents]
        set load [expr {$least == $most ? "$least uA" : "$least to $most uA"}]
        set condition "$corner, $temp C, load $load"
    }
    set path [file join $data_folder "[file rootname [file tail $png]].dat"]

    # the line joins the regulating points only
    set lines [list "[plots::quote $path] using 1:(\$5 > 0 ? \$2 : NaN) with lines lt 1 notitle"]
    if {$regulating} {
        lappend lines "'' using 1:(\$5 > 0 ? \$2 : NaN):3:4 with yerrorbars lt 1 pt 7 title 'mean, min and max, regulating'"
    }
    if {$regulating < [llength $rows]} {
        lappend lines "'' using 1:(\$5 > 0 ? NaN : \$2):3:4 with yerrorbars lt 7 pt 6 title 'mean, min and max, ready never rose'"
    }
    set script [plots::header $png $title "[dict get $options label]\n$condition, [dict get $curve netlist]"]
    append script "set xlabel [plots::quote $xlabel]\nset ylabel 'vout, last 3 us of the run (V)'\nset offsets graph 0.03, graph 0.03, graph 0.05, graph 0.05\n"
    # a point that never regulates sits low at the right, under the default
    # key, and the error bars reach the top right
    if {$key eq "iload_ua"} { append script "set key right center\n" }
    append script [plots::plot $lines]
    return [dict create png $png data [list $path [plots::table $rows]] script $script]
}

proc plots::job_load {options png} {
    plots::job_curve $options $png load_* iload_ua "Regulated output against load current" "sink current, measured (uA)"
}

proc plots::job_vdd {options png} {
    plots::job_curve $options $png vdd_* vdd_v "Regulated output against VDD" "VDD at the macro (V)"
}

proc plots::job_model_wake {options png} {
    variable data_folder
    set model_path [dict get $options model-wave]
    set transistor_path [dict get $options transistor-wave]
    set netlist [plots::netlist [file dirname $transistor_path]]
    set data {}
    set lines {}
    set line_type 0
    foreach {name path title} [list model $model_path "model" transistors $transistor_path "transistors, $netlist"] {
        incr line_type
        set wake [plots::wake [measure::read_wave $path]]
        set curve [file join $data_folder model_wake_$name.dat]
        set marker [file join $data_folder model_wake_${name}_ready.dat]
        lappend data $curve [plots::table [dict get $wake rows]] $marker [plots::table [list [dict get $wake ready]]]
        lappend lines "[plots::quote $curve] using 1:2 with lines lt $line_type lw 1.5 title [plots::quote $title]"
        lappend lines "[plots::quote $marker] using 1:2 with points lt $line_type pt 7 ps 1.2 notitle"
    }
    lappend lines "keyentry with points lc 'black' pt 7 ps 1.2 title 'ready rises'"

    set conditions [plots::conditions [file dirname $transistor_path]]
    set where [format "%s, %s V, %s C" [dict get $conditions corner] [dict get $conditions vdd] [dict get $conditions temp]]
    set script [plots::header $png "Wake-up, model against transistors" "[dict get $options label], $where"]
    append script [plots::wake_axes]
    append script [plots::plot $lines]
    return [dict create png $png data $data script $script]
}

# ==============================================================================
# Drawing
# ==============================================================================

proc plots::draw {job} {
    variable data_folder
    set png [dict get $job png]
    file delete $png
    foreach {path text} [dict get $job data] {
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
    }
    set script [file join $data_folder "[file rootname [file tail $png]].gp"]
    set channel [open $script w]
    puts -nonewline $channel [dict get $job script]
    close $channel

    # gnuplot is silent on a good script, so anything it prints fails the plot
    set failed [catch {exec gnuplot $script 2>@1} output]
    if {$failed || [string trim $output] ne ""} {
        file delete $png
        plots::error "gnuplot failed on $script: [string trim $output]"
    }
    if {![file exists $png] || [file size $png] == 0} { plots::error "gnuplot wrote no $png" }
}

proc plots::main {arguments} {
    variable plot_names
    variable data_folder

    # arguments
    if {![llength $arguments] || [string match --* [lindex $arguments 0]]} { plots::error [plots::usage] }
    set out_folder [lindex $arguments 0]
    set options [dict create only [join $plot_names ,]]
    foreach {option value} [lrange $arguments 1 end] {
        set name [string range $option 2 end]
        if {$name ni {label top-runs curves model-wave transistor-wave only} || ![string match --* $option]} {
            plots::error "unknown option '$option'\n[plots::usage]"
        }
        if {$value eq ""} { plots::error "$option needs a value\n[plots::usage]" }
        dict set options $name $value
    }
    if {![dict exists $options label]} { plots::error "--label is required\n[plots::usage]" }

    # inputs of each plot asked for
    set needs {wake_corners top-runs ripple top-runs load curves vdd curves model_wake {model-wave transistor-wave}}
    set wanted [split [dict get $options only] ,]
    foreach name $wanted {
        if {$name ni $plot_names} { plots::error "unknown plot '$name' (have: [join $plot_names {, }])" }
        foreach input [dict get $needs $name] {
            if {![dict exists $options $input]} { plots::error "$name.png needs --$input" }
        }
    }
    if {[auto_execok gnuplot] eq ""} { plots::error "gnuplot is missing (Debian package gnuplot-nox)" }

    file mkdir $out_folder $data_folder
    set jobs {}
    foreach name $wanted {
        lappend jobs [plots::job_$name $options [file normalize [file join $out_folder $name.png]]]
    }
    foreach job $jobs {
        plots::draw $job
        puts "wrote [dict get $job png]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {plots::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
