set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root meas lib.tcl]
set cases [file join $root tests cases blockmeas]
set dir [file join $root build tests blockmeas]
file delete -force $dir
file mkdir $dir

# ---------------------------------------------------------------- helpers ---
source [file join $root tests measlib.tcl]

# a copy of a file with line LINE (1 = the names) replaced by TEXT
proc mangle {src name line text} {
    set f [open $src]; set lines [split [string trimright [read $f] \n] \n]; close $f
    lset lines [expr {$line - 1}] $text
    set out [file join $::dir $name]
    set f [open $out w]; puts $f [join $lines \n]; close $f
    return $out
}

# the same file with column NAME renamed
proc rename_column {src name from to} {
    set f [open $src]; set text [read $f]; close $f
    set lines [split $text \n]
    lset lines 0 [string map [list " $from " " $to "] "[lindex $lines 0] "]
    set out [file join $::dir $name]
    set f [open $out w]; puts -nonewline $f [join $lines \n]; close $f
    return $out
}

# -------------------------------------------------------- window helpers ---
# the points inside the window only, no interpolation at its ends (ngspice's meas avg, min and max)

test window-1 {points_mean over the points inside the window, divided by their span} -body {
    # points at 0.5 and 2.5 inside [0.4, 2.6]: the ramp 0.5..2.5 has mean 1.5; with interpolated ends it is 1.5 too,
    # so the step at 2.5..3 tells them apart
    set t {0 0.5 1.5 2.5 3}
    set v {0 0.5 1.5 2.5 10}
    list [::meas::points_mean $t $v 0.4 2.6 x] [::meas::points_max $t $v 0.4 2.6 x] [::meas::points_min $t $v 0.4 2.6 x]
} -result {1.5 2.5 0.5}

test window-2 {fewer than two points in a window is an error} -body {
    ::meas::points_mean {0 1 2} {0 1 2} 0.5 1.5 x
} -returnCodes error -match glob -result {*fewer than 2 points*}

test window-3 {the n-th rising and falling crossing at or after FROM, and the last one} -body {
    set t {0 1 2 3 4 5}
    set v {0 1 0 1 0 1}
    list [::meas::crossing $t $v 0.5 rise 2 x] [::meas::crossing $t $v 0.5 fall 1 x 2.2] \
        [::meas::crossing $t $v 0.5 cross last x 0 3.9] [::meas::crossing $t $v 0.5 cross last x]
} -result {2.5 3.5 2.5 4.5}

test window-4 {a missing crossing is an error} -body {
    ::meas::crossing {0 1 2 3} {0 1 0 1} 0.5 rise 3 x
} -returnCodes error -match glob -result {*rise crossing 3*not found*}

test window-5 {value_at: the record's end read from a time one rounding beyond it; far beyond is an error} -body {
    set t [list 0.0 [expr {20 * 1e-6}]]
    list [expr {[::meas::value_at $t {0 2} 20e-6] == 2}] [catch {::meas::value_at $t {0 2} 21e-6}]
} -result {1 1}

# ngspice itself on two known sources: each helper, rounded as ngspice prints a meas result (%e), gives the
# same digits as its meas line
test window-6 {the helpers against ngspice's meas on the same record} -body {
    set ng [file join $dir ngspice]
    file mkdir $ng
    file copy -force [case meas_ngspice.sp] $ng
    set log [exec sh -c "cd '$ng' && ngspice -b meas_ngspice.sp 2>&1"]
    set d [::meas::read_wrdata [file join $ng meas_ngspice.dat]]
    set t [::meas::column $d time]
    set a [::meas::column $d v(a)]
    set b [::meas::column $d v(b)]
    set mine [dict create \
        when_last [::meas::crossing $t $a 0.5 cross last x 0 2.6e-6] \
        when_rise2 [::meas::crossing $t $a 0.5 rise 2 x] \
        when_fall2 [::meas::crossing $t $b 0.5 fall 2 x 1.2e-6] \
        when_all_last [::meas::crossing $t $a 0.35 cross last x] \
        avg_b [::meas::points_mean $t $b 0.55e-6 2.05e-6 x] \
        max_a [::meas::points_max $t $a 0.55e-6 1.55e-6 x] \
        min_b [::meas::points_min $t $b 0.2e-6 1.1e-6 x] \
        find_a [::meas::value_at $t $a 0.55e-6]]
    set out {}
    dict for {k v} $mine {
        if {![regexp -line "^$k\\s+=\\s+(\\S+)" $log -> ngv]} { error "ngspice printed no $k" }
        lappend out [expr {[format %e $v] eq $ngv}]
    }
    return $out
} -result {1 1 1 1 1 1 1 1}

# ---------------------------------------------------------------- biasok ---

test biasok-1 {known levels at 20 us, each from its own column} -body {
    figures biasok.tcl [case biasok.dat]
} -result {lv_vdd_off_v 0.003 lv_up_v 1.2 ok_up_v 3.3}

test biasok-2 {read at 15 us: interpolated} -body {
    set d [figures biasok.tcl [case biasok.dat] --at 15e-6]
    list [near [dict get $d lv_vdd_off_v] 0.002 1e-12] [near [dict get $d lv_up_v] 1.1 1e-12] [near [dict get $d ok_up_v] 3.15 1e-12]
} -result {1 1 1}

test biasok-3 {a short row, a record ending before 20 us, a missing column, a missing file: each fails} -body {
    list [fails biasok.tcl [case biasok_short.dat]] [fails biasok.tcl [case biasok_early.dat]] \
        [fails biasok.tcl [rename_column [case biasok.dat] b3.dat v(ok2) v(ok3)]] [fails biasok.tcl [case nosuch.dat]]
} -result {1 1 1 1}

# -------------------------------------------------------------------- ls ---
# in rises at 5.001 us and falls at 6.001 us (crossing VDDD/2); the outputs cross VDD/2 DLY(name) later.
# Levels at rest: out high 3.3 V and low OLO, outb low OBLO and high OBHI; currents in the high and low state.

proc ls_file {name args} {
    array set o {-out_r 2e-9 -out_f 3e-9 -outb_f 2.5e-9 -outb_r 1.5e-9 -olo 0.01 -oblo 0.02 -obhi 3.25
        -idd_h -10e-9 -idd_l -20e-9 -iddd_h -1e-9 -iddd_l -2e-9 -out2 3.2 -out3 3.1 -outb2 0.05 -outb3 0.04
        -det2 2.6 -det3 2.7 -det1 0.03 -drop {}}
    array set o $args
    set tr 5.001e-6
    set tf 6.001e-6
    set c [dict create]
    dict set c v(in) [line 0 [list 3.001e-6 4.001e-6 $tr $tf 7.001e-6 8.001e-6] 0 1.2]
    # 1 ps edges: with levels off the rails the half-VDD crossing moves off the edge's centre by a fraction of it
    dict set c v(out) [line 0 [list [expr {$tr + $o(-out_r)}] [expr {$tf + $o(-out_f)}]] $o(-olo) 3.3 1e-12]
    dict set c v(outb) [line 1 [list [expr {$tr + $o(-outb_f)}] [expr {$tf + $o(-outb_r)}]] $o(-oblo) $o(-obhi) 1e-12]
    dict set c v(out2) [list 0.0 0.0 1e-6 $o(-out2)]
    dict set c v(outb2) [list 0.0 0.0 1e-6 $o(-outb2)]
    dict set c v(out3) [list 0.0 0.0 1e-6 0.0 5e-6 0.0 6e-6 $o(-out3)]
    dict set c v(outb3) [list 0.0 0.0 1e-6 3.3 5e-6 3.3 6e-6 $o(-outb3)]
    # X1's detector peaks at 9 us, inside 2..20 us; a larger spike at 1.5 us lies outside
    dict set c v(x1.vdoff) [list 0.0 0.0 1.5e-6 1.0 1.6e-6 0.0 9e-6 $o(-det1) 10e-6 0.0]
    dict set c v(x2.vdoff) [list 0.0 0.0 1e-6 $o(-det2)]
    dict set c v(x3.vdoff) [list 0.0 0.0 5e-6 0.0 6e-6 $o(-det3)]
    dict set c i(Vdd) [list 0.0 $o(-idd_h) 6e-6 $o(-idd_h) 6.5e-6 $o(-idd_l)]
    dict set c i(Vddd) [list 0.0 $o(-iddd_h) 6e-6 $o(-iddd_h) 6.5e-6 $o(-iddd_l)]
    # a row every 0.1 us, so that every window holds points
    dict set c v(vdd) [concat {0.0 0.0 1e-6 3.3} {*}[lmap k [lsearch -all [lrepeat 200 x] x] {list [expr {($k + 11) * 1e-7}] 3.3}]]
    dict set c v(vddd) {0.0 0.0 1e-6 1.2}
    foreach n $o(-drop) { dict unset c $n }
    pwl_file $name $c
}

proc ls_figs {args} {
    set d [figures ls.tcl [ls_file ls_[incr ::lsn].dat {*}$args]]
    dict map {k v} $d { format %.6g $v }
}

test ls-1 {known answer: the worst delay (out falling, 3 ns), swing, rest current, VDDD-missing levels} -body {
    ls_figs
} -result {delay_ns 3 swing_pct 97.8788 iq_na 22 vdddoff_out_pct 93.9394 vdddoff_outb_pct 1.51515 det_on_v 2.6 det_off_v 0.03}

test ls-2 {the worst delay in either output and edge: outb rising, then out rising} -body {
    list [dict get [ls_figs -outb_r 4e-9] delay_ns] [dict get [ls_figs -out_r 5e-9] delay_ns]
} -result {4 5}

test ls-3 {the smaller swing and the larger rest current, in both orders} -body {
    # out: 3.3 - 0.5 against outb: 3.25 - 0.02; then outb the smaller
    set a [ls_figs -olo 0.5]
    set b [ls_figs -obhi 2.0]
    set c [ls_figs -idd_h -40e-9]
    list [dict get $a swing_pct] [dict get $b swing_pct] [dict get $c iq_na]
} -result {84.8485 60 41}

test ls-4 {VDDD missing: the lower out, the higher outb and the lower detector, either copy} -body {
    set a [ls_figs -out2 3.0 -outb2 0.1 -det3 2.5]
    list [dict get $a vdddoff_out_pct] [dict get $a vdddoff_outb_pct] [dict get $a det_on_v]
} -result {90.9091 3.0303 2.5}

test ls-5 {an output edge before the input edge fails} -body {
    fails ls.tcl [ls_file ls_bad.dat -out_r -1e-8]
} -result 1

test ls-6 {a missing column, a garbled number, a missing file: each fails} -body {
    set good [ls_file ls_good.dat]
    list [fails ls.tcl [ls_file ls_drop.dat -drop i(Vddd)]] [fails ls.tcl [mangle $good ls_g.dat 5 " 1.0e-6 x"]] \
        [fails ls.tcl [file join $dir nosuch.dat]]
} -result {1 1 1}

# ---------------------------------------------------------------- clkgen ---
# Period TC from 2.1 us; in period k (start Tk): p1e falls at Tk + TC/2 - 30 ns, its complement rises with
# it; p1 and p1b follow LEAD1 later; phase 2's four lines turn on NOV12(k) after p1 falls; p2e falls at
# Tk + TC - 30 ns, p2 and p2b LEAD2 later; phase 1 turns on NOV21 after that. Every edge crosses VDD/2 at the
# given time; EDGE(line) is its 0-100 % ramp (10-90 % is 0.8 of it). Supply current -2.5 uA.

proc clkgen_file {name args} {
    array set o {-nov12 {} -nov21 20e-9 -lead1 10e-9 -lead2 12e-9 -lead1b {} -edge {} -idd -2.5e-6 -drop {}}
    array set o $args
    set tc 3.90625e-6
    foreach n {p1 p1b p1e p1eb p2 p2b p2e p2eb} { set on($n) {}; set off($n) {} }
    for {set k 0} {$k < 8} {incr k} {
        set t0 [expr {2.1e-6 + $k * $tc}]
        set e1 [expr {$t0 + $tc / 2 - 30e-9}]
        set m1 [expr {$e1 + $o(-lead1)}]
        set m1b [expr {$e1 + ($o(-lead1b) eq "" ? $o(-lead1) : $o(-lead1b))}]
        set nov12 [expr {[dict exists $o(-nov12) $k] ? [dict get $o(-nov12) $k] : 20e-9}]
        set s2 [expr {[::tcl::mathfunc::max $m1 $m1b] + $nov12}]
        set e2 [expr {$t0 + $tc - 30e-9}]
        set m2 [expr {$e2 + $o(-lead2)}]
        set s1 [expr {$m2 + $o(-nov21)}]
        lappend off(p1e) $e1; lappend off(p1eb) $e1; lappend off(p1) $m1; lappend off(p1b) $m1b
        foreach n {p2 p2b p2e p2eb} { lappend on($n) $s2 }
        lappend off(p2e) $e2; lappend off(p2eb) $e2; lappend off(p2) $m2; lappend off(p2b) $m2
        foreach n {p1 p1b p1e p1eb} { lappend on($n) $s1 }
    }
    set c [dict create]
    foreach n {p1 p1b p1e p1eb p2 p2b p2e p2eb} {
        # phase 1 lines start on (period 0 is phase 1); a complement is high while off
        set edges [lsort -real [concat $on($n) $off($n)]]
        set p1line [string match p1* $n]
        set comp [string match *b $n]
        set init [expr {$p1line ? !$comp : $comp}]
        set ramp [expr {[dict exists $o(-edge) $n] ? [dict get $o(-edge) $n] : 1e-9}]
        dict set c v($n) [line $init $edges 0.0 3.3 $ramp]
    }
    dict set c i(Vdd) [list 0.0 $o(-idd) 40e-6 $o(-idd)]
    dict set c v(vdd) {0.0 3.3 40e-6 3.3}
    foreach n $o(-drop) { dict unset c $n }
    pwl_file $name $c
}

proc clkgen_figs {args} {
    set d [figures clkgen.tcl [clkgen_file cg_[incr ::cgn].dat {*}$args]]
    dict map {k v} $d { format %.6g $v }
}

# duty: p1e is the shortest, high from phase 1's start (LEAD2 + NOV21 after the previous p2e fall at -30 ns) to
# its own fall at TC/2 - 30 ns: TC/2 - 32 ns, 1921.125 ns of 3906.25
test clkgen-1 {known answer: non-overlaps 20 ns, lead 10 ns (p1), duty of p1e, edge 0.8 ns, power 8.25 uW} -body {
    clkgen_figs
} -result {nov12_ns 20 nov21_ns 20 lead_ns 10 duty_pct 49.1808 edge_ns 0.8 power_uw 8.25}

test clkgen-2 {the smaller non-overlap of the two cycles, first or second} -body {
    # tw0 is mid phase 1 of period 3: cycles 1 and 2 are periods 3 and 4
    list [dict get [clkgen_figs -nov12 {3 15e-9}] nov12_ns] [dict get [clkgen_figs -nov12 {4 15e-9}] nov12_ns] \
        [dict get [clkgen_figs -nov12 {5 15e-9}] nov12_ns]
} -result {15 15 20}

test clkgen-3 {the smallest lead over the lines and phases, in both orders; nov21 from phase 2's end} -body {
    list [dict get [clkgen_figs -lead1 14e-9 -lead2 8e-9] lead_ns] [dict get [clkgen_figs -lead1 8e-9 -lead2 14e-9] lead_ns] \
        [dict get [clkgen_figs -lead1b 6e-9] lead_ns] [dict get [clkgen_figs -nov21 30e-9] nov21_ns]
} -result {8 8 6 30}

test clkgen-4 {overlapping phases read negative} -body {
    dict get [clkgen_figs -nov21 -5e-9] nov21_ns
} -result -5

test clkgen-5 {the slowest edge, whichever line carries it} -body {
    list [dict get [clkgen_figs -edge {p2eb 3e-9}] edge_ns] [dict get [clkgen_figs -edge {p1 2e-9 p2 2.5e-9}] edge_ns]
} -result {2.4 2}

test clkgen-6 {a supply current into VDD, a missing line, a missing file: each fails} -body {
    list [fails clkgen.tcl [clkgen_file cg_pos.dat -idd 1e-6]] [fails clkgen.tcl [clkgen_file cg_drop.dat -drop v(p2e)]] \
        [fails clkgen.tcl [file join $dir nosuch.dat]]
} -result {1 1 1}

test clkgen-7 {too short a record (a crossing missing) fails} -body {
    set f [clkgen_file cg_full.dat]
    set h [open $f]; set lines [split [string trimright [read $h] \n] \n]; close $h
    set out [file join $dir cg_short.dat]
    set h [open $out w]
    foreach l $lines { if {[scan $l %g t] != 1 || $t < 17e-6} { puts $h $l } }
    close $h
    fails clkgen.tcl $out
} -result 1

# ------------------------------------------------------------------ ctrl ---
# bias_ok_lv rises at TB and falls at TF; clk_run rises at TB + (k + 0.75) TC while bias_ok_lv is high; rst
# falls at TB + (NRST + 0.5) TC, after NRST of them; READY rises with it and falls FALL after TF. Bumps: READY
# and clk_run while bias_ok_lv is low.

proc ctrl_file {name args} {
    array set o {-nrst 8 -fall 0.7e-9 -rb 0.004 -ra 0.011 -cb 9e-6 -ca 5e-6 -drop {} -runs 1}
    array set o $args
    set tc 3.90625e-6
    set tb 49.551e-6
    set tf 189.601e-6
    set run {}
    if {$o(-runs)} {
        for {set k 0} {$tb + ($k + 0.75) * $tc < $tf} {incr k} {
            lappend run [expr {$tb + ($k + 0.75) * $tc}] [expr {$tb + ($k + 1.25) * $tc}]
        }
    }
    set trst [expr {$tb + ($o(-nrst) + 0.5) * $tc}]
    set c [dict create]
    dict set c v(CLK) {0.0 0.0}
    dict set c v(bias1) [line 0 [list $tb $tf] 0.0 1.2]
    dict set c v(clk_run) [concat {0.0 0.0 10e-6 0.0} [list 11e-6 $o(-cb) 12e-6 0.0] [lrange [line 0 $run 0.0 1.2] 2 end] \
                               [list 195e-6 0.0 196e-6 $o(-ca) 197e-6 0.0 198.25e-6 0.0]]
    dict set c v(rst) [line 1 [list $trst] 0.0 1.2]
    dict set c v(READY) [concat {0.0 0.0 1.9e-6 0.0 1.95e-6 0.5 1.99e-6 0.0 20e-6 0.0} [list 21e-6 $o(-rb) 22e-6 0.0] \
                             [lrange [line 0 [list $trst [expr {$tf + $o(-fall)}]] 0.0 1.2 0.2e-9] 2 end] \
                             [list 193e-6 0.0 194e-6 $o(-ra) 195e-6 0.0 198.25e-6 0.0]]
    dict set c v(vddd) {0.0 1.2 198.25e-6 1.2}
    foreach n $o(-drop) { dict unset c $n }
    pwl_file $name $c
}

proc ctrl_figs {args} {
    set d [figures ctrl.tcl [ctrl_file ct_[incr ::ctn].dat {*}$args]]
    dict map {k v} $d { format %.6g $v }
}

# READY rises with rst's fall, 8.5 periods after bias_ok_lv; a 0.5 V glitch at 1.95 us lies before the window
test ctrl-1 {known answer: 8.5 cycles, 8 edges, 0.7 ns, the higher READY and clk_run level of the two windows} -body {
    ctrl_figs
} -result {ready_cycles 8.5 rst_edges 8 ready_fall_ns 0.7 ready_low_v 0.011 clk_run_low_v 9e-06}

test ctrl-2 {the reset count and READY's fall follow the record: 7 edges, 250 ns} -body {
    set d [ctrl_figs -nrst 7 -fall 250e-9]
    list [dict get $d rst_edges] [dict get $d ready_cycles] [dict get $d ready_fall_ns]
} -result {7 7.5 250}

test ctrl-3 {the higher level in both orders} -body {
    set a [ctrl_figs -rb 0.02 -ra 0.003 -cb 1e-6 -ca 7e-6]
    list [dict get $a ready_low_v] [dict get $a clk_run_low_v]
} -result {0.02 7e-06}

test ctrl-4 {no clk_run edge after rst falls, a missing column, a missing file: each fails} -body {
    list [fails ctrl.tcl [ctrl_file ct_norun.dat -runs 0]] [fails ctrl.tcl [ctrl_file ct_drop.dat -drop v(rst)]] \
        [fails ctrl.tcl [file join $dir nosuch.dat]]
} -result {1 1 1}

test ctrl-5 {READY falling before bias_ok_lv (out of order) fails} -body {
    fails ctrl.tcl [ctrl_file ct_order.dat -fall -1e-6]
} -result 1

# ---------------------------------------------------------------- settle ---
# OUT steps by 0.8 V at 1 us, rings and comes within 0.8 mV of its final value for the last time at 1.66 us
# (a ramp from 10 mV off at 1.2 us to 0 at 1.7 us); a bump after 3 us is past the window.

test settle-1 {rising step: the last exit from the band, 0.66 us} -body {
    near [dict get [figures settle.tcl [case settle_rise.dat]] t_us] 0.66 1e-9
} -result 1

test settle-2 {falling step with --step -0.8: the same 0.66 us; against +0.8 it fails (sign)} -body {
    list [near [dict get [figures settle.tcl [case settle_fall.dat] --step -0.8] t_us] 0.66 1e-9] \
        [fails settle.tcl [case settle_fall.dat]]
} -result {1 1}

test settle-3 {--tol 0.005: the band 4 mV, crossed at 1.5 us} -body {
    near [dict get [figures settle.tcl [case settle_rise.dat] --tol 0.005] t_us] 0.5 1e-9
} -result 1

test settle-4 {a 0.4 V step, a garbled number, a missing column, a missing file: each fails} -body {
    list [fails settle.tcl [case settle_small.dat]] [fails settle.tcl [case settle_garbled.dat]] \
        [fails settle.tcl [case settle_rise.dat] --out v(o)] [fails settle.tcl [case nosuch.dat]]
} -result {1 1 1 1}

# ------------------------------------------------------------------ peak ---
# iq: the replica's 86 uA at 0.95 us over 10; the peaks 47 uA sourcing and 68 uA sinking, each after a 1 mA
# spike inside the 30 ns left out

test peak-1 {known answer: the smaller peak (sourcing) over iq} -body {
    set d [figures peak.tcl [case peak.dat]]
    list [near [dict get $d iq_ua] 8.6 1e-9] [dict get $d ipk_src_ua] [dict get $d ipk_snk_ua] \
        [near [dict get $d ratio] [expr {47 / 8.6}] 1e-6]
} -result {1 47 68 1}

test peak-2 {the smaller peak sinking: the ratio follows it} -body {
    near [dict get [figures peak.tcl [case peak_snk.dat]] ratio] [expr {47 / 8.6}] 1e-6
} -result 1

test peak-3 {no slewing step, no quiescent current, a missing column, a missing file: each fails} -body {
    list [fails peak.tcl [case peak_noslew.dat]] [fails peak.tcl [case peak_noiq.dat]] \
        [fails peak.tcl [rename_column [case peak.dat] p.dat irep iq]] [fails peak.tcl [case nosuch.dat]]
} -result {1 1 1 1}

# --------------------------------------------------------------- startup ---
# startup_1us: VDD at 90 % at 0.9 us, the current last crosses 2 % of 2.7 uA at 4.92 us; startup_slow: at
# 11.46 us; startup_1ms: the current settles before VDD reaches 90 % (0).

test startup-1 {known answer: settle per ramp, 0 when before t90, the line sensitivity} -body {
    set d [figures startup.tcl --ramp [case startup_1us.dat] --ramp [case startup_1ms.dat] --line [case line.dat]]
    list [near [dict get $d settle_1us_us] 4.02 1e-6] [dict get $d settle_1ms_us] [near [dict get $d settle_us] 4.02 1e-6] \
        [near [dict get $d line_pct_per_v] [expr {0.18 / 0.9 / 2.7 * 100}] 1e-6]
} -result {1 0 1 1}

test startup-2 {settle_us is the larger, in either order} -body {
    set a [figures startup.tcl --ramp [case startup_1us.dat] --ramp [case startup_slow.dat]]
    set b [figures startup.tcl --ramp [case startup_slow.dat] --ramp [case startup_1us.dat]]
    list [near [dict get $a settle_us] 10.56 1e-6] [near [dict get $b settle_us] 10.56 1e-6] [near [dict get $b settle_1us_us] 4.02 1e-6]
} -result {1 1 1}

test startup-3 {a copy that never starts: the whole run after t90, a lower bound, with a note} -body {
    lassign [run startup.tcl --ramp [case startup_dead.dat]] code d out
    list $code [near [dict get $d settle_dead_us] 1199.1 1e-6] [string match "*did not start*" $out]
} -result {0 1 1}

test startup-4 {a current settled from the start, VDD up from the start, a short sweep, a missing file: each fails} -body {
    list [fails startup.tcl --ramp [case startup_flat.dat]] [fails startup.tcl --ramp [case startup_noramp.dat]] \
        [fails startup.tcl --ramp [case startup_1us.dat] --line [case line_short.dat]] \
        [fails startup.tcl --ramp [case nosuch.dat]] [fails startup.tcl]
} -result {1 1 1 1 1}

# line_down: line.dat swept from the top
test startup-5 {a falling sweep gives the rising sweep's line sensitivity} -body {
    set up [figures startup.tcl --ramp [case startup_1us.dat] --line [case line.dat]]
    set down [figures startup.tcl --ramp [case startup_1us.dat] --line [case line_down.dat]]
    list [near [dict get $down line_pct_per_v] [expr {0.18 / 0.9 / 2.7 * 100}] 1e-6] \
        [near [dict get $down line_pct_per_v] [dict get $up line_pct_per_v] 1e-9]
} -result {1 1}

test startup-6 {a falling sweep short of 2.7 V, out of order, garbled, without iref: each fails} -body {
    list [fails startup.tcl --ramp [case startup_1us.dat] --line [case line_down_short.dat]] \
        [fails startup.tcl --ramp [case startup_1us.dat] --line [case line_zigzag.dat]] \
        [fails startup.tcl --ramp [case startup_1us.dat] --line [case line_garbled.dat]] \
        [fails startup.tcl --ramp [case startup_1us.dat] --line [rename_column [case line_down.dat] ld.dat iref i1]]
} -result {1 1 1 1}

# ----------------------------------------------------------------- power ---
# 1 mA from 3.3 V and 0.5 mA from 1.2 V inside 62.5-125 us; 9 mA at 60 us and 125.25 us, outside it

test power-1 {known answer: 3.3 and 0.6 mW} -body {
    figures power.tcl [case power.dat]
} -result {vdd_mw 3.3 vddd_mw 0.6 total_mw 3.9}

test power-2 {READY after the window opens, a missing column, a missing file: each fails} -body {
    list [fails power.tcl [case power_late.dat]] [fails power.tcl [rename_column [case power.dat] pw.dat i(Vddd) i(Vx)]] \
        [fails power.tcl [case nosuch.dat]]
} -result {1 1 1}

# ----------------------------------------------------------------- range ---

test range-1 {known answer: gains at -1.1, +1.1 and 0 V, the smallest inside 0.9 V, the high side's 60 dB at 1.25 V} -body {
    figures range.tcl [case range.dat]
} -result {a0_lo_db 70 a0_hi_db 69 a0_09_db 74 a0_mid_db 83 range_lo_v 1.3 range_hi_v 1.25}

test range-2 {the low side's 60 dB at -1.175 V reads 1.175 (sign), the high side never falls} -body {
    set d [figures range.tcl [case range_low.dat]]
    list [dict get $d range_lo_v] [dict get $d range_hi_v]
} -result {1.175 1.3}

test range-3 {below 60 dB at AGND: no range} -body {
    set d [figures range.tcl [case range_dead.dat]]
    list [dict get $d range_lo_v] [dict get $d range_hi_v] [dict get $d a0_09_db]
} -result {0 0 55}

test range-4 {a level not reached, a stand-in off by 0.06 dB, no level at 0 V, a missing file: each fails} -body {
    list [fails range.tcl [case range_unsettled.dat]] [fails range.tcl [case range_cal.dat]] \
        [fails range.tcl [case range_nomid.dat]] [fails range.tcl [case nosuch.dat]]
} -result {1 1 1 1}

# ------------------------------------------------------------------ stab ---
# Loop gains T = A0 / (1 + j f/p1) / (1 + j f/p2) (40 points a decade, as the deck's sweep), impedances
# z = R / (1 + j f/fp); PM and fc known in closed form.

proc stab_loop {dir c a0 p1 p2 {sign 1}} {
    set f [open [file join $dir stab_$c.dat] w]
    puts $f " frequency  t_$c  t_$c"
    for {set i 0} {$i <= 320} {incr i} {
        set fr [expr {10.0 * 10 ** ($i / 40.0)}]
        set x1 [expr {$fr / $p1}]
        set x2 [expr {$fr / $p2}]
        # 1 / ((1 + j x1)(1 + j x2)) = 1 / ((1 - x1 x2) + j (x1 + x2))
        set dr [expr {1 - $x1 * $x2}]
        set di [expr {$x1 + $x2}]
        set m [expr {$sign * $a0 / ($dr * $dr + $di * $di)}]
        puts $f [format " %.17e  %.17e  %.17e" $fr [expr {$m * $dr}] [expr {-$m * $di}]]
    }
    close $f
}

proc stab_pole {dir n fp} {
    set f [open [file join $dir stab_pole_$n.dat] w]
    puts $f " frequency  z  z"
    for {set i 0} {$i <= 320} {incr i} {
        set fr [expr {10.0 * 10 ** ($i / 40.0)}]
        set x [expr {$fr / $fp}]
        puts $f [format " %.17e  %.17e  %.17e" $fr [expr {1e5 / (1 + $x * $x)}] [expr {-1e5 * $x / (1 + $x * $x)}]]
    }
    close $f
}

# |T| = 1 by bisection; PM = 180 - atan(fc/p1) - atan(fc/p2)
proc stab_pm {a0 p1 p2} {
    set lo 0.0
    set hi 12.0
    for {set n 0} {$n < 100} {incr n} {
        set m [expr {0.5 * ($lo + $hi)}]
        set fr [expr {10 ** $m}]
        if {$a0 / hypot(1, $fr / $p1) / hypot(1, $fr / $p2) > 1} { set lo $m } else { set hi $m }
    }
    set fc [expr {10 ** $lo}]
    list [expr {180 - (atan($fc / $p1) + atan($fc / $p2)) * 180 / acos(-1)}] [expr {$fc / 1e6}]
}

proc stab_dir {name loops poles} {
    set d [file join $::dir $name]
    file mkdir $d
    foreach {c a0 p1 p2} $loops { stab_loop $d $c $a0 $p1 $p2 }
    foreach {n fp} $poles { stab_pole $d $n $fp }
    return $d
}

set stab_loops {a 1000 1e3 5e6 b 1000 2e3 3e6}
set stab_poles {cal 159.155e3 na 50e6 pm 120e6}
set stab_ok [stab_dir stab_ok $stab_loops $stab_poles]

test stab-1 {known answer: margins and crossovers of two loops, the smallest and the highest, node poles over it} -body {
    set d [figures stab.tcl $stab_ok --cases "a b" --nodes "na pm"]
    lassign [stab_pm 1000 1e3 5e6] pma fca
    lassign [stab_pm 1000 2e3 3e6] pmb fcb
    list [near [dict get $d pm_a_deg] $pma 0.05] [near [dict get $d pm_b_deg] $pmb 0.05] \
        [near [dict get $d fc_a_mhz] $fca [expr {0.003 * $fca}]] [near [dict get $d fc_b_mhz] $fcb [expr {0.003 * $fcb}]] \
        [near [dict get $d pm_min_deg] $pmb 0.05] [near [dict get $d fc_max_mhz] $fcb [expr {0.003 * $fcb}]] \
        [near [dict get $d fp_na_mhz] 50 0.5] [near [dict get $d pole_ratio_min] [expr {50 / $fcb}] [expr {0.01 * 50 / $fcb}]] \
        [expr {$pma - $pmb > 5}] [expr {$fcb / $fca > 1.5}]
} -result {1 1 1 1 1 1 1 1 1 1}

test stab-2 {the worst margin and crossover in either order of the cases, and of the nodes} -body {
    set a [figures stab.tcl $stab_ok --cases "a b" --nodes "na pm"]
    set b [figures stab.tcl $stab_ok --cases "b a" --nodes "pm na"]
    list [expr {[dict get $a pm_min_deg] == [dict get $b pm_min_deg]}] [expr {[dict get $a fc_max_mhz] == [dict get $b fc_max_mhz]}] \
        [expr {[dict get $a pole_ratio_min] == [dict get $b pole_ratio_min]}] [expr {[dict get $a pole_ratio_min] == [dict get $a pole_ratio_na]}]
} -result {1 1 1 1}

test stab-3 {a third pole: phase unwrapped past -180 deg, the margin folded to a negative one} -body {
    set d [stab_dir stab_3p {} $stab_poles]
    set f [open [file join $d stab_c.dat] w]
    puts $f " frequency  t_c  t_c"
    for {set i 0} {$i <= 320} {incr i} {
        set fr [expr {10.0 * 10 ** ($i / 40.0)}]
        set re 1000.0
        set im 0.0
        foreach p {1e3 1e5 1e5} {
            set x [expr {$fr / $p}]
            set nr [expr {($re + $im * $x) / (1 + $x * $x)}]
            set im [expr {($im - $re * $x) / (1 + $x * $x)}]
            set re $nr
        }
        puts $f [format " %.17e  %.17e  %.17e" $fr $re $im]
    }
    close $f
    expr {[dict get [figures stab.tcl $d --cases c --nodes na] pm_c_deg] < -10}
} -result 1

# A resonance past the first crossover: |T| falls through 1, rises above 1 at the peak and falls again; the
# margin is read at the last fall
proc stab_res {f} {
    set x [expr {$f / 5e6}]
    set mag [expr {1000 / hypot(1, $f / 1e3) / hypot(1 - $x * $x, $x / 10)}]
    set ph [expr {-atan($f / 1e3) - atan2($x / 10, 1 - $x * $x)}]
    list $mag $ph
}

test stab-6 {several crossings of |T| = 1: the margin and crossover of the last fall} -body {
    set d [stab_dir stab_res {} $stab_poles]
    set f [open [file join $d stab_r.dat] w]
    puts $f " frequency  t_r  t_r"
    for {set i 0} {$i <= 1200} {incr i} {
        set fr [expr {10.0 * 10 ** ($i / 150.0)}]
        lassign [stab_res $fr] m p
        puts $f [format " %.17e  %.17e  %.17e" $fr [expr {$m * cos($p)}] [expr {$m * sin($p)}]]
    }
    close $f
    # the last fall by bisection above the peak
    set lo [expr {log10(5e6)}]
    set hi 9.0
    for {set n 0} {$n < 100} {incr n} {
        set m [expr {0.5 * ($lo + $hi)}]
        if {[lindex [stab_res [expr {10 ** $m}]] 0] > 1} { set lo $m } else { set hi $m }
    }
    set fc [expr {10 ** $lo}]
    set pm [expr {180 + [lindex [stab_res $fc] 1] * 180 / acos(-1)}]
    set r [figures stab.tcl $d --cases r --nodes na]
    list [near [dict get $r pm_r_deg] $pm 0.2] [near [dict get $r fc_r_mhz] [expr {$fc / 1e6}] [expr {0.003 * $fc / 1e6}]] \
        [expr {$fc > 5e6}]
} -result {1 1 1}

test stab-4 {a known pole read 5 % off, |T| never falling through 1, a missing case file: each fails} -body {
    set off [stab_dir stab_cal $stab_loops {cal 167e3 na 50e6 pm 120e6}]
    set low [stab_dir stab_low {a 0.5 1e3 5e6} $stab_poles]
    list [fails stab.tcl $off --cases "a b" --nodes "na pm"] [fails stab.tcl $low --cases a --nodes "na pm"] \
        [fails stab.tcl $stab_ok --cases "a b x" --nodes "na pm"] [fails stab.tcl $stab_ok]
} -result {1 1 1 1}

test stab-5 {a garbled loop file fails} -body {
    set d [stab_dir stab_garbled $stab_loops $stab_poles]
    mangle [file join $d stab_a.dat] stab_garbled/stab_a.dat 100 " 1.0e5 1.0 x"
    fails stab.tcl $d --cases "a b" --nodes "na pm"
} -result 1

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
set skipped $::tcltest::numTests(Skipped)
cleanupTests
incr failed $skipped
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
