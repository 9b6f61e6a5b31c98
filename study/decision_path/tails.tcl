# ==========================================================================
# tails.tcl  loop tail sizes on candidate b
# ==========================================================================

# tclsh study/decision_path/tails.tcl | xargs -P 5 -L 1 tclsh study/decision_path/run.tcl
#
# Writes candidate b with each tail size below into
# build/study/decision_path/tails/ and prints run.tcl's argument lines for
# the gain at ss_cold and the decision time at ss_cold and ss_hot.

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set sizes {4 0.5  8 0.5  16 0.5  24 0.5  32 0.5  48 0.5  16 0.25  32 0.25  48 0.25  24 0.3  32 0.15}

set channel [open [file join $here b.spice] r]
set text [read $channel]
close $channel
set folder [file join $root build study decision_path tails]
file mkdir $folder
foreach {width length} $sizes {
    set count 0
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^(XMN[34]\s+\S+\s+\S+\s+vss\s+vss\s+\S+\s+)W=\S+\s+L=\S+$} $line -> head]} {
            set line [format "%sW=%-4s L=%s" $head $width $length]
            incr count
        }
        lappend lines $line
    }
    if {$count != 2} { error "tails: b.spice does not hold MN3 and MN4 as expected" }
    set path [file join $folder tail_${width}_$length.spice]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    puts "$path gain ss_cold"
    puts "$path decision ss_cold"
    puts "$path decision ss_hot"
}
