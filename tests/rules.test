# rules.test -- tcltest cases for meas/rules.py, the own LU.b and wide-line spacing checks (hand-written).
# The small layouts are box lists in tests/cases/rules/; one GDS case is written here with KLayout.
# Run: tclsh tests/rules.test (exits non-zero on a failure; the last line is 'N passed, N failed').
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root meas rules.py]
set cases [file join $root tests cases rules]
set dir [file join $root build tests rules]
file mkdir $dir
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]

# Runs rules.py on the cases named; returns a dict of the figures printed, or "error: ..." when it exits non-zero.
proc rules {args} {
    global python script cases
    set paths {}
    foreach a $args {
        lappend paths [expr {[string match -* $a] || [file exists $a] || [file extension $a] ne "" ? $a
                             : [file join $cases $a.txt]}]
    }
    if {[catch {exec $python $script {*}$paths 2>@1} out]} { return "error: $out" }
    set d [dict create]
    foreach line [split $out \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> k v]} { dict set d $k $v }
    }
    return $d
}
proc near {a b tol} { expr {abs($a - $b) <= $tol} }

test pass-1 {every item at or just inside its limit passes; N+ in a well is left out} -body {
    set d [rules pass]
    list [dict get $d lub_violations] [dict get $d wide_space_violations]
} -result {0 0}

test lub-known-1 {the distance beside a straight edge: 14 um; on the diagonal: 12*sqrt(2) um} -body {
    # pass.txt's worst is the diagonal corner (16.97 um); a 2x error or a missed corner shows
    near [dict get [rules pass] lub_max_um] [expr {12 * sqrt(2)}] 0.01
} -result 1

test lub-far-1 {N+ reaching 23 um from the only tie: one violation, 23 um} -body {
    set d [rules lub_far]
    list [dict get $d lub_violations] [near [dict get $d lub_max_um] 23.0 0.01] [dict get $d wide_space_violations]
} -result {1 1 0}

test lub-contact-1 {P+ without a contact is no tie: the N+ beside it is a violation and has no distance} -body {
    set d [rules lub_no_contact]
    list [dict get $d lub_violations] [dict exists $d lub_max_um]
} -result {1 0}

test lub-worst-1 {the worst over two layouts, in both orders} -body {
    set a [rules pass lub_far]
    set b [rules lub_far pass]
    list [near [dict get $a lub_max_um] 23.0 0.01] [near [dict get $b lub_max_um] 23.0 0.01] \
        [dict get $a lub_violations] [dict get $b lub_violations] \
        [near [dict get $a pass_lub_max_um] 16.97 0.01] [near [dict get $b lub_far_lub_max_um] 23.0 0.01]
} -result {1 1 1 1 1 1}

foreach {case what} {
    m1_wide  {Metal1 0.5 um wide, neighbour 0.2 um}
    m3_wide  {Metal3 0.5 um wide, neighbour 0.23 um (Metal1's 0.22 would pass it)}
    m2_huge  {Metal2 12 um wide, neighbour 0.5 um (0.24 would pass it)}
    tm2_wide {TopMetal2 6 um wide, neighbour 4.9 um}
} {
    test wide-$case "one wide-line violation: $what" -body {
        set d [rules $case]
        list [dict get $d wide_space_violations] [dict get $d lub_violations]
    } -result {1 0}
}

test wide-sum-1 {violations add up over layouts, in both orders} -body {
    list [dict get [rules m1_wide tm2_wide pass] wide_space_violations] \
        [dict get [rules pass tm2_wide m1_wide] wide_space_violations]
} -result {2 2}

test gds-1 {a GDS layout: N+ 14 um beside a tie, and a Metal2 violation} -body {
    set gds [file join $dir case.gds]
    exec $python -c {
import sys, klayout.db as db
layout = db.Layout(); layout.dbu = 0.001
top = layout.create_cell("case")
def box(l, d, *c): top.shapes(layout.layer(l, d)).insert(db.DBox(*c))
box(1, 0, 0, 0, 2, 2); box(14, 0, -0.5, -0.5, 2.5, 2.5); box(6, 0, 0.9, 0.9, 1.1, 1.1)
box(1, 0, 10, 0, 16, 2)
box(10, 0, 0, 10, 2, 10.5); box(10, 0, 0, 10.7, 2, 10.9)
layout.write(sys.argv[1])
} $gds
    set d [rules $gds]
    list [near [dict get $d lub_max_um] 14.0 0.01] [dict get $d wide_space_violations]
} -result {1 1}

test netlist-1 {with the netlist: a layout whose top cell is a .subckt of it passes, one that is not fails} -body {
    set net [file join $dir cells.spice]
    set h [open $net w]; puts $h ".subckt other a b\n.ends\n.subckt case a b\n.ends"; close $h
    set bad [file join $dir bad.spice]
    set h [open $bad w]; puts $h ".subckt other a b\n.ends"; close $h
    set gds [file join $dir case.gds]
    list [dict get [rules --netlist $net $gds] wide_space_violations] \
        [string match "error: *no .subckt*" [rules --netlist $bad $gds]] \
        [string match "error: *no such netlist*" [rules --netlist [file join $dir none.spice] $gds]]
} -result {1 1 1}

foreach {case what} {
    garbled_fields {a box with three coordinates}
    garbled_layer  {an unknown layer}
    garbled_number {a coordinate that is not a number}
    garbled_empty  {no shapes}
} {
    test $case "fails on $what" -body { string match "error: *" [rules $case] } -result 1
}
test missing-1 {fails on a missing layout} -body {
    string match "error: *no such file*" [rules [file join $dir none.gds]]
} -result 1
test garbled-gds-1 {fails on a file that is not a layout} -body {
    set f [file join $dir not.gds]
    set h [open $f w]; puts $h "not a layout"; close $h
    string match "error: *" [rules $f]
} -result 1
test usage-1 {fails with no layout} -body {
    string match "error: *usage*" [rules]
} -result 1

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
