# Kit corners and paths

namespace eval ::hipla::kit {
    variable libraries {
        global models_global fets models_fet bjt models_bjt
        diodes models_diodes resistors models_resistors capacitors models_capacitors
    }
}

# Kit folder, which must hold the combined models
proc ::hipla::kit::root {{name sky130A}} {
    set pdk /opt/pdk
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne {}} {
        set pdk $::env(PDK_ROOT)
    }
    set kit [file join $pdk $name]
    set lib [file join $kit libs.tech combined sky130.lib.spice]
    if {![file isfile $lib]} {
        error "kit: no kit at $kit (missing $lib)"
    }
    return $kit
}

proc ::hipla::kit::combined {kit} {
    return [file join $kit libs.tech combined]
}

# Rescap file stem, where the kit calls nominal typical
proc ::hipla::kit::rescap {res cap} {
    set res [expr {$res eq "nom" ? "typical" : $res}]
    set cap [expr {$cap eq "nom" ? "typical" : $cap}]
    return res_${res}__cap_$cap
}

# Resistor and capacitor corners, nominal unless the corner names them
proc ::hipla::kit::passives {corner} {
    set res [expr {[dict exists $corner res] ? [dict get $corner res] : "nom"}]
    set cap [expr {[dict exists $corner cap] ? [dict get $corner cap] : "nom"}]
    return [list $res $cap]
}

# Files that load a corner, in the order of the process's library section,
# with the parameter and rescap files of the corner's own res and cap
proc ::hipla::kit::corner_files {kit corner} {
    variable libraries
    set process [dict get $corner process]
    lassign [passives $corner] res cap
    set stem [rescap $res $cap]
    set names [list \
        fet continuous/parameters_fet_$process.spice \
        res continuous/parameters_res_$res.spice \
        cap continuous/parameters_cap_$cap.spice]
    dict for {key library} $libraries {
        lappend names $key continuous/$library.spice
    }
    lappend names corner corners/$process.spice \
        specialized corners/$process/specialized_cells.spice \
        rescap rescap/$stem.spice rescap_lin rescap/${stem}__lin.spice

    set base [combined $kit]
    set paths {}
    foreach {key name} $names {
        dict set paths $key [file join $base $name]
    }
    return $paths
}

# SPICE lines that load a corner: process, resistor and capacitor corners, temperature
proc ::hipla::kit::corner_lines {kit corner {mismatch 0}} {
    lassign [passives $corner] res cap
    dict with corner {}
    set lines [list "* corner $name: $process, res $res, cap $cap, $temp C"]
    lappend lines ".param MC_MM_SWITCH=[expr {$mismatch ? 1 : 0}]" ".param MC_PR_SWITCH=0"
    lappend lines ".param corner_factor=1" ".param process_mc_factor=1" ".param mismatch_factor=1"
    foreach path [dict values [corner_files $kit $corner]] {
        if {![file isfile $path]} {
            error "kit: corner $name needs $path, which is missing"
        }
        lappend lines ".include $path"
    }
    lappend lines ".temp $temp"
    return $lines
}

package provide hipla::kit 0.1
