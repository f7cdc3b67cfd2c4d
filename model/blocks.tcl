# Block runs for the loop model

namespace eval blocks {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable leaves {ota cmfb sc1 sc2 dac_driver comparator ladder clockgen bias}
    variable units 7
    variable boltzmann 1.380649e-23
    variable cpu [dict create]
}

proc blocks::fail {message} {
    puts stderr "model: error: $message"
    exit 1
}

proc blocks::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set; run this under signoff"
    }
    return $::env($name)
}

# Turn a bench deck into one that takes signoff's models and cells
# Leaf cells come from the netlist, parents from spice/, and the corner's supply is set last,
# because the last .param wins. Each pair of edits replaces one whole line, and a line that is
# not found fails the run, so that a changed bench never runs unedited.
proc blocks::deck {bench name {parameters {}} {edits {}}} {
    variable root
    variable leaves
    set handle [open [file join $root bench $bench]]
    set lines [split [read $handle] "\n"]
    close $handle

    foreach {from to} $edits {
        set index [lsearch -exact $lines $from]
        if {$index < 0} {
            fail "$bench has no line \"$from\""
        }
        lset lines $index $to
    }

    set output [list [lindex $lines 0] ".include [environment SIGNOFF_HEADER]" ".include [environment SIGNOFF_NETLIST]"]
    foreach line [lrange $lines 1 end] {
        set line [string map [list {$ROOT} $root] $line]
        if {[regexp {^\.lib\s} $line]} {
            continue
        }

        # The netlist holds only the standard cells of the listed cells, and parents use more
        if {[regexp {^\.include\s+sg13g2_stdcell\.spice} $line]} {
            set line ".include [file join [environment PDK_ROOT] ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]"
        }
        if {[regexp {^\.include\s+\.\./spice/(\w+)\.spice} $line -> cell]} {
            if {$cell in $leaves} {
                continue
            }
            set line [parent $cell]
        } elseif {[regexp {^\s*\.include\s+(\S+)$} $line -> file] && [file pathtype $file] eq "relative"} {
            set handle [open [file join $root bench $file]]
            set line [string map [list {$ROOT} $root] [read -nonewline $handle]]
            close $handle
        }
        if {[string trim $line] eq ".end"} {
            lappend output ".param vdd=[environment SIGNOFF_VDD]"
            foreach {key value} $parameters {
                lappend output ".param $key=$value"
            }
        }
        lappend output $line
    }

    set path [file join [environment SIGNOFF_DIR] $name.spice]
    set handle [open $path w]
    puts $handle [join $output "\n"]
    close $handle
    return $path
}

# Inline a parent cell and the parents it includes, as signoff does, so that $ROOT names the
# project and the leaf cells come from the netlist
proc blocks::parent {cell} {
    variable root
    variable leaves
    set handle [open [file join $root spice $cell.spice]]
    set lines [split [read -nonewline $handle] "\n"]
    close $handle
    set output {}
    foreach line $lines {
        if {[regexp {^\.include\s+(\w+)\.spice} $line -> child]} {
            if {$child ni $leaves} {
                lappend output [parent $child]
            }
            continue
        }
        lappend output [string map [list {$ROOT} $root] $line]
    }
    return [join $output "\n"]
}

# Load the kit's compiled models in every ngspice run of this folder
proc blocks::spice_init {} {
    set directory [environment SIGNOFF_DIR]
    set osdi [file join [environment PDK_ROOT] ihp-sg13g2 libs.tech ngspice osdi]
    set handle [open [file join $directory .spiceinit] w]
    puts $handle "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10"
    foreach model {mosvar psp103 psp103_nqs r3_cmc} {
        puts $handle "osdi [file join $osdi $model.osdi]"
    }
    close $handle
}

# CPU seconds of every finished child process of this one, from the kernel's own count
proc blocks::child_cpu {} {
    variable ticks
    if {![info exists ticks]} {
        if {[catch {exec getconf CLK_TCK} ticks] || ![string is integer -strict $ticks]} {
            set ticks 100
        }
    }
    set handle [open /proc/[pid]/stat]
    set text [read $handle]
    close $handle
    set fields [split [string trim [string range $text [expr {[string last ")" $text] + 2}] end]]]
    return [expr {([lindex $fields 13] + [lindex $fields 14]) / double($ticks)}]
}

# Run one deck and return the figures it prints
proc blocks::run {deck required} {
    variable cpu
    set directory [environment SIGNOFF_DIR]
    set log [file rootname $deck].log
    puts "model: running [file tail $deck]"
    set here [pwd]
    cd $directory
    set start [child_cpu]
    set status [catch {exec env SPICE_USERINIT_DIR=$directory ngspice -b $deck > $log 2>@1} message]
    set seconds [expr {[child_cpu] - $start}]
    dict set cpu [file rootname [file tail $deck]] $seconds
    puts [format "model: %s took %.1f CPU-seconds" [file tail $deck] $seconds]
    cd $here
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {$status} {
        fail "[file tail $deck]: ngspice failed, see [file tail $log]"
    }
    foreach pattern {{Timestep too small} {fatal error} {simulation\(s\) aborted}} {
        if {[regexp -nocase $pattern $text]} {
            fail "[file tail $deck]: $pattern, see [file tail $log]"
        }
    }
    set figures [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$} $line -> key value] && [string is double -strict $value]} {
            dict set figures $key $value
        }
    }
    foreach key $required {
        if {![dict exists $figures $key]} {
            fail "[file tail $deck]: no $key printed, see [file tail $log]"
        }
    }
    return $figures
}

# Capacitance of one cap_cmim at this corner: area and perimeter terms of the kit's model
proc blocks::cmim {length width} {
    variable area_density
    set temperature [environment SIGNOFF_TEMP]
    set delta [expr {$temperature - 27.0}]
    set capacitance [expr {$area_density * $length * $width + 2 * 40e-18 * ($length + $width)}]
    return [expr {$capacitance * (1 + 3.6e-6 * $delta + 2e-9 * $delta * $delta)}]
}

proc blocks::read_area_density {} {
    variable area_density
    set corner [environment SIGNOFF_CAP]
    set path [file join [environment PDK_ROOT] ihp-sg13g2 libs.tech ngspice models cornerCAP.lib]
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp "\\.LIB cap_$corner\\s+\\.param cap_carea\\s*=\\s*(\[0-9.eE+-\]+)" $text -> area_density]} {
        fail "no cap_carea for cap_$corner in $path"
    }
}

proc blocks::micron {value} {
    if {![regexp {^([0-9.eE+-]+)u$} $value -> number]} {
        fail "cap_cmim size $value is not in um"
    }
    return $number
}

# Units and integrating capacitors of one SC network, from the netlist
# A wiring coupling between a unit's bottom plate and its own top plate or summing node adds to
# that unit, and one to the other side's takes away from it: both move with the bottom plate in p2.
proc blocks::network {cell} {
    variable units
    set handle [open [environment SIGNOFF_NETLIST]]
    set text [read $handle]
    close $handle
    set body {}
    set inside 0
    foreach line [split $text "\n"] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s" $line]} {
            set inside 1
        } elseif {$inside && [regexp -nocase {^\.ends} $line]} {
            break
        } elseif {$inside} {
            lappend body $line
        }
    }
    if {!$inside} {
        fail "no subcircuit $cell in the netlist"
    }
    set unit [dict create]
    foreach side {p n} {
        dict set integ $side 0.0
        for {set i 0} {$i < $units} {incr i} {
            dict set unit $side$i 0.0
        }
    }
    set other [dict create p n n p]
    foreach line $body {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < 3} {
            continue
        }
        lassign $fields name first second
        if {[regexp -nocase {^x} $name] && [lsearch $fields cap_cmim] > 0} {
            set size [dict create]
            foreach field $fields {
                if {[regexp {^([lw])=(\S+)$} $field -> key value]} {
                    dict set size $key [micron $value]
                }
            }
            set capacitance [cmim [dict get $size l] [dict get $size w]]
            foreach {a b} [list $first $second $second $first] {
                if {[regexp {^top([pn])$} $a -> side] && [regexp "^bot$side\(\\d\)\$" $b -> i]} {
                    dict set unit $side$i [expr {[dict get $unit $side$i] + $capacitance}]
                    set area [expr {[dict get $size l] * [dict get $size w]}]
                }
                if {[regexp {^sum([pn])$} $a -> side] && $b eq "out$side"} {
                    dict set integ $side [expr {[dict get $integ $side] + $capacitance}]
                }
            }
        } elseif {[regexp -nocase {^c} $name]} {
            set capacitance [lindex $fields 3]
            foreach {a b} [list $first $second $second $first] {
                if {[regexp {^bot([pn])(\d)$} $a -> side i]} {
                    if {$b in [list top$side sum$side]} {
                        dict set unit $side$i [expr {[dict get $unit $side$i] + $capacitance}]
                    }
                    set cross [dict get $other $side]
                    if {$b in [list top$cross sum$cross]} {
                        dict set unit $side$i [expr {[dict get $unit $side$i] - $capacitance}]
                    }
                }
            }
        }
    }
    foreach key [dict keys $unit] {
        if {[dict get $unit $key] <= 0} {
            fail "$cell: unit $key has no capacitor"
        }
    }
    foreach side {p n} {
        if {[dict get $integ $side] <= 0} {
            fail "$cell: no integrating capacitor on side $side"
        }
    }
    return [list $unit [expr {([dict get $integ p] + [dict get $integ n]) / 2.0}] $area]
}

# Gaussian draw from Tcl's seeded generator
proc blocks::gaussian {} {
    set first [expr {max(rand(), 1e-300)}]
    set second [expr {rand()}]
    return [expr {sqrt(-2.0 * log($first)) * cos(2.0 * acos(-1) * $second)}]
}

# OTA thermal noise: the deck writes its noise totals, and the post script adds up the OTA's own
# devices from them and from the deck's log, which it reads as run.log
proc blocks::noise {} {
    variable root
    set directory [environment SIGNOFF_DIR]
    run [deck ota1_noise.spice ota1_noise] {}
    file copy -force [file join $directory ota1_noise.log] [file join $directory run.log]
    if {[catch {exec tclsh [file join $root bench noise_post.tcl] xa $directory 2>@1} output]} {
        fail "noise_post.tcl: $output"
    }
    if {![regexp -line {^thermal_uv = ([-+0-9.eE]+)$} $output -> thermal] || ![string is double -strict $thermal]} {
        fail "noise_post.tcl printed no thermal_uv"
    }
    puts "model: OTA thermal noise $thermal uV in band"
    return [dict create thermal_uv $thermal]
}

# Thresholds of the seven comparators without mismatch, from the offset bench with a shorter search
# Without mismatch they lie within 3 mV of ideal, so the search spans +-8 mV, and three decisions
# leave 2 mV, so each threshold is known to 1 mV. That is 1% of the 100 mV between thresholds, and
# the loop shapes it as it shapes quantization noise. A threshold beyond the range leaves the bench
# without figures, and the run fails.
proc blocks::thresholds {} {
    set edits {{let range = 0.032} {let range = 0.008} {let steps = 6} {let steps = 3}}
    return [run [deck quantizer_offset.spice thresholds {} $edits] {err1_mv err2_mv err3_mv err4_mv err5_mv err6_mv err7_mv}]
}

# Reference span at the pins: the ladder's current through 10 ohm a pin
proc blocks::reference {} {
    set directory [environment SIGNOFF_DIR]
    set path [file join $directory reference.spice]
    set handle [open $path w]
    puts $handle "* Reference at the pins
.include [environment SIGNOFF_HEADER]
.include [environment SIGNOFF_NETLIST]
VRP vrefp_source 0 0.8
VRN vrefn_source 0 0.4
RRP vrefp_source vrefp 10
RRN vrefn_source vrefn 10
XLAD vrefp vrefn t1 t2 t3 t4 t5 t6 t7 0 ladder
.param vdd=[environment SIGNOFF_VDD]
.control
op
let vrefp_pin = v(vrefp)
let vrefn_pin = v(vrefn)
echo \"vrefp_pin = \$&vrefp_pin\"
echo \"vrefn_pin = \$&vrefn_pin\"
.endc
.end"
    close $handle
    return [run $path {vrefp_pin vrefn_pin}]
}

# Measure every parameter of the loop at this corner and write the parameter file
proc blocks::parameters {path {with_noise 1}} {
    variable units
    variable boltzmann
    variable cpu
    set cpu [dict create]
    spice_init
    read_area_density

    # Run the blocks
    set ota1 [run [deck ota1_ac.spice ota1_gain] {gain_db}]
    set ota2 [run [deck ota2_ac.spice ota2_gain] {gain_db}]
    set settle [run [deck int1_settle.spice int1_settle] {settle_error}]
    set quantizer [thresholds]
    set reference [reference]

    # Read both networks, and draw each unit's mismatch with a fixed seed
    # The kit's cap_cmim mismatch is sigma(dC/C) = 1% / sqrt(W L / um^2)
    lassign [network sc1] unit1 integ1 area1
    lassign [network sc2] unit2 integ2 area2
    set seed [expr {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne "" ? $::env(SIGNOFF_SEED) : 1}]
    expr {srand($seed)}
    foreach unit_name {unit1 unit2} area [list $area1 $area2] {
        set sigma [expr {0.01 / sqrt($area)}]
        foreach key [lsort [dict keys [set $unit_name]]] {
            dict set $unit_name $key [expr {[dict get [set $unit_name] $key] * (1.0 + $sigma * [gaussian])}]
        }
    }

    # Thermal noise a sample, referred to the input: the OTA's in-band estimate from .noise and
    # kT/C of both sampling phases, spread evenly up to half the clock
    set noise_sigma 0.0
    if {$with_noise} {
        set noise [noise]
        if {[dict get $noise thermal_uv] <= 0} {
            fail "ota1_noise.spice printed no thermal noise"
        }
        set kelvin [expr {[environment SIGNOFF_TEMP] + 273.15}]
        set side 0.0
        foreach key [dict keys $unit1] {
            set side [expr {$side + [dict get $unit1 $key] / 2.0}]
        }
        set oversampling [expr {256e3 / (2 * 5e3)}]
        set inband [expr {pow([dict get $noise thermal_uv] * 1e-6, 2) + 4 * $boltzmann * $kelvin / $side / $oversampling}]
        set noise_sigma [expr {sqrt($inband * $oversampling)}]
    }

    # Write the file that the model reads
    set vdd [environment SIGNOFF_VDD]
    set values [dict create \
        gain_1 [expr {pow(10, [dict get $ota1 gain_db] / 20.0)}] \
        gain_2 [expr {pow(10, [dict get $ota2 gain_db] / 20.0)}] \
        settle_error_1 [dict get $settle settle_error] \
        integ_1 $integ1 integ_2 $integ2 \
        vrefp [dict get $reference vrefp_pin] vrefn [dict get $reference vrefn_pin] \
        input_cm_1 0.6 input_cm_2 [expr {$vdd / 2.0}] \
        noise_sigma $noise_sigma]
    for {set j 0} {$j < $units} {incr j} {
        set error [dict get $quantizer err[expr {$j + 1}]_mv]
        dict set values threshold_$j [expr {0.1 * ($j - 3) + $error * 1e-3}]
    }
    foreach {stage unit} [list 1 $unit1 2 $unit2] {
        foreach side {p n} {
            for {set i 0} {$i < $units} {incr i} {
                dict set values unit_$side${stage}_$i [dict get $unit $side$i]
            }
        }
    }
    set handle [open $path w]
    dict for {key value} $values {
        puts $handle [format "%s %.9e" $key $value]
    }
    close $handle
    puts "model: wrote [file tail $path]"
    puts [format "model: parameter set took %.1f CPU-seconds" [parameters_cpu]]
    return $values
}

# CPU seconds of the block runs of the last parameter set
proc blocks::parameters_cpu {} {
    variable cpu
    set total 0.0
    dict for {name seconds} $cpu {
        set total [expr {$total + $seconds}]
    }
    return $total
}

# Compile the model with the logic it shares with the circuit
proc blocks::compile {} {
    variable root
    set output [file join [environment SIGNOFF_DIR] loop_model.vvp]
    if {[catch {exec iverilog -g2012 -o $output [file join $root rtl loop_model.sv] [file join $root rtl dwa.sv] 2>@1} message]} {
        fail "iverilog: $message"
    }
    return $output
}

# Run the model once and return its record
proc blocks::model {program parameters record arguments} {
    puts "model: loop model, $arguments"
    set command [list vvp -n $program +parameters=$parameters +record=$record {*}$arguments]
    if {[catch {exec {*}$command 2>@1} message]} {
        fail "loop model: $message"
    }
    if {![regexp {loop_model: wrote} $message]} {
        fail "loop model did not finish: $message"
    }
    return $record
}

# Mean code of a model record, which must hold exactly the expected number of codes
proc blocks::mean_code {record expected} {
    set handle [open $record]
    set text [read $handle]
    close $handle
    set total 0
    set count 0
    foreach line [split $text "\n"] {
        if {[regexp {^(\d+)\s} $line -> code]} {
            incr total $code
            incr count
        }
    }
    if {$count != $expected} {
        fail "model record [file tail $record] holds $count codes, expected $expected"
    }
    return [expr {double($total) / $count}]
}

# Mean code of the model at one DC input over the clocks that the DC-tracking bench averages
# Four reset clocks and 16 settling clocks come first, then the 96 codes of clocks 20 to 115.
proc blocks::dc_mean_code {program parameters vin} {
    set record [file join [environment SIGNOFF_DIR] model_dc.txt]
    model $program $parameters $record [list +dc=$vin +reset=4 +settle=16 +samples=96 +seed=1 +dwa=1]
    return [mean_code $record 96]
}
