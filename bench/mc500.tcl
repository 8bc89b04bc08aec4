# Mismatch report

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require hipla::toml

namespace eval ::mc500 {
    # Name each bench's figures
    variable figures {
        dc {slope_min mV/dec slope_max mV/dec vout_10n mV vcol_min mV swing mV source_max mV source_room mV}
        ac {f3db kHz}
        settle {t_settle us t_to_dim us t_to_bright us}
    }
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable generator [string range [file normalize [info script]] [string length $::root/] end]
}

# Read one run's figures
proc ::mc500::read_log {path names} {
    variable number
    if {![file isfile $path]} {
        error "mc500: there is no $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set values {}
    foreach name $names {
        set found [lsearch -all -inline -regexp $lines "^\\s*$name\\s*="]
        if {[llength $found] == 0} {
            error "mc500: $path has no line '$name = number'"
        }
        if {[llength $found] > 1} {
            error "mc500: $path prints $name [llength $found] times"
        }
        regexp {=\s*(.*?)\s*$} [lindex $found 0] -> text
        if {![regexp $number $text]} {
            error "mc500: $path gives $name as '$text', which is not a number"
        }
        dict set values $name [expr {double($text)}]
    }
    return $values
}

# Read one bench's samples
proc ::mc500::read_samples {folder bench count} {
    variable figures
    if {![dict exists $figures $bench]} {
        error "mc500: no figures are known for the bench $bench"
    }
    set names [dict keys [dict get $figures $bench]]
    set runs [file join $folder spec $bench]
    if {![file isdirectory $runs]} {
        error "mc500: there is no run folder $runs"
    }

    # Find the samples' one point
    set points {}
    foreach path [glob -nocomplain -types d -directory $runs *_sample_*] {
        if {[regexp {^(.+)_sample_([0-9]+)$} [file tail $path] -> point sample]} {
            dict lappend points $point $sample
        }
    }
    if {[dict size $points] == 0} {
        error "mc500: $runs holds no samples"
    }
    if {[dict size $points] > 1} {
        error "mc500: $runs holds samples at [dict size $points] points ([join [lsort [dict keys $points]] {, }]), and one is expected"
    }
    set point [lindex [dict keys $points] 0]
    set found [llength [dict get $points $point]]
    if {$found < $count} {
        error "mc500: $runs holds $found samples, and $count are needed"
    }
    if {$found > $count} {
        error "mc500: $runs holds $found samples, more than the $count asked for"
    }

    # Read the samples in order
    set values {}
    foreach name $names {
        dict set values $name {}
    }
    for {set sample 1} {$sample <= $count} {incr sample} {
        set log [file join $runs ${point}_sample_$sample run.log]
        dict for {name value} [read_log $log $names] {
            dict lappend values $name $value
        }
    }
    return [dict create point $point values $values]
}

# Summarize one figure's samples
proc ::mc500::statistics {values} {
    set count [llength $values]
    if {$count < 2} {
        error "mc500: a sigma needs two samples or more, and $count were given"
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

    set least 0
    set greatest 0
    for {set index 1} {$index < $count} {incr index} {
        if {[lindex $values $index] < [lindex $values $least]} {
            set least $index
        }
        if {[lindex $values $index] > [lindex $values $greatest]} {
            set greatest $index
        }
    }
    return [dict create count $count mean $mean sigma [expr {sqrt($squares / ($count - 1))}] \
        least [lindex $values $least] least_sample [expr {$least + 1}] \
        greatest [lindex $values $greatest] greatest_sample [expr {$greatest + 1}]]
}

# Measure a value's margin
proc ::mc500::margin {row value} {
    set margins {}
    if {[dict exists $row min]} {
        lappend margins [expr {$value - [dict get $row min]}]
    }
    if {[dict exists $row max]} {
        lappend margins [expr {[dict get $row max] - $value}]
    }
    return [tcl::mathfunc::min {*}$margins]
}

# Judge one row
proc ::mc500::judge {row values} {
    if {[dict get $row statistic] eq "sigma"} {
        set sigma [dict get [statistics $values] sigma]
        return [dict create value $sigma where "sigma of [llength $values] samples" \
            met [expr {[margin $row $sigma] >= 0}]]
    }
    set worst 0
    set least [margin $row [lindex $values 0]]
    for {set index 1} {$index < [llength $values]} {incr index} {
        set margin [margin $row [lindex $values $index]]
        if {$margin < $least} {
            set worst $index
            set least $margin
        }
    }
    return [dict create value [lindex $values $worst] where "sample [expr {$worst + 1}]" \
        met [expr {$least >= 0}]]
}

# Read a corner's rows
proc ::mc500::setup {config corner} {
    set data [::hipla::toml::read $config]
    set name [expr {[dict exists $data name] ? [dict get $data name] : [file rootname [file tail $config]]}]

    # Gather rows and corners
    set rows {}
    set corners {}
    set parts [list $data]
    if {[dict exists $data include]} {
        foreach include [dict get $data include] {
            lappend parts [::hipla::toml::read [file join $::root $include]]
        }
    }
    foreach part $parts {
        if {[dict exists $part spec]} {
            lappend rows {*}[dict get $part spec]
        }
        if {[dict exists $part corner]} {
            lappend corners {*}[dict get $part corner]
        }
    }

    # Pick the corner's unswept rows
    set chosen {}
    set swept {}
    foreach row $rows {
        foreach key {name figure} {
            if {![dict exists $row $key]} {
                error "mc500: a row in $config has no $key"
            }
        }
        if {[dict exists $row at temp]} {
            lappend swept $row
        }
        if {[dict exists $row at] || ([dict exists $row corners] && $corner ni [dict get $row corners])} {
            continue
        }
        if {![dict exists $row min] && ![dict exists $row max]} {
            error "mc500: row [dict get $row name] has neither min nor max"
        }
        set statistic [expr {[dict exists $row statistic] ? [dict get $row statistic] : "each"}]
        if {$statistic ni {each sigma}} {
            error "mc500: row [dict get $row name] asks for the statistic '$statistic', which this report does not judge"
        }
        dict set row statistic $statistic
        lappend chosen $row
    }

    foreach entry $corners {
        if {[dict get $entry name] eq $corner} {
            return [dict create name $name rows $chosen swept $swept corner $entry]
        }
    }
    error "mc500: $config has no corner $corner"
}

# Join words as a list
proc ::mc500::listing {words} {
    if {[llength $words] < 2} {
        return [join $words]
    }
    return "[join [lrange $words 0 end-1] {, }] and [lindex $words end]"
}

# Format a table number
proc ::mc500::show {value} {
    format %.5g $value
}

# Write the report
proc ::mc500::report {options} {
    variable figures
    variable generator
    set config [dict get $options config]
    set count [dict get $options samples]
    set benches [dict get $options benches]
    set setup [setup $config [dict get $options corner]]
    set name [dict get $setup name]
    set corner [dict get $setup corner]

    # Read the samples
    set results {}
    set points {}
    foreach bench $benches {
        set folder [file join [dict get $options runs] $name.sim.$bench]
        puts "mc500: reading $count samples of $bench in $folder"
        set read [read_samples $folder $bench $count]
        dict set results $bench [dict get $read values]
        lappend points "`[file join $folder spec $bench [dict get $read point]_sample_N run.log]`"
    }

    # Judge each bench's rows
    set judged {}
    set met 1
    foreach bench $benches {
        foreach row [dict get $setup rows] {
            lassign [split [dict get $row figure] .] source figure
            if {$source ne $bench} continue
            if {![dict exists $results $bench $figure]} {
                error "mc500: row [dict get $row name] judges [dict get $row figure], which is not read from the $bench runs"
            }
            set verdict [judge $row [dict get $results $bench $figure]]
            lappend judged [dict merge $row $verdict]
            if {![dict get $verdict met]} {
                set met 0
                puts "mc500: row [dict get $row name] is missed: [show [dict get $verdict value]] at [dict get $verdict where]"
            }
        }
    }

    # Write the title and runs
    set unit_of {}
    dict for {bench list} $figures {
        dict for {figure unit} $list {
            dict set unit_of $bench.$figure $unit
        }
    }
    set lines [list "<!-- Generated by [dict get $options maker] ($generator); do not edit -->" "# Mismatch at $count samples" ""]
    lappend lines "The column slice is simulated on its extracted netlists with $count fixed-seed mismatch samples\
        at the [dict get $corner name] corner ([dict get $corner vdd] V, [dict get $corner temp] C).\
        Each bench is run with its own command:" ""
    foreach bench $benches {
        lappend lines "    [string map [list BENCH $bench] [dict get $options command]]"
    }
    lappend lines ""

    # Explain a held temperature
    if {[string match "*--at temp=*" [dict get $options command]]} {
        foreach row [dict get $setup swept] {
            if {[lindex [split [dict get $row figure] .] 0] ni $benches} continue
            lappend lines "The row [dict get $row name] is run at [listing [dict get $row at temp]] C, which would add\
                these temperatures to the corner. Every bench is therefore held at the corner's own temperature\
                with `--at`, so that each sample is run once." ""
        }
    }
    lappend lines "The figures are read from every sample's `run.log`, $count samples a bench:" ""
    foreach point $points {
        lappend lines "- $point"
    }
    lappend lines "" "You regenerate this page with `[dict get $options maker]`."

    # List the rows
    lappend lines "" "## Limits" "" \
        "Each row is judged on its worst sample, the one with the least margin to the limit, unless it is a sigma row.\
        Rows that name other corners or a sweep are left out." \
        "" "| Row | Figure | Limit | Worst | Unit | Where | Status |" "|---|---|---|---|---|---|---|"
    foreach row $judged {
        set limit {}
        if {[dict exists $row min]} {
            lappend limit "at least [dict get $row min]"
        }
        if {[dict exists $row max]} {
            lappend limit "at most [dict get $row max]"
        }
        set limit [join $limit " and "]
        if {[dict get $row statistic] eq "sigma"} {
            set limit "sigma $limit"
        }
        set unit [expr {[dict exists $row unit] ? [dict get $row unit] : [dict get $unit_of [dict get $row figure]]}]
        lappend lines "| [dict get $row name] | [dict get $row figure] | $limit | [show [dict get $row value]] | $unit\
            | [dict get $row where] | [expr {[dict get $row met] ? "met" : "missed"}] |"
    }

    # List the figures
    lappend lines "" "## Figures" "" "Sample numbers are given in parentheses." "" \
        "| Figure | Unit | Samples | Mean | Sigma | Least | Greatest |" "|---|---|---|---|---|---|---|"
    foreach bench $benches {
        dict for {figure unit} [dict get $figures $bench] {
            set numbers [statistics [dict get $results $bench $figure]]
            dict with numbers {
                lappend lines "| $bench.$figure | $unit | $count | [show $mean] | [show $sigma]\
                    | [show $least] ($least_sample) | [show $greatest] ($greatest_sample) |"
            }
        }
    }

    # Write the file
    set channel [open [dict get $options out] w]
    puts $channel [join $lines \n]
    close $channel
    set missed [llength [lsearch -all -exact [lmap row $judged {dict get $row met}] 0]]
    puts "mc500: wrote [dict get $options out]; $missed of [llength $judged] rows missed"
    return $met
}

# Parse the options and report
proc ::mc500::main {arguments} {
    set options [dict create corner tt maker "tclsh bench/mc500.tcl"]
    set known {-config -runs -samples -corner -command -maker -out}
    while {[string match -* [lindex $arguments 0]]} {
        set option [lindex $arguments 0]
        if {$option ni $known} {
            error "mc500: unknown option $option"
        }
        if {[llength $arguments] < 2} {
            error "mc500: $option needs a value"
        }
        set arguments [lassign $arguments option value]
        dict set options [string range $option 1 end] $value
    }
    dict set options benches $arguments
    foreach key {config runs samples command out} {
        if {![dict exists $options $key]} {
            error "mc500: -$key is needed"
        }
    }
    if {![string is integer -strict [dict get $options samples]] || [dict get $options samples] < 2} {
        error "mc500: -samples must be a whole number of 2 or more"
    }
    if {[llength $arguments] == 0} {
        error "mc500: no bench is named"
    }
    return [report $options]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::mc500::main $argv} met]} {
        puts stderr $met
        exit 1
    }
    exit [expr {!$met}]
}
