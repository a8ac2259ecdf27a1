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
