# ==========================================================================
# jobs.tcl  argument lines for run.tcl over the study's grid
# ==========================================================================

# tclsh study/decision_path/jobs.tcl CANDIDATE... | xargs -P 5 -L 1 tclsh study/decision_path/run.tcl

set corners {tt ss_cold ss_hot ff_hot}
set benches {gain decision energy balance}
set seeds   40

if {[llength $argv] == 0} {
    puts stderr "usage: tclsh study/decision_path/jobs.tcl CANDIDATE..."
    exit 2
}
foreach candidate $argv {
    for {set seed 1} {$seed <= $seeds} {incr seed} {
        puts "$candidate offset tt $seed"
    }
    foreach bench $benches {
        foreach corner $corners {
            puts "$candidate $bench $corner"
        }
    }
}
