package require tcltest 2
namespace import ::tcltest::*
configure -verbose {error}

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases flow]

# Runs flow/figures.tcl on three files of tests/cases/flow; returns {exit-code stdout stderr}.
proc run {corners finish route} {
    set files [lmap name [list $corners $finish $route] {file join $::cases $name}]
    set errors [file join [temporaryDirectory] flow-stderr-[pid].txt]
    set code [catch {exec [info nameofexecutable] [file join $::root flow figures.tcl] {*}$files 2> $errors} out]
    set fh [open $errors]
    set err [read $fh]
    close $fh
    file delete $errors
    list $code $out $err
}

proc figures {args} {
    lassign [run {*}$args] code out err
    if {$code} { error "figures.tcl failed: $err" }
    set found {}
    foreach line [split $out \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set found $name $value }
    }
    return $found
}

# A run that must fail: non-zero exit, a message, and no figure at all.
proc fails {args} {
    lassign [run {*}$args] code out err
    expr {$code != 0 && ![regexp {=} $out] && $err ne ""}
}

# ---- known answers ----

test flow-known {report excerpt: setup worst at slow, hold worst at fast, DRC clean} -body {
    figures corners_slow_first.rpt finish.json route_clean.json
} -result {setup_slack_ns 3123.430 hold_slack_ns 0.108 drc_violations 0}

test flow-order {the same corners in the other order give the same worst} -body {
    figures corners_fast_first.rpt finish.json route_clean.json
} -result {setup_slack_ns 3123.430 hold_slack_ns 0.108 drc_violations 0}

test flow-violated {misses keep their sign, setup at fast and hold at slow this time} -body {
    figures corners_violated.rpt finish_violated.json route_clean.json
} -result {setup_slack_ns -0.400 hold_slack_ns -0.250 drc_violations 0}

test flow-drc {the router's final count, not an iteration's} -body {
    dict get [figures corners_slow_first.rpt finish.json route_drc.json] drc_violations
} -result 2

# ---- inputs that must fail ----

test flow-no-corner {a corner missing} -body {
    fails corners_no_fast.rpt finish.json route_clean.json
} -result 1

test flow-garbled {a slack that is not a number} -body {
    fails corners_garbled.rpt finish.json route_clean.json
} -result 1

test flow-no-paths {a corner with no paths} -body {
    fails corners_no_paths.rpt finish.json route_clean.json
} -result 1

test flow-twice {a section reported twice} -body {
    fails corners_twice.rpt finish.json route_clean.json
} -result 1

test flow-disagree {corner report and the flow's worst hold slack differ} -body {
    fails corners_slow_first.rpt finish_disagree.json route_clean.json
} -result 1

test flow-no-metric {the flow's worst hold slack missing} -body {
    fails corners_slow_first.rpt finish_no_hold.json route_clean.json
} -result 1

test flow-drc-garbled {a DRC count that is not a number} -body {
    fails corners_slow_first.rpt finish.json route_garbled.json
} -result 1

test flow-drc-missing {only the router's iterations, no final count} -body {
    fails corners_slow_first.rpt finish.json route_no_count.json
} -result 1

test flow-missing-file {a report that was never written} -body {
    fails corners_slow_first.rpt finish.json route_absent.json
} -result 1

# a skipped case did not run: count it as failed
set failed [expr {$::tcltest::numTests(Failed) + $::tcltest::numTests(Skipped)}]
cleanupTests
exit [expr {$failed != 0}]
