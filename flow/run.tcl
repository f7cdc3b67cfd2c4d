#!/usr/bin/env tclsh
# DWA logic through the stock OpenROAD flow

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build flow]
set platform ihp-sg13g2

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Check the flow's installation
if {![info exists env(FLOW_HOME)] || ![file isdirectory $env(FLOW_HOME)]} {
    fail "FLOW_HOME does not name the OpenROAD-flow-scripts folder"
}
if {![file isdirectory [file join $env(FLOW_HOME) platforms $platform]]} {
    fail "the $platform platform is missing under $env(FLOW_HOME)"
}

# Start from an empty work folder
file delete -force $work
file mkdir $work
set log [file join $work flow.log]

# Run the flow on two threads, with ABC's scratch files in /tmp
set env(TMPDIR) /tmp
set make [list make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
    WORK_HOME=$work FLOW_VARIANT=base NUM_CORES=2 finish]
puts "flow: running the flow on rtl/dwa.sv, log in build/flow/flow.log"
if {[catch {exec {*}$make > $log 2>@1}]} {
    puts stderr [join [lrange [split [read_text $log] "\n"] end-30 end] "\n"]
    fail "the flow stopped"
}
set results [file join $work results $platform dwa base]
set reports [file join $work reports $platform dwa base]
foreach name {6_final.odb 6_final.spef} {
    if {![file exists [file join $results $name]]} {
        fail "the flow made no $name"
    }
}
puts "flow: routed and extracted"

# Count what detailed routing left
set route_log [file join $work logs $platform dwa base 5_2_route.log]
if {![file exists $route_log]} {
    fail "the detailed routing log is missing"
}
set counts [regexp -all -inline {Number of violations = (\d+)} [read_text $route_log]]
if {[llength $counts] == 0} {
    fail "the detailed routing log gives no violation count"
}
set violations [lindex $counts end]
puts "flow: detailed routing ends with $violations violations"

# Time both corners on the routed design
set env(FLOW_RESULTS) $results
set env(FLOW_SDC) [file join $root flow dwa.sdc]
set sta_log [file join $work sta.log]
puts "flow: timing the slow and fast corners, paths in build/flow/sta.log"
if {[catch {exec openroad -no_init -no_splash -threads 2 -exit [file join $root flow sta.tcl] \
        > $sta_log 2>@1}]} {
    puts stderr [join [lrange [split [read_text $sta_log] "\n"] end-30 end] "\n"]
    fail "the timing run stopped"
}
set sta_text [read_text $sta_log]
if {[regexp {Warning: There (is|are) \d+ unconstrained endpoints?} $sta_text line]} {
    fail "unconstrained endpoints in the timing run ($line)"
}

# Take the worst of both corners
set worst_setup ""
set worst_hold ""
foreach corner {slow fast} {
    if {![regexp "sta_slack $corner (\\S+) (\\S+)" $sta_text -> setup hold]} {
        fail "no slack for the $corner corner"
    }
    if {![string is double -strict $setup] || ![string is double -strict $hold]} {
        fail "unreadable slack for the $corner corner ($setup, $hold)"
    }
    set setup [format %.3f $setup]
    set hold [format %.3f $hold]
    puts "flow: $corner corner, setup slack $setup ns, hold slack $hold ns"
    if {$worst_setup eq "" || $setup < $worst_setup} {
        set worst_setup $setup
        set setup_corner $corner
    }
    if {$worst_hold eq "" || $hold < $worst_hold} {
        set worst_hold $hold
        set hold_corner $corner
    }
}
puts "flow: worst setup at the $setup_corner corner, worst hold at the $hold_corner corner"

puts "route_violations = $violations"
puts "setup_slack_ns = $worst_setup"
puts "hold_slack_ns = $worst_hold"
