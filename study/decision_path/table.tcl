# ==========================================================================
# table.tcl  study figures of each candidate as reST tables
# ==========================================================================

# tclsh study/decision_path/table.tcl CANDIDATE...
#
# Reads the result.txt files that run.tcl wrote under
# build/study/decision_path/CANDIDATE. A missing run, a failed bench or a
# missing figure is printed as such, never as a number.

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set corners {tt ss_cold ss_hot ff_hot}
set seeds   40
set rows {
    gain             gain        gain
    gain_top         gain        gain_top
    decision_ns      decision    decision_ns
    tau_ps           decision    tau_ps
    tau_balanced_ps  decision    tau_balanced_ps
    energy_fj        energy      energy_fj
    shifter_idle_v   balance     shifter_idle_v
    balance_v        balance     balance_v
}


proc figures {path} {
    if {![file readable $path]} { return {status "not run"} }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set result {}
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            if {![string is double -strict $value]} { return [list status "garbled: $line"] }
            dict set result $name $value
        }
        if {[regexp {bench failed: (.*)$} $line -> message]} { dict set result status "failed: $message" }
    }
    return $result
}

proc cell {figures name} {
    if {[dict exists $figures status]} { return [lindex [split [dict get $figures status] :] 0] }
    if {![dict exists $figures $name]} { return "none" }
    return [dict get $figures $name]
}

# Sample standard deviation and mean, or an error below two samples.
proc sigma {values} {
    set count [llength $values]
    if {$count < 2} { error "table: $count samples" }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set square 0.0
    foreach value $values { set square [expr {$square + ($value - $mean) ** 2}] }
    return [list [expr {sqrt($square / ($count - 1))}] $mean]
}

if {![info exists ::argv0] || [file tail $::argv0] ne "table.tcl"} return
if {[llength $argv] == 0} {
    puts stderr "usage: tclsh study/decision_path/table.tcl CANDIDATE..."
    exit 2
}

foreach candidate $argv {
    set folder [file join $root build study decision_path $candidate]
    puts "Candidate $candidate\n"
    puts ".. list-table::\n   :header-rows: 1\n"
    puts "   * - Figure"
    foreach corner $corners { puts "     - $corner" }
    foreach {row bench name} $rows {
        puts "   * - $row"
        foreach corner $corners {
            puts "     - [cell [figures [file join $folder ${bench}_$corner result.txt]] $name]"
        }
    }
    puts ""

    # offset sigma of each corner and block of 40 seeds, sample standard
    # deviation of each tap
    set groups {}
    foreach path [lsort [glob -nocomplain -directory $folder offset_*_s*]] {
        if {![regexp {offset_(\w+)_s(\d+)$} $path -> corner seed]} continue
        set first [expr {($seed - 1) / $seeds * $seeds + 1}]
        dict lappend groups [list $corner $first] $seed
    }
    foreach key [lsort -dictionary [dict keys $groups]] {
        lassign $key corner first
        set last [expr {$first + $seeds - 1}]
        foreach tap {offset_mv offset_top_mv offset_bottom_mv} {
            set values {}
            set missing 0
            for {set seed $first} {$seed <= $last} {incr seed} {
                set figures [figures [file join $folder offset_${corner}_s$seed result.txt]]
                if {[dict exists $figures status] || ![dict exists $figures $tap]} {
                    incr missing
                    continue
                }
                lappend values [dict get $figures $tap]
            }
            set count [llength $values]
            set where "$corner seeds $first to $last"
            if {$count < 2} {
                puts "$tap ($where): $count samples, $missing missing or failed"
                continue
            }
            lassign [sigma $values] deviation mean
            puts [format "%s (%s): sigma %.3g mV, mean %.3g mV, %d samples, %d missing or failed" \
                    $tap $where $deviation $mean $count $missing]
        }
    }
    puts ""
}
