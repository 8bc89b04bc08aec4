# Patched fault copies

package require json
package require hipla::toml

namespace eval ::hipla::faultcopy {}

# Read the configured faults
proc ::hipla::faultcopy::faults {config} {
    if {[catch {::hipla::toml::read $config} data]} {
        error "fault-copies: $data"
    }
    if {![dict exists $data fault]} {
        return {}
    }

    set faults {}
    foreach entry [dict get $data fault] {
        if {[catch {dict size $entry}]} {
            error "fault-copies: a fault in $config is not a table"
        }
        set fault {}
        foreach key {name patch build} {
            if {[dict exists $entry $key]} {
                dict set fault $key [dict get $entry $key]
            } elseif {$key ne "build"} {
                error "fault-copies: a fault in $config has no $key"
            }
        }
        lappend faults $fault
    }
    return $faults
}

# Parse one JSON object
proc ::hipla::faultcopy::decode {text} {
    # Check the first brace, the tokens and the count of values, because the
    # tcllib parser ignores whatever follows the first value.
    if {[string index [string trimleft $text] 0] ne "\{" || ![::json::validate $text]} {
        error "not a JSON object"
    }
    set values [::json::many-json2dict $text]
    if {[llength $values] != 1} {
        error "[llength $values] JSON values instead of one"
    }
    return [lindex $values 0]
}

# Judge a DRC and LVS report
proc ::hipla::faultcopy::judge {report name} {
    # Read and parse the report
    if {![file isfile $report]} {
        error "fault-copies: $name: no report $report"
    }
    set channel [open $report r]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    if {[catch {decode $text} data]} {
        error "fault-copies: $name: cannot parse $report as JSON ($data)"
    }

    # Check statuses, then the verdict
    foreach check {drc lvs} {
        if {[catch {dict get $data checks $check status} status]} {
            error "fault-copies: $name: $report has no checks.$check.status"
        }
        if {$status eq "pass"} continue

        # List the failing items
        set details {}
        if {![catch {dict get $data checks $check items} items]} {
            foreach item $items {
                if {[catch {dict get $item status} itemStatus] || $itemStatus ne "pass"} {
                    catch {lappend details "  [dict get $item name]: [dict get $item text]"}
                }
            }
        }
        error [join [list "fault-copies: $name: the patched copy fails DRC or LVS ($check is $status)" {*}$details] \n]
    }

    # Expect PARTIAL, which signoff gives when --only leaves checks out.
    if {[catch {dict get $data verdict} verdict]} {
        error "fault-copies: $name: $report has no verdict"
    }
    if {$verdict ne "PARTIAL"} {
        error "fault-copies: $name: unexpected verdict '$verdict' in $report"
    }
    return "$name: drc and lvs pass on the patched copy"
}

# Name the configuration from the project root, so that each copy reads its own.
proc ::hipla::faultcopy::relative {root config} {
    set base [file normalize $root]
    set full [file normalize [file join $base $config]]
    if {[string first $base/ $full] != 0} {
        error "fault-copies: $config is outside the project at $base, and a copy can only read a configuration of its own"
    }
    return [string range $full [string length $base/] end]
}

# Check one patched copy
proc ::hipla::faultcopy::check {root config fault folder} {
    set config [relative $root $config]
    set name [dict get $fault name]
    set patch [file join $root [dict get $fault patch]]
    if {![file isfile $patch]} {
        error "fault-copies: $name: no patch $patch"
    }

    # Copy HEAD, plant the fault
    file delete -force $folder
    file mkdir $folder
    exec git -C $root archive HEAD | tar -x -C $folder
    exec patch -s -p1 -d $folder -i $patch

    # Build the copy
    if {[dict exists $fault build]} {
        exec sh -c "cd '$folder' && [dict get $fault build]" >@ stdout 2>@ stderr
    }

    # Remove any earlier report, so that only this run's report is judged.
    set report [file join $folder build signoff [file rootname [file tail $config]] report.json]
    file delete $report

    # Run DRC and LVS and ignore the exit code, because it is non-zero on any
    # failure and the report decides.
    catch {
        exec sh -c "cd '$folder' && signoff run '$config' --only drc,lvs" 2>@1
    } output
    if {[catch {judge $report $name} message]} {
        error "$message\n$output"
    }
    return $message
}

package provide hipla::faultcopy 0.1
