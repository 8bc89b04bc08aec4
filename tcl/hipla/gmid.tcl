# Device tables for gm/ID sizing

package require hipla::spec
package require hipla::kit
package require hipla::spice
package require hipla::constants

namespace eval ::hipla::gmid {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable title "hipla::gmid 0.1 table"
    variable devices {nfet_01v8 pfet_01v8}
    variable polarity {nfet_01v8 1 pfet_01v8 -1}
    # Space sizes two an octave
    # The grid holds the kit's bin edges (W 0.55, 1, 3, 5, 7 and L 0.18, 0.25,
    # 0.5, 1, 2, 4, 8).
    variable widths {0.42 0.55 0.75 1 1.4 2 3 4 5 7 10 14 20}
    variable lengths {0.15 0.18 0.25 0.35 0.5 0.7 1 1.4 2 2.8 4 5.6 8}

    # Name roles by parameter key
    variable roles {load follower select keeper mirror}

    # Grid the bias in V
    # The 10 mV gate step puts six or more points in every decade of weak-inversion current.
    variable gate {0 1.8 0.01}
    variable drain {0.05 0.1 0.2 0.3 0.45 0.6 0.9 1.2 1.5 1.8}
    variable body {0 0.3 0.6 0.9 1.2 1.5 1.8}

    variable bias_columns {nfet_01v8 {vgs vds vsb} pfet_01v8 {vsg vsd vbs}}
    variable quantities {id gm gds gmb cgg cgs cgd vth n}
    variable per_width {id gm gds gmb cgg cgs cgd}
    variable model_vectors {id gm gds gmbs cgg cgs cgd cgso cgdo cgbo vth}

    # Allow slack at grid edges
    variable slack 1e-9

    # Bound a lookup's current scaling
    variable scaling 0.05

    # Match plain decimals, never infinite
    variable real {[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d{1,2})?}

    # Keep tables and loads
    variable kept_tables
    variable kept_loads
}

proc ::hipla::gmid::is_number {value} {
    variable real
    return [regexp "^${real}\$" $value]
}

# Format a size for names
proc ::hipla::gmid::size_text {value} {
    if {![is_number $value] || $value <= 0} {
        error "gmid: the size '$value' is not a positive number"
    }
    set text [format %.4f $value]
    return [string trimright [string trimright $text 0] .]
}

# Name a table (gmid_nfet_01v8_tt_w4_l0.15.txt)
proc ::hipla::gmid::file_name {device corner width length} {
    return gmid_${device}_${corner}_w[size_text $width]_l[size_text $length].txt
}

# Parse a table name
proc ::hipla::gmid::parse_name {path} {
    variable devices
    set pattern "^gmid_([join $devices |])_(\\w+?)_w(\[0-9.\]+)_l(\[0-9.\]+)\\.txt\$"
    if {![regexp $pattern [file tail $path] -> device corner width length]
            || ![string is double -strict $width] || ![string is double -strict $length]
            || $width < 0.42 || $length < 0.15} {
        error "gmid: '[file tail $path]' is not a table name (gmid_DEVICE_CORNER_wWIDTH_lLENGTH.txt\
            with DEVICE one of [join $devices {, }], WIDTH at least 0.42 um and LENGTH at least 0.15 um)"
    }
    return [list $device $corner $width $length]
}

# List corners, then inner temperatures
proc ::hipla::gmid::points {spec} {
    return [concat [::hipla::spec::corner_names $spec] [inner_corners $spec]]
}

proc ::hipla::gmid::default_limits {limits} {
    variable root
    if {$limits eq {}} {
        return [file join $root signoff column8.limits.toml]
    }
    return $limits
}

# List the sizes once each
proc ::hipla::gmid::sizes {params} {
    variable roles
    set pairs {}
    foreach role $roles {
        if {![dict exists $params $role w] || ![dict exists $params $role l]} {
            error "gmid: the parameters give no size of the $role"
        }
        set pair [list [size_text [dict get $params $role w]] [size_text [dict get $params $role l]]]
        if {$pair ni $pairs} {
            lappend pairs $pair
        }
    }
    return $pairs
}

# Name the committed tables
proc ::hipla::gmid::committed {params {limits {}}} {
    set spec [::hipla::spec::read [default_limits $limits]]
    set names {}
    foreach corner [points $spec] {
        foreach pair [sizes $params] {
            lappend names [file_name nfet_01v8 $corner {*}$pair]
        }
    }
    return $names
}

# Name the grid tables
proc ::hipla::gmid::grid {{limits {}}} {
    variable widths
    variable lengths
    set spec [::hipla::spec::read [default_limits $limits]]
    set names {}
    foreach corner [points $spec] {
        foreach width $widths {
            foreach length $lengths {
                lappend names [file_name nfet_01v8 $corner $width $length]
            }
        }
    }
    return $names
}

# Name an inner corner
proc ::hipla::gmid::temp_name {corner temp} {
    if {![string is integer -strict $temp]} {
        error "gmid: the temperature '$temp' of corner $corner is not a whole number of degrees"
    }
    set text [expr {$temp < 0 ? "m[expr {-$temp}]" : $temp}]
    return ${corner}_t$text
}

# List inner corners by row
proc ::hipla::gmid::inner_corners {spec} {
    set names {}
    foreach row [dict get $spec spec] {
        if {![dict exists $row at temp]} continue
        set corners [::hipla::spec::corner_names $spec]
        if {[dict exists $row corners]} {
            set corners [dict get $row corners]
        }
        foreach corner $corners {
            ::hipla::spec::corner $spec $corner
            foreach temp [dict get $row at temp] {
                set name [temp_name $corner $temp]
                if {$name ni $names} {
                    lappend names $name
                }
            }
        }
    }
    return $names
}

# Find a corner by name
proc ::hipla::gmid::corner {spec name} {
    if {$name in [::hipla::spec::corner_names $spec]} {
        return [::hipla::spec::corner $spec $name]
    }
    if {[regexp {^(\w+)_t(m?)(\d+)$} $name -> base sign degrees]
            && $base in [::hipla::spec::corner_names $spec]} {
        set temp [expr {$sign eq "m" ? -$degrees : $degrees}]
        if {$name in [inner_corners $spec]} {
            set corner [::hipla::spec::corner $spec $base]
            dict set corner name $name
            dict set corner temp $temp
            return $corner
        }
    }
    return [::hipla::spec::corner $spec $name]
}

# Round the gate axis
proc ::hipla::gmid::gate_axis {} {
    variable gate
    lassign $gate start stop step
    set count [expr {round(($stop - $start) / $step) + 1}]
    set axis {}
    for {set index 0} {$index < $count} {incr index} {
        lappend axis [expr {double(round(($start + $index * $step) * 1e6)) / 1e6}]
    }
    return $axis
}

proc ::hipla::gmid::instance {device} {
    return m.xm.msky130_fd_pr__$device
}

# Write the sweep deck
proc ::hipla::gmid::deck {kit device corner width length} {
    variable gate
    variable drain
    variable body
    variable polarity
    variable model_vectors
    set sign [dict get $polarity $device]
    set vectors [lmap name $model_vectors {format {@%s[%s]} [instance $device] $name}]
    lassign $gate start stop step

    set lines [list "* hipla::gmid sweep of sky130_fd_pr__$device at [dict get $corner name],\
        L $length um, W $width um"]
    lappend lines {*}[::hipla::kit::corner_lines $kit $corner]
    lappend lines "Vd d 0 dc 0" "Vg g 0 dc 0" "Vb b 0 dc 0"
    lappend lines "XM d g 0 b sky130_fd_pr__$device w=$width l=$length"
    lappend lines .control "save v(d) v(b) [join $vectors]" "set wr_singlescale" "set wr_vecnames"

    # Sweep gates at each bias
    set gate_sweep [lmap value [list $start $stop $step] {expr {$sign * $value}}]
    set sweeps 0
    foreach vsb $body {
        foreach vds $drain {
            lappend lines "alter Vd dc=[expr {$sign * $vds}]" "alter Vb dc=[expr {-$sign * $vsb}]"
            lappend lines "dc Vg [join $gate_sweep]"
            lappend lines "wrdata sweep$sweeps.data v(d) v(b) [join $vectors]"
            lappend lines "destroy all"
            incr sweeps
        }
    }
    lappend lines "echo sweeps = $sweeps" .endc .end
    return "[join $lines \n]\n"
}

# Sweep one device in ngspice
proc ::hipla::gmid::simulate {folder kit device corner width length} {
    variable drain
    variable body
    variable polarity
    variable quantities
    namespace upvar ::hipla::constants k_over_q k_over_q kelvin kelvin
    set sign [dict get $polarity $device]
    set temp [dict get $corner temp]
    set ut [expr {$k_over_q * ($temp + $kelvin)}]
    set gates [gate_axis]

    set figures [::hipla::spice::run $folder [deck $kit $device $corner $width $length] {sweeps}]
    set sweeps [expr {[llength $drain] * [llength $body]}]
    if {[dict get $figures sweeps] != $sweeps} {
        error "gmid: $folder ran [dict get $figures sweeps] sweeps, not $sweeps"
    }

    # Refuse hidden ngspice errors
    # ngspice prints some errors after a carriage return, which the line check
    # misses.
    set log [::hipla::spice::slurp [file join $folder run.log]]
    if {[regexp {(?:^|[\r\n])[ \t]*((?:Error|ERROR)\M[^\r\n]*)} $log -> line]} {
        error "gmid: '$line' in [file join $folder run.log]"
    }

    set data [dict create]
    foreach quantity $quantities {
        dict set data $quantity {}
    }
    set sweep 0
    foreach vsb $body {
        foreach vds $drain {
            set path [file join $folder sweep$sweep.data]
            set points [dict get [::hipla::spice::read_data $path] rows]
            if {[llength $points] != [llength $gates]} {
                error "gmid: $path has [llength $points] points, not [llength $gates]"
            }
            foreach row $points vgs $gates {
                lassign $row scale vd vb id gm gds gmbs cgg cgs cgd cgso cgdo cgbo vth

                # Check the bias grid
                if {abs($sign * $scale - $vgs) > 1e-6 || abs($sign * $vd - $vds) > 1e-6
                        || abs(-$sign * $vb - $vsb) > 1e-6} {
                    error "gmid: $path has a point at V_G $scale, V_D $vd, V_B $vb off the grid"
                }
                if {$gm <= 0} {
                    error "gmid: gm is $gm at V_GS $vgs, V_DS $vds, V_SB $vsb in $path,\
                        so n is undefined"
                }

                # Add the overlap capacitances
                set values [list $id $gm $gds $gmbs \
                    [expr {$cgg + $cgso + $cgdo + $cgbo}] \
                    [expr {$cgso - $cgs}] [expr {$cgdo - $cgd}]]
                set values [lmap value $values {expr {$value / $width}}]
                lappend values $vth [expr {$id / ($gm * $ut)}]
                foreach quantity $quantities value $values {
                    dict lappend data $quantity $value
                }
            }
            incr sweep
        }
    }

    # Refuse a sign error
    # The model gives pfet currents in the mirrored sign, so a negative one at
    # full bias is wrong.
    set strongest [lindex [dict get $data id] [expr {[llength $gates] * [llength $drain] - 1}]]
    if {$strongest <= 0} {
        error "gmid: $device at full bias carries $strongest A in $folder"
    }

    return [dict create device $device corner [dict get $corner name] \
        process [dict get $corner process] temp $temp length $length width $width ut $ut \
        axes [list $gates $drain $body] data $data]
}

# Format a table
proc ::hipla::gmid::format_table {table} {
    variable title
    variable bias_columns
    variable quantities
    dict with table {}
    lassign $axes gates drains bodies
    set lines [list [format "# %s device=%s corner=%s process=%s temp=%s l=%s w=%s ut=%.7g" \
        $title $device $corner $process $temp $length $width $ut]]
    lappend lines "# per um of width: id in A, gm gds gmb in S, cgg cgs cgd in F with overlap,\
        vth in V, weak-inversion slope factor n = id / (gm * ut)"
    lappend lines [join [concat [dict get $bias_columns $device] $quantities]]

    set columns [lmap quantity $quantities {dict get $data $quantity}]
    set index 0
    foreach vsb $bodies {
        foreach vds $drains {
            foreach vgs $gates {
                set row [lmap value [list $vgs $vds $vsb] {format %.6g $value}]
                foreach column $columns {
                    lappend row [format %.6g [lindex $column $index]]
                }
                lappend lines [join $row]
                incr index
            }
        }
    }
    lappend lines "# end $index rows"
    return "[join $lines \n]\n"
}

# Write and check a table
# The table goes through a temporary file and is read back past the cache,
# which would otherwise keep every table a build writes.
proc ::hipla::gmid::write_table {path table} {
    file mkdir [file dirname $path]
    set temporary $path.partial
    set channel [open $temporary w]
    puts -nonewline $channel [format_table $table]
    close $channel
    if {[catch {parse_table $temporary} message]} {
        file delete $temporary
        error $message
    }
    file rename -force $temporary $path
}

# Read and check one table
# An answer is kept by the table's full path while the file stays unchanged.
proc ::hipla::gmid::read_table {path} {
    ::hipla::kit::cached ::hipla::gmid::kept_tables [file normalize $path] [list $path] {
        parse_table $path
    }
}

proc ::hipla::gmid::parse_table {path} {
    variable title
    variable bias_columns
    variable quantities
    if {![file isfile $path]} {
        error "gmid: no table $path (make tables builds it)"
    }
    set lines [split [::hipla::spice::slurp $path] \n]
    while {[llength $lines] > 0 && [string trim [lindex $lines end]] eq {}} {
        set lines [lrange $lines 0 end-1]
    }

    # Check the title fields
    set first [lindex $lines 0]
    if {![string match "# $title *" $first]} {
        error "gmid: $path does not begin with '# $title'"
    }
    set table {}
    foreach field [lrange [regexp -all -inline {\S+} $first] [llength $title]+1 end] {
        if {![regexp {^(\w+)=(\S+)$} $field -> key value]} {
            error "gmid: cannot read '$field' in the title of $path"
        }
        dict set table $key $value
    }
    foreach key {device corner process temp l w ut} {
        if {![dict exists $table $key]} {
            error "gmid: the title of $path has no $key"
        }
    }
    foreach key {temp l w ut} {
        if {![is_number [dict get $table $key]]} {
            error "gmid: $key in the title of $path is not a number"
        }
    }
    foreach key {l w ut} {
        if {[dict get $table $key] <= 0} {
            error "gmid: $key in the title of $path is not positive"
        }
    }
    set device [dict get $table device]
    if {![dict exists $bias_columns $device]} {
        error "gmid: $path is for the unknown device '$device'"
    }
    dict set table length [dict get $table l]
    dict set table width [dict get $table w]
    dict unset table l
    dict unset table w

    # Find the column header
    set columns [concat [dict get $bias_columns $device] $quantities]
    set number 1
    while {$number < [llength $lines] && [string match #* [lindex $lines $number]]} {
        incr number
    }
    if {[regexp -all -inline {\S+} [lindex $lines $number]] ne $columns} {
        error "gmid: $path has no column header '$columns' after its comments"
    }

    # Require the end line
    if {![regexp {^# end (\d+) rows$} [lindex $lines end] -> count]} {
        error "gmid: $path is truncated (no end line)"
    }
    set rows [lrange $lines $number+1 end-1]
    if {[llength $rows] != $count} {
        error "gmid: $path has [llength $rows] rows and its end line says $count"
    }

    # Read rows as decimals
    # A character check and string is double stand in for a full number
    # pattern, which is much slower on a table of nine thousand rows.
    set parsed {}
    set column_count [llength $columns]
    set number [expr {$number + 1}]
    foreach line $rows {
        incr number
        if {[regexp {[^-+.0-9eE \t]|[eE][-+]?\d{3}} $line] || [llength $line] != $column_count} {
            error "gmid: line $number of $path is not $column_count numbers: '$line'"
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                error "gmid: line $number of $path has '$value', which is not a number"
            }
        }
        lappend parsed $line
    }
    if {$count == 0} {
        error "gmid: $path has no rows"
    }

    # Check every grid point once
    set axes {}
    foreach column {0 1 2} {
        set axis [lsort -real -unique [lmap row $parsed {expr {double([lindex $row $column])}}]]
        if {[llength $axis] < 2} {
            error "gmid: $path has a single [lindex $columns $column] value"
        }
        lappend axes $axis
    }
    lassign [lmap axis $axes {llength $axis}] gates drains bodies
    if {$gates * $drains * $bodies != $count} {
        error "gmid: $path has $count rows for a grid of $gates x $drains x $bodies"
    }
    set positions {}
    foreach axis $axes {
        set position {}
        set index 0
        foreach value $axis {
            dict set position $value $index
            incr index
        }
        lappend positions $position
    }
    set slots [lrepeat $count {}]
    foreach row $parsed {
        set keys [lmap value [lrange $row 0 2] {expr {double($value)}}]
        lassign [lmap key $keys position $positions {dict get $position $key}] gate drain body
        set index [expr {($body * $drains + $drain) * $gates + $gate}]
        if {[lindex $slots $index] ne {}} {
            error "gmid: $path gives the point [join [lrange $row 0 2] {, }] twice"
        }
        lset slots $index [lrange $row 3 end]
    }
    # Keep plain doubles
    # The text is dropped, because a search worker holds every table it has read.
    set data {}
    foreach quantity $quantities index [lsearch -all $quantities *] {
        dict set data $quantity [lmap slot $slots {expr {double([lindex $slot $index])}}]
    }
    dict set table axes $axes
    dict set table data $data
    return $table
}

# Key a size
proc ::hipla::gmid::size_key {width length} {
    return [list [size_text $width] [size_text $length]]
}

# Test for a grid node
proc ::hipla::gmid::on_grid {width length} {
    variable widths
    variable lengths
    return [expr {[size_text $width] in [lmap value $widths {size_text $value}]
        && [size_text $length] in [lmap value $lengths {size_text $value}]}]
}

# List a folder's table sizes
proc ::hipla::gmid::nodes {device corner folder} {
    set pattern gmid_${device}_${corner}_w*_l*.txt
    set result {}
    foreach path [glob -nocomplain -types f -directory $folder $pattern] {
        if {[catch {parse_name $path} fields]} continue
        lassign $fields name_device name_corner width length
        if {$name_device ne $device || $name_corner ne $corner} continue
        lappend result [size_key $width $length]
    }
    return [lsort -unique $result]
}

# Find nodes around a value
proc ::hipla::gmid::around {values value} {
    variable slack
    set below {}
    set above {}
    foreach node [lsort -real -unique $values] {
        if {$node <= $value + $slack} {
            set below $node
        }
        if {$above eq {} && $node >= $value - $slack} {
            set above $node
        }
    }
    if {$below eq {} || $above eq {}} {
        return {}
    }
    return [list $below $above]
}

# Refuse a missing table
proc ::hipla::gmid::missing {path device width length corner {node {}}} {
    if {$node eq {} || $node eq $path} {
        error "gmid: no table of $device at W $width L $length um at $corner, $path is missing\
            (make tables builds it, or make grid for the size grid)"
    }
    error "gmid: no table of $device at W $width L $length um at $corner, $path is missing\
        and so is $node around it (make tables builds the first, make grid the second)"
}

# Load tables at given sizes
# A size without a table of its own is read from the four tables around it
# (two where its width or length is a node), found by their names in the
# folder. Grid nodes never take that route, so a grid that is not fully built
# fails on the missing table. An answer is kept while the folder and every
# table it read stay unchanged.
proc ::hipla::gmid::load {device corner folder sizes} {
    variable root
    variable kept_tables
    variable kept_loads
    if {$folder eq {}} {
        set folder [file join $root build tables]
    }
    set key [list $device $corner $folder $sizes]
    if {[info exists kept_loads($key)]} {
        lassign $kept_loads($key) stamp paths answer
        if {[::hipla::kit::stamp [linsert $paths 0 $folder]] eq $stamp} {
            return $answer
        }
        unset kept_loads($key)
    }

    # Stamp the folder first
    # The tables take the stamps that read_table took before each read.
    set stamp [::hipla::kit::stamp [list $folder]]
    set answer [load_tables $device $corner $folder $sizes]
    if {$stamp eq {}} {
        return $answer
    }
    set paths [lmap size [dict keys [dict get $answer tables]] {
        file join $folder [file_name $device $corner {*}$size]
    }]
    foreach path $paths {
        set full [file normalize $path]
        if {![info exists kept_tables($full)]} {
            return $answer
        }
        lappend stamp {*}[lindex $kept_tables($full) 0]
    }
    set kept_loads($key) [list $stamp $paths $answer]
    return $answer
}

proc ::hipla::gmid::load_tables {device corner folder sizes} {
    variable devices
    if {$device ni $devices} {
        error "gmid: unknown device '$device' (known: [join $devices {, }])"
    }
    if {[llength $sizes] == 0} {
        error "gmid: no sizes to load for $device at $corner"
    }
    foreach pair $sizes {
        if {[llength $pair] != 2 || ![is_number [lindex $pair 0]] || ![is_number [lindex $pair 1]]} {
            error "gmid: size '$pair' is not a width and a length in um"
        }
    }
    set nodes [nodes $device $corner $folder]

    # Find own tables, then nodes
    set needed {}
    set lookups {}
    foreach pair $sizes {
        set key [size_key {*}$pair]
        lassign $key width length
        set path [file join $folder [file_name $device $corner $width $length]]
        if {$key in $nodes || [on_grid $width $length] || [llength $nodes] == 0} {
            if {$key ni $nodes} {
                missing $path $device $width $length $corner
            }
            dict set needed $key $path
            continue
        }
        set span_w [around [lmap node $nodes {lindex $node 0}] $width]
        set span_l [around [lmap node $nodes {lindex $node 1}] $length]
        if {$span_w eq {} || $span_l eq {}} {
            set all_w [lsort -real [lmap node $nodes {lindex $node 0}]]
            set all_l [lsort -real [lmap node $nodes {lindex $node 1}]]
            error "gmid: $device at W $width L $length um has no table at $corner and lies outside\
                the tables' sizes (W [lindex $all_w 0] to [lindex $all_w end], L [lindex $all_l 0]\
                to [lindex $all_l end] um), which are never extrapolated"
        }
        foreach node_w [lsort -unique $span_w] {
            foreach node_l [lsort -unique $span_l] {
                set node [list $node_w $node_l]
                set node_path [file join $folder [file_name $device $corner {*}$node]]
                if {$node ni $nodes} {
                    missing $path $device $width $length $corner $node_path
                }
                dict set needed $node $node_path
            }
        }
        dict set lookups $key [concat $span_w $span_l]
    }

    # Read and match each table
    set tables {}
    dict for {key path} $needed {
        set table [read_table $path]
        foreach field {device corner} expected [list $device $corner] {
            if {[dict get $table $field] ne $expected} {
                error "gmid: $path holds $field '[dict get $table $field]', not '$expected'"
            }
        }
        foreach field {width length} expected $key {
            if {abs([dict get $table $field] - $expected) > 1e-6 * $expected} {
                error "gmid: $path holds [string index $field 0] [dict get $table $field], not $expected"
            }
        }
        if {[dict size $tables] > 0} {
            set first [lindex [dict values $tables] 0]
            foreach field {process temp axes} {
                if {[dict get $table $field] ne [dict get $first $field]} {
                    error "gmid: $path has another $field than the table at\
                        [dict get $first width] / [dict get $first length] um"
                }
            }
        }
        dict set tables $key $table
    }
    return [dict create device $device corner $corner folder $folder tables $tables lookups $lookups]
}

# Bracket a value
proc ::hipla::gmid::bracket {axis value name} {
    variable slack
    set first [lindex $axis 0]
    set last [lindex $axis end]
    if {$value < $first - $slack || $value > $last + $slack} {
        error "gmid: $name $value is outside the table ($first to $last)"
    }
    # Halve the search
    # The 181-point gate axis is searched on every table read.
    set index 0
    set top [expr {[llength $axis] - 2}]
    while {$index < $top} {
        set middle [expr {($index + $top) / 2}]
        if {$value > [lindex $axis $middle+1]} {
            set index [expr {$middle + 1}]
        } else {
            set top $middle
        }
    }
    set low [lindex $axis $index]
    set fraction [expr {($value - $low) / ([lindex $axis $index+1] - $low)}]
    return [list $index [expr {min(1.0, max(0.0, $fraction))}]]
}

# Blend on a log scale
# Currents rise exponentially with gate voltage in weak inversion and scale
# roughly as 1/L, so a log scale keeps the error small between grid points.
# V_th and any pair that changes sign (C_gd of the short pfet) stay linear.
proc ::hipla::gmid::blend {quantity low high fraction} {
    if {$quantity ne "vth" && $low > 0 && $high > 0} {
        return [expr {exp(log($low) + $fraction * (log($high) - log($low)))}]
    }
    return [expr {$low + $fraction * ($high - $low)}]
}

# Read a table per um
proc ::hipla::gmid::table_point {table vgs vds vsb {only {}}} {
    set wanted $only
    if {$wanted eq {}} {
        set wanted $::hipla::gmid::quantities
    }
    set device [dict get $table device]
    lassign [dict get $::hipla::gmid::bias_columns $device] gate_name drain_name body_name
    lassign [dict get $table axes] gates drains bodies
    lassign [bracket $gates $vgs $gate_name] gate gate_fraction
    lassign [bracket $drains $vds $drain_name] drain drain_fraction
    lassign [bracket $bodies $vsb $body_name] body body_fraction
    set gate_count [llength $gates]
    set drain_count [llength $drains]

    set result {}
    foreach quantity $wanted {
        set column [dict get $table data $quantity]
        set body_values {}
        foreach body_index [list $body [expr {$body + 1}]] {
            set drain_values {}
            foreach drain_index [list $drain [expr {$drain + 1}]] {
                set start [expr {($body_index * $drain_count + $drain_index) * $gate_count + $gate}]
                lappend drain_values [blend $quantity [lindex $column $start] \
                    [lindex $column $start+1] $gate_fraction]
            }
            lappend body_values [blend $quantity {*}$drain_values $drain_fraction]
        }
        dict set result $quantity [blend $quantity {*}$body_values $body_fraction]
    }
    return $result
}

# Read a device's point
# The pfet bias is mirrored (V_SG, V_SD, V_BS). A size with a table of its own
# is read from it. Any other loaded size is interpolated in log W and log L
# between the tables around it, and only where the current scales within the
# allowed share at this bias. A list of quantities as the last argument limits
# the work to those.
proc ::hipla::gmid::point {tables device corner width length vgs vds vsb {only {}}} {
    variable per_width
    set wanted $only
    if {$wanted eq {}} {
        set wanted $::hipla::gmid::quantities
    }
    foreach quantity $wanted {
        if {$quantity ni $::hipla::gmid::quantities} {
            error "gmid: no quantity '$quantity' in the tables"
        }
    }
    foreach key {device corner} value [list $device $corner] {
        if {[dict get $tables $key] ne $value} {
            error "gmid: the tables are for $key '[dict get $tables $key]', not '$value'"
        }
    }
    foreach name {width length vgs vds vsb} {
        set value [set $name]
        if {![is_number $value]} {
            error "gmid: $name '$value' is not a number"
        }
    }
    if {$width <= 0} {
        error "gmid: width $width is not positive"
    }
    if {$length <= 0} {
        error "gmid: length $length is not positive"
    }

    set key [size_key $width $length]
    if {[dict exists $tables tables $key]} {
        set values [table_point [dict get $tables tables $key] $vgs $vds $vsb $only]
    } elseif {[dict exists $tables lookups $key]} {
        set values [lookup $tables $key $vgs $vds $vsb $wanted]
    } else {
        error "gmid: $device at W [lindex $key 0] L [lindex $key 1] um was not loaded at $corner"
    }

    # Scale by width
    foreach quantity $per_width {
        if {$quantity in $wanted} {
            dict set values $quantity [expr {[dict get $values $quantity] * $width}]
        }
    }
    # Add gm/ID where positive
    if {"gm" in $wanted && "id" in $wanted && [dict get $values id] > 0} {
        dict set values gmid [expr {[dict get $values gm] / [dict get $values id]}]
    }
    return $values
}

# Interpolate between table nodes
# The width check compares the current per um of the two widths at each
# length, and the length check the current times L of the two lengths at each
# width, so that a lookup is refused where the kit's bins or short-channel
# terms move the current by more than the allowed share.
proc ::hipla::gmid::lookup {tables key vgs vds vsb wanted} {
    variable scaling
    set device [dict get $tables device]
    set corner [dict get $tables corner]
    lassign $key width length
    lassign [dict get $tables lookups $key] low_w high_w low_l high_l
    set read $wanted
    if {"id" ni $read} {
        lappend read id
    }
    set points {}
    foreach node_w [lsort -unique [list $low_w $high_w]] {
        foreach node_l [lsort -unique [list $low_l $high_l]] {
            dict set points $node_w $node_l \
                [table_point [dict get $tables tables [list $node_w $node_l]] $vgs $vds $vsb $read]
        }
    }
    set bias [format "V_GS %s, V_DS %s, V_SB %s V" $vgs $vds $vsb]

    # Check width, then length scaling
    set checks {}
    if {$low_w ne $high_w} {
        foreach node_l [lsort -unique [list $low_l $high_l]] {
            lappend checks "W $low_w and $high_w um at L $node_l um" "current per um" \
                [dict get $points $low_w $node_l id] [dict get $points $high_w $node_l id]
        }
    }
    if {$low_l ne $high_l} {
        foreach node_w [lsort -unique [list $low_w $high_w]] {
            lappend checks "L $low_l and $high_l um at W $node_w um" "current times L" \
                [expr {[dict get $points $node_w $low_l id] * $low_l}] \
                [expr {[dict get $points $node_w $high_l id] * $high_l}]
        }
    }
    foreach {nodes what low high} $checks {
        if {$low <= 0 || $high <= 0} {
            error "gmid: $device at W $width L $length um at $corner has no table, and the $what\
                of $nodes is not positive at $bias, so its scaling cannot be judged"
        }
        set ratio [expr {$high / $low}]
        if {$ratio < 1.0 - $scaling || $ratio > 1.0 + $scaling} {
            error [format "gmid: %s at W %s L %s um at %s has no table, and the %s of %s differs\
                by a factor %.4f at %s, beyond the %g %% that a lookup allows" $device $width $length \
                $corner $what $nodes $ratio $bias [expr {100 * $scaling}]]
        }
    }

    # Blend log W then L
    set fraction_w [expr {$low_w eq $high_w ? 0.0 : log($width / $low_w) / log($high_w / $low_w)}]
    set fraction_l [expr {$low_l eq $high_l ? 0.0 : log($length / $low_l) / log($high_l / $low_l)}]
    set values {}
    foreach quantity $wanted {
        set along {}
        foreach node_l [list $low_l $high_l] {
            lappend along [blend $quantity [dict get $points $low_w $node_l $quantity] \
                [dict get $points $high_w $node_l $quantity] $fraction_w]
        }
        dict set values $quantity [blend $quantity {*}$along $fraction_l]
    }
    return $values
}

# Build one table
proc ::hipla::gmid::build {path {runs {}} {limits {}}} {
    variable root
    if {$runs eq {}} {
        set runs [file join $root build run tables]
    }
    if {$limits eq {}} {
        set limits [file join $root signoff column8.limits.toml]
    }
    set start [clock milliseconds]
    lassign [parse_name $path] device corner_name width length
    set spec [::hipla::spec::read $limits]
    set corner [corner $spec $corner_name]
    set kit [::hipla::kit::root]

    set folder [file join $runs [file rootname [file tail $path]]]
    set table [simulate $folder $kit $device $corner $width $length]
    write_table $path $table
    set rows [llength [dict get $table data id]]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    return [dict create path $path rows $rows seconds $seconds]
}

package provide hipla::gmid 0.1
