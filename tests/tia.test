# Front-end tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require hipla::tia
package require hipla::spice
package require hipla::netlist

configure -verbose {start pass skip body error}
configure {*}$argv

set cases [file join $root tests cases]
set run [file join $root build run tia]
set tables [file join $root build tables]
set spec [::hipla::spec::read [file join $root signoff tia.limits.toml]]
set params [::hipla::tia::read_params [file join $root design tia.params]]
set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set kit [file join $pdk sky130A]

proc fresh {name} {
    set folder [file join $::run $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

proc corner {name} {
    ::hipla::spec::corner $::spec $name
}

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Read the parameters
test tia-1.1 {the committed parameters read and name every role} -body {
    lsort [dict keys [dict remove $params predicted]]
} -result [lsort {photodiode bias tail sink pbias reference input mirror output compensation feedback ibias}]

test tia-1.2 {a missing key fails naming it} -body {
    ::hipla::tia::parse [string map {"mirror \{" "mirrored \{"} [slurp [file join $root design tia.params]]] case
} -returnCodes error -result {case: unknown key 'mirrored'}

test tia-1.3 {a garbled size fails} -body {
    ::hipla::tia::parse [regsub {input \{w [0-9.]+} [slurp [file join $root design tia.params]] "input \{w 4x"] case
} -returnCodes error -match glob -result {case: *input.w*}

test tia-1.4 {a fractional multiple fails} -body {
    ::hipla::tia::parse [regsub {output \{m [0-9]+\}} [slurp [file join $root design tia.params]] "output \{m 2.5\}"] case
} -returnCodes error -result {case: key 'output.m' must be a whole number, got '2.5'}

test tia-1.5 {a missing file fails} -body {
    ::hipla::tia::read_params [file join $run nothing.params]
} -returnCodes error -match glob -result {tia: cannot read *nothing.params}

test tia-1.6 {the netlist writer draws the opamp, the feedback pair and the photodiode} -body {
    set text [::hipla::netlist::tia $params design/tia.params]
    list [regexp -line {^\.subckt tia VDD GND IBIAS OUT$} $text] \
        [regexp -line {^XM1 N1 PD TAIL GND sky130_fd_pr__nfet_01v8 } $text] \
        [regexp -line {^XRF OUT PD GND sky130_fd_pr__res_xhigh_po_0p35 l=} $text] \
        [regexp -line {^XCF OUT PD sky130_fd_pr__cap_mim_m3_1 } $text] \
        [regexp -line {^XD GND PD sky130_fd_pr__diode_pw2nd_05v5 area=400 perim=80$} $text] \
        [regexp -line {^[RCLIVEGFHBK]} $text]
} -result {1 1 1 1 1 0}

test tia-1.7 {the committed netlist is the one the parameters write} -body {
    expr {[slurp [file join $root cells tia.spice]] eq [::hipla::netlist::tia $params design/tia.params]}
} -result 1

# Check the feedback pole by hand
# At ss_cold the card gives 2300 Ohm/sq and tc1 = -1.47e-3 - 5e-7 * 2300 =
# -2.62e-3/K with tc2 = 2.7e-6/K^2 about 25 C, a body of (l - 0.0592) squares
# over 0.35 - 0.056 - 0.0672 * 0.34 um, and two heads of 188.2 / (w_eff + 1.41)
# Ohm that keep their own small coefficient. The MIM at cap high gives
# 2.23 fF/um2 on a side 0.245 um longer than drawn.
test tia-2.1 {the model's feedback pole at ss_cold matches a hand calculation within 0.5 %} -body {
    set model [::hipla::tia::model $params [corner ss_cold] -tables $tables]
    set length [dict get $params feedback l]
    set side [dict get $params feedback side]
    set width [expr {0.35 - 0.056 - 0.0672 * (0.69 - 0.35)}]
    set delta [expr {-40.0 - 25.0}]
    set body [expr {2300.0 * ($length - 0.0592) / $width * (1 - 2.62e-3 * $delta + 2.7e-6 * $delta ** 2)}]
    set head [expr {188.2 / ($width + 1.41) * (1 + 4.3e-4 * 65 - 1.3e-5 * 65 ** 2)}]
    set resistance [expr {$body + 2 * $head}]
    set capacitance [expr {2.23e-15 * ($side + 0.245) ** 2}]
    set hand [expr {1.0 / (2 * acos(-1) * $resistance * $capacitance)}]
    set pole [dict get [::hipla::tia::predict $model] pole]
    puts [format "tia: pole %.4g Hz, hand %.4g Hz (R %.4g Ohm, C %.4g F)" $pole $hand $resistance $capacitance]
    expr {abs($pole / $hand - 1) < 0.005}
} -result 1

# Hold review finding R1
test tia-2.2 {the chosen pair meets bandwidth and span at the slowest, highest-resistance corner} -body {
    set model [::hipla::tia::model $params [corner ss_cold] -tables $tables -tc 1]
    set figures [::hipla::tia::predict $model]
    set bandwidth [dict get $figures bandwidth 10e-9]
    set room [dict get $figures room]
    puts [format "tia: ss_cold by the card: R_f %.4g Ohm, f3db %.2f kHz, room %.1f mV at 50 nA" \
        [dict get $figures rf] [expr {$bandwidth / 1e3}] [expr {$room * 1e3}]]
    list [expr {$bandwidth >= 20e3}] [expr {$room >= $::hipla::tia::span_reserve - 1e-3}] \
        [expr {[dict get $figures rf] > 1.3 * [dict get $params feedback r]}]
} -result {1 1 1}

test tia-2.3 {without the coefficient R_f at ss_cold is its tt figure times 2300 / 2000} -body {
    set cold [::hipla::tia::model $params [corner ss_cold] -tables $tables -tc 0]
    set typical [::hipla::tia::model $params [corner tt] -tables $tables -tc 0]
    set ratio [expr {[dict get $cold rf] / [dict get $typical rf]}]
    puts [format "tia: R_f without the coefficient %.4g Ohm at ss_cold, %.4g Ohm at tt" [dict get $cold rf] \
        [dict get $typical rf]]
    expr {abs($ratio - 1.15) < 0.002}
} -result 1

# Check the small-signal solver
test tia-3.1 {a bare RC network falls by 3 dB at 1 / (2 pi R C)} -body {
    set network [dict create transistors {} conductances {4 0 1e-7 1 4 1e-3 2 0 1 3 0 1 5 0 1} \
        capacitances {4 0 1e-12} pd_cap 0]
    set response [::hipla::tia::response $network]
    set hand [expr {1.0 / (2 * acos(-1) * 1e7 * 1e-12)}]
    list [expr {abs([dict get $response f3db] / $hand - 1) < 1e-3}] [format %.3f [dict get $response peaking]]
} -result {1 0.000}

test tia-3.2 {a network that never falls by 3 dB fails} -body {
    ::hipla::tia::response [dict create transistors {} conductances {4 0 1e-7 1 4 1e-3 2 0 1 3 0 1 5 0 1} \
        capacitances {} pd_cap 0]
} -returnCodes error -match glob -result {tia: the response does not fall by 3 dB*}

# Peak a gyrator tank
# Two transconductors of 1 uS with 1 pF make a 1 H inductor at node 3, which
# resonates with its own 1 pF at 159 kHz. 5 MOhm across the tank gives Q = 5,
# so the output node peaks at g^2 R / (C w0) = 5 times its low-frequency
# level, 13.98 dB.
test tia-3.3 {a resonant network shows its peaking in the right sense and size} -body {
    set forward {gm 1e-6 gds 0 gmb 0 cgg 0 cgs 0 cgd 0}
    set backward {gm -1e-6 gds 0 gmb 0 cgg 0 cgs 0 cgd 0}
    set network [dict create transistors [list [list 3 4 0 $forward 0] [list 4 3 0 $backward 0]] \
        conductances {1 3 1.0 3 0 2e-7 2 0 1 5 0 1} capacitances {3 0 1e-12 4 0 1e-12} pd_cap 0]
    set response [::hipla::tia::response $network]
    puts [format "tia: tank peaking %.3f dB" [dict get $response peaking]]
    expr {abs([dict get $response peaking] - 13.98) < 0.3}
} -result 1

test tia-3.4 {a singular small-signal matrix fails} -body {
    ::hipla::tia::solve {{{0 0} {0 0}} {{0 0} {1 0}}} {{1 0} {0 0}}
} -returnCodes error -result {tia: the small-signal matrix is singular}

# Pick the worse view
test tia-4.1 {the sizing plan holds every binding row the model predicts and skips the stretch rows} -body {
    set plan [::hipla::tia::plan $spec]
    list [lmap row [dict get $plan rows] {dict get $row name}] [lsort [dict get $plan skipped]]
} -result {{bandwidth bandwidth_extremes fpn_extremes peaking fpn supply} {linearity noise offset predict_bandwidth}}

test tia-4.2 {a room just under the reserve fails the span constraint and one just over holds} -body {
    set plan [dict create rows {} corners {tt}]
    set under [::hipla::tia::table $plan [dict create tt [dict create room {value 0.0499 limit 0.05}]]]
    set over [::hipla::tia::table $plan [dict create tt [dict create room {value 0.0501 limit 0.05}]]]
    list [expr {[dict get [lindex $under 0] margin] < 0}] [expr {[dict get [lindex $over 0] margin] > 0}]
} -result {1 1}

test tia-4.3 {limits without a bandwidth row fail} -body {
    ::hipla::tia::bandwidth_limit [dict create spec {{name supply figure tia_supply.idd max 10}}]
} -returnCodes error -result {tia: the limits have no bandwidth row with a min (tia_ac.f3db)}

test tia-4.4 {the greater of two bandwidth limits counts, in either order} -body {
    set first [dict create spec {{name a figure tia_ac.f3db min 20} {name b figure tia_ac.f3db min 30}}]
    set second [dict create spec {{name b figure tia_ac.f3db min 30} {name a figure tia_ac.f3db min 20}}]
    list [::hipla::tia::bandwidth_limit $first] [::hipla::tia::bandwidth_limit $second]
} -result {{30000.0 b} {30000.0 b}}

# Take the worse view both ways
# By the card R_f is the larger at ss_cold and the smaller at ff_hot, so the
# worse bandwidth comes from a different view at each.
test tia-4.5 {the measured bandwidth is the card's at ss_cold and ngspice's view at ff_hot} -body {
    set result {}
    foreach name {ss_cold ff_hot} {
        set point [dict create corner [corner $name] figures {bandwidth}]
        set measured [dict get [::hipla::tia::measure $params $point $tables] bandwidth value]
        set views {}
        foreach tc {1 0} {
            set model [::hipla::tia::model $params [corner $name] -tables $tables -tc $tc]
            set network [::hipla::tia::network $model [::hipla::tia::operating $model 10e-9]]
            lappend views [dict get [::hipla::tia::response $network] f3db]
        }
        puts [format "tia: %s bandwidth by the card %.2f kHz, without the coefficient %.2f kHz, measured %.2f kHz" \
            $name [expr {[lindex $views 0] / 1e3}] [expr {[lindex $views 1] / 1e3}] [expr {$measured / 1e3}]]
        lappend result [lsearch -exact $views $measured]
    }
    set result
} -result {0 1}

test tia-4.6 {the span's shortest resistor is set at ss_cold by the card} -body {
    lassign [::hipla::tia::resistor_length $params $spec $tables] length worst
    list $length [lrange $worst 0 1]
} -result [list [dict get $params feedback l] {ss_cold 1}]

# Refuse an infeasible specification
# The copy asks 2000 kHz, and the span's R_f would need a feedback capacitor
# smaller than the smallest MIM.
test tia-5.1 {limits that no feedback pair can meet fail naming the row and leave the parameters as they were} -body {
    set folder [fresh infeasible]
    set copy [file join $folder tia.params]
    file copy [file join $root design tia.params] $copy
    set before [slurp $copy]
    set code [catch {::hipla::tia::run -limits [file join $cases tia_infeasible.limits.toml] -params $copy \
        -start $copy -jobs 1 -check 0 -report {apply {{line} {}}}} message]
    puts "tia: $message"
    list $code [string match "tia: no feedback pair meets row bandwidth*" $message] [expr {[slurp $copy] eq $before}]
} -result {1 1 1}

# Hold the smallest MIM
# At the committed R_f a 680 kHz row still leaves a 2 um side, and 685 kHz
# does not.
test tia-5.2 {a bandwidth row just past the smallest MIM fails and one just inside holds} -body {
    set inside [::hipla::tia::capacitor_side $params $spec $tables {680e3 bandwidth}]
    set code [catch {::hipla::tia::capacitor_side $params $spec $tables {685e3 bandwidth}} message]
    list $inside $code [string match "tia: no feedback pair meets row bandwidth*" $message]
} -result {2.0 1 1}

# Raise the span reserve
# A larger reserve shrinks the room at ss_cold by the card until the resistor
# falls under its 10 um floor at 0.745 V and the room is gone at 0.75 V.
proc with_reserve {reserve} {
    set kept $::hipla::tia::span_reserve
    set ::hipla::tia::span_reserve $reserve
    try {
        catch {::hipla::tia::resistor_length $::params $::spec $::tables} result
    } finally {
        set ::hipla::tia::span_reserve $kept
    }
    return $result
}

test tia-5.3 {a span just past the 10 um shortest resistor fails and one just inside holds} -body {
    set inside [with_reserve 0.74]
    set past [with_reserve 0.745]
    puts "tia: reserve 0.74 V gives [lindex $inside 0] um; 0.745 V gives: $past"
    list [expr {[lindex $inside 0] >= 10}] [string match "tia: no R_f meets row linearity*10 um shortest*" $past]
} -result {1 1}

test tia-5.4 {a reserve that leaves no room at all fails naming the row} -body {
    set past [with_reserve 0.75]
    puts "tia: reserve 0.75 V gives: $past"
    string match "tia: no R_f meets row linearity: at ss_cold *leave no room*" $past
} -result 1

# Check tables against ngspice
proc operating_point {device width length vgs vds vsb} {
    set sign [dict get $::hipla::gmid::polarity $device]
    set instance [::hipla::gmid::instance $device]
    set lines [list "* $device operating point"]
    lappend lines {*}[::hipla::kit::corner_lines [::hipla::kit::root] [corner tt]]
    lappend lines "Vd d 0 dc [expr {$sign * $vds}]" "Vg g 0 dc [expr {$sign * $vgs}]" \
        "Vb b 0 dc [expr {-$sign * $vsb}]" \
        "XM d g 0 b sky130_fd_pr__$device w=$width l=$length" \
        .control op "let drain = @$instance\[id\]" "let transconductance = @$instance\[gm\]" \
        {echo "id = $&drain"} {echo "gm = $&transconductance"} .endc .end
    set folder [file join $::run op_${device}_w${width}_l${length}_vgs$vgs]
    return [::hipla::spice::run $folder [join $lines \n] {id gm}]
}

# Read the pfets at their own points
test tia-6.1 {the pfet tables at the committed sizes agree with ngspice operating points within 3 %} -body {
    set model [::hipla::tia::model $params [corner tt] -tables $tables]
    set point [::hipla::tia::operating $model 10e-9]
    set worst 0
    foreach {role vsg vsd} [list mirror [dict get $point vsg3] [dict get $point vsg3] \
            pbias [dict get $point vsg_pb] [dict get $point vsg_pb]] {
        set size [dict get $params $role]
        set table [::hipla::tia::device $model $role $vsg $vsd 0.0]
        set simulated [operating_point pfet_01v8 [dict get $size w] [dict get $size l] \
            [format %.4f $vsg] [format %.4f $vsd] 0.0]
        foreach name {id gm} {
            set error [expr {100.0 * ([dict get $table $name] / [dict get $simulated $name] - 1)}]
            puts [format "tia: pfet %s W %s L %s V_SG %.4f: %s table %.4g, ngspice %.4g (%+.2f %%)" $role \
                [dict get $size w] [dict get $size l] $vsg $name [dict get $table $name] \
                [dict get $simulated $name] $error]
            set worst [expr {max($worst, abs($error))}]
        }
    }
    expr {$worst <= 3}
} -result 1

# Check the offset law
# Every sample is its own opamp, as a follower at the reference, biased from
# one ideal gate source, so that the spread of output less input is the input
# offset. 200 samples read sigma within about 5 %.
test tia-7.1 {the model's offset sigma agrees with a 200-sample Monte Carlo of the opamp within 15 %} -body {
    set model [::hipla::tia::model $params [corner tt] -tables $tables]
    set point [::hipla::tia::operating $model 10e-9]
    set predicted [dict get [::hipla::tia::spread $model $point] offset]
    set text [::hipla::netlist::tia $params design/tia.params]
    set devices {}
    foreach line [split $text \n] {
        if {[regexp {^X(MT|M1|M2|M3|M4|M6|M7|CC) } $line]} {
            lappend devices $line
        }
    }
    set lines [list "* opamp offset, 200 samples"]
    lappend lines {*}[::hipla::kit::corner_lines [::hipla::kit::root] [corner tt] 1]
    lappend lines ".subckt opamp VDD GND IBIAS PD REF OUT" {*}$devices ".ends opamp"
    lappend lines "Vdd VDD 0 1.8" [format "Vb IBIAS 0 %.6f" [dict get $point vb]] \
        [format "Vref REF 0 %.6f" [dict get $point vref]]
    set samples 200
    for {set k 0} {$k < $samples} {incr k} {
        lappend lines "X$k VDD 0 IBIAS OUT$k REF OUT$k opamp"
    }
    lappend lines .control op
    for {set k 0} {$k < $samples} {incr k} {
        lappend lines "let offset = (v(out$k) - v(ref)) * 1000" "echo \"offset$k = \$&offset\""
    }
    lappend lines .endc .end
    set figures [::hipla::spice::run [fresh offset] [join $lines \n]]
    set values [lmap k [lsearch -all -inline [dict keys $figures] offset*] {dict get $figures $k}]
    set mean [expr {[::tcl::mathop::+ {*}$values] / [llength $values]}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($sum / ([llength $values] - 1))}]
    puts [format "tia: offset sigma %.3f mV over %d samples (mean %.3f mV), model %.3f mV" $sigma \
        [llength $values] $mean [expr {$predicted * 1e3}]]
    list [llength $values] [expr {abs($predicted * 1e3 / $sigma - 1) <= 0.15}]
} -result {200 1}

# Check the linearity figure
# Fit the five points again
proc hand_linearity {points} {
    set xs {}
    for {set k 0} {$k < 5} {incr k} {
        lappend xs [expr {500e-12 + $k * 12.375e-9}]
    }
    set mx [expr {[::tcl::mathop::+ {*}$xs] / 5.0}]
    set my [expr {[::tcl::mathop::+ {*}$points] / 5.0}]
    set sxy 0.0
    set sxx 0.0
    foreach x $xs y $points {
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
    }
    set slope [expr {$sxy / $sxx}]
    set worst 0.0
    foreach x $xs y $points {
        set worst [expr {max($worst, abs($y - ($my + $slope * ($x - $mx))))}]
    }
    return [expr {$worst / ([lindex $points end] - [lindex $points 0]) * 100}]
}

proc dc_bench {name vdd} {
    set folder [fresh $name]
    set here [pwd]
    cd $::root
    try {
        exec signoff sim signoff/tia.toml tia_dc --schematic --corner tt --samples 0 --at vdd=$vdd --out $folder 2>@1
    } finally {
        cd $here
    }
    set logs [glob -directory [file join $folder spec tia_dc] */run.log]
    if {[llength $logs] != 1} {
        error "tia: expected one dc run, found [llength $logs]"
    }
    set figures {}
    foreach line [split [slurp [lindex $logs 0]] \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> key value]} {
            dict set figures $key $value
        }
    }
    return $figures
}

# Bend the line at 1.3 V
# At 1.8 V the line is straight to about 1e-5 %, below what the bench's six
# printed digits can resolve by hand, so both are only held under 1e-3 %. At
# 1.3 V the output pfet leaves saturation near 50 nA and the figure is large
# enough to compare.
test tia-8.1 {the dc bench's linearity matches a hand straight-line fit of its five points} -body {
    set result {}
    foreach {name vdd} {nominal 1.8 bent 1.3} {
        set figures [dc_bench $name $vdd]
        set points [lmap k {1 2 3 4 5} {dict get $figures vout_p$k}]
        set hand [hand_linearity $points]
        set bench [dict get $figures linearity_err]
        puts [format "tia: %s V: bench %.6g %%, hand %.6g %%" $vdd $bench $hand]
        dict set result $name [list $bench $hand]
    }
    lassign [dict get $result nominal] bench hand
    lassign [dict get $result bent] bent_bench bent_hand
    list [expr {$bench < 1e-3 && $hand < 1e-3}] [expr {$bent_hand > 0.1}] \
        [expr {abs($bent_bench / $bent_hand - 1) < 0.01}]
} -result {1 1 1}

# Refuse a bare predict run
test tia-9.1 {the predict bench fails without signoff's settings} -body {
    exec env -u SIGNOFF_CORNER tclsh [file join $root bench tia_predict.tcl]
} -returnCodes error -result {tia_predict: SIGNOFF_CORNER is not set; signoff sets it when it runs this bench}

test tia-9.2 {the predict bench fails on a missing netlist} -body {
    exec env SIGNOFF_CORNER=tt SIGNOFF_DIR=[fresh predict] SIGNOFF_HEADER=[file join $root signoff tia.param] \
        SIGNOFF_NETLIST=[file join $run nothing.spice] SIGNOFF_IPH=10n SIGNOFF_VDD=1.8 SIGNOFF_TEMP=27 \
        tclsh [file join $root bench tia_predict.tcl]
} -returnCodes error -match glob -result {tia_predict: no file *nothing.spice}

cleanupTests
