# meas/noise.tcl -- the output noise estimate of the whole filter (hand-written).
#
#   tclsh meas/noise.tcl --ktc UV --ota "K TOTAL_V INBAND_V G_WHITE G_PEAK" [--ota ...]
#
# An estimate, not a simulation of the clocked circuit (ngspice has no periodic noise analysis):
#   out^2 = ktc^2 + sum over the OTAs k of ( (G_WHITE_k * TOTAL_k)^2 + (G_PEAK_k * INBAND_k)^2 )
# TOTAL_k: the rms output noise of OTA k in its integrating-phase load over the whole band (.noise), which the
# sampling folds into 0..fclk/2 and the ladder then shapes (G_WHITE_k, V/V); INBAND_k: the part of it from 20 Hz
# to 3.2 kHz (its 1/f noise, already in band), times the largest in-band gain (G_PEAK_k). The gains come from
# design/capgen.tcl (noise_gains). ktc: the folded kT/C of the switched capacitors (uV rms).
# Prints out_uvrms, ota_uvrms and ktc_uvrms. Any missing or garbled value is an error.

source [file join [file dirname [file normalize [info script]]] lib.tcl]

proc noise_main {argv} {
    set o [::meas::options $argv {--ktc required} {--ota}]
    if {[llength [dict get $o args]]} { error "usage: noise.tcl --ktc UV --ota \"K TOTAL INBAND GW GP\" ..." }
    set ktc [::meas::num [dict get $o --ktc] --ktc]
    if {$ktc < 0} { error "--ktc is negative" }
    set otas [dict get $o --ota]
    if {[llength $otas] == 0} { error "no --ota given" }
    set s 0.0
    set seen {}
    foreach spec $otas {
        if {[llength $spec] != 5} { error "--ota takes five numbers: '$spec'" }
        lassign $spec k tot inb gw gp
        foreach {v w} [list $tot TOTAL $inb INBAND $gw G_WHITE $gp G_PEAK] {
            set x [::meas::num $v "--ota $w"]
            if {$x < 0} { error "--ota $w is negative" }
        }
        if {$inb > $tot} { error "--ota $k: in-band noise exceeds the total" }
        if {$k in $seen} { error "--ota $k given twice" }
        lappend seen $k
        set s [expr {$s + pow($gw*$tot, 2) + pow($gp*$inb, 2)}]
    }
    set ota [expr {sqrt($s)*1e6}]
    list [::meas::figure out_uvrms [expr {sqrt($ota*$ota + $ktc*$ktc)}]] \
         [::meas::figure ota_uvrms $ota] [::meas::figure ktc_uvrms $ktc]
}

::meas::run noise.tcl noise_main $argv
