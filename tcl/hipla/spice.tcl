# ngspice runner

namespace eval ::hipla::spice {
    variable seed 1

    # Accept plain decimals only, because Tcl also reads NaN, Inf, hex, binary
    # and octal (0o10 and 010) as numbers.
    variable decimal {^[-+]?([1-9][0-9]*|0|[0-9]+\.[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    # Cap the iterations of the DC point and DC sweeps, so that a run past them fails.
    variable limits {itl1 200 itl2 100}

    # Fail on these log lines
    variable fatal {
        {^\s*Error\M}
        {^\s*ERROR\M}
        {[Ss]imulation interrupted}
        {[Tt]imestep too small}
        {[Nn]o convergence}
        {[Ii]teration limit reached}
        {singular matrix}
        {[Cc]ould not find a valid modelname}
    }
}

# Read a whole file
proc ::hipla::spice::slurp {path} {
    if {[catch {open $path r} channel options]} {
        set reason [lindex [dict get $options -errorcode] end]
        error "spice: cannot read $path: $reason"
    }
    if {[catch {read $channel} text options]} {
        close $channel
        set reason [lindex [dict get $options -errorcode] end]
        error "spice: cannot read $path: $reason"
    }
    close $channel
    return $text
}

# Run a deck, read its figures
proc ::hipla::spice::run {folder deck {required {}}} {
    variable seed
    variable limits
    variable fatal
    variable decimal

    # Set the seed as an option, because mismatch is drawn while the deck is
    # read, and run on one thread.
    set start [string first "\n.control\n" $deck]
    if {$start < 0} {
        error "spice: the deck for $folder has no .control block"
    }
    set head [string range $deck 0 [expr {$start}]]
    set tail [string range $deck [expr {$start + 10}] end]
    set options [join [lmap {name value} $limits {format "%s=%s" $name $value}]]
    set deck "$head.option $options seed=$seed\n.control\nset num_threads=1\nset rndseed=$seed\n$tail"

    # Write the deck
    file delete -force $folder
    file mkdir $folder
    set path [file join $folder deck.sp]
    set log [file join $folder run.log]
    set channel [open $path w]
    puts -nonewline $channel $deck
    close $channel

    # Run inside the folder, so that every file ngspice writes stays there.
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b deck.sp > run.log 2>@1} message]
    cd $here
    if {![file exists $log]} {
        error "spice: ngspice did not run ($message); see $path"
    }
    set output [slurp $log]
    if {$failed} {
        error "spice: ngspice failed ([string trim $message]); see $log"
    }

    # Refuse errors, read figures
    set figures {}
    foreach line [split $output "\n\r"] {
        foreach pattern $fatal {
            if {[regexp -- $pattern $line]} {
                error "spice: '[string trim $line]' in $log"
            }
        }
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![regexp $decimal $value]} {
                error "spice: figure $name is '$value' in $log"
            }
            if {[dict exists $figures $name] && [dict get $figures $name] != $value} {
                error "spice: figure $name is '[dict get $figures $name]' and then '$value' in $log"
            }
            dict set figures $name $value
        }
    }
    foreach name $required {
        if {![dict exists $figures $name]} {
            error "spice: no figure $name in $log"
        }
    }
    return $figures
}

# Read a wr_vecnames wrdata file
proc ::hipla::spice::read_data {path} {
    variable decimal
    if {![file isfile $path]} {
        error "spice: no data file $path"
    }
    set lines [split [string trim [slurp $path]] \n]
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] == 0 || [string is double -strict [lindex $names 0]]} {
        error "spice: $path has no vector names"
    }
    if {[llength $lines] < 2} {
        error "spice: $path has vector names and no rows"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set row [regexp -all -inline {\S+} $line]
        if {[llength $row] != [llength $names]} {
            error "spice: line $number of $path has [llength $row] values for [llength $names] vectors"
        }
        foreach value $row {
            if {![regexp $decimal $value]} {
                error "spice: line $number of $path has the value '$value'"
            }
        }
        lappend rows $row
    }
    return [dict create names $names rows $rows]
}

package provide hipla::spice 0.1
