# Parameter file reader

namespace eval ::hipla::params {
    namespace export read parse

    # List the required keys
    variable schema {
        photodiode {width height}
        load {w l}
        follower {w l}
        select {w l}
        keeper {w l}
        mirror {w l ratio}
        ibias {}
    }

    # Allow the predicted section
    variable optional {predicted}
    variable predicted_fields {figure held margin}
}

# Read a parameter file
proc ::hipla::params::read {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "params: cannot read $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    return [parse $text $path]
}

# Parse and check the text
proc ::hipla::params::parse {text {source "params"}} {
    variable schema
    variable optional
    set body [checked $text $source $schema $optional]

    # Require a whole mirror ratio
    set ratio [dict get $body mirror ratio]
    if {![regexp {^[1-9][0-9]*$} $ratio]} {
        error "$source: key 'mirror.ratio' must be a whole number, got '$ratio'"
    }

    if {[dict exists $body predicted]} {
        check_predicted $source [dict get $body predicted]
    }
    return $body
}

# Check a parameter dict against a schema
# Each key of the schema lists its numeric fields, or none for a plain number.
proc ::hipla::params::checked {text source schema optional} {
    set body {}
    foreach line [split $text \n] {
        if {[string match "#*" [string trim $line]]} continue
        append body $line \n
    }
    if {[catch {dict size $body} message]} {
        error "$source: not a Tcl dict ($message)"
    }
    check_unique $source "" $body

    # Check keys in both directions
    dict for {key value} $body {
        if {![dict exists $schema $key] && $key ni $optional} {
            error "$source: unknown key '$key'"
        }
    }
    dict for {key fields} $schema {
        if {![dict exists $body $key]} {
            error "$source: missing key '$key'"
        }
        set value [dict get $body $key]
        if {[llength $fields] == 0} {
            check_number $source $key $value
            continue
        }
        if {[catch {dict size $value}]} {
            error "$source: key '$key' is not a dict of [join $fields {, }]"
        }
        check_unique $source $key. $value
        dict for {field number} $value {
            if {$field ni $fields} {
                error "$source: unknown key '$key.$field'"
            }
        }
        foreach field $fields {
            if {![dict exists $value $field]} {
                error "$source: missing key '$key.$field'"
            }
            check_number $source $key.$field [dict get $value $field]
        }
    }
    return $body
}

# Check the predicted section
proc ::hipla::params::check_predicted {source predicted} {
    variable predicted_fields
    set real {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    if {[catch {dict size $predicted}] || [dict size $predicted] == 0} {
        error "$source: key 'predicted' is not a dict of rows"
    }
    check_unique $source predicted. $predicted
    dict for {row corners} $predicted {
        if {![regexp {^\w+$} $row]} {
            error "$source: key 'predicted.$row' is not a row name"
        }
        if {[catch {dict size $corners}] || [dict size $corners] == 0} {
            error "$source: key 'predicted.$row' is not a dict of corners"
        }
        check_unique $source predicted.$row. $corners
        dict for {corner entry} $corners {
            set key predicted.$row.$corner
            if {![regexp {^\w+$} $corner]} {
                error "$source: key '$key' is not a corner name"
            }
            if {[catch {dict size $entry}]} {
                error "$source: key '$key' is not a dict of [join $predicted_fields {, }]"
            }
            check_unique $source $key. $entry
            dict for {field value} $entry {
                if {$field ni $predicted_fields} {
                    error "$source: unknown key '$key.$field'"
                }
            }
            foreach field $predicted_fields {
                if {![dict exists $entry $field]} {
                    error "$source: missing key '$key.$field'"
                }
                set value [dict get $entry $field]
                if {![regexp $real $value]} {
                    error "$source: key '$key.$field' must be a number, got '$value'"
                }
            }
        }
    }
}

# Refuse a key given twice, because a dict keeps only the last.
proc ::hipla::params::check_unique {source prefix pairs} {
    set seen {}
    foreach {key value} $pairs {
        if {$key in $seen} {
            error "$source: key '$prefix$key' is given twice"
        }
        lappend seen $key
    }
}

proc ::hipla::params::check_number {source key value} {
    if {![positive $value]} {
        error "$source: key '$key' must be a positive number, got '$value'"
    }
}

# Accept a plain positive decimal
# Tcl also reads NaN, Inf, hex, binary and 010 (as 8) as numbers, and 1e400 as Inf.
proc ::hipla::params::positive {value} {
    set decimal {^\+?([1-9][0-9]*|0|[0-9]+\.[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    return [expr {[regexp $decimal $value] && $value > 0 && $value < 1e300}]
}

# Write a parameter file with the sizes alone
proc ::hipla::params::sizes_text {params header} {
    set lines [list $header "# Widths and lengths in um, currents in A" ""]
    foreach key {photodiode load follower select keeper mirror} {
        lappend lines "$key {[dict get $params $key]}"
    }
    lappend lines "ibias [dict get $params ibias]"
    return "[join $lines \n]\n"
}

# Write a parameter file with the model's figures of each row
proc ::hipla::params::predicted_text {params header notes entries} {
    set text [sizes_text $params $header]
    append text \n
    foreach line $notes {
        append text "# $line\n"
    }
    append text "predicted \{\n"
    set rows {}
    foreach entry $entries {
        dict lappend rows [dict get $entry row] $entry
    }
    dict for {row list} $rows {
        append text "    $row \{\n"
        foreach entry $list {
            append text [format "        %s {figure %s held %s margin %s}\n" [dict get $entry corner] \
                [number [dict get $entry figure]] [number [dict get $entry held]] \
                [format %.4f [dict get $entry margin]]]
        }
        append text "    \}\n"
    }
    append text "\}\n"
    return $text
}

# Format four significant figures as plain text
proc ::hipla::params::number {value} {
    set text [format %.4g $value]
    if {[string first e $text] >= 0} {
        set text [trim [format %.6f $value]]
    }
    return $text
}

proc ::hipla::params::trim {text} {
    if {[string first . $text] >= 0} {
        set text [string trimright [string trimright $text 0] .]
    }
    return $text
}

package provide hipla::params 0.1
