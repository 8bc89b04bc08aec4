# Kit corners, paths and read caches

namespace eval ::hipla::kit {
    variable libraries {
        global models_global fets models_fet bjt models_bjt
        diodes models_diodes resistors models_resistors capacitors models_capacitors
    }

    # Trust stamps after two seconds
    variable settle 2
}

# Find the kit folder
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

# Name the rescap file
proc ::hipla::kit::rescap {res cap} {
    set res [expr {$res eq "nom" ? "typical" : $res}]
    set cap [expr {$cap eq "nom" ? "typical" : $cap}]
    return res_${res}__cap_$cap
}

# Take the passive corners
proc ::hipla::kit::passives {corner} {
    set res [expr {[dict exists $corner res] ? [dict get $corner res] : "nom"}]
    set cap [expr {[dict exists $corner cap] ? [dict get $corner cap] : "nom"}]
    return [list $res $cap]
}

# List a corner's files
# The order is the process's library section's, with the parameter and rescap
# files of the corner's own res and cap.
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

# Write the corner lines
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

# Keep reads

# Stamp files for caches
# A file changed in the last settle seconds gives no stamp, so nothing read
# from it is kept. File times have whole seconds, and a second write within
# one would leave the stamp as it was. The change time is used, because no
# copy or touch can set it back.
proc ::hipla::kit::stamp {paths} {
    variable settle
    set limit [expr {[clock seconds] - $settle}]
    set stamp {}
    foreach path $paths {
        if {[catch {file stat $path status}]} {
            lappend stamp [list [file normalize $path] missing]
            continue
        }
        if {$status(ctime) > $limit} {
            return {}
        }
        lappend stamp [list [file normalize $path] $status(dev) $status(ino) $status(size) \
            $status(mtime) $status(ctime)]
    }
    return $stamp
}

# Answer or read and keep
# An answer is kept only while the stamp of every file read is unchanged, and
# a read that fails keeps nothing.
proc ::hipla::kit::cached {cache key paths script} {
    upvar #0 $cache answers
    set stamp [stamp $paths]
    if {$stamp ne {} && [info exists answers($key)] && [lindex $answers($key) 0] eq $stamp} {
        return [lindex $answers($key) 1]
    }
    unset -nocomplain answers($key)
    set answer [uplevel 1 $script]
    if {$stamp ne {}} {
        set answers($key) [list $stamp $answer]
    }
    return $answer
}

package provide hipla::kit 0.1
