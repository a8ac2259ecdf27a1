source [file join [file dirname [file normalize [info script]]] lib.tcl]

# margins at each crossing
proc pm_crossings {f re im what} {
    set rad2deg [expr {180.0 / acos(-1.0)}]
    set prev {}
    set pts {}
    foreach x $f a $re b $im {
        if {!($x > 0)} { error "$what: frequency $x is not positive" }
        set mag [expr {hypot($a, $b)}]
        if {$mag == 0} { error "$what: |T| = 0 at $x Hz" }
        set p [expr {atan2($b, $a) * $rad2deg}]
        if {$prev eq ""} {
            if {$p < -90 || $p > 90} {
                error "$what: phase of T at the first frequency is [format %.1f $p] deg, not within +-90 (T has the wrong sign?)"
            }
        } else {
            lassign $prev px pp
            if {!($x > $px)} { error "$what: frequencies not increasing at $x" }
            # unwrap from the previous point
            set p [expr {$p - 360.0 * round(($p - $pp) / 360.0)}]
            if {abs($p - $pp) > 90} {
                error "$what: phase steps [format %.0f [expr {$p - $pp}]] deg between $px and $x Hz (sweep too coarse)"
            }
        }
        lappend pts [list $x [expr {20.0 * log10($mag)}] $p]
        set prev [list $x $p]
    }
    if {!([lindex $pts 0 1] > 0)} {
        error "$what: |T| is not above 1 at the first frequency (crosses 1 from below first, or never)"
    }
    set out {}
    for {set i 1} {$i < [llength $pts]} {incr i} {
        lassign [lindex $pts $i-1] f0 g0 p0
        lassign [lindex $pts $i] f1 g1 p1
        if {($g0 > 0) != ($g1 > 0)} {
            set u [expr {(0.0 - $g0) / ($g1 - $g0)}]
            set fc [expr {10.0 ** (log10($f0) + $u * (log10($f1) - log10($f0)))}]
            set pc [expr {$p0 + $u * ($p1 - $p0)}]
            lappend out [list [expr {180.0 + $pc}] $fc]
        }
    }
    if {[llength $out] == 0} { error "$what: |T| never crosses 1" }
    return $out
}

proc pm_main {argv} {
    set o [::meas::options $argv {--re "" --im "" --freq frequency}]
    set files [dict get $o args]
    if {[llength $files] == 0} { error "usage: pm.tcl FILE..." }
    if {([dict get $o --re] eq "") != ([dict get $o --im] eq "")} {
        error "--re and --im go together"
    }
    set lines {}
    set pms [dict create]
    foreach path $files {
        set name [::meas::stem $path stab_]
        if {[dict exists $pms $name]} { error "two files named $name" }
        set d [::meas::read_wrdata $path]
        set f [::meas::column $d [dict get $o --freq]]
        if {[dict get $o --re] ne ""} {
            set re [::meas::column $d [dict get $o --re]]
            set im [::meas::column $d [dict get $o --im]]
        } else {
            set c [dict get $d complex]
            if {[llength $c] != 1} {
                error "$path: [llength $c] complex vectors, expected exactly one (the loop gain), or name --re and --im"
            }
            set re [::meas::column $d "real([lindex $c 0])"]
            set im [::meas::column $d "imag([lindex $c 0])"]
        }
        set best [lindex [lsort -real -index 0 [pm_crossings $f $re $im $path]] 0]
        lassign $best pm fc
        dict set pms $name $pm
        lappend lines [::meas::figure pm_${name}_deg $pm] [::meas::figure fc_${name}_mhz [expr {$fc / 1e6}]]
    }
    lappend lines [::meas::figure pm_min_deg [lindex [::meas::worst min $pms] 1]]
    return $lines
}

::meas::run pm.tcl pm_main $argv
