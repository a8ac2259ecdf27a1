# wfrun.test -- tcltest cases for the helpers of benches/wfrun.tcl that read and write numbers (hand-written).
# Run: tclsh tests/wfrun.test (exits non-zero on a failure; the last line is 'N passed, N failed').
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches wfrun.tcl]

test tmax-1 {the maximum step of the one tran line is replaced, nothing else} -body {
    ::wf::with_tmax "Vx a 0 1\ntran 20n 0.85m 0 60n\nwrdata x.dat v(a)" 47n
} -result "Vx a 0 1\ntran 20n 0.85m 0 47n\nwrdata x.dat v(a)"
test tmax-2 {a body without a tran line fails} -body {
    catch {::wf::with_tmax "Vx a 0 1\nop" 47n}
} -result 1
test tmax-3 {a body with two tran lines fails} -body {
    catch {::wf::with_tmax "tran 20n 1m 0 60n\ntran 20n 2m 0 60n" 47n}
} -result 1
test tmax-4 {a tran line without a maximum step fails} -body {
    catch {::wf::with_tmax "tran 20n 0.85m" 47n}
} -result 1

test num-1 {scale suffixes: known answers, a factor of 1000 apart caught} -body {
    lmap x {20n 0.85m 3meg 1.5 2U} {format %.6g [::wf::spicenum $x]}
} -result {2e-08 0.00085 3e+06 1.5 2e-06}
test num-2 {a garbled number fails} -body {
    list [catch {::wf::spicenum x}] [catch {::wf::spicenum 1q}] [catch {::wf::spicenum ""}]
} -result {1 1 1}

set log [file join [::tcltest::temporaryDirectory] wf.log]
set f [open $log w]
puts $f "Circuit: cunsc\nt_ready             =  1.367205e-04\ntone_cycles = 217.6\npdd = 1.0e-03 from= 1e-4 to= 2e-4"
puts $f "Total iterations = 199586\nnpts = 42502\nbad = nan\nError: nothing"
close $f
test figs-1 {a log's figures: name = number lines only, in order; nan passes on, for signoff to fail} -body {
    ::wf::logfigs $log
} -result {{t_ready = 1.367205e-04} {tone_cycles = 217.6} {npts = 42502} {bad = nan}}
test figs-2 {a missing log fails} -body {
    catch {::wf::logfigs [file join [::tcltest::temporaryDirectory] none.log]}
} -result 1

file delete $log
test usage-1 {the resource report follows the one tran line} -body {
    ::wf::with_usage "Vx a 0 1\ntran 60n 1m 0 60n uic\nwrdata x.dat v(a)"
} -result "Vx a 0 1\ntran 60n 1m 0 60n uic\nrusage all\nwrdata x.dat v(a)"
test usage-2 {a body without a tran line fails} -body {
    catch {::wf::with_usage "op"}
} -result 1
set ulog [file join [::tcltest::temporaryDirectory] usage.log]
set f [open $ulog w]
puts $f "Total iterations = 2017\nTransient timepoints = 1308\nAccepted timepoints = 1008\nTotal analysis time (seconds) = 9.5"
puts $f "Transient analysis time = 0.00845666\nTransient load time = 0.0004"
close $f
test usage-3 {known answers: transient analysis time (not the total), accepted points (not all), iterations} -body {
    ::wf::usage $ulog
} -result {analysis_s 0.00845666 points 1008 iterations 2017}
set f [open $ulog w]
puts $f "Total iterations = 2014\nAccepted timepoints = 1008\nTransient analysis time = x"
close $f
test usage-4 {a garbled or missing figure fails} -body {
    catch {::wf::usage $ulog}
} -result 1
test cost-3 {a log with a garbled figure fails} -body {
    catch {::wf::cost_lines tone [dict create log $ulog seconds 20.0] 4}
} -result 1
set f [open $ulog w]
puts $f "Total iterations = 2520\nAccepted timepoints = 1008\nTransient analysis time = 8.4"
close $f
test cost-1 {known answers: 20 s of wall time and 8.4 s of analysis over 4 cycles, 1008 points, 2520 iterations} -body {
    ::wf::cost_lines tone [dict create log $ulog seconds 20.0] 4
} -result [list "tone_s_per_cycle = 5.000" "tone_analysis_s_per_cycle = 2.100" "tone_points_per_cycle = 252.0" \
               "tone_iter_per_point = 2.50"]
test cost-2 {no cycles, a cycle count that is not a number, or no log fails} -body {
    list [catch {::wf::cost_lines tone [dict create log $ulog seconds 20.0] 0}] \
        [catch {::wf::cost_lines tone [dict create log $ulog seconds 20.0] x}] \
        [catch {::wf::cost_lines tone [dict create log $ulog.none seconds 20.0] 4}]
} -result {1 1 1}
file delete $ulog

test form-1 {cosim: xtrtol before the tran line, which starts with uic; gates: the body as it is} -body {
    list [::wf::for_form "Vx a 0 1\n  tran 20n 1m 0 60n\nquit" cosim ff] [::wf::for_form "tran 20n 1m 0 60n" gates ss]
} -result [list "Vx a 0 1\n  set xtrtol=7\n  tran 20n 1m 0 60n uic\nquit" "tran 20n 1m 0 60n"]
test form-1b {slow and typical transistors take the tighter reltol in the cosim form only, fast not} -body {
    list [::wf::for_form "  tran 20n 1m 0 60n" cosim ss] [::wf::for_form "tran 20n 1m 0 60n" cosim ff] \
        [::wf::for_form "tran 20n 1m 0 60n" cosim tt]
} -result [list "  set xtrtol=7\n  option reltol=3e-5\n  tran 20n 1m 0 60n uic" "set xtrtol=7\ntran 20n 1m 0 60n uic" \
               "set xtrtol=7\noption reltol=3e-5\ntran 20n 1m 0 60n uic"]
test form-3 {chgtol 1e-13 in the gates form and the cosim form at tt, 5e-14 at ff, 3e-14 at ss} -body {
    set ::env(PDK_ROOT) [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set d [::tcltest::makeDirectory chgtol]
    set out {}
    foreach {form process} {gates tt cosim ff cosim tt cosim ss} {
        regexp -line {^\.option .*$} [::wf::logic $d $form $process] line
        lappend out $line
    }
    set out
} -result [list ".option rshunt=1e12 klu reltol=1e-5 trtol=50 chgtol=1e-13" ".option rshunt=1e12 klu chgtol=5e-14" \
               ".option rshunt=1e12 klu chgtol=1e-13" ".option rshunt=1e12 klu chgtol=3e-14"]
test nice-1 {thd at tt and the tone at slow keep normal priority; the same names at the other's process, step and
        psrr take nice 5} -body {
    list [::wf::niceness thd tt] [::wf::niceness tone ss] [::wf::niceness thd ss] [::wf::niceness tone tt] \
        [::wf::niceness step_with ss] [::wf::niceness psrr tt]
} -result {0 0 5 5 5 5}

test form-2 {an unknown form fails} -body {
    set ::env(PDK_ROOT) [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    catch {::wf::logic [::tcltest::temporaryDirectory] nokit tt}
} -result 1

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
