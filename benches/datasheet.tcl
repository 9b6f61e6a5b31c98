# ==========================================================================
# datasheet.tcl  short benches on the schematic, printed as a table
# ==========================================================================

package require Tcl 8.6

namespace eval ::riel::datasheet {}

# Figures of one bench from the output of signoff sim. signoff sim exits
# non-zero both when a row is missed and when the bench fails, so a
# non-zero exit stands only where every row was measured and one missed.
proc ::riel::datasheet::figures {bench corner output status} {
    set figures {}
    set rows {}
    foreach line [split $output \n] {
        if {[regexp {^row (\S+), (.*)$} $line -> row verdict]} {
            if {![regexp {^(met|missed) } $verdict -> word]} {
                error "datasheet: row $row of bench $bench was not measured: $verdict"
            }
            lappend rows $word
            continue
        }
        if {![string match "$bench $corner: *" $line]} continue
        set list [string range $line [string length "$bench $corner: "] end]
        foreach pair [split $list ,] {
            if {![regexp {^\s*(\w+)=(\S+)\s*$} $pair -> figure value]
                    || ![string is double -strict $value]} {
                error "datasheet: bench $bench printed '$list', not figures"
            }
            lappend figures [list $bench $figure $value]
        }
    }
    if {[llength $figures] == 0} {
        error "datasheet: bench $bench printed no figures"
    }
    if {$status != 0 && "missed" ni $rows} {
        error "datasheet: signoff sim failed for bench $bench with every row met"
    }
    return $figures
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
    set verdicts {}
    foreach bench $benches {
        set status [catch {exec signoff sim $config $bench --schematic --corner $corner 2>@1} output]
        if {[catch {lappend table {*}[::riel::datasheet::figures $bench $corner $output $status]} message]} {
            puts stderr $output
            puts stderr $message
            exit 1
        }
        foreach line [split $output \n] {
            if {[string match "row *" $line]} { lappend verdicts $line }
        }
    }

    puts "\n$name, schematic, corner $corner\n"
    puts [format "%-10s %-22s %s" Bench Figure Value]
    puts [format "%-10s %-22s %s" ---------- ---------------------- ------------]
    foreach row $table {
        puts [format "%-10s %-22s %s" {*}$row]
    }
    puts ""
    foreach line $verdicts { puts $line }
}
