# ==========================================================================
# spice.tcl  ngspice runs for RIEL, several at a time
# ==========================================================================

namespace eval ::riel::spice {
    variable jobs    2
    variable queue   {}
    variable running 0
    variable results {}
    variable failure ""
}

# --------------------------------------------------------------------------
# Folders and logs
# --------------------------------------------------------------------------

# A run folder holds one deck, its start-up file and its output
proc ::riel::spice::prepare {folder kit deck} {
    file mkdir $folder
    set channel [open [file join $folder deck.sp] w]
    puts $channel $deck
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts -nonewline $channel [::riel::kit::spiceinit $kit]
    close $channel
}

# The standard output must end with the @done marker, and neither output
# may report an error, a failed analysis or a convergence failure.
proc ::riel::spice::check {folder status what} {
    foreach name {deck.out deck.err} {
        set path [file join $folder $name]
        if {![file readable $path]} { error "riel: $what: ngspice wrote no $name" }
        set channel [open $path r]
        set text($name) [read $channel]
        close $channel
    }
    foreach line [split "$text(deck.out)\n$text(deck.err)" \n] {
        if {[regexp -nocase {no convergence|too many iterations|timestep too small|singular matrix|gmin stepping failed|source stepping failed} $line]} {
            error "riel: $what did not converge: [string trim $line]"
        }
        if {[regexp -nocase {^\s*(error|fatal)|could not find|unknown (model|subckt)|aborted} $line]} {
            error "riel: $what: ngspice failed: [string trim $line]"
        }
    }
    if {$status ne "0"} { error "riel: $what: ngspice exited with status $status" }
    set done 0
    foreach line [split $text(deck.out) \n] {
        if {[string trim $line] eq "@done"} { incr done }
    }
    if {$done != 1} { error "riel: $what: ngspice output has no end marker" }
    return $text(deck.out)
}

# --------------------------------------------------------------------------
# Pool
# --------------------------------------------------------------------------

# Runs every queued job: a list of name, folder and description. Returns
# name to output. The first failure ends the pool after the running
# jobs and raises its message.
proc ::riel::spice::pool {jobs_list {progress ""}} {
    variable jobs
    variable queue
    variable running 0
    variable results {}
    variable failure ""
    variable finished 0
    unset -nocomplain ::auto_execs(ngspice)
    if {[auto_execok ngspice] eq ""} { error "riel: ngspice is not on the PATH" }
    set queue $jobs_list
    set total [llength $queue]
    while {[llength $queue] > 0 || $running > 0} {
        while {$running < $jobs && [llength $queue] > 0 && $failure eq ""} {
            set queue [lassign $queue job]
            start {*}$job
        }
        if {$running == 0} break
        vwait ::riel::spice::finished
        if {$progress ne ""} { {*}$progress [dict size $results] $total }
    }
    if {$failure ne ""} { error $failure }
    return $results
}

proc ::riel::spice::start {name folder what} {
    variable running
    set command [list sh -c {cd "$1" && ngspice -b deck.sp >deck.out 2>deck.err; echo "status $?"} run $folder]
    set channel [open |$command r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list ::riel::spice::finish $channel $name $folder $what]
    incr running
}

proc ::riel::spice::finish {channel name folder what} {
    variable running
    variable results
    variable failure
    variable finished
    append ::riel::spice::buffer($channel) [read $channel]
    if {![eof $channel]} return
    set text $::riel::spice::buffer($channel)
    unset ::riel::spice::buffer($channel)
    fconfigure $channel -blocking 1
    catch {close $channel}
    incr running -1
    set status [expr {[regexp {status (\d+)} $text -> code] ? $code : "unknown"}]
    if {[catch {dict set results $name [check $folder $status $what]} message]} {
        if {$failure eq ""} { set failure $message }
    }
    incr finished
}

# --------------------------------------------------------------------------
# Waveform tables
# --------------------------------------------------------------------------

# A wrdata file written with wr_singlescale and wr_vecnames: a header of
# names, then one row of numbers per point. Returns a dict of columns.
proc ::riel::spice::table {path names} {
    if {![file readable $path]} { error "riel: table missing: $path" }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] < 2} { error "riel: table $path holds no points" }
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    set wanted [concat sweep $names]
    if {[llength $header] != [llength $wanted]} {
        error "riel: table $path has [llength $header] columns, not [llength $wanted]"
    }
    foreach heading [lrange $header 1 end] name $names {
        if {[string tolower $heading] ne [string tolower $name]} {
            error "riel: table $path has column '$heading' where '$name' belongs"
        }
    }
    set columns [lrepeat [llength $wanted] {}]
    set row 0
    foreach line [lrange $lines 1 end] {
        incr row
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != [llength $wanted]} { error "riel: row $row of $path is garbled" }
        set index 0
        foreach word $words {
            lset columns $index end+1 [::riel::number $word "row $row of $path"]
            incr index
        }
    }
    set result {}
    foreach name $wanted column $columns { dict set result $name $column }
    return $result
}
