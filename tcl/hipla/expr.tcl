# Kit SPICE expressions

package require hipla::kit

namespace eval ::hipla::expr {
    # Map kit functions to Tcl
    variable functions {
        sqrt sqrt exp exp log log ln log abs abs max max min min pow pow tanh tanh
    }
}

# Raise a reader error
# Messages keep the junction: prefix they had before the reader became a
# module of its own, because the callers' tests match it.
proc ::hipla::expr::fail {message} {
    return -code error "junction: $message"
}

# Read a kit file
proc ::hipla::expr::slurp {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Read lines

# Join lower-case logical lines
# Each entry is {text marks}, where marks pairs character offsets with
# physical line numbers.
proc ::hipla::expr::logical_lines {text path {first 1}} {
    set lines {}
    set number [expr {$first - 1}]
    foreach raw [split $text \n] {
        incr number
        set line [string trim [string tolower $raw]]
        regsub {\s*;.*$} $line {} line
        if {$line eq {} || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                fail "continuation with no line before it at $path:$number"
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

# Place an offset
proc ::hipla::expr::place {path marks offset} {
    set line [lindex $marks 1]
    foreach {start number} $marks {
        if {$start > $offset} break
        set line $number
    }
    return $path:$line
}

# Split words and pairs
# Each pair maps a name to {value place}, and a value runs up to the next
# top-level name =.
proc ::hipla::expr::split_line {entry path} {
    lassign $entry text marks
    set where [place $path $marks 0]

    # Record the bracket depths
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
            fail "unbalanced brackets in '$text' at [place $path $marks $offset]"
        }
        incr offset
    }
    if {$depth != 0 || $quoted} {
        fail "unbalanced brackets in '$text' at [place $path $marks $opened]"
    }

    # Find top-level assignments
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
            fail "$name has no value at $location"
        }
        if {[dict exists $pairs $name]} {
            fail "$name is given twice at $location"
        }
        if {[string index $value 0] eq "'" && [string index $value end] eq "'"} {
            set value ([string range $value 1 end-1])
        }

        # Name every line a value spans
        # A stray word on a continuation line is then reported where it is.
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

# Parse expressions

# Split an expression into tokens
proc ::hipla::expr::tokens {text where} {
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
                    fail "cannot read the number '$match' in '$text' at $where"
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
            fail "cannot read '$rest' in '$text' at $where"
        }
        set rest [string trimleft [string range $rest [string length $match] end]]
    }
    return $tokens
}

# Parse an expression into Tcl
# Names become <name> and each random draw a unit normal <#k>, both filled in
# later by substitute, so that a parameter's draw is shared by every use.
proc ::hipla::expr::parse {text where} {
    variable parser
    set parser(tokens) [tokens $text $where]
    set parser(position) 0
    set parser(draws) 0
    set parser(text) $text
    set parser(where) $where
    if {[llength $parser(tokens)] == 0} {
        fail "empty expression at $where"
    }
    set result [parse_sum]
    if {$parser(position) < [llength $parser(tokens)]} {
        parse_fail
    }
    return $result
}

proc ::hipla::expr::parse_fail {} {
    variable parser
    fail "cannot read '$parser(text)' at $parser(where)"
}

proc ::hipla::expr::parse_peek {} {
    variable parser
    return [lrange $parser(tokens) $parser(position) [expr {$parser(position) + 1}]]
}

proc ::hipla::expr::parse_take {} {
    variable parser
    set token [parse_peek]
    if {$token eq {}} parse_fail
    incr parser(position) 2
    return $token
}

proc ::hipla::expr::parse_sum {} {
    set result [parse_product]
    while {[parse_peek] in {{operator +} {operator -}}} {
        set operator [lindex [parse_take] 1]
        set result "($result $operator [parse_product])"
    }
    return $result
}

proc ::hipla::expr::parse_product {} {
    set result [parse_unary]
    while {[parse_peek] in {{operator *} {operator /}}} {
        set operator [lindex [parse_take] 1]
        set result "($result $operator [parse_unary])"
    }
    return $result
}

proc ::hipla::expr::parse_unary {} {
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

proc ::hipla::expr::parse_primary {} {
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

    # Mark node voltages and currents
    if {$value in {v i}} {
        while {[set token [parse_take]] ne {operator )}} {
            if {[lindex $token 0] ne "name"} parse_fail
            if {[parse_peek] eq {operator ,}} parse_take
        }
        return <!$value>
    }

    # Read a call's arguments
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
            fail "$value takes $need arguments in '$parser(text)' at $parser(where)"
        }
        return "($nominal + $term * $draw)"
    }
    if {![dict exists $functions $value]} {
        fail "unknown function $value in '$parser(text)' at $parser(where)"
    }
    set need [expr {$value in {max min pow} ? 2 : 1}]
    if {$count != $need} {
        fail "$value takes $need arguments in '$parser(text)' at $parser(where)"
    }
    return "[dict get $functions $value]([join $arguments {, }])"
}

# Fill in names
# A scope is a list of layers, each a dict of name to {value place}, searched
# outwards from the given layer. The owner names the draws.
proc ::hipla::expr::substitute {scope index template owner cacheName trail} {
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
            fail "no parameter $name, which [lindex $trail end 1] needs"
        }
        if {![dict exists $cache $found:$name]} {
            if {[lsearch -exact -index 0 $trail $found:$name] >= 0} {
                fail "$name depends on itself"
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

# Expand a value
proc ::hipla::expr::expression {scope value where owner} {
    set cache {}
    set text [substitute $scope 0 [parse $value $where] $owner cache \
        [list [list $owner "$owner at $where"]]]
    if {[string first <! $text] >= 0} {
        fail "$owner at $where depends on a node voltage or current"
    }
    return $text
}

# Evaluate an expanded value
# Every draw is zero unless the draws dict gives it.
proc ::hipla::expr::evaluate {text {draws {}}} {
    foreach id [lsort -unique [regexp -all -inline {\$z\([^)]*\)} $text]] {
        set z([string range $id 3 end-1]) 0.0
    }
    dict for {id value} $draws {
        set z($id) $value
    }
    if {[catch {expr $text} value]} {
        fail "cannot evaluate $text ($value)"
    }
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        fail "$text evaluates to $value"
    }
    return [expr {double($value)}]
}

# List the draws
proc ::hipla::expr::draws {text} {
    return [lsort -unique [lmap id [regexp -all -inline {\$z\([^)]*\)} $text] {
        string range $id 3 end-1
    }]]
}

# Take nominal and sigma
# Each draw is stepped by one and by two, so a draw inside a curve is refused.
proc ::hipla::expr::spread {text} {
    set nominal [evaluate $text]
    set variance 0.0
    foreach id [draws $text] {
        set step [expr {[evaluate $text [list $id 1.0]] - $nominal}]
        set double [expr {[evaluate $text [list $id 2.0]] - $nominal}]
        if {abs($double - 2.0 * $step) > 1e-9 * max(abs($double), 1e-300)} {
            fail "$text is not linear in the draw $id"
        }
        set variance [expr {$variance + $step * $step}]
    }
    return [list $nominal [expr {sqrt($variance)}]]
}

# Read kit files

# Quote a name
proc ::hipla::expr::literal {name} {
    return [regsub -all {\W} $name {\\&}]
}

# List a corner's kit files
# Any entry can be replaced through files, a dict of the same keys.
proc ::hipla::expr::corner_files {kit corner {files {}}} {
    if {![dict exists $corner process]} {
        fail "the corner has no process"
    }
    set loaded [::hipla::kit::corner_files $kit $corner]
    set paths [dict create lib [file join [::hipla::kit::combined $kit] sky130.lib.spice]]
    foreach key {fet res cap global diodes fets resistors capacitors} {
        dict set paths $key [dict get $loaded $key]
    }
    dict for {key path} $files {
        if {![dict exists $paths $key]} {
            fail "no kit file is called $key"
        }
        dict set paths $key $path
    }
    return $paths
}

# Read a corner's global parameters
proc ::hipla::expr::globals {kit corner {files {}}} {
    set paths [corner_files $kit $corner $files]
    set process [dict get $corner process]
    set layer {}
    foreach key {lib fet res cap global} {
        set path [dict get $paths $key]
        set text [slurp $path]
        set first 1

        # Keep the process's section
        if {$key eq "lib"} {
            set pattern [format {(?n)^\.lib[ \t]+%s[ \t]*$} [literal $process]]
            if {![regexp -nocase -indices $pattern $text found]
                    || ![regexp -nocase -indices -start [lindex $found 1] {\n\.endl\M} $text end]} {
                fail "no library section $process in $path"
            }
            set first [expr {[regexp -all {\n} [string range $text 0 [lindex $found 1]]] + 2}]
            set text [string range $text [expr {[lindex $found 1] + 2}] [lindex $end 0]]
        }

        foreach entry [logical_lines $text $path $first] {
            lassign [split_line $entry $path] words pairs
            if {[lindex $words 0] ne ".param"} continue
            if {[llength $words] != 1} {
                fail "cannot read '[lindex $entry 0]' at [place $path [lindex $entry 1] 0]"
            }
            dict for {name pair} $pairs {
                if {[dict exists $layer $name]} {
                    fail "$name is given twice, at [lindex [dict get $layer $name] 1] and [lindex $pair 1]"
                }
                dict set layer $name $pair
            }
        }
    }
    return $layer
}

# Read one subcircuit
proc ::hipla::expr::subckt {path name} {
    set text [slurp $path]
    set pattern [format {(?:^|\n)(\.subckt\s+%s\s)} [literal $name]]
    if {![regexp -nocase -indices $pattern $text -> found]} {
        fail "no subcircuit $name in $path"
    }
    set start [lindex $found 0]
    if {![regexp -nocase -indices -start $start {\n\.ends\M} $text end]} {
        fail "subcircuit $name in $path has no .ends"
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
                    fail "a second .subckt inside $name at $where"
                }
                lassign [split_line $entry $path] words pairs
                dict set circuit ports [lrange $words 2 end]
                dict set circuit parameters $pairs
            }
            .param {
                lassign [split_line $entry $path] words pairs
                if {[llength $words] != 1} {
                    fail "cannot read '[lindex $entry 0]' at $where"
                }
                set parameters [dict get $circuit parameters]
                dict for {key pair} $pairs {
                    if {[dict exists $parameters $key]} {
                        fail "$key is given twice in $name, at [lindex $pair 1]"
                    }
                    dict set parameters $key $pair
                }
                dict set circuit parameters $parameters
            }
            .model {
                # Keep cards as text
                set words [regexp -all -inline {\S+} [lindex $entry 0]]
                if {[llength $words] < 3} {
                    fail "cannot read '[lindex $entry 0]' at $where"
                }
                dict set circuit models [lindex $words 1] $entry
            }
            .ends {
            }
            .* {
                fail "unexpected '$head' in $name at $where"
            }
            default {
                lassign [split_line $entry $path] words pairs
                dict lappend circuit instances [list $words $pairs $where]
            }
        }
    }
    return $circuit
}

# Read a kept model card
proc ::hipla::expr::card {circuit model} {
    if {![dict exists $circuit models $model]} {
        fail "[dict get $circuit name] in [dict get $circuit path] has no model card $model"
    }
    set entry [dict get $circuit models $model]
    lassign $entry text marks

    # Accept the bracketed form
    if {[regexp {^(\.model\s+\S+\s+\S+\s*)\((.*)\)\s*$} $text -> head inside]} {
        set entry [list "$head $inside " $marks]
    }
    lassign [split_line $entry [dict get $circuit path]] words pairs
    if {[llength $words] != 3} {
        fail "cannot read the card $model at [place [dict get $circuit path] $marks 0]"
    }
    return [list [lindex $words 2] $pairs]
}

# Build a subcircuit's scope
proc ::hipla::expr::scope {circuit globals {overrides {}}} {
    set local [dict get $circuit parameters]
    dict for {name value} $overrides {
        if {![dict exists $local $name]} {
            fail "[dict get $circuit name] has no parameter $name"
        }
        dict set local $name [list $value "the instance"]
    }
    return [list $local $globals]
}

# Evaluate one subcircuit parameter
proc ::hipla::expr::subckt_value {kit corner key subckt name {overrides {}} {files {}}} {
    set paths [corner_files $kit $corner $files]
    set circuit [subckt [dict get $paths $key] $subckt]
    set scope [scope $circuit [globals $kit $corner $files] $overrides]
    if {![dict exists [lindex $scope 0] $name]} {
        fail "$subckt has no parameter $name"
    }
    lassign [dict get [lindex $scope 0] $name] value where
    return [evaluate [expression $scope $value $where $name]]
}

package provide hipla::expr 0.1
