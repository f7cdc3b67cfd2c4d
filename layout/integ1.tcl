# First integrator layout

# Coordinates are Magic's internal units of 5 nm
units internal
snap internal
drc off
set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "."}]

proc u {microns} { return [expr {int(round($microns * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# Square via tile of 0.2 um, inside 0.3 um wires
proc via {type x y {half 20}} { rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] }

proc pad {layer x y {half 40}} { rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] }

# Half the width of every signal wire, and the track pitch
set half [u 0.15]
set pitch [u 0.8]

# Generated devices: make each size once and read its geometry back
proc mag_rects {file} {
    set rects [dict create]
    set layer ""
    set channel [open $file]
    foreach line [split [read $channel] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend rects $layer [list $x1 $y1 $x2 $y2]
        }
    }
    close $channel
    return $rects
}

# Group rectangles that share an x span into columns {x1 x2 y1 y2}, left to right
proc columns {list} {
    set spans [dict create]
    foreach r $list {
        lassign $r x1 y1 x2 y2
        set key "$x1 $x2"
        if {[dict exists $spans $key]} {
            lassign [dict get $spans $key] a b c d
            dict set spans $key [list $x1 $x2 [expr {min($c, $y1)}] [expr {max($d, $y2)}]]
        } else {
            dict set spans $key [list $x1 $x2 $y1 $y2]
        }
    }
    return [lsort -integer -index 0 [dict values $spans]]
}

proc device_cell {model w l nf} {
    global geometry
    set name [magic::gencell_makecell sg13g2::$model w $w l $l nf $nf guard 0 topc 0 botc 1]
    if {![info exists geometry($name)]} {
        writeall force $name
        set rects [mag_rects $name.mag]
        set contact [expr {[string match *pmos $model] ? "pdiffc" : "ndiffc"}]
        set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
        foreach layer {ndiff pdiff poly metal1 metal2 nmos pmos} {
            if {![dict exists $rects $layer]} continue
            foreach r [dict get $rects $layer] {
                set x1 [expr {min($x1, [lindex $r 0])}]
                set y1 [expr {min($y1, [lindex $r 1])}]
                set x2 [expr {max($x2, [lindex $r 2])}]
                set y2 [expr {max($y2, [lindex $r 3])}]
            }
        }
        set geometry($name) [dict create sd [columns [dict get $rects $contact]] \
            gate [columns [dict get $rects polycont]] box [list $x1 $y1 $x2 $y2]]
    }
    return $name
}

# Blocks are built from device rows separated by routing channels. Sources and drains
# rise on Metal2 to Metal3 tracks in the channel above their row, gates fall to the
# channel below. Nets that span channels, ties and ports join on Metal4 trunks at the
# left edge. Each channel keeps its lower tracks for the row below and its upper
# tracks for the row above, so no two Metal2 drops can meet.
proc block_begin {name} {
    global pins rows taps above block
    catch {unset pins}
    set rows {}
    set taps {}
    set above {}
    set block $name
    cellname create $name
    load $name
}

# Device: model, total W, L, fingers, nets of the diffusion columns, nets of the gates
proc row {type devices} {
    global rows
    lappend rows [list $type $devices]
}

# A connection dropped on Metal4 into the top channel from above
proc from_above {net x} {
    global above
    lappend above [list $net $x]
}

proc block_rows {x0 y0 port_nets} {
    global rows above pitch half geometry trunk_x track_y block_top block_left block_bottom block_right
    set block_bottom $y0
    set gap [u 1.0]

    # Place devices and collect the pins of each channel band
    set placed {}
    set bands [dict create]
    set sd_pins {}
    set gate_pins {}
    set row_index 0
    foreach r $rows {
        lassign $r type devices
        set x 0
        set items {}
        foreach d $devices {
            lassign $d name model w l nf cols gates
            set cell [device_cell $model [expr {$w / $nf}] $l $nf]
            set g $geometry($cell)
            lassign [dict get $g box] bx1 by1 bx2 by2
            set ox [expr {$x - $bx1}]
            lappend items [list $name $cell $ox]
            set x [expr {$ox + $bx2 + $gap}]
            foreach c [dict get $g sd] net $cols {
                dict lappend bands "[expr {$row_index + 1}] low" $net
                lappend sd_pins [list $row_index $net [expr {$ox + ([lindex $c 0] + [lindex $c 1]) / 2}] $cell [lindex $c 3]]
            }
            foreach c [dict get $g gate] net $gates {
                dict lappend bands "$row_index high" $net
                lappend gate_pins [list $row_index $net [expr {$ox + ([lindex $c 0] + [lindex $c 1]) / 2}] $cell [lindex $c 2]]
            }
        }
        lappend placed [list $type $items [expr {$x - $gap}]]
        incr row_index
    }
    set top_channel [llength $rows]
    foreach p $above { dict lappend bands "$top_channel high" [lindex $p 0] }
    foreach key [dict keys $bands] { dict set bands $key [lsort -unique [dict get $bands $key]] }

    # Trunks for ports, ties and nets in more than one band
    set count [dict create]
    foreach key [dict keys $bands] { foreach net [dict get $bands $key] { dict incr count $net } }
    set trunks [concat $port_nets vdda vss]
    dict for {net bands_used} $count {
        if {$bands_used > 1} { lappend trunks $net }
    }
    set trunks [lsort -unique $trunks]
    array unset trunk_x
    set index 0
    foreach net $trunks {
        set trunk_x($net) [expr {$x0 + $index * $pitch}]
        incr index
    }
    set block_left [expr {$x0 - $pitch}]
    set dx [expr {$x0 + $index * $pitch + [u 2]}]

    # Stack channels and rows from the bottom
    array unset track_y
    set y $y0
    set row_base {}
    for {set channel 0} {$channel <= $top_channel} {incr channel} {
        set y [expr {$y + [u 0.6]}]
        foreach band {low high} {
            set key "$channel $band"
            if {![dict exists $bands $key]} continue
            foreach net [dict get $bands $key] {
                set track_y($key,$net) $y
                set y [expr {$y + $pitch}]
            }
        }
        set y [expr {$y + [u 0.6]}]
        if {$channel == $top_channel} break
        lassign [lindex $placed $channel] type items
        # Tap strip, then the gate pads one micron above it
        set tap_y [expr {$y + [u 0.6]}]
        set base [expr {$tap_y + [u 1.2]}]
        set top $base
        foreach item $items {
            lassign $item name cell ox
            lassign [dict get $geometry($cell) box] bx1 by1 bx2 by2
            set top [expr {max($top, $base - $by1 + $by2)}]
        }
        lappend row_base [list $tap_y $base $top]
        set y [expr {$top + [u 1.6]}]
    }
    set block_top $y
    set block_right $dx
    foreach row_place $placed {
        set block_right [expr {max($block_right, $dx + [lindex $row_place 2] + [u 1.1])}]
    }

    # Draw devices, taps and wells
    foreach row_place $placed rb $row_base {
        lassign $row_place type items width
        lassign $rb tap_y base top
        foreach item $items {
            lassign $item name cell ox
            lassign [dict get $geometry($cell) box] bx1 by1 bx2 by2
            box values 0 0 0 0
            getcell $cell child 0 0 parent [expr {$dx + $ox}] [expr {$base - $by1}]
        }
        set tx1 [expr {$dx - [u 0.5]}]
        set tx2 [expr {$dx + $width + [u 0.5]}]
        # Tie strips below and above the row, so no diffusion is 20 um from a tie
        set top_tap [expr {$top + [u 0.8]}]
        if {$type eq "pmos"} {
            rect nwell [expr {$tx1 - [u 0.6]}] [expr {$tap_y - [u 0.6]}] [expr {$tx2 + [u 0.6]}] [expr {$top_tap + [u 0.6]}]
            lassign {nsd nsc vdda} diffusion contact tie
        } else {
            lassign {psd psc vss} diffusion contact tie
        }
        foreach ty [list $tap_y $top_tap] {
            rect $diffusion $tx1 [expr {$ty - [u 0.18]}] $tx2 [expr {$ty + [u 0.18]}]
            rect $contact [expr {$tx1 + [u 0.1]}] [expr {$ty - [u 0.08]}] [expr {$tx2 - [u 0.1]}] [expr {$ty + [u 0.08]}]
            rect m1 [expr {$trunk_x($tie) - $half}] [expr {$ty - $half}] $tx2 [expr {$ty + $half}]
            stack 1 4 $trunk_x($tie) $ty
            extend_trunk $tie $ty
        }
    }

    # Drops to the tracks
    foreach p $sd_pins {
        lassign $p row_index net x cell ytop
        lassign [lindex $row_base $row_index] tap_y base
        lassign [dict get $geometry($cell) box] bx1 by1
        set x [expr {$dx + $x}]
        set y1 [expr {$base - $by1 + $ytop - [u 0.3]}]
        set ty $track_y([expr {$row_index + 1}] low,$net)
        rect m2 [expr {$x - $half}] $y1 [expr {$x + $half}] [expr {$ty + $half}]
        via via2 $x $ty
        track [expr {$row_index + 1}] low $net $x
    }
    foreach p $gate_pins {
        lassign $p row_index net x cell ybottom
        lassign [lindex $row_base $row_index] tap_y base
        lassign [dict get $geometry($cell) box] bx1 by1
        set x [expr {$dx + $x}]
        set y2 [expr {$base - $by1 + $ybottom + [u 0.1]}]
        set ty $track_y($row_index high,$net)
        rect m2 [expr {$x - $half}] [expr {$ty - $half}] [expr {$x + $half}] $y2
        via via2 $x $ty
        track $row_index high $net $x
    }
    foreach p $above {
        lassign $p net x
        set x [expr {$dx + $x}]
        set ty $track_y($top_channel high,$net)
        rect m4 [expr {$x - $half}] [expr {$ty - $half}] [expr {$x + $half}] $block_top
        via via3 $x $ty
        track $top_channel high $net $x
    }
    finish_tracks
    return $dx
}

# Tracks grow to cover their pins; those of trunk nets reach their trunk
proc track {channel band net x} {
    global track_span
    set key "$channel $band,$net"
    if {[info exists track_span($key)]} {
        lassign $track_span($key) a b
        set track_span($key) [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else {
        set track_span($key) [list $x $x]
    }
}

proc finish_tracks {} {
    global track_span track_y trunk_x half
    foreach key [array names track_span] {
        lassign $track_span($key) a b
        set net [lindex [split $key ,] 1]
        set y $track_y($key)
        if {[info exists trunk_x($net)]} {
            set a [expr {min($a, $trunk_x($net))}]
            via via3 $trunk_x($net) $y
            extend_trunk $net $y
        }
        if {$b - $a < [u 0.5]} { set b [expr {$a + [u 0.5]}] }
        rect m3 [expr {$a - $half}] [expr {$y - $half}] [expr {$b + $half}] [expr {$y + $half}]
    }
    array unset track_span
}

proc extend_trunk {net y} {
    global trunk_span
    if {[info exists trunk_span($net)]} {
        lassign $trunk_span($net) a b
        set trunk_span($net) [list [expr {min($a, $y)}] [expr {max($b, $y)}]]
    } else {
        set trunk_span($net) [list $y $y]
    }
}

# Vias from one metal to another at a point, with 0.3 um pads between
proc stack {from to x y} {
    for {set level $from} {$level < $to} {incr level} {
        pad m$level $x $y
        pad m[expr {$level + 1}] $x $y
        via via$level $x $y
    }
}

# Draw the trunks; ports run to the top or bottom edge and are labelled there
proc block_end {ports edge} {
    global trunk_span trunk_x half block_top block_bottom block port_at
    foreach net [array names trunk_span] {
        lassign $trunk_span($net) a b
        if {[lsearch $ports $net] >= 0} {
            if {$edge eq "top"} { set b $block_top } else { set a $block_bottom }
        }
        set x $trunk_x($net)
        rect m4 [expr {$x - $half}] [expr {$a - $half}] [expr {$x + $half}] [expr {$b + $half}]
    }
    foreach net $ports {
        set x $trunk_x($net)
        set y [expr {$edge eq "top" ? $block_top : $block_bottom}]
        box values [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        label $net c m4
        set port_at($block,$net) [list $x $y]
    }
    array unset trunk_span
}

# Device with alternating drain and source columns
proc mos {name model w l nf d g s} {
    set cols {}
    for {set k 0} {$k <= $nf} {incr k} { lappend cols [expr {$k % 2 ? $s : $d}] }
    return [list $name $model $w $l $nf $cols [lrepeat $nf $g]]
}

# Capacitor with both plates dropped to Metal4 below it: the bottom plate through a
# Metal5 tab, the top plate through a TopMetal1 tab onto its own Metal5 island
proc cap_cell {w} {
    return [magic::gencell_makecell sg13g2::cap_cmim w $w l $w]
}

proc cap_drops {w cx cy floor} {
    global half
    set plate [expr {[u $w] / 2 + [u 0.6]}]
    set inner [expr {[u $w] / 2 - [u 0.2]}]
    set xb [expr {$cx - [u $w] / 4}]
    set xt [expr {$cx + [u $w] / 4}]
    set bottom [expr {$cy - $plate}]
    rect m5 [expr {$xb - [u 0.4]}] [expr {$bottom - [u 1.2]}] [expr {$xb + [u 0.4]}] $bottom
    via via4 $xb [expr {$bottom - [u 0.8]}]
    rect m4 [expr {$xb - $half}] $floor [expr {$xb + $half}] [expr {$bottom - [u 0.6]}]
    set island [expr {$bottom - [u 1.2]}]
    rect m6 [expr {$xt - [u 0.82]}] [expr {$island - [u 1.64]}] [expr {$xt + [u 0.82]}] [expr {$cy - $inner + [u 0.5]}]
    rect m5 [expr {$xt - [u 0.82]}] [expr {$island - [u 2.6]}] [expr {$xt + [u 0.82]}] $island
    via via5 $xt [expr {$island - [u 0.82]}] [u 0.31]
    via via4 $xt [expr {$island - [u 2.2]}]
    rect m4 [expr {$xt - $half}] $floor [expr {$xt + $half}] [expr {$island - [u 2.0]}]
    return [expr {$island - [u 2.6]}]
}

# Folded-cascode OTA
block_begin ota
row nmos [list \
    [mos XMKP sg13_lv_nmos 32 8 2 foldp cmc vss] \
    [mos XMKN sg13_lv_nmos 32 8 2 foldn cmc vss] \
    [mos XMNB sg13_lv_nmos 1 8 1 nbias nbias vss] \
    [mos XMLB sg13_lv_nmos 1 8 1 vref nbias vss]]
row nmos [list \
    [mos XMCP sg13_lv_nmos 8 1 1 outp gatep foldp] \
    [mos XMCN sg13_lv_nmos 8 1 1 outn gaten foldn] \
    [mos XMBDP sg13_lv_nmos 2 2 1 mirrorp mirrorp vss] \
    [mos XMBMP sg13_lv_nmos 2 2 1 gatep mirrorp vss] \
    [mos XMBDN sg13_lv_nmos 2 2 1 mirrorn mirrorn vss] \
    [mos XMBMN sg13_lv_nmos 2 2 1 gaten mirrorn vss] \
    [mos XMCR sg13_lv_nmos 4 1 1 pcas nbias vref]]

# Interleave the input pair as ABBA around the shared tail
row pmos [list \
    [list XMI sg13_lv_pmos 80 2.5 4 {foldn tail foldp tail foldn} {inp inn inn inp}] \
    [mos XMDP sg13_lv_pmos 8 1 1 outp pcas midp] \
    [mos XMDN sg13_lv_pmos 8 1 1 outn pcas midn] \
    [mos XMBFP sg13_lv_pmos 4 1 1 gatep foldp boostp] \
    [mos XMBRP sg13_lv_pmos 4 1 1 mirrorp vref boostp] \
    [mos XMBFN sg13_lv_pmos 4 1 1 gaten foldn boostn] \
    [mos XMBRN sg13_lv_pmos 4 1 1 mirrorn vref boostn]]
row pmos [list \
    [mos XMB sg13_lv_pmos 16 4 1 ibias ibias vdda] \
    [mos XMT sg13_lv_pmos 128 4 8 tail ibias vdda] \
    [mos XMSP sg13_lv_pmos 16 4 1 midp ibias vdda] \
    [mos XMSN sg13_lv_pmos 16 4 1 midn ibias vdda] \
    [mos XMBTP sg13_lv_pmos 4 4 1 boostp ibias vdda] \
    [mos XMBTN sg13_lv_pmos 4 4 1 boostn ibias vdda] \
    [mos XMLA sg13_lv_pmos 8 4 1 nbias ibias vdda] \
    [mos XMPB sg13_lv_pmos 1.5 4 1 pcas pcas vdda]]
set ota_ports {inp inn outp outn cmc ibias vdda vss}

# Output load capacitors in a row above the devices, one each way across the outputs
set ota_caps [list {outn outp 22.36} {outp outn 22.36}]
set x 0
set ota_cap_x {}
foreach c $ota_caps {
    lassign $c top bottom w
    set plate [expr {[u $w] / 2 + [u 0.6]}]
    set cx [expr {$x + $plate}]
    lappend ota_cap_x $cx
    from_above $bottom [expr {$cx - [u $w] / 4}]
    from_above $top [expr {$cx + [u $w] / 4}]
    set x [expr {$cx + $plate + [u 3]}]
}
set dx [block_rows [u 1] 0 $ota_ports]
set floor $block_top
foreach c $ota_caps cx $ota_cap_x {
    set w [lindex $c 2]
    set cy [expr {$floor + [u 5] + [u $w] / 2 + [u 0.6]}]
    box values 0 0 0 0
    getcell [cap_cell $w] child 0 0 parent [expr {$dx + $cx}] $cy
    cap_drops $w [expr {$dx + $cx}] $cy $floor
    set block_top [expr {max($block_top, $cy + [u $w] / 2 + [u 1])}]
    set block_right [expr {max($block_right, $dx + $cx + [u $w] / 2 + [u 1])}]
}
set ota_right $block_right
block_end $ota_ports top
save ota
gds write $out/ota.gds

# Switched-capacitor common-mode feedback
block_begin cmfb
set banks {}
foreach side {p n} output {outp outn} {
    foreach bank {a b} sample {p1 p2} share {p2 p1} {
        lappend banks [list $side $output ${bank}${side}_cmc ${bank}${side}_out $sample $share]
    }
}
set nmos {}
set pmos {}
foreach b $banks {
    lassign $b side output cmc_node out_node sample share
    lappend nmos [mos XM1 sg13_lv_nmos 0.5 0.5 1 $out_node $sample vcmo]
    lappend nmos [mos XM3 sg13_lv_nmos 0.5 0.5 1 $out_node $share $output]
    lappend nmos [mos XM5 sg13_lv_nmos 0.5 0.5 1 $cmc_node $sample vbcm]
    lappend nmos [mos XM6 sg13_lv_nmos 0.5 0.5 1 $cmc_node $share cmc]
    lappend pmos [mos XM2 sg13_lv_pmos 0.5 0.5 1 $out_node ${sample}b vcmo]
    lappend pmos [mos XM4 sg13_lv_pmos 0.5 0.5 1 $out_node ${share}b $output]
}
lappend nmos [mos XM7 sg13_lv_nmos 2 1 1 outp rst vcmo]
lappend nmos [mos XM8 sg13_lv_nmos 2 1 1 outn rst vcmo]
lappend nmos [mos XM9 sg13_lv_nmos 0.5 0.5 1 cmc rst vbcm]
row nmos $nmos
row pmos $pmos

# Sensing and bank capacitors in a row above the switches
set caps [list {cmc outp 8} {cmc outn 8}]
foreach b $banks { lappend caps [list [lindex $b 2] [lindex $b 3] 11.3] }
set x 0
set cap_x {}
foreach c $caps {
    lassign $c top bottom w
    set plate [expr {[u $w] / 2 + [u 0.6]}]
    set cx [expr {$x + $plate}]
    lappend cap_x $cx
    from_above $bottom [expr {$cx - [u $w] / 4}]
    from_above $top [expr {$cx + [u $w] / 4}]
    set x [expr {$cx + $plate + [u 3]}]
}
set cmfb_ports {outp outn cmc vcmo vbcm p1 p1b p2 p2b rst vdda vss}
set dx [block_rows [u 1] 0 $cmfb_ports]
set floor $block_top
set lowest 0
foreach c $caps cx $cap_x {
    set w [lindex $c 2]
    set cy [expr {$floor + [u 5] + [u $w] / 2 + [u 0.6]}]
    box values 0 0 0 0
    getcell [cap_cell $w] child 0 0 parent [expr {$dx + $cx}] $cy
    cap_drops $w [expr {$dx + $cx}] $cy $floor
    set block_top [expr {max($block_top, $cy + [u $w] / 2 + [u 1])}]
}
block_end $cmfb_ports top
save cmfb
gds write $out/cmfb.gds

# First integrator switches and capacitor array
block_begin sc1
set nmos {}
set pmos {}
for {set k 0} {$k < 7} {incr k} {
    foreach side {p n} input {vinp vinn} low {onn onp} high {onpb onnb} {
        lappend nmos [mos XMI sg13_lv_nmos 3 0.5 1 bot$side$k p1d $input]
        lappend nmos [mos XMRN sg13_lv_nmos 2 0.5 1 bot$side$k $low$k vrefn]
        lappend pmos [mos XMI sg13_lv_pmos 3 0.5 1 bot$side$k p1db $input]
        lappend pmos [mos XMRP sg13_lv_pmos 2 0.5 1 bot$side$k $high$k vrefp]
    }
}
foreach side {p n} {
    lappend nmos [mos XMTC sg13_lv_nmos 4 0.5 1 top$side p1 vcmi]
    lappend nmos [mos XMTS sg13_lv_nmos 4 0.5 1 top$side p2 sum$side]
    lappend nmos [mos XMRS sg13_lv_nmos 1 0.5 1 sum$side rst vcmi]
}
lappend nmos [mos XMRSTN sg13_lv_nmos 2 1 1 outp rst outn]
lappend pmos [mos XMRSTP sg13_lv_pmos 2 1 1 outp rstb outn]
row nmos $nmos
row pmos $pmos

# Array of 9 x 8 units at a 20 um pitch: 6 x 7 active units in a ring of dummies.
# Rows from the bottom: sump, sumn, topp, topn, sumn, sump. Unit k of the positive
# sampling row sits in column k and unit k of the negative row in column 6 - k, so
# each differential pair of units and each integrating bank is centred on the array.
set cell_pitch [u 20]
set array_x [u 12]
set rows_top {{} sump sumn topp topn sumn sump {}}
proc unit_nets {column row} {
    global rows_top
    set top [lindex $rows_top $row]
    if {$column == 0 || $column == 8 || $top eq ""} { return {vss vss} }
    set k [expr {$column - 1}]
    switch $top {
        sump { set bottom outp }
        sumn { set bottom outn }
        topp { set bottom botp$k }
        topn { set bottom botn[expr {6 - $k}] }
    }
    return [list $top $bottom]
}

# Bottom-plate lines under each column, one per net
proc line_offset {net} {
    switch -glob $net {
        vss { return [u -6] }
        outp { return [u -3] }
        outn { return 0 }
        botp* { return [u 3] }
        botn* { return [u 6] }
    }
}
set column_lines [dict create]
for {set column 0} {$column < 9} {incr column} {
    for {set row 0} {$row < 8} {incr row} {
        set bottom [lindex [unit_nets $column $row] 1]
        set x [expr {$array_x + $column * $cell_pitch + $cell_pitch / 2 + [line_offset $bottom]}]
        if {![dict exists $column_lines "$column $bottom"]} { from_above $bottom $x }
        dict set column_lines "$column $bottom" [list $x $row]
    }
}

# Top-plate side lines: sump and topp on the left, sumn and topn on the right
set side_x [dict create \
    sump [expr {$array_x - [u 8]}] topp [expr {$array_x - [u 3]}] \
    topn [expr {$array_x + 9 * $cell_pitch + [u 3]}] sumn [expr {$array_x + 9 * $cell_pitch + [u 8]}]]
dict for {net x} $side_x { from_above $net $x }

set sc1_ports {vinp vinn vrefp vrefn vcmi sump sumn outp outn
    onp0 onp1 onp2 onp3 onp4 onp5 onp6 onpb0 onpb1 onpb2 onpb3 onpb4 onpb5 onpb6
    onn0 onn1 onn2 onn3 onn4 onn5 onn6 onnb0 onnb1 onnb2 onnb3 onnb4 onnb5 onnb6
    p1 p1d p1db p2 rst rstb vdda vss}
set dx [block_rows [u 1] 0 $sc1_ports]
set floor $block_top
set ax [expr {$dx + $array_x}]
set ay [expr {$floor + [u 8]}]
set unit [cap_cell 14.09]
set plate [u 7.645]
set inner [u 6.845]

proc unit_centre {column row} {
    global ax ay cell_pitch
    return [list [expr {$ax + $column * $cell_pitch + $cell_pitch / 2}] [expr {$ay + $row * $cell_pitch + $cell_pitch / 2}]]
}

for {set column 0} {$column < 9} {incr column} {
    for {set row 0} {$row < 8} {incr row} {
        lassign [unit_centre $column $row] cx cy
        lassign [unit_nets $column $row] top bottom
        box values 0 0 0 0
        getcell $unit child 0 0 parent $cx $cy

        # Bottom plate onto its column line
        set xb [expr {$cx + [line_offset $bottom]}]
        set y [expr {$cy - $plate}]
        rect m5 [expr {$xb - [u 0.4]}] [expr {$y - [u 1.2]}] [expr {$xb + [u 0.4]}] $y
        via via4 $xb [expr {$y - [u 0.8]}]

        # Dummies: top plate shorted to the bottom plate
        if {$top eq "vss"} {
            set xt [expr {$cx + [u 2]}]
            rect m5 [expr {$xt - [u 0.82]}] [expr {$y - [u 2.5]}] [expr {$xt + [u 0.82]}] $y
            rect m6 [expr {$xt - [u 0.82]}] [expr {$y - [u 2.5]}] [expr {$xt + [u 0.82]}] [expr {$cy - $inner + [u 0.5]}]
            via via5 $xt [expr {$y - [u 1.5]}] [u 0.31]
        }
    }
}

# Column lines from the lowest channel to the highest tab of their net
dict for {key value} $column_lines {
    lassign $value x row
    lassign [unit_centre 0 $row] cx cy
    set x [expr {$dx + $x}]
    rect m4 [expr {$x - $half}] $floor [expr {$x + $half}] [expr {$cy - $plate - [u 0.6]}]
}

# Top plates: bridges along each active row, then out over the dummies on TopMetal2
for {set row 1} {$row < 7} {incr row} {
    set net [lindex $rows_top $row]
    for {set column 1} {$column < 7} {incr column} {
        lassign [unit_centre $column $row] cx cy
        rect m6 [expr {$cx + $inner - [u 0.5]}] [expr {$cy - [u 2]}] [expr {$cx + $cell_pitch - $inner + [u 0.5]}] [expr {$cy + [u 2]}]
    }
    set line [expr {$dx + [dict get $side_x $net]}]
    if {$line < $ax} {
        lassign [unit_centre 1 $row] cx cy
        set px [expr {$cx - $inner - [u 1.2]}]
        rect m6 [expr {$px - [u 1.2]}] [expr {$cy - [u 1.2]}] [expr {$cx - $inner + [u 0.5]}] [expr {$cy + [u 1.2]}]
    } else {
        lassign [unit_centre 7 $row] cx cy
        set px [expr {$cx + $inner + [u 1.2]}]
        rect m6 [expr {$cx + $inner - [u 0.5]}] [expr {$cy - [u 1.2]}] [expr {$px + [u 1.2]}] [expr {$cy + [u 1.2]}]
    }
    via via6 $px $cy [u 0.95]
    rect m7 [expr {min($px, $line) - [u 1.2]}] [expr {$cy - [u 1.2]}] [expr {max($px, $line) + [u 1.2]}] [expr {$cy + [u 1.2]}]
    rect m6 [expr {$line - [u 1.2]}] [expr {$cy - [u 1.2]}] [expr {$line + [u 1.2]}] [expr {$cy + [u 1.2]}]
    via via6 $line $cy [u 0.95]
    dict lappend side_rows $net $cy
}

# Side lines down to a stack below the array
dict for {net x} $side_x {
    set x [expr {$dx + $x}]
    set y [expr {$ay - [u 4]}]
    set high [tcl::mathfunc::max {*}[dict get $side_rows $net]]
    rect m6 [expr {$x - [u 1.2]}] [expr {$y - [u 1.2]}] [expr {$x + [u 1.2]}] [expr {$high + [u 1.2]}]
    rect m5 [expr {$x - [u 1.2]}] [expr {$y - [u 3.2]}] [expr {$x + [u 1.2]}] [expr {$y + [u 1.2]}]
    via via5 $x $y [u 0.31]
    via via4 $x [expr {$y - [u 2.6]}]
    rect m4 [expr {$x - $half}] $floor [expr {$x + $half}] [expr {$y - [u 2.4]}]
}
set block_top [expr {$ay + 8 * $cell_pitch}]
block_end $sc1_ports bottom
save sc1
gds write $out/sc1.gds

# First integrator: the amplifier and its common-mode loop below the network, joined
# to it on Metal3 tracks between them
cellname create integ1
load integ1
set origin(ota) [list [u 60] 0]
# Keep the common-mode loop clear of the amplifier's widest row
set origin(cmfb) [list [expr {max([u 144], [lindex $origin(ota) 0] + $ota_right + [u 4])}] [expr {[lindex $port_at(ota,vdda) 1] - [lindex $port_at(cmfb,vdda) 1]}]]
set shared {sump sumn outp outn cmc p1 p2 rst vdda vss}
set channel [expr {[lindex $port_at(ota,vdda) 1] + [u 1]}]
set origin(sc1) [list 0 [expr {$channel + [llength $shared] * $pitch + [u 1]}]]
foreach cell {ota cmfb sc1} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent {*}$origin($cell)
}
proc port {cell net} {
    global port_at origin
    lassign $port_at($cell,$net) x y
    lassign $origin($cell) ox oy
    return [list [expr {$x + $ox}] [expr {$y + $oy}]]
}

# Each shared net gets a track; its ports drop or rise to it on Metal4
set joins {
    sump {{sc1 sump} {ota inn}}
    sumn {{sc1 sumn} {ota inp}}
    outp {{sc1 outp} {ota outp} {cmfb outp}}
    outn {{sc1 outn} {ota outn} {cmfb outn}}
    cmc {{ota cmc} {cmfb cmc}}
    p1 {{sc1 p1} {cmfb p1}}
    p2 {{sc1 p2} {cmfb p2}}
    rst {{sc1 rst} {cmfb rst}}
    vdda {{sc1 vdda} {ota vdda} {cmfb vdda}}
    vss {{sc1 vss} {ota vss} {cmfb vss}}
}
set ty $channel
dict for {net ends} $joins {
    set xs {}
    foreach end $ends {
        lassign [port {*}$end] x y
        rect m4 [expr {$x - $half}] [expr {min($y, $ty) - $half}] [expr {$x + $half}] [expr {max($y, $ty) + $half}]
        via via3 $x $ty
        lappend xs $x
    }
    rect m3 [expr {[tcl::mathfunc::min {*}$xs] - $half}] [expr {$ty - $half}] [expr {[tcl::mathfunc::max {*}$xs] + $half}] [expr {$ty + $half}]
    set ty [expr {$ty + $pitch}]
}

# Label the ports where the blocks bring them out
set integ1_ports {}
foreach net $sc1_ports {
    if {$net ni {sump sumn}} { lappend integ1_ports [list sc1 $net] }
}
foreach net {vcmo vbcm p1b p2b} { lappend integ1_ports [list cmfb $net] }
lappend integ1_ports {ota ibias}
foreach end $integ1_ports {
    lassign [port {*}$end] x y
    box values [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    paint m4
    label [lindex $end 1] c m4
}
save integ1
gds write $out/integ1.gds
