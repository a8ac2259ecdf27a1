set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases von_ramp]
set dir [file join $root build tests von_ramp]
file delete -force $dir
file mkdir $dir
source [file join $root tests measlib.tcl]

# RECORDS
# Ramp run: VDD from 2.1 V at 0 to 3.3 V at 400 us (3 V/ms), bias_ok up at 170 us (2.61 V; 0 keeps it low),
# READY at 200 us (2.7 V). Clean run: VDD 3.3 V, READY at 40 us, so the runs align 160 us apart. p2e falls 1 us after READY
# and every 4 us after that. OUT - AGND rises to 0.5 V in the 100 us after READY in both runs; the ramp run
# adds ERR (V) over its corners.

proc agnd_ramp {t} { expr {$t >= 400e-6 ? 1.65 : 1.05 + 1500.0 * $t} }

# a column at AGND + D over the corners {t d ...}, with VDD's corners added
proc over_agnd {agnd corners} {
    set ts [lsort -real -unique [concat 0.0 400e-6 600e-6 [dict keys $corners]]]
    set c {}
    foreach t $ts { lappend c $t [expr {[$agnd $t] + [pwl_at $corners $t]}] }
    return $c
}

proc agnd_clean {t} { return 1.65 }

proc p2e_edges {first last} {
    set e {}
    for {set t $first} {$t < $last} {set t [expr {$t + 4e-6}]} { lappend e $t [expr {$t + 2e-6}] }
    return $e
}

# offsets (V) of v1..v4, OUT and vg1..vg5 against AGND before READY
set out_default {0.3e-3 -0.6e-3 0.1e-3 0.2e-3 0.4e-3}
set vg_default {-0.5e-3 -0.6e-3 0 0 0}

proc ramp_file {name args} {
    set o [dict merge [dict create out $::out_default vg $::vg_default err {0 0 380e-6 0 400e-6 2e-3 480e-6 0.3e-3} \
                           ready {200e-6} bias_ok 170e-6 p2e 201e-6 drop {}] $args]
    set ok [dict get $o bias_ok]
    set cols [dict create v(VDD) {0 2.1 400e-6 3.3 600e-6 3.3} v(VDDD) {0 1.2 600e-6 1.2} \
                  v(AGND) [over_agnd agnd_ramp {0 0}] \
                  v(READY) [line 0 [dict get $o ready] 0 1.2] \
                  v(xdut.bias_ok) [expr {$ok > 0 ? [list 0 0 [expr {$ok - 1e-9}] 0 [expr {$ok + 1e-9}] \
                                                        [expr {2.1 + 3000 * $ok}] 400e-6 3.3 600e-6 3.3] : {0 0 600e-6 0}}] \
                  v(xdut.p2e) [line 1 [p2e_edges [dict get $o p2e] 560e-6] 0 3.3]]
    set tr [expr {[llength [dict get $o ready]] ? [lindex [dict get $o ready] end] : 200e-6}]
    foreach k {1 2 3 4 5} d [dict get $o out] g [dict get $o vg] {
        set node [expr {$k == 5 ? "v(OUT)" : "v(xdut.v$k)"}]
        if {$k == 5} {
            set err [dict get $o err]
            set corners [list 0 $d $tr $d [expr {$tr + 100e-6}] 0.5]
            foreach {t e} [lrange $err 2 end] { lappend corners $t [expr {0.5 + $e}] }
            dict set cols $node [over_agnd agnd_ramp $corners]
        } else {
            dict set cols $node [over_agnd agnd_ramp [list 0 $d $tr $d [expr {$tr + 5e-6}] 0]]
        }
        dict set cols v(xdut.vg$k) [over_agnd agnd_ramp [list 0 $g $tr $g [expr {$tr + 5e-6}] 0]]
    }
    foreach c [dict get $o drop] { dict unset cols $c }
    pwl_file $name $cols
}

proc clean_file {name args} {
    set o [dict merge [dict create ready {40e-6} p2e 41e-6 stop 360e-6 ok_from 10e-6] $args]
    set okf [dict get $o ok_from]
    set stop [dict get $o stop]
    set cols [dict create v(VDD) [list 0 3.3 $stop 3.3] v(VDDD) [list 0 1.2 $stop 1.2] v(AGND) [list 0 1.65 $stop 1.65] \
                  v(READY) [line 0 [dict get $o ready] 0 1.2] \
                  v(xdut.bias_ok) [expr {$okf > 0 ? [list 0 0 $okf 0 [expr {$okf + 2e-9}] 3.3 $stop 3.3] : [list 0 3.3 $stop 3.3]}] \
                  v(xdut.p2e) [line 1 [p2e_edges [dict get $o p2e] [expr {$stop - 4e-6}]] 0 3.3]]
    set tr [lindex [dict get $o ready] 0]
    foreach k {1 2 3 4 5} {
        set node [expr {$k == 5 ? "v(OUT)" : "v(xdut.v$k)"}]
        set end [expr {$k == 5 ? 0.5 : 0}]
        dict set cols $node [list 0 1.65 $tr 1.65 [expr {$tr + 100e-6}] [expr {1.65 + $end}] $stop [expr {1.65 + $end}]]
        dict set cols v(xdut.vg$k) [list 0 1.65 $stop 1.65]
    }
    pwl_file $name $cols
}

set ramp [ramp_file ramp.dat]
set clean [clean_file clean.dat]
set opts {--von 2.59 --vdd-final-time 400e-6 --window 16}

# KNOWN ANSWERS

test vr-known {threshold, reset and the comparison from a known record} -body {
    set d [figures von_ramp.tcl $ramp $clean {*}$opts]
    list [near [dict get $d vdd_at_bias_ok_v] 2.61 1e-4] [near [dict get $d vdd_at_ready_v] 2.7 1e-4] \
        [dict get $d ready_rises] [dict get $d ready_above_von] \
        [near [dict get $d reset_out_agnd_max_mv] 0.6 1e-3] [dict get $d reset_out_agnd_stage] \
        [near [dict get $d reset_cap_max_mv] 0.8 1e-3] [dict get $d reset_cap_stage] [dict get $d reset_clear] \
        [near [dict get $d t_ready_clean_us] 40 1e-3] [near [dict get $d window_from_us] 400.98 1e-3] \
        [near [dict get $d window_to_us] 460.98 1e-3] [near [dict get $d out_clean_last_mv] 500 1e-3]
} -result {1 1 1 1 1 2 1 1 1 1 1 1 1}

# 2 mV at 400 us falling to 0.3 mV at 480 us, read at 400.98 us; 1.698 mV at 396.98 us before VDD is final
test vr-known-diff {largest OUT difference in the window and before it} -body {
    set d [figures von_ramp.tcl $ramp $clean {*}$opts]
    list [near [dict get $d out_diff_max_mv] [expr {2 - 1.7 * 0.98 / 80}] 1e-4] \
        [near [dict get $d out_diff_ramp_max_mv] [expr {2 * 16.98 / 20}] 1e-4] [dict get $d out_match]
} -result {1 1 0}

test vr-diff-sign {the same error below the clean run reads the same} -body {
    set r [ramp_file neg.dat err {0 0 380e-6 0 400e-6 -2e-3 480e-6 -0.3e-3}]
    set d [figures von_ramp.tcl $r $clean {*}$opts]
    near [dict get $d out_diff_max_mv] [expr {2 - 1.7 * 0.98 / 80}] 1e-4
} -result 1

test vr-diff-late {the largest difference late in the window} -body {
    set r [ramp_file late.dat err {0 0 400e-6 0.2e-3 440e-6 0.2e-3 456e-6 0.9e-3 470e-6 0.2e-3}]
    set d [figures von_ramp.tcl $r $clean {*}$opts]
    list [near [dict get $d out_diff_max_mv] [expr {0.9 - 0.7 * 0.98 / 14}] 1e-4] [dict get $d out_match]
} -result {1 1}

test vr-window-short {a window of 4 phases ends before the late error} -body {
    set r [ramp_file late4.dat err {0 0 400e-6 0.2e-3 440e-6 0.2e-3 456e-6 0.9e-3 470e-6 0.2e-3}]
    set d [figures von_ramp.tcl $r $clean --von 2.59 --vdd-final-time 400e-6 --window 4]
    list [near [dict get $d out_diff_max_mv] 0.2 1e-4] [near [dict get $d window_to_us] 412.98 1e-3]
} -result {1 1}

# WORST OF THE FIVE, BOTH ORDERS

test vr-worst-swapped {the worst stages swapped} -body {
    set r [ramp_file swap.dat out {0.3e-3 0.2e-3 0.1e-3 -0.6e-3 0.4e-3} vg {0 0 0 0 -0.4e-3}]
    set d [figures von_ramp.tcl $r $clean {*}$opts]
    list [near [dict get $d reset_out_agnd_max_mv] 0.6 1e-3] [dict get $d reset_out_agnd_stage] \
        [near [dict get $d reset_cap_max_mv] 0.8 1e-3] [dict get $d reset_cap_stage]
} -result {1 4 1 5}

test vr-reset-over {1.4 mV on one capacitor fails the reset check} -body {
    set r [ramp_file over.dat vg {0 0 1.5e-3 0 0}]
    set d [figures von_ramp.tcl $r $clean {*}$opts]
    list [near [dict get $d reset_cap_max_mv] 1.4 1e-3] [dict get $d reset_cap_stage] [dict get $d reset_clear]
} -result {1 3 0}

# THRESHOLD

test vr-von-above {READY at 2.7 V is below a V_on of 2.75 V} -body {
    dict get [figures von_ramp.tcl $ramp $clean --von 2.75 --vdd-final-time 400e-6] ready_above_von
} -result 0

test vr-ready-early {READY up at 2.4 V, down and up again: VDD at the first rise, the reset at the last} -body {
    set r [ramp_file early.dat ready {100e-6 110e-6 200e-6}]
    set d [figures von_ramp.tcl $r $clean {*}$opts]
    list [dict get $d ready_rises] [dict get $d ready_above_von] [near [dict get $d vdd_at_ready_v] 2.4 1e-4] \
        [near [dict get $d t_ready_us] 200 1e-3] [near [dict get $d reset_out_agnd_max_mv] 0.6 1e-3]
} -result {2 0 1 1 1}

test vr-ready-before-bias-ok {READY before bias_ok is not above V_on} -body {
    set r [ramp_file order.dat bias_ok 205e-6]
    dict get [figures von_ramp.tcl $r $clean {*}$opts] ready_above_von
} -result 0

test vr-clean-bias-ok-high {the clean run's bias_ok high from its operating point} -body {
    set d [figures von_ramp.tcl $ramp [clean_file okhigh.dat ok_from 0] {*}$opts]
    near [dict get $d out_diff_max_mv] [expr {2 - 1.7 * 0.98 / 80}] 1e-4
} -result 1

test vr-no-bias-ok {a ramp run whose bias_ok never rises fails} -body {
    fails von_ramp.tcl [ramp_file nook.dat bias_ok 0] $clean {*}$opts
} -result 1

# BAD INPUT

test vr-misaligned {output phases 1 us apart from READY fail} -body {
    fails von_ramp.tcl $ramp [clean_file mis.dat p2e 42e-6] {*}$opts
} -result 1

test vr-clean-short {a clean run that ends before the window fails} -body {
    fails von_ramp.tcl $ramp [clean_file short.dat stop 260e-6] {*}$opts
} -result 1

test vr-clean-ready-twice {READY rising twice in the clean run fails} -body {
    fails von_ramp.tcl $ramp [clean_file twice.dat ready {40e-6 44e-6 48e-6}] {*}$opts
} -result 1

test vr-no-ready {READY that never rises fails} -body {
    fails von_ramp.tcl [ramp_file noready.dat ready {}] $clean {*}$opts
} -result 1

test vr-no-column {a record without bias_ok fails} -body {
    fails von_ramp.tcl [ramp_file nocol.dat drop v(xdut.bias_ok)] $clean {*}$opts
} -result 1

test vr-missing {a missing file fails} -body {
    fails von_ramp.tcl [file join $dir none.dat] $clean {*}$opts
} -result 1

test vr-garbled {a garbled record fails} -body {
    fails von_ramp.tcl [case garbled.dat] $clean {*}$opts
} -result 1

test vr-no-von {--von is required} -body {
    fails von_ramp.tcl $ramp $clean --vdd-final-time 400e-6
} -result 1

test vr-one-file {one record only fails} -body {
    fails von_ramp.tcl $ramp --von 2.59 --vdd-final-time 400e-6
} -result 1

cleanupTests
