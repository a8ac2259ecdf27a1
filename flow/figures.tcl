# Figures of a finished flow run: the worst slacks over the slow and fast corners, and the detailed router's
# DRC count. Any missing file, unparsed line or disagreement exits non-zero before a figure is printed.
#   tclsh flow/figures.tcl 6_finish_corners.rpt 6_report.json 5_2_route.json

set corners {slow fast}

proc fail {message} {
    puts stderr "flow figures: $message"
    exit 1
}

proc slurp {path} {
    if {![file isfile $path]} { fail "missing $path" }
    set fh [open $path]
    set text [read $fh]
    close $fh
    return $text
}

# ---- worst slack of each section: {max slow} -> slack ----
proc read_corners {path} {
    set worst [dict create]
    set section ""
    set number 0
    foreach line [split [slurp $path] \n] {
        incr number
        set line [string trimright $line]
        if {[regexp {^finish report_checks -path_delay (max|min) -scenes (\S+)$} $line -> delay corner]} {
            set section [list $delay $corner]
            if {[dict exists $worst $section]} { fail "$path:$number: $section reported twice" }
            dict set worst $section ""
        } elseif {$line eq "" || [regexp {^(=+|-+|Group\s+Slack)$} $line]} {
            continue
        } elseif {$section ne "" && [regexp {^\S.*?\s+(-?[0-9]+(?:\.[0-9]+)?)$} $line -> slack]} {
            set old [dict get $worst $section]
            if {$old eq "" || $slack < $old} { dict set worst $section $slack }
        } else {
            fail "$path:$number: unparsed line '$line'"
        }
    }
    return $worst
}

proc worst_over {worst delay path} {
    set result ""
    foreach corner $::corners {
        if {![dict exists $worst [list $delay $corner]] || [dict get $worst [list $delay $corner]] eq ""} {
            fail "$path: no $delay slack at corner $corner"
        }
        set slack [dict get $worst [list $delay $corner]]
        if {$result eq "" || $slack < $result} { set result $slack }
    }
    return $result
}

# a number from the flow's flat metrics JSON
proc metric {path key} {
    set text [slurp $path]
    set pattern "\"[string map {: \\:} $key]\"\\s*:\\s*(\[^,\}\\s\]+)"
    set found [regexp -all -inline $pattern $text]
    if {[llength $found] != 2} { fail "$path: expected $key once" }
    set value [lindex $found 1]
    if {![string is double -strict $value]} { fail "$path: $key is '$value'" }
    return $value
}

# ---- main ----
if {$argc != 3} { fail "usage: tclsh flow/figures.tcl CORNER_REPORT FINISH_METRICS ROUTE_METRICS" }
lassign $argv corner_report finish_metrics route_metrics

set worst [read_corners $corner_report]
set setup [worst_over $worst max $corner_report]
set hold [worst_over $worst min $corner_report]

# The corner report and the flow's own worst slacks come from one session and must agree.
foreach {name slack key} [list setup $setup finish__timing__setup__ws hold $hold finish__timing__hold__ws] {
    set all_corners [metric $finish_metrics $key]
    if {abs($slack - $all_corners) > 0.01 + 1e-5 * abs($slack)} {
        fail "$name slack $slack ns at the worst corner against $all_corners ns in $finish_metrics"
    }
}

set drc [metric $route_metrics detailedroute__route__drc_errors]
if {![string is digit -strict $drc]} { fail "$route_metrics: DRC count '$drc'" }

puts "setup_slack_ns = $setup"
puts "hold_slack_ns = $hold"
puts "drc_violations = $drc"
