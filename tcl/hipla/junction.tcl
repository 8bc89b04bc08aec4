# Junction data from the kit

package require hipla::kit
package require hipla::spice

namespace eval ::hipla::junction {
    variable pocket_subckt sky130_fd_pr__model__parasitic__diode_pw2dn
    variable required {level tlevc cj mj pb cjsw mjsw php cta ctp tpb tphp js jsw n eg xti tref}

    # Short names for the two junctions of the pixel
    variable diodes {
        pw2nd sky130_fd_pr__diode_pw2nd_05v5
        pw2dn sky130_fd_pr__model__parasitic__diode_pw2dn
    }

    # Functions a kit expression may call, with their Tcl names
    variable functions {
        sqrt sqrt exp exp log log ln log abs abs max max min min pow pow tanh tanh
    }

    # Constants as ngspice's const.h has them
    variable boltzmann 1.38064852e-23
    variable charge 1.6021766208e-19
    variable reference 300.15
    variable kelvin 273.15
    variable epsmin 1e-28

    # ngspice's gmin for the junction runs, well below the dark current of interest
    variable gmin 1e-15
}

proc ::hipla::junction::models_file {kit} {
    return [file join $kit libs.tech combined continuous models_diodes.spice]
}

proc ::hipla::junction::slurp {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "junction: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Parameters of the diode model card inside one kit subcircuit, in file order
proc ::hipla::junction::model_card {path subckt} {
    set text [slurp $path]
    # Cut at the first .ends of this name, with the name whole, so a longer
    # name such as a _defet variant never extends the body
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

    # Read the continuation lines up to the first line that is not one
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

# Model card of the pocket junction without the kit's series resistance
# The kit's rs of 900e-12 / area ohm leaves a quantised residual current of
# about 2 uA on a floating node, so the card is written again without it.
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

    set lines [list ".model hipla_pocket d"]
    dict for {name value} $parameters {
        lappend lines "+ $name = $value"
    }
    return [join $lines \n]
}

# SPICE text reader

# Logical lines of SPICE text, lower case, without comments and with continuations joined
# Each entry is {text marks}, where marks pairs character offsets with physical lines.
proc ::hipla::junction::logical_lines {text path {first 1}} {
    set lines {}
    set number [expr {$first - 1}]
    foreach raw [split $text \n] {
        incr number
        set line [string trim [string tolower $raw]]
        regsub {\s*;.*$} $line {} line
        if {$line eq {} || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "junction: continuation with no line before it at $path:$number"
            }
            lassign [lindex $lines end] joined marks
            lappend marks [expr {[string length $joined] + 1}] $number
            lset lines end [list "$joined [string trim [string range $line 1 end]]" $marks]
            continue
        }
        lappend lines [list $line [list 0 $number]]
    }
    return $lines
}

# Physical line of a character offset in a logical line
proc ::hipla::junction::place {path marks offset} {
    set line [lindex $marks 1]
    foreach {start number} $marks {
        if {$start > $offset} break
        set line $number
    }
    return $path:$line
}

# Leading words and name = value pairs of one logical line
# The pairs map each name to {value place}; a value runs up to the next top-level name =.
proc ::hipla::junction::split_line {entry path} {
    lassign $entry text marks
    set where [place $path $marks 0]

    # Record the bracket depth at every character
    set depth 0
    set quoted 0
    set depths {}
    set opened 0
    set offset 0
    foreach char [split $text {}] {
        set level [expr {$depth + $quoted}]
        lappend depths $level
        if {$level == 0} {
            set opened $offset
        }
        switch -- $char {
            ( - \{ {if {!$quoted} {incr depth}}
            ) - \} {if {!$quoted} {incr depth -1}}
            ' {set quoted [expr {!$quoted}]}
        }
        if {$depth < 0} {
            error "junction: unbalanced brackets in '$text' at [place $path $marks $offset]"
        }
        incr offset
    }
    if {$depth != 0 || $quoted} {
        error "junction: unbalanced brackets in '$text' at [place $path $marks $opened]"
    }

    # Find where each top-level assignment starts
    set starts {}
    foreach {match name} [regexp -all -indices -inline {(?:^|\s)([a-z_]\w*)\s*=(?!=)} $text] {
        if {[lindex $depths [lindex $name 0]] == 0} {
            lappend starts [lindex $name 0]
        }
    }
    lappend starts [string length $text]

    set words [regexp -all -inline {\S+} [string range $text 0 [expr {[lindex $starts 0] - 1}]]]
    set pairs {}
    foreach start [lrange $starts 0 end-1] next [lrange $starts 1 end] {
        set part [string range $text $start [expr {$next - 1}]]
        regexp {^([a-z_]\w*)\s*=(.*)$} $part -> name value
        set value [string trim $value]
        set location [place $path $marks $start]
        if {$value eq {}} {
            error "junction: $name has no value at $location"
        }
        if {[dict exists $pairs $name]} {
            error "junction: $name is given twice at $location"
        }
        if {[string index $value 0] eq "'" && [string index $value end] eq "'"} {
            set value ([string range $value 1 end-1])
        }

        # Name every physical line a value spans, so that a stray word on a
        # continuation line is found where it is
        set last [place $path $marks [expr {$start + [string length [string trimright $part]] - 1}]]
        set lines $location
        if {$last ne $location} {
            append lines -[lindex [split $last :] end]
        }
        parse $value $lines
        dict set pairs $name [list $value $location]
    }
    return [list $words $pairs]
}

# Expressions

# Tokens of a kit expression: numbers, names and operators
proc ::hipla::junction::tokens {text where} {
    set scales {meg 1e6 mil 25.4e-6 t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set tokens {}
    set rest [string trimleft $text]
    while {$rest ne {}} {
        if {[regexp {^(\d+\.?\d*|\.\d+)(e[-+]?\d+)?([a-z]*)} $rest match mantissa exponent suffix]} {
            set scale 1.0
            if {$suffix ne {}} {
                set scale {}
                foreach {prefix factor} $scales {
                    if {[string match $prefix* $suffix]} {
                        set scale $factor
                        break
                    }
                }
                if {$scale eq {}} {
                    error "junction: cannot read the number '$match' in '$text' at $where"
                }
            }
            set number [format %.17g [expr {[scan $mantissa$exponent %g] * $scale}]]
            if {![regexp {[.e]} $number]} {
                append number .0
            }
            lappend tokens number $number
        } elseif {[regexp {^[a-z_]\w*} $rest match]} {
            lappend tokens name $match
        } elseif {[regexp {^(\*\*|[-+*/^(),{}])} $rest match]} {
            lappend tokens operator [string map {\{ ( \} ) ^ **} $match]
        } else {
            error "junction: cannot read '$rest' in '$text' at $where"
        }
        set rest [string trimleft [string range $rest [string length $match] end]]
    }
    return $tokens
}

# Tcl form of a kit expression
# Names become <name> and each random draw becomes a unit normal <#k>, both
# filled in later by substitute, so that a parameter's draw is shared by every use.
proc ::hipla::junction::parse {text where} {
    variable parser
    set parser(tokens) [tokens $text $where]
    set parser(position) 0
    set parser(draws) 0
    set parser(text) $text
    set parser(where) $where
    if {[llength $parser(tokens)] == 0} {
        error "junction: empty expression at $where"
    }
    set result [parse_sum]
    if {$parser(position) < [llength $parser(tokens)]} {
        parse_fail
    }
    return $result
}

proc ::hipla::junction::parse_fail {} {
    variable parser
    error "junction: cannot read '$parser(text)' at $parser(where)"
}

proc ::hipla::junction::parse_peek {} {
    variable parser
    return [lrange $parser(tokens) $parser(position) [expr {$parser(position) + 1}]]
}

proc ::hipla::junction::parse_take {} {
    variable parser
    set token [parse_peek]
    if {$token eq {}} parse_fail
    incr parser(position) 2
    return $token
}

proc ::hipla::junction::parse_sum {} {
    set result [parse_product]
    while {[parse_peek] in {{operator +} {operator -}}} {
        set operator [lindex [parse_take] 1]
        set result "($result $operator [parse_product])"
    }
    return $result
}

proc ::hipla::junction::parse_product {} {
    set result [parse_unary]
    while {[parse_peek] in {{operator *} {operator /}}} {
        set operator [lindex [parse_take] 1]
        set result "($result $operator [parse_unary])"
    }
    return $result
}

proc ::hipla::junction::parse_unary {} {
    if {[parse_peek] in {{operator +} {operator -}}} {
        set operator [lindex [parse_take] 1]
        return "($operator[parse_unary])"
    }
    set result [parse_primary]
    if {[parse_peek] eq {operator **}} {
        parse_take
        set result "($result ** [parse_unary])"
    }
    return $result
}

proc ::hipla::junction::parse_primary {} {
    variable parser
    variable functions
    lassign [parse_take] kind value
    switch -- $kind {
        number {
            return $value
        }
        operator {
            if {$value ne "("} parse_fail
            set result [parse_sum]
            if {[parse_take] ne {operator )}} parse_fail
            return $result
        }
    }
    if {[parse_peek] ne {operator (}} {
        return <$value>
    }
    parse_take

    # Keep a node voltage or current as a marker that cannot be evaluated
    if {$value in {v i}} {
        while {[set token [parse_take]] ne {operator )}} {
            if {[lindex $token 0] ne "name"} parse_fail
            if {[parse_peek] eq {operator ,}} parse_take
        }
        return <!$value>
    }

    # Read the arguments of a call
    set arguments [list [parse_sum]]
    while {[parse_peek] eq {operator ,}} {
        parse_take
        lappend arguments [parse_sum]
    }
    if {[parse_take] ne {operator )}} parse_fail

    set count [llength $arguments]
    if {$value in {agauss gauss aunif unif}} {
        set draw <#[incr parser(draws)]>
        lassign $arguments nominal spread sigma
        switch -- $value {
            agauss {set need 3; set term "$spread / $sigma"}
            gauss {set need 3; set term "$nominal * $spread / $sigma"}
            aunif {set need 2; set term "$spread / sqrt(3.0)"}
            unif {set need 2; set term "$nominal * $spread / sqrt(3.0)"}
        }
        if {$count != $need} {
            error "junction: $value takes $need arguments in '$parser(text)' at $parser(where)"
        }
        return "($nominal + $term * $draw)"
    }
    if {![dict exists $functions $value]} {
        error "junction: unknown function $value in '$parser(text)' at $parser(where)"
    }
    set need [expr {$value in {max min pow} ? 2 : 1}]
    if {$count != $need} {
        error "junction: $value takes $need arguments in '$parser(text)' at $parser(where)"
    }
    return "[dict get $functions $value]([join $arguments {, }])"
}

# Fill the names of a parsed value from a scope, searching outwards from one layer
# A scope is a list of layers, each a dict of name to {value place}; owner names the draws.
proc ::hipla::junction::substitute {scope index template owner cacheName trail} {
    upvar 1 $cacheName cache
    set map {}
    foreach marker [lsort -unique [regexp -all -inline {<#\d+>} $template]] {
        lappend map $marker "\$z($owner:[string range $marker 2 end-1])"
    }
    foreach marker [lsort -unique [regexp -all -inline {<[a-z_]\w*>} $template]] {
        set name [string range $marker 1 end-1]
        set found -1
        for {set layer $index} {$layer < [llength $scope]} {incr layer} {
            if {[dict exists [lindex $scope $layer] $name]} {
                set found $layer
                break
            }
        }
        if {$found < 0} {
            error "junction: no parameter $name, which [lindex $trail end 1] needs"
        }
        if {![dict exists $cache $found:$name]} {
            if {[lsearch -exact -index 0 $trail $found:$name] >= 0} {
                error "junction: $name depends on itself"
            }
            lassign [dict get [lindex $scope $found] $name] value where
            set text [substitute $scope $found [parse $value $where] $found:$name cache \
                [linsert $trail end [list $found:$name "$name at $where"]]]
            dict set cache $found:$name $text
        }
        lappend map $marker "([dict get $cache $found:$name])"
    }
    return [string map $map $template]
}

# Tcl form of one value in a scope, with every name filled in
proc ::hipla::junction::expression {scope value where owner} {
    set cache {}
    set text [substitute $scope 0 [parse $value $where] $owner cache \
        [list [list $owner "$owner at $where"]]]
    if {[string first <! $text] >= 0} {
        error "junction: $owner at $where depends on a node voltage or current"
    }
    return $text
}

# Value of a filled-in expression, the draws at zero unless given
proc ::hipla::junction::evaluate {text {draws {}}} {
    foreach id [lsort -unique [regexp -all -inline {\$z\([^)]*\)} $text]] {
        set z([string range $id 3 end-1]) 0.0
    }
    dict for {id value} $draws {
        set z($id) $value
    }
    if {[catch {expr $text} value]} {
        error "junction: cannot evaluate $text ($value)"
    }
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        error "junction: $text evaluates to $value"
    }
    return [expr {double($value)}]
}

# Draw names in a filled-in expression
proc ::hipla::junction::draws {text} {
    return [lsort -unique [lmap id [regexp -all -inline {\$z\([^)]*\)} $text] {
        string range $id 3 end-1
    }]]
}

# Nominal value and standard deviation of an expression that is linear in its draws
proc ::hipla::junction::spread {text} {
    set nominal [evaluate $text]
    set variance 0.0
    foreach id [draws $text] {
        set step [expr {[evaluate $text [list $id 1.0]] - $nominal}]
        set double [expr {[evaluate $text [list $id 2.0]] - $nominal}]
        if {abs($double - 2.0 * $step) > 1e-9 * max(abs($double), 1e-300)} {
            error "junction: $text is not linear in the draw $id"
        }
        set variance [expr {$variance + $step * $step}]
    }
    return [list $nominal [expr {sqrt($variance)}]]
}

# Kit files

# A name quoted for use inside a regular expression
proc ::hipla::junction::literal {name} {
    return [regsub -all {\W} $name {\\&}]
}

# Files that give a corner's global parameters and the kit's models
# Any entry can be replaced through files, a dict of the same keys.
proc ::hipla::junction::corner_files {kit corner {files {}}} {
    if {![dict exists $corner process]} {
        error "junction: the corner has no process"
    }
    set loaded [::hipla::kit::corner_files $kit $corner]
    set paths [dict create lib [file join [::hipla::kit::combined $kit] sky130.lib.spice]]
    foreach key {fet res cap global diodes fets resistors} {
        dict set paths $key [dict get $loaded $key]
    }
    dict for {key path} $files {
        if {![dict exists $paths $key]} {
            error "junction: no kit file is called $key"
        }
        dict set paths $key $path
    }
    return $paths
}

# Global parameters of a corner, as the kit's library section for its process sets them
proc ::hipla::junction::globals {kit corner {files {}}} {
    set paths [corner_files $kit $corner $files]
    set process [dict get $corner process]
    set layer {}
    foreach key {lib fet res cap global} {
        set path [dict get $paths $key]
        set text [slurp $path]
        set first 1

        # Keep only the library section of the process
        if {$key eq "lib"} {
            set pattern [format {(?n)^\.lib[ \t]+%s[ \t]*$} [literal $process]]
            if {![regexp -nocase -indices $pattern $text found]
                    || ![regexp -nocase -indices -start [lindex $found 1] {\n\.endl\M} $text end]} {
                error "junction: no library section $process in $path"
            }
            set first [expr {[regexp -all {\n} [string range $text 0 [lindex $found 1]]] + 2}]
            set text [string range $text [expr {[lindex $found 1] + 2}] [lindex $end 0]]
        }

        foreach entry [logical_lines $text $path $first] {
            lassign [split_line $entry $path] words pairs
            if {[lindex $words 0] ne ".param"} continue
            if {[llength $words] != 1} {
                error "junction: cannot read '[lindex $entry 0]' at [place $path [lindex $entry 1] 0]"
            }
            dict for {name pair} $pairs {
                if {[dict exists $layer $name]} {
                    error "junction: $name is given twice, at [lindex [dict get $layer $name] 1] and [lindex $pair 1]"
                }
                dict set layer $name $pair
            }
        }
    }
    return $layer
}

# One subcircuit of a kit file: its ports, parameters, instances and model cards
proc ::hipla::junction::subckt {path name} {
    set text [slurp $path]
    set pattern [format {(?:^|\n)(\.subckt\s+%s\s)} [literal $name]]
    if {![regexp -nocase -indices $pattern $text -> found]} {
        error "junction: no subcircuit $name in $path"
    }
    set start [lindex $found 0]
    if {![regexp -nocase -indices -start $start {\n\.ends\M} $text end]} {
        error "junction: subcircuit $name in $path has no .ends"
    }
    set first [expr {[regexp -all {\n} [string range $text 0 [expr {$start - 1}]]] + 1}]
    set body [string range $text $start [lindex $end 0]]

    set circuit [dict create name $name path $path ports {} parameters {} instances {} models {}]
    foreach entry [logical_lines $body $path $first] {
        set where [place $path [lindex $entry 1] 0]
        set head [lindex [regexp -inline {^\S+} [lindex $entry 0]] 0]
        switch -glob -- $head {
            .subckt {
                if {[dict get $circuit ports] ne {}} {
                    error "junction: a second .subckt inside $name at $where"
                }
                lassign [split_line $entry $path] words pairs
                dict set circuit ports [lrange $words 2 end]
                dict set circuit parameters $pairs
            }
            .param {
                lassign [split_line $entry $path] words pairs
                if {[llength $words] != 1} {
                    error "junction: cannot read '[lindex $entry 0]' at $where"
                }
                set parameters [dict get $circuit parameters]
                dict for {key pair} $pairs {
                    if {[dict exists $parameters $key]} {
                        error "junction: $key is given twice in $name, at [lindex $pair 1]"
                    }
                    dict set parameters $key $pair
                }
                dict set circuit parameters $parameters
            }
            .model {
                # Cards are kept as text and read only when asked for
                set words [regexp -all -inline {\S+} [lindex $entry 0]]
                if {[llength $words] < 3} {
                    error "junction: cannot read '[lindex $entry 0]' at $where"
                }
                dict set circuit models [lindex $words 1] $entry
            }
            .ends {
            }
            .* {
                error "junction: unexpected '$head' in $name at $where"
            }
            default {
                lassign [split_line $entry $path] words pairs
                dict lappend circuit instances [list $words $pairs $where]
            }
        }
    }
    return $circuit
}

# Type and parameters of a model card kept by subckt
proc ::hipla::junction::card {circuit model} {
    if {![dict exists $circuit models $model]} {
        error "junction: [dict get $circuit name] in [dict get $circuit path] has no model card $model"
    }
    set entry [dict get $circuit models $model]
    lassign $entry text marks

    # Accept the bracketed form .model name type (pairs) as well
    if {[regexp {^(\.model\s+\S+\s+\S+\s*)\((.*)\)\s*$} $text -> head inside]} {
        set entry [list "$head $inside " $marks]
    }
    lassign [split_line $entry [dict get $circuit path]] words pairs
    if {[llength $words] != 3} {
        error "junction: cannot read the card $model at [place [dict get $circuit path] $marks 0]"
    }
    return [list [lindex $words 2] $pairs]
}

# Scope of a subcircuit for a corner, its parameters set by overrides
proc ::hipla::junction::scope {circuit globals {overrides {}}} {
    set local [dict get $circuit parameters]
    dict for {name value} $overrides {
        if {![dict exists $local $name]} {
            error "junction: [dict get $circuit name] has no parameter $name"
        }
        dict set local $name [list $value "the instance"]
    }
    return [list $local $globals]
}

# Value of one parameter of a kit subcircuit at a corner
proc ::hipla::junction::subckt_value {kit corner key subckt name {overrides {}} {files {}}} {
    set paths [corner_files $kit $corner $files]
    set circuit [subckt [dict get $paths $key] $subckt]
    set scope [scope $circuit [globals $kit $corner $files] $overrides]
    if {![dict exists [lindex $scope 0] $name]} {
        error "junction: $subckt has no parameter $name"
    }
    lassign [dict get [lindex $scope 0] $name] value where
    return [evaluate [expression $scope $value $where $name]]
}

# Junction parameters

# Kit name of a diode given by its short name or in full
proc ::hipla::junction::diode_name {diode} {
    variable diodes
    if {[dict exists $diodes $diode]} {
        return [dict get $diodes $diode]
    }
    return $diode
}

# Parameters of a diode's model card, evaluated for the corner's process with
# the Monte Carlo terms off
proc ::hipla::junction::parameters {kit corner diode {files {}}} {
    variable required
    set name [diode_name $diode]
    set paths [corner_files $kit $corner $files]
    set path [dict get $paths diodes]
    set circuit [subckt $path $name]

    # Find the one junction in the subcircuit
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
    lassign [card $circuit $model] type card
    if {$type ne "d"} {
        error "junction: $model in $name of $path is a $type card, not a diode"
    }

    set scope [scope $circuit [globals $kit $corner $files]]
    set values {}
    dict for {key pair} $card {
        lassign $pair value location
        dict set values $key [evaluate [expression $scope $value $location $key]]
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

# One parameter of a junction, or its default
proc ::hipla::junction::given {junction key default} {
    set values [dict get $junction parameters]
    if {[dict exists $values $key]} {
        return [dict get $values $key]
    }
    return $default
}

# Refuse a geometry, bias or temperature that is not a physical point
proc ::hipla::junction::check_point {area perim bias temp} {
    variable kelvin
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

# Temperature-adjusted junction terms, following ngspice's diode model
proc ::hipla::junction::adjusted {junction temp} {
    variable boltzmann
    variable charge
    variable reference
    variable kelvin
    set name [dict get $junction name]

    # Refuse model features the formulas below leave out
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

    set t [expr {$temp + $kelvin}]
    set nominal [given $junction tnom [given $junction tref 27.0]]
    set tnom [expr {$nominal + $kelvin}]
    set vt [expr {$boltzmann * $t / $charge}]
    set n [given $junction n 1.0]
    set ns [given $junction ns 1.0]
    set eg [given $junction eg 1.11]
    set xti [given $junction xti 3.0]

    # Junction potential and capacitance, linear in temperature from 27 C (tlevc = 1)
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

    # Saturation currents per um2 and per um, scaled from the model's own temperature
    set ratio [expr {$t / $tnom}]
    set js [expr {[given $junction js 1e-14] * exp(($ratio - 1) * $eg / ($n * $vt)
        + $xti / $n * log($ratio))}]
    set jsw [expr {[given $junction jsw 0] * exp(($ratio - 1) * $eg / ($ns * $vt)
        + $xti / $ns * log($ratio))}]

    return [dict create t $t vt $vt n $n ns $ns mj $mj pb $pb php $php cj $cj cjsw $cjsw \
        mjsw [given $junction mjsw 0.33] js $js jsw $jsw]
}

# Depletion capacitance in F at a reverse bias in V and a temperature in C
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

# Reverse (dark) current in A at a reverse bias in V and a temperature in C, without gmin
proc ::hipla::junction::current {junction area perim bias temp} {
    variable epsmin
    check_point $area $perim $bias $temp
    set terms [adjusted $junction $temp]
    set name [dict get $junction name]
    set vd [expr {-double($bias)}]
    dict with terms {}
    set bottom [expr {$js * $area}]
    set side [expr {$jsw * $perim}]

    # Refuse a bias near breakdown, where ngspice changes to another branch
    set limit [bias_limit $junction $area $perim $temp]
    if {$bias > $limit} {
        error "junction: $bias V is past [format %.3f $limit] V, too close to the breakdown of $name"
    }

    # Merge the sidewall into the bottom characteristic unless it has its own ns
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

    # Reverse knee, when the card gives one
    set ikr [given $junction ikr 0]
    if {$ikr >= $epsmin && $vd < -3 * $vte && $total < -1e-18} {
        set knee [expr {$ikr * $area}]
        set total [expr {$total / (1 + sqrt($total / -$knee))}]
    }
    return [expr {0.0 - $total}]
}

# Greatest reverse bias in V that stays ten thermal voltages clear of the
# breakdown branch, which starts a little short of bv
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

# Diode current of one saturation current at a junction voltage, as ngspice's dioload
proc ::hipla::junction::branch {saturation vd vte} {
    if {$vd >= -3 * $vte} {
        return [expr {$saturation * (exp($vd / $vte) - 1)}]
    }
    set argument [expr {(3 * $vte / ($vd * exp(1))) ** 3}]
    return [expr {-$saturation * (1 + $argument)}]
}

# Simulated junction

# Capacitance and reverse current of one diode alone, from an ngspice AC and
# DC run at a reverse bias in V and a temperature in C
# The pocket junction is read through pocket_model, because the kit's own
# subcircuit leaves a residual current on a floating node.
proc ::hipla::junction::measure {folder kit corner diode area perim bias temp} {
    variable pocket_subckt
    variable gmin
    check_point $area $perim $bias $temp
    set name [diode_name $diode]
    set frequency 1e3
    dict set corner temp $temp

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

    set figures [::hipla::spice::run $folder [join $lines \n]\n {current capacitance}]
    return [dict create current [dict get $figures current] \
        capacitance [dict get $figures capacitance] gmin $gmin]
}

package provide hipla::junction 0.1
