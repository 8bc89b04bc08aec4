# ngspice runner tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require hipla::spice

configure -verbose {start pass skip body error}
configure {*}$argv

set cases [file join $root tests cases]
set run [file join $root build run spice]
file mkdir $run

# Write a data file in the run folder
proc data_file {name text} {
    set folder [file join $::run data]
    file mkdir $folder
    set path [file join $folder $name.data]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Build a 1 V, 1 kohm deck around control lines
proc deck {title lines} {
    join [list "* $title" "V1 a 0 1" "R1 a 0 1k" ".control" "op" {*}$lines ".endc" ".end" ""] \n
}

proc run_deck {name title lines {required {}}} {
    ::hipla::spice::run [file join $::run $name] [deck $title $lines] $required
}

set names " v-sweep         v(d)            i(vd) \n"
set first " 0.00000000e+00  6.00000000e-01  1.64138000e-14 \n"
set second " 1.00000000e-02  6.00000000e-01  2.14124000e-14 \n"

# Read whole files
test spice-1.1 {a file reads back with every byte, its last newline kept} -body {
    set text [::hipla::spice::slurp [file join $cases spice_slurp.txt]]
    list [string length $text] [llength [split $text \n]] [string index $text end] [lrange [split $text \n] 1 2]
} -result [list 114 4 \n [list {line {two} with "quotes" and $dollar} "\ttab and a trailing space "]]

test spice-1.2 {a missing file fails} -body {
    ::hipla::spice::slurp [file join $cases spice_nothing_here.txt]
} -returnCodes error -match glob -result {spice: *spice_nothing_here.txt*}

test spice-1.3 {a folder fails} -body {
    ::hipla::spice::slurp $cases
} -returnCodes error -match glob -result {spice: cannot read */tests/cases: *directory}

# Read wrdata files
test spice-2.1 {a data file reads into names and rows} -body {
    set data [::hipla::spice::read_data [data_file good $names$first$second]]
    list [dict get $data names] [lindex [dict get $data rows] 1]
} -result {{v-sweep v(d) i(vd)} {1.00000000e-02 6.00000000e-01 2.14124000e-14}}

foreach {number name text pattern} [list \
    2 short   "$names$first 1.0e-02  6.0e-01\n"                {spice: line 3 of */short.data has 2 values for 3 vectors} \
    3 long    "$names 0.0  6.0e-01  1.6e-14  0.0\n$second"     {spice: line 2 of */long.data has 4 values for 3 vectors} \
    4 blank   "$names$first\n$second"                          {spice: line 3 of */blank.data has 0 values for 3 vectors} \
    5 nan     "$names$first 1.0e-02  nan  2.1e-14\n"           {spice: line 3 of */nan.data has the value 'nan'} \
    6 inf     "$names 0.0  -inf  1.6e-14\n$second"             {spice: line 2 of */inf.data has the value '-inf'} \
    7 hex     "$names 0x0  6.0e-01  1.6e-14\n"                 {spice: line 2 of */hex.data has the value '0x0'} \
    8 unit    "$names 0.0  0.6V  1.6e-14\n"                    {spice: line 2 of */unit.data has the value '0.6V'} \
    9 octal   "$names 0o0  6.0e-01  1.6e-14\n"                 {spice: line 2 of */octal.data has the value '0o0'} \
    10 binary "$names 0b1  6.0e-01  1.6e-14\n"                 {spice: line 2 of */binary.data has the value '0b1'} \
    11 nonames "$first$second"                                 {spice: */nonames.data has no vector names} \
    12 empty  ""                                               {spice: */empty.data has no vector names} \
    13 norows $names                                           {spice: */norows.data *} \
] {
    test spice-2.$number "data file $name fails" -body {
        ::hipla::spice::read_data [data_file $name $text]
    } -returnCodes error -match glob -result $pattern
}

test spice-2.14 {a missing data file fails} -body {
    ::hipla::spice::read_data [file join $run data nothing_here.data]
} -returnCodes error -match glob -result {spice: no data file */nothing_here.data}

test spice-2.15 {signed, bare and dotted decimals read, and a single row is enough} -body {
    dict get [::hipla::spice::read_data [data_file forms "$names -1.0e-02  +6.0e-01  .5\n"]] rows
} -result {{-1.0e-02 +6.0e-01 .5}}

test spice-2.16 {a whole number with a leading zero, which Tcl reads as octal, fails} -body {
    ::hipla::spice::read_data [data_file leading_zero "$names 010  6.0e-01  1.6e-14\n"]
} -returnCodes error -match glob -result {spice: line 2 of */leading_zero.data has the value '010'}

# Run ngspice
test spice-3.1 {a 1 V, 1 kohm deck gives 1 mA, with the limits and the seed written in} -body {
    set figures [run_deck good "Deck that prints its current" {"let current = -i(V1)" "print current"} current]
    puts "spice: figures $figures"
    set written [::hipla::spice::slurp [file join $run good deck.sp]]
    list $figures [expr {$written eq [join {
        "* Deck that prints its current" "V1 a 0 1" "R1 a 0 1k"
        ".option itl1=200 itl2=100 seed=1" ".control" "set num_threads=1" "set rndseed=1"
        "op" "let current = -i(V1)" "print current" ".endc" ".end" ""} \n]}]
} -result {{current 1.000000e-03} 1}

test spice-3.2 {echoed and printed figures are read together, negative ones too} -body {
    set figures [run_deck figures "Deck that prints two figures" {"let drop = i(V1)" "print drop" "echo gain = 2.5"} \
        {drop gain}]
    list [dict keys $figures] [expr {[dict get $figures drop] == -1e-3}] [dict get $figures gain]
} -result {{drop gain} 1 2.5}

test spice-3.3 {a warning line does not fail} -body {
    run_deck warning "Deck that warns" {"echo Warning: the deck warns" "echo volts = 1"} volts
} -result {volts 1}

# Refuse failed runs
foreach {number line} {
    1 {Error: the deck fails}
    2 {ERROR the deck fails}
    3 {simulation interrupted}
    4 {Timestep too small}
    5 {no convergence in the DC point}
    6 {Iteration limit reached}
    7 {singular matrix}
    8 {could not find a valid modelname}
} {
    test spice-4.$number "the log line '$line' fails" -body {
        run_deck fatal_$number "Deck that echoes a fatal line" [list "echo $line"]
    } -returnCodes error -match glob -result "spice: '$line' in */fatal_$number/run.log"
}

foreach {number name value} {
    9 nan  nan
    10 inf -inf
    11 unit 1e-3A
    12 hex 0x10
} {
    test spice-4.$number "a figure printed as '$value' fails" -body {
        run_deck figure_$name "Deck that prints a garbled figure" [list "echo current = $value"] current
    } -returnCodes error -match glob -result "spice: figure current is '$value' in */figure_$name/run.log"
}

test spice-4.13 {a figure printed twice with unequal values fails, in both orders} -body {
    list [catch {run_deck twice_rising "Deck that prints a figure twice" {"echo gain = 1" "echo gain = 2"}} rising] \
        $rising [catch {run_deck twice_falling "Deck that prints a figure twice" {"echo gain = 2" "echo gain = 1"}} falling] \
        $falling
} -match glob -result {1 {spice: *gain*} 1 {spice: *gain*}}

test spice-4.14 {a missing required figure fails, the one present passes} -body {
    list [catch {run_deck required "Deck that prints one figure of two" {"echo current = 1"} {current voltage}} message] \
        $message [run_deck present "Deck that prints one figure of two" {"echo current = 1"} current]
} -match glob -result {1 {spice: no figure voltage in */required/run.log} {current 1}}

test spice-4.15 {a deck that ngspice rejects fails} -body {
    ::hipla::spice::run [file join $run rejected] [join {
        "* Deck that calls a subcircuit nobody defines" "V1 a 0 1" "X1 a 0 hipla_no_such_cell"
        ".control" "op" "print v(a)" ".endc" ".end" ""} \n]
} -returnCodes error -match glob -result {spice: ngspice failed *; see */rejected/run.log}

test spice-4.16 {a deck without a control block fails} -body {
    ::hipla::spice::run [file join $run no_control] "* Deck without a control block\nV1 a 0 1\n.end\n"
} -returnCodes error -match glob -result {spice: the deck for */no_control has no .control block}

test spice-4.17 {a missing ngspice fails} -setup {
    set path $env(PATH)
    set env(PATH) ""
} -body {
    run_deck no_ngspice "Deck for a machine without ngspice" {"echo current = 1"} current
} -cleanup {
    set env(PATH) $path
} -returnCodes error -match glob -result {spice: ngspice *ngspice*}

test spice-4.18 {a figure printed twice with equal values passes} -body {
    run_deck twice_equal "Deck that prints a figure twice" {"echo gain = 2" "echo gain = 2.0"} gain
} -result {gain 2.0}

test spice-4.19 {a figure printed with a leading zero, which Tcl reads as octal, fails} -body {
    run_deck figure_leading_zero "Deck that prints a garbled figure" {"echo current = 010"} current
} -returnCodes error -match glob -result {spice: figure current is '010' in */figure_leading_zero/run.log}

cleanupTests
