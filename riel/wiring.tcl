# ==========================================================================
# wiring.tcl  wiring capacitance table of the named nets
# ==========================================================================

source [file join $::riel::root benches capacitance_match.tcl]

namespace eval ::riel::wiring {
    # Net name in the sizing and in the extracted netlist of lg_comparator
    variable nets {
        DA      xcore_da
        DB      xcore_db
        OUTP    outp
        OUTN    outn
        TAIL    xcore_tail
        LATCH_R latch_r
    }

    # A fresh extraction must match the table within 5 % or 0.2 fF,
    # whichever is larger. Extraction of one layout repeats exactly, so
    # the margin only absorbs rounding and covers no layout change that
    # moves a net by more than that.
    variable relative 0.05
    variable absolute 0.2
}

# Wiring capacitance of each named net, in fF: every extracted capacitor
# on the net, to ground and to other nets. Device junctions are not
# capacitors of the extraction and stay out.
proc ::riel::wiring::measure {path} {
    variable nets
    if {![file readable $path]} { error "riel: extracted netlist missing: $path" }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set totals [::riel::match::capacitances $text]
    set found {}
    foreach {name net} $nets {
        if {![dict exists $totals $net]} { error "riel: net $net ($name) has no extracted capacitance in $path" }
        dict set found $name [format %.3f [expr {1e15 * [dict get $totals $net]}]]
    }
    return $found
}

# Writes kits/KIT/wiring.tcl from an extraction of the kit's layout
proc ::riel::wiring::record {name path} {
    ::riel::kit::get $name
    set values [measure $path]
    set command "bin/riel wiring $name [relative_path $path]"
    set data [dict create kit $name estimate 0 source [::riel::store::commit] nets $values]
    set text [::riel::store::banner wiring.tcl "$name wiring capacitance of the named nets" $command riel/wiring.tcl]
    append text "\n# Capacitance in fF of every extracted capacitor on each net.\n\nset wiring \{\n"
    append text [::riel::store::format_dict $data {nets}]
    append text "\}\n"
    ::riel::store::write [file join $::riel::root kits $name wiring.tcl] $text
    return $data
}

# Writes an estimate for a kit without layout, scaled from another kit's
# table by the ratio of their metal 1 capacitance per um
proc ::riel::wiring::estimate {name from} {
    set kit [::riel::kit::get $name]
    set source_kit [::riel::kit::get $from]
    set table [load $from]
    if {[dict get $table estimate]} { error "riel: $from holds an estimate, so nothing can be scaled from it" }
    set here [::riel::kit::metal_capacitance $kit]
    set there [::riel::kit::metal_capacitance $source_kit]
    set ratio [expr {$here / $there}]
    set values {}
    dict for {net value} [dict get $table nets] {
        dict set values $net [format %.3f [expr {$value * $ratio}]]
    }
    set command "bin/riel wiring $name --scale $from"
    set data [dict create kit $name estimate 1 scaled_from $from ratio [format %.4f $ratio] \
            source [dict get $table source] nets $values]
    set text [::riel::store::banner wiring.tcl "$name wiring capacitance estimate" $command riel/wiring.tcl]
    append text "
# Estimate without layout: the $from table of commit [dict get $table source]
# times the ratio of metal 1 capacitance per um of a minimum-width wire
# ([format %.1f $here] aF/um here, [format %.1f $there] aF/um on $from, from the
# kits' Magic extraction rules). Capacitance in fF.

set wiring \{
"
    append text [::riel::store::format_dict $data {nets}]
    append text "\}\n"
    ::riel::store::write [file join $::riel::root kits $name wiring.tcl] $text
    return $data
}

proc ::riel::wiring::load {name} {
    set path [file join $::riel::root kits $name wiring.tcl]
    set table [::riel::store::load $path wiring {kit estimate source nets}]
    variable nets
    foreach {net extracted} $nets {
        if {![dict exists $table nets $net]} { error "riel: $path has no net $net" }
        ::riel::number [dict get $table nets $net] "$net in $path"
    }
    return $table
}

# Rows of net, table value, fresh value, allowed difference and whether
# it holds. A kit whose table is an estimate has nothing to compare.
proc ::riel::wiring::compare {table fresh} {
    variable relative
    variable absolute
    if {[dict get $table estimate]} {
        error "riel: the [dict get $table kit] wiring table is an estimate, so no extraction can be compared with it"
    }
    set rows {}
    dict for {net value} [dict get $table nets] {
        if {![dict exists $fresh $net]} { error "riel: the fresh extraction has no net $net" }
        set now [dict get $fresh $net]
        set allowed [expr {max($absolute, $relative * $value)}]
        lappend rows [list $net $value $now $allowed [expr {abs($now - $value) <= $allowed}]]
    }
    return $rows
}

proc ::riel::wiring::check {name path} {
    set rows [compare [load $name] [measure $path]]
    puts [format "%-8s %10s %10s %10s" Net "Table fF" "Fresh fF" "Allowed"]
    set failed 0
    foreach row $rows {
        lassign $row net value now allowed met
        puts [format "%-8s %10.3f %10.3f %10.3f %s" $net $value $now $allowed [expr {$met ? "met" : "missed"}]]
        if {!$met} { incr failed }
    }
    if {$failed} { error "riel: $failed nets left the wiring table of kits/$name/wiring.tcl (rerun bin/riel wiring $name NETLIST)" }
}

proc ::riel::wiring::relative_path {path} {
    set path [file normalize $path]
    set root [file normalize $::riel::root]
    if {[string first $root/ $path] == 0} { return [string range $path [string length $root/] end] }
    return $path
}
