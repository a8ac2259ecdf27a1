source [file join [file dirname [file normalize [info script]]] lib.tcl]

namespace eval ::offset {}

# ---- INPUTS ----

# signoff's spec/values.csv: {temperature {sample value ...} ...} of one row, in uV
proc ::offset::read_values {path row} {
    if {![file readable $path]} { error "$path: not readable" }
    set f [open $path]; set text [read $f]; close $f
    set lines [split [string trimright $text \n] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} { error "$path: not a values.csv header: [lindex $lines 0]" }
    set values {}
    set ln 1
    foreach line [lrange $lines 1 end] {
        incr ln
        set fields [split $line ,]
        if {[llength $fields] != 5} { error "$path line $ln: expected 5 fields: $line" }
        lassign $fields name where value unit
        if {$name ne $row} continue
        if {$unit ne "uV"} { error "$path line $ln: unit '$unit', not uV" }
        if {![regexp {^\S+ temp=(\S+) sample ([1-9][0-9]*)$} $where -> temp sample]} {
            error "$path line $ln: no temperature and sample in '$where'"
        }
        set temp [::meas::num $temp "$path line $ln: temperature"]
        if {$temp != round($temp)} { error "$path line $ln: temperature $temp is not whole degrees" }
        set temp [expr {int(round($temp))}]
        set value [::meas::num $value "$path line $ln: value"]
        if {[dict exists $values $temp $sample]} { error "$path line $ln: temperature $temp sample $sample given twice" }
        dict set values $temp $sample $value
    }
    if {[dict size $values] == 0} { error "$path: no row $row" }
    if {[dict size $values] < 2} { error "$path: one temperature only" }
    set temps [lsort -integer [dict keys $values]]
    set samples [lsort -integer [dict keys [dict get $values [lindex $temps 0]]]]
    foreach t $temps {
        set here [lsort -integer [dict keys [dict get $values $t]]]
        foreach s $samples { if {$s ni $here} { error "$path: sample $s is missing at $t C" } }
        foreach s $here { if {$s ni $samples} { error "$path: sample $s is missing at [lindex $temps 0] C" } }
    }
    if {[llength $samples] < 6} { error "$path: [llength $samples] samples, 6 or more needed" }
    return $values
}

# the five gains from OTA offset to OUT in capgen's report
proc ::offset::read_gains {path} {
    if {![file readable $path]} { error "$path: not readable" }
    set f [open $path]; set text [read $f]; close $f
    set head "## DC gains from each OTA's input offset to OUT"
    set at [string first $head $text]
    if {$at < 0} { error "$path: no section '$head'" }
    set gains {}
    foreach line [lrange [split [string range $text $at end] \n] 1 end] {
        if {[string match "##*" $line]} break
        if {![string match "ota *" $line]} continue
        if {![regexp {^ota ([1-5]): .*gain (\S+) V/V$} $line -> k g]} { error "$path: unparsed line: $line" }
        if {[dict exists $gains $k]} { error "$path: ota $k given twice" }
        dict set gains $k [::meas::num $g "$path: gain of ota $k"]
    }
    lmap k {1 2 3 4 5} {
        if {![dict exists $gains $k]} { error "$path: no gain for ota $k" }
        dict get $gains $k
    }
}

# ---- FILTER SAMPLES ----
# Filter sample j takes OTA sample (j + k m) mod n for OTA k = 0..4, m = floor((n - 1)/5): five different
# samples, each OTA sample once in every OTA position. The last gap (n - 4m) is longer than the others, so no
# two filter samples take the same five.
proc ::offset::draw {n} {
    if {$n < 6} { error "draw: $n samples, 6 or more needed" }
    set step [expr {($n - 1) / 5}]
    set draws {}
    for {set j 0} {$j < $n} {incr j} {
        lappend draws [lmap k {0 1 2 3 4} {expr {($j + $k*$step) % $n}}]
    }
    return $draws
}

# ---- STATISTICS ----
proc ::offset::mean {x} { expr {[tcl::mathop::+ {*}$x] / double([llength $x])} }
proc ::offset::sigma {x} {
    set m [mean $x]
    set s 0.0
    foreach v $x { set s [expr {$s + ($v - $m)**2}] }
    expr {sqrt($s / ([llength $x] - 1))}
}
# index of the largest magnitude (the first of equals)
proc ::offset::largest {x} {
    set best 0
    for {set i 1} {$i < [llength $x]} {incr i} {
        if {abs([lindex $x $i]) > abs([lindex $x $best])} { set best $i }
    }
    return $best
}
proc ::offset::label {t} { expr {$t < 0 ? "m[expr {-$t}]" : $t} }

proc ::offset::figures {values gains} {
    set temps [lsort -integer [dict keys $values]]
    set samples [lsort -integer [dict keys [dict get $values [lindex $temps 0]]]]
    set n [llength $samples]
    set draws [draw $n]

    # OTA and OUT offsets per temperature, uV
    foreach t $temps {
        set e [lmap s $samples {dict get $values $t $s}]
        dict set ota $t $e
        dict set out $t [lmap d $draws {
            set sum 0.0
            foreach i $d g $gains { set sum [expr {$sum + $g*[lindex $e $i]}] }
            set sum
        }]
    }

    set lines [list [::meas::figure samples $n] [::meas::figure filter_samples [llength $draws]]]
    foreach t $temps {
        set l [label $t]
        lappend lines [::meas::figure ota_mean_uv_$l [mean [dict get $ota $t]]] \
            [::meas::figure ota_sigma_uv_$l [sigma [dict get $ota $t]]] \
            [::meas::figure out_mean_mv_$l [expr {[mean [dict get $out $t]]*1e-3}]] \
            [::meas::figure out_sigma_mv_$l [expr {[sigma [dict get $out $t]]*1e-3}]]
    }

    # drift from the coldest to the hottest, uV/K
    set lo [lindex $temps 0]; set hi [lindex $temps end]
    set span [expr {double($hi - $lo)}]
    set ota_drift [lmap a [dict get $ota $lo] b [dict get $ota $hi] {expr {($b - $a)/$span}}]
    set drift [lmap a [dict get $out $lo] b [dict get $out $hi] {expr {($b - $a)/$span}}]
    set w [largest $drift]
    lappend lines [::meas::figure ota_drift_sigma_uv_per_k [sigma $ota_drift]] \
        [::meas::figure ota_drift_max_uv_per_k [lindex $ota_drift [largest $ota_drift]]] \
        [::meas::figure out_drift_mean_uv_per_k [mean $drift]] \
        [::meas::figure out_drift_sigma_uv_per_k [sigma $drift]] \
        [::meas::figure out_drift_max_uv_per_k [lindex $drift $w]] \
        [::meas::figure out_drift_max_sample [expr {$w + 1}]]

    # steepest slope over the intervals between neighbouring temperatures
    set slope 0.0; set where 1
    foreach a [lrange $temps 0 end-1] b [lrange $temps 1 end] {
        set s [lmap x [dict get $out $a] y [dict get $out $b] {expr {($y - $x)/double($b - $a)}}]
        set i [largest $s]
        if {abs([lindex $s $i]) > abs($slope)} { set slope [lindex $s $i]; set where [expr {$i + 1}] }
    }
    lappend lines [::meas::figure out_slope_max_uv_per_k $slope] [::meas::figure out_slope_max_sample $where]
    return $lines
}

proc ::offset::main {argv} {
    set o [::meas::options $argv {--report design/capgen_report.txt --row ota_offset}]
    set files [dict get $o args]
    if {[llength $files] != 1} { error "usage: offset.tcl VALUES_CSV \[--report FILE\] \[--row NAME\]" }
    figures [read_values [lindex $files 0] [dict get $o --row]] [read_gains [dict get $o --report]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    ::meas::run offset.tcl ::offset::main $argv
}
