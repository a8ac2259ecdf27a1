# meas/startup.tcl -- start-up time and line regulation of the bias
# (hand-written).
#
#   tclsh meas/startup.tcl --ramp FILE1 [--ramp FILE2 ...] [--line LINE.dat]
#         [--time time] [--vdd v(vdd)] [--i i] [--imin 1e-8]
#
# Each ramp FILE: wrdata output of a transient from the zero-current state
# with columns time, VDD and I (the reference current, either sign: its
# magnitude is used). final = the time-weighted mean of |I| over the last 5 %
# of the record; t90 = the first time VDD reaches 90 % of its own final value
# (its mean over the same window); settle = the last time ||I| - final| >
# 2 % of final (interpolated to the band's edge) minus t90, 0 when |I| is
# already inside the band from t90 on. Prints, per file,
#   settle_STEM_us = settle in us (STEM = the file name without .dat)
# and settle_us, the largest. Error when |I| ends below IMIN amperes (the
# bias never started), when VDD never reaches 90 %, or when |I| is still
# outside the band at the last point.
#
# LINE.dat: wrdata output of a DC sweep of the supply with columns VDD and I.
# Prints
#   line_pct_per_v = (|I(3.6 V)| - |I(2.7 V)|) / 0.9 V / |I(3.3 V)| * 100,
# each |I| interpolated linearly in VDD. Error when the sweep does not cover
# 2.7 to 3.6 V.

source [file join [file dirname [file normalize [info script]]] lib.tcl]

proc startup_ramp {path o imin} {
    set d [::meas::read_wrdata $path]
    set t [::meas::column $d [dict get $o --time]]
    set vdd [::meas::column $d [dict get $o --vdd]]
    set i [lmap x [::meas::column $d [dict get $o --i]] {expr {abs($x)}}]
    set tend [lindex $t end]
    set w0 [expr {$tend - 0.05 * ($tend - [lindex $t 0])}]
    set final [::meas::window_mean $t $i $w0 $tend]
    if {!($final >= $imin)} {
        error "$path: final |I| is [format %.3g $final] A, below $imin A (the bias never started)"
    }
    set vfin [::meas::window_mean $t $vdd $w0 $tend]
    set up [::meas::crossings $t $vdd [expr {0.9 * $vfin}] rising]
    if {[lindex $vdd 0] >= 0.9 * $vfin} {
        error "$path: VDD starts at or above 90 % of its final value"
    }
    if {[llength $up] == 0} { error "$path: VDD never reaches 90 % of its final value" }
    set t90 [lindex $up 0]
    set te [::meas::last_entry $t $i $final [expr {0.02 * $final}] $path]
    set s [expr {$te > $t90 ? $te - $t90 : 0.0}]
    return [expr {$s * 1e6}]
}

proc startup_line {path o} {
    set d [::meas::read_wrdata $path]
    set v [::meas::column $d [dict get $o --vdd]]
    set i [lmap x [::meas::column $d [dict get $o --i]] {expr {abs($x)}}]
    if {[lindex $v 0] > [lindex $v end]} {
        set v [lreverse $v]
        set i [lreverse $i]
    }
    if {[catch {::meas::sample $v $i {2.7 3.3 3.6}} r]} {
        error "$path: $r"
    }
    lassign $r i27 i33 i36
    if {!($i33 > 0)} { error "$path: |I(3.3 V)| is zero" }
    return [expr {($i36 - $i27) / 0.9 / $i33 * 100.0}]
}

proc startup_main {argv} {
    set o [::meas::options $argv {--line "" --time time --vdd v(vdd) --i i --imin 1e-8} {--ramp}]
    if {[llength [dict get $o args]] != 0} { error "unexpected arguments: [dict get $o args]" }
    set ramps [dict get $o --ramp]
    if {[llength $ramps] == 0} { error "at least one --ramp FILE is required" }
    set imin [::meas::num [dict get $o --imin] --imin]
    set lines {}
    set settle [dict create]
    foreach path $ramps {
        set stem [::meas::stem $path]
        if {[dict exists $settle $stem]} { error "two ramp files named $stem" }
        set s [startup_ramp $path $o $imin]
        dict set settle $stem $s
        lappend lines [::meas::figure settle_${stem}_us $s]
    }
    lappend lines [::meas::figure settle_us [lindex [::meas::worst max $settle] 1]]
    if {[dict get $o --line] ne ""} {
        lappend lines [::meas::figure line_pct_per_v [startup_line [dict get $o --line] $o]]
    }
    return $lines
}

::meas::run startup.tcl startup_main $argv
