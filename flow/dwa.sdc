# DWA logic constraints

current_design dwa

# Modulator clock, 256 kHz
set period 3906.25
set half [expr {$period / 2.0}]

# Capture and register phases
# p2 is taken to rise at 0. p2d follows it by the clock generator's lag, 0.2 ns at the least.
set lag 0.2
create_clock -name p2 -period $period -waveform [list 0 $half] [get_ports p2]
create_clock -name p2d -period $period -waveform [list $lag [expr {$half + $lag}]] [get_ports p2d]

# Give both phases the edges of the clock generator's drivers, which stay under 0.5 ns
set_input_transition 0.5 [get_ports {p2 p2d}]

# Derate every cell and net by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads of the modulator
# Each selp and seln line drives one NAND2 input of the DAC drivers, and DOUT the benches' 10 fF.
set_driving_cell -lib_cell sg13g2_nand2_1 [get_ports {thp[*]}]
set_driving_cell -lib_cell sg13g2_inv_1 [get_ports {thn[*]}]
set_driving_cell -lib_cell sg13g2_inv_2 [get_ports rst]
set_driving_cell -lib_cell sg13g2_buf_1 [get_ports dwa_en]
set_load 0.005 [get_ports {selp[*] seln[*]}]
set_load 0.010 [get_ports {dout[*]}]

# Comparator decisions
# The comparators commit before p2 rises, with no margin promised beyond that, so thp and thn
# are taken to arrive right at the p2 edge. Their set-reset stages hold them until the next
# fall of p1, at least half a clock after the capture.
set thermometer [get_ports {thp[*] thn[*]}]
set_input_delay -clock p2 -max $period $thermometer
set_input_delay -clock p2 -min $half $thermometer

# Reset and mode pins
# RST and DWA_EN change in the middle of p1, a quarter clock after the fall of p2d, as the
# modulator benches drive them. The pointer registers have no reset synchronizer, so recovery
# and removal hold only for that timing.
set quarter [expr {$period / 4.0}]
set_input_delay -clock p2d -clock_fall $quarter [get_ports {rst dwa_en}]

# Unit selection
# The co-simulation gives the logic 2 ns from an input edge to its outputs, so selp and seln
# must settle within 2 ns of the rise of p2 at the pin. Paths from the pointer, which moves on
# the fall of p2d, only need to settle before the next rise of p2.
set selection [get_ports {selp[*] seln[*]}]
set_output_delay -clock p2 -max 0 $selection
set_output_delay -clock p2 -min 0 $selection
set_max_delay 2.0 -from [get_clocks p2] -to $selection

# Output code
# DOUT gets the same 2 ns from the fall of p2d that the co-simulation gives it.
set code [get_ports {dout[*]}]
set_output_delay -clock p2d -clock_fall -max 0 $code
set_output_delay -clock p2d -clock_fall -min 0 $code
set_max_delay 2.0 -from [get_clocks p2d] -to $code
