# Feedback passives from the kit

package require hipla::kit
package require hipla::expr
package require hipla::spice
package require hipla::constants

namespace eval ::hipla::passive {
    variable resistor_name sky130_fd_pr__res_xhigh_po
    variable capacitor_name sky130_fd_pr__cap_mim_m3_1

    # Name the reported corner terms
    variable resistor_terms {
        rs sw_sky130_fd_pr__res_xhigh_po_rs
        polycd sw_polycd
        head_res sw_poly_head_res
        fox sw_fox_poly_cap
        mismatch sw_mm_sky130_fd_pr__res_xhigh_po
        head_mismatch sw_mm_sky130_fd_pr__res_generic_po_head
    }
    variable capacitor_terms {
        ca sw_cap_mim_ca
        mismatch sw_mm_cmim
    }

    # Take ngspice's card defaults
    # A resistor card without tnom is read at the circuit's nominal 27 C.
    variable card_defaults {tc1 0.0 tc2 0.0 tnom 27.0}

    # Leave sizes free
    variable seeds {0:w {$width} 0:l {$length} 0:mult {$mult}}

    # Bound the size searches in um
    variable shortest 1e-9
    variable longest 1e9

    # Keep reads
    variable answers
}

# Check arguments

proc ::hipla::passive::check_number {label value} {
    if {![regexp $::hipla::spice::decimal $value]} {
        error "passive: the $label '$value' is not a number"
    }
}

proc ::hipla::passive::check_positive {label value unit} {
    check_number $label $value
    if {$value <= 0} {
        error [string trimright "passive: the $label must be positive, not $value $unit"]
    }
}

proc ::hipla::passive::check_temperature {temp} {
    namespace upvar ::hipla::constants kelvin kelvin
    check_number temperature $temp
    if {$temp <= -$kelvin} {
        error "passive: the temperature $temp C is not above absolute zero"
    }
}

proc ::hipla::passive::check_corner {corner} {
    if {[catch {dict size $corner}]} {
        error "passive: the corner '$corner' is not a dict"
    }
    if {![dict exists $corner process]} {
        error "passive: the corner has no process"
    }
    foreach key {res cap} {
        if {[dict exists $corner $key] && [dict get $corner $key] ni {high low nom}} {
            error "passive: the corner's $key is '[dict get $corner $key]', not high, low or nom"
        }
    }
}

proc ::hipla::passive::check_kind {value kind} {
    if {[catch {dict get $value kind} found] || $found ne $kind} {
        error "passive: the $kind argument is not a dict from ::hipla::passive::$kind"
    }
}

# Read options
proc ::hipla::passive::options {arguments defaults} {
    if {[llength $arguments] % 2} {
        error "passive: the option '[lindex $arguments end]' has no value"
    }
    set options $defaults
    foreach {name value} $arguments {
        if {![dict exists $defaults $name]} {
            error "passive: unknown option $name (known: [join [dict keys $defaults] {, }])"
        }
        dict set options $name $value
    }
    return $options
}

# Read the kit

# Run a kit read
# The expression reader opens its messages with junction:, so they are given
# this module's prefix instead.
proc ::hipla::passive::reading {script} {
    try {
        uplevel 1 $script
    } on error {message} {
        return -code error "passive: [regsub {^(junction|kit|spice|passive): } $message {}]"
    }
}

# List the files a read needs
proc ::hipla::passive::paths {kit corner files} {
    if {[catch {dict size $files}]} {
        error "passive: the files '$files' are not a dict"
    }
    return [reading {::hipla::expr::corner_files $kit $corner $files}]
}

# Read globals, mismatch on
# Nominal values are taken with every draw at zero, so the switch only opens
# the draws for the sigma.
proc ::hipla::passive::globals {kit corner files} {
    set globals [reading {::hipla::expr::globals $kit $corner [dict remove $files capacitors]}]
    if {![dict exists $globals mc_mm_switch]} {
        error "passive: the kit's library section for [dict get $corner process] sets no mc_mm_switch"
    }
    dict set globals mc_mm_switch [list 1 "the mismatch switch"]
    return $globals
}

proc ::hipla::passive::global_value {globals name} {
    if {![dict exists $globals $name]} {
        error "passive: the kit sets no $name"
    }
    lassign [dict get $globals $name] value where
    reading {
        ::hipla::expr::evaluate [::hipla::expr::expression [list $globals] $value $where $name]
    }
}

# Expand a value, sizes free
# The reader's cache is seeded, so that w, l and mult stay the Tcl variables
# width, length and mult and one expansion serves every size. Node voltages
# stay marked as <!v>.
proc ::hipla::passive::expand {scope value where owner seeds} {
    set cache $seeds
    reading {
        set template [::hipla::expr::parse $value $where]
        ::hipla::expr::substitute $scope 0 $template $owner cache \
            [list [list $owner "$owner at $where"]]
    }
}

# Evaluate at a size
# Every node voltage and current is put at zero, the zero-bias point.
proc ::hipla::passive::sized {template w l mult} {
    string map [list {$width} ($w) {$length} ($l) {$mult} ($mult) <!v> 0.0 <!i> 0.0] $template
}

proc ::hipla::passive::at_size {template w l mult what} {
    if {[catch {::hipla::expr::evaluate [sized $template $w $l $mult]} value]} {
        error "passive: the kit's $what cannot be evaluated at W $w um, L $l um ([reason $value])"
    }
    return $value
}

proc ::hipla::passive::spread_at_size {template w l mult what} {
    if {[catch {::hipla::expr::spread [sized $template $w $l $mult]} value]} {
        error "passive: the kit's $what cannot be evaluated at W $w um, L $l um ([reason $value])"
    }
    return $value
}

# Shorten a reader's message
# The reader quotes the whole expanded expression, which runs to a kilobyte.
proc ::hipla::passive::reason {message} {
    if {[regexp {evaluates to (\S+)$} $message -> value]} {
        return "it gives $value"
    }
    if {[regexp {is not linear} $message]} {
        return "it is not linear in a draw"
    }
    if {[regexp {\(([^()]*)\)$} $message -> reason]} {
        return $reason
    }
    return $message
}

# Read one resistor element
proc ::hipla::passive::resistor_element {circuit scope instance} {
    variable card_defaults
    variable seeds
    lassign $instance words pairs where
    if {[llength $words] != 4 || [dict keys $pairs] ne {r}} {
        error "passive: cannot read the resistor line at $where"
    }
    lassign $words name first second model
    lassign [dict get $pairs r] value location
    set template [expand $scope $value $location $name $seeds]

    # Take the card's coefficients
    lassign [reading {::hipla::expr::card $circuit $model}] type card
    if {$type ne "r"} {
        error "passive: the card $model of [dict get $circuit name] is a $type card, not a resistor"
    }
    set terms $card_defaults
    dict for {key pair} $card {
        if {![dict exists $card_defaults $key]} {
            error "passive: the card $model of [dict get $circuit name] at [lindex $pair 1] has $key, which is not covered"
        }
        lassign $pair text place
        dict set terms $key [reading {
            ::hipla::expr::evaluate [::hipla::expr::expression $scope $text $place $key]
        }]
    }

    # Mark a behavioural element
    # ngspice turns a resistor whose value reads a node voltage into a
    # behavioural source and drops its card's tc1 and tc2.
    set behavioural [regexp {<![vi]>} $template]
    return [dict merge [dict create name $name nodes [list $first $second] model $model \
        where $where template $template behavioural $behavioural] $terms]
}

# Read a subcircuit's one capacitor
proc ::hipla::passive::capacitor_line {circuit name path} {
    set elements [dict get $circuit instances]
    if {[llength $elements] != 1} {
        error "passive: $name in $path holds [llength $elements] elements, not one capacitor"
    }
    lassign [lindex $elements 0] words pairs where
    if {![string match c* [lindex $words 0]] || [llength $words] != 3 || [dict keys $pairs] ne {c}} {
        error "passive: cannot read the capacitor line at $where"
    }
    lassign [dict get $pairs c] value location
    return [list $value $location $where]
}

# Read the substrate capacitors
proc ::hipla::passive::substrate_template {path scope instances} {
    variable seeds
    set terms {}
    foreach instance $instances {
        lassign $instance words pairs where
        if {[llength $words] != 4} {
            error "passive: cannot read the subcircuit line at $where"
        }
        set subckt [lindex $words 3]
        set circuit [reading {::hipla::expr::subckt $path $subckt}]
        set inner [list [dict get $circuit parameters] [lindex $scope end]]

        set sizes {}
        set multiplier 1.0
        dict for {key pair} $pairs {
            lassign $pair value place
            switch -- $key {
                w - l {dict set sizes 0:$key [expand $scope $value $place $key $seeds]}
                m {set multiplier [expand $scope $value $place $key $seeds]}
                default {
                    error "passive: $key on the line at $where is not covered"
                }
            }
        }
        if {[dict size $sizes] != 2} {
            error "passive: the line at $where does not give both w and l"
        }

        lassign [capacitor_line $circuit $subckt $path] value location
        set capacitance [expand $inner $value $location c $sizes]
        lappend terms "($multiplier) * ($capacitance)"
    }
    if {[llength $terms] == 0} {
        error "passive: the resistor has no substrate capacitor"
    }
    return [join $terms " + "]
}

# Read a device kept by its files
# -files names kit files to read in place of the kit's own.
proc ::hipla::passive::kept {kind kit corner arguments keys} {
    set options [options $arguments {-files {}}]
    check_corner $corner
    set files [dict get $options -files]
    set paths [paths $kit $corner $files]
    lassign [::hipla::kit::passives $corner] res cap
    set read [lmap key $keys {dict get $paths $key}]
    ::hipla::kit::cached ::hipla::passive::answers \
        [list $kind $kit [dict get $corner process] $res $cap $files] $read \
        [list read_$kind $kit $corner $files $paths]
}

# Read the xhigh_po resistor
proc ::hipla::passive::resistor {kit corner args} {
    kept resistor $kit $corner $args {lib fet res cap global resistors capacitors}
}

proc ::hipla::passive::read_resistor {kit corner files paths} {
    variable resistor_name
    variable resistor_terms
    set path [dict get $paths resistors]
    set globals [globals $kit $corner $files]
    set circuit [reading {::hipla::expr::subckt $path $resistor_name}]
    set ports [dict get $circuit ports]
    set scope [list [dict get $circuit parameters] $globals]

    # Sort heads, body and capacitors
    set heads {}
    set bodies {}
    set substrates {}
    foreach instance [dict get $circuit instances] {
        lassign $instance words pairs where
        switch -glob -- [lindex $words 0] {
            r* {
                set element [resistor_element $circuit $scope $instance]
                set outer [lmap node [dict get $element nodes] {
                    if {$node ni $ports} continue
                    set node
                }]
                if {[llength $outer] == 0} {
                    lappend bodies $element
                } else {
                    lappend heads $element
                }
            }
            x* {
                lappend substrates $instance
            }
            default {
                error "passive: $resistor_name has the element [lindex $words 0] at $where, which is not covered"
            }
        }
    }
    if {[llength $bodies] != 1 || [llength $heads] != 2} {
        error "passive: $resistor_name in $path holds [llength $heads] heads and [llength $bodies] bodies, not two and one"
    }
    set body [lindex $bodies 0]

    # Refuse a split chain
    set inner {}
    foreach head $heads {
        lappend inner {*}[lmap node [dict get $head nodes] {
            if {$node in $ports} continue
            set node
        }]
    }
    if {[lsort $inner] ne [lsort [dict get $body nodes]]} {
        error "passive: the heads and body of $resistor_name in $path are not in series"
    }
    set head [lindex $heads 0]
    foreach key {template tc1 tc2 tnom} {
        if {[dict get $head $key] ne [dict get [lindex $heads 1] $key]} {
            error "passive: the two heads of $resistor_name in $path differ in $key"
        }
    }

    # Take the corner's terms
    # Note that the kit adds sw_polycd, which is in metres, to widths in um,
    # so the corner moves weff by about 1e-8 um. It is kept as the kit has it.
    lassign [::hipla::kit::passives $corner] res cap
    set result [dict create kind resistor name $resistor_name path $path \
        process [dict get $corner process] res $res cap $cap]
    dict for {key name} $resistor_terms {
        dict set result $key [global_value $globals $name]
    }
    foreach key {tc1 tc2 tnom} {
        dict set result $key [dict get $body $key]
        dict set result head_$key [dict get $head $key]
    }
    dict set result body $body
    dict set result heads $heads
    dict set result substrate [substrate_template [dict get $paths capacitors] $scope $substrates]
    return $result
}

# Read the MIM capacitor
proc ::hipla::passive::capacitor {kit corner args} {
    kept capacitor $kit $corner $args {lib fet res cap global capacitors}
}

proc ::hipla::passive::read_capacitor {kit corner files paths} {
    variable capacitor_name
    variable capacitor_terms
    variable seeds
    set path [dict get $paths capacitors]
    set globals [globals $kit $corner $files]
    set circuit [reading {::hipla::expr::subckt $path $capacitor_name}]
    set scope [list [dict get $circuit parameters] $globals]

    lassign [capacitor_line $circuit $capacitor_name $path] value location where
    set template [expand $scope $value $location c $seeds]
    if {[regexp {<![vi]>} $template]} {
        error "passive: the capacitor at $where depends on a node voltage"
    }

    # Read the edge growth
    # The kit's drawn-to-effective width at zero drawn width gives dw in um.
    set parameters [dict get $circuit parameters]
    if {![dict exists $parameters wc]} {
        error "passive: $capacitor_name in $path has no parameter wc"
    }
    lassign [dict get $parameters wc] text place
    set dw [at_size [expand $scope $text $place wc $seeds] 0.0 1.0 1.0 "wc of $capacitor_name"]

    lassign [::hipla::kit::passives $corner] res cap
    set result [dict create kind capacitor name $capacitor_name path $path \
        process [dict get $corner process] res $res cap $cap]
    dict for {key name} $capacitor_terms {
        dict set result $key [global_value $globals $name]
    }
    dict set result dw $dw
    dict set result template $template
    return $result
}

# Resistor figures

# List element values
proc ::hipla::passive::elements {resistor w l} {
    set values {}
    foreach element [list {*}[dict get $resistor heads] [dict get $resistor body]] {
        lappend values $element [at_size [dict get $element template] $w $l 1.0 \
            "value of [dict get $element name]"]
    }
    return $values
}

# Scale an element for temperature
proc ::hipla::passive::scale {element value temp coefficients} {
    if {!$coefficients && [dict get $element behavioural]} {
        return $value
    }
    set shift [expr {$temp - [dict get $element tnom]}]
    return [expr {$value * (1 + [dict get $element tc1] * $shift + [dict get $element tc2] * $shift ** 2)}]
}

proc ::hipla::passive::total {resistor w l temp coefficients} {
    set sum 0.0
    foreach {element value} [elements $resistor $w $l] {
        set sum [expr {$sum + [scale $element $value $temp $coefficients]}]
    }
    return $sum
}

proc ::hipla::passive::check_coefficients {value} {
    if {$value ni {0 1}} {
        error "passive: -tc must be 1 or 0, not '$value'"
    }
    return $value
}

# Find the resistance at zero bias
# -tc 0 keeps only the coefficients that ngspice applies.
proc ::hipla::passive::resistance {resistor w l temp args} {
    set options [options $args {-tc 1}]
    check_kind $resistor resistor
    check_positive W $w um
    check_positive L $l um
    check_temperature $temp
    set coefficients [check_coefficients [dict get $options -tc]]

    # Refuse sizes past the formula
    foreach {element value} [elements $resistor $w $l] {
        set name [dict get $element name]
        if {$value <= 0} {
            error "passive: W $w um and L $l um give the element $name [format %.4g $value] Ohm, outside the kit's formula"
        }
        if {[scale $element $value $temp $coefficients] <= 0} {
            error "passive: the card [dict get $element model] of $name gives no positive resistance at $temp C"
        }
    }
    return [total $resistor $w $l $temp $coefficients]
}

# Find a size for a target
# The value must rise with the size.
proc ::hipla::passive::solve {command target size subject} {
    variable shortest
    variable longest
    set high 1.0
    while {[{*}$command $high] < $target} {
        if {$high >= $longest} {
            error "passive: no $size up to $longest um gives $subject"
        }
        set high [expr {min(2 * $high, $longest)}]
    }

    # Halve down to a low bound
    # A size where the kit's formula cannot be evaluated has no answer either.
    set low $high
    while 1 {
        if {$low <= $shortest} {
            error "passive: no $size down to $shortest um gives $subject"
        }
        set low [expr {max($low / 2, $shortest)}]
        if {[catch {{*}$command $low} value]} {
            error "passive: no positive $size gives $subject"
        }
        if {$value < $target} break
    }

    for {set step 0} {$step < 200 && $high - $low > 1e-13 * $high} {incr step} {
        set middle [expr {($low + $high) / 2}]
        if {[{*}$command $middle] < $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2}]
}

# Find a resistor's length
proc ::hipla::passive::length {resistor w target temp args} {
    set options [options $args {-tc 1}]
    check_kind $resistor resistor
    check_positive W $w um
    check_positive target $target Ohm
    check_temperature $temp
    set coefficients [check_coefficients [dict get $options -tc]]
    set length [solve [list apply {{resistor w temp coefficients l} {
        ::hipla::passive::total $resistor $w $l $temp $coefficients
    }} $resistor $w $temp $coefficients] $target length "$target Ohm at W $w um and $temp C"]

    # Check the answer's elements
    resistance $resistor $w $length $temp -tc $coefficients
    return $length
}

# Sum both ends' substrate capacitance
proc ::hipla::passive::substrate {resistor w l} {
    check_kind $resistor resistor
    check_positive W $w um
    check_positive L $l um
    set value [at_size [dict get $resistor substrate] $w $l 1.0 "substrate capacitance"]
    if {$value <= 0} {
        error "passive: W $w um and L $l um give a substrate capacitance of $value F, outside the kit's formula"
    }
    return $value
}

# Find the body's relative sigma
proc ::hipla::passive::resistor_sigma {resistor w l {mult 1}} {
    check_kind $resistor resistor
    check_positive W $w um
    check_positive L $l um
    check_positive multiplier $mult {}
    lassign [spread_at_size [dict get $resistor body template] $w $l $mult \
        "value of [dict get $resistor body name]"] nominal sigma
    if {$nominal <= 0} {
        error "passive: W $w um and L $l um give a body of [format %.4g $nominal] Ohm, outside the kit's formula"
    }
    return [expr {$sigma / $nominal}]
}

# Capacitor figures

# Find the capacitance in F
proc ::hipla::passive::capacitance {capacitor w l} {
    check_kind $capacitor capacitor
    check_positive W $w um
    check_positive L $l um
    set value [at_size [dict get $capacitor template] $w $l 1.0 "capacitance"]
    if {$value <= 0} {
        error "passive: W $w um and L $l um give [format %.4g $value] F, outside the kit's formula"
    }
    return $value
}

# Find a capacitor's side
proc ::hipla::passive::side {capacitor target} {
    check_kind $capacitor capacitor
    check_positive target $target F
    set side [solve [list apply {{capacitor s} {
        ::hipla::passive::at_size [dict get $capacitor template] $s $s 1.0 capacitance
    }} $capacitor] $target side "$target F"]
    capacitance $capacitor $side $side
    return $side
}

# Find the relative sigma
proc ::hipla::passive::capacitor_sigma {capacitor w l {mult 1}} {
    check_kind $capacitor capacitor
    check_positive W $w um
    check_positive L $l um
    check_positive multiplier $mult {}
    lassign [spread_at_size [dict get $capacitor template] $w $l $mult capacitance] nominal sigma
    if {$nominal <= 0} {
        error "passive: W $w um and L $l um give [format %.4g $nominal] F, outside the kit's formula"
    }
    return [expr {$sigma / $nominal}]
}

package provide hipla::passive 0.1
