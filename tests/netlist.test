# Netlist writer tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require hipla::params
package require hipla::pocket

configure -verbose {start pass skip body error}
configure {*}$argv

set run [file join $root build run netlist]
file delete -force $run
file mkdir $run

set generated {
    cells/column8.spice cells/column_bias.spice cells/logpixel.spice
    cells/logpixel_dummy.spice signoff/column8.param signoff/pocket.spice
}

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Run bin/hipla netlist
proc hipla_netlist {params target} {
    set here [pwd]
    cd $::root
    try {
        puts "netlist: bin/hipla netlist $params $target"
        exec [info nameofexecutable] bin/hipla netlist $params $target
    } finally {
        cd $here
    }
}

# Netlist a copied case
proc netlist_case {name} {
    set folder [file join $::run $name]
    file mkdir $folder
    file copy -force [file join $::root tests cases $name.params] $folder
    hipla_netlist [file join $folder $name.params] $folder
    return $folder
}

# List a netlist's instances
proc instances {text} {
    set result {}
    foreach line [split $text \n] {
        if {![string match X* $line]} continue
        set model {}
        set settings {}
        foreach word [lrange $line 1 end] {
            if {[regexp {^(\w+)=(.*)$} $word -> key value]} {
                dict set settings $key $value
            } else {
                set model $word
            }
        }
        lappend result [list [lindex $line 0] $model $settings]
    }
    return $result
}

proc same {value expected} {
    expr {abs($value - $expected) <= 1e-9 * abs($expected)}
}

# Check every device size
proc size_check {params folder} {
    set groups {XML load XMF follower XMS select XMK keeper XMREF mirror}
    set width [dict get $params photodiode width]
    set height [dict get $params photodiode height]
    set checked 0
    set mismatches {}
    foreach path [lsort [glob -directory [file join $folder cells] *.spice]] {
        set cell [file rootname [file tail $path]]

        # Leave the front-end to its own suite
        if {$cell eq "tia"} continue
        foreach instance [instances [slurp $path]] {
            lassign $instance name model settings
            switch -- $model {
                sky130_fd_pr__nfet_01v8 {
                    if {[string match XMOUT* $name]} {
                        set group mirror
                    } elseif {[dict exists $groups $name]} {
                        set group [dict get $groups $name]
                    } else {
                        lappend mismatches "$cell/$name unknown device"
                        continue
                    }
                    set expected [list w [dict get $params $group w] l [dict get $params $group l]]
                }
                sky130_fd_pr__diode_pw2nd_05v5 {
                    set expected [list area [expr {$width * $height}] perim [expr {2.0 * ($width + $height)}]]
                }
                default continue
            }
            incr checked
            dict for {key value} $expected {
                if {![dict exists $settings $key] || ![same [dict get $settings $key] $value]} {
                    lappend mismatches "$cell/$name $key"
                }
            }
        }
    }
    return [list checked $checked mismatches $mismatches]
}

proc count_devices {folder prefix} {
    set count 0
    foreach instance [instances [slurp [file join $folder cells column_bias.spice]]] {
        if {[string match $prefix* [lindex $instance 0]]} {
            incr count
        }
    }
    return $count
}

proc param_value {path name} {
    if {![regexp -line "^\\.param\\s+$name\\s*=\\s*(\\S+)\\s*\$" [slurp $path] -> value]} {
        error "$path: no .param $name line"
    }
    return $value
}

proc param_ibias {path} {
    param_value $path ibias
}

# Work out the pocket by hand
proc hand_pocket {params} {
    set half_x [expr {[dict get $params follower l] / 2.0 + 1.1}]
    set half_y [expr {[dict get $params follower w] / 2.0 + 1.0}]
    set area [expr {4 * $half_x * $half_y}]
    set diode [expr {[dict get $params photodiode width] * [dict get $params photodiode height]}]
    return [list $area [expr {4 * ($half_x + $half_y)}] [expr {$area / $diode}]]
}

proc param_pocket {path} {
    lmap name {pocket_area pocket_perim pocket_share} {param_value $path $name}
}

proc all_same {values expected} {
    foreach value $values number $expected {
        if {![same $value $number]} {
            return 0
        }
    }
    return 1
}

set design [::hipla::params::read [file join $root design column8.params]]

# Check ports and gates
test netlist-1.1 {column8 port order} -body {
    regexp -line {^\.subckt column8 (.*)$} [slurp [file join $root cells column8.spice]] -> ports
    set ports
} -result {VDD GND VLOAD IBIAS SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 COL}

test netlist-1.2 {pixel port order} -body {
    set result {}
    foreach cell {logpixel logpixel_dummy} {
        regexp -line "^\\.subckt $cell (.*)\$" [slurp [file join $root cells $cell.spice]] -> ports
        lappend result $ports
    }
    set result
} -result {{VDD GND VLOAD VKEEP SEL COL PD} {VDD GND VLOAD VKEEP COL S}}

test netlist-1.3 {the load gate is on VLOAD and the keeper's gate on VKEEP} -body {
    set result {}
    foreach cell {logpixel logpixel_dummy} {
        foreach line [split [slurp [file join $root cells $cell.spice]] \n] {
            if {[lindex $line 0] in {XML XMK}} {
                lappend result $cell [lrange $line 0 4]
            }
        }
    }
    set result
} -result {logpixel {XML VDD VLOAD PD GND} logpixel {XMK S VKEEP GND GND} logpixel_dummy {XML VDD VLOAD PD GND} logpixel_dummy {XMK S VKEEP GND GND}}

# Check device sizes
test netlist-2.1 {committed netlists carry the design sizes} -body {
    size_check $design $root
} -result {checked 12 mismatches {}}

test netlist-2.2 {a resized parameter file resizes every device} -body {
    set folder [netlist_case variant]
    size_check [::hipla::params::read [file join $folder variant.params]] $folder
} -result {checked 14 mismatches {}}

test netlist-2.3 {a mirror ratio of three gives three output devices} -body {
    set folder [netlist_case variant]
    list [count_devices $folder XMREF] [count_devices $folder XMOUT]
} -result {1 3}

test netlist-2.4 {a resized parameter file changes the bench current} -body {
    set folder [netlist_case variant]
    same [param_ibias [file join $folder signoff column8.param]] 3.5e-6
} -result 1

test netlist-2.5 {a seven-digit width reaches the netlist unrounded} -body {
    set folder [netlist_case long_width]
    size_check [::hipla::params::read [file join $folder long_width.params]] $folder
} -result {checked 12 mismatches {}}

test netlist-2.6 {a mirror ratio of 010 is ten devices or refused} -body {
    if {[catch {netlist_case ratio_leading_zero} folder]} {
        return refused
    }
    count_devices $folder XMOUT
} -match regexp -result {^(10|refused)$}

test netlist-2.7 {a garbled parameter file writes nothing} -body {
    set folder [file join $run garbled_size]
    set failed [catch {netlist_case garbled_size} message]
    list $failed [glob -nocomplain -directory $folder cells/*] $message
} -match glob -result {1 {} *key 'select.w'*}

# Check bench parameters
test netlist-3.1 {signoff/column8.param carries the design bias current} -body {
    same [param_ibias [file join $root signoff column8.param]] [dict get $design ibias]
} -result 1

test netlist-3.2 {signoff/column8.param carries the committed follower pocket} -body {
    set values [param_pocket [file join $root signoff column8.param]]
    puts "netlist: committed pocket area, perimeter and share $values"

    # Pocket rules of hipla::pocket, and the hand rule on the design's follower
    set pocket [::hipla::pocket::junction $design]
    set diode [expr {[dict get $design photodiode width] * [dict get $design photodiode height]}]
    set rules [list [dict get $pocket area] [dict get $pocket perim] [expr {[dict get $pocket area] / $diode}]]
    list [all_same $values $rules] [all_same $values [hand_pocket $design]]
} -result {1 1}

test netlist-3.3 {a resized follower and photodiode change the pocket} -body {
    set folder [netlist_case variant]
    set values [param_pocket [file join $folder signoff column8.param]]
    puts "netlist: variant pocket area, perimeter and share $values"

    # Follower 3 x 0.5 um in a 25 x 15 um photodiode
    list [all_same $values {13.5 15.4 0.036}] \
        [all_same $values [hand_pocket [::hipla::params::read [file join $folder variant.params]]]]
} -result {1 1}

# Check generated files
test netlist-4.1 {committed files match a fresh netlist} -body {
    set folder [file join $run fresh]
    hipla_netlist design/column8.params $folder
    set stale {}
    foreach path $generated {
        if {[slurp [file join $root $path]] ne [slurp [file join $folder $path]]} {
            lappend stale $path
        }
    }
    set stale
} -result {}

test netlist-4.2 {the committed cells are exactly the generated ones} -body {
    lsort [lmap path [glob -directory [file join $root cells] *.spice] {file tail $path}]
} -result {column8.spice column_bias.spice logpixel.spice logpixel_dummy.spice tia.spice}

test netlist-4.3 {every generated file names its generator on its first line} -body {
    set unnamed {}
    foreach folder [list $root [file join $run fresh] [file join $run variant]] {
        foreach path $generated {
            set first [lindex [split [slurp [file join $folder $path]] \n] 0]
            if {![string match "\\* Generated by bin/hipla netlist *" $first]} {
                lappend unnamed [file join $folder $path]
            }
        }
    }
    set unnamed
} -result {}

cleanupTests
