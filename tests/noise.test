# noise.test -- tcltest cases for meas/noise.tcl (the noise estimate's combination) and capgen's noise gains.
# Run: tclsh tests/noise.test (exits non-zero on a failure; the last line is 'N passed, N failed').
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
proc run {args} { exec tclsh meas/noise.tcl {*}$args 2>@1 }
proc fig {text name} {
    if {![regexp -line "^$name = (\\S+)$" $text -> v]} { error "no $name in: $text" }
    return $v
}
# known answer: (0.5*100u)^2 + (2*10u)^2 + (1*40u)^2 = 4.5e-9 V^2 -> 67.082 uV; with 30 uV of kT/C: 73.485 uV
test noise-1 {known answer} -body {
    set r [run --ktc 30 --ota "1 100e-6 10e-6 0.5 2" --ota "2 40e-6 0 1 1"]
    list [format %.3f [fig $r out_uvrms]] [format %.3f [fig $r ota_uvrms]] [format %.3f [fig $r ktc_uvrms]]
} -result {73.485 67.082 30.000}
test noise-2 {the OTAs in the other order give the same} -body {
    set r [run --ktc 30 --ota "2 40e-6 0 1 1" --ota "1 100e-6 10e-6 0.5 2"]
    format %.3f [fig $r out_uvrms]
} -result 73.485
test noise-3 {a doubled white gain is not lost (factor 2)} -body {
    set a [fig [run --ktc 0 --ota "1 100e-6 0 1 0"] out_uvrms]
    set b [fig [run --ktc 0 --ota "1 100e-6 0 2 0"] out_uvrms]
    format %.6f [expr {$b/$a}]
} -result 2.000000
test noise-4 {missing kT/C fails} -body { run --ota "1 1e-6 0 1 1" } -returnCodes error -match glob -result {*--ktc is required*}
test noise-5 {a garbled OTA value fails} -body { run --ktc 1 --ota "1 x 0 1 1" } -returnCodes error -match glob -result {*not a finite number*}
test noise-6 {a short OTA entry fails} -body { run --ktc 1 --ota "1 1e-6 0 1" } -returnCodes error -match glob -result {*five numbers*}
test noise-7 {no OTA fails} -body { run --ktc 1 } -returnCodes error -match glob -result {*no --ota*}
test noise-8 {an OTA given twice fails} -body { run --ktc 1 --ota "1 1e-6 0 1 1" --ota "1 1e-6 0 1 1" } -returnCodes error -match glob -result {*twice*}
# capgen's kT/C: doubling the absolute temperature raises the folded kT/C by sqrt(2)
test noise-9 {kT/C scales as sqrt(kT/C)} -body {
    source design/capgen.tcl
    set d [::capgen::design design/c05_20_51.tbl]
    set lad [dict get $d lad]
    set a [dict get [::capgen::noise_gains $lad 85] ktc_uv]
    set b [dict get [::capgen::noise_gains $lad [expr {2*358.15 - 273.15}]] ktc_uv]
    format %.4f [expr {$b/$a}]
} -result 1.4142
set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
