package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches modelrun.tcl]
set work [file join $root build tests model]
file delete -force $work
file mkdir $work

proc write {name text} {
    set p [file join $::work $name]
    set f [open $p w]; puts $f $text; close $f
    return $p
}
proc near {a b tol} { expr {abs($a - $b) <= $tol} }
proc samples {path} { lindex [::mdlmeas::read_samples $path] 1 }

# ---- MODEL: known answers ----

# With nothing measured the model is capgen's ideal ladder: its step response and figures.
set ideal [write ideal.txt "# ideal"]

test model-ideal-step {ideal parameters reproduce capgen's step response} -body {
    set y [samples [::mdl::run $work $ideal step 140 ideal_step amp=1]]
    set ref [::meas::read_numbers [file join $root model cunsc_step_ideal.txt]]
    set worst 0.0
    foreach a $y b $ref { set worst [expr {max($worst, abs($a - $b))}] }
    expr {$worst < 2e-6}
} -result 1

test model-ideal-figures {ideal parameters give capgen's figures (design/capgen_report.txt)} -body {
    lassign [::mdlmeas::read_samples [::mdl::run $work $ideal tone 1024 ideal_tone f1=1000 a1=0.4 f2=4200 a2=0.4]] vin vout
    set t [::mdlmeas::tone_figures $vin $vout 512 1000.0 4200.0 [::meas::read_modes [file join $root model cunsc_modes.txt]]]
    lassign [::mdlmeas::read_samples [::mdl::run $work $ideal impulse 1536 ideal_imp amp=0.01]] vin h
    set r [::mdlmeas::impulse_figures $h 0.01]
    list [near [dict get $t gain_1k_db] -0.0752 0.0005] [near [dict get $t atten_4k2_db] 45.9022 0.005] \
        [near [dict get $r stop_min_db] 35.8803 0.002] [near [dict get $r ripple_db] 0.1817 0.0005]
} -result {1 1 1 1}

# Finite gain alone: each integrator loses 1/(A beta) of its transfer, so the step's final value drops. A 40 dB
# OTA must move it far more than an 80 dB one, and the 80 dB one by about 1 % of the 40 dB one's shift.
test model-finite-gain {a lower DC gain lowers the step's final value, in proportion to 1/A} -body {
    set g40 [write g40.txt "a0 -2 40\na0 2 40"]
    set g80 [write g80.txt "a0 -2 80\na0 2 80"]
    set y0 [lindex [samples [::mdl::run $work $ideal step 1400 fg0 amp=0.1]] end]
    set y40 [lindex [samples [::mdl::run $work $g40 step 1400 fg40 amp=0.1]] end]
    set y80 [lindex [samples [::mdl::run $work $g80 step 1400 fg80 amp=0.1]] end]
    set r [expr {($y0 - $y80)/($y0 - $y40)}]
    list [expr {$y40 < $y80 && $y80 < $y0}] [expr {$r > 0.007 && $r < 0.013}]
} -result {1 1}

# Slew: integrator 1's OTA at 0.05 uA into its 9.06 pF (5.5 V/ms) can move 10.5 mV in a 1.9 us phase, while a
# 1 V step asks it for c1in / ci1 = 57 mV at once, so OUT falls behind the ideal ladder (22 mV at sample 20). A small sinking
# current alone leaves the first samples of a rising step as they were, since v1 only rises at first.
test model-slew {a small sourcing current slows the step; the sinking current acts on the other sign} -body {
    set common "t_settle 1900\ntau 1 1 1\ntau 2 1 1\ntau 3 1 1\ntau 4 1 1\ntau 5 1 1"
    set slow [write slew.txt "$common\nisrc 1 0.05\nisnk 1 0.05"]
    set down [write slewdn.txt "$common\nisrc 1 1e6\nisnk 1 0.05"]
    set y0 [samples [::mdl::run $work $ideal step 30 sl0 amp=1]]
    set y1 [samples [::mdl::run $work $slow step 30 sl1 amp=1]]
    set y2 [samples [::mdl::run $work $down step 30 sl2 amp=1]]
    list [expr {[lindex $y0 20] - [lindex $y1 20] > 0.01}] [expr {abs([lindex $y2 3] - [lindex $y0 3]) < 1e-9}]
} -result {1 1}

# Settling: with a time constant equal to the phase time, e^-1 of each transfer of integrator 1 is still on its
# way when the switches open, and the charge that its switched capacitors take away is lost.
test model-settling {a time constant near the phase time leaves the output behind; a short one does not} -body {
    set fast [write tfast.txt "t_settle 1900\ntau 1 10 10\ntau 2 10 10\ntau 3 10 10\ntau 4 10 10\ntau 5 10 10"]
    set slow [write tslow.txt "t_settle 1900\ntau 1 1900 1900\ntau 2 10 10\ntau 3 10 10\ntau 4 10 10\ntau 5 10 10"]
    set y0 [samples [::mdl::run $work $ideal step 40 st0 amp=1]]
    set y1 [samples [::mdl::run $work $fast step 40 st1 amp=1]]
    set y2 [samples [::mdl::run $work $slow step 40 st2 amp=1]]
    list [expr {abs([lindex $y1 30] - [lindex $y0 30]) < 1e-9}] [expr {abs([lindex $y2 30] - [lindex $y0 30]) > 1e-3}]
} -result {1 1}

test model-garbled {a garbled or unknown parameter line fails the run} -body {
    set bad1 [write bad1.txt "tau 1 abc"]
    set bad2 [write bad2.txt "gain 3 60"]
    set bad3 [write bad3.txt "a0 1 60\na0 0 70"]
    set bad4 [write bad4.txt "a0 0 70"]
    list [catch {::mdl::run $work $bad1 step 5 b1 amp=1}] [catch {::mdl::run $work $bad2 step 5 b2 amp=1}] \
        [catch {::mdl::run $work $bad3 step 5 b3 amp=1}] [catch {::mdl::run $work $bad4 step 5 b5 amp=1}] \
        [catch {::mdl::run $work [file join $work missing.txt] step 5 b4 amp=1}]
} -result {1 1 1 1 1}

# ---- BLOCK-RUN MEASUREMENTS ----

test tau-known {an exponential of 50 ns reads 50 ns} -body {
    set t {}; set v {}
    for {set i 0} {$i <= 4000} {incr i} {
        set x [expr {$i*1e-9}]
        lappend t $x
        lappend v [expr {$x < 1e-6 ? 1.0 : 1.0 + 0.1*(1.0 - exp(-($x - 1e-6)/50e-9))}]
    }
    format %.1f [::mdlmeas::tau_ns $t $v 1e-6 2.9e-6]
} -result 50.0

test tau-falling {a falling step reads the same constant} -body {
    set t {}; set v {}
    for {set i 0} {$i <= 4000} {incr i} {
        set x [expr {$i*1e-9}]
        lappend t $x
        lappend v [expr {$x < 1e-6 ? 1.0 : 1.0 - 0.04*(1.0 - exp(-($x - 1e-6)/25e-9))}]
    }
    format %.1f [::mdlmeas::tau_ns $t $v 1e-6 2.9e-6]
} -result 25.0

test tau-no-step {an output that does not move fails} -body {
    ::mdlmeas::tau_ns {0 1e-6 2e-6 3e-6} {1 1 1 1} 1e-6 2.9e-6
} -returnCodes error -match glob -result "*moved*"

test peaks-known {sourcing after the rising edge, sinking after the falling one, feedthrough left out} -body {
    set t {0 1e-6 1.01e-6 1.05e-6 2e-6 2.01e-6 2.05e-6 3e-6}
    set i {0 0 200e-6 48e-6 1e-6 -300e-6 -60e-6 0}
    ::mdlmeas::peaks_ua $t $i 1e-6 2e-6 3e-6 30e-9
} -result {48.0 60.0}

test peaks-sign {a current of the wrong sign fails} -body {
    ::mdlmeas::peaks_ua {0 1e-6 1.05e-6 2e-6 2.05e-6 3e-6} {0 0 -5e-6 0 5e-6 0} 1e-6 2e-6 3e-6 30e-9
} -returnCodes error -match glob -result "*no sourcing*"

test cap-known {1 pF at 100 kHz} -body {
    format %.4f [::mdlmeas::cap_pf 0.0 [expr {-2*acos(-1)*100e3*1e-12}] 100e3]
} -result 1.0000

test cap-sign {a current of the wrong sign, or a resistive one, fails} -body {
    list [catch {::mdlmeas::cap_pf 0.0 [expr {2*acos(-1)*100e3*1e-12}] 100e3}] \
        [catch {::mdlmeas::cap_pf 1e-6 -1e-7 100e3}]
} -result {1 1}

test gain-table {levels the output did not reach are left out, the lower gain kept} -body {
    list [::mdlmeas::gain_table {-1 0 1} {60 70 65}] [::mdlmeas::gain_table {-0.4 -0.4002 0 1} {30 20 70 65}] \
        [::mdlmeas::gain_table {-0.4 -0.4002 0 1} {20 30 70 65}] \
        [catch {::mdlmeas::gain_table {0.5 0.5 0.5} {60 70 80}}] [catch {::mdlmeas::gain_table {0 1} {60}}] \
        [catch {::mdlmeas::gain_table {0 1} {60 x}}]
} -result {{{-1 60} {0 70} {1 65}} {{-0.4 20} {0 70} {1 65}} {{-0.4 20} {0 70} {1 65}} 1 1 1}

test branch-order {the bench numbers the capacitors as the generated header does} -body {
    set o [::mdl::branch_order]
    list [dict size $o] [dict get $o c1in] [dict get $o c5d] [format %.3f [::mdl::load_clb 3 1]]
} -result {15 0 14 18.538}

# ---- FILTER FIGURES ----

# h = 1 at n = 0: a flat response, 0 dB everywhere
test resp-flat {a single impulse is flat} -body {
    format %.6f [::mdlmeas::resp_db [concat 1.0 [lrepeat 300 0.0]] 1.0 12345.0]
} -result 0.000000

# h[n] = 0.5^n: |H(0)| = 2 (6.0206 dB); at fs/2, 1/1.5 (-3.5218 dB)
test resp-first-order {a first-order response at DC and at half the clock} -body {
    set h {}; for {set n 0} {$n < 300} {incr n} { lappend h [expr {0.5**$n}] }
    list [format %.4f [::mdlmeas::resp_db $h 1.0 0.0]] [format %.4f [::mdlmeas::resp_db $h 1.0 128000.0]]
} -result {6.0206 -3.5218}

# h[n] = 0.5^n falls all the way to fs/2, so the stopband's worst is at its edge, 4.2 kHz. h = 0.5, 0, 0.5
# (|H| = |cos w|) rises again to 1 at fs/2, so the worst is at the far end. Both orders.
proc first_order_db {f} { expr {-20*log10(hypot(1 - 0.5*cos(2*acos(-1)*$f/256e3), 0.5*sin(2*acos(-1)*$f/256e3)))} }
test stop-worst-first {the worst stopband point is the first of two candidates} -body {
    set h {}; for {set n 0} {$n < 300} {incr n} { lappend h [expr {0.5**$n}] }
    set r [::mdlmeas::impulse_figures $h 1.0]
    set want [expr {[first_order_db 1000] - [first_order_db 4200]}]
    list [near [dict get $r stop_min_db] $want 1e-6] [expr {round([dict get $r stop_min_hz])}]
} -result {1 4200}

test stop-worst-last {the worst stopband point is the last of two candidates} -body {
    set h [concat 0.5 0.0 0.5 [lrepeat 300 0.0]]
    set r [::mdlmeas::impulse_figures $h 1.0]
    set want [expr {20*log10(cos(2*acos(-1)*1000/256e3))}]
    list [near [dict get $r stop_min_db] $want 1e-6] [expr {round([dict get $r stop_min_hz])}]
} -result {1 128000}

# |H| = cos(w/2) over 0 to 3.2 kHz: ripple = -20 log10 cos(pi 3200/256000) = 0.00670 dB
test ripple-known {ripple of a two-tap average} -body {
    format %.5f [dict get [::mdlmeas::impulse_figures [concat 0.5 0.5 [lrepeat 300 0.0]] 1.0] ripple_db]
} -result 0.00670

test impulse-short {a short impulse response fails} -body {
    ::mdlmeas::impulse_figures {1 0 0} 1.0
} -returnCodes error -match glob -result "*256 needed*"

# OUT = 0.9 x the 1 kHz tone + 0.01 x the 4.2 kHz tone: gain -0.9151 dB, attenuation 39.0849 dB; the tones
# swapped give the attenuation's sign swapped
test tone-known {gain and attenuation from a two-tone record, both ways round} -body {
    set vin {}; set a {}; set b {}
    for {set n 0} {$n < 600} {incr n} {
        set s1 [expr {sin(2*acos(-1)*1000*$n/256e3)}]; set s2 [expr {sin(2*acos(-1)*4200*$n/256e3)}]
        lappend vin [expr {0.4*$s1 + 0.4*$s2}]
        lappend a [expr {0.36*$s1 + 0.004*$s2 + 0.01}]
        lappend b [expr {0.004*$s1 + 0.36*$s2}]
    }
    set ra [::mdlmeas::tone_figures $vin $a 512]
    set rb [::mdlmeas::tone_figures $vin $b 512]
    list [format %.4f [dict get $ra gain_1k_db]] [format %.4f [dict get $ra atten_4k2_db]] \
        [format %.4f [dict get $rb atten_4k2_db]]
} -result {-0.9151 39.0849 -39.0849}

test samples-garbled {a missing file, a short line or a skipped sample fails} -body {
    list [catch {::mdlmeas::read_samples [file join $work none.txt]}] \
        [catch {::mdlmeas::read_samples [write s1.txt "0 1.0"]}] \
        [catch {::mdlmeas::read_samples [write s2.txt "0 1 2\n2 1 2"]}] \
        [catch {::mdlmeas::read_samples [write s3.txt "0 1 x"]}] \
        [catch {::mdlmeas::read_samples [write s4.txt "# nothing"]}]
} -result {1 1 1 1 1}

cleanupTests
