source [file join [file dirname [file normalize [info script]]] lib.tcl]

proc ls_main {argv} {
    set o [::meas::options $argv {}]
    set files [dict get $o args]
    if {[llength $files] != 1} { error "usage: ls.tcl FILE" }
    set path [lindex $files 0]
    lassign [::meas::read_timed $path] d t
    foreach n {in out outb out2 outb2 out3 outb3 x1.vdoff x2.vdoff x3.vdoff vdd vddd} {
        set c($n) [::meas::column $d v($n)]
    }
    set c(idd) [::meas::column $d i(Vdd)]
    set c(iddd) [::meas::column $d i(Vddd)]
    set vh [lindex $c(vdd) end]
    set vl [lindex $c(vddd) end]
    if {!($vh > 0) || !($vl > 0)} { error "$path: VDD or VDDD is not up at the end" }

    # DELAY
    # second cycle, from 5 us
    set td 4.5e-6
    set tin_r [::meas::crossing $t $c(in) [expr {$vl / 2}] rise 1 "$path: in" $td]
    set tin_f [::meas::crossing $t $c(in) [expr {$vl / 2}] fall 1 "$path: in" $td]
    set to_r [::meas::crossing $t $c(out) [expr {$vh / 2}] rise 1 "$path: out" $td]
    set to_f [::meas::crossing $t $c(out) [expr {$vh / 2}] fall 1 "$path: out" $td]
    set tob_f [::meas::crossing $t $c(outb) [expr {$vh / 2}] fall 1 "$path: outb" $td]
    set tob_r [::meas::crossing $t $c(outb) [expr {$vh / 2}] rise 1 "$path: outb" $td]
    if {!($tin_f > $tin_r && $to_r > $tin_r && $tob_f > $tin_r && $to_f > $tin_f && $tob_r > $tin_f
          && $to_r < $tin_f && $tob_f < $tin_f)} {
        error "$path: the output edges are out of order against in"
    }
    set delay [::meas::worst_max [list [expr {$to_r - $tin_r}] [expr {$to_f - $tin_f}] \
                                      [expr {$tob_f - $tin_r}] [expr {$tob_r - $tin_f}]]]

    # LEVELS AND CURRENT AT REST
    set hi {5.7e-6 5.9e-6}
    set lo {6.7e-6 6.9e-6}
    set ohi [::meas::points_mean $t $c(out) {*}$hi "$path: out high"]
    set oblo [::meas::points_mean $t $c(outb) {*}$hi "$path: outb low"]
    set olo [::meas::points_mean $t $c(out) {*}$lo "$path: out low"]
    set obhi [::meas::points_mean $t $c(outb) {*}$lo "$path: outb high"]
    set ih [::meas::points_mean $t $c(idd) {*}$hi "$path: i(Vdd)"]
    set il [::meas::points_mean $t $c(idd) {*}$lo "$path: i(Vdd)"]
    set idh [::meas::points_mean $t $c(iddd) {*}$hi "$path: i(Vddd)"]
    set idl [::meas::points_mean $t $c(iddd) {*}$lo "$path: i(Vddd)"]
    set swing [::meas::worst_min [list [expr {$ohi - $olo}] [expr {$obhi - $oblo}]]]
    set iq [::meas::worst_max [list [expr {abs($ih) + abs($idh)}] [expr {abs($il) + abs($idl)}]]]

    # VDDD MISSING
    set at 20e-6
    foreach n {out2 out3 outb2 outb3 x2.vdoff x3.vdoff} {
        set v($n) [::meas::value_at $t $c($n) $at]
    }
    set vo [::meas::worst_min [list $v(out2) $v(out3)]]
    set vob [::meas::worst_max [list $v(outb2) $v(outb3)]]
    set det_on [::meas::worst_min [list $v(x2.vdoff) $v(x3.vdoff)]]
    set det_off [::meas::points_max $t $c(x1.vdoff) 2e-6 $at "$path: x1.vdoff"]

    list [::meas::figure delay_ns [expr {$delay * 1e9}]] \
        [::meas::figure swing_pct [expr {100 * $swing / $vh}]] \
        [::meas::figure iq_na [expr {$iq * 1e9}]] \
        [::meas::figure vdddoff_out_pct [expr {100 * $vo / $vh}]] \
        [::meas::figure vdddoff_outb_pct [expr {100 * $vob / $vh}]] \
        [::meas::figure det_on_v $det_on] \
        [::meas::figure det_off_v $det_off]
}

::meas::run ls.tcl ls_main $argv
