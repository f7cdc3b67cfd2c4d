#!/usr/bin/env tclsh
# Build the DWA library for d_cosim

set root [file normalize [file join [file dirname [info script]] ..]]
set build [file join $root build]
set name dwa_cosim

# Clear the previous build
file mkdir $build
cd $build
file delete -force ${name}_obj_dir ${name}.so ${name}.v inputs.h outputs.h inouts.h

# Link the wrapper under a .v name, because vlnggen names the library after the first .v file
file link -symbolic ${name}.v [file join $root rtl ${name}.sv]

# Verilate and link the shared library
puts "build_cosim: verilating $name"
if {[catch {exec ngspice vlnggen ${name}.v [file join $root rtl dwa.sv] >@ stdout 2>@ stderr} message]} {
    puts stderr "build_cosim: ngspice vlnggen failed: $message"
    exit 1
}

# Check the result
if {![file exists ${name}.so]} {
    puts stderr "build_cosim: ${name}.so was not made"
    exit 1
}
puts "build_cosim: wrote [file join $build ${name}.so]"
