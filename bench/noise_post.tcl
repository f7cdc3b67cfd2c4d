#!/usr/bin/env tclsh
# Amplifier noise from the noise totals

# The modulator's oversampling ratio, 128 kHz over 5 kHz
set osr 25.6

# Take the amplifier's instance in the deck, and the run folder from signoff or the second argument
if {[llength $argv] < 1} {
    puts stderr "noise_post: usage: noise_post.tcl INSTANCE ?FOLDER?"
    exit 1
}
set instance [string tolower [lindex $argv 0]]
if {[llength $argv] > 1} {
    set folder [lindex $argv 1]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set folder $env(SIGNOFF_DIR)
} else {
    puts stderr "noise_post: no run folder (SIGNOFF_DIR is not set)"
    exit 1
}
puts "noise_post: reading $folder for the devices of $instance"

proc fail {message} {
    puts stderr "noise_post: $message"
    exit 1
}

proc read_file {path} {
    if {![file exists $path]} {
        fail "$path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Check that the deck ran to its end without an error
set log [read_file [file join $folder run.log]]
if {[regexp -line {^.*Error.*$} $log line]} {
    fail "run.log holds an error: $line"
}
if {[string first "noise totals written" $log] < 0} {
    fail "run.log ends before the noise totals were written"
}

# Read an ASCII raw file of one point into a list of {name value}, duplicate names kept
proc read_totals {path} {
    set lines [split [read_file $path] "\n"]
    set count -1
    set points -1
    set names {}
    set values {}
    set section header
    foreach line $lines {
        switch $section {
            header {
                if {[regexp {^No\. Variables:\s*(\d+)} $line -> count]} continue
                if {[regexp {^No\. Points:\s*(\d+)} $line -> points]} continue
                if {[string match "Variables:*" $line]} { set section variables }
            }
            variables {
                if {[string match "Values:*" $line]} {
                    set section values
                } elseif {[regexp {^\s*(\d+)\s+(\S+)} $line -> index name]} {
                    if {$index != [llength $names]} {
                        fail "$path: variable $index out of order"
                    }
                    regexp {^v\((.*)\)$} $name -> name
                    lappend names [string tolower $name]
                }
            }
            values {
                set words [regexp -all -inline {\S+} $line]
                if {[llength $words] == 0} continue
                set value [lindex $words end]
                if {![string is double -strict $value] || [llength $words] > 2} {
                    fail "$path: bad value line \"$line\""
                }
                lappend values $value
            }
        }
    }
    if {$points != 1} {
        fail "$path: expected one point of totals, found [expr {$points < 0 ? "none" : $points}]"
    }
    if {$count <= 0 || [llength $names] != $count} {
        fail "$path: [llength $names] variables listed of $count"
    }
    if {[llength $values] != $count} {
        fail "$path: [llength $values] values of $count, the file is cut short"
    }
    set totals {}
    foreach name $names value $values {
        if {[string tolower $value] in {nan -nan inf -inf} || $value < 0} {
            fail "$path: $name = $value"
        }
        lappend totals [list $name $value]
    }
    return $totals
}

# Split the amplifier's device noise into white and flicker parts, in V^2. A device's
# total is the vector whose name, with an underscore and a source name added, names its
# sources. Only the sources are summed, because ngspice integrates the totals of the
# kit's OSDI devices wrongly (an input device's total reads 2.4 times the root sum of
# its sources, while the spectra agree). A model with two flicker sources of one name
# counts both.
proc amplifier_noise {path instance} {
    set prefix "onoise_total_"
    set pattern "^\[a-z\]\\.[string map {. \\.} $instance]\\."
    set all ""
    set vectors [dict create]
    foreach pair [read_totals $path] {
        lassign $pair name value
        if {$name eq "onoise_total"} {
            set all $value
        } elseif {[string match "${prefix}*" $name]} {
            dict lappend vectors [string range $name [string length $prefix] end] $value
        }
    }
    if {$all eq ""} {
        fail "$path: no onoise_total"
    }
    set devices 0
    set sources 0.0
    set white 0.0
    set flicker 0.0
    dict for {name values} $vectors {
        set owner [regsub {_[^_]*$} $name ""]
        set component [expr {$owner ne $name && [dict exists $vectors $owner]}]
        set inside [regexp $pattern $name]
        if {!$component} {
            incr devices $inside
            continue
        }
        set v2 0.0
        foreach value $values {
            set v2 [expr {$v2 + $value * $value}]
        }
        set sources [expr {$sources + $v2}]
        if {!$inside} continue
        if {[string range $name [string length $owner]+1 end] in {flicker 1overf}} {
            set flicker [expr {$flicker + $v2}]
        } else {
            set white [expr {$white + $v2}]
        }
    }
    if {$devices == 0 || $white + $flicker == 0.0} {
        fail "$path: no device noise under $instance"
    }

    # Check that every source of the circuit adds up to its total noise
    set total [expr {$all * $all}]
    if {abs($sources - $total) > 0.01 * $total} {
        fail "$path: the sources give [format %.4g $sources] V^2, the total is [format %.4g $total] V^2"
    }
    return [list $devices $white $flicker $total]
}

# Thermal: the capacitors hold the noise at the end of p2, so it is sampled and spread
# evenly up to fs/2, and 1/OSR of it falls in band. Flicker: it adds to the sampled input
# in each transfer, so it is taken from 4 Hz to 5 kHz.
lassign [amplifier_noise [file join $folder noise_wide.raw] $instance] devices white flicker_wide all
lassign [amplifier_noise [file join $folder noise_band.raw] $instance] band_devices white_band flicker
if {$band_devices != $devices} {
    fail "$devices devices over the wide sweep and $band_devices over the band"
}
puts "noise_post: $devices devices in $instance"

puts "thermal_uv = [format %.4g [expr {sqrt($white / $osr) * 1e6}]]"
puts "flicker_uv = [format %.4g [expr {sqrt($flicker) * 1e6}]]"
puts "ota_share = [format %.4g [expr {$white / $all}]]"
puts "ota_devices = $devices"
