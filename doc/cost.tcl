#!/usr/bin/env tclsh
# Bench cost table

# Read a sign-off run folder (default build/signoff/orcavel)
set folder [expr {[llength $argv] > 0 ? [lindex $argv 0] : "build/signoff/orcavel"}]
set spec [file join $folder spec]
if {![file isdirectory $spec]} {
    puts stderr "cost: $spec is not a sign-off run folder"
    exit 1
}
puts stderr "cost: reading $spec"

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Add up each run's analysis CPU from every ngspice log in its folder
# Each deck ends with rusage, whose total covers every analysis of its run. A command bench keeps
# one log a simulation beside its own command.log.
set total 0.0
set rows {}
foreach bench_folder [lsort [glob -nocomplain -type d [file join $spec *]]] {
    set bench [file tail $bench_folder]
    set runs 0
    set sum 0.0
    set worst 0.0
    set unread 0
    foreach run_folder [glob -nocomplain -type d [file join $bench_folder *]] {
        set seconds 0.0
        set found 0
        foreach log [glob -nocomplain [file join $run_folder *.log]] {
            if {[file tail $log] eq "command.log"} {
                continue
            }
            set values [regexp -all -inline -line {^Total analysis time \(seconds\) = (\S+)} [read_file $log]]
            if {[llength $values] > 0} {
                set seconds [expr {$seconds + [lindex $values end]}]
                set found 1
            }
        }
        incr runs
        if {!$found} {
            incr unread
            continue
        }
        set sum [expr {$sum + $seconds}]
        set worst [expr {max($worst, $seconds)}]
    }
    if {$runs == 0} {
        continue
    }
    set total [expr {$total + $sum}]
    lappend rows [list $bench $runs $sum $worst $unread]
}

# Print a Markdown table
puts "| bench | runs | CPU per run, mean (s) | CPU per run, worst (s) | CPU, all runs (s) |"
puts "|---|---|---|---|---|"
foreach row $rows {
    lassign $row bench runs sum worst unread
    set read [expr {$runs - $unread}]
    set mean [expr {$read > 0 ? $sum / $read : 0}]
    set note [expr {$unread > 0 ? " ($unread runs printed no CPU)" : ""}]
    puts [format "| %s | %d%s | %.0f | %.0f | %.0f |" $bench $runs $note $mean $worst $sum]
}
puts [format "| all benches | | | | %.0f |" $total]
