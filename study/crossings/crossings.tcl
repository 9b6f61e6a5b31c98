# ==========================================================================
# crossings.tcl  command benches at supply and process crossings
# ==========================================================================

# Runs outside CI: tclsh study/crossings/crossings.tcl ?CASE ...?

package require Tcl 8.6

namespace eval ::riel::crossings {
    variable root   [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable out    [file join $root build study crossings]
    variable source [file join $out source]
    # One run on each core, pinned. RIEL_CORES names other cores.
    variable cores  [expr {[info exists ::env(RIEL_CORES)] ? $::env(RIEL_CORES) : {0 1}}]

    # Name, process, temperature, VDDL and VDDH of each case
    variable cases {
        sf_cold_high  sf  -40  1.14  1.98
        sf_cold_low   sf  -40  1.14  1.62
        sf_hot_high   sf  125  1.14  1.98
        sf_hot_low    sf  125  1.14  1.62
        fs_cold_high  fs  -40  1.14  1.98
        fs_cold_low   fs  -40  1.14  1.62
        fs_hot_high   fs  125  1.14  1.98
        fs_hot_low    fs  125  1.14  1.62
        ff_hot_low    ff  125  1.14  1.62
        ss_cold_high  ss  -40  1.26  1.98
    }

    variable benches {balance decision offset}

    # Figures in the table, by bench
    variable columns {
        balance  {balance_v shifter_idle_v}
        decision {decision_ns error_rate swing_pct band_centre_uv band_top_uv tau_ps tau_balanced_ps}
        offset   {offset_mv offset_top_mv offset_bottom_mv}
    }

    # Row limits: figure, lowest, highest
    variable limits {
        balance  {shifter_idle_v {} 0.25}
        decision {decision_ns {} 2 error_rate {} 1e-10 swing_pct 95 {}}
        offset   {offset_mv -1 1 offset_top_mv -1 1 offset_bottom_mv -1 1}
    }

    variable queue    {}
    variable results  {}
    variable running  0
    variable finished 0
}

# --------------------------------------------------------------------------
# Tree and netlist
# --------------------------------------------------------------------------

# The benches are copied before the first run and every run uses the
# copy, because the working tree's benches are edited while the study runs.
proc ::riel::crossings::freeze {} {
    variable root
    variable source
    file delete -force $source
    file mkdir $source
    file copy [file join $root benches] [file join $source benches]
    cd $root
    set commit [exec git rev-parse --short HEAD]
    set status [exec git status --short benches cells layout]
    set diff   [exec git diff benches cells layout]
    set channel [open [file join $source tree.diff] w]
    puts -nonewline $channel $diff
    close $channel
    return [dict create commit $commit status $status diff [checksum [file join $source tree.diff]]]
}

proc ::riel::crossings::checksum {path} {
    return [lindex [exec md5sum $path] 0]
}

# The extraction writes into the study's own folders, so that the shared
# build/extracted and build/signoff are left to their owners.
proc ::riel::crossings::extract {} {
    variable root
    variable out
    cd $root
    exec make layout >@ stdout 2>@ stderr
    exec signoff extract signoff/comparator_sky130.toml -j 1 \
            --out [file join $out extract] --to [file join $out extracted] >@ stdout 2>@ stderr
    set netlist [file join $out extracted lg_comparator.spice]
    if {![file readable $netlist]} { error "crossings: the extraction wrote no $netlist" }
    return $netlist
}

# --------------------------------------------------------------------------
# Bench runs
# --------------------------------------------------------------------------

proc ::riel::crossings::start {core} {
    variable queue
    variable running
    variable finished
    if {[llength $queue] == 0} {
        if {$running == 0} { set finished 1 }
        return
    }
    set queue [lassign $queue job]
    lassign $job name process temp vddl vddh remaining
    set remaining [lassign $remaining bench]
    launch $core $name $process $temp $vddl $vddh $bench $remaining
}

# Settings as signoff gives them, set in the environment that the bench
# inherits and restored once it is started
proc ::riel::crossings::launch {core name process temp vddl vddh bench remaining} {
    variable source
    variable out
    variable running
    variable netlist
    set folder [file join $out $name $bench]
    file delete -force $folder
    file mkdir $folder
    set header [::riel::bench::header $folder $process $temp $vddl $vddh]

    set saved [array get ::env SIGNOFF_*]
    array set ::env [list SIGNOFF_HEADER $header SIGNOFF_NETLIST $netlist SIGNOFF_DIR $folder \
            SIGNOFF_VDD $vddl SIGNOFF_VDDH $vddh SIGNOFF_CORNER $name]
    cd $source
    set errors [file join $folder stderr.txt]
    set channel [open |[list taskset -c $core tclsh benches/$bench.tcl 2> $errors] r]
    foreach key [array names ::env SIGNOFF_*] { unset ::env($key) }
    array set ::env $saved

    incr running
    fconfigure $channel -blocking 0
    set job [list $core $name $process $temp $vddl $vddh $bench $remaining $errors [clock seconds]]
    fileevent $channel readable [list ::riel::crossings::collect $channel $job ""]
    puts stderr "crossings: $name $bench started on core $core"
}

proc ::riel::crossings::collect {channel job output} {
    variable running
    variable results
    variable out
    append output [read $channel]
    if {![eof $channel]} {
        fileevent $channel readable [list ::riel::crossings::collect $channel $job $output]
        return
    }
    lassign $job core name process temp vddl vddh bench remaining errors started
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $code}]
    }
    incr running -1

    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value]} { dict set figures $key $value }
    }
    set channel [open [file join $out $name $bench stdout.txt] w]
    puts -nonewline $channel $output
    close $channel
    set cause ""
    if {$status != 0} { set cause [last_line $errors] }
    set seconds [expr {[clock seconds] - $started}]
    dict set results $name $bench [dict create status $status figures $figures cause $cause seconds $seconds]
    puts stderr "crossings: $name $bench exit $status after $seconds s"

    if {[llength $remaining] > 0} {
        set remaining [lassign $remaining next]
        launch $core $name $process $temp $vddl $vddh $next $remaining
    } else {
        start $core
    }
}

proc ::riel::crossings::last_line {path} {
    if {![file readable $path]} { return "no error output" }
    set channel [open $path r]
    set lines [split [string trimright [read $channel]] \n]
    close $channel
    if {[llength $lines] == 0} { return "no error output" }
    return [lindex $lines end]
}

# --------------------------------------------------------------------------
# Table
# --------------------------------------------------------------------------

# Missed rows of one bench, with the figure, or "" when all are met
proc ::riel::crossings::misses {bench figures} {
    variable limits
    set missed {}
    foreach {figure low high} [dict get $limits $bench] {
        if {![dict exists $figures $figure]} {
            lappend missed "$figure not printed"
            continue
        }
        set value [dict get $figures $figure]
        if {![string is double -strict $value]
                || ($low ne "" && $value < $low) || ($high ne "" && $value > $high)} {
            lappend missed "$figure = $value"
        }
    }
    return $missed
}

proc ::riel::crossings::table {names tree netlist wall} {
    variable cases
    variable benches
    variable columns
    variable results
    array set state $tree
    set lines {}
    lappend lines "commit      $state(commit)"
    if {$state(status) eq ""} {
        lappend lines "tree        benches, cells and layout as committed"
    } else {
        lappend lines "tree        uncommitted changes (git diff md5 $state(diff)):"
        foreach line [split $state(status) \n] { lappend lines "              $line" }
    }
    lappend lines "netlist     $netlist (md5 [checksum $netlist])"
    lappend lines "wall time   [format "%d min %02d s" [expr {$wall / 60}] [expr {$wall % 60}]]"
    lappend lines ""

    # heading
    set heading [format "%-13s %-7s %5s %5s %5s" case process temp vddl vddh]
    foreach bench $benches {
        foreach figure [dict get $columns $bench] { append heading [format " %11s" $figure] }
    }
    lappend lines $heading [string repeat - [string length $heading]]

    # one row per case
    set notes {}
    foreach {name process temp vddl vddh} $cases {
        if {$name ni $names} continue
        set row [format "%-13s %-7s %5s %5s %5s" $name $process $temp $vddl $vddh]
        foreach bench $benches {
            set result [dict get $results $name $bench]
            set figures [dict get $result figures]
            set missed {}
            if {[dict get $result status] != 0} {
                set first 1
                foreach figure [dict get $columns $bench] {
                    append row [format " %11s" [expr {$first ? "FAILED" : "-"}]]
                    set first 0
                }
                lappend notes "$name $bench failed (exit [dict get $result status]): [dict get $result cause]"
                continue
            }
            set missed [misses $bench $figures]
            foreach figure [dict get $columns $bench] {
                set value [expr {[dict exists $figures $figure] ? [dict get $figures $figure] : "-"}]
                if {[lsearch -glob $missed "$figure *"] >= 0} { append value * }
                append row [format " %11s" $value]
            }
            foreach miss $missed { lappend notes "$name $bench misses its row: $miss" }
        }
        lappend lines $row
    }

    lappend lines ""
    if {[llength $notes] == 0} {
        lappend lines "Every bench ran and every row limit was met."
    } else {
        lappend lines "A star marks a figure outside its row limit."
        lappend lines {*}$notes
    }
    return [join $lines \n]
}

# --------------------------------------------------------------------------
# Main
# --------------------------------------------------------------------------

proc ::riel::crossings::main {arguments} {
    variable cases
    variable benches
    variable root
    variable out
    variable queue
    variable cores
    variable netlist

    set known {}
    foreach {name process temp vddl vddh} $cases { lappend known $name }
    set names [expr {[llength $arguments] ? $arguments : $known}]
    foreach name $names {
        if {$name ni $known} {
            puts stderr "usage: tclsh study/crossings/crossings.tcl ?CASE ...?  (cases: $known)"
            exit 2
        }
    }

    set begun [clock seconds]
    file mkdir $out
    array set state [freeze]
    source [file join $::riel::crossings::source benches lib bench.tcl]
    set netlist [extract]

    foreach {name process temp vddl vddh} $cases {
        if {$name in $names} { lappend queue [list $name $process $temp $vddl $vddh $benches] }
    }
    foreach core $cores { start $core }
    if {!$::riel::crossings::finished} { vwait ::riel::crossings::finished }

    set wall [expr {[clock seconds] - $begun}]
    set text [table $names [array get state] $netlist $wall]
    set channel [open [file join $out table.txt] w]
    puts $channel $text
    close $channel
    puts $text
}

::riel::crossings::main $argv
