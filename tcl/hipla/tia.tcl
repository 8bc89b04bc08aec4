# Transimpedance front-end

package require hipla::spec
package require hipla::kit
package require hipla::spice
package require hipla::gmid
package require hipla::mismatch
package require hipla::junction
package require hipla::passive
package require hipla::params
package require hipla::plan
package require hipla::rank
package require hipla::pool
package require hipla::verify

namespace eval ::hipla::tia {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable generator "bin/hipla tia"

    # List the parameter keys
    variable schema {
        photodiode {width height}
        bias {w l}
        tail {m}
        sink {m}
        pbias {w l}
        reference {w l}
        input {w l}
        mirror {w l}
        output {m}
        compensation {side}
        feedback {r l c side}
        ibias {}
    }
    variable optional {predicted}

    # Map roles to devices
    variable roles {
        bias nfet_01v8 pbias pfet_01v8 reference nfet_01v8 input nfet_01v8 mirror pfet_01v8
    }

    variable resistor_width 0.35
    variable load 10e-12

    # Read the benches' currents
    variable currents {500e-12 10e-9 50e-9}
    variable fpn_current 10e-9
    variable span_current 50e-9

    # Match the ac bench's sweep
    variable sweep {10.0 100e6 50}

    # Map the predicted rows
    variable figures {
        tia_ac.f3db      {bandwidth 1e-3 kHz}
        tia_ac.peaking   {peaking 1.0 dB}
        tia_dc.vout_10n  {fpn 1e3 mV}
        tia_supply.idd   {supply 1e6 uA}
    }

    # Set the model's error bands
    # Bandwidth takes the predict row's 5 % goal, fpn the 11 % standard error
    # of a 40-sample sigma, and supply 1 %, above the 0.5 to 0.7 % seen.
    variable errors {
        bandwidth 0.05
        peaking   0.0
        fpn       0.11
        supply    0.01
    }

    # Keep 50 mV under the output edge
    variable span_reserve 0.05

    # Place the slowest feedback pole
    variable pole_reserve 1.5

    # Step the feedback capacitor's side
    variable capacitor_step 0.25

    # Ladder the searched sizes
    variable ladders {
        input     {{5 1} {10 1} {10 2} {20 2}}
        mirror    {{2 4} {4 4} {4 8}}
        reference {{1 4} {2 8} {4 8}}
        output    {4 6 8}
        sink      {2 3 4}
        compensation {16 22 30}
    }

    variable halvings 40

    # Start from hand-drawn sizes
    variable start {
        photodiode {width 20 height 20}
        bias {w 2 l 4}
        tail {m 1}
        sink {m 3}
        pbias {w 4 l 4}
        reference {w 2 l 8}
        input {w 10 l 1}
        mirror {w 4 l 4}
        output {m 6}
        compensation {side 22}
        feedback {r 9e6 l 1220 c 3.5e-13 side 13}
        ibias 1e-6
    }
}

# Read the parameters

proc ::hipla::tia::read_params {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "tia: cannot read $path"
    }
    return [parse [::hipla::spice::slurp $path] $path]
}

proc ::hipla::tia::parse {text {source "tia params"}} {
    variable schema
    variable optional
    set body [::hipla::params::checked $text $source $schema $optional]
    foreach key {tail sink output} {
        if {![regexp {^[1-9][0-9]*$} [dict get $body $key m]]} {
            error "$source: key '$key.m' must be a whole number, got '[dict get $body $key m]'"
        }
    }
    if {[dict exists $body predicted]} {
        ::hipla::params::check_predicted $source [dict get $body predicted]
    }
    return $body
}

# List sizes by device
proc ::hipla::tia::sizes {params} {
    variable roles
    set result {}
    dict for {role device} $roles {
        set pair [list [::hipla::gmid::size_text [dict get $params $role w]] \
            [::hipla::gmid::size_text [dict get $params $role l]]]
        if {![dict exists $result $device] || $pair ni [dict get $result $device]} {
            dict lappend result $device $pair
        }
    }
    return $result
}

# Name a candidate's tables
proc ::hipla::tia::tables {params spec} {
    set names {}
    foreach corner [::hipla::spec::corner_names $spec] {
        dict for {device pairs} [sizes $params] {
            foreach pair $pairs {
                lappend names [::hipla::gmid::file_name $device $corner {*}$pair]
            }
        }
    }
    return $names
}

# Name the ladders' tables
proc ::hipla::tia::ladder_tables {params spec} {
    variable ladders
    set needed [tables $params $spec]
    dict for {role ladder} $ladders {
        foreach step $ladder {
            if {[llength $step] != 2} continue
            set candidate $params
            dict set candidate $role [dict create w [lindex $step 0] l [lindex $step 1]]
            foreach name [tables $candidate $spec] {
                if {$name ni $needed} {
                    lappend needed $name
                }
            }
        }
    }
    return $needed
}

# Build the model

# Set up a corner
# With -tc 0 R_f has no temperature coefficient, as ngspice simulates the
# kit's xhigh_po body.
proc ::hipla::tia::model {params corner args} {
    variable roles
    variable resistor_width
    set options [dict merge [dict create -tables {} -kit {} -tc 1] $args]
    if {[dict size $options] != 3} {
        error "tia: unknown option in '$args'"
    }
    foreach key {name process vdd temp} {
        if {![dict exists $corner $key]} {
            error "tia: the corner has no $key"
        }
    }
    set kit [dict get $options -kit]
    if {$kit eq {}} {
        set kit [::hipla::kit::root]
    }
    set name [dict get $corner name]
    set temp [dict get $corner temp]

    # Load the corner's tables
    set tables {}
    dict for {device pairs} [sizes $params] {
        set loaded [::hipla::gmid::load $device $name [dict get $options -tables] $pairs]
        set first [lindex [dict values [dict get $loaded tables]] 0]
        if {abs([dict get $first temp] - $temp) > 1e-6} {
            error "tia: the tables of $name are at [dict get $first temp] C and the corner at $temp C"
        }
        dict set tables $device $loaded
    }

    # Read the passives
    set resistor [::hipla::passive::resistor $kit $corner]
    set capacitor [::hipla::passive::capacitor $kit $corner]
    set feedback [dict get $params feedback]
    set rf [::hipla::passive::resistance $resistor $resistor_width [dict get $feedback l] $temp \
        -tc [dict get $options -tc]]
    set side [dict get $feedback side]
    set cf [::hipla::passive::capacitance $capacitor $side $side]
    set side [dict get $params compensation side]
    set cc [::hipla::passive::capacitance $capacitor $side $side]
    set substrate [::hipla::passive::substrate $resistor $resistor_width [dict get $feedback l]]

    set width [dict get $params photodiode width]
    set height [dict get $params photodiode height]
    return [dict create params $params corner $corner vdd [dict get $corner vdd] temp $temp kit $kit \
        tables $tables rf $rf cf $cf cc $cc substrate $substrate resistor $resistor capacitor $capacitor \
        photodiode [::hipla::junction::parameters $kit $corner pw2nd] \
        diode_area [expr {$width * $height}] diode_perim [expr {2.0 * ($width + $height)}]]
}

# Read a role's point
# A pfet takes source-referred voltages (V_SG, V_SD, V_BS).
proc ::hipla::tia::device {model role vgs vds vsb {m 1} {only {}}} {
    variable roles
    set device [dict get $roles $role]
    set size [dict get $model params $role]
    set values [::hipla::gmid::point [dict get $model tables $device] $device [dict get $model corner name] \
        [dict get $size w] [dict get $size l] $vgs $vds $vsb $only]
    if {$m != 1} {
        foreach key {id gm gds gmb cgg cgs cgd} {
            if {[dict exists $values $key]} {
                dict set values $key [expr {$m * [dict get $values $key]}]
            }
        }
    }
    return $values
}

proc ::hipla::tia::current {model role vgs vds vsb {m 1}} {
    return [dict get [device $model $role $vgs $vds $vsb $m id] id]
}

# Bisect a rising function
proc ::hipla::tia::bisect {function low high what} {
    variable halvings
    set at_low [{*}$function $low]
    set at_high [{*}$function $high]
    if {$at_low > 0 || $at_high < 0} {
        error "tia: no $what between [format %.4g $low] and [format %.4g $high] V"
    }
    for {set k 0} {$k < $halvings} {incr k} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[{*}$function $middle] < 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

proc ::hipla::tia::diode_gap {model role target vds_free vsb vgs} {
    set vds [expr {$vds_free eq {} ? max(0.05, $vgs) : $vds_free}]
    return [expr {[dict get [device $model $role $vgs $vds $vsb 1 id] id] - $target}]
}

# Solve a gate voltage
# With no drain voltage given, the device is diode-connected.
proc ::hipla::tia::gate {model role target {vds {}} {vsb 0.0} {m 1}} {
    set top [expr {min(1.8, [dict get $model vdd] + 0.15)}]
    return [bisect [list ::hipla::tia::diode_gap $model $role [expr {double($target) / $m}] $vds $vsb] \
        0.0 $top "gate voltage of the $role for [format %.4g $target] A"]
}

proc ::hipla::tia::tail_gap {model vref vn1 half vtail} {
    set vds [expr {max(0.05, $vn1 - $vtail)}]
    return [expr {$half - [current $model input [expr {$vref - $vtail}] $vds $vtail]}]
}

# Solve operating points

# Solve the bias branches
# Each slave's current follows its own drain voltage, so every branch is
# solved three times.
proc ::hipla::tia::bias {model} {
    set p [dict get $model params]
    set vdd [dict get $model vdd]
    set ibias [dict get $p ibias]
    set vb [gate $model bias $ibias]

    # Feed the pfet diode
    set pb $vdd
    set i1 $ibias
    for {set pass 0} {$pass < 3} {incr pass} {
        set vsg [gate $model pbias $i1]
        set pb [expr {$vdd - $vsg}]
        set i1 [current $model bias $vb [expr {max(0.05, $pb)}] 0.0]
    }

    # Feed the reference
    set iref $i1
    for {set pass 0} {$pass < 3} {incr pass} {
        set vref [gate $model reference $iref]
        set iref [current $model pbias $vsg [expr {max(0.05, $vdd - $vref)}] 0.0]
    }

    # Solve the first stage
    set tail_m [dict get $p tail m]
    set itail [expr {$tail_m * $ibias}]
    for {set pass 0} {$pass < 3} {incr pass} {
        set vsg3 [gate $model mirror [expr {$itail / 2.0}]]
        set vn1 [expr {$vdd - $vsg3}]
        set vtail [bisect [list ::hipla::tia::tail_gap $model $vref $vn1 [expr {$itail / 2.0}]] \
            0.0 $vref "tail voltage"]
        set itail [current $model bias $vb [expr {max(0.05, $vtail)}] 0.0 $tail_m]
    }
    return [dict create vb $vb pb $pb vsg_pb $vsg i1 $i1 iref $iref vref $vref itail $itail \
        vtail $vtail vn1 $vn1 vsg3 $vsg3]
}

# Solve the output
# The loop holds PD at the reference, so the output is the reference plus the
# photocurrent and the photodiode's dark current times R_f.
proc ::hipla::tia::operating {model iph {bias {}}} {
    if {$bias eq {}} {
        set bias [bias $model]
    }
    set p [dict get $model params]
    set vdd [dict get $model vdd]
    set vref [dict get $bias vref]
    set dark [::hipla::junction::current [dict get $model photodiode] [dict get $model diode_area] \
        [dict get $model diode_perim] $vref [dict get $model temp]]
    set vout [expr {$vref + ($iph + $dark) * [dict get $model rf]}]
    set sink [current $model bias [dict get $bias vb] [expr {max(0.05, min($vout, 1.8))}] 0.0 [dict get $p sink m]]
    set vsd [expr {$vdd - $vout}]
    if {$vsd < 0.05} {
        error [format "tia: the output would reach %.3f V at %.4g A, above the %.3f V supply" $vout $iph $vdd]
    }
    set ioutput [expr {$sink + $iph + $dark}]
    set vsg6 [gate $model mirror $ioutput $vsd 0.0 [dict get $p output m]]
    return [dict merge $bias [dict create iph $iph dark $dark vout $vout sink $sink ioutput $ioutput \
        vsg6 $vsg6 vn2 [expr {$vdd - $vsg6}]]]
}

# Sum the supply current
proc ::hipla::tia::supply {model point} {
    set ibias [dict get $model params ibias]
    return [expr {$ibias + [dict get $point i1] + [dict get $point iref] + [dict get $point itail]
        + [dict get $point ioutput]}]
}

# Find the output's room
proc ::hipla::tia::room {model point} {
    set p [dict get $model params]
    set vdd [dict get $model vdd]
    set output [device $model mirror [dict get $point vsg6] [expr {$vdd - [dict get $point vout]}] 0.0 \
        [dict get $p output m]]
    set edge [expr {2.0 * [dict get $output id] / [dict get $output gm]}]
    return [expr {$vdd - $edge - [dict get $point vout]}]
}

# Solve the small signal

# Multiply and divide complex pairs
proc ::hipla::tia::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc ::hipla::tia::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

# Solve a complex system
proc ::hipla::tia::solve {matrix rhs} {
    set n [llength $rhs]
    for {set col 0} {$col < $n} {incr col} {
        set pivot $col
        set best -1.0
        for {set row $col} {$row < $n} {incr row} {
            lassign [lindex $matrix $row $col] re im
            set size [expr {hypot($re, $im)}]
            if {$size > $best} {
                set best $size
                set pivot $row
            }
        }
        if {$best <= 0} {
            error "tia: the small-signal matrix is singular"
        }
        if {$pivot != $col} {
            set swap [lindex $matrix $col]
            lset matrix $col [lindex $matrix $pivot]
            lset matrix $pivot $swap
            set swap [lindex $rhs $col]
            lset rhs $col [lindex $rhs $pivot]
            lset rhs $pivot $swap
        }
        set head [lindex $matrix $col $col]
        for {set row [expr {$col + 1}]} {$row < $n} {incr row} {
            set factor [cdiv [lindex $matrix $row $col] $head]
            for {set k $col} {$k < $n} {incr k} {
                lassign [lindex $matrix $row $k] re im
                lassign [cmul $factor [lindex $matrix $col $k]] sr si
                lset matrix $row $k [list [expr {$re - $sr}] [expr {$im - $si}]]
            }
            lassign [lindex $rhs $row] re im
            lassign [cmul $factor [lindex $rhs $col]] sr si
            lset rhs $row [list [expr {$re - $sr}] [expr {$im - $si}]]
        }
    }
    set result [lrepeat $n {0.0 0.0}]
    for {set row [expr {$n - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $rhs $row]
        for {set k [expr {$row + 1}]} {$k < $n} {incr k} {
            lassign [cmul [lindex $matrix $row $k] [lindex $result $k]] sr si
            lassign $sum re im
            set sum [list [expr {$re - $sr}] [expr {$im - $si}]]
        }
        lset result $row [cdiv $sum [lindex $matrix $row $row]]
    }
    return $result
}

# Stamp the small-signal circuit
# Nodes are PD, N1, N2, OUT and TAIL, numbered from 1. The reference, the
# bias gates and both rails are node 0, signal ground.
proc ::hipla::tia::network {model point} {
    variable load
    set p [dict get $model params]
    set vdd [dict get $model vdd]
    set vref [dict get $point vref]
    set vtail [dict get $point vtail]
    set vn1 [dict get $point vn1]
    set vout [dict get $point vout]

    set input [device $model input [expr {$vref - $vtail}] [expr {max(0.05, $vn1 - $vtail)}] $vtail]
    set mirror [device $model mirror [dict get $point vsg3] [dict get $point vsg3] 0.0]
    set output [device $model mirror [dict get $point vsg6] [expr {$vdd - $vout}] 0.0 [dict get $p output m]]
    set tail [device $model bias [dict get $point vb] [expr {max(0.05, $vtail)}] 0.0 [dict get $p tail m]]
    set sink [device $model bias [dict get $point vb] [expr {max(0.05, min($vout, 1.8))}] 0.0 [dict get $p sink m]]

    # List drain, gate and source
    set transistors [list \
        [list 2 1 5 $input 1] [list 3 0 5 $input 1] \
        [list 2 2 0 $mirror 0] [list 3 2 0 $mirror 0] \
        [list 4 3 0 $output 0] [list 5 0 0 $tail 0] [list 4 0 0 $sink 0]]

    set pd_cap [::hipla::junction::capacitance [dict get $model photodiode] [dict get $model diode_area] \
        [dict get $model diode_perim] $vref [dict get $model temp]]
    set half [expr {[dict get $model substrate] / 2.0}]
    set conductances [list 4 1 [expr {1.0 / [dict get $model rf]}]]
    set capacitances [list 4 1 [dict get $model cf] 3 4 [dict get $model cc] 4 0 [expr {$load + $half}] \
        1 0 [expr {$pd_cap + $half}]]
    return [dict create transistors $transistors conductances $conductances capacitances $capacitances \
        pd_cap $pd_cap]
}

# Find the transimpedance
proc ::hipla::tia::impedance {network frequency} {
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set n 5
    set matrix [lrepeat $n [lrepeat $n {0.0 0.0}]]

    # Add one admittance
    set add {{matrix a b re im} {
        foreach {i j sign} [list $a $a 1 $b $b 1 $a $b -1 $b $a -1] {
            if {$i == 0 || $j == 0} continue
            lassign [lindex $matrix $i-1 $j-1] r0 i0
            lset matrix $i-1 $j-1 [list [expr {$r0 + $sign * $re}] [expr {$i0 + $sign * $im}]]
        }
        return $matrix
    }}
    foreach {a b g} [dict get $network conductances] {
        set matrix [apply $add $matrix $a $b $g 0.0]
    }
    foreach {a b c} [dict get $network capacitances] {
        set matrix [apply $add $matrix $a $b 0.0 [expr {$omega * $c}]]
    }
    foreach transistor [dict get $network transistors] {
        lassign $transistor d g s values body
        set gm [dict get $values gm]
        set gds [dict get $values gds]
        set gmb [expr {$body ? [dict get $values gmb] : 0.0}]
        set cgs [dict get $values cgs]
        set cgd [dict get $values cgd]
        set cgb [expr {max(0.0, [dict get $values cgg] - $cgs - $cgd)}]
        set matrix [apply $add $matrix $d $s $gds 0.0]
        set matrix [apply $add $matrix $g $s 0.0 [expr {$omega * $cgs}]]
        set matrix [apply $add $matrix $g $d 0.0 [expr {$omega * $cgd}]]
        set matrix [apply $add $matrix $g 0 0.0 [expr {$omega * $cgb}]]

        # Add the drain current
        foreach {node sign} [list $d 1 $s -1] {
            if {$node == 0} continue
            foreach {control value} [list $g $gm $s [expr {-$gm - $gmb}]] {
                if {$control == 0} continue
                lassign [lindex $matrix $node-1 $control-1] r0 i0
                lset matrix $node-1 $control-1 [list [expr {$r0 + $sign * $value}] $i0]
            }
        }
    }
    set rhs [lrepeat $n {0.0 0.0}]
    lset rhs 0 {1.0 0.0}
    set voltages [solve $matrix $rhs]
    lassign [lindex $voltages 3] re im
    return [expr {hypot($re, $im)}]
}

# Read the ac response
proc ::hipla::tia::response {network} {
    variable sweep
    lassign $sweep start stop per_decade
    set count [expr {int(round(log10($stop / $start) * $per_decade))}]
    set first [impedance $network $start]
    set target [expr {$first / sqrt(2.0)}]
    set greatest $first
    set corner {}
    set previous $start
    for {set k 1} {$k <= $count} {incr k} {
        set frequency [expr {$start * 10 ** (double($k) / $per_decade)}]
        set value [impedance $network $frequency]
        set greatest [expr {max($greatest, $value)}]
        if {$corner eq {} && $value < $target} {
            set low $previous
            set high $frequency
            for {set h 0} {$h < 30} {incr h} {
                set middle [expr {sqrt($low * $high)}]
                if {[impedance $network $middle] < $target} {
                    set high $middle
                } else {
                    set low $middle
                }
            }
            set corner [expr {sqrt($low * $high)}]
        }
        set previous $frequency
    }
    if {$corner eq {}} {
        error "tia: the response does not fall by 3 dB below [format %g $stop] Hz"
    }
    return [dict create f3db $corner peaking [expr {20.0 * log10($greatest / $first)}] \
        transimpedance $first]
}

# Sum the mismatch
# The output at 10 nA adds the reference's spread and R_f's body mismatch to
# the input offset.
proc ::hipla::tia::spread {model point} {
    variable roles
    variable resistor_width
    variable fpn_current
    set p [dict get $model params]
    set corner [dict get $model corner]
    set kit [dict get $model kit]
    set laws {}
    dict for {role device} $roles {
        dict set laws $role [::hipla::mismatch::sigma $device [dict get $p $role w] [dict get $p $role l] \
            -kit $kit -corner $corner]
    }
    set vref [dict get $point vref]
    set vtail [dict get $point vtail]
    set half [expr {[dict get $point itail] / 2.0}]
    set input [device $model input [expr {$vref - $vtail}] [expr {max(0.05, [dict get $point vn1] - $vtail)}] $vtail]
    set mirror [device $model mirror [dict get $point vsg3] [dict get $point vsg3] 0.0]
    set gm1 [dict get $input gm]
    set gm3 [dict get $mirror gm]

    set offset [expr {2.0 * [dict get $laws input vth] ** 2
        + 2.0 * ($gm3 / $gm1 * [dict get $laws mirror vth]) ** 2
        + 2.0 * ($half / $gm1) ** 2 * ([dict get $laws input beta] ** 2 + [dict get $laws mirror beta] ** 2)}]

    # Spread the reference
    set master [device $model bias [dict get $point vb] [dict get $point vb] 0.0]
    set pfet [device $model pbias [dict get $point vsg_pb] [dict get $point vsg_pb] 0.0]
    set reference [device $model reference $vref $vref 0.0]
    set feed [expr {2.0 * ([dict get $master gm] / [dict get $master id] * [dict get $laws bias vth]) ** 2
        + 2.0 * [dict get $laws bias beta] ** 2
        + 2.0 * ([dict get $pfet gm] / [dict get $pfet id] * [dict get $laws pbias vth]) ** 2
        + 2.0 * [dict get $laws pbias beta] ** 2 + [dict get $laws reference beta] ** 2}]
    set vref_spread [expr {[dict get $laws reference vth] ** 2
        + ([dict get $reference id] / [dict get $reference gm]) ** 2 * $feed}]

    set resistor [::hipla::passive::resistor_sigma [dict get $model resistor] $resistor_width \
        [dict get $p feedback l]]
    set drop [expr {$fpn_current * [dict get $model rf] * $resistor}]
    return [dict create offset [expr {sqrt($offset)}] reference [expr {sqrt($vref_spread)}] \
        fpn [expr {sqrt($offset + $vref_spread + $drop ** 2)}]]
}

# Predict a corner's figures
proc ::hipla::tia::predict {model} {
    variable currents
    variable span_current
    variable fpn_current
    set bias [bias $model]
    set result [dict create bandwidth {} peaking {} vref [dict get $bias vref]]
    foreach iph $currents {
        set point [operating $model $iph $bias]
        set network [network $model $point]
        set response [response $network]
        dict set result bandwidth $iph [dict get $response f3db]
        dict set result peaking $iph [dict get $response peaking]
        dict set result vout $iph [dict get $point vout]
        if {$iph == $span_current} {
            dict set result room [room $model $point]
            dict set result supply [supply $model $point]
            dict set result span [expr {[dict get $point vout] - [dict get $bias vref]}]
        }
        if {$iph == $fpn_current} {
            dict set result spread [spread $model $point]
            dict set result pd_cap [dict get $network pd_cap]
        }
    }
    dict set result rf [dict get $model rf]
    dict set result cf [dict get $model cf]
    dict set result pole [expr {1.0 / (2.0 * acos(-1) * [dict get $model rf] * [dict get $model cf])}]
    return $result
}

# Size the front-end

# Model both views of R_f
proc ::hipla::tia::views {params corner tables} {
    set views {}
    foreach tc {1 0} {
        lappend views [model $params $corner -tables $tables -tc $tc]
    }
    return $views
}

# Bound the feedback resistor
proc ::hipla::tia::resistor_length {params spec tables} {
    variable span_current
    variable span_reserve
    variable resistor_width
    set worst {}
    foreach name [::hipla::spec::corner_names $spec] {
        set corner [::hipla::spec::corner $spec $name]
        foreach model [views $params $corner $tables] tc {1 0} {
            set bias [bias $model]
            set vdd [dict get $model vdd]
            set vref [dict get $bias vref]
            set dark [::hipla::junction::current [dict get $model photodiode] [dict get $model diode_area] \
                [dict get $model diode_perim] $vref [dict get $model temp]]

            # Find the output's edge
            set vsd 0.2
            for {set pass 0} {$pass < 3} {incr pass} {
                set sink [current $model bias [dict get $bias vb] [expr {$vdd - $vsd}] 0.0 [dict get $params sink m]]
                set vsg [gate $model mirror [expr {$sink + $span_current}] $vsd 0.0 [dict get $params output m]]
                set output [device $model mirror $vsg $vsd 0.0 [dict get $params output m]]
                set edge [expr {2.0 * [dict get $output id] / [dict get $output gm]}]
                set vsd [expr {max(0.05, $edge + $span_reserve)}]
            }
            set room [expr {$vdd - $edge - $span_reserve - $vref}]
            set target [expr {$room / ($span_current + $dark)}]
            if {$room <= 0} {
                error [format "tia: no R_f meets row linearity: at %s the reference at %.3f V, the output\
                    pfet's edge of %.3f V and the %.3f V reserve leave no room under the %.2f V supply" \
                    $name $vref $edge $span_reserve $vdd]
            }
            set length [::hipla::passive::length [dict get $model resistor] $resistor_width $target \
                [dict get $corner temp] -tc $tc]
            if {$worst eq {} || $length < [lindex $worst 0]} {
                set worst [list $length $name $tc $target]
            }
        }
    }
    set length [expr {int(floor([lindex $worst 0]))}]
    if {$length < 10} {
        lassign $worst - name tc target
        error [format "tia: no R_f meets row linearity: at %s the span allows %.3g Ohm, under %s" \
            $name $target "the 10 um shortest resistor"]
    }
    return [list $length [lrange $worst 1 end]]
}

# Size the feedback capacitor
proc ::hipla::tia::capacitor_side {params spec tables bandwidth} {
    variable pole_reserve
    variable capacitor_step
    lassign $bandwidth limit row
    set target [expr {$limit * $pole_reserve}]
    set worst {}
    foreach name [::hipla::spec::corner_names $spec] {
        set corner [::hipla::spec::corner $spec $name]
        foreach model [views $params $corner $tables] {
            set capacitance [expr {1.0 / (2.0 * acos(-1) * [dict get $model rf] * $target)}]
            set side [::hipla::passive::side [dict get $model capacitor] $capacitance]
            if {$worst eq {} || $side < [lindex $worst 0]} {
                set worst [list $side $name $capacitance [dict get $model rf] \
                    [::hipla::passive::capacitance [dict get $model capacitor] 2.0 2.0]]
            }
        }
    }
    set side [expr {floor([lindex $worst 0] / $capacitor_step) * $capacitor_step}]
    if {$side < 2.0} {
        lassign $worst - name capacitance resistance smallest
        error [format "tia: no feedback pair meets row %s: R_f at the span's greatest (%.4g Ohm at %s) needs\
            C_f of %.3g fF for a %.4g kHz pole, under the %.3g fF of the smallest MIM (2 um)" $row $resistance \
            $name [expr {$capacitance * 1e15}] [expr {$target / 1e3}] [expr {$smallest * 1e15}]]
    }
    return $side
}

# Set the feedback pair
proc ::hipla::tia::feedback {params spec tables} {
    variable resistor_width
    set bandwidth [bandwidth_limit $spec]
    dict set params feedback {r 1e6 l 100 c 1e-13 side 10}
    lassign [resistor_length $params $spec $tables] length
    dict set params feedback l $length
    set side [capacitor_side $params $spec $tables $bandwidth]
    dict set params feedback side $side

    # Record the nominal pair
    set nominal [::hipla::spec::corner $spec [lindex [::hipla::spec::corner_names $spec] 0]]
    set kit [::hipla::kit::root]
    set resistor [::hipla::passive::resistor $kit $nominal]
    set capacitor [::hipla::passive::capacitor $kit $nominal]
    dict set params feedback r [format %.4g \
        [::hipla::passive::resistance $resistor $resistor_width $length [dict get $nominal temp]]]
    dict set params feedback c [format %.4g [::hipla::passive::capacitance $capacitor $side $side]]
    return $params
}

proc ::hipla::tia::bandwidth_limit {spec} {
    set best {}
    foreach row [dict get $spec spec] {
        if {[dict get $row figure] eq "tia_ac.f3db" && [dict exists $row min]} {
            set limit [expr {[dict get $row min] * 1e3}]
            if {$best eq {} || $limit > [lindex $best 0]} {
                set best [list $limit [dict get $row name]]
            }
        }
    }
    if {$best eq {}} {
        error "tia: the limits have no bandwidth row with a min (tia_ac.f3db)"
    }
    return $best
}

# Build the sizing plan
proc ::hipla::tia::plan {spec} {
    variable figures
    return [::hipla::plan::build $spec [dict create figures $figures sweeps iph constraints room]]
}

# Measure one plan point
# The bandwidth is the 10 nA figure and the peaking the worst of the three
# currents, each the worse of the two views of R_f.
proc ::hipla::tia::measure {params point tables} {
    variable currents
    variable fpn_current
    variable span_current
    variable span_reserve
    set wanted [dict get $point figures]
    set result {}
    set bandwidth {}
    set peaking {}
    foreach model [views $params [dict get $point corner] $tables] tc {1 0} {
        set bias [bias $model]
        foreach iph $currents {
            set operating [operating $model $iph $bias]
            if {"bandwidth" in $wanted && $iph == $fpn_current || "peaking" in $wanted} {
                set response [response [network $model $operating]]
                if {$iph == $fpn_current} {
                    lappend bandwidth [dict get $response f3db]
                }
                lappend peaking [dict get $response peaking]
            }
            if {$iph == $span_current && "room" in $wanted} {
                set room [room $model $operating]
                if {![dict exists $result room] || $room < [dict get $result room value]} {
                    dict set result room [dict create value $room limit $span_reserve]
                }
            }
            if {$iph == $span_current && "supply" in $wanted && $tc == 0} {
                dict set result supply [dict create value [supply $model $operating] sigma 0.0]
            }
            if {$iph == $fpn_current && "fpn" in $wanted && $tc == 0} {
                dict set result fpn [dict create value [dict get [spread $model $operating] fpn] sigma 0.0]
            }
        }
    }
    if {"bandwidth" in $wanted} {
        dict set result bandwidth [dict create value [::tcl::mathfunc::min {*}$bandwidth] sigma 0.0]
    }
    if {"peaking" in $wanted} {
        dict set result peaking [dict create value [::tcl::mathfunc::max {*}$peaking] sigma 0.0]
    }
    return $result
}

# Measure as a pool job
proc ::hipla::tia::job {params point tables} {
    if {[catch {measure $params $point $tables} result]} {
        return [list fail [string map {\n " "} $result]]
    }
    return [list ok $result]
}

# Build the margin table
proc ::hipla::tia::table {plan results} {
    variable errors
    set entries [::hipla::plan::entries $plan $results $errors]

    # Add the span constraint
    foreach name [dict get $plan corners] {
        set room [dict get $results $name room]
        set value [expr {[dict get $room value] * 1e3}]
        set need [expr {[dict get $room limit] * 1e3}]
        lappend entries [::hipla::plan::constraint room $name $value min $need mV]
    }
    return $entries
}

# Run jobs
proc ::hipla::tia::jobs {jobs} {
    if {[::hipla::pool::size] > 0} {
        return [::hipla::pool::run $jobs]
    }
    set answers {}
    foreach job $jobs {
        lassign $job id command
        dict set answers $id [{*}$command]
    }
    return $answers
}

# Size feedback as a job
proc ::hipla::tia::feedback_job {params spec tables} {
    if {[catch {feedback $params $spec $tables} result]} {
        return [list fail [string map {\n " "} $result]]
    }
    return [list ok $result]
}

# Score candidates
proc ::hipla::tia::evaluate {candidates spec plan tables} {
    set jobs {}
    set index 0
    foreach params $candidates {
        lappend jobs [list $index [list ::hipla::tia::feedback_job $params $spec $tables]]
        incr index
    }
    set sized [jobs $jobs]

    set jobs {}
    set scores {}
    for {set index 0} {$index < [llength $candidates]} {incr index} {
        lassign [dict get $sized $index] kind value
        if {$kind ne "ok"} {
            dict set scores $index [dict create ok -1 reason $value least -inf \
                params [lindex $candidates $index]]
            continue
        }
        dict set sized $index $value
        dict for {key point} [dict get $plan points] {
            lappend jobs [list [list $index $key] [list ::hipla::tia::job $value $point $tables]]
        }
    }
    set answers [jobs $jobs]

    set result {}
    for {set index 0} {$index < [llength $candidates]} {incr index} {
        if {[dict exists $scores $index]} {
            lappend result [dict get $scores $index]
            continue
        }
        set params [dict get $sized $index]
        set results {}
        set failure {}
        dict for {key point} [dict get $plan points] {
            lassign [dict get $answers [list $index $key]] kind value
            if {$kind ne "ok"} {
                set failure "$key: $value"
                break
            }
            dict set results $key $value
        }
        if {$failure ne {}} {
            lappend result [dict create ok -1 reason $failure least -inf params $params]
            continue
        }
        set entries [table $plan $results]
        lappend result [dict merge [::hipla::rank::score $entries] [dict create entries $entries params $params]]
    }
    return $result
}

# Walk the ladders
proc ::hipla::tia::search {params spec tables report} {
    variable ladders
    set plan [plan $spec]
    set best [lindex [evaluate [list $params] $spec $plan $tables] 0]
    if {[dict get $best ok] < 0} {
        error [dict get $best reason]
    }
    set seen [list [sizes_key $params]]
    set scores [list $best]
    set evaluated 1
    for {set pass 0} {$pass < 3} {incr pass} {
        set changed 0
        dict for {role ladder} $ladders {
            set candidates {}
            foreach step $ladder {
                set candidate [dict get $best params]
                if {[llength $step] == 2} {
                    lassign $step w l
                    dict set candidate $role [dict create w $w l $l]
                } elseif {$role eq "compensation"} {
                    dict set candidate $role side $step
                } else {
                    dict set candidate $role m $step
                }
                set key [sizes_key $candidate]
                if {$key in $seen} continue
                lappend seen $key
                lappend candidates $candidate
            }
            if {[llength $candidates] == 0} continue
            set found [evaluate $candidates $spec $plan $tables]
            incr evaluated [llength $found]
            lappend scores {*}$found
            set held [lmap score $found {expr {[dict get $score ok] < 0 ? [continue] : $score}}]
            set choice [linsert $held 0 $best]
            set pick [::hipla::rank::choose $choice [::hipla::rank::anchor $scores]]
            if {$pick != 0} {
                set changed 1
                set best [lindex $choice $pick]
                {*}$report "tia: pass [expr {$pass + 1}], $role [dict get $best params $role],\
                    [::hipla::rank::describe $best]"
            }
        }
        if {!$changed} break
    }
    return [dict create best $best evaluated $evaluated plan $plan]
}

proc ::hipla::tia::sizes_key {params} {
    variable ladders
    return [lmap role [dict keys $ladders] {dict get $params $role}]
}

# Write the parameter file
proc ::hipla::tia::text {params header notes entries} {
    variable schema
    set lines [list $header "# Widths, lengths and sides in um, currents in A, resistance in Ohm, capacitance in F" ""]
    foreach key [dict keys $schema] {
        if {$key eq "ibias"} {
            lappend lines "ibias [dict get $params ibias]"
        } else {
            lappend lines "$key {[dict get $params $key]}"
        }
    }
    set text "[join $lines \n]\n\n"
    foreach line $notes {
        append text "# $line\n"
    }
    append text "predicted \{\n"
    set rows {}
    foreach entry $entries {
        if {[dict get $entry kind] ne "row"} continue
        dict lappend rows [dict get $entry row] $entry
    }
    dict for {row list} $rows {
        append text "    $row \{\n"
        foreach entry $list {
            append text [format "        %s {figure %s held %s margin %s}\n" [dict get $entry corner] \
                [::hipla::params::number [dict get $entry figure]] [::hipla::params::number [dict get $entry held]] \
                [format %.4f [dict get $entry margin]]]
        }
        append text "    \}\n"
    }
    append text "\}\n"
    return $text
}

# Size, check and write
# Nothing is written unless the search and the ngspice check both succeed.
proc ::hipla::tia::run {args} {
    variable root
    variable generator
    variable start
    set options [dict merge [dict create -limits [file join $root signoff tia.limits.toml] \
        -config signoff/tia.toml -params [file join $root design tia.params] -start {} \
        -tables [file join $root build tables] -jobs 1 -check 1 -report puts] $args]
    if {[dict size $options] != 8} {
        error "tia: unknown option in '$args'"
    }
    set report [dict get $options -report]
    set spec [::hipla::spec::read [dict get $options -limits]]
    if {[dict get $options -start] eq {}} {
        set params [parse $start "the built-in start"]
    } else {
        set params [read_params [dict get $options -start]]
    }
    set tables [dict get $options -tables]

    # Size the start's feedback pair
    # A specification that no feedback pair meets stops here, before the
    # ladders' tables are needed.
    set params [feedback $params $spec $tables]

    # Check the ladders' tables
    set needed [ladder_tables $params $spec]
    set missing [lmap name $needed {
        expr {[file isfile [file join $tables $name]] ? [continue] : [file join $tables $name]}
    }]
    if {[llength $missing] > 0} {
        error "tia: [llength $missing] tables are missing, the first [lindex $missing 0]\
            (make tia-tables builds them)"
    }

    # Search on the pool
    set jobs [dict get $options -jobs]
    if {$jobs > 1} {
        ::hipla::pool::start $jobs {hipla::tia}
    }
    try {
        set found [search $params $spec $tables $report]
    } finally {
        if {$jobs > 1} {
            ::hipla::pool::stop
        }
    }
    set best [dict get $found best]
    ::hipla::rank::require_feasible $best [dict get $found evaluated]
    set params [dict get $best params]
    {*}$report "tia: [dict get $found evaluated] candidates, [::hipla::rank::describe $best]"

    set limits [file normalize [dict get $options -limits]]
    if {[string first [file normalize $root]/ $limits] == 0} {
        set limits [string range $limits [string length [file normalize $root]/] end]
    }
    set header "# Generated by $generator from $limits; do not edit"
    set notes [list \
        "Figures of the front-end model at each row's corners, in the limits file's units: the figure," \
        "the figure held against the limit and the relative margin. Each figure is the worse of R_f with" \
        "the card's temperature coefficient and R_f as ngspice simulates it, without one." \
        [format "Least margin %.4f, %s at %s." [dict get $best least] [dict get $best worst row] \
            [dict get $best worst corner]]]

    # Check in ngspice
    if {[dict get $options -check]} {
        set text [text $params $header $notes [dict get $best entries]]
        set check [::hipla::verify::run $params [file join $root build verify tia] -config [dict get $options -config] \
            -jobs [expr {max(2, $jobs)}] -report $report -generator $generator -file design/tia.params \
            -text $text -benches {tia_ac tia_dc tia_supply} -build [list [list [info nameofexecutable] bin/hipla netlist]] \
            -cells {}]
        if {![dict get $check passed]} {
            error "tia: the chosen sizes fail in ngspice: [join [dict get $check reasons] {; }]"
        }
        set checked [::hipla::verify::checked $best $check [dict get $found plan] $::hipla::tia::errors]
        ::hipla::verify::report $report $checked
        lappend notes [format "In ngspice on the schematic with the rows' own samples: least margin %.4f, %s." \
            [dict get $checked checked least] [dict get $checked checked row]]
    }

    set text [text $params $header $notes [dict get $best entries]]
    set channel [open [dict get $options -params] w]
    puts -nonewline $channel $text
    close $channel
    return [dict create params $params best $best evaluated [dict get $found evaluated]]
}

package provide hipla::tia 0.1
