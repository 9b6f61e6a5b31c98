# ==========================================================================
# datasheet.tcl  short benches on the schematic, printed as a table
# ==========================================================================

package require Tcl 8.6

lassign $::argv config corner
set benches [lrange $::argv 2 end]
if {$config eq "" || $corner eq "" || [llength $benches] == 0} {
    puts stderr "usage: tclsh benches/datasheet.tcl CONFIG CORNER BENCH ..."
    exit 2
}
set name [file rootname [file tail $config]]

# figures of every bench at one corner
# signoff sim exits non-zero when a row is missed, so the figures line
# decides whether the bench ran
set rows {}
set verdicts {}
foreach bench $benches {
    catch {exec signoff sim $config $bench --schematic --corner $corner 2>@1} output
    set found 0
    foreach line [split $output \n] {
        if {[string match "row *" $line]} { lappend verdicts $line }
    }
    foreach line [split $output \n] {
        if {![regexp "^$bench $corner: (.*)$" $line -> list]} continue
        foreach pair [split $list ,] {
            if {![regexp {^\s*(\w+)=(\S+)\s*$} $pair -> figure value]} {
                puts stderr "datasheet: unreadable figure '$pair' from bench $bench"
                exit 1
            }
            lappend rows [list $bench $figure $value]
            incr found
        }
    }
    if {$found == 0} {
        puts stderr $output
        puts stderr "datasheet: bench $bench printed no figures"
        exit 1
    }
}

puts "\n$name, schematic, corner $corner\n"
puts [format "%-10s %-22s %s" Bench Figure Value]
puts [format "%-10s %-22s %s" ---------- ---------------------- ------------]
foreach row $rows {
    puts [format "%-10s %-22s %s" {*}$row]
}
puts ""
foreach line $verdicts { puts $line }
