# Junction data from the kit

package require hipla::kit
package require hipla::spice
package require hipla::expr
package require hipla::constants

namespace eval ::hipla::junction {
    variable pocket_subckt sky130_fd_pr__model__parasitic__diode_pw2dn
    variable required {level tlevc cj mj pb cjsw mjsw php cta ctp tpb tphp js jsw n eg xti tref}

    # Name the pixel's two junctions
    variable diodes {
        pw2nd sky130_fd_pr__diode_pw2nd_05v5
        pw2dn sky130_fd_pr__model__parasitic__diode_pw2dn
    }

    # Match ngspice's reference and floor
    variable reference 300.15
    variable epsmin 1e-28

    # Hold gmin below dark currents
    variable gmin 1e-15

    # Keep parameters
    variable answers
}

proc ::hipla::junction::models_file {kit} {
    return [file join $kit libs.tech combined continuous models_diodes.spice]
}


# Read a subcircuit's diode card
proc ::hipla::junction::model_card {path subckt} {
    set text [::hipla::expr::slurp $path]

    # Cut at the name's .ends
    # A longer name such as a _defet variant must never extend the body.
    if {![regexp -indices [format {\n\.subckt\s+%s\s} $subckt] $text start]} {
        error "junction: no subcircuit $subckt in $path"
    }
    if {![regexp -indices -start [lindex $start 1] [format {\n\.ends\s+%s[ \t]*(?=\n|$)} $subckt] $text end]} {
        error "junction: subcircuit $subckt in $path has no .ends"
    }
    set body [string range $text [lindex $start 0] [lindex $end 1]]
    if {![regexp {\n\.model\s+\S+\s+d\s*\n(.*)$} $body -> card]} {
        error "junction: no diode model card in $subckt of $path"
    }

    # Read the continuation lines
    set parameters {}
    foreach line [split $card \n] {
        set line [string trim $line]
        if {$line eq {} || [string match {\**} $line]} continue
        if {![string match {+*} $line]} break
        if {![regexp {^\+\s*(\w+)\s*=\s*(\{[^\}]*\}|\S+)\s*$} $line -> name value]} {
            error "junction: cannot read '$line' in $subckt of $path"
        }
        set name [string tolower $name]
        if {[dict exists $parameters $name]} {
            error "junction: $name is given twice in $subckt of $path"
        }
        dict set parameters $name $value
    }
    return $parameters
}

# Write the pocket card
# The kit's rs of 900e-12 / area ohm leaves a residual current on a floating
# node, so the card is written again without it.
proc ::hipla::junction::pocket_model {kit} {
    variable pocket_subckt
    variable required
    set path [models_file $kit]
    set parameters [model_card $path $pocket_subckt]
    foreach name $required {
        if {![dict exists $parameters $name]} {
            error "junction: $pocket_subckt in $path has no $name"
        }
    }
    dict unset parameters rs

    # Write the card again
    set lines [list ".model hipla_pocket d"]
    dict for {name value} $parameters {
        lappend lines "+ $name = $value"
    }
    return [join $lines \n]
}

# Read junctions

# Name a diode in full
proc ::hipla::junction::diode_name {diode} {
    variable diodes
    if {[dict exists $diodes $diode]} {
        return [dict get $diodes $diode]
    }
    return $diode
}

# Read a diode's parameters
# The card is evaluated for the corner's process with the Monte Carlo terms
# off. An answer is kept while every kit file it read stays unchanged.
proc ::hipla::junction::parameters {kit corner diode {files {}}} {
    set paths [::hipla::expr::corner_files $kit $corner $files]
    set read [lmap key {lib fet res cap global diodes} {dict get $paths $key}]
    ::hipla::kit::cached ::hipla::junction::answers [list $kit $corner $diode $files] $read {
        read_parameters $kit $corner $diode $files
    }
}

proc ::hipla::junction::read_parameters {kit corner diode files} {
    variable required
    set name [diode_name $diode]
    set paths [::hipla::expr::corner_files $kit $corner $files]
    set path [dict get $paths diodes]
    set circuit [::hipla::expr::subckt $path $name]

    # Find the one junction
    set junctions [lmap instance [dict get $circuit instances] {
        if {![string match d* [lindex $instance 0 0]]} continue
        set instance
    }]
    if {[llength $junctions] != 1} {
        error "junction: $name in $path holds [llength $junctions] diodes, not one"
    }
    lassign [lindex $junctions 0] words pairs where
    if {[llength $words] != 4} {
        error "junction: cannot read the diode line at $where"
    }
    set model [lindex $words 3]
    lassign [::hipla::expr::card $circuit $model] type card
    if {$type ne "d"} {
        error "junction: $model in $name of $path is a $type card, not a diode"
    }

    # Evaluate every card value
    set scope [::hipla::expr::scope $circuit [::hipla::expr::globals $kit $corner $files]]
    set values {}
    dict for {key pair} $card {
        lassign $pair value location
        dict set values $key [::hipla::expr::evaluate [::hipla::expr::expression $scope $value $location $key]]
    }
    foreach key $required {
        if {![dict exists $values $key]} {
            error "junction: $name in $path has no $key"
        }
    }
    if {![dict exists $values tref] && ![dict exists $values tnom]} {
        error "junction: $name in $path has no tref"
    }
    return [dict create name $name model $model path $path \
        process [dict get $corner process] parameters $values]
}

# Look up a parameter
proc ::hipla::junction::given {junction key default} {
    set values [dict get $junction parameters]
    if {[dict exists $values $key]} {
        return [dict get $values $key]
    }
    return $default
}

# Refuse an unphysical point
proc ::hipla::junction::check_point {area perim bias temp} {
    namespace upvar ::hipla::constants kelvin kelvin
    foreach {label value} [list area $area perimeter $perim bias $bias temperature $temp] {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "junction: the $label '$value' is not a number"
        }
    }
    if {$area < 0 || $perim < 0} {
        error "junction: the area and perimeter must not be negative ($area um2, $perim um)"
    }
    if {$bias < 0} {
        error "junction: the reverse bias must not be negative ($bias V)"
    }
    if {$temp <= -$kelvin} {
        error "junction: the temperature $temp C is below absolute zero"
    }
}

# Adjust terms for temperature
proc ::hipla::junction::adjusted {junction temp} {
    variable reference
    namespace upvar ::hipla::constants boltzmann boltzmann charge charge kelvin kelvin
    set name [dict get $junction name]

    # Refuse features left out
    foreach {key allowed} {level {1 3} tlevc {1} tlev {0}} {
        set value [given $junction $key [expr {$key eq "level" ? 1 : 0}]]
        if {[lsearch -exact $allowed [format %g $value]] < 0} {
            error "junction: $name has $key = [format %g $value], which is not covered"
        }
    }
    foreach key {tt lm lp wm wp xm xp tcv} {
        if {[given $junction $key 0] != 0} {
            error "junction: $name has $key = [format %g [given $junction $key 0]], which is not covered"
        }
    }

    # Take the card's temperatures
    set t [expr {$temp + $kelvin}]
    set nominal [given $junction tnom [given $junction tref 27.0]]
    set tnom [expr {$nominal + $kelvin}]
    set vt [expr {$boltzmann * $t / $charge}]
    set n [given $junction n 1.0]
    set ns [given $junction ns 1.0]
    set eg [given $junction eg 1.11]
    set xti [given $junction xti 3.0]

    # Move potentials from 27 C (tlevc = 1)
    set mj [expr {[given $junction mj 0.5] * (1 + [given $junction tm1 0] * ($t - $tnom)
        + [given $junction tm2 0] * ($t - $tnom) ** 2)}]
    set mj [expr {min($mj, 0.9)}]
    set pb [expr {[given $junction pb 1.0] - [given $junction tpb 0] * ($t - $reference)}]
    set php [expr {[given $junction php 1.0] - [given $junction tphp 0] * ($t - $reference)}]
    set cj [expr {[given $junction cj 0] * (1 + [given $junction cta 0] * ($t - $reference))}]
    set cjsw [expr {[given $junction cjsw 0] * (1 + [given $junction ctp 0] * ($t - $reference))}]
    if {$pb <= 0 || $php <= 0} {
        error "junction: $name has no positive junction potential at $temp C"
    }

    # Scale saturation currents from tnom
    set ratio [expr {$t / $tnom}]
    set js [expr {[given $junction js 1e-14] * exp(($ratio - 1) * $eg / ($n * $vt)
        + $xti / $n * log($ratio))}]
    set jsw [expr {[given $junction jsw 0] * exp(($ratio - 1) * $eg / ($ns * $vt)
        + $xti / $ns * log($ratio))}]

    return [dict create t $t vt $vt n $n ns $ns mj $mj pb $pb php $php cj $cj cjsw $cjsw \
        mjsw [given $junction mjsw 0.33] js $js jsw $jsw]
}

# Find the capacitance in F
# Area is in um2 and perimeter in um, because ngspice leaves the kit's scale off
# diode areas and the card's cj and cjsw are per um2 and per um.
proc ::hipla::junction::capacitance {junction area perim bias temp} {
    check_point $area $perim $bias $temp
    set terms [adjusted $junction $temp]
    dict with terms {
        return [expr {$cj * $area / (1 + $bias / $pb) ** $mj
            + $cjsw * $perim / (1 + $bias / $php) ** $mjsw}]
    }
}

# Find the dark current in A
proc ::hipla::junction::current {junction area perim bias temp} {
    variable epsmin
    check_point $area $perim $bias $temp
    set terms [adjusted $junction $temp]
    set name [dict get $junction name]
    set vd [expr {-double($bias)}]
    dict with terms {}
    set bottom [expr {$js * $area}]
    set side [expr {$jsw * $perim}]

    # Refuse a bias near breakdown
    set limit [bias_limit $junction $area $perim $temp]
    if {$bias > $limit} {
        error "junction: $bias V is past [format %.3f $limit] V, too close to the breakdown of $name"
    }

    # Merge the sidewall without ns
    set vte [expr {$n * $vt}]
    set separate [expr {[dict exists $junction parameters jsw] && [dict exists $junction parameters ns]}]
    if {!$separate} {
        set bottom [expr {$bottom + $side}]
        set side 0.0
    }
    set total [branch $bottom $vd $vte]
    if {$separate} {
        set total [expr {$total + [branch $side $vd [expr {$ns * $vt}]]}]
    }

    # Apply the card's reverse knee
    set ikr [given $junction ikr 0]
    if {$ikr >= $epsmin && $vd < -3 * $vte && $total < -1e-18} {
        set knee [expr {$ikr * $area}]
        set total [expr {$total / (1 + sqrt($total / -$knee))}]
    }
    return [expr {0.0 - $total}]
}

# Find the greatest safe bias
# The limit stays ten thermal voltages clear of the breakdown branch, which
# starts a little short of bv.
proc ::hipla::junction::bias_limit {junction area perim temp} {
    check_point $area $perim 0 $temp
    if {![dict exists $junction parameters bv]} {
        return Inf
    }
    set terms [adjusted $junction $temp]
    set saturation [expr {[dict get $terms js] * $area + [dict get $terms jsw] * $perim}]
    set level [given $junction level 1]
    set n [dict get $terms n]
    set vt [dict get $terms vt]
    set knee [expr {[given $junction ibv 1e-3] * ($level == 3 ? $area : 1)}]
    set onset [expr {[given $junction bv 0] - [given $junction nbv $n] * $vt
        * log(1 + $knee / max($saturation, 1e-300))}]
    return [expr {$onset - 10 * $n * $vt}]
}

# Compute a dioload branch
proc ::hipla::junction::branch {saturation vd vte} {
    if {$vd >= -3 * $vte} {
        return [expr {$saturation * (exp($vd / $vte) - 1)}]
    }
    set argument [expr {(3 * $vte / ($vd * exp(1))) ** 3}]
    return [expr {-$saturation * (1 + $argument)}]
}

# Simulate junctions

# Run one diode alone
# The pocket junction runs through pocket_model, because the kit's own
# subcircuit leaves a residual current on a floating node.
proc ::hipla::junction::measure {folder kit corner diode area perim bias temp} {
    variable pocket_subckt
    variable gmin
    check_point $area $perim $bias $temp
    set name [diode_name $diode]
    set frequency 1e3
    dict set corner temp $temp

    # Write the deck
    set lines [list "* $name alone at $bias V reverse and $temp C"]
    lappend lines {*}[::hipla::kit::corner_lines $kit $corner]
    lappend lines ".option gmin=$gmin" "VR k 0 dc $bias ac 1"
    if {$name eq $pocket_subckt} {
        lappend lines [pocket_model $kit] "DJ 0 k hipla_pocket area=$area pj=$perim"
    } else {
        lappend lines "XJ 0 k $name area=$area perim=$perim"
    }
    lappend lines ".control" "op" "let current = -i(VR)" "print current" \
        "ac lin 1 $frequency $frequency" \
        "let capacitance = -imag(i(VR)) / (2 * pi * $frequency)" "print capacitance" \
        ".endc" ".end"

    # Run and read the figures
    set figures [::hipla::spice::run $folder [join $lines \n]\n {current capacitance}]
    return [dict create current [dict get $figures current] \
        capacitance [dict get $figures capacitance] gmin $gmin]
}

package provide hipla::junction 0.1
