# Worker pool tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require hipla::pool

configure -verbose {start pass skip body error}
configure {*}$argv

test pool-1.1 {replies come back by id, and a worker loads the named packages} -body {
    ::hipla::pool::start 2 hipla::rank
    set replies [::hipla::pool::run {{low {::hipla::rank::margin 44.91 min 45}} {high {expr {6 * 7}}}}]
    ::hipla::pool::stop
    list [format %.4f [dict get $replies low]] [dict get $replies high]
} -result {-0.0020 42}

test pool-1.2 {one worker takes the jobs in the order given} -body {
    ::hipla::pool::start 1 {}
    set replies [::hipla::pool::run {{a {lappend ::seen a}} {b {lappend ::seen b}} {c {lappend ::seen c}}}]
    ::hipla::pool::stop
    dict get $replies c
} -result {a b c}

test pool-1.3 {a job that fails stops the run, naming the job} -body {
    ::hipla::pool::start 2 {}
    set code [catch {::hipla::pool::run {{good {expr 1}} {bad {error "no table"}}}} message]
    ::hipla::pool::stop
    list $code $message
} -result {1 {pool: job bad failed: no table}}

test pool-1.4 {a job that is not an id and a command fails} -body {
    ::hipla::pool::start 1 {}
    set code [catch {::hipla::pool::run {{lonely}}} message]
    ::hipla::pool::stop
    list $code $message
} -result {1 {pool: a job must be an id and a command, not 'lonely'}}

test pool-1.5 {running without workers fails} -body {
    ::hipla::pool::stop
    ::hipla::pool::run {{a {expr 1}}}
} -returnCodes error -result {pool: no workers are running}

test pool-1.6 {a worker count that is not a whole number fails, and zero starts none} -body {
    set code [catch {::hipla::pool::start two {}} message]
    ::hipla::pool::start 0 {}
    list $code $message [::hipla::pool::size]
} -result {1 {pool: the worker count 'two' is not a whole number} 0}

test pool-1.7 {a package that a worker cannot load fails the start} -body {
    set code [catch {::hipla::pool::start 1 hipla::nothing} message]
    ::hipla::pool::stop
    list $code [string match {*hipla::nothing*} $message]
} -result {1 1}

cleanupTests
