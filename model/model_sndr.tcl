#!/usr/bin/env tclsh
# Model SNDR and DWA gain at one corner

source [file join [file dirname [info script]] blocks.tcl]

set directory [blocks::environment SIGNOFF_DIR]
set parameters [file join $directory parameters.txt]
blocks::parameters $parameters
set parameters_cpu [blocks::parameters_cpu]
set program [blocks::compile]

# Record a -6 dBFS, 500 Hz sine with DWA on and off, on three noise seeds
# Both modes see the same unit errors and noise sequence, so their DAC errors compare directly.
set with_dwa {}
set fixed {}
foreach seed {1 2 3} {
    foreach mode {1 0} {
        set record [file join $directory record_dwa${mode}_seed$seed.txt]
        blocks::model $program $parameters $record [list +amplitude=0.2 +tone=500 +samples=32768 +seed=$seed +dwa=$mode]
        if {$mode} {
            lappend with_dwa $record
        } else {
            lappend fixed $record
        }
    }
}

# Measure the worst seed
set measure [file join $blocks::root model sndr.py]
if {[catch {exec python3 $measure sndr {*}$with_dwa 2>@ stdout} sndr]} {
    blocks::fail "SNDR measurement: $sndr"
}
if {[catch {exec python3 $measure dwa-gain --dwa {*}$with_dwa --fixed {*}$fixed 2>@ stdout} gain]} {
    blocks::fail "DWA gain measurement: $gain"
}
puts $sndr
puts $gain
puts [format "parameters_cpu_s = %.1f" $parameters_cpu]
