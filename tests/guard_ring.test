# Guard ring check tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set check [file join $root layout check_guard_ring.py]
set folder [file join $root build guard_ring]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : {}}]
set kit [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : {/opt/pdk}}]
set kit_map [file join $kit sky130A libs.tech klayout tech sky130A.lyp]

configure -verbose {start pass skip body error}
configure {*}$argv

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc spit {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc case {name} {
    return [file join $::folder $name]
}

# Run the check
proc guard {args} {
    puts "guard-ring: check_guard_ring.py [lmap word $args {file tail $word}]"
    if {$::python eq {}} {
        error "PYTHON_EXE is not set"
    }
    set status [catch {exec $::python $::check {*}$args 2>@1} output options]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "check did not run: $output"
        }
        regsub {\nchild process exited abnormally$} $output {} output
        return [list [lindex $code end] $output]
    }
    return [list 0 $output]
}

# Keep the diode lines
proc diodes {output} {
    set found {}
    foreach line [split $output \n] {
        if {[regexp {^\S+: diode in (.+) at (\(.+\) um): (.+)$} $line -> holder place verdict]} {
            lappend found [list $holder $place $verdict]
        }
    }
    return $found
}

proc verdicts {output} {
    lmap diode [diodes $output] {lindex $diode 2}
}

# Copy and edit the map
proc map_copy {name from to} {
    set text [slurp $::kit_map]
    set count [regsub -all -- $from $text $to text]
    if {$count == 0} {
        error "map_copy: '$from' is not in $::kit_map"
    }
    set path [case $name]
    spit $path $text
    return $path
}

# Check the tools and cases
test guard-1.1 {PYTHON_EXE is set and imports klayout} -body {
    if {$python eq {}} {
        error "PYTHON_EXE is not set"
    }
    exec $python -c "import klayout.db"
} -result {}

test guard-1.2 {the drawing script writes every case into build/guard_ring} -body {
    file delete -force $folder
    exec $python [file join $root tests cases guard_ring_layouts.py] $folder 2>@1
    lsort [lmap path [glob -directory $folder *.gds] {file tail $path}]
} -result [lsort {good_pixel.gds abutting_strips.gds diode_on_hole_edge.gds strap_abutting.gds
    good_column.gds gap_ring.gds two_gaps.gds diode_into_ring.gds strap_short.gds no_metal.gds through_channel.gds
    no_ring.gds ntap_ring.gds column_ring0_open.gds column_ring7_open.gds no_diode.gds
    no_gnd_label.gds two_tops.gds label_off_metal.gds garbled.gds cif_named.gds truncated.gds}]

# Pass good layouts
test guard-2.1 {a good pixel passes at the place it was drawn} -body {
    guard [case good_pixel.gds]
} -result [list 0 [join [list \
    {good_pixel: diode in good_pixel at (1.200, 2.700) to (21.200, 22.700) um: pass} \
    "[case good_pixel.gds] (good_pixel): 1 photodiode, 1 pass, 0 fail: PASS"] \n]]

test guard-2.2 {a good column passes with each pixel at its row} -body {
    lassign [guard [case good_column.gds]] status output
    list $status [diodes $output] [lindex [split $output \n] end]
} -result [list 0 [list {*}{
    {{pixel X0} {(1.200, 282.700) to (21.200, 302.700) um} pass}
    {{pixel X1} {(1.200, 242.700) to (21.200, 262.700) um} pass}
    {{pixel X2} {(1.200, 202.700) to (21.200, 222.700) um} pass}
    {{pixel X3} {(1.200, 162.700) to (21.200, 182.700) um} pass}
    {{pixel X4} {(1.200, 122.700) to (21.200, 142.700) um} pass}
    {{pixel X5} {(1.200, 82.700) to (21.200, 102.700) um} pass}
    {{pixel X6} {(1.200, 42.700) to (21.200, 62.700) um} pass}
    {{pixel X7} {(1.200, 2.700) to (21.200, 22.700) um} pass}
}] "[case good_column.gds] (good_column): 8 photodiodes, 8 pass, 0 fail: PASS"]

test guard-2.3 {a ring of four abutting strips is closed} -body {
    lassign [guard [case abutting_strips.gds]] status output
    list $status [verdicts $output]
} -result {0 pass}

test guard-2.4 {a diode whose edge lies on the hole's edge is enclosed} -body {
    lassign [guard [case diode_on_hole_edge.gds]] status output
    list $status [diodes $output]
} -result {0 {{diode_on_hole_edge {(0.900, 2.700) to (21.200, 22.700) um} pass}}}

test guard-2.5 {a strap that abuts the GND rail joins it} -body {
    lassign [guard [case strap_abutting.gds]] status output
    list $status [verdicts $output]
} -result {0 pass}

test guard-2.6 {a ring passes against the pin it is labelled with} -body {
    lassign [guard --pin VSUB [case strap_short.gds]] status output
    list $status [verdicts $output]
} -result {0 pass}

test guard-2.7 {a file with two top cells passes with the cell named} -body {
    lassign [guard --cell first [case two_tops.gds]] status output
    list $status [verdicts $output]
} -result {0 pass}

# Fail one step past each limit
test guard-3.1 {a ring with a 0.005 um gap is open} -body {
    guard [case gap_ring.gds]
} -result [list 1 [join [list \
    {gap_ring: diode in gap_ring at (1.200, 2.700) to (21.200, 22.700) um: FAIL ring open (no hole)} \
    "[case gap_ring.gds] (gap_ring): 1 photodiode, 0 pass, 1 fail: FAIL"] \n]]

test guard-3.2 {a ring split in two by gaps on both sides is open} -body {
    lassign [guard [case two_gaps.gds]] status output
    list $status [verdicts $output]
} -result {1 {{FAIL ring open (no hole)}}}

test guard-3.3 {a diode 0.005 um into the ring is only partly enclosed} -body {
    lassign [guard [case diode_into_ring.gds]] status output
    list $status [diodes $output]
} -result {1 {{diode_into_ring {(0.895, 2.700) to (21.200, 22.700) um} {FAIL encloses only part of the diode}}}}

test guard-3.4 {a strap 0.005 um short of the rail leaves the ring on VSUB} -body {
    lassign [guard [case strap_short.gds]] status output
    list $status [verdicts $output]
} -result {1 {{FAIL ring on another net (VSUB)}}}

test guard-3.5 {a ring with no metal is on an unlabelled net} -body {
    lassign [guard [case no_metal.gds]] status output
    list $status [verdicts $output]
} -result {1 {{FAIL ring on another net (unlabelled)}}}

test guard-3.6 {a ring that reaches GND only through a transistor's channel is on another net} -body {
    lassign [guard [case through_channel.gds]] status output
    list $status [verdicts $output]
} -result {1 {{FAIL ring on another net (unlabelled)}}}

test guard-3.7 {a diode with no ring fails} -body {
    lassign [guard [case no_ring.gds]] status output
    list $status [verdicts $output]
} -result {1 {{FAIL no p+ tap ring}}}

test guard-3.8 {an n+ tap ring is no guard ring} -body {
    lassign [guard [case ntap_ring.gds]] status output
    list $status [verdicts $output]
} -result {1 {{FAIL no p+ tap ring (an n+ tap ring only)}}}

test guard-3.9 {an open ring in row 0 fails that diode alone} -body {
    lassign [guard [case column_ring0_open.gds]] status output
    list $status [diodes $output] [lindex [split $output \n] end]
} -result [list 1 [list {*}{
    {{pixel_open X0} {(1.200, 282.700) to (21.200, 302.700) um} {FAIL ring open (no hole)}}
    {{pixel X1} {(1.200, 242.700) to (21.200, 262.700) um} pass}
    {{pixel X2} {(1.200, 202.700) to (21.200, 222.700) um} pass}
    {{pixel X3} {(1.200, 162.700) to (21.200, 182.700) um} pass}
    {{pixel X4} {(1.200, 122.700) to (21.200, 142.700) um} pass}
    {{pixel X5} {(1.200, 82.700) to (21.200, 102.700) um} pass}
    {{pixel X6} {(1.200, 42.700) to (21.200, 62.700) um} pass}
    {{pixel X7} {(1.200, 2.700) to (21.200, 22.700) um} pass}
}] "[case column_ring0_open.gds] (column_ring0_open): 8 photodiodes, 7 pass, 1 fail: FAIL"]

test guard-3.10 {an open ring in row 7 fails that diode alone} -body {
    lassign [guard [case column_ring7_open.gds]] status output
    list $status [diodes $output] [lindex [split $output \n] end]
} -result [list 1 [list {*}{
    {{pixel X0} {(1.200, 282.700) to (21.200, 302.700) um} pass}
    {{pixel X1} {(1.200, 242.700) to (21.200, 262.700) um} pass}
    {{pixel X2} {(1.200, 202.700) to (21.200, 222.700) um} pass}
    {{pixel X3} {(1.200, 162.700) to (21.200, 182.700) um} pass}
    {{pixel X4} {(1.200, 122.700) to (21.200, 142.700) um} pass}
    {{pixel X5} {(1.200, 82.700) to (21.200, 102.700) um} pass}
    {{pixel X6} {(1.200, 42.700) to (21.200, 62.700) um} pass}
    {{pixel_open X7} {(1.200, 2.700) to (21.200, 22.700) um} {FAIL ring open (no hole)}}
}] "[case column_ring7_open.gds] (column_ring7_open): 8 photodiodes, 7 pass, 1 fail: FAIL"]

test guard-3.11 {a failing file among passing ones fails the run} -body {
    lassign [guard [case good_pixel.gds] [case gap_ring.gds] [case good_column.gds]] status output
    list $status [llength [regexp -all -inline -line {: PASS$} $output]] \
        [llength [regexp -all -inline -line {: FAIL$} $output]]
} -result {1 2 1}

# Fail empty and unreadable files
test guard-4.1 {a GDS with no photodiode fails} -body {
    guard [case no_diode.gds]
} -result [list 1 "[case no_diode.gds] (no_diode): 0 photodiodes, 0 pass, 0 fail, no photodiode: FAIL"]

test guard-4.2 {a column with GND labelled only in its subcells fails} -body {
    lassign [guard [case no_gnd_label.gds]] status output
    list $status [lsort -unique [verdicts $output]] [lindex [split $output \n] end]
} -result [list 1 {{FAIL ring not tied to GND, as the top cell has no GND label on a conductor}} \
    "[case no_gnd_label.gds] (no_gnd_label): 8 photodiodes, 0 pass, 8 fail, no GND label in no_gnd_label: FAIL"]

test guard-4.3 {a GND label on no conductor fails} -body {
    lassign [guard [case label_off_metal.gds]] status output
    list $status [lindex [split $output \n] end]
} -result [list 1 "[case label_off_metal.gds] (label_off_metal): 1 photodiode, 0 pass, 1 fail, the GND label in label_off_metal is on no conductor: FAIL"]

test guard-4.4 {a file with two top cells fails} -body {
    guard [case two_tops.gds]
} -result [list 2 "guard-ring: [case two_tops.gds]: 2 top cells (second, first), name one with --cell: FAIL"]

test guard-4.5 {a missing file fails} -body {
    guard [case nothing_here.gds]
} -result [list 2 "guard-ring: [case nothing_here.gds]: no such file: FAIL"]

test guard-4.6 {a file of garbled bytes fails} -body {
    guard [case garbled.gds]
} -result [list 2 "guard-ring: [case garbled.gds]: not a GDS file: FAIL"]

test guard-4.7 {a CIF file under a GDS name fails} -body {
    guard [case cif_named.gds]
} -result [list 2 "guard-ring: [case cif_named.gds]: not a GDS file: FAIL"]

test guard-4.8 {a truncated GDS fails} -body {
    guard [case truncated.gds]
} -match glob -result [list 2 "guard-ring: [case truncated.gds]: cannot read GDS: *: FAIL"]

test guard-4.9 {an unreadable file among good ones fails the run and the good one is still reported} -body {
    lassign [guard [case good_pixel.gds] [case nothing_here.gds]] status output
    list $status [verdicts $output]
} -result {2 pass}

test guard-4.10 {a named cell that is not in the file fails} -body {
    lindex [guard --cell third [case two_tops.gds]] 0
} -result 2

test guard-4.11 {no file at all fails} -body {
    lindex [guard] 0
} -result 2

# Check the layer map
test guard-5.1 {a missing map fails} -body {
    guard --map [case nothing_here.lyp] [case good_pixel.gds]
} -result [list 2 "guard-ring: no layer map at [case nothing_here.lyp]"]

test guard-5.2 {a kit folder with no map fails} -body {
    set saved [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : {}}]
    set env(PDK_ROOT) /nokit
    try {
        guard [case good_pixel.gds]
    } finally {
        if {$saved eq {}} {unset env(PDK_ROOT)} else {set env(PDK_ROOT) $saved}
    }
} -result {2 {guard-ring: no layer map at /nokit/sky130A/libs.tech/klayout/tech/sky130A.lyp}}

test guard-5.3 {a map without tap.drawing fails} -body {
    set map [map_copy no_tap.lyp {<name>tap.drawing - 65/44</name>} {<name>tap.gone - 65/44</name>}]
    guard --map $map [case good_pixel.gds]
} -result [list 2 "guard-ring: layer map [case no_tap.lyp] lacks tap.drawing"]

test guard-5.4 {a truncated map fails} -body {
    set map [case truncated.lyp]
    set text [slurp $kit_map]
    spit $map [string range $text 0 [expr {[string length $text] / 2}]]
    lassign [guard --map $map [case good_pixel.gds]] status output
    list $status [string match "guard-ring: cannot read the layer map *" $output]
} -result {2 1}

test guard-5.5 {a map entry whose source disagrees with its name fails} -body {
    set map [map_copy wrong_source.lyp {<source>65/44@1</source>} {<source>65/20@1</source>}]
    guard --map $map [case good_pixel.gds]
} -result [list 2 "guard-ring: layer map [case wrong_source.lyp]: tap.drawing - 65/44 has the source '65/20@1'"]

test guard-5.6 {a map with the implants swapped fails the good pixel} -body {
    set map [case swapped.lyp]
    spit $map [string map {
        {<name>nsdm.drawing - 93/44</name>} {<name>psdm.drawing - 93/44</name>}
        {<name>psdm.drawing - 94/20</name>} {<name>nsdm.drawing - 94/20</name>}
    } [slurp $kit_map]]
    lassign [guard --map $map [case good_pixel.gds]] status output
    list $status [verdicts $output]
} -result {1 {{FAIL no p+ tap ring (an n+ tap ring only)}}}

cleanupTests
