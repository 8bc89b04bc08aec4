# Candidate check in ngspice

package require csv
package require hipla::toml
package require hipla::params
package require hipla::plan
package require hipla::rank

namespace eval ::hipla::verify {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable benches {dc ac settle}
    variable header {row where value unit netlist}
}

# Read the configuration's rows
proc ::hipla::verify::limits {folder config} {
    set data [::hipla::toml::read [file join $folder $config]]
    set rows {}
    if {[dict exists $data include]} {
        foreach path [dict get $data include] {
            set included [::hipla::toml::read [file join $folder $path]]
            if {[dict exists $included spec]} {
                lappend rows {*}[dict get $included spec]
            }
        }
    }
    if {[dict exists $data spec]} {
        lappend rows {*}[dict get $data spec]
    }
    set result {}
    foreach row $rows {
        dict set result [dict get $row name] $row
    }
    return $result
}

# List a bench's rows
proc ::hipla::verify::bench_rows {folder config bench} {
    set names {}
    dict for {name row} [limits $folder $config] {
        if {[dict exists $row stretch] && [dict get $row stretch]} continue
        if {[string match $bench.* [dict get $row figure]]} {
            lappend names $name
        }
    }
    return $names
}

# Read spec/values.csv
proc ::hipla::verify::read_values {path} {
    variable header
    if {![file isfile $path]} {
        error "size: signoff wrote no $path"
    }
    set channel [open $path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    if {[::csv::split [lindex $lines 0]] ne $header} {
        error "size: $path does not begin with the header [join $header ,]"
    }
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [::csv::split $line]
        lassign $fields row where value unit
        if {[llength $fields] != [llength $header] || $row eq {}
                || ![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "size: cannot read line $number of $path: '$line'"
        }
        dict lappend values $row [list $value $where $unit]
    }
    return $values
}

# Pick a row's worst value
proc ::hipla::verify::worst {values name bound} {
    if {![dict exists $values $name]} {
        error "size: row $name has no value"
    }
    set best {}
    foreach item [dict get $values $name] {
        set value [lindex $item 0]
        if {$best eq {} || ($bound eq "min" && $value < [lindex $best 0])
                || ($bound eq "max" && $value > [lindex $best 0])} {
            set best $item
        }
    }
    return $best
}

# Build margin entries
# Skip a zero limit, which has no relative margin.
proc ::hipla::verify::entries {values limits names {plan {}} {errors {}}} {
    set figures {}
    if {$plan ne {}} {
        foreach row [dict get $plan rows] {
            dict set figures [dict get $row name] [dict get $row figure]
        }
    }
    set entries {}
    foreach name $names {
        if {![dict exists $limits $name]} {
            error "size: row $name is not in the configuration"
        }
        set row [dict get $limits $name]
        set bounds [lmap bound {min max} {expr {[dict exists $row $bound] ? $bound : [continue]}}]
        if {[llength $bounds] == 0} {
            error "size: row $name has neither min nor max"
        }
        foreach bound $bounds {
            set limit [dict get $row $bound]
            if {$limit == 0} continue
            lassign [worst $values $name $bound] value where unit
            set band 0.0
            if {[dict exists $figures $name]} {
                set band [::hipla::plan::error_band [dict get $figures $name] $value $limit $errors]
            }
            lappend entries [dict create row $name corner ngspice figure $value held $value \
                margin [::hipla::rank::margin $value $bound $limit] bound $bound limit $limit unit $unit \
                kind row band $band where $where]
        }
    }
    if {[llength $entries] == 0} {
        throw {HIPLA VERIFY EMPTY} "size: no row with a relative margin was met in ngspice"
    }
    return $entries
}

# Judge one bench's run
# signoff's exit code decides, and the values name the rows behind a refusal.
proc ::hipla::verify::judge {values limits names code output} {
    set reasons {}
    set present {}
    foreach name $names {
        if {![dict exists $values $name]} {
            lappend reasons "$name has no value in spec/values.csv"
        } else {
            lappend present $name
        }
    }
    set past {}
    set checked {}
    if {[llength $present] > 0} {
        try {
            set checked [entries $values $limits $present]
        } trap {HIPLA VERIFY EMPTY} {} {}
        foreach entry $checked {
            if {[dict get $entry margin] >= 0} continue
            dict with entry {}
            set word [expr {$bound eq "min" ? "at least" : "at most"}]
            lappend past "$row reads $figure $unit at $where against $word $limit"
        }
    }
    if {$code == 0 && [llength $past] > 0} {
        lappend reasons "signoff sim passed, but [join $past {; }]"
    }
    if {$code != 0} {
        if {[llength $past] > 0} {
            lappend reasons {*}$past
        } else {
            lappend reasons "signoff sim failed: [lindex [split [string trim $output] \n] end]"
        }
    }
    return $reasons
}

# Check a candidate in a project copy
# Options name the block's parameter file and its text, the commands that build
# the copy, the cells they must draw and the benches to run.
proc ::hipla::verify::run {params folder args} {
    variable root
    variable benches
    set defaults [dict create -config signoff/column8.toml -jobs 8 -report puts -generator "bin/hipla size" \
        -file design/column8.params -text {} -benches $benches \
        -build [list [list [info nameofexecutable] bin/hipla netlist] {make layout}] \
        -cells {logpixel logpixel_dummy column_bias column8}]
    foreach key [dict keys $args] {
        if {![dict exists $defaults $key]} {
            error "size: unknown check option '$key'"
        }
    }
    set options [dict merge $defaults $args]
    set report [dict get $options -report]
    set config [dict get $options -config]
    set text [dict get $options -text]
    if {$text eq {}} {
        set text [::hipla::params::sizes_text $params "# Candidate of [dict get $options -generator]"]
    }

    # Copy the project
    file delete -force $folder
    file mkdir $folder
    exec git -C $root archive HEAD | tar -x -C $folder
    set channel [open [file join $folder [dict get $options -file]] w]
    puts -nonewline $channel $text
    close $channel

    # Build the copy
    set here [pwd]
    cd $folder
    set failed [catch {
        foreach command [dict get $options -build] {
            exec {*}$command 2>@1
        }
    } message]
    cd $here
    if {$failed} {
        return [dict create passed 0 runs 0 reasons [list "the copy does not build: [lindex [split $message \n] end]"] \
            values {} limits {}]
    }
    foreach cell [dict get $options -cells] {
        if {![file isfile [file join $folder build gds $cell.gds]]} {
            return [dict create passed 0 runs 0 reasons [list "make layout wrote no $cell.gds"] \
                values {} limits {}]
        }
    }
    {*}$report "size: the copy in [file tail $folder] builds"

    # Run the benches
    set limits [limits $folder $config]
    set runs 0
    set reasons {}
    set values {}
    foreach bench [dict get $options -benches] {
        set out build/verify/$bench
        cd $folder
        set code [catch {exec signoff sim $config $bench --schematic -j [dict get $options -jobs] \
            --out $out 2>@1} output]
        cd $here
        set folders [glob -nocomplain -types d [file join $folder $out spec $bench *]]
        incr runs [llength $folders]
        set expected [bench_rows $folder $config $bench]
        if {[catch {read_values [file join $folder $out spec values.csv]} read]} {
            lappend reasons $read
            continue
        }
        set refusals [judge $read $limits $expected $code $output]
        set values [dict merge $values $read]
        lappend reasons {*}$refusals
        {*}$report "size: $bench bench, [llength $folders] ngspice runs,\
            [expr {[llength $refusals] == 0 ? "every row met" : "refused"}]"
    }
    return [dict create passed [expr {[llength $reasons] == 0}] runs $runs reasons $reasons \
        values $values limits $limits]
}

# Score a passed check
# Count every row the benches printed, not only the ones they decide.
proc ::hipla::verify::checked {entry check plan {errors {}}} {
    set values [dict get $check values]
    set entries [entries $values [dict get $check limits] [dict keys $values] $plan $errors]
    set worst [::hipla::rank::least $entries]
    set least [dict create least [dict get $worst margin] row [dict get $worst row] value [dict get $worst figure]]
    return [dict merge $entry [dict create checked $least ngspice [::hipla::rank::score $entries]]]
}

proc ::hipla::verify::report {report entry} {
    set checked [dict get $entry checked]
    {*}$report [format "size: every row met in ngspice, least margin %.4f (%s, %s)" [dict get $checked least] \
        [dict get $checked row] [dict get $checked value]]
}

package provide hipla::verify 0.1
