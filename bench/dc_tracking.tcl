#!/usr/bin/env tclsh
# DC tracking of the whole modulator, with the loop model on the same record

source [file join [file dirname [info script]] .. model blocks.tcl]

set directory [blocks::environment SIGNOFF_DIR]
set vin [blocks::environment SIGNOFF_VIN]

# Run the 116-clock transistor record
blocks::spice_init
set deck [blocks::deck dc_tracking.spice record [list vin $vin]]
file rename -force $deck [file join $directory record.sp]
set deck [file join $directory record.sp]
set printed {
    mean_code err_lsb code_rms span_v power_uw dout_errors dout_clocks dwa_order_errors
    dwa_rail_errors latch_flips clocks_run points_per_clock
}
set circuit [blocks::run $deck $printed]

# Check the log and count the run's cost
puts "dc_tracking: reading the record's log"
if {[catch {exec tclsh [file join $blocks::root bench sdm_post.tcl] $directory record 2>@1} output]} {
    blocks::fail "sdm_post.tcl: $output"
}
set cost [dict create]
foreach line [split $output "\n"] {
    if {[regexp {^(\w+) = (\S+)$} $line -> key value] && [string is double -strict $value]} {
        dict set cost $key $value
    }
}
foreach key {cosim_desyncs mos_count iterations_per_clock cpu_seconds} {
    if {![dict exists $cost $key]} {
        blocks::fail "sdm_post.tcl printed no $key"
    }
}

# Run the block parameters of this corner, and the model on the same input and clocks
# The model runs without noise, because ngspice's devices are silent in transient.
set parameters [file join $directory parameters.txt]
blocks::parameters $parameters 0
set program [blocks::compile]
set record [file join $directory model_record.txt]
blocks::model $program $parameters $record [list +dc=$vin +reset=4 +settle=16 +samples=96 +seed=1]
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
if {$count != 96} {
    blocks::fail "the model record holds $count codes, expected 96"
}
set model_mean [expr {double($total) / $count}]

# Print the transistor figures, the cost and the model's difference
foreach key $printed {
    puts "$key = [dict get $circuit $key]"
}
dict for {key value} $cost {
    puts "$key = $value"
}
puts "model_mean_code = $model_mean"
puts "model_diff_lsb = [expr {$model_mean - [dict get $circuit mean_code]}]"
