#!/usr/bin/env tclsh
# Model against transistors on the mean code at one DC input

source [file join [file dirname [info script]] blocks.tcl]

set directory [blocks::environment SIGNOFF_DIR]
set vin [blocks::environment SIGNOFF_VIN]
set parameters [file join $directory parameters.txt]

# Take the noise out, as ngspice's devices are silent in transient
blocks::parameters $parameters 0
set program [blocks::compile]

# Run the model on the transistor record's clocks: reset, 16 settling and 32 measured
set record [file join $directory record_dc.txt]
blocks::model $program $parameters $record [list +dc=$vin +reset=4 +settle=16 +samples=32 +seed=1]
set handle [open $record]
set total 0
set count 0
foreach line [split [read $handle] "\n"] {
    if {[regexp {^(\d+)\s} $line -> code]} {
        incr total $code
        incr count
    }
}
close $handle
if {$count != 32} {
    blocks::fail "model record holds $count codes, expected 32"
}
set model_mean [expr {double($total) / $count}]

# Run the transistors on the same record
set figures [blocks::run [blocks::deck agreement.spice agreement [list vin $vin]] {mean_code dout_errors}]
if {[dict get $figures dout_errors] != 0} {
    blocks::fail "the transistor run has DOUT errors"
}
set log [file join $directory agreement.log]
set handle [open $log]
set text [read $handle]
close $handle
if {[regexp {XSPICE time is behind vtime|d_cosim failed to load|Cannot open shared library} $text]} {
    blocks::fail "the transistor run lost logic events, see agreement.log"
}
set circuit_mean [dict get $figures mean_code]

puts "model_mean_code = $model_mean"
puts "circuit_mean_code = $circuit_mean"
puts "diff_lsb = [expr {$model_mean - $circuit_mean}]"
