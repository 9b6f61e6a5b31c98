# ==========================================================================
# datasheet.tcl  short benches on the schematic, printed as a table
# ==========================================================================

package require Tcl 8.6
package require csv

namespace eval ::riel::datasheet {}

# --------------------------------------------------------------------------
# Rows of a configuration
# --------------------------------------------------------------------------

# Row names by bench, from the [[spec]] tables of a configuration and the
# files it includes. Returns a dict of bench to row names.
proc ::riel::datasheet::rows {config} {
    if {![file readable $config]} { error "datasheet: cannot read $config" }
    set channel [open $config r]
    set text [read $channel]
    close $channel

    set rows {}
    set found {}
    set inside 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^include\s*=\s*"([^"]+)"$} $line -> included]} {
            dict for {bench names} [rows $included] {
                foreach name $names { dict lappend rows $bench $name }
            }
            continue
        }
        if {[string match {\[*} $line]} {
            set inside [expr {$line eq "\[\[spec\]\]"}]
            if {$inside} { lappend found {} }
            continue
        }
        if {!$inside} continue
        if {[regexp {^(name|figure)\s*=\s*"([^"]*)"$} $line -> key value]} {
            lset found end [dict replace [lindex $found end] $key $value]
        }
    }
    foreach row $found {
        if {![dict exists $row name] || ![dict exists $row figure]} {
            error "datasheet: a row in $config has no name or figure"
        }
        if {![regexp {^(\w+)\.\w+$} [dict get $row figure] -> bench]} {
            error "datasheet: row [dict get $row name] has the figure '[dict get $row figure]', not BENCH.NAME"
        }
        dict lappend rows $bench [dict get $row name]
    }
    return $rows
}

# --------------------------------------------------------------------------
# Figures written by signoff sim
# --------------------------------------------------------------------------

# Values of the named rows at one corner, from the values.csv of a run.
# Every row must have exactly one finite value there. The place of a row
# is a corner, or for a row over mismatch samples a quoted "CORNER,
# STATISTIC of N samples", whose corner is the one that counts.
proc ::riel::datasheet::figures {text corner names} {
    set lines [split [string trim $text] \n]
    if {[string trim [lindex $lines 0]] ne "row,where,value,unit,netlist"} {
        error "datasheet: values.csv does not start with its header"
    }
    set values {}
    foreach line [lrange $lines 1 end] {
        set line [string trim $line]
        if {![::csv::iscomplete $line] || [catch {::csv::split $line} fields]
                || [llength $fields] != 5} {
            error "datasheet: garbled line in values.csv: '$line'"
        }
        lassign $fields row where value unit netlist
        if {[regexp {^\w+$} $where]} {
            set place $where
        } elseif {![regexp {^(\w+), [\w/]+ of \d+ samples$} $where -> place]} {
            error "datasheet: row $row has the place '$where', not a corner"
        }
        if {$row ni $names || $place ne $corner} continue
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "datasheet: row $row has the value '$value'"
        }
        if {[dict exists $values $row]} { error "datasheet: row $row has two values at $corner" }
        dict set values $row [list $value $unit]
    }
    set table {}
    foreach name $names {
        if {![dict exists $values $name]} { error "datasheet: row $name has no value at $corner" }
        lappend table [list $name {*}[dict get $values $name]]
    }
    return $table
}

# --------------------------------------------------------------------------
# Run
# --------------------------------------------------------------------------

if {[info exists ::argv0] && [file tail $::argv0] eq "datasheet.tcl"} {
    lassign $::argv config corner
    set benches [lrange $::argv 2 end]
    if {$config eq "" || $corner eq "" || [llength $benches] == 0} {
        puts stderr "usage: tclsh benches/datasheet.tcl CONFIG CORNER BENCH ..."
        exit 2
    }
    set name [file rootname [file tail $config]]
    set table {}

    # signoff sim exits non-zero on a missed row as on a failed bench, so
    # its status is not read and every row must have a value instead.
    if {[catch {
        set rows [::riel::datasheet::rows $config]
        foreach bench $benches {
            if {![dict exists $rows $bench]} { error "datasheet: no row of $config reads bench $bench" }
            set out [file join build signoff $name.datasheet.$bench]
            catch {exec signoff sim $config $bench --schematic --corner $corner --out $out 2>@1} output
            set values [file join $out spec values.csv]
            if {![file readable $values]} {
                puts stderr $output
                error "datasheet: bench $bench wrote no values.csv"
            }
            set channel [open $values r]
            set text [read $channel]
            close $channel
            if {[catch {::riel::datasheet::figures $text $corner [dict get $rows $bench]} found]} {
                puts stderr $output
                error $found
            }
            foreach row $found { lappend table [list $bench {*}$row] }
        }
    } message]} {
        puts stderr $message
        exit 1
    }

    puts "\n$name, schematic, corner $corner\n"
    puts [format "%-10s %-26s %-14s %s" Bench Row Value Unit]
    puts [format "%-10s %-26s %-14s %s" ---------- -------------------------- -------------- --------]
    foreach row $table {
        puts [format "%-10s %-26s %-14s %s" {*}$row]
    }
}
