source [file join [file dirname [file normalize [info script]]] lib.tcl]

namespace eval ::mdlmeas {
    variable fclk 256000.0
}

# ---- BLOCK RUNS ----

# Small-signal time constant (ns): the settling time into BAND over ln(1/BAND), so that an exponential with it
# settles as the OTA did.
proc ::mdlmeas::tau_ns {t v tstep tfinal {band 0.01}} {
    set v0 [::meas::value_at $t $v [expr {$tstep - 2e-9}]]
    set vf [::meas::value_at $t $v $tfinal]
    set step [expr {$vf - $v0}]
    if {abs($step) < 1e-3} { error "tau: the output moved [format %.3g $step] V only" }
    set ts {}; set vs {}
    foreach x $t y $v { if {$x >= $tstep && $x <= $tfinal} { lappend ts $x; lappend vs $y } }
    set t1 [::meas::last_entry $ts $vs $vf [expr {$band*abs($step)}] "settling after $tstep s"]
    expr {($t1 - $tstep)/log(1.0/$band)*1e9}
}

# peak currents past the feedthrough
proc ::mdlmeas::peaks_ua {t i tup tdn tend guard} {
    set src [::meas::points_max $t $i [expr {$tup + $guard}] $tdn "sourcing peak"]
    set snk [::meas::points_min $t $i [expr {$tdn + $guard}] $tend "sinking peak"]
    if {!($src > 0) || !($snk < 0)} { error "peaks: no sourcing or sinking current ($src, $snk A)" }
    list [expr {$src*1e6}] [expr {-$snk*1e6}]
}

# capacitance (pF) from I = -j 2 pi f C
proc ::mdlmeas::cap_pf {re im f} {
    set c [expr {-$im/(2.0*acos(-1.0)*$f)*1e12}]
    if {!($c > 0) || abs($re) > 0.01*abs($im)} { error "cap: current $re + j$im A is not a capacitor's" }
    return $c
}

# DC gain table. An OTA that cannot reach a level stops near its limit, so a point less than 1 mV past the last
# is left out (its lower gain kept) and the table ends where the output does.
proc ::mdlmeas::gain_table {levels gains} {
    if {[llength $levels] != [llength $gains]} { error "gain table: [llength $levels] levels, [llength $gains] gains" }
    set t {}
    foreach l $levels g $gains {
        ::meas::num $l "gain table level"; ::meas::num $g "gain table gain"
        if {[llength $t] && $l < [lindex $t end 0] + 1e-3} {
            if {$g < [lindex $t end 1]} { lset t end 1 $g }
            continue
        }
        lappend t [list $l $g]
    }
    if {[llength $t] < 2} { error "gain table: the output reached [llength $t] level" }
    return $t
}

# ---- FILTER FIGURES ----

# model samples
proc ::mdlmeas::read_samples {path} {
    if {![file readable $path]} { error "$path: no such file" }
    set f [open $path]; set text [read $f]; close $f
    set vin {}; set vout {}; set k 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[llength $line] != 3} { error "$path: not 'n vin vout': $line" }
        lassign $line n a b
        if {$n != $k} { error "$path: sample $n where $k was due" }
        lappend vin [::meas::num $a "vin of sample $n"]
        lappend vout [::meas::num $b "vout of sample $n"]
        incr k
    }
    if {$k == 0} { error "$path: no samples" }
    list $vin $vout
}

# |H(f)| in dB
proc ::mdlmeas::resp_db {h amp f} {
    variable fclk
    set w [expr {2.0*acos(-1.0)*$f/$fclk}]
    set c [expr {cos($w)}]; set s [expr {sin($w)}]
    set re 0.0; set im 0.0; set cr 1.0; set ci 0.0
    foreach x $h {
        set re [expr {$re + $x*$cr}]
        set im [expr {$im - $x*$ci}]
        set t [expr {$cr*$c - $ci*$s}]
        set ci [expr {$ci*$c + $cr*$s}]
        set cr $t
    }
    set m [expr {hypot($re, $im)/abs($amp)}]
    if {!($m > 0)} { error "response: zero at $f Hz" }
    expr {20.0*log10($m)}
}

# golden-section extreme of |H|
proc ::mdlmeas::refine {h amp f1 f2 sign} {
    set g [expr {(sqrt(5.0) - 1.0)/2.0}]
    set a $f1; set b $f2
    set c [expr {$b - $g*($b - $a)}]; set d [expr {$a + $g*($b - $a)}]
    set fc [expr {$sign*[resp_db $h $amp $c]}]; set fd [expr {$sign*[resp_db $h $amp $d]}]
    for {set i 0} {$i < 24} {incr i} {
        if {$fc > $fd} {
            set b $d; set d $c; set fd $fc
            set c [expr {$b - $g*($b - $a)}]; set fc [expr {$sign*[resp_db $h $amp $c]}]
        } else {
            set a $c; set c $d; set fc $fd
            set d [expr {$a + $g*($b - $a)}]; set fd [expr {$sign*[resp_db $h $amp $d]}]
        }
    }
    set f [expr {($a + $b)/2.0}]
    list $f [resp_db $h $amp $f]
}

# refined local extremes over FREQS
proc ::mdlmeas::extremes {h amp freqs sign} {
    set db [lmap f $freqs {expr {$sign*[resp_db $h $amp $f]}}]
    set n [llength $freqs]
    set r {}
    for {set i 0} {$i < $n} {incr i} {
        set y [lindex $db $i]
        set left [expr {$i > 0 ? [lindex $db $i-1] : -Inf}]
        set right [expr {$i < $n - 1 ? [lindex $db $i+1] : -Inf}]
        if {$y < $left || $y < $right} continue
        if {$i == 0 || $i == $n - 1} { lappend r [list [lindex $freqs $i] [expr {$sign*$y}]]; continue }
        lappend r [refine $h $amp [lindex $freqs $i-1] [lindex $freqs $i+1] $sign]
    }
    return $r
}

# ripple and stopband attenuation
proc ::mdlmeas::impulse_figures {h amp {fp 3200.0} {fs 4200.0}} {
    variable fclk
    if {[llength $h] < 256} { error "impulse: [llength $h] samples, 256 needed" }
    set g1k [resp_db $h $amp 1000.0]
    set pass {}
    for {set i 0} {$i <= 160} {incr i} { lappend pass [expr {$fp*$i/160.0}] }
    set hi [lmap e [extremes $h $amp $pass 1] {lindex $e 1}]
    set lo [lmap e [extremes $h $amp $pass -1] {lindex $e 1}]
    set ripple [expr {[::tcl::mathfunc::max {*}$hi] - [::tcl::mathfunc::min {*}$lo]}]
    set stop {}
    set n 600
    for {set i 0} {$i <= $n} {incr i} { lappend stop [expr {$fs*pow($fclk/2.0/$fs, double($i)/$n)}] }
    set worst Inf; set at 0
    foreach e [extremes $h $amp $stop 1] {
        lassign $e f db
        if {$g1k - $db < $worst} { set worst [expr {$g1k - $db}]; set at $f }
    }
    dict create ripple_db $ripple stop_min_db $worst stop_min_hz $at gain_1k_small_db $g1k
}

# two-tone gain figures
proc ::mdlmeas::tone_figures {vin vout n {f1 1000.0} {f2 4200.0} {modes {}}} {
    variable fclk
    set m [llength $vout]
    if {$m < $n || $n < 64} { error "tone: $m samples, $n needed (at least 64)" }
    set t {}
    for {set k [expr {$m - $n}]} {$k < $m} {incr k} { lappend t [expr {$k/$fclk}] }
    set fi [::meas::fit_sines $t [lrange $vin end-[expr {$n - 1}] end] [list $f1 $f2]]
    set fo [::meas::fit_sines $t [lrange $vout end-[expr {$n - 1}] end] [list $f1 $f2] $modes]
    lassign [dict get $fi amp] i1 i2
    lassign [dict get $fo amp] o1 o2
    if {!($i1 > 0) || !($i2 > 0)} { error "tone: no input tone" }
    set g1 [expr {20.0*log10($o1/$i1)}]
    set g2 [expr {20.0*log10($o2/$i2)}]
    dict create gain_1k_db $g1 atten_4k2_db [expr {$g1 - $g2}]
}
