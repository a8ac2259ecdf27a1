# meas/startup.tcl -- start-up time and line sensitivity of the bias reference (hand-written).
#
#   tclsh meas/startup.tcl --ramp FILE [--ramp FILE ...] [--line FILE] [--imin 0.3e-6] [--tol 0.02]
#
# Each ramp FILE: wrdata output of a transient from the zero-current state with columns time, vsup (VDD) and
# iref (the reference copy's current), named startup_STEM.dat. ifinal = iref at the last point; t90 = VDD's
# first rise through 90 % of its last value. Prints, per file,
#   settle_STEM_us  the last time |iref / ifinal - 1| crosses TOL, less t90, in us (0 when before t90)
# and settle_us, the largest. A copy whose ifinal stays below IMIN did not start: its figure is the whole run
# after t90, a lower bound, and a note says so.
# LINE FILE: wrdata output of a DC sweep of VDD (v-sweep, rising or falling) with column iref. Prints
#   line_pct_per_v  (iref(3.6 V) - iref(2.7 V)) / 0.9 V / iref(3.3 V) * 100
# Error when VDD never reaches 90 %, the band is never crossed, or the sweep does not cover 2.7 to 3.6 V.

source [file join [file dirname [file normalize [info script]]] lib.tcl]

# {settle_s note}
proc startup_ramp {path imin tol} {
    lassign [::meas::read_timed $path] d t
    set vsup [::meas::column $d vsup]
    set iref [::meas::column $d iref]
    set ifin [lindex $iref end]
    set t90 [::meas::crossing $t $vsup [expr {0.9 * [lindex $vsup end]}] rise 1 "$path: VDD"]
    if {$ifin < $imin} {
        set s [expr {[lindex $t end] - $t90}]
        set note "copy in [file tail $path] did not start (final current [format %.4g $ifin] A): its settle time is the whole run, a lower bound"
    } else {
        set err [lmap x $iref {expr {abs($x / $ifin - 1)}}]
        set s [expr {[::meas::crossing $t $err $tol cross last "$path: |iref / ifinal - 1|"] - $t90}]
        set note ""
    }
    list [expr {$s < 0 ? 0.0 : $s}] $note
}

proc startup_line {path} {
    set d [::meas::read_wrdata $path]
    set v [::meas::column $d v-sweep]
    set i [::meas::column $d iref]
    if {[lindex $v 0] > [lindex $v end]} {
        set v [lreverse $v]
        set i [lreverse $i]
    }
    ::meas::check_increasing $v "$path: v-sweep"
    if {[catch {::meas::sample $v $i {2.7 3.3 3.6}} r]} { error "$path: $r" }
    lassign $r i27 i33 i36
    if {$i33 == 0} { error "$path: iref(3.3 V) is zero" }
    expr {($i36 - $i27) / 0.9 / $i33 * 100}
}

proc startup_main {argv} {
    set o [::meas::options $argv {--line "" --imin 0.3e-6 --tol 0.02} {--ramp}]
    if {[llength [dict get $o args]]} { error "unexpected arguments: [dict get $o args]" }
    set ramps [dict get $o --ramp]
    if {[llength $ramps] == 0} { error "at least one --ramp FILE is required" }
    set imin [::meas::num [dict get $o --imin] --imin]
    set tol [::meas::num [dict get $o --tol] --tol]
    set settle [dict create]
    set lines {}
    foreach path $ramps {
        set stem [::meas::stem $path startup_]
        if {[dict exists $settle $stem]} { error "two ramp files named $stem" }
        lassign [startup_ramp $path $imin $tol] s note
        if {$note ne ""} { lappend lines "startup: $note" }
        dict set settle $stem $s
        lappend lines [::meas::figure settle_${stem}_us [expr {$s * 1e6}]]
    }
    lappend lines [::meas::figure settle_us [expr {[lindex [::meas::worst max $settle] 1] * 1e6}]]
    if {[dict get $o --line] ne ""} {
        lappend lines [::meas::figure line_pct_per_v [startup_line [dict get $o --line]]]
    }
    return $lines
}

::meas::run startup.tcl startup_main $argv
