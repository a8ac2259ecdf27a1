source [file join [file dirname [file normalize [info script]]] lib.tcl]

# Outcome of one dip in [from, to): none (no reset edge, READY high throughout), recount (READY low, then
# bias_ok_lv back and exactly COUNT clk_run edges with rst high before READY rises again), or miss.
proc dips_outcome {t columns from to vm reset_level count what} {
    array set c $columns
    set reset_edge [expr {[::meas::points_max $t $c(reset) $from $to "$what: reset"] > $reset_level}]
    set falls [::meas::crossings_in $t $c(READY) $vm fall $from $to]
    if {[llength $falls] == 0} {
        return [expr {$reset_edge ? "miss" : "none"}]
    }
    set tf [lindex $falls 0]
    set rises [::meas::crossings_in $t $c(READY) $vm rise $tf $to]
    if {[llength $rises] != 1 || [llength $falls] != 1} { return miss }
    set tr [lindex $rises 0]

    # recount from bias_ok_lv's last rise before READY; the clk_run edge that ends the count releases rst and
    # READY together
    set back [::meas::crossings_in $t $c(bias_ok_lv) $vm rise $tf $tr]
    set tb [expr {[llength $back] ? [lindex $back end] : $tf}]
    set rst_falls [::meas::crossings_in $t $c(rst) $vm fall $tb $to]
    if {[llength $rst_falls] != 1} { return miss }
    set trst [lindex $rst_falls 0]
    if {abs($trst - $tr) > 100e-9} { return miss }
    # the releasing edge itself may cross a fraction of a nanosecond after rst (the logic in Icarus)
    set edges [llength [::meas::crossings_in $t $c(clk_run) $vm rise $tb [expr {$trst + 10e-9}]]]
    expr {$edges == $count ? "recount" : "miss"}
}

proc dips_main {argv} {
    set o [::meas::options $argv {--first 60e-6 --spacing 60e-6 --dips 8 --count 8 --reset-level 0.3}]
    set files [dict get $o args]
    if {[llength $files] != 1} {
        error "usage: dips.tcl FILE \[--first T\] \[--spacing T\] \[--dips N\] \[--count N\] \[--reset-level V\]"
    }
    set first [::meas::num [dict get $o --first] --first]
    set spacing [::meas::num [dict get $o --spacing] --spacing]
    set n [::meas::posint [dict get $o --dips] --dips]
    set count [::meas::posint [dict get $o --count] --count]
    set reset_level [::meas::num [dict get $o --reset-level] --reset-level]
    if {!($first > 0 && $spacing > 0)} { error "--first and --spacing must be positive" }
    set path [lindex $files 0]
    lassign [::meas::read_timed $path] d t
    foreach name {bias_ok_lv reset rst clk_run READY} { set c($name) [::meas::column $d v($name)] }
    set tend [lindex $t end]
    if {$tend < $first + $n * $spacing - 1e-9} { error "$path: the run ends before the last dip's window" }

    # READY high before the first dip sets the logic level
    set high [::meas::points_min $t $c(READY) [expr {$first - 2e-6}] $first "$path: READY before the dips"]
    if {!($high > 0.9)} { error "$path: READY is not high before the first dip ([format %.3g $high] V)" }
    set vm [expr {$high / 2}]

    set lines {}
    set misses 0
    set recounts 0
    for {set k 0} {$k < $n} {incr k} {
        set from [expr {$first + $k * $spacing}]
        set to [expr {$from + $spacing}]
        set what "$path: dip [expr {$k + 1}]"
        set outcome [dips_outcome $t [array get c] $from $to $vm $reset_level $count $what]
        if {[::meas::points_min $t $c(READY) [expr {$to - 1e-6}] $to "$what: READY at the end"] < $vm} {
            set outcome miss
        }
        switch -- $outcome {
            miss { incr misses }
            recount { incr recounts }
        }
        lappend lines [::meas::figure dip[expr {$k + 1}]_recount [expr {$outcome eq "recount"}]]
    }
    linsert $lines 0 [::meas::figure misses $misses] [::meas::figure recounts $recounts]
}

::meas::run dips.tcl dips_main $argv
