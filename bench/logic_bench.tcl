#!/usr/bin/env tclsh
# DWA logic testbench and reset test in Icarus

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build logic_bench]
set design [file join $root rtl dwa.sv]

# Start from an empty work folder
file delete -force $work
file mkdir $work

# Compile one bench with the logic and run it; return its figure, or nothing if it did not finish
proc run_bench {top figure} {
    global root work design
    set source [file join $root bench $top.sv]
    set image [file join $work $top.vvp]

    # Compile without timescale warnings, because the logic has no delays of its own
    puts "logic_bench: compiling $top"
    if {[catch {exec iverilog -g2012 -Wall -Wno-timescale -s $top -o $image $source $design 2>@1} message]} {
        puts stderr $message
        puts stderr "logic_bench: $top did not compile"
        return ""
    }
    if {$message ne ""} {
        puts $message
    }

    puts "logic_bench: running $top"
    if {[catch {exec vvp -n $image 2>@1} output]} {
        puts stderr $output
        puts stderr "logic_bench: $top stopped"
        return ""
    }

    # Pass the bench's progress on and keep its one figure line
    set values {}
    foreach line [split $output "\n"] {
        if {[regexp "^$figure = (\\d+)\$" $line -> value]} {
            lappend values $value
        } elseif {$line ne ""} {
            puts $line
        }
    }
    if {[llength $values] != 1} {
        puts stderr "logic_bench: $top printed [llength $values] lines of $figure"
        return ""
    }
    return [lindex $values 0]
}

# Run both, so that one that can't run does not hide the other
set status 0
set failures [run_bench logic_bench failures]
set unknown [run_bench logic_reset unknown_outputs]
if {$failures ne ""} {
    puts "failures = $failures"
} else {
    set status 1
}
if {$unknown ne ""} {
    puts "unknown_outputs = $unknown"
} else {
    set status 1
}
exit $status
