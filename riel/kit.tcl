# ==========================================================================
# kit.tcl  process kits, devices and corners known to RIEL
# ==========================================================================

namespace eval ::riel::kit {
    # Devices are named without the kit prefix. The mismatch geometries
    # (W and L in um) are the same for every device of a kit: three for the
    # fit and two others for the second fit. The lengths are those at which
    # the threshold is tabled per corner.
    variable kits {
        sky130 {
            pdk         sky130A
            limits      signoff/comparator_sky130.limits.toml
            library     sky130A/libs.tech/combined/sky130.lib.spice
            nominal     {%s}
            mismatch    {%s_mm}
            osdi        {}
            suffix      {}
            documented  sky130A/libs.tech/combined/continuous/models_global.spice
            metal       {tech sky130A/libs.tech/magic/sky130A.tech layer allm1 plane metal1 width 0.14}
            common_mode 0.2
            fit_areas   {{1 0.5} {2 2} {6 4}}
            second_areas {{1 1} {4 3}}
            crossings {
                sf_cold  sf  -40 1.14
                sf_hot   sf  125 1.14
                fs_cold  fs  -40 1.14
                fs_hot   fs  125 1.14
                ff_hot_low   ff 125 1.14
                ss_cold_high ss -40 1.26
            }
            devices {
                pfet_01v8_lvt {
                    polarity   p
                    model      sky130_fd_pr__pfet_01v8_lvt
                    instance   m.@.msky130_fd_pr__pfet_01v8_lvt
                    oxide      toxe
                    documented sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt
                    lengths    {0.35 0.5 1}
                }
                nfet_01v8 {
                    polarity   n
                    model      sky130_fd_pr__nfet_01v8
                    instance   m.@.msky130_fd_pr__nfet_01v8
                    oxide      toxe
                    documented sw_mm_vth0_sky130_fd_pr__nfet_01v8
                    lengths    {0.15 0.25 1}
                }
                pfet_01v8 {
                    polarity   p
                    model      sky130_fd_pr__pfet_01v8
                    instance   m.@.msky130_fd_pr__pfet_01v8
                    oxide      toxe
                    documented sw_mm_vth0_sky130_fd_pr__pfet_01v8
                    lengths    {0.15 0.5}
                }
            }
            roles {
                input {device pfet_01v8_lvt w 25 l 1    bias start_of_integration}
                loop  {device nfet_01v8     w 3  l 0.15 bias balanced_point}
                tail  {device pfet_01v8_lvt w 32 l 0.35 bias triode}
            }
        }
        sg13g2 {
            pdk         ihp-sg13g2
            limits      signoff/comparator_sg13g2.limits.toml
            library     ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib
            nominal     {mos_%s}
            mismatch    {mos_%s_mismatch}
            osdi        {ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi}
            suffix      u
            documented  ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib
            metal       {tech ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech layer allm1 plane metal1 width 0.16}
            common_mode 0.2
            fit_areas   {{1 0.5} {2 2} {6 4}}
            second_areas {{1 1} {4 3}}
            crossings {
                sf_cold  sf  -40 0.855
                sf_hot   sf  125 0.855
                fs_cold  fs  -40 0.855
                fs_hot   fs  125 0.855
                ff_hot_low   ff 125 0.855
                ss_cold_high ss -40 0.945
            }
            devices {
                lv_pmos {
                    polarity   p
                    model      sg13_lv_pmos
                    instance   n.@.nsg13_lv_pmos
                    oxide      toxo
                    documented sg13g2_lv_pmos_delvto_mm
                    lengths    {0.13 0.5 1}
                }
                lv_nmos {
                    polarity   n
                    model      sg13_lv_nmos
                    instance   n.@.nsg13_lv_nmos
                    oxide      toxo
                    documented sg13g2_lv_nmos_delvto_mm
                    lengths    {0.13 0.25 1}
                }
            }
            roles {
                input {device lv_pmos w 6 l 0.5  bias start_of_integration}
                loop  {device lv_nmos w 2 l 0.13 bias balanced_point}
                tail  {device lv_pmos w 8 l 0.13 bias triode}
            }
        }
    }
}

# --------------------------------------------------------------------------
# Lookup
# --------------------------------------------------------------------------

proc ::riel::kit::names {} {
    variable kits
    return [dict keys $kits]
}

# A kit by name, with its files found under PDK_ROOT. A name that RIEL
# does not know, or a kit whose files are not on this machine, fails.
proc ::riel::kit::get {name} {
    variable kits
    if {![dict exists $kits $name]} {
        error "riel: unknown kit '$name' (known: [join [names] {, }])"
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "riel: PDK_ROOT is not set, so kit $name is not on this machine"
    }
    set kit [dict get $kits $name]
    dict set kit name $name
    set pdk_folder [file join $::env(PDK_ROOT) [dict get $kit pdk]]
    if {![file isdirectory $pdk_folder]} {
        error "riel: kit $name is not on this machine (no $pdk_folder)"
    }
    foreach key {library documented} {
        set path [file join $::env(PDK_ROOT) [dict get $kit $key]]
        if {![file readable $path]} {
            error "riel: kit $name has no model file $path"
        }
        dict set kit $key $path
    }
    set osdi {}
    foreach path [dict get $kit osdi] {
        set path [file join $::env(PDK_ROOT) $path]
        if {![file readable $path]} { error "riel: kit $name has no compiled model $path" }
        lappend osdi $path
    }
    dict set kit osdi $osdi
    dict set kit limits [file join $::riel::root [dict get $kit limits]]
    dict set kit corners [corners [dict get $kit limits]]
    return $kit
}

# Corner and crossing cases: name {process temp vdd}
proc ::riel::kit::cases {kit} {
    set cases {}
    dict for {name corner} [dict get $kit corners] {
        dict set cases $name [lrange $corner 0 2]
    }
    foreach {name process temp vdd} [dict get $kit crossings] {
        dict set cases $name [list $process $temp $vdd]
    }
    return $cases
}

# Tables [[KIND]] of a locked limits file, each a dict of its keys with
# the quotes taken off the values. A line that is not 'key = value' fails.
proc ::riel::kit::tables {limits kind} {
    if {![file readable $limits]} { error "riel: limits file missing: $limits" }
    set channel [open $limits r]
    set text [read $channel]
    close $channel
    set found {}
    set inside 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            set inside [expr {$line eq "\[\[$kind\]\]"}]
            if {$inside} { lappend found {} }
            continue
        }
        if {!$inside || $line eq "" || [string match #* $line]} continue
        if {![regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            error "riel: $limits has a $kind line that does not read: $line"
        }
        lset found end [dict replace [lindex $found end] $key [string trim $value \"]]
    }
    return $found
}

# Corners of a locked limits file: name {process temp vdd vddh}, with vddh
# empty where the corner gives none
proc ::riel::kit::corners {limits} {
    set corners {}
    foreach corner [tables $limits corner] {
        foreach key {name process temp vdd} {
            if {![dict exists $corner $key]} { error "riel: a corner in $limits has no $key" }
        }
        foreach key {temp vdd} {
            if {![string is double -strict [dict get $corner $key]]} {
                error "riel: corner [dict get $corner name] in $limits has $key '[dict get $corner $key]'"
            }
        }
        set vddh ""
        if {[dict exists $corner params]} {
            if {![regexp {^\{\s*vddh\s*=\s*([^\s\}]+)\s*\}$} [dict get $corner params] -> vddh]
                    || ![string is double -strict $vddh]} {
                error "riel: corner [dict get $corner name] in $limits has params '[dict get $corner params]'"
            }
        }
        dict set corners [dict get $corner name] [list [dict get $corner process] \
                [dict get $corner temp] [dict get $corner vdd] $vddh]
    }
    if {[dict size $corners] == 0} { error "riel: no corners in $limits" }
    return $corners
}

# Nominal supply of the typical corner
proc ::riel::kit::supply {kit} {
    set corners [dict get $kit corners]
    if {![dict exists $corners tt]} { error "riel: kit [dict get $kit name] has no tt corner" }
    return [lindex [dict get $corners tt] 2]
}

# --------------------------------------------------------------------------
# Deck text
# --------------------------------------------------------------------------

# Model header of a deck: the kit's library section, temperature and,
# with mismatch, the seed.
proc ::riel::kit::header {kit process temp {seed ""}} {
    if {$seed ne "" && ![string is integer -strict $seed]} {
        error "riel: the seed must be an integer, not '$seed'"
    }
    if {$process ni {tt ss ff sf fs}} { error "riel: unknown process corner '$process'" }
    set pattern [dict get $kit [expr {$seed eq "" ? "nominal" : "mismatch"}]]
    set text ".lib [dict get $kit library] [format $pattern $process]\n.temp $temp\n"
    if {$seed ne ""} { append text ".option seed=$seed\n" }
    return $text
}

# One device instance. Voltages of a PMOS are written as they are.
proc ::riel::kit::instance {kit device name drain gate source bulk w l {extra ""}} {
    set model [dict get $kit devices $device model]
    set suffix [dict get $kit suffix]
    set line "X$name $drain $gate $source $bulk $model W=$w$suffix L=$l$suffix"
    foreach {key value} $extra { append line " $key=$value" }
    return $line
}

# Operating-point vector of an instance, for print and let
proc ::riel::kit::vector {kit device name quantity} {
    set path [string map [list @ x[string tolower $name]] [dict get $kit devices $device instance]]
    return "@$path\[$quantity\]"
}

# Start-up file of every run folder: one thread, and the kit's compiled
# models.
proc ::riel::kit::spiceinit {kit} {
    set text "set num_threads=1\n"
    foreach path [dict get $kit osdi] { append text "osdi '$path'\n" }
    return $text
}

# --------------------------------------------------------------------------
# Kit documentation
# --------------------------------------------------------------------------

# Threshold mismatch of one device as the kit documents it, in V um,
# read from the kit's parameter file.
proc ::riel::kit::documented_sigma {kit device} {
    set name [dict get $kit devices $device documented]
    set channel [open [dict get $kit documented] r]
    set text [read $channel]
    close $channel
    if {![regexp -line "^\[+.\]?\\s*(?:param\\s+)?[string map {. \\.} $name]\\s*=\\s*(\\S+)" $text -> value]} {
        error "riel: [dict get $kit documented] gives no $name"
    }
    return [::riel::number $value $name]
}

# Metal 1 capacitance per um of a minimum-width wire over the substrate
# (area and both fringes), in aF/um, from the kit's Magic extraction rules.
proc ::riel::kit::metal_capacitance {kit} {
    set metal [dict get $kit metal]
    set path [file join $::env(PDK_ROOT) [dict get $metal tech]]
    if {![file readable $path]} { error "riel: kit [dict get $kit name] has no extraction rules $path" }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set layer [dict get $metal layer]
    set plane [dict get $metal plane]
    foreach key {defaultareacap defaultperimeter} {
        if {![regexp -line "^\\s*$key\\s+$layer\\s+$plane\\s+(\\S+)\\s*$" $text -> value]} {
            error "riel: $path has no $key for $layer"
        }
        set found($key) [::riel::number $value "$key of $layer"]
    }
    set width [dict get $metal width]
    return [expr {$found(defaultareacap) * $width + 2.0 * $found(defaultperimeter)}]
}
