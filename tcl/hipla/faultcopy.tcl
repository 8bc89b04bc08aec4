# Patched copies of the registered faults

namespace eval ::hipla::faultcopy {}

# Read the name, patch and build of every [[fault]] in a configuration
proc ::hipla::faultcopy::faults {config} {
    if {![file isfile $config]} {
        error "fault-copies: cannot read $config"
    }
    set channel [open $config r]
    set lines [split [read $channel] \n]
    close $channel

    set faults {}
    set current {}
    set inside 0
    foreach line $lines {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$inside} {
                lappend faults $current
            }
            set inside [expr {$line eq {[[fault]]}}]
            set current {}
            continue
        }
        if {!$inside || $line eq {} || [string match #* $line]} continue
        if {![regexp {^(\w+)\s*=\s*"([^"]*)"$} $line -> key value]} {
            error "fault-copies: cannot read the line '$line' of $config"
        }
        dict set current $key $value
    }
    if {$inside} {
        lappend faults $current
    }

    foreach fault $faults {
        foreach key {name patch} {
            if {![dict exists $fault $key]} {
                error "fault-copies: a fault in $config has no $key"
            }
        }
    }
    return $faults
}

# Build one patched copy and require DRC and LVS to pass on it
proc ::hipla::faultcopy::check {root config fault folder} {
    set name [dict get $fault name]
    set patch [file join $root [dict get $fault patch]]
    if {![file isfile $patch]} {
        error "fault-copies: $name: no patch $patch"
    }

    # Copy the committed tree and plant the fault
    file delete -force $folder
    file mkdir $folder
    exec git -C $root archive HEAD | tar -x -C $folder
    exec patch -s -p1 -d $folder -i $patch

    # Build the copy and judge it with the sign-off tool
    if {[dict exists $fault build]} {
        exec sh -c "cd '$folder' && [dict get $fault build]" >@ stdout 2>@ stderr
    }
    # A failing run exits non-zero, so its output is judged below either way
    catch {
        exec sh -c "cd '$folder' && signoff run $config --only drc,lvs" 2>@1
    } output
    set lines [split [string trim $output] \n]
    set verdict [lindex $lines end]
    set drc [lsearch -inline -regexp $lines {^\S+\s+drc\s}]
    set lvs [lsearch -inline -regexp $lines {^\S+\s+lvs\s}]
    if {![string match "PASS*" $drc] || ![string match "PASS*" $lvs]} {
        error "fault-copies: $name: the patched copy fails DRC or LVS\n$output"
    }
    if {![string match "SIGNOFF PARTIAL*" $verdict]} {
        error "fault-copies: $name: unexpected verdict '$verdict'"
    }
    return "$name: drc and lvs pass on the patched copy"
}

package provide hipla::faultcopy 0.1
