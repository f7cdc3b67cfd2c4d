#!/usr/bin/env tclsh
# Build the first integrator layout

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file mkdir $out
set env(LAYOUT_OUT) .
set rc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]

# Draw ota, cmfb, sc1 and integ1 in Magic
puts "layout: drawing in Magic"
cd $out
foreach old [glob -nocomplain *.mag *.gds] { file delete $old }
set log [exec magic -dnull -noconsole -rcfile $rc [file join $root layout integ1.tcl] < /dev/null 2>@1]
foreach cell {ota cmfb sc1 integ1} {
    if {![file exists $cell.gds]} {
        puts stderr $log
        error "layout: Magic wrote no $cell.gds"
    }
    puts "layout: wrote build/layout/$cell.gds"
}

# Render integ1 for the documents when asked (tclsh layout/build.tcl png)
if {[lindex $argv 0] ne "png"} return
puts "layout: rendering doc/integ1_layout.png"
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set render {
import sys
import klayout.lay as lay

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(sys.argv[1], True)
view.max_hier()
colours = {(1, 0): 0x40a040, (5, 0): 0xd04040, (8, 0): 0x4060d0, (10, 0): 0xc0a000,
           (30, 0): 0x00a0a0, (50, 0): 0xa000a0, (67, 0): 0x808080, (36, 0): 0xe07000,
           (126, 0): 0x606060}
for layer in list(view.each_layer()):
    source = (layer.source_layer, layer.source_datatype)
    layer.visible = source in colours
    if layer.visible:
        layer.fill_color = layer.frame_color = colours[source]
        layer.dither_pattern = 5
view.zoom_fit()
view.save_image(sys.argv[2], 800, 800)
}
exec $python -c $render integ1.gds [file join $root doc integ1_layout.png] >@ stdout 2>@ stderr
puts "layout: wrote doc/integ1_layout.png"
