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
