# Log pixel model

package require hipla::spec
package require hipla::kit
package require hipla::gmid
package require hipla::junction
package require hipla::mismatch
package require hipla::pocket
package require hipla::constants

namespace eval ::hipla::pixel {
    variable device nfet_01v8
    variable column_load 10e-12
    variable pixels 8
    variable dummies 2

    # Match the dc bench's sweep
    variable grid_start 500e-12
    variable grid_points 21
    variable grid_step 0.1

    # Bisect to under 1 nV
    variable halvings 32

    # Match the settle bench
    variable settle_dim 500e-12
    variable settle_bright 50e-9
    variable settle_band 2e-3

    # Pitch a 20 um diode
    variable pitch_x 36.0
    variable pitch_y 40.0

    # Map roles to parameter keys
    variable roles {load load follower follower select select keeper keeper master mirror slave mirror}

    variable slack 1e-9

    # Keep the newest token's points
    variable token {}
    variable tokens 0
    variable points
}

# Read numbers

# Read a SPICE number
proc ::hipla::pixel::number {text} {
    set scales {meg 1e6 t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set pattern {^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d{1,3})?)([a-zA-Z]*)$}
    if {![regexp $pattern [string trim $text] -> mantissa suffix]} {
        error "pixel: '$text' is not a number"
    }
    set scale 1.0
    if {$suffix ne {}} {
        set suffix [string tolower $suffix]
        if {![dict exists $scales $suffix]} {
            error "pixel: '$text' has the unknown scale '$suffix'"
        }
        set scale [dict get $scales $suffix]
    }
    set value [expr {double($mantissa) * $scale}]
    if {[regexp -nocase {nan|inf} $value]} {
        error "pixel: '$text' is not a finite number"
    }
    return $value
}

# Pick the first least value
proc ::hipla::pixel::least {values} {
    if {[llength $values] == 0} {
        error "pixel: no values to take the least of"
    }
    set index 0
    set best [lindex $values 0]
    for {set k 1} {$k < [llength $values]} {incr k} {
        if {[lindex $values $k] < $best} {
            set best [lindex $values $k]
            set index $k
        }
    }
    return [list $best $index]
}

proc ::hipla::pixel::greatest {values} {
    lassign [least [lmap value $values {expr {-$value}}]] best index
    return [list [expr {-$best}] $index]
}

# Bisect a decreasing function
# The function is a command prefix that takes the variable.
proc ::hipla::pixel::bisect {function low high what} {
    variable halvings
    set at_low [{*}$function $low]
    set at_high [{*}$function $high]
    if {$at_low < 0 || $at_high > 0} {
        error "pixel: no $what between [format %.4g $low] and [format %.4g $high] V\
            (the balance is [format %.3g $at_low] and [format %.3g $at_high])"
    }
    for {set k 0} {$k < $halvings} {incr k} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[{*}$function $middle] > 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# Set up the model

# Build the model
# Options: -tables FOLDER of gm/ID tables, -kit PATH, -wiring DICT of pd,
# pd_follower and col capacitance in F (see wiring).
proc ::hipla::pixel::model {params corner args} {
    variable device
    namespace upvar ::hipla::constants k_over_q k_over_q kelvin kelvin
    set options [dict merge [dict create -tables {} -kit {} -wiring {pd 0.0 pd_follower 0.0 col 0.0}] $args]
    if {[dict size $options] != 3} {
        error "pixel: unknown option in '$args'"
    }
    foreach key {name process vdd temp} {
        if {![dict exists $corner $key]} {
            error "pixel: the corner has no $key"
        }
    }
    foreach key {pd pd_follower col} {
        set value [dict get $options -wiring $key]
        if {![string is double -strict $value] || $value < 0} {
            error "pixel: the wiring capacitance $key '$value' is not a capacitance"
        }
    }
    set kit [dict get $options -kit]
    if {$kit eq {}} {
        set kit [::hipla::kit::root]
    }

    # Load the corner's tables
    set name [dict get $corner name]
    set tables [::hipla::gmid::load $device $name [dict get $options -tables] [::hipla::gmid::sizes $params]]
    set first [lindex [dict values [dict get $tables tables]] 0]
    if {abs([dict get $first temp] - [dict get $corner temp]) > 1e-6} {
        error "pixel: the tables of $name are at [dict get $first temp] C and the corner at\
            [dict get $corner temp] C"
    }

    # Size the photodiode and pocket
    set diode [dict get $params photodiode]
    set width [dict get $diode width]
    set height [dict get $diode height]
    set pocket [::hipla::pocket::junction $params]

    set temp [dict get $corner temp]
    set model [dict create params $params corner $corner vdd [dict get $corner vdd] temp $temp \
        ut [expr {$k_over_q * ($temp + $kelvin)}] kit $kit tables $tables \
        axes [dict get $first axes] \
        photodiode [::hipla::junction::parameters $kit $corner pw2nd] \
        diode_area [expr {$width * $height}] diode_perim [expr {2.0 * ($width + $height)}] \
        pocket [::hipla::junction::parameters $kit $corner pw2dn] \
        pocket_area [dict get $pocket area] pocket_perim [dict get $pocket perim] \
        pocket_share [expr {[dict get $pocket area] / ($width * $height)}] \
        wiring [dict get $options -wiring]]

    # Solve the mirror gate once
    dict set model gate [bias_gate $model]
    return $model
}

# Sum the wiring capacitance
# Capacitors from pixel 3's PD to the follower's source or to COL are kept
# apart, because the follower bootstraps them. A netlist without capacitors
# (the schematic) gives zeros.
proc ::hipla::pixel::wiring {path {pixel 3}} {
    if {![file isfile $path] || ![file readable $path]} {
        error "pixel: cannot read the netlist $path"
    }
    set text [string tolower [::hipla::spice::slurp $path]]
    if {![regexp -indices {(?:^|\n)\.subckt\s+column8\s} $text start]
            || ![regexp -indices -start [lindex $start 1] {\n\.ends\M} $text end]} {
        error "pixel: $path has no column8 subcircuit"
    }
    set body [string range $text [lindex $start 1] [lindex $end 0]]
    set pd pd$pixel
    set source x${pixel}_s
    set result [dict create pd 0.0 pd_follower 0.0 col 0.0 capacitors 0]
    foreach line [split $body \n] {
        set line [string trim $line]
        if {![string match c* $line]} continue
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] < 4} {
            error "pixel: cannot read the capacitor '$line' in column8 of $path"
        }
        lassign $words name first second value
        if {[catch {number $value} farads] || $farads < 0} {
            error "pixel: the capacitor $name in column8 of $path has the value '$value'"
        }
        set nets [lmap node [list $first $second] {regsub {__.*$} $node {}}]
        dict incr result capacitors
        lassign $nets one other
        if {$one eq $other} continue

        # Split the photodiode's share
        foreach here [list $one $other] there [list $other $one] {
            if {$here ne $pd} continue
            if {$there in [list $source col]} {
                dict set result pd_follower [expr {[dict get $result pd_follower] + $farads}]
            } else {
                dict set result pd [expr {[dict get $result pd] + $farads}]
            }
        }

        # Add the quiet column share
        if {"col" in $nets && $source ni $nets && $pd ni $nets} {
            dict set result col [expr {[dict get $result col] + $farads}]
        }
    }
    return $result
}

# Read devices

# Size a role
proc ::hipla::pixel::size {model role} {
    variable roles
    if {![dict exists $roles $role]} {
        error "pixel: no device role '$role'"
    }
    set size [dict get $model params [dict get $roles $role]]
    return [list [dict get $size w] [dict get $size l]]
}

# Read a size's point
proc ::hipla::pixel::sized_point {model width length vgs vds vsb {only {}}} {
    variable device
    set tables [dict get $model tables]
    return [::hipla::gmid::point $tables $device [dict get $tables corner] $width $length $vgs $vds $vsb $only]
}

# Find the body axis's end
proc ::hipla::pixel::body_reach {model} {
    set bodies [lindex [dict get $model axes] 2]
    return [lindex $bodies end]
}

# Interpolate on a body parabola
# The tables' body axis is coarse (0.3 V), and a straight line between two
# nodes misses the body effect's curvature.
proc ::hipla::pixel::body_point {model width length vgs vds vsb {only {}}} {
    variable slack
    set bodies [lindex [dict get $model axes] 2]
    set count [llength $bodies]
    set last [lindex $bodies end]
    set reach [body_reach $model]
    if {$vsb < [lindex $bodies 0] - $slack || $vsb > $reach + $slack} {
        error "pixel: V_SB [format %.4f $vsb] V is outside the tables' body axis\
            ([lindex $bodies 0] to $last V)"
    }
    foreach node $bodies {
        if {abs($vsb - $node) <= $slack} {
            return [sized_point $model $width $length $vgs $vds $node $only]
        }
    }
    if {$count < 3} {
        return [sized_point $model $width $length $vgs $vds $vsb $only]
    }

    # Pick the three nearest nodes
    set index 0
    while {$index < $count - 1 && [lindex $bodies $index+1] <= $vsb} {
        incr index
    }
    set start [expr {$index - 1}]
    if {$index + 2 < $count && ($index == 0
            || [lindex $bodies $index+2] - $vsb < $vsb - [lindex $bodies $index-1])} {
        set start $index
    }
    set start [expr {max(0, min($count - 3, $start))}]
    set nodes [lrange $bodies $start $start+2]

    set points [lmap node $nodes {sized_point $model $width $length $vgs $vds $node $only}]
    set weights {}
    foreach node $nodes {
        set weight 1.0
        foreach other $nodes {
            if {$other != $node} {
                set weight [expr {$weight * ($vsb - $other) / ($node - $other)}]
            }
        }
        lappend weights $weight
    }
    set result {}
    foreach quantity [dict keys [lindex $points 0]] {
        set values [lmap point $points {dict get $point $quantity}]
        set positive [expr {$quantity ne "vth"}]
        foreach value $values {
            if {$value <= 0} {
                set positive 0
            }
        }
        set sum 0.0
        foreach value $values weight $weights {
            set sum [expr {$sum + $weight * ($positive ? log($value) : $value)}]
        }
        dict set result $quantity [expr {$positive ? exp($sum) : $sum}]
    }
    if {[dict exists $result gm] && [dict exists $result id]} {
        dict set result gmid [expr {[dict get $result gm] / [dict get $result id]}]
    }
    return $result
}

# Read a role's point
# Below the first drain node the current is taken as aV + bV^2 through the
# origin with the current and g_ds of that node, which fits a device in triode.
# A model with a threshold shift for the role (key shift, a dict of role and
# volts) reads the tables at V_GS less the shift. The shifted V_GS is held on
# the tables' gate axis, which only the end points of a bisection reach.
proc ::hipla::pixel::device {model role vgs vds vsb {only {}}} {
    variable slack
    lassign [size $model $role] width length
    if {[dict exists $model shift $role]} {
        set gates [lindex [dict get $model axes] 0]
        set vgs [expr {min([lindex $gates end], max([lindex $gates 0], $vgs - [dict get $model shift $role]))}]
    }
    if {$only ne {} && "id" ni $only} {
        error "pixel: a device read needs its current, not only '$only'"
    }
    set first [lindex [dict get $model axes] 1 0]
    if {$vds >= $first - $slack} {
        return [body_point $model $width $length $vgs $vds $vsb $only]
    }
    if {$vds < 0} {
        error "pixel: V_DS [format %.4f $vds] V of the $role is negative"
    }
    if {$only ne {} && "gds" ni $only} {
        lappend only gds
    }
    set edge [body_point $model $width $length $vgs $first $vsb $only]
    set current [dict get $edge id]
    set conductance [dict get $edge gds]
    set quadratic [expr {($conductance - $current / $first) / $first}]
    set linear [expr {2.0 * $current / $first - $conductance}]
    dict set edge id [expr {$linear * $vds + $quadratic * $vds * $vds}]
    dict set edge gds [expr {$linear + 2.0 * $quadratic * $vds}]
    foreach quantity {gm gmb} {
        if {[dict exists $edge $quantity]} {
            dict set edge $quantity [expr {[dict get $edge $quantity] * $vds / $first}]
        }
    }
    if {[dict exists $edge gm] && [dict get $edge id] > 0} {
        dict set edge gmid [expr {[dict get $edge gm] / [dict get $edge id]}]
    }
    return $edge
}

# Read the drain current alone
proc ::hipla::pixel::current {model role vgs vds vsb} {
    return [dict get [device $model $role $vgs $vds $vsb {id gds}] id]
}

# Solve operating points

# Find the dark currents
proc ::hipla::pixel::dark {model bias} {
    return [::hipla::junction::current [dict get $model photodiode] [dict get $model diode_area] \
        [dict get $model diode_perim] [expr {max(0.0, $bias)}] [dict get $model temp]]
}

proc ::hipla::pixel::pocket_leak {model bias} {
    return [::hipla::junction::current [dict get $model pocket] [dict get $model pocket_area] \
        [dict get $model pocket_perim] [expr {max(0.0, $bias)}] [dict get $model temp]]
}

proc ::hipla::pixel::load_balance {model iph vpd} {
    set vdd [dict get $model vdd]
    set load [current $model load [expr {$vdd - $vpd}] [expr {$vdd - $vpd}] $vpd]
    return [expr {$load - $iph - [dark $model $vpd]}]
}

# Solve the photodiode voltage
# The load's gate is on VLOAD at VDD, so V_GS and V_DS are both VDD - V_PD.
proc ::hipla::pixel::photodiode {model iph} {
    set vdd [dict get $model vdd]
    lassign [dict get $model axes] gates drains bodies
    set low [expr {max([lindex $bodies 0], $vdd - [lindex $gates end])}]
    set high [expr {min($vdd - [lindex $drains 0], [body_reach $model], $vdd - [lindex $gates 0])}]
    if {$iph <= 0} {
        error "pixel: the photocurrent must be positive, not $iph A"
    }
    if {$low >= $high} {
        error "pixel: the tables leave no range for V_PD at VDD $vdd V"
    }
    set balance [list load_balance $model $iph]
    if {[{*}$balance $low] < 0 || [{*}$balance $high] > 0} {
        error "pixel: a photocurrent of [format %.4g $iph] A puts V_PD outside the tables\
            ([format %.3f $low] to [format %.3f $high] V at VDD $vdd V)"
    }
    return [bisect $balance $low $high "V_PD for [format %.4g $iph] A"]
}

# Solve the mirror gate
proc ::hipla::pixel::bias_gate {model} {
    set ibias [dict get $model params ibias]
    set gates [lindex [dict get $model axes] 0]
    set low [expr {max([lindex $gates 0], [lindex [dict get $model axes] 1 0])}]
    return [bisect [list master_balance $model $ibias] $low [lindex $gates end] "the mirror's gate"]
}

proc ::hipla::pixel::master_balance {model ibias vgs} {
    return [expr {$ibias - [current $model master $vgs $vgs 0.0]}]
}

# Balance the follower's source
proc ::hipla::pixel::follower_balance {model vpd column gate iph vs} {
    set vdd [dict get $model vdd]
    set follower [current $model follower [expr {$vpd - $vs}] [expr {$vdd - $vs}] 0.0]
    set keeper [current $model keeper $gate $vs 0.0]
    set pocket [expr {[dict get $model pocket_share] * $iph + [pocket_leak $model [expr {$vdd - $vs}]]}]
    return [expr {$follower + $pocket - $keeper - $column}]
}

# Solve the follower source
proc ::hipla::pixel::follower_source {model vpd column gate iph} {
    set vdd [dict get $model vdd]
    set gates [lindex [dict get $model axes] 0]
    set drains [lindex [dict get $model axes] 1]
    set low [expr {max(0.0, $vpd - [lindex $gates end], $vdd - [lindex $drains end])}]
    set high [expr {min($vpd - [lindex $gates 0], $vdd - [lindex $drains 0])}]
    return [bisect [list follower_balance $model $vpd $column $gate $iph] $low $high \
        "follower source at V_PD [format %.4f $vpd] V"]
}

proc ::hipla::pixel::select_balance {model vs column vcol} {
    set vdd [dict get $model vdd]
    return [expr {$column - [current $model select [expr {$vdd - $vcol}] [expr {$vs - $vcol}] $vcol]}]
}

# Solve the column voltage
# The switch's gate is at VDD, so the column may not fall so far that its
# V_GS leaves the tables (1.98 V at ff_cold against a 1.8 V axis).
proc ::hipla::pixel::column_voltage {model vs column} {
    set floor [expr {max(0.0, [dict get $model vdd] - [lindex [dict get $model axes] 0 end])}]
    return [bisect [list select_balance $model $vs $column] $vs $floor \
        "column voltage below V_S [format %.4f $vs] V"]
}

# Give a fresh token
# Operating points of a model that carries a token are kept by its supply,
# threshold shifts and photocurrent, and only for the newest token. Any other
# change to a tokened model needs a fresh token.
proc ::hipla::pixel::tokened {model} {
    variable tokens
    variable points
    array unset points
    dict set model token pixel[incr tokens]
    return $model
}

# Keep a tokened model's point
proc ::hipla::pixel::kept {command model iph} {
    variable token
    variable points
    if {![dict exists $model token]} {
        return [$command $model $iph]
    }
    if {[dict get $model token] ne $token} {
        array unset points
        set token [dict get $model token]
    }
    set shift [expr {[dict exists $model shift] ? [dict get $model shift] : {}}]
    set key [list $command $token [dict get $model vdd] $shift $iph]
    if {![info exists points($key)]} {
        set points($key) [$command $model $iph]
    }
    return $points($key)
}

# Solve a selected pixel
proc ::hipla::pixel::operating {model iph} {
    kept solve_selected $model $iph
}

# Solve a deselected pixel
proc ::hipla::pixel::deselected {model iph} {
    kept solve_deselected $model $iph
}

# Iterate the column current
# The column current depends on V_COL through the slave's g_ds, so the source
# and column are solved again until it settles.
proc ::hipla::pixel::solve_selected {model iph} {
    set ratio [dict get $model params mirror ratio]
    set gate [dict get $model gate]
    set vpd [photodiode $model $iph]
    set column [expr {$ratio * [dict get $model params ibias]}]
    set converged 0
    for {set pass 0} {$pass < 20} {incr pass} {
        set vs [follower_source $model $vpd $column $gate $iph]
        set vcol [column_voltage $model $vs $column]
        set next [expr {$ratio * [current $model slave $gate $vcol 0.0]}]
        if {abs($next - $column) <= 1e-6 * $column} {
            set converged 1
            break
        }
        set column $next
    }
    if {!$converged} {
        error "pixel: the column current did not settle at [format %.4g $iph] A"
    }
    return [dict create iph $iph vpd $vpd vs $vs vcol $vcol column $column gate $gate \
        dark [dark $model $vpd] keeper [current $model keeper $gate $vs 0.0]]
}

# Balance the deselected follower
# The follower carries the keeper's current less the pocket's.
proc ::hipla::pixel::solve_deselected {model iph} {
    set gate [dict get $model gate]
    set vpd [photodiode $model $iph]
    set vs [follower_source $model $vpd 0.0 $gate $iph]
    return [dict create iph $iph vpd $vpd vs $vs gate $gate \
        keeper [current $model keeper $gate $vs 0.0]]
}

# Find slopes

# Find the local slope
# The slope in mV/dec spans a tenth of a decade centred on the photocurrent
# and is positive when the output falls as the current rises.
proc ::hipla::pixel::slope {model iph} {
    variable grid_step
    set low [dict get [operating $model [expr {$iph * 10 ** (-$grid_step / 2.0)}]] vcol]
    set high [dict get [operating $model [expr {$iph * 10 ** ($grid_step / 2.0)}]] vcol]
    return [expr {($low - $high) / $grid_step * 1000.0}]
}

# List the dc bench's photocurrents
proc ::hipla::pixel::grid {} {
    variable grid_start
    variable grid_points
    variable grid_step
    set currents {}
    for {set k 0} {$k < $grid_points} {incr k} {
        lappend currents [expr {$grid_start * 10 ** ($k * $grid_step)}]
    }
    return $currents
}

# Find the sweep's local slopes
proc ::hipla::pixel::slopes {model} {
    variable grid_step
    set levels [lmap iph [grid] {dict get [operating $model $iph] vcol}]
    set result {}
    foreach this [lrange $levels 0 end-1] next [lrange $levels 1 end] {
        lappend result [expr {($this - $next) / $grid_step * 1000.0}]
    }
    return $result
}

# Find the slope range
proc ::hipla::pixel::slope_range {model {slopes {}}} {
    if {$slopes eq {}} {
        set slopes [slopes $model]
    }
    set currents [grid]
    lassign [least $slopes] minimum low
    lassign [greatest $slopes] maximum high
    return [dict create min $minimum max $maximum min_at [lindex $currents $low] \
        max_at [lindex $currents $high] slopes $slopes]
}

# Find the bandwidth

# Combine two real poles
proc ::hipla::pixel::two_poles {first second} {
    if {$first <= 0 || $second <= 0} {
        error "pixel: the poles must be positive ($first, $second Hz)"
    }
    # Solve for x = f^2
    # (1 + x/p1^2)(1 + x/p2^2) = 2
    set a [expr {1.0 / ($first * $first * $second * $second)}]
    set b [expr {1.0 / ($first * $first) + 1.0 / ($second * $second)}]
    set x [expr {2.0 / ($b + sqrt($b * $b + 4.0 * $a))}]
    return [expr {sqrt($x)}]
}

# Find poles and bandwidth
proc ::hipla::pixel::bandwidth {model iph {point {}}} {
    variable column_load
    variable pixels
    variable dummies
    if {$point eq {}} {
        set point [operating $model $iph]
    }
    foreach key {vpd vs vcol gate dark} {
        set $key [dict get $point $key]
    }
    set vdd [dict get $model vdd]
    set pi [expr {acos(-1.0)}]
    set wiring [dict get $model wiring]

    # Load the source node
    set follower [device $model follower [expr {$vpd - $vs}] [expr {$vdd - $vs}] 0.0]
    set keeper [device $model keeper $gate $vs 0.0]
    set select [device $model select [expr {$vdd - $vcol}] [expr {$vs - $vcol}] $vcol]
    set slave [device $model slave $gate $vcol 0.0]
    set ratio [dict get $model params mirror ratio]
    set slave_gds [expr {$ratio * [dict get $slave gds]}]
    set source_conductance [expr {[dict get $follower gm] + [dict get $follower gds] + [dict get $keeper gds]}]
    set switch [expr {1.0 / [dict get $select gds]}]
    set gain [expr {[dict get $follower gm] / ($source_conductance
        + $slave_gds / (1.0 + $slave_gds * $switch))}]

    # Load the photodiode node
    set load [device $model load [expr {$vdd - $vpd}] [expr {$vdd - $vpd}] $vpd]
    set junction [::hipla::junction::capacitance [dict get $model photodiode] \
        [dict get $model diode_area] [dict get $model diode_perim] $vpd [dict get $model temp]]
    set bootstrapped [expr {[dict get $follower cgg] - [dict get $follower cgd]
        + [dict get $wiring pd_follower]}]
    set cpd [expr {$junction + [dict get $load cgs] + [dict get $follower cgd]
        + $bootstrapped * (1.0 - $gain) + [dict get $wiring pd]}]
    set step 1e-3
    set leak [expr {([dark $model [expr {$vpd + $step}]] - [dark $model [expr {$vpd - $step}]]) / (2 * $step)}]
    set gpd [expr {[dict get $load gm] + [dict get $load gmb] + [dict get $load gds] + $leak}]
    set fpd [expr {$gpd / (2 * $pi * $cpd)}]

    # Load the column node
    # The switches that are off hold only their overlap on COL, so their drain
    # is taken at the first drain node.
    set off [device $model select 0.0 [lindex [dict get $model axes] 1 0] $vcol]
    set ccol [expr {$column_load + [dict get $select cgs] + ($pixels + $dummies - 1) * [dict get $off cgs]
        + $ratio * [dict get $slave cgd] + [dict get $wiring col]}]
    set resistance [expr {1.0 / $source_conductance + $switch}]
    set fcol [expr {(1.0 / $resistance + $slave_gds) / (2 * $pi * $ccol)}]

    return [dict create f3db [two_poles $fpd $fcol] fpd $fpd fcol $fcol cpd $cpd ccol $ccol \
        gpd $gpd junction $junction gain $gain resistance $resistance switch $switch \
        n [expr {($iph + $dark) / ($gpd * [dict get $model ut])}]]
}

# Find fixed-pattern noise

# Find the output sigma
# Each threshold shift is referred to the column through its own node, the
# load's through the photodiode node and the follower's and the column
# current's through the source node. The switch and the keeper are left out,
# because their shares are small.
proc ::hipla::pixel::fpn {model {iph 10e-9}} {
    set point [operating $model $iph]
    foreach key {vpd vs gate column} {
        set $key [dict get $point $key]
    }
    set vdd [dict get $model vdd]
    set options [list -kit [dict get $model kit] -corner [dict get $model corner]]

    set laws {}
    foreach role {load follower master} {
        lassign [size $model $role] width length
        dict set laws $role [::hipla::mismatch::sigma nfet_01v8 $width $length {*}$options]
    }
    set load [device $model load [expr {$vdd - $vpd}] [expr {$vdd - $vpd}] $vpd]
    set follower [device $model follower [expr {$vpd - $vs}] [expr {$vdd - $vs}] 0.0]
    set keeper [device $model keeper $gate $vs 0.0]
    set master [device $model master $gate $gate 0.0]
    set source [expr {[dict get $follower gm] + [dict get $follower gds] + [dict get $keeper gds]}]
    set gain [expr {[dict get $follower gm] / $source}]

    # Merge beta into threshold spread
    set spread {}
    foreach {role quantities current} [list load $load [dict get $load id] \
            follower $follower [dict get $follower id] master $master [dict get $master id]] {
        set law [dict get $laws $role]
        dict set spread $role [expr {hypot([dict get $law vth],
            [dict get $law beta] * $current / [dict get $quantities gm])}]
    }

    set through_load [expr {[dict get $spread load] * [dict get $load gm]
        / ([dict get $load gm] + [dict get $load gmb] + [dict get $load gds]) * $gain}]
    set through_follower [expr {[dict get $spread follower] * $gain}]

    # Count master and slave alike
    # They have the same size, so each contributes the same spread.
    set relative [expr {sqrt(2.0) * [dict get $spread master] * [dict get $master gmid]}]
    set through_column [expr {$relative * $column / $source}]

    return [dict create sigma [expr {sqrt($through_load ** 2 + $through_follower ** 2 + $through_column ** 2)}] \
        load $through_load follower $through_follower column $through_column \
        law_load [dict get $laws load vth] law_follower [dict get $laws follower vth] \
        law_mirror [dict get $laws master vth]]
}

# Find supply, headroom and area

# Find the supply current
# Every pixel is at the photocurrent and one is selected. The dummies see only
# their dark current, and their keepers are taken at the deselected pixels'
# source, where they are saturated.
proc ::hipla::pixel::supply {model {iph 50e-9}} {
    variable pixels
    variable dummies
    set selected [operating $model $iph]
    set idle [deselected $model $iph]
    set ibias [dict get $model params ibias]
    set dark [dark $model [dict get $selected vpd]]
    set pixel_current [expr {$iph + $dark}]
    set keepers [expr {[dict get $selected keeper] + ($pixels + $dummies - 1) * [dict get $idle keeper]}]
    set total [expr {$ibias + [dict get $selected column] + $pixels * $pixel_current
        + $dummies * $dark + $keepers}]
    return [dict create idd $total column [dict get $selected column] keepers $keepers \
        photo [expr {$pixels * $pixel_current + $dummies * $dark}] bias $ibias]
}

# Find the lowest column voltage
proc ::hipla::pixel::vcol_min {model} {
    return [dict get [operating $model 50e-9] vcol]
}

# Find the area in um2
proc ::hipla::pixel::area {params} {
    variable pitch_x
    variable pitch_y
    set width [dict get $params photodiode width]
    set height [dict get $params photodiode height]
    return [expr {($pitch_x + max(0.0, $width - 20.0)) * ($pitch_y + max(0.0, $height - 20.0))}]
}

# Estimate settling

# Pick the worse settling time
proc ::hipla::pixel::worse {times} {
    set names [dict keys $times]
    lassign [greatest [dict values $times]] value index
    return [list $value [lindex $names $index]]
}

# Time a kick's recovery
# Below its final level the load's current grows as exp(v / n U_T), so a
# large kick recovers faster than its time constant alone would give.
# Without a swing the recovery is linear.
proc ::hipla::pixel::recovery {kick band tau {swing {}}} {
    if {$kick <= $band} {
        return 0.0
    }
    if {$swing eq {}} {
        return [expr {$tau * log($kick / $band)}]
    }
    set start [expr {1.0 - exp(-$kick / $swing)}]
    set end [expr {1.0 - exp(-$band / $swing)}]
    return [expr {$tau * log($start / $end)}]
}

# Estimate the settling time
# When a pixel is selected its source falls from the deselected level, and
# the step couples through the follower's gate into the photodiode, which the
# load then recharges. The column itself slews at I_col / C and then settles
# with its own time constant.
proc ::hipla::pixel::settle {model} {
    variable settle_dim
    variable settle_bright
    variable settle_band
    set vdd [dict get $model vdd]
    set wiring [dict get $model wiring]
    set levels {}
    foreach {name iph} [list dim $settle_dim bright $settle_bright] {
        set on [operating $model $iph]
        set off [deselected $model $iph]
        set band [bandwidth $model $iph $on]
        set vpd [dict get $on vpd]

        # Couple the source step
        set coupling {}
        foreach state [list $on $off] {
            set vs [dict get $state vs]
            set follower [device $model follower [expr {$vpd - $vs}] [expr {$vdd - $vs}] 0.0]
            lappend coupling [expr {[dict get $follower cgg] - [dict get $follower cgd]}]
        }
        set coupling [expr {0.5 * ([lindex $coupling 0] + [lindex $coupling 1]) + [dict get $wiring pd_follower]}]
        set step [expr {[dict get $off vs] - [dict get $on vs]}]
        set others [expr {[dict get $band cpd] - $coupling * (1.0 - [dict get $band gain])}]
        set kick [expr {abs($step) * $coupling / ($others + $coupling)}]

        set tau [expr {[dict get $band cpd] / [dict get $band gpd]}]
        set swing [expr {[dict get $band n] * [dict get $model ut]}]
        set gain [dict get $band gain]
        dict set levels $name [dict create vcol [dict get $on vcol] kick $kick step $step \
            pd [recovery [expr {$kick * $gain}] $settle_band $tau [expr {$swing * $gain}]] \
            column_tau [expr {[dict get $band ccol] * [dict get $band resistance]}] \
            column [dict get $on column] ccol [dict get $band ccol] \
            linear [expr {[dict get $on column] * [dict get $band resistance]}]]
    }

    # Slew down, follow up
    set move [expr {[dict get $levels dim vcol] - [dict get $levels bright vcol]}]
    set times {}
    foreach {name sign} {dim 1 bright -1} {
        set level [dict get $levels $name]
        set linear [dict get $level linear]
        set distance [expr {abs($move)}]
        set slewing 0.0
        if {$sign * $move < 0 && $distance > $linear} {
            set slewing [expr {($distance - $linear) * [dict get $level ccol] / [dict get $level column]}]
            set distance $linear
        }
        set settling [expr {$slewing + [recovery $distance $settle_band [dict get $level column_tau]]}]
        dict set times $name [expr {max([dict get $level pd], $settling)}]
        dict set levels $name column_time $settling
    }
    lassign [worse $times] time direction
    return [dict create t_settle $time direction $direction t_to_dim [dict get $times dim] \
        t_to_bright [dict get $times bright] levels $levels]
}

package provide hipla::pixel 0.1
