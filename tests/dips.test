set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
set dir [file join $root build tests dips]
file delete -force $dir
file mkdir $dir
source [file join $root tests measlib.tcl]

# Two windows of 20 us from 10 us, a count of 3. READY is high from 5 us; clk_run edges every 1 us from 2 us.
set clk_edges {}
for {set k 2} {$k < 52} {incr k} { lappend clk_edges [expr {$k * 1e-6}] [expr {$k * 1e-6 + 0.5e-6}] }

# a dip that gives a recount in the window starting at FROM: bias_ok_lv low for 2.7 us, then rst and READY
# switch together 10 ns after the NEDGES-th clk_run edge
proc recount {from nedges} {
    set tf [expr {$from + 0.6e-6}]
    set tb [expr {$from + 3.2e-6}]
    set trst [expr {$from + 3.01e-6 + $nedges * 1e-6}]
    dict create okf [expr {$from + 0.5e-6}] okr $tb rstr $tf rstf $trst readyf $tf readyr $trst
}

proc dips_file {name events {runt {}}} {
    set ok {}; set rst {}
    foreach e $events {
        lappend ok [dict get $e okf] [dict get $e okr]
        lappend rst [dict get $e rstr] [dict get $e rstf]
    }
    set readyc [line 0 [concat 5e-6 {*}[lmap e $events {list [dict get $e readyf] [dict get $e readyr]}]] 0 1.2]
    set resetc [line 0 [concat {*}[lmap e $events {list [dict get $e rstr] [dict get $e rstf]}]] 0 3.3]
    if {[llength $runt]} {
        lassign $runt t0 v
        set resetc [list 0.0 0.0 $t0 0.0 [expr {$t0 + 5e-9}] $v [expr {$t0 + 10e-9}] 0.0]
    }
    pwl_file $name [dict create \
        v(bias_ok_lv) [line 1 $ok 0 1.2] \
        v(reset) $resetc \
        v(rst) [line 1 [concat 4e-6 $rst] 0 1.2] \
        v(clk_run) [line 0 $::clk_edges 0 1.2] \
        v(READY) $readyc \
        v(pad) {0.0 0.0 50e-6 0.0}]
}

set opts {--first 10e-6 --spacing 20e-6 --dips 2 --count 3}

test dips-none-recount {no reset in the first window, a full recount in the second} -body {
    set d [figures dips.tcl [dips_file a.dat [list [recount 30e-6 3]]] {*}$opts]
    list [dict get $d misses] [dict get $d recounts] [dict get $d dip1_recount] [dict get $d dip2_recount]
} -result {0 1 0 1}

test dips-recount-first {the recount in the first window, nothing in the second} -body {
    set d [figures dips.tcl [dips_file b.dat [list [recount 10e-6 3]]] {*}$opts]
    list [dict get $d misses] [dict get $d recounts] [dict get $d dip1_recount] [dict get $d dip2_recount]
} -result {0 1 1 0}

test dips-release-edge-late {the releasing clk_run edge 5 ns after rst falls still counts} -body {
    set e [recount 30e-6 3]
    dict set e rstf [expr {[dict get $e rstf] - 15e-9}]
    dict set e readyr [dict get $e rstf]
    set d [figures dips.tcl [dips_file rel.dat [list $e]] {*}$opts]
    list [dict get $d misses] [dict get $d recounts]
} -result {0 1}

test dips-short-count {a recount of 2 edges for a count of 3 is a miss} -body {
    set d [figures dips.tcl [dips_file c.dat [list [recount 30e-6 2]]] {*}$opts]
    list [dict get $d misses] [dict get $d recounts]
} -result {1 0}

test dips-long-count {a recount of 4 edges for a count of 3 is a miss} -body {
    set d [figures dips.tcl [dips_file c4.dat [list [recount 30e-6 4]]] {*}$opts]
    list [dict get $d misses] [dict get $d recounts]
} -result {1 0}

test dips-runt-first {a 5 ns runt on reset with READY high is a miss, in the first window} -body {
    set d [figures dips.tcl [dips_file d.dat {} {12e-6 0.8}] {*}$opts]
    list [dict get $d misses] [dict get $d dip1_recount] [dict get $d dip2_recount]
} -result {1 0 0}

test dips-runt-second {the same runt in the second window} -body {
    set d [figures dips.tcl [dips_file e.dat {} {32e-6 0.8}] {*}$opts]
    dict get $d misses
} -result 1

test dips-runt-below {a bump under the reset level is no reset edge} -body {
    set d [figures dips.tcl [dips_file f.dat {} {32e-6 0.2}] {*}$opts]
    dict get $d misses
} -result 0

test dips-ready-late {READY rising 0.5 us after rst falls is a miss} -body {
    set e [recount 30e-6 3]
    dict set e readyr [expr {[dict get $e rstf] + 0.5e-6}]
    set d [figures dips.tcl [dips_file late.dat [list $e]] {*}$opts]
    dict get $d misses
} -result 1

test dips-no-return {READY low at the end of its window is a miss} -body {
    set e [recount 30e-6 3]
    dict set e readyr 49.5e-6
    dict set e rstf 49.2e-6
    set d [figures dips.tcl [dips_file g.dat [list $e]] {*}$opts]
    dict get $d misses
} -result 1

test dips-ready-low-before {READY low before the first dip fails} -body {
    fails dips.tcl [dips_file h.dat [list [recount 8.5e-6 3]]] {*}$opts
} -result 1

test dips-short-run {a run that ends inside the last window fails} -body {
    fails dips.tcl [dips_file a.dat [list [recount 30e-6 3]]] --first 10e-6 --spacing 20e-6 --dips 3 --count 3
} -result 1

test dips-missing-column {a record without READY fails} -body {
    set p [pwl_file nocol.dat [dict create v(reset) {0.0 0.0 60e-6 0.0}]]
    fails dips.tcl $p {*}$opts
} -result 1

test dips-garbled {a garbled record fails} -body {
    set p [file join $dir garbled.dat]
    set f [open $p w]; puts $f " time  v(READY)\n 0.0 1.2\n 1e-6 x"; close $f
    fails dips.tcl $p {*}$opts
} -result 1

test dips-missing-file {a missing file fails} -body {
    fails dips.tcl [file join $dir none.dat] {*}$opts
} -result 1

test dips-bad-option {an unknown option fails} -body {
    fails dips.tcl [dips_file a.dat [list [recount 30e-6 3]]] --spacing 20e-6 --depth 2
} -result 1

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
set skipped $::tcltest::numTests(Skipped)
cleanupTests
incr failed $skipped
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
