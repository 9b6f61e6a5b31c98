# ==========================================================================
# shares.tcl  offset sigma by device group from signoff samples
# ==========================================================================

# Runs outside CI: tclsh study/offset/shares.tcl RUN CORNER ?--jobs N? ?--collect? ?GROUP ...?
# RUN is the --out folder of 'signoff sim CONFIG offset --corner CORNER
# --samples N' on the extracted layout.

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root benches offset.tcl]
namespace eval ::riel { variable root $::root }
source [file join $root riel riel.tcl]

namespace eval ::riel::shares {
    variable groups {input neutral tail reset hold pullup loop loop_tail shifter clock}

    # The kit's mismatch term is divided by sqrt(l w mult), and mult enters
    # no other expression of the sky130 FET models, so this value removes
    # one instance's mismatch and leaves its device unchanged.
    variable quiet_mult 1e12
}

# The runs are judged as the bench judges its own log, which accepts the
# convergence note that ngspice prints when a stop interrupts a time step.
proc ::riel::spice::check {folder status what} {
    if {[catch {::riel::bench::check_log [file join $folder deck.out] $status "status $status" \
            [::riel::offset::stops] [file join $folder deck.err]} text]} {
        error "riel: $what: $text"
    }
    return $text
}

# --------------------------------------------------------------------------
# Device groups of the extracted netlist
# --------------------------------------------------------------------------

proc ::riel::shares::group {fields} {
    lassign $fields name drain gate source bulk model
    set channel [list $drain $source]
    set inputs {inp inn refp refn}
    if {$gate in $inputs} {
        if {$drain eq $source} { return neutral }
        if {"xcore_tail" in $channel} { return input }
    }
    if {$gate eq "vddl" && $drain eq "vddl" && $source eq "vddl"} { return dummy }
    if {$gate eq "latch_r"} {
        if {[string match *pfet* $model]} { return tail }
        return reset
    }
    if {$gate in {xcore_da xcore_db}} {
        if {[string match *pfet* $model]} { return hold }
        return loop_tail
    }
    if {$gate in {outp outn}} {
        if {"xcore_lt1" in $channel || "xcore_lt2" in $channel} { return loop }
        return shifter
    }
    if {$gate eq "vss" && [string match *pfet* $model]} { return pullup }
    if {$gate in {clk xclk_n1}} { return clock }
    if {[string match xls_* $gate]} { return shifter }
    error "riel: device $name (gate $gate, channel $drain $source) is in no group"
}

# The netlist with the mismatch of every device outside the kept groups
# removed. Every group must own at least one device.
proc ::riel::shares::netlist {text kept} {
    variable groups
    variable quiet_mult
    foreach name $kept {
        if {$name ni $groups} { error "riel: unknown group '$name'" }
    }
    set seen {}
    set result {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[string match -nocase x* [lindex $fields 0]] && [llength $fields] >= 6} {
            if {[regexp -nocase {mult\s*=} $line]} { error "riel: device [lindex $fields 0] already has a mult" }
            set owner [group $fields]
            dict incr seen $owner
            if {$owner ni $kept} { append line " mult=$quiet_mult" }
        }
        lappend result $line
    }
    foreach name $groups {
        if {![dict exists $seen $name]} { error "riel: the netlist has no device of group $name" }
    }
    return [join $result \n]
}

# --------------------------------------------------------------------------
# Statistics
# --------------------------------------------------------------------------

proc ::riel::shares::sigma {values} {
    set count [llength $values]
    if {$count < 2} { error "riel: a sigma needs two samples, not $count" }
    set mean [expr {[::tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values { set sum [expr {$sum + ($value - $mean) ** 2}] }
    return [expr {sqrt($sum / ($count - 1))}]
}

# --------------------------------------------------------------------------
# Runs
# --------------------------------------------------------------------------

proc ::riel::shares::samples {run corner} {
    set folders [glob -nocomplain -type d [file join $run spec offset ${corner}_sample_*]]
    if {![llength $folders]} { error "riel: no samples of $corner under $run" }
    return [lsort -dictionary $folders]
}

proc ::riel::shares::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc ::riel::shares::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# One run folder per sample and case, with the sample's own header and
# deck, whose includes are pointed at the copies.
proc ::riel::shares::prepare {sample folder kept} {
    file delete -force $folder
    file mkdir $folder
    set header [file join $folder header.spice]
    set cells [file join $folder cells.spice]
    file copy [file join $sample header.spice] $header
    set text [read_file [file join $sample cells.spice]]
    write_file $cells [expr {$kept eq "all" ? $text : [netlist $text $kept]}]
    set deck [read_file [file join $sample offset.sp]]
    set count 0
    set lines {}
    foreach line [split $deck \n] {
        if {[regexp {^\.include\s+(\S+)$} $line -> path]} {
            switch -- [file tail $path] {
                header.spice { set line ".include $header"; incr count }
                cells.spice  { set line ".include $cells"; incr count }
            }
        }
        lappend lines $line
    }
    if {$count != 2} { error "riel: the deck of $sample does not include its header and cells once each" }
    write_file [file join $folder deck.sp] [join $lines \n]
    write_file [file join $folder .spiceinit] "set num_threads=1\n"
}

proc ::riel::shares::folder {corner case sample} {
    return [file join $::root build study shares $corner $case [file tail $sample]]
}

proc ::riel::shares::run {run corner cases jobs} {
    set queue {}
    foreach case $cases {
        foreach sample [samples $run $corner] {
            set folder [folder $corner $case $sample]
            prepare $sample $folder [expr {$case eq "all" ? "all" : [list $case]}]
            lappend queue [list "$case [file tail $sample]" $folder "offset, $case, [file tail $sample]"]
        }
    }
    set ::riel::spice::jobs $jobs
    ::riel::spice::pool $queue [list apply {{done total} {
        if {$done % 20 == 0 || $done == $total} { puts stderr "shares: $done of $total runs" }
    }}]
}

# Figures of every case from the run folders: case -> figure -> values in
# sample order
proc ::riel::shares::collect {run corner cases} {
    set samples [samples $run $corner]
    set figures {}
    foreach case $cases {
        foreach sample $samples {
            set folder [folder $corner $case $sample]
            set text [::riel::spice::check $folder 0 "offset, $case, [file tail $sample]"]
            dict for {figure value} [::riel::offset::figures $text] {
                dict set figures $case $figure [concat [expr {[dict exists $figures $case $figure]
                        ? [dict get $figures $case $figure] : {}}] $value]
            }
        }
    }
    return [list [llength $samples] $figures]
}

# --------------------------------------------------------------------------
# Main
# --------------------------------------------------------------------------

if {[info exists ::argv0] && [file tail $::argv0] eq "shares.tcl"} {
    set jobs 2
    set collect_only 0
    set arguments {}
    for {set index 0} {$index < [llength $::argv]} {incr index} {
        set word [lindex $::argv $index]
        if {$word eq "--jobs"} {
            set jobs [lindex $::argv [incr index]]
        } elseif {$word eq "--collect"} {
            set collect_only 1
        } else {
            lappend arguments $word
        }
    }
    if {[llength $arguments] < 2} {
        puts stderr "usage: tclsh study/offset/shares.tcl RUN CORNER ?--jobs N? ?--collect? ?GROUP ...?"
        exit 2
    }
    set cases [lrange $arguments 2 end]
    if {![llength $cases]} { set cases [concat all $::riel::shares::groups] }
    if {[catch {
        lassign $arguments run corner
        if {!$collect_only} { ::riel::shares::run $run $corner $cases $jobs }
        lassign [::riel::shares::collect $run $corner $cases] count figures
        puts [format "%-10s %8s %8s %8s" group centre top bottom]
        set squares {offset_mv 0.0 offset_top_mv 0.0 offset_bottom_mv 0.0}
        foreach case $cases {
            set row [format "%-10s" $case]
            foreach figure {offset_mv offset_top_mv offset_bottom_mv} {
                set values [dict get $figures $case $figure]
                if {[llength $values] != $count} { error "riel: $case has [llength $values] samples of $figure, not $count" }
                set value [::riel::shares::sigma $values]
                append row [format " %8.3f" $value]
                if {$case ne "all"} { dict set squares $figure [expr {[dict get $squares $figure] + $value ** 2}] }
            }
            puts $row
        }
        set row [format "%-10s" "root sum"]
        foreach figure {offset_mv offset_top_mv offset_bottom_mv} {
            append row [format " %8.3f" [expr {sqrt([dict get $squares $figure])}]]
        }
        puts $row
        puts "($count samples of $::argv)"
    } message]} {
        puts stderr "shares: $message"
        exit 1
    }
}
