#!/usr/bin/env tclsh
# Block benches at the crossings of the ranges

set config bench/crossings.toml
set page doc/crossings.rst
set out build/crossings
set parallel 2
set benches {
    clockgen dac_driver comparator_decision quantizer_offset
    ota1_ac ota2_ac ota1_noise int1_settle switch_ron
}
set corners {
    ss_cold_bcs {ss 1.08 -40 bcs}
    ff_hot_wcs {ff 1.08 85 wcs}
    ff_cold_bcs {ff 1.32 -40 bcs}
}

# Queue one run per bench and corner
set queue {}
foreach bench $benches {
    foreach corner [dict keys $corners] {
        lappend queue [list $bench $corner]
    }
}
set total [llength $queue]
set running 0
set finished 0
set started [clock seconds]
file mkdir $out

# Start the next run, or record a missing deck without running it
proc start_next {} {
    global queue config out running result
    while {[llength $queue] > 0} {
        lassign [lindex $queue 0] bench corner
        set queue [lrange $queue 1 end]
        set key $bench,$corner
        if {![file exists bench/$bench.spice]} {
            set result($key) [list missing "no deck bench/$bench.spice" {} {} 0]
            puts "crossings: $bench at $corner is missing"
            report_done
            continue
        }
        set folder $out/$bench.$corner
        set command [list signoff sim $config $bench --corner $corner --samples 0 -j 1 --out $folder]
        set channel [open |[concat $command [list 2>@1]] r]
        fconfigure $channel -blocking 0 -buffering line
        set result($key) [list running {} {} {} [clock milliseconds]]
        set ::output($channel) {}
        fileevent $channel readable [list collect $channel $bench $corner $folder]
        incr running
        puts "crossings: started $bench at $corner"
        return
    }
}

# Keep the run's output and judge nothing here: signoff prints its own verdict on each row
proc collect {channel bench corner folder} {
    global running result
    while {[gets $channel line] >= 0} {
        lappend ::output($channel) $line
    }
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set code [catch {close $channel}]
    set lines $::output($channel)
    unset ::output($channel)
    set handle [open $folder.log w]
    puts $handle [join $lines \n]
    close $handle
    set seconds [expr {([clock milliseconds] - [lindex $result($bench,$corner) 4]) / 1000.0}]

    # Read signoff's summary and row lines
    set summary {}
    set rows {}
    foreach line $lines {
        if {[string match "$bench $corner: *" $line]} {
            set summary [string range $line [string length "$bench $corner: "] end]
        } elseif {[regexp {^row (\S+), ([^:]+): (.*)$} $line -> row status value]} {
            regsub " at $corner\$" $value {} value
            lappend rows [list $row $status $value]
        }
    }

    # Take the figures that the deck printed
    set figures {}
    foreach log [glob -nocomplain $folder/spec/$bench/*/run.log] {
        set handle [open $log r]
        foreach line [split [read $handle] \n] {
            if {[regexp {^([A-Za-z_]\w*) = (\S+)$} $line -> name value]} {
                if {[string is double -strict $value]} {
                    set value [format %.4g $value]
                }
                lappend figures "$name = $value"
            }
        }
        close $handle
    }

    # Call the run failed when signoff gives a fault in place of figures
    if {[regexp {^[A-Za-z_]\w*=} $summary]} {
        set outcome ran
        set reason {}
    } else {
        set outcome failed
        set reason [expr {$summary ne {} ? $summary : [lindex $lines end]}]
    }
    if {$outcome eq "ran" && [llength $figures] == 0} {
        set outcome failed
        set reason "the deck printed no figure"
    }
    if {$outcome eq "failed" && $reason eq {}} {
        set reason "signoff gave no summary, see $folder.log"
    }
    set result($bench,$corner) [list $outcome $reason $figures $rows $seconds]
    incr running -1
    puts [format "crossings: %s at %s %s in %.0f s" $bench $corner $outcome $seconds]
    report_done
    start_next
}

proc report_done {} {
    global finished total
    incr finished
    if {$finished == $total} {
        set ::all_done 1
    }
}

# Run two at a time until every run has finished
for {set slot 0} {$slot < $parallel} {incr slot} {
    start_next
}
if {$finished < $total} {
    vwait all_done
}
set elapsed [expr {[clock seconds] - $started}]
puts "crossings: $total runs in $elapsed s"

# Write the page
proc cell {text} {
    return [string map {\n " " | "\\|"} $text]
}

set date [clock format $started -format "%Y-%m-%d %H:%M UTC" -gmt 1]
set text {}
lappend text "Crossing runs" "=============" ""
lappend text "The corners of the sign-off move process, supply, temperature and passives together.\
The specification's ranges also allow them to cross, so each block's shortest bench is run once\
more, outside CI, at the three crossings below. In the first two the passives are at the extreme\
opposite to the transistors and the supply is low. The third is the fastest condition that the\
ranges allow (fast MOS and passives, high supply, cold), where the clock generator's delays are\
shortest. You can repeat these runs with\
``make crossings``, which takes about [expr {($elapsed + 59) / 60}] minutes on two cores."
lappend text ""
lappend text ".. list-table:: Crossing corners" "   :header-rows: 1" ""
lappend text "   * - Corner" "     - MOS" "     - Supply (V)" "     - Temperature (C)" "     - Resistors and capacitors"
foreach {corner condition} $corners {
    lassign $condition process vdd temp passives
    lappend text "   * - $corner" "     - $process" "     - $vdd" "     - $temp" "     - $passives"
}
lappend text ""
lappend text "Results" "-------" ""
lappend text "Every figure comes from the schematic, with the drawn ota, cmfb and sc1 extracted, and\
was printed by a run on $date (one sample, no mismatch). A run that failed or has no deck is listed with the reason."
lappend text ""
lappend text ".. list-table:: Figures at the crossings" "   :header-rows: 1" ""
lappend text "   * - Bench" "     - Corner" "     - Outcome" "     - Figures" "     - Time (s)"
foreach bench $benches {
    foreach corner [dict keys $corners] {
        lassign $result($bench,$corner) outcome reason figures rows seconds
        if {$outcome eq "ran"} {
            set shown [expr {[llength $figures] ? [join $figures ", "] : "none printed"}]
        } else {
            set shown [cell $reason]
        }
        lappend text "   * - $bench" "     - $corner" "     - $outcome" "     - [cell $shown]" \
            "     - [format %.0f $seconds]"
    }
}
lappend text ""
lappend text "Rows" "----" ""
lappend text "signoff judges the project's rows on each bench at the crossing as it does at the\
sign-off corners. Rows that draw mismatch samples (quantizer_offset) are not judged here, because\
every bench runs once, without mismatch. A row that missed here must be mended or listed among\
the open items."
lappend text ""
lappend text ".. list-table:: Rows at the crossings" "   :header-rows: 1" ""
lappend text "   * - Row" "     - Corner" "     - Verdict" "     - Value"
set judged 0
foreach bench $benches {
    foreach corner [dict keys $corners] {
        foreach row [lindex $result($bench,$corner) 3] {
            lassign $row name status value
            lappend text "   * - $name" "     - $corner" "     - [cell $status]" "     - [cell $value]"
            incr judged
        }
    }
}
if {$judged == 0} {
    lappend text "   * - none" "     - " "     - no row was judged" "     - "
}
lappend text ""

set handle [open $page w]
puts -nonewline $handle [join $text \n]
close $handle
puts "crossings: wrote $page"

# Fail when any run failed or had no deck
set bad 0
foreach key [array names result] {
    if {[lindex $result($key) 0] ne "ran"} {
        incr bad
    }
}
if {$bad} {
    puts "crossings: $bad of $total runs failed or are missing"
    exit 1
}
