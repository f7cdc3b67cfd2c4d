#!/usr/bin/env tclsh
# Modulator run log and size

# Read one run folder: the deck's own folder from signoff, or the first argument, with the run's
# deck and log named by the second argument (default run.sp and run.log)
set run_name [expr {[llength $argv] > 1 ? [lindex $argv 1] : "run"}]
if {[llength $argv] > 0} {
    set folder [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set folder $env(SIGNOFF_DIR)
} else {
    puts stderr "sdm_post: no run folder (SIGNOFF_DIR is not set)"
    exit 1
}
puts "sdm_post: reading $folder"

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Fail the run when the logic library did not load, because ngspice then runs on with the
# logic's outputs stuck low and the deck's figures would describe a modulator with no DAC.
set log_path [file join $folder $run_name.log]
if {![file exists $log_path]} {
    puts stderr "sdm_post: $log_path is missing"
    exit 1
}
set log [read_file $log_path]
foreach message {"d_cosim failed to load" "Cannot open shared library" "no entry function in"} {
    if {[string first $message $log] >= 0} {
        puts stderr "sdm_post: the logic did not load (\"$message\" in $run_name.log)"
        exit 1
    }
}

# Count the co-simulation desyncs, in which inputs to the logic can be lost
set desyncs [regexp -all {XSPICE time is behind vtime} $log]

# Take the cost of the run from ngspice's accounting
# The deck prints clocks_run, and rusage prints the iterations and the analysis's CPU time, each
# a running total, so the last one counts.
set cost {}
foreach {name pattern} {
    clocks {clocks_run\s*=\s*(\S+)}
    iterations {Transient iterations\s*=\s*(\S+)}
    seconds {Total analysis time \(seconds\)\s*=\s*(\S+)}
} {
    set matches [regexp -all -inline -line $pattern $log]
    set value [lindex $matches end]
    if {[llength $matches] == 0 || ![string is double -strict $value]} {
        puts stderr "sdm_post: $run_name.log holds no [string map {clocks clocks_run iterations {Transient iterations} seconds {Total analysis time}} $name]"
        exit 1
    }
    dict set cost $name $value
}
if {[dict get $cost clocks] <= 0} {
    puts stderr "sdm_post: the run covers no clock"
    exit 1
}

# Count MOS as simulated, walking the hierarchy from the deck's top level
set deck_path [file join $folder $run_name.sp]
if {![file exists $deck_path]} {
    puts stderr "sdm_post: $deck_path is missing"
    exit 1
}

proc deck_lines {path} {
    set lines {}
    set folder [file dirname $path]
    foreach line [split [read_file $path] "\n"] {
        # Join continuation lines
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
            continue
        }
        # Follow includes, but not the kit's model libraries
        if {[regexp -nocase {^\.include\s+"?([^"\s]+)"?} $line -> name]} {
            if {[file pathtype $name] ne "absolute"} {
                set name [file join $folder $name]
            }
            if {![string match "*/libs.tech/*" $name]} {
                lappend lines {*}[deck_lines $name]
            }
            continue
        }
        lappend lines $line
    }
    return $lines
}

set current ""
set top {}
foreach line [deck_lines $deck_path] {
    set words [regexp -all -inline {\S+} [string tolower $line]]
    if {[llength $words] == 0} {
        continue
    }
    set first [lindex $words 0]
    if {$first eq ".subckt"} {
        set current [lindex $words 1]
        set body($current) {}
        continue
    }
    if {$first eq ".ends"} {
        set current ""
        continue
    }
    if {[string index $first 0] ne "x"} {
        continue
    }

    # Take the cell as the last word before the first parameter
    set cell ""
    foreach word [lrange $words 1 end] {
        if {[string first "=" $word] >= 0} {
            break
        }
        set cell $word
    }
    if {$current eq ""} {
        lappend top $cell
    } else {
        lappend body($current) $cell
    }
}

proc mos_in {cell} {
    global body memo
    if {[regexp {^sg13_(lv|hv)_(nmos|pmos)$} $cell]} {
        return 1
    }
    if {![info exists body($cell)]} {
        return 0
    }
    if {[info exists memo($cell)]} {
        return $memo($cell)
    }
    set count 0
    foreach child $body($cell) {
        incr count [mos_in $child]
    }
    set memo($cell) $count
    return $count
}

set mos 0
foreach cell $top {
    incr mos [mos_in $cell]
}
if {$mos == 0} {
    puts stderr "sdm_post: found no MOS in $deck_path"
    exit 1
}

puts "cosim_desyncs = $desyncs"
puts "mos_count = $mos"
puts "iterations_per_clock = [expr {[dict get $cost iterations] / [dict get $cost clocks]}]"
puts "cpu_seconds = [dict get $cost seconds]"
