# Device mismatch from the kit

package require hipla::kit
package require hipla::expr

namespace eval ::hipla::mismatch {
    variable library [file dirname [file normalize [info script]]]
    variable prefix sky130_fd_pr__
    variable nominal {name tt process tt vdd 1.8 temp 27 res nom cap nom}

    # Map covered terms
    variable covered {delvto vth mulu0 beta}

    # Bias the bench per square
    variable bench_current 1e-9
    variable bench_drain 0.9
    variable bench_gain 1000

    # Keep laws
    variable answers
}

# Name a device in full
proc ::hipla::mismatch::device_name {device} {
    variable prefix
    if {[string first __ $device] >= 0} {
        return $device
    }
    return $prefix$device
}

# Refuse a bad size
proc ::hipla::mismatch::check_size {w l} {
    foreach {label value} [list W $w L $l] {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "mismatch: $label '$value' is not a number"
        }
        if {$value <= 0} {
            error "mismatch: $label must be positive, not $value"
        }
    }
}

# Read a device's law
# Options: -kit PATH, -corner DICT (tt by default) and -files DICT of kit files
# to read in place of the kit's own (see ::hipla::expr::corner_files). An
# answer is kept while every kit file it read stays unchanged.
proc ::hipla::mismatch::sigma {device w l args} {
    variable nominal
    check_size $w $l
    set options [dict merge [dict create -kit {} -corner $nominal -files {}] $args]
    if {[dict size $options] != 3} {
        error "mismatch: unknown option in '$args'"
    }
    set kit [dict get $options -kit]
    if {$kit eq {}} {
        set kit [::hipla::kit::root]
    }
    set corner [dict get $options -corner]
    set files [dict get $options -files]
    set paths [::hipla::expr::corner_files $kit $corner $files]
    set read [lmap key {lib fet res cap global fets} {dict get $paths $key}]
    ::hipla::kit::cached ::hipla::mismatch::answers [list $device $w $l $kit $corner $files] $read {
        law $device $w $l $kit $corner $files
    }
}

proc ::hipla::mismatch::law {device w l kit corner files} {
    variable covered
    set name [device_name $device]

    # Read the device, mismatch on
    set paths [::hipla::expr::corner_files $kit $corner $files]
    set path [dict get $paths fets]
    set circuit [::hipla::expr::subckt $path $name]
    set globals [::hipla::expr::globals $kit $corner $files]
    if {![dict exists $globals mc_mm_switch]} {
        error "mismatch: the kit's library section for [dict get $corner process] sets no mc_mm_switch"
    }
    dict set globals mc_mm_switch [list 1 "the mismatch switch"]
    set scope [::hipla::expr::scope $circuit $globals [dict create w $w l $l]]

    # Refuse terms in unread cards
    set types {}
    dict for {model entry} [dict get $circuit models] {
        if {[string first mc_mm_switch [lindex $entry 0]] >= 0} {
            error "mismatch: the card $model of $name in $path has a mismatch term"
        }
        regexp {^\.model\s+\S+\s+(\S+)} [lindex $entry 0] -> type
        lappend types $type
    }
    set types [lsort -unique $types]

    set transistors [lmap instance [dict get $circuit instances] {
        if {![string match m* [lindex $instance 0 0]]} continue
        set instance
    }]
    if {[llength $transistors] != 1} {
        error "mismatch: $name in $path holds [llength $transistors] transistors, not one"
    }
    lassign [lindex $transistors 0] words pairs where

    # Spread every instance parameter
    set result [dict create device $name w $w l $l vth 0.0 beta 0.0 \
        instance [lindex $words 0] polarity $types]
    set reached {}
    dict for {key pair} $pairs {
        lassign $pair value location
        set text [::hipla::expr::expression $scope $value $location $key]
        lassign [::hipla::expr::spread $text] center deviation
        lappend reached {*}[::hipla::expr::draws $text]
        if {$deviation == 0} continue
        if {![dict exists $covered $key]} {
            error "mismatch: $key of $name at $location has a mismatch term, which is not covered"
        }
        if {$key eq "mulu0"} {
            set deviation [expr {$deviation / abs($center)}]
        }
        dict set result [dict get $covered $key] $deviation
    }
    if {![dict exists $pairs delvto]} {
        error "mismatch: $name in $path has no delvto"
    }
    if {[dict get $result vth] == 0} {
        error "mismatch: delvto of $name in $path has no mismatch term"
    }

    # Refuse unused mismatch terms
    dict for {key pair} [dict get $circuit parameters] {
        if {[string first mc_mm_switch [lindex $pair 0]] < 0} continue
        if {[lsearch -glob $reached 0:$key:*] < 0} {
            error "mismatch: the mismatch term in $key of $name at [lindex $pair 1] reaches no covered parameter"
        }
    }

    if {[llength $types] != 1 || $types ni {nmos pmos}} {
        error "mismatch: $name in $path has model cards of type '[join $types {, }]', not of one polarity"
    }

    # Compare with the area law
    set constant sw_mm_vth0_$name
    if {![dict exists $globals $constant]} {
        error "mismatch: the kit has no matching constant $constant"
    }
    lassign [dict get $globals $constant] value location
    set constant [::hipla::expr::evaluate \
        [::hipla::expr::expression [list $globals] $value $location $constant]]
    set pelgrom [expr {$constant / sqrt($w * $l)}]
    dict set result constant $constant
    dict set result pelgrom $pelgrom
    dict set result factor [expr {[dict get $result vth] / $pelgrom}]
    return $result
}

# Take mean and sigma
proc ::hipla::mismatch::statistics {values} {
    set count [llength $values]
    if {$count < 2} {
        error "mismatch: $count samples are too few for a standard deviation"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($squares / ($count - 1))}]]
}

# Allow three standard errors
proc ::hipla::mismatch::tolerance {samples} {
    return [expr {3.0 / sqrt(2.0 * ($samples - 1))}]
}

# Compare with the law
proc ::hipla::mismatch::agrees {measured law samples} {
    if {$law <= 0 || $measured < 0} {
        error "mismatch: cannot compare $measured with $law"
    }
    return [expr {abs($measured / $law - 1.0) <= [tolerance $samples]}]
}

# Name a case's folder
proc ::hipla::mismatch::case_name {device w l} {
    set name [string map {. p} [device_name $device]_${w}x$l]
    return [regsub {^sky130_fd_pr__} $name {}]
}

# Write a Monte Carlo deck
# Every sample is its own instance, held at a fixed drain current and drain
# voltage by a gate loop. Each prints its V_GS and the model's own V_th, and
# transistor is the instance name inside the kit's subcircuit.
proc ::hipla::mismatch::deck {kit corner device w l samples seed transistor polarity} {
    variable bench_current
    variable bench_drain
    variable bench_gain
    set name [device_name $device]
    set current [expr {$bench_current * $w / $l}]
    set vdd [dict get $corner vdd]
    set pmos [expr {$polarity eq "pmos"}]

    set lines [list "* $name W $w L $l, $samples mismatch samples"]
    lappend lines {*}[::hipla::kit::corner_lines $kit $corner 1]

    # Seed the draws
    # ngspice makes them while it reads the deck.
    lappend lines ".option seed=$seed"
    if {$pmos} {
        lappend lines "Vs s 0 $vdd" "Vref ref 0 [expr {$vdd - $bench_drain}]"
    } else {
        lappend lines "Vs s 0 0" "Vref ref 0 $bench_drain"
    }
    for {set k 0} {$k < $samples} {incr k} {
        if {$pmos} {
            lappend lines "I$k d$k 0 $current"
        } else {
            lappend lines "I$k 0 d$k $current"
        }
        lappend lines "E$k g$k s d$k ref $bench_gain" "X$k d$k g$k s s $name w=$w l=$l"
    }
    lappend lines ".control" "op"
    for {set k 0} {$k < $samples} {incr k} {
        lappend lines "let vgs$k = v(g$k) - v(s)" "print vgs$k" \
            "let vth$k = @m.x$k.$transistor\[vth\]" "print vth$k"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# Run cases in parallel
# Cases are dicts of device, w and l, each run in its own folder and ngspice
# process. Case k uses the seed seed + k.
proc ::hipla::mismatch::monte_carlo {root cases args} {
    variable library
    variable nominal
    set options [dict merge [dict create -kit {} -corner $nominal -samples 200 -seed 1] $args]
    if {[dict size $options] != 4} {
        error "mismatch: unknown option in '$args'"
    }
    dict with options {}
    set kit ${-kit}
    if {$kit eq {}} {
        set kit [::hipla::kit::root]
    }
    if {![string is integer -strict ${-samples}] || ${-samples} < 2} {
        error "mismatch: the sample count must be a whole number of at least 2"
    }

    # Build decks before any folder
    set jobs {}
    set index 0
    foreach case $cases {
        if {[catch {dict size $case}] || ![dict exists $case device]
                || ![dict exists $case w] || ![dict exists $case l]} {
            error "mismatch: a case needs a device, w and l, not '$case'"
        }
        dict with case {}
        set law [sigma $device $w $l -kit $kit -corner ${-corner}]
        set seed [expr {${-seed} + $index}]
        set text [deck $kit ${-corner} $device $w $l ${-samples} $seed \
            [dict get $law instance] [dict get $law polarity]]
        set required {}
        for {set k 0} {$k < ${-samples}} {incr k} {
            lappend required vgs$k vth$k
        }
        lappend jobs [dict create device $device w $w l $l seed $seed law [dict get $law vth] \
            folder [file join $root [case_name $device $w $l]] deck $text required $required]
        incr index
    }

    # Start one tclsh a case
    set pipes {}
    foreach job $jobs {
        dict with job {}
        set script [join [list \
            [list lappend auto_path [file dirname $library]] \
            {package require hipla::spice} \
            [list set ::hipla::spice::seed $seed] \
            [list set deck $deck] \
            [list set folder $folder] \
            [list set required $required] \
            {if {[catch {::hipla::spice::run $folder $deck $required} figures]} {
                puts stderr $figures
                exit 1
            }} \
            {puts [list figures $figures]}] \n]
        set pipe [open |[list [info nameofexecutable] << $script 2>@1] r]
        dict set pipes $folder $pipe
    }

    # Collect the figures
    # A failed run fails the whole call.
    set results {}
    set problems {}
    foreach job $jobs {
        set folder [dict get $job folder]
        set pipe [dict get $pipes $folder]
        set output [read $pipe]
        if {[catch {close $pipe} message]} {
            lappend problems "[dict get $job device] [dict get $job w]/[dict get $job l]: [string trim $output]"
            continue
        }
        if {![regexp {(?n)^figures (.*)$} $output -> line] || [catch {lindex $line 0} figures]} {
            lappend problems "[dict get $job device] [dict get $job w]/[dict get $job l]: no figures"
            continue
        }
        set vgs {}
        set vth {}
        dict for {key value} $figures {
            if {[regexp {^vgs\d+$} $key]} {lappend vgs $value}
            if {[regexp {^vth\d+$} $key]} {lappend vth $value}
        }
        lassign [statistics $vgs] mean sigma_vgs
        lassign [statistics $vth] -> sigma_vth
        lappend results [dict create device [device_name [dict get $job device]] \
            w [dict get $job w] l [dict get $job l] samples [llength $vgs] \
            seed [dict get $job seed] vgs $mean sigma_vgs $sigma_vgs sigma_vth $sigma_vth \
            law [dict get $job law] folder $folder]
    }
    if {[llength $problems]} {
        error "mismatch: Monte Carlo failed: [join $problems {; }]"
    }
    return $results
}

package provide hipla::mismatch 0.1
