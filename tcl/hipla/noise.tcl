# Noise contributions

package require hipla::spice
package require hipla::kit
package require hipla::constants

namespace eval ::hipla::noise {
    # Name the parts ngspice writes
    # BSIM4 puts them after a dot, the diode and resistor after an underscore.
    variable parts {1overf id igb igd igs rbdb rbpb rbpd rbps rbsb rd rg rs thermal}

    # Map devices to roles
    variable roles {
        xlight3.dshot photocurrent
        xdut.x3.xml load
        xdut.x3.xmf follower
        xdut.x3.xms select
        xdut.x3.xmk keeper
        xdut.x3.xd junction
        xdut.xbias.* mirror
        rfilter filter
    }

    # Bound the totals' miss
    variable tolerance 0.005
}

# Sort a part by kind
# White is a channel's thermal or a junction's shot noise, which ngspice both
# names id. Other covers resistances and gate currents.
proc ::hipla::noise::kind {part} {
    switch -- $part {
        1overf {return flicker}
        id {return white}
        default {return other}
    }
}

# Find a device's role
proc ::hipla::noise::role {device} {
    variable roles
    foreach {pattern role} $roles {
        if {[string match $pattern $device]} {
            return $role
        }
    }
    return others
}

# Find a contribution's device
proc ::hipla::noise::device {name} {
    set path [split $name .]
    if {[llength $path] > 1 && [string length [lindex $path 0]] == 1} {
        set path [lrange $path 1 end]
    }
    if {[llength $path] > 1 && [string match {[md]sky130_*} [lindex $path end]]} {
        set path [lrange $path 0 end-1]
    }
    return [join $path .]
}

# Read contributions at a frequency
# The file is a wrdata file of ngspice's noise1 plot. Every part must add up
# to its device's total, and the device totals to the whole output density, so
# that no contribution is read twice or left out.
proc ::hipla::noise::read_split {path frequency} {
    variable parts
    variable tolerance
    set data [::hipla::spice::read_data $path]
    set names [dict get $data names]
    foreach required {frequency onoise_spectrum} {
        if {$required ni $names} {
            error "noise: $path has no $required column"
        }
    }

    # Find the frequency's row
    set column [lsearch -exact $names frequency]
    set row {}
    foreach candidate [dict get $data rows] {
        if {abs([lindex $candidate $column] - $frequency) <= 1e-6 * $frequency} {
            set row $candidate
            break
        }
    }
    if {$row eq {}} {
        error "noise: $path has no row at [format %g $frequency] Hz"
    }

    # Sort totals and parts
    set values {}
    foreach name $names value $row {
        if {[string match onoise?* $name] && $name ne "onoise_spectrum"} {
            if {![string match {onoise[._]*} $name]} {
                error "noise: cannot read the column $name of $path"
            }
            dict set values [string range $name 7 end] $value
        }
    }
    set totals {}
    set found {}
    dict for {name value} $values {
        if {[regexp {^(.+)[._]([0-9a-z]+)$} $name -> owner part] && $part in $parts
                && [dict exists $values $owner]} {
            dict lappend found $owner [list $part $value]
        } else {
            dict set totals $name $value
        }
    }
    if {[dict size $totals] == 0} {
        error "noise: $path holds no device's contribution"
    }

    # Check parts and totals
    set whole [lindex $row [lsearch -exact $names onoise_spectrum]]
    if {$whole <= 0} {
        error "noise: the output density in $path is $whole"
    }
    set sum 0.0
    set split {}
    dict for {name total} $totals {
        set sum [expr {$sum + $total * $total}]
        set device [device $name]
        if {![dict exists $found $name]} {
            error "noise: the contribution $name of $path has no parts"
        }
        set parts_sum 0.0
        foreach entry [dict get $found $name] {
            lassign $entry part value
            set parts_sum [expr {$parts_sum + $value * $value}]
            set kind [kind $part]
            set old [expr {[dict exists $split $device $kind] ? [dict get $split $device $kind] : 0.0}]
            dict set split $device $kind [expr {$old + $value * $value}]
        }
        if {abs($parts_sum - $total * $total) > $tolerance * $whole * $whole} {
            error "noise: the parts of $name in $path do not add up to its total"
        }
    }
    if {abs($sum - $whole * $whole) > $tolerance * $whole * $whole} {
        error [format "noise: the devices in %s add up to %.4g V/rtHz against %.4g V/rtHz at the output" \
            $path [expr {sqrt($sum)}] $whole]
    }
    return [dict create frequency $frequency whole $whole devices $split]
}

# Sum densities by role
proc ::hipla::noise::by_role {split} {
    set result {}
    dict for {device kinds} [dict get $split devices] {
        set role [role $device]
        dict for {kind density} $kinds {
            foreach key [list $kind total] {
                set old [expr {[dict exists $result $role $key] ? [dict get $result $role $key] : 0.0}]
                dict set result $role $key [expr {$old + $density}]
            }
        }
    }
    return $result
}

# Look up a role's density
proc ::hipla::noise::density {split role {kind total}} {
    set roles [by_role $split]
    if {![dict exists $roles $role]} {
        error "noise: no device has the role $role"
    }
    return [expr {[dict exists $roles $role $kind] ? [dict get $roles $role $kind] : 0.0}]
}

# Find a role's share
proc ::hipla::noise::share {split role {kind total}} {
    return [expr {[density $split $role $kind] / [dict get $split whole] ** 2}]
}

# Find the largest role
proc ::hipla::noise::largest {split} {
    set best {}
    set most -1.0
    dict for {role kinds} [by_role $split] {
        if {[dict get $kinds total] > $most} {
            set most [dict get $kinds total]
            set best $role
        }
    }
    return $best
}

# Work out shot noise
# The photocurrent's and the load's are each 2 q I into the photodiode node's
# resistance n U_T / I, through both poles of the pixel model and the
# follower's gain.
proc ::hipla::noise::hand {band iph ut frequency} {
    namespace upvar ::hipla::constants charge charge
    foreach key {n gain fpd fcol} {
        if {![dict exists $band $key]} {
            error "noise: the small-signal model has no $key"
        }
    }
    if {$iph <= 0 || $ut <= 0 || $frequency <= 0} {
        error "noise: photocurrent, U_T and frequency must be positive"
    }
    set resistance [expr {[dict get $band n] * $ut / $iph}]
    set poles [expr {(1.0 + ($frequency / [dict get $band fpd]) ** 2)
        * (1.0 + ($frequency / [dict get $band fcol]) ** 2)}]
    set density [expr {2.0 * $charge * $iph * ($resistance * [dict get $band gain]) ** 2 / $poles}]
    return [dict create photocurrent $density load $density]
}

# Integrate the hand noise
proc ::hipla::noise::hand_rms {band iph ut low high {points 2000}} {
    set sum 0.0
    set step [expr {log($high / $low) / $points}]
    for {set k 0} {$k <= $points} {incr k} {
        set frequency [expr {$low * exp($k * $step)}]
        set densities [hand $band $iph $ut $frequency]
        set density [expr {[dict get $densities photocurrent] + [dict get $densities load]}]
        set weight [expr {($k == 0 || $k == $points) ? 0.5 : 1.0}]
        set sum [expr {$sum + $weight * $density * $frequency * $step}]
    }
    return [expr {sqrt($sum)}]
}

# Cut out the bench's light
proc ::hipla::noise::light_lines {bench} {
    set text [::hipla::spice::slurp $bench]
    if {![regexp -nocase {\n(\.subckt\s+light\s.*?\n\.ends\s+light)\s*\n} $text -> subckt]} {
        error "noise: $bench has no light subcircuit"
    }
    if {![regexp -nocase -line {^\.model\s+hipla_shot\s.*$} $text model]} {
        error "noise: $bench has no model hipla_shot"
    }
    return [list $subckt $model]
}

# Measure a noise source
# The source is seen through a 0 V source named Vmeas and a noiseless 1e9 V/A
# transresistance, at 1 and 10 kHz with its DC current.
proc ::hipla::noise::measure {folder corner elements} {
    # Write the deck
    set kit [::hipla::kit::root]
    set lines [list "hipla noise source"]
    lappend lines {*}[::hipla::kit::corner_lines $kit $corner]
    lappend lines {*}$elements {Hout out 0 Vmeas 1e9}
    lappend lines .control "op" {let current = i(vmeas)} {echo "current = $&current"} \
        "noise v(out) vfeed dec 1 1k 10k 1" {setplot noise1} \
        {let low = onoise_spectrum[0] / 1e9} {let high = onoise_spectrum[1] / 1e9} \
        {echo "low = $&low"} {echo "high = $&high"} \
        {set wr_vecnames} {set wr_singlescale} {wrdata contributions.txt all} .endc .end
    # Run and name the data
    set figures [::hipla::spice::run $folder [join $lines \n]\n {current low high}]
    dict set figures data [file join $folder contributions.txt]
    return $figures
}

# Measure the light's shot noise
# The light draws its current out of a node held by Vmeas, and the pocket's
# share goes between two held nodes.
proc ::hipla::noise::light {folder corner bench current} {
    lassign [light_lines $bench] subckt model
    set signoff [file join [file dirname [file dirname $bench]] signoff]
    set elements [list {Vfeed feed 0 dc 0.9 ac 1} {Vmeas feed pd 0} {Vvdd vdd 0 1.8} {Vs s 0 1.0} \
        ".include [file join $signoff column8.param]" ".include [file join $signoff pocket.spice]"]
    lappend elements {*}[split $subckt \n] $model "Xlight pd s vdd light iph=$current"
    return [measure $folder $corner $elements]
}

# Measure one nfet's channel noise
# The source takes the current from an ideal source and a 1 F capacitor holds
# it still, so the whole channel noise passes Vmeas in the drain.
proc ::hipla::noise::channel {folder corner width length current {gate 1.8}} {
    set elements [list {Vfeed vdd 0 dc 1.8 ac 1} {Vmeas vdd d 0} "Vg g 0 $gate" "Is s 0 $current" {Chold s 0 1} \
        "XM d g s 0 sky130_fd_pr__nfet_01v8 w=$width l=$length"]
    return [measure $folder $corner $elements]
}

package provide hipla::noise 0.1
