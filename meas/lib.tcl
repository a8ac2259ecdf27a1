namespace eval ::meas {
    # largest condition number of a fit
    variable max_cond 1e4
    # A number as ngspice prints it. Exponents stop at 299 so that nothing overflows to Inf.
    variable num_re {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE](?:-[0-9]{1,3}|\+?[0-2]?[0-9]?[0-9]))?}
}

# ---- NUMBERS ----

# finite number or error
proc ::meas::num {value what} {
    variable num_re
    if {![regexp "^\\s*$num_re\\s*\$" $value]} {
        error "$what: not a finite number: \"$value\""
    }
    return [expr {double($value)}]
}

proc ::meas::posint {value what} {
    if {![string is integer -strict $value] || $value < 1} {
        error "$what: not a positive integer: \"$value\""
    }
    return [expr {int($value)}]
}

proc ::meas::finite {x} {
    expr {[string is double -strict $x] && $x == $x && $x > -Inf && $x < Inf}
}

# ---- DATA FILES ----

# wrdata file as a dict
proc ::meas::read_wrdata {path} {
    variable num_re
    if {![file exists $path]} { error "$path: no such file" }
    if {![file isfile $path]} { error "$path: not a regular file" }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    set lines [split $text \n]
    # trailing blank lines are no rows
    while {[llength $lines] > 0 && [string trim [lindex $lines end]] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    if {[llength $lines] == 0} { error "$path: empty file" }
    set header [lindex $lines 0]
    set words [regexp -all -inline {\S+} $header]
    if {[llength $words] == 0} { error "$path: line 1 is blank (no vector names)" }
    foreach w $words {
        if {[regexp "^$num_re\$" $w]} {
            error "$path: line 1 holds numbers, not vector names (set wr_vecnames before wrdata)"
        }
    }
    # repeated name: complex vector
    set keys {}
    set cplx {}
    set n [llength $words]
    for {set i 0} {$i < $n} {incr i} {
        set w [lindex $words $i]
        if {$i + 1 < $n && [lindex $words $i+1] eq $w} {
            lappend keys "real($w)" "imag($w)"
            lappend cplx $w
            incr i
        } else {
            lappend keys $w
        }
    }
    set seen [dict create]
    foreach k $keys {
        if {[dict exists $seen $k]} {
            error "$path: column \"$k\" appears twice (write with set wr_singlescale, each vector once)"
        }
        dict set seen $k 1
    }
    set ncol [llength $keys]
    if {[llength $lines] < 2} { error "$path: no data rows" }
    set row_re "^\\s*${num_re}(?:\\s+${num_re}){[expr {$ncol - 1}]}\\s*\$"
    for {set j 0} {$j < $ncol} {incr j} { set col($j) {} }
    set lineno 1
    foreach line [lrange $lines 1 end] {
        incr lineno
        if {![regexp $row_re $line]} {
            set got [llength [regexp -all -inline {\S+} $line]]
            if {$got != $ncol} {
                error "$path: line $lineno has $got fields, expected $ncol"
            }
            error "$path: line $lineno holds a non-number: \"[string trim $line]\""
        }
        set j 0
        foreach x $line {
            lappend col($j) $x
            incr j
        }
    }
    set cols [dict create]
    for {set j 0} {$j < $ncol} {incr j} {
        dict set cols [lindex $keys $j] $col($j)
    }
    return [dict create file $path names $keys cols $cols complex $cplx \
                nrows [expr {[llength $lines] - 1}]]
}

# wrdata file and its rising time
proc ::meas::read_timed {path} {
    set d [read_wrdata $path]
    set t [column $d time]
    check_increasing $t "$path: time"
    list $d $t
}

# one column by name
proc ::meas::column {data name} {
    set cols [dict get $data cols]
    if {[dict exists $cols $name]} { return [dict get $cols $name] }
    if {$name in [dict get $data complex]} {
        error "[dict get $data file]: \"$name\" is complex: ask for real($name) and imag($name)"
    }
    error "[dict get $data file]: no column \"$name\" (columns: [join [dict get $data names] {, }])"
}

# numbers, one a line
proc ::meas::read_numbers {path} {
    variable num_re
    if {![file exists $path]} { error "$path: no such file" }
    if {![file isfile $path]} { error "$path: not a regular file" }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    set out {}
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        set s [string trim $line]
        if {$s eq "" || [string index $s 0] eq "#"} continue
        if {![regexp "^$num_re\$" $s]} {
            error "$path: line $lineno is not one number: \"$s\""
        }
        lappend out [expr {double($s)}]
    }
    if {[llength $out] == 0} { error "$path: no numbers" }
    return $out
}

# ---- TIME SERIES ----

proc ::meas::check_increasing {x what} {
    if {[llength $x] < 2} { error "$what: fewer than 2 points" }
    set prev [lindex $x 0]
    foreach v [lrange $x 1 end] {
        if {$v < $prev} { error "$what: not in increasing order at $v" }
        set prev $v
    }
    if {[lindex $x end] <= [lindex $x 0]} { error "$what: spans no range" }
}

# Crossing times, interpolated. A point exactly at LEVEL counts as low, so that each crossing is found once.
proc ::meas::crossings {t v level dir} {
    if {$dir ni {falling rising}} { error "crossings: direction must be falling or rising" }
    if {[llength $t] != [llength $v]} { error "crossings: lengths differ" }
    set want [expr {$dir eq "falling" ? 1 : 0}]
    set out {}
    set pt [lindex $t 0]
    set pv [lindex $v 0]
    set ph [expr {$pv > $level}]
    foreach tt [lrange $t 1 end] vv [lrange $v 1 end] {
        set h [expr {$vv > $level}]
        if {$h != $ph && $ph == $want} {
            lappend out [expr {$pt + ($level - $pv) / double($vv - $pv) * ($tt - $pt)}]
        }
        set pt $tt
        set pv $vv
        set ph $h
    }
    return $out
}

# V at TIMES, interpolated
proc ::meas::sample {t v times} {
    if {[llength $t] != [llength $v]} { error "sample: lengths differ" }
    check_increasing $t "sample: time"
    set t0 [lindex $t 0]
    set tn [lindex $t end]
    set last [expr {[llength $t] - 1}]
    set out {}
    foreach x $times {
        if {$x < $t0 || $x > $tn} {
            error "sample: time $x is outside the data ($t0 to $tn)"
        }
        set i [lsearch -sorted -increasing -real -bisect $t $x]
        if {$i >= $last} {
            lappend out [expr {double([lindex $v $last])}]
            continue
        }
        set ta [lindex $t $i]
        set tb [lindex $t $i+1]
        set va [lindex $v $i]
        set vb [lindex $v $i+1]
        lappend out [expr {$va + ($vb - $va) * ($x - $ta) / double($tb - $ta)}]
    }
    return $out
}

# trapezoidal mean over T1 to T2
proc ::meas::window_mean {t v t1 t2} {
    if {$t2 <= $t1} { error "window_mean: empty window" }
    lassign [sample $t $v [list $t1 $t2]] v1 v2
    set pt $t1
    set pv $v1
    set area 0.0
    set i [lsearch -sorted -increasing -real -bisect $t $t1]
    for {incr i} {$i < [llength $t]} {incr i} {
        set tt [lindex $t $i]
        if {$tt >= $t2} break
        set vv [lindex $v $i]
        set area [expr {$area + 0.5 * ($pv + $vv) * ($tt - $pt)}]
        set pt $tt
        set pv $vv
    }
    set area [expr {$area + 0.5 * ($pv + $v2) * ($t2 - $pt)}]
    return [expr {$area / ($t2 - $t1)}]
}

proc ::meas::list_max {x} {
    set m [lindex $x 0]
    foreach v $x { if {$v > $m} { set m $v } }
    return $m
}

# last entry into the band
proc ::meas::last_entry {t v final band what} {
    set last -1
    set i 0
    foreach x $v {
        if {abs($x - $final) > $band} { set last $i }
        incr i
    }
    if {$last < 0} { return [expr {double([lindex $t 0])}] }
    if {$last == [llength $v] - 1} {
        error "$what: never settles inside the band (still outside at the end)"
    }
    set e0 [expr {[lindex $v $last] - $final}]
    set e1 [expr {[lindex $v $last+1] - $final}]
    set target [expr {$e0 > 0 ? $band : -$band}]
    set t0 [lindex $t $last]
    set t1 [lindex $t $last+1]
    expr {$t0 + ($target - $e0) / double($e1 - $e0) * ($t1 - $t0)}
}

# edges at half the peak
proc ::meas::edges {t ph dir} {
    set hi [list_max $ph]
    if {$hi <= 0} { error "edges: the phase signal never goes high" }
    return [crossings $t $ph [expr {0.5 * $hi}] $dir]
}

# times before the last edges
proc ::meas::last_edge_times {t ph n guard} {
    set e [edges $t $ph falling]
    if {[llength $e] < $n} {
        error "only [llength $e] falling edges of the phase signal, $n needed"
    }
    return [lmap x [lrange $e end-[expr {$n - 1}] end] {expr {$x - $guard}}]
}

# A - B at TIMES
proc ::meas::diff_at {t a b times} {
    lmap x [sample $t $a $times] y [sample $t $b $times] {expr {$x - $y}}
}

# ---- WINDOW MEASURES ----
# These read a record as ngspice's meas does. Only the points inside the window count and its ends are not
# interpolated, so an average divides by the span of those points.

proc ::meas::window_points {t from to what} {
    set out {}
    set i 0
    foreach x $t {
        if {$x >= $from && $x <= $to} { lappend out $i }
        incr i
    }
    if {[llength $out] < 2} {
        error "$what: fewer than 2 points from [format %.6g $from] to [format %.6g $to]"
    }
    return $out
}

proc ::meas::points_mean {t v from to what} {
    set idx [window_points $t $from $to $what]
    set area 0.0
    set i0 [lindex $idx 0]
    set pt [lindex $t $i0]
    set pv [lindex $v $i0]
    foreach i [lrange $idx 1 end] {
        set tt [lindex $t $i]
        set vv [lindex $v $i]
        set area [expr {$area + 0.5 * ($vv + $pv) * ($tt - $pt)}]
        set pt $tt
        set pv $vv
    }
    set span [expr {$pt - [lindex $t $i0]}]
    if {!($span > 0)} { error "$what: the window's points span no time" }
    expr {$area / $span}
}

proc ::meas::points_max {t v from to what} {
    list_max [lmap i [window_points $t $from $to $what] {lindex $v $i}]
}

proc ::meas::points_min {t v from to what} {
    worst_min [lmap i [window_points $t $from $to $what] {lindex $v $i}]
}

# crossings among the window's points
proc ::meas::crossings_in {t v level dir from to} {
    set ts {}
    set vs {}
    foreach x $t y $v {
        if {$x >= $from && $x <= $to} {
            lappend ts $x
            lappend vs $y
        }
    }
    if {[llength $ts] < 2} { return {} }
    switch -- $dir {
        rise { return [crossings $ts $vs $level rising] }
        fall { return [crossings $ts $vs $level falling] }
        cross {
            return [lsort -real [concat [crossings $ts $vs $level rising] [crossings $ts $vs $level falling]]]
        }
        default { error "crossings_in: direction must be rise, fall or cross" }
    }
}

# Nth or last crossing
proc ::meas::crossing {t v level dir n what {from -Inf} {to Inf}} {
    set c [crossings_in $t $v $level $dir $from $to]
    if {$n eq "last"} {
        if {[llength $c] == 0} { error "$what: no $dir crossing of [format %.6g $level]" }
        return [lindex $c end]
    }
    set n [posint $n "$what: crossing number"]
    if {[llength $c] < $n} {
        error "$what: $dir crossing $n of [format %.6g $level] not found after [format %.6g $from] s"
    }
    return [lindex $c $n-1]
}

# V at X, interpolated. An X past either end by under 1e-9 of the span reads the end point, because a deck's
# 20u and the run's last time point may differ in the last bit.
proc ::meas::value_at {t v x} {
    set t0 [lindex $t 0]
    set tn [lindex $t end]
    set eps [expr {1e-9 * abs($tn - $t0)}]
    if {$x > $tn && $x - $tn <= $eps} { set x $tn }
    if {$x < $t0 && $t0 - $x <= $eps} { set x $t0 }
    lindex [sample $t $v [list $x]] 0
}

# ---- LEAST SQUARES ----

# Householder QR, condition checked
proc ::meas::lsq {cols y} {
    variable max_cond
    set p [llength $cols]
    set m [llength $y]
    if {$m < 2 * $p} { error "lsq: $m samples for $p unknowns" }
    # scale
    set scale {}
    set a {}
    foreach c $cols {
        if {[llength $c] != $m} { error "lsq: column length differs from data" }
        set s 0.0
        foreach e $c { set s [expr {$s + $e * $e}] }
        if {$s == 0} { error "lsq: a basis column is zero" }
        set s [expr {sqrt($s)}]
        lappend scale $s
        lappend a [lmap e $c {expr {$e / $s}}]
    }
    set b [lmap e $y {expr {double($e)}}]
    for {set k 0} {$k < $p} {incr k} {
        set x [lrange [lindex $a $k] $k end]
        set s 0.0
        foreach e $x { set s [expr {$s + $e * $e}] }
        set nx [expr {sqrt($s)}]
        if {$nx < 1e-12} { error "lsq: the basis is singular (column $k)" }
        set x0 [lindex $x 0]
        set alpha [expr {$x0 >= 0 ? -$nx : $nx}]
        set v [lreplace $x 0 0 [expr {$x0 - $alpha}]]
        set vv [expr {$s - $x0 * $x0 + ($x0 - $alpha) ** 2}]
        for {set j $k} {$j <= $p} {incr j} {
            set c [expr {$j < $p ? [lindex $a $j] : $b}]
            set tail [lrange $c $k end]
            set d 0.0
            foreach e $v f $tail { set d [expr {$d + $e * $f}] }
            set f2 [expr {2.0 * $d / $vv}]
            set tail [lmap e $v f $tail {expr {$f - $f2 * $e}}]
            set c [concat [lrange $c 0 [expr {$k - 1}]] $tail]
            if {$j < $p} { lset a $j $c } else { set b $c }
        }
    }
    # R[i][j] = a(j)(i), i <= j
    for {set i 0} {$i < $p} {incr i} {
        for {set j $i} {$j < $p} {incr j} {
            set R($i,$j) [lindex $a $j $i]
        }
    }
    # back substitution
    set z {}
    for {set i [expr {$p - 1}]} {$i >= 0} {incr i -1} {
        set s [lindex $b $i]
        for {set j [expr {$i + 1}]} {$j < $p} {incr j} {
            set s [expr {$s - $R($i,$j) * $zz($j)}]
        }
        set zz($i) [expr {$s / $R($i,$i)}]
    }
    # R inverse for the condition number
    for {set j 0} {$j < $p} {incr j} {
        for {set i $j} {$i >= 0} {incr i -1} {
            set s [expr {$i == $j ? 1.0 : 0.0}]
            for {set k [expr {$i + 1}]} {$k <= $j} {incr k} {
                set s [expr {$s - $R($i,$k) * $Ri($k,$j)}]
            }
            set Ri($i,$j) [expr {$s / $R($i,$i)}]
        }
    }
    set n1 0.0
    set n2 0.0
    for {set j 0} {$j < $p} {incr j} {
        set s1 0.0
        set s2 0.0
        for {set i 0} {$i <= $j} {incr i} {
            set s1 [expr {$s1 + abs($R($i,$j))}]
            set s2 [expr {$s2 + abs($Ri($i,$j))}]
        }
        if {$s1 > $n1} { set n1 $s1 }
        if {$s2 > $n2} { set n2 $s2 }
    }
    set cond [expr {$n1 * $n2}]
    if {!($cond <= $max_cond)} {
        error "lsq: ill-conditioned fit (condition number [format %.3g $cond] > $max_cond)"
    }
    set r 0.0
    foreach e [lrange $b $p end] { set r [expr {$r + $e * $e}] }
    set coef {}
    for {set i 0} {$i < $p} {incr i} {
        lappend coef [expr {$zz($i) / [lindex $scale $i]}]
    }
    return [dict create coef $coef rms [expr {sqrt($r / $m)}] cond $cond]
}

# modes file
proc ::meas::read_modes {path} {
    if {![file readable $path]} { error "$path: cannot read the modes file" }
    set f [open $path]; set text [read $f]; close $f
    set modes {}
    set ln 0
    foreach line [split $text \n] {
        incr ln
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 0]]
            || ![string is double -strict [lindex $line 1]]} { error "$path:$ln: not \"r theta\": $line" }
        lassign $line r th
        if {!($r > 0 && $r < 1) || $th < 0 || $th > acos(-1)} { error "$path:$ln: not a decaying mode: $line" }
        lappend modes [list $r $th]
    }
    if {![llength $modes]} { error "$path: no modes" }
    return $modes
}

# DC, sines and decaying modes
proc ::meas::fit_sines {t y freqs {modes {}}} {
    if {[llength $t] != [llength $y]} { error "fit_sines: lengths differ" }
    if {[llength $freqs] == 0} { error "fit_sines: no frequencies" }
    set pi2 [expr {2.0 * acos(-1.0)}]
    set cols [list [lrepeat [llength $t] 1.0]]
    foreach f $freqs {
        if {!($f > 0)} { error "fit_sines: frequency $f is not positive" }
        set w [expr {$pi2 * $f}]
        lappend cols [lmap x $t {expr {sin($w * $x)}}] [lmap x $t {expr {cos($w * $x)}}]
    }
    set n [llength $t]
    foreach m $modes {
        if {[llength $m] != 2 || ![string is double -strict [lindex $m 0]]
            || ![string is double -strict [lindex $m 1]]} { error "fit_sines: mode \"$m\" is not {r theta}" }
        lassign $m r th
        if {!($r > 0 && $r < 1)} { error "fit_sines: mode radius $r is not in (0, 1)" }
        set c {}; set s {}
        for {set k 0} {$k < $n} {incr k} {
            set a [expr {pow($r, $k)}]
            lappend c [expr {$a * cos($th * $k)}]
            lappend s [expr {$a * sin($th * $k)}]
        }
        lappend cols $c
        if {$th != 0} { lappend cols $s }
    }
    set r [lsq $cols $y]
    set c [dict get $r coef]
    set amp {}
    set ph {}
    for {set k 0} {$k < [llength $freqs]} {incr k} {
        set s [lindex $c [expr {1 + 2 * $k}]]
        set co [lindex $c [expr {2 + 2 * $k}]]
        lappend amp [expr {hypot($s, $co)}]
        lappend ph [expr {atan2($co, $s) * 180.0 / acos(-1.0)}]
    }
    return [dict create dc [lindex $c 0] amp $amp phase_deg $ph \
                rms [dict get $r rms] cond [dict get $r cond]]
}

# ---- WORST OF ----

# worst entry of a dict
proc ::meas::worst {mode named} {
    if {$mode ni {min max}} { error "worst: mode must be min or max" }
    if {[dict size $named] == 0} { error "worst: nothing to choose from" }
    set best {}
    dict for {k v} $named {
        if {$best eq "" || ($mode eq "min" && $v < [lindex $best 1]) ||
            ($mode eq "max" && $v > [lindex $best 1])} {
            set best [list $k $v]
        }
    }
    return $best
}
proc ::meas::worst_min {values} {
    if {[llength $values] == 0} { error "worst_min: no values" }
    ::tcl::mathfunc::min {*}$values
}
proc ::meas::worst_max {values} {
    if {[llength $values] == 0} { error "worst_max: no values" }
    ::tcl::mathfunc::max {*}$values
}

# ---- SCRIPTS ----

# options against DEFAULTS, positionals under args
proc ::meas::options {argv defaults {multi {}}} {
    set opts [dict create]
    foreach m $multi { dict set opts $m {} }
    set pos {}
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set a [lindex $argv $i]
        if {[string match --* $a]} {
            if {![dict exists $defaults $a] && $a ni $multi} {
                error "unknown option $a"
            }
            if {$i + 1 >= [llength $argv]} { error "option $a needs a value" }
            set val [lindex $argv [incr i]]
            if {$a in $multi} {
                dict lappend opts $a $val
            } else {
                if {[dict exists $opts $a]} { error "option $a given twice" }
                dict set opts $a $val
            }
        } else {
            lappend pos $a
        }
    }
    dict for {k d} $defaults {
        if {![dict exists $opts $k]} {
            if {$d eq "required"} { error "option $k is required" }
            dict set opts $k $d
        }
    }
    dict set opts args $pos
    return $opts
}

# one finite 'name = number' line
proc ::meas::figure {name value} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} { error "bad figure name \"$name\"" }
    if {![finite $value]} { error "$name: not a finite number ($value)" }
    return [format "%s = %.9g" $name $value]
}

# The lines are printed only when all are made, so that a failure leaves no figure.
proc ::meas::run {prog main argv} {
    if {[catch {$main $argv} lines]} {
        puts stderr "$prog: $lines"
        exit 1
    }
    foreach l $lines { puts $l }
    exit 0
}

proc ::meas::db {ratio} {
    if {!($ratio > 0)} { error "db: ratio $ratio is not positive" }
    expr {20.0 * log10($ratio)}
}

# figure-name piece of a file name
proc ::meas::stem {path {prefix ""}} {
    set s [file tail $path]
    regsub {\.dat$} $s "" s
    if {$prefix ne "" && [string match "$prefix*" $s]} {
        set s [string range $s [string length $prefix] end]
    }
    regsub -all {[^A-Za-z0-9_]} $s _ s
    if {$s eq ""} { error "$path: no name left for a figure" }
    return $s
}
