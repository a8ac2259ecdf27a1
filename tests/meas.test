# tests/meas.test -- tests of the measurement scripts in meas/ (hand-written).
#
#   tclsh tests/meas.test
#
# Known answers on synthetic data written by this file into a temporary folder,
# the ngspice-45 wrdata fixtures in tests/fixtures/ (made by
# tests/fixtures/wrdata_ngspice45.sp, see its header), and inputs that must
# fail. Exits non-zero on any failure; the last line is "N passed, N failed".

package require tcltest 2
namespace import ::tcltest::*
configure -verbose {error}

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas lib.tcl]
set fixtures [file join $root tests fixtures]
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] meas-test-[pid]]
file delete -force $tmp
file mkdir $tmp

set PI [expr {acos(-1.0)}]

# ---------------------------------------------------------------- helpers ---

# Write a file as ngspice wrdata does: a line of names, rows of %.15e.
proc wr {name names rows} {
    set path [file join $::tmp $name]
    set fh [open $path w]
    puts $fh " [join [lmap n $names {format %-15s $n}] { }]"
    foreach r $rows {
        puts $fh " [join [lmap x $r {format %.15e $x}] {  }]"
    }
    close $fh
    return $path
}

proc text {name body} {
    set path [file join $::tmp $name]
    set fh [open $path w]
    puts -nonewline $fh $body
    close $fh
    return $path
}

# Run a script; returns {exit-code stdout stderr}.
proc run {script args} {
    set errf [file join $::tmp stderr.txt]
    set code [catch {exec [info nameofexecutable] [file join $::root meas $script] {*}$args 2> $errf} out opts]
    set fh [open $errf]
    set err [read $fh]
    close $fh
    if {$code} {
        set ec [dict get $opts -errorcode]
        set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 99}]
        regsub {\n?child process exited abnormally$} $out "" out
    }
    list $code $out $err
}

# Figures printed: dict name -> value.
proc figs {out} {
    set d [dict create]
    foreach l [split $out \n] {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$} $l -> k v]} { dict set d $k $v }
    }
    return $d
}

# Run and return the figures; error when the script fails.
proc figures {script args} {
    lassign [run $script {*}$args] code out err
    if {$code != 0} { error "$script failed ($code): $err" }
    figs $out
}

# A run that must fail: exit code non-zero and no figure printed.
proc fails {script args} {
    lassign [run $script {*}$args] code out err
    expr {$code != 0 && [dict size [figs $out]] == 0 && $err ne ""}
}

proc near {a b tol} { expr {abs($a - $b) <= $tol} }

# --------------------------------------------------- synthetic SC records ---
# A clock of period TC; PH is high in the first half of each period (the
# output-valid phase), with 2 ns linear edges centred on k*TC (rising) and
# k*TC + TC/2 (falling), so the falling crossing at half level is exactly at
# k*TC + TC/2. OUT holds OUTFN's value through the high phase and is reset to
# AGND in the low phase; a point sits exactly 5 ns before each falling edge.
set TC [expr {1.0 / 256000}]

# OUTFN, INFN, AGNDFN: commands called with {t k} (k = period), giving the
# value (OUT and IN relative to AGND).
proc sc_record {name periods outfn infn agndfn {hold 0}} {
    set tc $::TC
    set rows {}
    for {set k 0} {$k < $periods} {incr k} {
        set t0 [expr {$k * $tc}]
        set tf [expr {$t0 + $tc / 2}]
        foreach {dt high} [list -1e-9 0 1e-9 1 [expr {$tc / 4}] 1 [expr {$tc / 2 - 5e-9}] 1 \
                               [expr {$tc / 2 - 1e-9}] 1 [expr {$tc / 2 + 1e-9}] 0 [expr {3 * $tc / 4}] 0] {
            set t [expr {$t0 + $dt}]
            if {$t < 0} continue
            set ph [expr {$high ? 1.2 : 0.0}]
            set ag [{*}$agndfn $t $k]
            set ts [expr {$hold ? $tf - 5e-9 : $t}]
            set out [expr {$high ? $ag + [{*}$outfn $ts $k] : $ag}]
            set in [expr {$ag + [{*}$infn $t $k]}]
            lappend rows [list $t $out $ag $in $ph]
        }
    }
    wr $name {time v(out) v(agnd) v(in) v(xdut.p2)} $rows
}

proc sines {spec t k} {
    # spec: list of {amp freq phase_rad}
    set s 0.0
    foreach c $spec {
        lassign $c a f p
        set s [expr {$s + $a * sin(2 * $::PI * $f * $t + $p)}]
    }
    return $s
}
proc agnd_wobble {t k} { expr {1.65 + 0.05 * sin(2 * $::PI * 1000 * $t + 0.3)} }

# tone: the first 88 periods carry a different gain, so only the last 512
# samples give the known answer.
proc tone_out {t k} {
    if {$k < 88} { return [sines {{0.2 1000 0.0} {0.2 4200 0.0}} $t $k] }
    sines {{0.396 1000 0.7} {0.004 4200 -1.1}} $t $k
}
set tone_in [list sines {{0.4 1000 0.0} {0.4 4200 0.0}}]
set tone_file [sc_record tone.dat 600 tone_out $tone_in agnd_wobble]

# ------------------------------------------------------------------- lib ---

test lib-wrdata-tran {ngspice-45 transient fixture: names and values} -body {
    set d [::meas::read_wrdata [file join $fixtures wrdata_tran.dat]]
    list [dict get $d names] [dict get $d nrows] \
        [lindex [::meas::column $d v(in)] 2] [lindex [::meas::column $d time] end]
} -result {{time v(out) v(in)} 9 5.85449457e-01 4.00000000e-04}

test lib-wrdata-complex {ngspice-45 AC fixture: a complex vector is two columns, real then imaginary} -body {
    set d [::meas::read_wrdata [file join $fixtures wrdata_ac.dat]]
    set f [::meas::column $d frequency]
    set i [lsearch -exact -real $f 1000]
    # RC low-pass at 1/(2 pi R C) ~ 1 kHz: T = 1 / (1 + j 0.999) ~ 0.5 - j 0.5
    list [dict get $d names] [dict get $d complex] \
        [near [lindex [::meas::column $d real(t)] $i] 0.5 0.001] \
        [near [lindex [::meas::column $d imag(t)] $i] -0.5 0.001]
} -result {{frequency real(t) imag(t) real(v(out)) imag(v(out))} {t v(out)} 1 1}

test lib-wrdata-complex-name {asking a complex vector by its bare name is an error} -body {
    ::meas::column [::meas::read_wrdata [file join $fixtures wrdata_ac.dat]] t
} -returnCodes error -match glob -result {*is complex*}

test lib-wrdata-missing-column {a missing column is an error} -body {
    ::meas::column [::meas::read_wrdata [file join $fixtures wrdata_tran.dat]] v(agnd)
} -returnCodes error -match glob -result {*no column "v(agnd)"*}

test lib-wrdata-no-singlescale {a repeated scale (no wr_singlescale) is an error} -body {
    ::meas::read_wrdata [text ns.dat " time v(out) time v(in)\n 0 1 0 2\n 1 1 1 2\n"]
} -returnCodes error -match glob -result {*appears twice*}

test lib-wrdata-no-names {a first line of numbers (no wr_vecnames) is an error} -body {
    ::meas::read_wrdata [text nn.dat " 0 1\n 1 2\n"]
} -returnCodes error -match glob -result {*not vector names*}

test lib-wrdata-nan {nan is not a number} -body {
    ::meas::read_wrdata [text nan.dat " time v(out)\n 0 1\n 1 nan\n"]
} -returnCodes error -match glob -result {*non-number*}

test lib-wrdata-overflow {a number that overflows is not accepted} -body {
    ::meas::read_wrdata [text big.dat " time v(out)\n 0 1\n 1 1e400\n"]
} -returnCodes error -match glob -result {*non-number*}

test lib-wrdata-short-row {a short row is an error} -body {
    ::meas::read_wrdata [text short.dat " time v(out)\n 0 1\n 1\n 2 3\n"]
} -returnCodes error -match glob -result {*line 3 has 1 fields, expected 2*}

test lib-wrdata-blank-inside {a blank line between rows is an error} -body {
    ::meas::read_wrdata [text blank.dat " time v(out)\n 0 1\n\n 2 3\n"]
} -returnCodes error -match glob -result {*line 3*}

test lib-wrdata-header-only {names without rows is an error} -body {
    ::meas::read_wrdata [text hdr.dat " time v(out)\n"]
} -returnCodes error -match glob -result {*no data rows*}

test lib-wrdata-empty {an empty file is an error} -body {
    ::meas::read_wrdata [text empty.dat ""]
} -returnCodes error -match glob -result {*empty file*}

test lib-wrdata-missing {a missing file is an error} -body {
    ::meas::read_wrdata [file join $tmp nosuch.dat]
} -returnCodes error -match glob -result {*no such file*}

test lib-crossings {falling and rising crossings, interpolated} -body {
    set t {0 1 2 3 4 5}
    set v {0 2 2 0 1 2}
    list [::meas::crossings $t $v 1.0 falling] [::meas::crossings $t $v 1.0 rising]
} -result {2.5 {0.5 4.0}}

test lib-crossings-touch {a point exactly at the level counts as low: one crossing each way} -body {
    list [::meas::crossings {0 1 2 3} {2 1 1 2} 1.0 falling] [::meas::crossings {0 1 2 3} {2 1 1 2} 1.0 rising]
} -result {1.0 2.0}

test lib-sample {linear interpolation, ends included} -body {
    ::meas::sample {0 1 2} {0 10 30} {0 0.5 1.5 2}
} -result {0.0 5.0 20.0 30.0}

test lib-sample-outside {sampling outside the data is an error} -body {
    ::meas::sample {0 1 2} {0 10 30} {2.1}
} -returnCodes error -match glob -result {*outside the data*}

test lib-window-mean {trapezoidal mean of a ramp over a window} -body {
    ::meas::window_mean {0 1 2 4} {0 1 2 4} 0.5 3
} -result 1.75

test lib-fit {fit of DC and two sines: amplitudes and phases} -body {
    set t [lmap k [lrange [lsearch -all [lrepeat 300 x] x] 0 end] {expr {$k * 3.7e-6 + 1e-3}}]
    set y [lmap x $t {expr {0.3 + 0.5 * sin(2 * $PI * 1000 * $x + 0.4) + 0.02 * sin(2 * $PI * 4200 * $x - 2.0)}}]
    set r [::meas::fit_sines $t $y {1000 4200}]
    lassign [dict get $r amp] a1 a2
    lassign [dict get $r phase_deg] p1 p2
    list [near [dict get $r dc] 0.3 1e-12] [near $a1 0.5 1e-12] [near $a2 0.02 1e-12] \
        [near $p1 [expr {0.4 * 180 / $PI}] 1e-9] [near $p2 [expr {-2.0 * 180 / $PI}] 1e-9]
} -result {1 1 1 1 1}

test lib-fit-ill-conditioned {two nearly equal frequencies over a short record: refused} -body {
    set t [lmap k [lsearch -all [lrepeat 100 x] x] {expr {$k * 1e-6}}]
    ::meas::fit_sines $t [lmap x $t {expr {sin(2 * $PI * 1000 * $x)}}] {1000 1000.5}
} -returnCodes error -match glob -result {*ill-conditioned*}

test lib-worst {worst of named values, either order} -body {
    list [::meas::worst min {a 3 b 1 c 2}] [::meas::worst min {c 2 b 1 a 3}] \
        [::meas::worst max {a 3 b 1}] [::meas::worst max {b 1 a 3}] \
        [::meas::worst_min {3 1 2}] [::meas::worst_max {1 3 2}]
} -result {{b 1} {b 1} {a 3} {a 3} 1 3}

test lib-numbers {a model file: comments skipped, a garbled line refused} -body {
    set ok [::meas::read_numbers [text m.txt "# y\n0\n0.5\n\n1\n"]]
    list $ok [catch {::meas::read_numbers [text m2.txt "0\nx\n"]}]
} -result {{0.0 0.5 1.0} 1}

# ------------------------------------------------------------------ tone ---

test tone-known {two tones: gain 0.99 at 1 kHz, 0.01 at 4.2 kHz, AGND wobbling} -body {
    set f [figures tone.tcl $tone_file --ph v(xdut.p2)]
    list [near [dict get $f gain_1k_db] [expr {20 * log10(0.99)}] 0.001] \
        [near [dict get $f atten_4k2_db] [expr {20 * log10(99.0)}] 0.01]
} -result {1 1}

test tone-too-few {fewer edges than --n is an error} -body {
    fails tone.tcl $tone_file --ph v(xdut.p2) --n 700
} -result 1

# tone with a ringing mode: a 0.2 V transient r^k cos(theta k + 0.4) (r 0.99,
# theta 0.08 a period, as the ladder's slowest mode) rides on the tones all
# through the window; fitted with the mode it reads the known gains, without it not
proc tone_ring_out {t k} {
    expr {[sines {{0.396 1000 0.7} {0.004 4200 -1.1}} $t $k] + 0.2 * pow(0.99, $k) * cos(0.08 * $k + 0.4)}
}
set tone_ring_file [sc_record tone_ring.dat 600 tone_ring_out $tone_in agnd_wobble]
set modes_file [text modes.txt "# r theta\n0.99 0.08\n\n0.95 0\n"]

test tone-modes-known {a ringing mode fitted with the tones: known gains} -body {
    set f [figures tone.tcl $tone_ring_file --ph v(xdut.p2) --modes $modes_file]
    list [near [dict get $f gain_1k_db] [expr {20 * log10(0.99)}] 0.001] \
        [near [dict get $f atten_4k2_db] [expr {20 * log10(99.0)}] 0.01]
} -result {1 1}

test tone-modes-needed {the same record without the modes misreads 4.2 kHz by over 1 dB} -body {
    set f [figures tone.tcl $tone_ring_file --ph v(xdut.p2)]
    expr {abs([dict get $f atten_4k2_db] - 20 * log10(99.0)) > 1.0}
} -result 1

test bad-tone-modes-garbled {tone: a garbled modes file fails} -body {
    fails tone.tcl $tone_file --ph v(xdut.p2) --modes [text modes_bad.txt "0.99 x\n"]
} -result 1

test bad-tone-modes-growing {tone: a mode that grows (r >= 1) fails} -body {
    fails tone.tcl $tone_file --ph v(xdut.p2) --modes [text modes_grow.txt "1.01 0.08\n"]
} -result 1

test bad-tone-modes-missing {tone: a missing modes file fails} -body {
    fails tone.tcl $tone_file --ph v(xdut.p2) --modes [file join $::tmp no_such_modes.txt]
} -result 1

# ------------------------------------------------------------------- fit ---

set thd_spec {{0.3 1000 0.2} {0.003 2000 1.0} {0.0015 3000 -0.5} {0.001 5000 2.0}}
proc thd_out {t k} { sines $::thd_spec $t $k }
set fit_file [sc_record fit.dat 600 thd_out {sines {{0.4 1000 0}}} agnd_wobble]

test fit-known {harmonics 2, 3, 5 of a 1 kHz fundamental; rejection against 50 mV} -body {
    set f [figures fit.tcl $fit_file --f0 1000 --harm 5 --vref 0.05 --ph v(xdut.p2)]
    set thd [expr {20 * log10(sqrt(0.003**2 + 0.0015**2 + 0.001**2) / 0.3)}]
    list [near [dict get $f thd_db] $thd 0.001] [near [dict get $f rej_db] [expr {20 * log10(0.05 / 0.3)}] 0.001]
} -result {1 1}

proc thd_ring_out {t k} { expr {[sines $::thd_spec $t $k] + 0.1 * pow(0.99, $k) * cos(0.08 * $k + 0.4)} }
set fit_ring_file [sc_record fit_ring.dat 600 thd_ring_out {sines {{0.4 1000 0}}} agnd_wobble]

test fit-modes-known {harmonics under a ringing mode, fitted with it: known thd_db} -body {
    set f [figures fit.tcl $fit_ring_file --ph v(xdut.p2) --f0 1000 --harm 5 --modes $modes_file]
    set thd [expr {20 * log10(sqrt(0.003**2 + 0.0015**2 + 0.001**2) / 0.3)}]
    near [dict get $f thd_db] $thd 0.001
} -result 1

test fit-no-vref {without --vref only thd_db is printed} -body {
    lsort [dict keys [figures fit.tcl $fit_file --f0 1000 --harm 5 --ph v(xdut.p2)]]
} -result thd_db

# ------------------------------------------------------------------ step ---
# Step from edge 10 (T = 10.25 periods); OUT holds each period's sample.
# Both runs drift alike (settling from reset); the step run adds 0.5 y[k]
# plus a known error: +3 mV at k = 37, -1 mV at k = 50.

proc model_y {j} { expr {$j < 0 ? 0.0 : 1.0 - exp(-$j / 8.0) * cos(0.3 * $j)} }
proc step_err {j} { expr {$j == 37 ? 0.003 : ($j == 50 ? -0.001 : 0.0)} }
proc drift {k} { expr {0.2 * exp(-$k / 50.0) + 0.01} }
proc step_a {t k} { expr {[drift $k] + ($k >= 10 ? 0.5 * [model_y [expr {$k - 10}]] + [step_err [expr {$k - 10}]] : 0.0)} }
proc step_b {t k} { drift $k }
proc zero {t k} { return 0.0 }
proc agnd_flat {t k} { return 1.65 }
set step_with [sc_record step_with.dat 130 step_a zero agnd_flat 1]
set step_without [sc_record step_without.dat 130 step_b zero agnd_flat 1]
set model [text model.txt "# unit-step response y\[k\], k = 0...\n[join [lmap j [lsearch -all [lrepeat 125 x] x] {format %.15e [model_y $j]}] \n]\n"]

test step-known {known response: err_max_mv = 3 at k = 37} -body {
    set f [figures step.tcl --with $step_with --without $step_without --tstep [expr {10.25 * $TC}] \
               --model $model --ph v(xdut.p2)]
    list [near [dict get $f err_max_mv] 3.0 1e-6] [dict get $f err_at]
} -result {1 37}

test step-shifted {T half a period later: index 0 moves one edge, err = 0.5 (y[k+1] - y[k]) + e[k+1]} -body {
    set f [figures step.tcl --with $step_with --without $step_without --tstep [expr {10.75 * $TC}] \
               --model $model --ph v(xdut.p2)]
    set worst 0.0
    set at -1
    for {set k 0} {$k < 100} {incr k} {
        set e [expr {abs(0.5 * ([model_y [expr {$k + 1}]] - [model_y $k]) + [step_err [expr {$k + 1}]])}]
        if {$e > $worst} { set worst $e; set at $k }
    }
    list [near [dict get $f err_max_mv] [expr {1000 * $worst}] 1e-6] [expr {[dict get $f err_at] == $at}] \
        [expr {[dict get $f err_max_mv] > 10}]
} -result {1 1 1}

test step-amp {--amp scales the model: amp 0.25 leaves 0.25 y[k] unexplained} -body {
    set f [figures step.tcl --with $step_with --without $step_without --tstep [expr {10.25 * $TC}] \
               --model $model --ph v(xdut.p2) --amp 0.25]
    set worst 0.0
    for {set k 0} {$k < 100} {incr k} {
        set e [expr {abs(0.25 * [model_y $k] + [step_err $k])}]
        if {$e > $worst} { set worst $e }
    }
    near [dict get $f err_max_mv] [expr {1000 * $worst}] 1e-6
} -result 1

test step-too-few-edges {fewer than n edges after T is an error} -body {
    fails step.tcl --with $step_with --without $step_without --tstep [expr {40.25 * $TC}] \
        --model $model --ph v(xdut.p2)
} -result 1

test step-short-model {a model shorter than n is an error} -body {
    fails step.tcl --with $step_with --without $step_without --tstep [expr {10.25 * $TC}] \
        --model [text short_model.txt "0\n0.1\n0.2\n"] --ph v(xdut.p2)
} -result 1

test step-missing-option {--model missing is an error} -body {
    fails step.tcl --with $step_with --without $step_without --tstep 1e-5 --ph v(xdut.p2)
} -result 1

# ---------------------------------------------------------------- settle ---

proc expo_file {name v0 dv tau tstep tend} {
    set rows {}
    set dt [expr {$tau / 200.0}]
    for {set i 0} {$i * $dt <= $tend} {incr i} {
        set t [expr {$i * $dt}]
        set v [expr {$t <= $tstep ? $v0 : $v0 + $dv * (1 - exp(-($t - $tstep) / $tau))}]
        lappend rows [list $t $v]
    }
    wr $name {time v(out)} $rows
}
set tau 1e-6
# 12 time constants to FINAL: OUT is within 6e-6 of its last value there.
set settle_rise [expo_file rise.dat 1.0 1.0 $tau 2e-6 [expr {2e-6 + 12.2 * $tau}]]
set settle_fall [expo_file fall.dat 2.5 -1.2 $tau 2e-6 [expr {2e-6 + 12.2 * $tau}]]
set settle_args [list --tstep 2e-6 --before 1.99e-6 --final [expr {2e-6 + 12 * $tau}]]

test settle-rising {rising exponential: tau ln(1000) within 1 %} -body {
    set f [figures settle.tcl $settle_rise {*}$settle_args --step 1.0]
    near [dict get $f t_us] [expr {1e6 * $tau * log(1000)}] [expr {0.01 * 1e6 * $tau * log(1000)}]
} -result 1

test settle-falling {falling exponential: tau ln(1000) within 1 %} -body {
    set f [figures settle.tcl $settle_fall {*}$settle_args --step -1.2]
    near [dict get $f t_us] [expr {1e6 * $tau * log(1000)}] [expr {0.01 * 1e6 * $tau * log(1000)}]
} -result 1

test settle-tol {--tol 0.01: tau ln(100) within 1 %} -body {
    set f [figures settle.tcl $settle_rise {*}$settle_args --step 1.0 --tol 0.01]
    near [dict get $f t_us] [expr {1e6 * $tau * log(100)}] [expr {0.01 * 1e6 * $tau * log(100)}]
} -result 1

test settle-small-step {a step of 0.05 V where 1 V is expected is an error} -body {
    fails settle.tcl [expo_file small.dat 1.0 0.05 $tau 2e-6 [expr {2e-6 + 20 * $tau}]] {*}$settle_args --step 1.0
} -result 1

test settle-ramp {a ramp that never stops is no step: error} -body {
    fails settle.tcl [wr ramp.dat {time v(out)} [lmap i [lsearch -all [lrepeat 1000 x] x] {list [expr {$i * 1e-8}] [expr {$i * 1e-3}]}]]
} -result 1

# -------------------------------------------------------------------- pm ---
# T(f) = A0 / prod (1 + j f / p); written as ngspice writes a complex vector.

proc loop_file {name a0 poles {sign 1} {f0 1.0} {f1 1e9}} {
    set rows {}
    for {set i 0} {1} {incr i} {
        set f [expr {$f0 * 10 ** ($i / 20.0)}]
        if {$f > $f1 * 1.0001} break
        set re [expr {$sign * $a0}]
        set im 0.0
        foreach p $poles {
            # divide by (1 + j f/p)
            set x [expr {$f / $p}]
            set d [expr {1 + $x * $x}]
            set nr [expr {($re + $im * $x) / $d}]
            set ni [expr {($im - $re * $x) / $d}]
            set re $nr
            set im $ni
        }
        lappend rows [list $f $re $im]
    }
    wr $name {frequency t t} $rows
}

# |T| = 1 by bisection in log f; PM = 180 - sum atan(fc / p), in degrees.
proc loop_pm {a0 poles} {
    set lo 0.0
    set hi 12.0
    for {set n 0} {$n < 200} {incr n} {
        set m [expr {0.5 * ($lo + $hi)}]
        set g $a0
        foreach p $poles { set g [expr {$g / hypot(1, 10 ** $m / $p)}] }
        if {$g > 1} { set lo $m } else { set hi $m }
    }
    set fc [expr {10 ** $lo}]
    set ph 0.0
    foreach p $poles { set ph [expr {$ph - atan($fc / $p) * 180 / $::PI}] }
    list [expr {180 + $ph}] $fc
}

set stab_a [loop_file stab_int1_hold.dat 1000 {1e3 5e6}]
set stab_b [loop_file stab_int3_samp.dat 1000 {1e3 1e6}]
set stab_c [loop_file stab_bad.dat 1000 {1e3 1e5 1e5}]

test pm-two-pole {two-pole loop: PM and fc against the analytic values} -body {
    lassign [loop_pm 1000 {1e3 5e6}] pm fc
    set f [figures pm.tcl $stab_a]
    list [near [dict get $f pm_int1_hold_deg] $pm 0.1] [near [dict get $f fc_int1_hold_mhz] [expr {$fc / 1e6}] [expr {0.005 * $fc / 1e6}]] \
        [near [dict get $f pm_min_deg] $pm 0.1] [expr {$pm > 70}]
} -result {1 1 1 1}

test pm-worst-both-orders {two files: pm_min is the smaller, in either order} -body {
    lassign [loop_pm 1000 {1e3 5e6}] pma
    lassign [loop_pm 1000 {1e3 1e6}] pmb
    set f1 [figures pm.tcl $stab_a $stab_b]
    set f2 [figures pm.tcl $stab_b $stab_a]
    list [near [dict get $f1 pm_min_deg] $pmb 0.1] [near [dict get $f2 pm_min_deg] $pmb 0.1] \
        [near [dict get $f1 pm_int1_hold_deg] $pma 0.1] [near [dict get $f2 pm_int3_samp_deg] $pmb 0.1] \
        [expr {$pma - $pmb > 10}]
} -result {1 1 1 1 1}

test pm-unwrap {three poles: phase unwrapped past -180, negative margin} -body {
    lassign [loop_pm 1000 {1e3 1e5 1e5}] pm
    set f [figures pm.tcl $stab_c $stab_a]
    list [near [dict get $f pm_bad_deg] $pm 0.1] [near [dict get $f pm_min_deg] $pm 0.1] [expr {$pm < 0}]
} -result {1 1 1}

# A loop with a resonance past the first crossover: |T| falls through 1, rises
# above 1 again at the peak and falls once more; the margin is the smallest
# over the three crossings (the last, beyond -180 deg).
proc res_t {f a0 p1 f0 q} {
    set x [expr {$f / $f0}]
    set mag [expr {$a0 / hypot(1, $f / $p1) / hypot(1 - $x * $x, $x / $q)}]
    set ph [expr {-atan($f / $p1) - atan2($x / $q, 1 - $x * $x)}]
    list $mag $ph
}
proc res_file {name} {
    set rows {}
    for {set i 0} {$i <= 1800} {incr i} {
        set f [expr {10 ** ($i / 200.0)}]
        lassign [res_t $f 1000 1e3 5e6 10] mag ph
        lappend rows [list $f [expr {$mag * cos($ph)}] [expr {$mag * sin($ph)}]]
    }
    wr $name {frequency t t} $rows
}
proc res_pm {} {
    # crossings by a fine scan and bisection; margins from the exact phase
    set out {}
    set prev {}
    for {set i 0} {$i <= 90000} {incr i} {
        set lf [expr {$i / 10000.0}]
        set g [expr {[lindex [res_t [expr {10 ** $lf}] 1000 1e3 5e6 10] 0] > 1}]
        if {$prev ne "" && $g != [lindex $prev 1]} {
            set lo [lindex $prev 0]
            set hi $lf
            for {set n 0} {$n < 60} {incr n} {
                set m [expr {0.5 * ($lo + $hi)}]
                if {([lindex [res_t [expr {10 ** $m}] 1000 1e3 5e6 10] 0] > 1) == [lindex $prev 1]} { set lo $m } else { set hi $m }
            }
            lappend out [expr {180 + [lindex [res_t [expr {10 ** $lo}] 1000 1e3 5e6 10] 1] * 180 / $::PI}]
        }
        set prev [list $lf $g]
    }
    return $out
}

test pm-several-crossings {|T| crossing 1 three times: the smallest margin} -body {
    set m [res_pm]
    set f [figures pm.tcl [res_file stab_res.dat]]
    list [llength $m] [near [dict get $f pm_res_deg] [::tcl::mathfunc::min {*}$m] 0.1] \
        [expr {[lindex $m 0] - [::tcl::mathfunc::min {*}$m] > 30}]
} -result {3 1 1}

test pm-wrong-sign {T with the other sign (phase 180 at DC) is an error} -body {
    fails pm.tcl [loop_file stab_neg.dat 1000 {1e3 5e6} -1]
} -result 1

test pm-from-below {|T| below 1 at the first frequency is an error} -body {
    fails pm.tcl [loop_file stab_low.dat 0.5 {1e3 5e6}]
} -result 1

test pm-never {|T| that never crosses 1 in the sweep is an error} -body {
    fails pm.tcl [loop_file stab_short.dat 1000 {1e3 5e6} 1 1.0 1e4]
} -result 1

test pm-one-bad-file {one good and one bad file: error, no figure} -body {
    fails pm.tcl $stab_a [loop_file stab_neg2.dat 1000 {1e3 5e6} -1]
} -result 1

test pm-real-columns {--re and --im name real columns (wrdata real(t) imag(t))} -body {
    set rows [lmap l [lrange [split [string trim [read [set fh [open $stab_a]]]] \n] 1 end] {regexp -all -inline {\S+} $l}]
    close $fh
    set g [wr stab_split.dat {frequency real(t) imag(t)} $rows]
    lassign [loop_pm 1000 {1e3 5e6}] pm
    near [dict get [figures pm.tcl --re real(t) --im imag(t) $g] pm_split_deg] $pm 0.1
} -result 1

# --------------------------------------------------------------- startup ---
# VDD ramps from 0 to 3.3 V over TR; the reference current starts at TON and
# rises with TAU to 10 uA. t90 = 0.9 TR; settle = TON + TAU ln 50 - t90, or 0
# when that is before t90.

proc ramp_file {name tr ton tau tend dt} {
    set rows {}
    for {set i 0} {$i * $dt <= $tend} {incr i} {
        set t [expr {$i * $dt}]
        set v [expr {$t < $tr ? 3.3 * $t / $tr : 3.3}]
        set cur [expr {$t <= $ton ? 0.0 : 1e-5 * (1 - exp(-($t - $ton) / $tau))}]
        lappend rows [list $t $v $cur]
    }
    wr $name {time vsup iref} $rows
}
set ramp_a [ramp_file ramp_1us.dat 1e-6 0.5e-6 2e-6 50e-6 1e-8]
set ramp_c [ramp_file ramp_fast.dat 1e-6 0.5e-6 1e-6 50e-6 1e-8]
set ramp_b [ramp_file ramp_1ms.dat 1e-3 10e-6 2e-6 1.5e-3 1e-7]
set settle_a [expr {1e6 * (0.5e-6 + 2e-6 * log(50) - 0.9e-6)}]
set settle_c [expr {1e6 * (0.5e-6 + 1e-6 * log(50) - 0.9e-6)}]

test startup-known {1 us ramp: settle = ton + tau ln 50 - 0.9 tr; 1 ms ramp: 0} -body {
    set f [figures startup.tcl --ramp $ramp_a --ramp $ramp_b]
    list [near [dict get $f settle_ramp_1us_us] $settle_a [expr {0.005 * $settle_a}]] \
        [dict get $f settle_ramp_1ms_us] [near [dict get $f settle_us] $settle_a [expr {0.005 * $settle_a}]]
} -result {1 0 1}

test startup-worst-both-orders {two ramps with unequal settling: settle_us is the larger, either order} -body {
    set f1 [figures startup.tcl --ramp $ramp_a --ramp $ramp_c]
    set f2 [figures startup.tcl --ramp $ramp_c --ramp $ramp_a]
    list [near [dict get $f1 settle_us] $settle_a 0.02] [near [dict get $f2 settle_us] $settle_a 0.02] \
        [near [dict get $f2 settle_ramp_fast_us] $settle_c 0.02] [expr {$settle_a - $settle_c > 1}]
} -result {1 1 1 1}

set line_file [wr line.dat {v-sweep iref} [lmap j [lsearch -all [lrepeat 27 x] x] {
    set v [expr {2.5 + 0.05 * $j}]
    list $v [expr {1e-5 * (1 + 0.02 * ($v - 3.3) + 0.01 * ($v - 3.3) ** 2)}]
}]]

test startup-line {line regulation from a DC sweep, known quadratic} -body {
    set f [figures startup.tcl --ramp $ramp_a --line $line_file]
    set i27 [expr {1 + 0.02 * (-0.6) + 0.01 * 0.36}]
    set i36 [expr {1 + 0.02 * 0.3 + 0.01 * 0.09}]
    near [dict get $f line_pct_per_v] [expr {($i36 - $i27) / 0.9 * 100}] 1e-6
} -result 1

test startup-line-short {a sweep not reaching 3.6 V is an error} -body {
    fails startup.tcl --ramp $ramp_a --line [wr line2.dat {v-sweep iref} {{2.5 1e-5} {3.5 1e-5}}]
} -result 1

test startup-never-started {a current that stays near zero: the whole run after t90, a lower bound} -body {
    set f [figures startup.tcl --ramp [wr dead.dat {time vsup iref} {{0 0 0} {1e-6 3.3 1e-13} {2e-6 3.3 1e-12}}]]
    near [dict get $f settle_us] 1.1 1e-9
} -result 1

test startup-no-ramp {no --ramp is an error} -body {
    fails startup.tcl
} -result 1

# -------------------------------------------- garbled inputs, every script ---
# From a good file of each script: the file missing, empty, with a garbled
# number, with a short row, with a column renamed. Each must fail.

proc mutate {src name how} {
    set fh [open $src]
    set lines [split [string trimright [read $fh] \n] \n]
    close $fh
    set mid [expr {[llength $lines] / 2}]
    switch $how {
        empty { set lines {} }
        garbled { lset lines $mid [regsub {\d\.\d+e[-+]\d+} [lindex $lines $mid] {1.2.3e-4}] }
        word { lset lines $mid [regsub {\S+$} [lindex $lines $mid] {abc}] }
        short { lset lines $mid [regsub {\s+\S+\s*$} [lindex $lines $mid] {}] }
        column { lset lines 0 [regsub {v\(out\)|v\(vdd\)|\mt\M|\mvsup\M|\miref\M} [lindex $lines 0] {v(zz)}] }
    }
    set path [file join $::tmp $name]
    set fh [open $path w]
    if {[llength $lines]} { puts $fh [join $lines \n] }
    close $fh
    return $path
}

set cases [list \
    tone    $tone_file   {tone.tcl @ --ph v(xdut.p2)} \
    fit     $fit_file    {fit.tcl @ --f0 1000 --harm 5 --ph v(xdut.p2)} \
    stepA   $step_with   [list step.tcl --with @ --without $step_without --tstep [expr {10.25 * $TC}] --model $model --ph v(xdut.p2)] \
    stepB   $step_without [list step.tcl --with $step_with --without @ --tstep [expr {10.25 * $TC}] --model $model --ph v(xdut.p2)] \
    settle  $settle_rise [list settle.tcl @ {*}$settle_args --step 1.0] \
    pm      $stab_a      [list pm.tcl $stab_b @] \
    startup $ramp_a      [list startup.tcl --ramp $ramp_b --ramp @] \
    line    $line_file   [list startup.tcl --ramp $ramp_a --line @] \
]
foreach {key src cmd} $cases {
    test bad-$key-good "$key: the unmutated input passes" -body {
        lindex [run {*}[lmap a $cmd {string map [list @ $src] $a}]] 0
    } -result 0
    test bad-$key-missing "$key: a missing file fails" -body {
        fails {*}[lmap a $cmd {string map [list @ [file join $tmp nosuch_$key.dat]] $a}]
    } -result 1
    foreach how {empty garbled word short column} {
        set p [mutate $src bad_${key}_$how.dat $how]
        test bad-$key-$how "$key: a file mutated ($how) fails" -body {
            fails {*}[lmap a $cmd {string map [list @ $p] $a}]
        } -result 1
    }
}

test bad-step-model-garbled {step: a garbled model line fails} -body {
    fails step.tcl --with $step_with --without $step_without --tstep [expr {10.25 * $TC}] \
        --model [text model_bad.txt "0\n0.1\n0.2x\n[join [lrepeat 120 0.5] \n]\n"] --ph v(xdut.p2)
} -result 1

test bad-tone-wrong-column-option {tone: a --ph naming no column fails} -body {
    fails tone.tcl $tone_file
} -result 1

test bad-unknown-option {an unknown option fails} -body {
    fails tone.tcl $tone_file --ph v(xdut.p2) --nn 3
} -result 1

# ----------------------------------------------------------------- totals ---

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
set skipped $::tcltest::numTests(Skipped)
cleanupTests
file delete -force $tmp
# a skipped case is a case that did not run: count it as failed
incr failed $skipped
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 ? 1 : 0}]
