# chain.test -- tcltest cases for meas/chain.tcl (hand-written).
# Run: tclsh tests/chain.test (exits non-zero on a failure; the last line is 'N passed, N failed').
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root meas chain.tcl]
set dir [file join $root build tests chain]
file mkdir $dir

# A signal that starts at LOW and toggles between LOW and HIGH at each time in TOGGLES, each edge a 1 ns ramp.
proc level {t init toggles low high} {
    set v [expr {$init ? $high : $low}]
    set s $init
    foreach x $toggles {
        if {$t <= $x} break
        set to [expr {$s ? $low : $high}]
        set from [expr {$s ? $high : $low}]
        if {$t < $x + 1e-9} { return [expr {$from + ($to - $from) * ($t - $x) / 1e-9}] }
        set s [expr {!$s}]
        set v $to
    }
    return $v
}

# Writes a clock-chain record: period 1 us, EN up at 1 us, READY at 36.5 us, reset falls at 36.6 us, clk_run
# rising at every whole us from 3 us. In each period k: p1e falls at k+0.47, p1 at k+0.47+LEAD1; p2 and p2e rise
# at k+0.5-NOV12(k)+ (so phase 1 ends NOV12 before phase 2 starts); p2e falls at k+0.97, p2 at k+0.97+LEAD2;
# p1 and p1e rise at k+0.97+LEAD2+NOV21. DROP names columns to leave out.
proc chain_file {name args} {
    global dir
    array set o {-nov12 {} -nov21 40e-9 -lead1 10e-9 -lead2 12e-9 -drop {} -cycles 50}
    array set o $args
    set toggles [dict create]
    foreach n {p1 p1e p2 p2e clk_run} { dict set toggles $n {} }
    for {set k 2} {$k < $o(-cycles)} {incr k} {
        set tk [expr {$k * 1e-6}]
        set nov12 [expr {[dict exists $o(-nov12) $k] ? [dict get $o(-nov12) $k] : 20e-9}]
        set e1 [expr {$tk + 0.47e-6}]
        set a1 [expr {$e1 + $o(-lead1)}]
        set on2 [expr {$a1 + $nov12}]
        set e2 [expr {$tk + 0.97e-6}]
        set c1 [expr {$e2 + $o(-lead2)}]
        set on1 [expr {$c1 + $o(-nov21)}]
        dict lappend toggles p1e $e1 $on1
        dict lappend toggles p1 $a1 $on1
        dict lappend toggles p2e $on2 $e2
        dict lappend toggles p2 $on2 $c1
        if {$k >= 3} { dict lappend toggles clk_run $tk [expr {$tk + 0.5e-6}] }
    }
    set times {0.0}
    dict for {n l} $toggles { foreach x $l { lappend times $x [expr {$x + 1e-9}] } }
    foreach x {1e-6 36.5e-6 36.6e-6} { lappend times $x [expr {$x + 1e-9}] }
    lappend times [expr {$o(-cycles) * 1e-6}]
    set times [lsort -real -unique $times]
    set cols {en vdd clk_run rst ready reset p1 p1b p1e p1eb p2 p2b p2e p2eb}
    set cols [lmap c $cols {expr {$c in $o(-drop) ? [continue] : $c}}]
    set f [open [file join $dir $name] w]
    puts $f [join [concat time [lmap c $cols {string cat v( $c )}]] "  "]
    foreach t $times {
        set row [list $t]
        foreach c $cols {
            switch -- $c {
                en      { lappend row [level $t 0 {1e-6} 0 1.2] }
                vdd     { lappend row 3.0 }
                rst     { lappend row [level $t 1 {36.5e-6} 0 1.2] }
                ready   { lappend row [level $t 0 {36.5e-6} 0 1.2] }
                reset   { lappend row [level $t 1 {36.6e-6} 0 3.0] }
                clk_run { lappend row [level $t 0 [dict get $toggles clk_run] 0 1.2] }
                p1 - p2 - p1e - p2e {
                    lappend row [level $t [expr {$c in {p1 p1e}}] [dict get $toggles $c] 0 3.0]
                }
                default {
                    set m [string range $c 0 end-1]
                    lappend row [level $t [expr {$m ni {p1 p1e}}] [dict get $toggles $m] 0 3.0]
                }
            }
        }
        puts $f [join $row "  "]
    }
    close $f
    return [file join $dir $name]
}

proc figs {out} {
    set d [dict create]
    foreach l [split [string trim $out] \n] {
        regexp {^(\S+) = (\S+)$} $l -> k v
        dict set d $k [format %.4g $v]
    }
    return $d
}

test chain-1 {known answers: counts, non-overlaps of 20 and 40 ns, the smaller lead of 10 and 12 ns} -body {
    set d [figs [exec tclsh $script [chain_file c1.dat] --tclk 1e-6]]
    list [dict get $d rst_edges] [dict get $d reset_p1_cycles] [dict get $d ready_cycles] \
        [dict get $d nov12_ns] [dict get $d nov21_ns] [dict get $d lead_ns]
} -result {34 34 35.5 20 40 10}

test chain-2 {the worst cycle is found wherever it lies, first or last of the eight} -body {
    set a [figs [exec tclsh $script [chain_file c2.dat -nov12 {37 15e-9}] --tclk 1e-6]]
    set b [figs [exec tclsh $script [chain_file c3.dat -nov12 {44 15e-9}] --tclk 1e-6]]
    list [dict get $a nov12_ns] [dict get $b nov12_ns]
} -result {15 15}

test chain-3 {the smaller lead in both orders} -body {
    set a [figs [exec tclsh $script [chain_file c4.dat -lead1 12e-9 -lead2 8e-9] --tclk 1e-6]]
    set b [figs [exec tclsh $script [chain_file c5.dat -lead1 8e-9 -lead2 12e-9] --tclk 1e-6]]
    list [dict get $a lead_ns] [dict get $b lead_ns]
} -result {8 8}

test chain-4 {an overlap of the phases reads negative} -body {
    set d [figs [exec tclsh $script [chain_file c6.dat -nov21 -20e-9] --tclk 1e-6]]
    dict get $d nov21_ns
} -result -20

test chain-5 {a missing column fails} -body {
    catch {exec tclsh $script [chain_file c7.dat -drop p2eb] --tclk 1e-6}
} -result 1

test chain-6 {too few running cycles after the reset fails} -body {
    catch {exec tclsh $script [chain_file c8.dat -cycles 40] --tclk 1e-6}
} -result 1

test chain-7 {a missing and a garbled file fail} -body {
    set g [file join $dir garbled.dat]
    set f [open $g w]; puts $f "time v(en)\n0 x"; close $f
    list [catch {exec tclsh $script [file join $dir none.dat]}] [catch {exec tclsh $script $g}]
} -result {1 1}

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
