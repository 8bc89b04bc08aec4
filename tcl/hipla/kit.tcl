# Kit corners and paths

namespace eval ::hipla::kit {
    variable libraries {models_global models_fet models_bjt models_diodes models_resistors models_capacitors}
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

# SPICE lines that load a corner: process, resistor and capacitor corners, temperature
proc ::hipla::kit::corner_lines {kit corner {mismatch 0}} {
    variable libraries
    set base [combined $kit]
    dict with corner {}
    if {![info exists res]} {set res nom}
    if {![info exists cap]} {set cap nom}
    set lines [list "* corner $name: $process, res $res, cap $cap, $temp C"]
    lappend lines ".param MC_MM_SWITCH=[expr {$mismatch ? 1 : 0}]" ".param MC_PR_SWITCH=0"
    lappend lines ".param corner_factor=1" ".param process_mc_factor=1" ".param mismatch_factor=1"
    set files [list \
        continuous/parameters_fet_$process.spice \
        continuous/parameters_res_$res.spice \
        continuous/parameters_cap_$cap.spice]
    foreach library $libraries {
        lappend files continuous/$library.spice
    }
    lappend files corners/$process.spice corners/$process/specialized_cells.spice
    set stem [rescap $res $cap]
    lappend files rescap/$stem.spice rescap/${stem}__lin.spice
    foreach file $files {
        set path [file join $base $file]
        if {![file isfile $path]} {
            error "kit: corner $name needs $path, which is missing"
        }
        lappend lines ".include $path"
    }
    lappend lines ".temp $temp"
    return $lines
}

package provide hipla::kit 0.1
