# ==========================================================================
# gain.test  gain bench: gate sources, figures and a stand-in of set gain
# ==========================================================================

package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches gain.tcl]

set work [file join $root build tests gain]
file delete -force $work
file mkdir $work

set step $::riel::gain::step

# --------------------------------------------------------------------------
# Gate sources
# --------------------------------------------------------------------------

set core {.subckt core a b c vss
XMP1 da a tail vdd sky130_fd_pr__pfet_01v8_lvt W=25 L=1
XMN1 outn outp lt vss sky130_fd_pr__nfet_01v8 W=3 L=0.15
.ends}

test probed-1 {each named device gets its share of the step in series with its gate} -body {
    ::riel::gain::probed $core {XMP1 0.5 XMN1 -1.0} 0.01
} -result {.subckt core a b c vss
XMP1 da gain_xmp1 tail vdd sky130_fd_pr__pfet_01v8_lvt W=25 L=1
Vgain_xmp1 gain_xmp1 a dc 0.005
XMN1 outn gain_xmn1 lt vss sky130_fd_pr__nfet_01v8 W=3 L=0.15
Vgain_xmn1 gain_xmn1 outp dc -0.01
.ends}

test probed-2 {a device that is not in the netlist fails} -body {
    ::riel::gain::probed $core {XMP1 0.5 XMP3 -0.5} 0.01
} -returnCodes error -result {riel: device XMP3 is not in the netlist}

test probed-3 {a device that appears twice fails} -body {
    ::riel::gain::probed "$core\nXMP1 db b tail vdd p W=1 L=1" {XMP1 0.5} 0.01
} -returnCodes error -result {riel: device XMP1 appears twice in the netlist}

test probed-4 {a device line that continues fails} -body {
    ::riel::gain::probed "XMP1 da a tail vdd\n+ sky130_fd_pr__pfet_01v8_lvt W=25 L=1" {XMP1 0.5} 0.01
} -returnCodes error -result {riel: device XMP1 continues on the next line}

test probed-5 {a device line without a gate fails} -body {
    ::riel::gain::probed "XMP1 da a" {XMP1 0.5} 0.01
} -returnCodes error -match glob -result {riel: device XMP1 has no gate on its line*}

# --------------------------------------------------------------------------
# Figures
# --------------------------------------------------------------------------

# Thresholds in volts: base, loop step and input step at both taps.
proc figure {base loop input} {
    set result {}
    dict for {tap values} [::riel::gain::figures $base $loop $input] {
        lappend result $tap [format %.4g [dict get $values gain]]
    }
    return $result
}

test figures-1 {the gain is the input shift over the loop shift at each tap} -body {
    figure {centre 0.001 top -0.002} {centre 0.0035 top 0.003} {centre -0.009 top -0.012}
} -result {centre 4 top 2}

test figures-2 {unequal taps in the other order give the figures in the other order} -body {
    figure {centre -0.002 top 0.001} {centre 0.003 top 0.0035} {centre -0.012 top -0.009}
} -result {centre 2 top 4}

test figures-3 {an input shift just inside the slack below the step passes} -body {
    figure {centre 0 top 0} {centre 0.001 top 0.001} {centre -0.00751 top -0.01}
} -result {centre 7.51 top 10}

test figures-4 {an input shift just past the slack below the step fails} -body {
    figure {centre 0 top 0} {centre 0.001 top 0.001} {centre -0.01 top -0.00749}
} -returnCodes error -result {riel: the input step moved the threshold at tap top by -7.490 mV, not -10.000 mV}

test figures-5 {an input shift just inside the slack above the step passes} -body {
    figure {centre 0 top 0} {centre 0.001 top 0.001} {centre -0.01249 top -0.01}
} -result {centre 12.49 top 10}

test figures-6 {an input shift just past the slack above the step fails} -body {
    figure {centre 0 top 0} {centre 0.001 top 0.001} {centre -0.01251 top -0.01}
} -returnCodes error -result {riel: the input step moved the threshold at tap centre by -12.510 mV, not -10.000 mV}

test figures-7 {an input step that moves the threshold the wrong way fails} -body {
    figure {centre 0 top 0} {centre 0.001 top 0.001} {centre 0.01 top -0.01}
} -returnCodes error -match glob -result {riel: the input step moved the threshold at tap centre by 10.000 mV*}

test figures-8 {a loop step that does not move the threshold fails} -body {
    figure {centre 0.002 top 0} {centre 0.002 top 0.001} {centre -0.008 top -0.01}
} -returnCodes error -result {riel: the loop step did not move the threshold at tap centre}

test figures-9 {a loop step that moves the threshold with the input step fails} -body {
    figure {centre 0 top 0} {centre 0.001 top -0.001} {centre -0.01 top -0.01}
} -returnCodes error -result {riel: the loop step moved the threshold at tap top with the input step (-1.000 mV)}

test figures-10 {a missing tap fails} -body {
    figure {centre 0 top 0} {centre 0.001} {centre -0.01 top -0.01}
} -returnCodes error -result {riel: no loop threshold at tap top}

test figures-11 {a garbled threshold fails} -body {
    figure {centre 0 top 0} {centre 0.001 top 0.001} {centre -0.01 top nan}
} -returnCodes error -result {riel: input threshold at top is not a finite number: 'nan'}

# --------------------------------------------------------------------------
# Stand-in of set gain
# --------------------------------------------------------------------------

# The stand-in's threshold moves by the loop step over the gain that it
# sets, so the bench must return that gain at both taps, within the
# bisection's 49 uV interval on a shift of a few millivolts.
proc stand_in {gain} {
    set folder [file join $::work gain_$gain]
    file mkdir $folder
    set channel [open [file join $::root tests cases known_gain.spice] r]
    set text [read $channel]
    close $channel
    set netlist [file join $folder known_gain.spice]
    set channel [open $netlist w]
    puts $channel [string map [list ".param gain=4" ".param gain=$gain"] $text]
    close $channel
    set channel [open [file join $folder header.spice] w]
    puts $channel ".temp 27\n.param vdd=1.2\n.param vddh=1.8"
    close $channel
    set settings [dict create SIGNOFF_HEADER [file join $folder header.spice] \
            SIGNOFF_NETLIST $netlist SIGNOFF_DIR $folder SIGNOFF_VDD 1.2 \
            SIGNOFF_VDDH 1.8 SIGNOFF_CORNER tt]
    set result {}
    dict for {tap values} [::riel::gain::measure $settings] {
        set error [expr {abs([dict get $values gain] / $gain - 1.0)}]
        lappend result $tap [expr {$error < 0.03 ? "within 3 %" : [dict get $values gain]}]
    }
    return $result
}

test stand-in-1 {a stand-in of gain 4 reads 4} -body {
    stand_in 4
} -result {centre {within 3 %} top {within 3 %}}

test stand-in-2 {a stand-in of gain 2 reads 2, not 4} -body {
    stand_in 2
} -result {centre {within 3 %} top {within 3 %}}

test stand-in-3 {a stand-in whose loop acts with the input fails} -body {
    stand_in -4
} -returnCodes error -match glob -result {riel: the loop step moved the threshold at tap centre with the input step*}

test stand-in-4 {a missing netlist fails} -body {
    ::riel::gain::measure [dict create SIGNOFF_NETLIST [file join $::work none.spice] SIGNOFF_DIR $::work]
} -returnCodes error -match glob -result {couldn't open*none.spice*}

cleanupTests
