package require tcltest
namespace import ::tcltest::*
configure -verbose {error}
set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases offset]
source [file join $root meas offset.tcl]

# ---- HELPERS ----
proc case {name} { file join $::cases $name }

# figures dict, exit code and output of meas/offset.tcl
proc run {values report} {
    set code [catch {exec tclsh [file join $::root meas offset.tcl] [case $values] --report [case $report] 2>@1} out]
    set d [dict create]
    foreach l [split $out \n] {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$} $l -> k v]} { dict set d $k $v }
    }
    list $code $d $out
}
proc pick {values report names} {
    lassign [run $values $report] code d out
    if {$code} { error "offset.tcl failed: $out" }
    lmap n $names { format %.6g [dict get $d $n] }
}
# non-zero exit, no figure, and the message expected
proc fails {values report pattern} {
    lassign [run $values $report] code d out
    list [expr {$code != 0 && [dict size $d] == 0}] [string match $pattern $out]
}

# ---- KNOWN ANSWERS ----
# Six samples; only sample 1 is non-zero: 33, 100 and 158 uV at -40, 27 and 85 C (1 uV/K). With n = 6 the filter
# samples take OTA samples {j .. j+4} mod 6, so sample 1 sits on OTA 1, none, 5, 4, 3, 2 of filter samples 1 to 6.
# Gains a (3, -1, 2, -2, 1) give OUT/100 uV = 3, 0, 1, -2, 2, -1 at 27 C: mean 50 uV, sigma 100 sqrt(3.5) uV.
test known-1 {OUT mean and sigma at 27 C, OTA mean, sample count} -body {
    pick linear.csv gains_a.txt {samples filter_samples ota_mean_uv_27 out_mean_mv_27 out_sigma_mv_27}
} -result {6 6 16.6667 0.05 0.187083}
test known-2 {OUT mean at both ends: 0.33 and 1.58 times the 27 C figure} -body {
    pick linear.csv gains_a.txt {out_mean_mv_m40 out_mean_mv_85}
} -result {0.0165 0.079}
# drifts 3, 0, 1, -2, 2, -1 uV/K with gains a (the largest first, positive); 1, 0, 1, -1, 2, -4 with gains b
# (the largest last, negative)
test drift-1 {largest drift first and positive} -body {
    pick linear.csv gains_a.txt {out_drift_max_uv_per_k out_drift_max_sample out_drift_mean_uv_per_k ota_drift_max_uv_per_k}
} -result {3 1 0.5 1}
test drift-2 {largest drift last and negative} -body {
    pick linear.csv gains_b.txt {out_drift_max_uv_per_k out_drift_max_sample out_slope_max_uv_per_k out_slope_max_sample}
} -result {-4 6 -4 6}
# sample 1 at 0, 134, 134 uV: 2 uV/K over the cold interval, 0 over the hot one, 1.072 end to end; then
# 0, 0, -174 uV: -3 uV/K over the hot interval only. Gain 3 on filter sample 1.
test slope-1 {steepest interval the first} -body {
    pick bent_cold.csv gains_a.txt {out_slope_max_uv_per_k out_drift_max_uv_per_k}
} -result {6 3.216}
test slope-2 {steepest interval the second, negative} -body {
    pick bent_hot.csv gains_a.txt {out_slope_max_uv_per_k out_drift_max_uv_per_k}
} -result {-9 -4.176}

# ---- FILTER SAMPLES ----
test draw-1 {120 samples: five different in each, once in each OTA position, no set twice} -body {
    set d [::offset::draw 120]
    set ok 1
    set sets {}
    foreach s $d { if {[llength [lsort -unique $s]] != 5} { set ok 0 }; lappend sets [join [lsort -integer $s] ,] }
    foreach k {0 1 2 3 4} {
        if {[lsort -integer [lmap s $d {lindex $s $k}]] ne [lsort -integer [lmap s $d {lindex $s 0}]]} { set ok 0 }
    }
    list [llength $d] $ok [llength [lsort -unique $sets]] [lindex $d 0] [lindex $d 119]
} -result {120 1 120 {0 23 46 69 92} {119 22 45 68 91}}

# ---- BAD INPUTS ----
test bad-1 {missing values file} -body { fails no_such.csv gains_a.txt "*not readable*" } -result {1 1}
test bad-2 {missing report} -body { fails linear.csv no_such.txt "*not readable*" } -result {1 1}
test bad-3 {a sample missing at one temperature} -body { fails missing_sample.csv gains_a.txt "*sample 3 is missing at 85 C*" } -result {1 1}
test bad-4 {a value that is not a number} -body { fails nan_value.csv gains_a.txt "*not a finite number*" } -result {1 1}
test bad-5 {a value in another unit} -body { fails wrong_unit.csv gains_a.txt "*unit 'mV'*" } -result {1 1}
test bad-6 {no temperature in the point} -body { fails no_temp.csv gains_a.txt "*no temperature and sample*" } -result {1 1}
test bad-7 {a point given twice} -body { fails duplicate.csv gains_a.txt "*given twice*" } -result {1 1}
test bad-8 {one temperature} -body { fails one_temp.csv gains_a.txt "*one temperature only*" } -result {1 1}
test bad-9 {too few samples for five different OTAs} -body { fails five_samples.csv gains_a.txt "*5 samples, 6 or more*" } -result {1 1}
test bad-10 {not a values.csv} -body { fails bad_header.csv gains_a.txt "*not a values.csv header*" } -result {1 1}
test bad-11 {a short line} -body { fails short_line.csv gains_a.txt "*expected 5 fields*" } -result {1 1}
test bad-12 {a gain missing} -body { fails linear.csv gains_missing.txt "*no gain for ota 4*" } -result {1 1}
test bad-13 {a gain that is not a number} -body { fails linear.csv gains_garbled.txt "*gain of ota 3*" } -result {1 1}

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
set skipped $::tcltest::numTests(Skipped)
cleanupTests
incr failed $skipped
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
