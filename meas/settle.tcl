source [file join [file dirname [file normalize [info script]]] lib.tcl]

proc settle_main {argv} {
    set o [::meas::options $argv {--tstep 1e-6 --before 0.99e-6 --final 3e-6 --step 0.8 --tol 0.001
                                  --time time --out v(out)}]
    set files [dict get $o args]
    if {[llength $files] != 1} { error "usage: settle.tcl FILE \[--tstep T\] \[--final T\] \[--step V\] \[--tol X\]" }
    foreach k {--tstep --before --final --step --tol} { set p($k) [::meas::num [dict get $o $k] $k] }
    if {!($p(--tol) > 0)} { error "--tol must be positive" }
    if {!($p(--before) < $p(--tstep) && $p(--tstep) < $p(--final))} { error "--before, --tstep and --final are out of order" }
    set path [lindex $files 0]
    set d [::meas::read_wrdata $path]
    set t [::meas::column $d [dict get $o --time]]
    set v [::meas::column $d [dict get $o --out]]
    ::meas::check_increasing $t "$path: time"
    set vpre [::meas::value_at $t $v $p(--before)]
    set vfin [::meas::value_at $t $v $p(--final)]
    set dv [expr {$vfin - $vpre}]
    if {abs($dv - $p(--step)) > 0.1 * abs($p(--step))} {
        error "$path: output step [format %.4g $dv] V, not [format %.4g $p(--step)] V"
    }
    set err [lmap x $v {expr {abs($x - $vfin)}}]
    set band [expr {$p(--tol) * abs($p(--step))}]
    set tlast [::meas::crossing $t $err $band cross last "$path: |OUT - final|" $p(--tstep) $p(--final)]
    list [::meas::figure t_us [expr {($tlast - $p(--tstep)) * 1e6}]]
}

::meas::run settle.tcl settle_main $argv
