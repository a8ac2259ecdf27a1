# logic.test -- tcltest cases for meas/logic.tcl, the logic bench's failure count (hand-written).
# The logs are in tests/cases/logic/ (pass.txt is a bench run on the RTL).
# Run: tclsh tests/logic.test (exits non-zero on a failure; the last line is 'N passed, N failed').
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root meas logic.tcl]
set cases [file join $root tests cases logic]

# Runs logic.tcl on the cases named; returns its output, or "error: ..." when it exits non-zero.
proc logic {args} {
    global script cases
    if {[catch {exec tclsh $script {*}[lmap a $args {file join $cases $a.txt}] 2>@1} out]} {
        return "error: $out"
    }
    return $out
}

test logic-1 {two passing runs: failures = 0} -body {
    logic pass pass
} -result "pass: 302 passed, 0 failed\npass: 302 passed, 0 failed\nfailures = 0"

test logic-2 {the failed counts add up, in both orders} -body {
    list [logic fail2 fail3] [logic fail3 fail2] [logic pass fail3]
} -result [list "fail2: 300 passed, 2 failed\nfail3: 299 passed, 3 failed\nfailures = 5" \
               "fail3: 299 passed, 3 failed\nfail2: 300 passed, 2 failed\nfailures = 5" \
               "pass: 302 passed, 0 failed\nfail3: 299 passed, 3 failed\nfailures = 3"]

foreach {case what} {
    no_exit              {the closing line without vvp's exit code}
    no_simulator         {vvp missing: no closing line, exit 127}
    garbled_count        {a letter in the failed count}
    garbled_exit         {an exit line without its code}
    exit_without_failure {exit 1 with no failure}
    failure_without_exit {exit 0 with failures}
    none_ran             {no test ran}
    two_closing          {two closing lines}
    trailing             {a line between the closing line and the exit code}
    empty                {an empty log}
} {
    test logic-$case "fails: $what, and prints no figure" -body {
        set out [logic pass $case]
        list [string match "error: *" $out] [string match "*failures =*" $out]
    } -result {1 0}
}

test logic-missing {a missing log or none at all fails} -body {
    list [string match "error: *" [logic pass nothere]] [string match "error: *" [logic]]
} -result {1 1}

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
