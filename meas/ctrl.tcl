source [file join [file dirname [file normalize [info script]]] lib.tcl]

proc ctrl_main {argv} {
    set o [::meas::options $argv {--tclk 3.90625e-6 --tclock 2e-6 --tail 191.75e-6}]
    set files [dict get $o args]
    if {[llength $files] != 1} { error "usage: ctrl.tcl FILE \[--tclk T\] \[--tclock T\] \[--tail T\]" }
    set tclk [::meas::num [dict get $o --tclk] --tclk]
    set tclock [::meas::num [dict get $o --tclock] --tclock]
    set tail [::meas::num [dict get $o --tail] --tail]
    set path [lindex $files 0]
    lassign [::meas::read_timed $path] d t
    foreach n {bias1 clk_run rst READY vddd} { set c($n) [::meas::column $d v($n)] }
    set vm [expr {[lindex $c(vddd) end] / 2}]
    if {!($vm > 0)} { error "$path: VDDD is not up at the end" }
    set tend [lindex $t end]

    # SEQUENCE
    set tb [::meas::crossing $t $c(bias1) $vm rise 1 "$path: bias_ok_lv"]
    set tf [::meas::crossing $t $c(bias1) $vm fall 1 "$path: bias_ok_lv"]
    set tr [::meas::crossing $t $c(READY) $vm rise 1 "$path: READY"]
    set trf [::meas::crossing $t $c(READY) $vm fall 1 "$path: READY" $tb]
    set trst [::meas::crossing $t $c(rst) $vm fall 1 "$path: rst"]
    if {!($tb > 0 && $tr > $tb && $tf > $tr && $trf > $tf && $trst > $tb && $trst < $tf)} {
        error "$path: bias_ok_lv, READY and rst switch out of order"
    }

    # RESET COUNT
    # clk_run keeps running until bias_ok_lv falls, so an edge after rst's fall must exist
    set run [::meas::crossings_in $t $c(clk_run) $vm rise $tb Inf]
    set rst_edges 0
    foreach x $run {
        if {$x >= $trst} break
        incr rst_edges
    }
    if {$rst_edges == [llength $run]} { error "$path: no clk_run edge after rst fell" }

    # LEVELS WHILE BIAS_OK_LV IS LOW
    set ready_low [::meas::worst_max [list \
        [::meas::points_max $t $c(READY) $tclock $tb "$path: READY before"] \
        [::meas::points_max $t $c(READY) [expr {$trf + 20e-9}] $tend "$path: READY after"]]]
    set clk_run_low [::meas::worst_max [list \
        [::meas::points_max $t $c(clk_run) $tclock $tb "$path: clk_run before"] \
        [::meas::points_max $t $c(clk_run) $tail $tend "$path: clk_run after"]]]

    list [::meas::figure ready_cycles [expr {($tr - $tb) / $tclk}]] \
        [::meas::figure rst_edges $rst_edges] \
        [::meas::figure ready_fall_ns [expr {($trf - $tf) * 1e9}]] \
        [::meas::figure ready_low_v $ready_low] \
        [::meas::figure clk_run_low_v $clk_run_low]
}

::meas::run ctrl.tcl ctrl_main $argv
