# meas/step.tcl -- whole-filter step response against the model (hand-written).
#
#   tclsh meas/step.tcl --with A.dat --without B.dat --tstep T --model M.txt
#         [--n 100] [--amp 0.5] [--guard 5e-9]
#         [--time time] [--out v(out)] [--agnd v(agnd)] [--ph v(ph)]
#
# A and B: wrdata output of two runs, with and without an input step of AMP
# volts launched at T, with columns time, OUT, AGND and PH, whose falling edge
# (at half its high level) is the input-sampling edge and the end of the
# output-valid phase. Index 0 is the first falling edge of PH after T; OUT -
# AGND of each run is sampled GUARD before edges 0..N-1, and d[k] = A[k] - B[k]
# is the transistor step response, free of whatever both runs share (settling
# from reset, offsets). M.txt: the model's unit-step response y[k], one number
# a line from k = 0, # comments. err[k] = d[k] - AMP * y[k]. Prints
#   err_max_mv = max |err[k]| over k < N, in mV
#   err_at     = the k of that maximum.
# Error when either run has fewer than N edges after T, when the two runs'
# edges differ by more than GUARD, or when M holds fewer than N values.

source [file join [file dirname [file normalize [info script]]] lib.tcl]

proc step_samples {path o tstep n guard} {
    set d [::meas::read_wrdata $path]
    set t [::meas::column $d [dict get $o --time]]
    set out [::meas::column $d [dict get $o --out]]
    set agnd [::meas::column $d [dict get $o --agnd]]
    set ph [::meas::column $d [dict get $o --ph]]
    set e [lmap x [::meas::edges $t $ph falling] {if {$x > $tstep} {set x} continue}]
    if {[llength $e] < $n} {
        error "$path: [llength $e] falling edges after $tstep s, $n needed"
    }
    set e [lrange $e 0 [expr {$n - 1}]]
    set ts [lmap x $e {expr {$x - $guard}}]
    list $e [::meas::diff_at $t $out $agnd $ts]
}

proc step_main {argv} {
    set o [::meas::options $argv {--with required --without required --tstep required
        --model required --n 100 --amp 0.5 --guard 5e-9
        --time time --out v(out) --agnd v(agnd) --ph v(ph)}]
    if {[llength [dict get $o args]] != 0} { error "unexpected arguments: [dict get $o args]" }
    set n [::meas::posint [dict get $o --n] --n]
    set amp [::meas::num [dict get $o --amp] --amp]
    set tstep [::meas::num [dict get $o --tstep] --tstep]
    set guard [::meas::num [dict get $o --guard] --guard]
    set y [::meas::read_numbers [dict get $o --model]]
    if {[llength $y] < $n} {
        error "[dict get $o --model]: [llength $y] model samples, $n needed"
    }
    lassign [step_samples [dict get $o --with] $o $tstep $n $guard] ea a
    lassign [step_samples [dict get $o --without] $o $tstep $n $guard] eb b
    for {set k 0} {$k < $n} {incr k} {
        if {abs([lindex $ea $k] - [lindex $eb $k]) > $guard} {
            error "edge $k differs between the runs: [lindex $ea $k] s and [lindex $eb $k] s"
        }
    }
    set worst -1.0
    set at -1
    for {set k 0} {$k < $n} {incr k} {
        set err [expr {abs([lindex $a $k] - [lindex $b $k] - $amp * [lindex $y $k])}]
        if {$err > $worst} {
            set worst $err
            set at $k
        }
    }
    list [::meas::figure err_max_mv [expr {1000.0 * $worst}]] [::meas::figure err_at $at]
}

::meas::run step.tcl step_main $argv
