# Floorplan and top-level wiring

# Find each stage instance and the interface stage that reads its output
proc pair_instances {block stage_cell iface_cell} {
    global instances ports
    set out_index [lsearch $ports($stage_cell) out]
    set in_index [lsearch $ports($iface_cell) in]
    set pairs {}
    foreach stage $instances($block) {
        lassign $stage stage_name cell stage_pins
        if {$cell ne $stage_cell} continue
        set node [lindex $stage_pins $out_index]
        foreach iface $instances($block) {
            lassign $iface iface_name cell iface_pins
            if {$cell eq $iface_cell && [lindex $iface_pins $in_index] eq $node} {
                lappend pairs [list $stage $iface]
            }
        }
    }
    if {[llength $pairs] != 3} {
        error "expected three stage and interface pairs, found [llength $pairs]"
    }
    return $pairs
}

# Map interface nets onto the pair cell: shared nets take the stage port name
proc pair_mapping {pair stage_cell iface_cell} {
    global ports devices device
    lassign $pair stage iface
    set stage_pins [lindex $stage 2]
    set iface_pins [lindex $iface 2]
    set rename [dict create]
    set pair_ports $ports($stage_cell)
    foreach port $ports($iface_cell) net $iface_pins {
        set index [lsearch $stage_pins $net]
        if {$index >= 0} {
            dict set rename $port [lindex $ports($stage_cell) $index]
        } else {
            dict set rename $port iface_$port
            lappend pair_ports iface_$port
        }
    }
    foreach name $devices($iface_cell) {
        foreach terminal {d g s b} {
            set net [dict get $device($iface_cell,$name) $terminal]
            if {![dict exists $rename $net]} {
                dict set rename $net iface_$net
            }
        }
    }
    return [list $rename $pair_ports]
}

# Top-level nets of a pair instance, by pair port
proc pair_nets {pair stage_cell iface_cell rename} {
    global ports
    lassign $pair stage iface
    set nets [dict create]
    foreach port $ports($stage_cell) net [lindex $stage 2] {
        dict set nets $port $net
    }
    foreach port $ports($iface_cell) net [lindex $iface 2] {
        dict set nets [dict get $rename $port] $net
    }
    return $nets
}

# Rings and margins (internal units)
set ring_width 70
set ring_gap 50
set core_margin 260
set cell_gap 100

# Distribution lines and risers
set line_pitch 150
set column_step 140

# Base wire clearance above the rings and least drop below the cells
set wire_room 300
set wire_drop 240

# Loop pins of the pair: both bars take metal4 at one height
proc loop_pins {pair} {
    set bars [dict get $pair bars]
    lassign [dict get $bars in] in_x in_lo in_hi
    lassign [dict get $bars out] out_x out_lo out_hi
    set lo [expr {max($in_lo, $out_lo)}]
    set hi [expr {min($in_hi, $out_hi)}]
    if {$hi - $lo >= 140} {
        set upper [expr {($lo + $hi) / 2}]
    } else {
        set upper [expr {$out_lo + 60}]
    }
    set height [dict get $pair height]
    return [dict create in_x $in_x out_x $out_x upper $upper pin [expr {$upper + $height}]]
}

# Size the block. The base-right pair is turned a quarter clockwise and the base-left
# pair a quarter anticlockwise, so that each loop wire leaves its output and enters its
# input the same way inside a pair; equal wire lengths then set the apex height.
proc floorplan_size {pair_width pair_height bias_width bias_height pins line_count} {
    global core_margin cell_gap line_pitch wire_room wire_drop
    set w $pair_width
    set h $pair_height
    set in_x [dict get $pins in_x]
    set out_x [dict get $pins out_x]
    set pin [dict get $pins pin]
    set gap $cell_gap

    # Set the columns: base-left, gap, bias, gap, base-right
    set left $core_margin
    set bias_x [expr {$left + $h + $gap}]
    set right [expr {$bias_x + $bias_width + $gap}]
    set right [expr {$right + ($left + $right + $h - $w) % 2}]
    set apex_x [expr {($left + $right + $h - $w) / 2}]

    # Measure the horizontal runs
    set slant_run [expr {$right + $pin - $apex_x - $out_x}]
    set base_run [expr {$right + 2 * $pin - $left - $h}]

    # Find the apex rise; deepen the base wire while the bias lacks room
    set needed [expr {max($bias_height, $w) + 130 + max(0, $line_count - 1) * $line_pitch + 128}]
    set drop $wire_drop
    while 1 {
        set base_wire [expr {2 * $drop + $w - $out_x + $in_x + $base_run}]
        set rise [expr {$base_wire - $slant_run - $pin + $w - $in_x}]
        if {$rise >= $needed} break
        incr drop [expr {max(1, ($needed - $rise + 1) / 2)}]
    }
    set low [expr {$core_margin + $wire_room}]
    set bottom [expr {$low + $drop}]
    set width [expr {$right + $h + $core_margin}]
    set height [expr {$bottom + $rise + $h + $core_margin}]
    return [dict create width $width height $height left $left right $right apex_x $apex_x \
        bias_x $bias_x bottom $bottom low $low rise $rise gap $gap \
        line_floor [expr {$bottom + max($bias_height, $w) + 130}]]
}

# Try bias row widths and keep the smallest block
proc bias_choose {cell specs ports pair pins line_count} {
    set best {}
    set trials {}
    foreach packing {width height} {
        for {set microns 12} {$microns <= 40} {incr microns 2} {
            lappend trials $microns $packing
        }
    }
    foreach {microns packing} $trials {
        set plan [cell_plan $cell $specs $ports \
            [dict create row_limit [to_internal $microns] guard VSS packing $packing]]
        set size [floorplan_size [dict get $pair width] [dict get $pair height] \
            [dict get $plan width] [dict get $plan height] $pins $line_count]
        set area [expr {double([dict get $size width]) * [dict get $size height]}]
        if {$best eq "" || $area < [lindex $best 0]} {
            set best [list $area $plan "$microns um rows packed by $packing"]
        }
    }
    puts "ring3: bias tried [expr {[llength $trials] / 2}] row layouts, kept [lindex $best 2]\
        ([format %.0f [expr {[lindex $best 0] / $::grid / $::grid}]] um2 block)"
    return [lindex $best 1]
}

proc paint_m3_span {x y1 y2} {
    paint_rect m3 [expr {$x - 34}] [expr {min($y1, $y2)}] [expr {$x + 34}] [expr {max($y1, $y2)}]
}

proc paint_m3_run {y x1 x2} {
    paint_rect m3 [expr {min($x1, $x2)}] [expr {$y - 34}] [expr {max($x1, $x2)}] [expr {$y + 34}]
}

# Draw a metal4 loop wire through its corners and return its length
proc loop_wire {net points} {
    via3_at {*}[lrange $points 0 1]
    via3_at {*}[lrange $points end-1 end]
    set length 0
    set longest -1
    foreach {xa ya} [lrange $points 0 end-2] {xb yb} [lrange $points 2 end] {
        paint_rect m4 [expr {min($xa, $xb) - 40}] [expr {min($ya, $yb) - 40}] \
            [expr {max($xa, $xb) + 40}] [expr {max($ya, $yb) + 40}]
        set leg [expr {abs($xb - $xa) + abs($yb - $ya)}]
        incr length $leg
        if {$leg > $longest} {
            set longest $leg
            set label_x [expr {($xa + $xb) / 2}]
            set label_y [expr {($ya + $yb) / 2}]
        }
    }

    # Label the node on the longest leg
    box values [expr {$label_x - 40}]i [expr {$label_y - 40}]i [expr {$label_x + 40}]i [expr {$label_y + 40}]i
    label $net c m4
    return $length
}

# Stack the distribution lines so no apex drop meets another net's riser
proc line_order {shared apex_xs risers} {
    set below [dict create]
    foreach net $shared {
        dict set below $net {}
    }
    dict for {apex_net ax} $apex_xs {
        foreach {bias_net bx} $risers {
            if {$apex_net ne $bias_net && abs($ax - $bx) < 140} {
                dict lappend below $apex_net $bias_net
            }
        }
    }

    # Take lines bottom up once all they must clear are placed
    set order {}
    while {[llength $order] < [llength $shared]} {
        set progress 0
        foreach net $shared {
            if {$net in $order} continue
            set ready 1
            foreach other [dict get $below $net] {
                if {$other ni $order} {set ready 0}
            }
            if {$ready} {
                lappend order $net
                set progress 1
            }
        }
        if {!$progress} {
            return {}
        }
    }
    return $order
}

# Map a pair point (top edge at y = 0) into the block
proc corner_point {corner x y} {
    global corner_place
    lassign $corner_place($corner) orient left bottom width height
    switch $orient {
        upright {return [list [expr {$left + $x}] [expr {$bottom + $height + $y}]]}
        clockwise {return [list [expr {$left + $height + $y}] [expr {$bottom + $width - $x}]]}
        anticlockwise {return [list [expr {$left - $y}] [expr {$bottom + $x}]]}
    }
}

# Place the pairs on the triangle round the bias and wire the block
proc top_build {block pair_plan bias_plan pairs rename bias_nets} {
    global ring_width ring_gap core_margin line_pitch column_step cell_gap ports \
        stage_cell iface_cell bias_cell corner_place
    set pins [loop_pins $pair_plan]
    set w [dict get $pair_plan width]
    set h [dict get $pair_plan height]
    set bias_width [dict get $bias_plan width]
    set bias_height [dict get $bias_plan height]

    # Find the distribution nets
    set shared {}
    foreach port $ports($bias_cell) net $bias_nets {
        if {$net ni {VDD VSS} && $net ni $ports($block)} {
            lappend shared $net
        }
    }
    set size [floorplan_size $w $h $bias_width $bias_height $pins [llength $shared]]
    dict with size {}

    # Draw the pair and the bias
    set pair [cell_draw $pair_plan [dict create in [list [dict get $pins upper]] \
        out [list [dict get $pins upper]]]]
    set bias [cell_draw $bias_plan]
    set bars [dict get $pair bars]

    # Order the pairs round the loop
    set apex [lindex $pairs 0]
    set nets(apex) [pair_nets $apex $stage_cell $iface_cell $rename]
    foreach candidate [lrange $pairs 1 end] {
        set candidate_nets [pair_nets $candidate $stage_cell $iface_cell $rename]
        if {[dict get $candidate_nets in] eq [dict get $nets(apex) out]} {
            set nets(right) $candidate_nets
        } else {
            set nets(left) $candidate_nets
        }
    }

    # Set corner orientations and outlines
    set apex_y [expr {$bottom + $rise}]
    set corner_place(apex) [list upright $apex_x $apex_y $w $h]
    set corner_place(right) [list clockwise $right $bottom $w $h]
    set corner_place(left) [list anticlockwise $left $bottom $w $h]

    # Assign riser columns over the outer part of each base pair, clear of its loop wire.
    # A riser leaves the pair on metal4, across the pair's own bars, and climbs on metal3.
    foreach corner {left right} {
        set step 0
        dict for {port bar} $bars {
            set net [dict get $nets($corner) $port]
            if {$net ni $shared} continue
            if {$corner eq "left"} {
                set x [expr {$left + 100 + $step}]
            } else {
                set x [expr {$right + $h - 100 - $step}]
            }
            set column($corner,$net) $x
            incr step $column_step
        }
        if {$step + 100 > $h - [dict get $pins pin] - $column_step} {
            error "no room for the distribution risers over a base pair"
        }
    }

    # Slide the bias until the lines stack
    set order {}
    foreach shift {0 20 -20 40 -40 60 -60 80 -80} {
        if {abs($shift) > $cell_gap / 2} continue
        set bias_left [expr {$bias_x + $shift}]
        set apex_xs [dict create]
        set risers {}
        dict for {port bar} $bars {
            set net [dict get $nets(apex) $port]
            if {$net in $shared} {dict set apex_xs $net [lindex [corner_point apex [lindex $bar 0] 0] 0]}
        }
        dict for {port bar} [dict get $bias bars] {
            set net [lindex $bias_nets [lsearch $ports($bias_cell) $port]]
            if {$net in $shared} {lappend risers $net [expr {$bias_left + [lindex $bar 0]}]}
        }
        set order [line_order $shared $apex_xs $risers]
        if {[llength $order] == [llength $shared]} break
    }
    if {[llength $order] != [llength $shared]} {
        error "no order of the distribution lines clears the apex drops"
    }

    open_cell $block

    # Place the cells
    foreach corner {apex right left} magic_orient {{} 90 270} {
        lassign [corner_point $corner 0 0] px py
        box values ${px}i ${py}i ${px}i ${py}i
        getcell [dict get $pair name] {*}$magic_orient child 0 0 parent ${px}i ${py}i
        identify x$corner
    }
    set bias_top [expr {$bottom + $bias_height}]
    box values ${bias_left}i ${bias_top}i ${bias_left}i ${bias_top}i
    getcell $bias_cell child 0 0 parent ${bias_left}i ${bias_top}i
    identify xbias

    # Draw the supply rings
    foreach net {VSS VDD} offset [list 0 [expr {$ring_width + $ring_gap}]] {
        set x1 $offset
        set y1 $offset
        set x2 [expr {$width - $offset}]
        set y2 [expr {$height - $offset}]
        set r $ring_width
        paint_rect m2 $x1 $y1 $x2 [expr {$y1 + $r}]
        paint_rect m2 $x1 [expr {$y2 - $r}] $x2 $y2
        paint_rect m2 $x1 $y1 [expr {$x1 + $r}] $y2
        paint_rect m2 [expr {$x2 - $r}] $y1 $x2 $y2
        set ring_west($net) [expr {$x1 + $r / 2}]
        set ring_east($net) [expr {$x2 - $r / 2}]
        set ring_south($net) [expr {$y1 + $r / 2}]
        set ring_north($net) [expr {$y2 - $r / 2}]
        set pin_rect($net) [list m2 $x1 $y1 $x2 [expr {$y1 + $r}]]
    }

    # Stack the distribution lines
    set line_y [dict create]
    set index 0
    foreach net $order {
        dict set line_y $net [expr {$line_floor + $index * $line_pitch}]
        incr index
    }
    set line_xs [dict create]

    # Route the pair bars
    foreach corner {apex right left} {
        set orient [lindex $corner_place($corner) 0]
        dict for {port bar} $bars {
            lassign $bar x lo hi
            set net [dict get $nets($corner) $port]
            if {$port in {in out}} continue
            lassign [corner_point $corner $x $lo] xa ya
            lassign [corner_point $corner $x $hi] xb yb
            if {$net in {VDD VSS}} {
                switch $orient {
                    upright {
                        paint_m3_span $xa $yb [expr {$ring_north($net) + 34}]
                        via2_at $xa $ring_north($net)
                    }
                    clockwise {
                        paint_m3_run $ya $xb [expr {$ring_east($net) + 34}]
                        via2_at $ring_east($net) $ya
                    }
                    anticlockwise {
                        paint_m3_run $ya $xb [expr {$ring_west($net) - 34}]
                        via2_at $ring_west($net) $ya
                    }
                }
            } elseif {$net in $ports($block)} {
                switch $orient {
                    upright {
                        paint_m3_span $xa $yb $height
                        set pin_rect($net) [list m3 [expr {$xa - 34}] [expr {$height - $ring_width}] [expr {$xa + 34}] $height]
                    }
                    clockwise {
                        paint_m3_run $ya $xb $width
                        set pin_rect($net) [list m3 [expr {$width - $ring_width}] [expr {$ya - 34}] $width [expr {$ya + 34}]]
                    }
                    anticlockwise {
                        paint_m3_run $ya $xb 0
                        set pin_rect($net) [list m3 0 [expr {$ya - 34}] $ring_width [expr {$ya + 34}]]
                    }
                }
            } elseif {[dict exists $line_y $net]} {
                set ly [dict get $line_y $net]
                if {$orient eq "upright"} {
                    paint_m3_span $xa $ya [expr {$ly - 41}]
                    via2_at $xa $ly
                    dict lappend line_xs $net $xa
                } else {
                    set cx $column($corner,$net)
                    set exit [expr {$bottom + $w + 120}]
                    via3_at $cx $ya
                    paint_rect m4 [expr {$cx - 40}] [expr {$ya - 40}] [expr {$cx + 40}] [expr {$exit + 40}]
                    via3_at $cx $exit
                    paint_m3_span $cx [expr {$exit - 41}] [expr {$ly + 41}]
                    via2_at $cx $ly
                    dict lappend line_xs $net $cx
                }
            } else {
                error "pair port $port (net $net) has no route"
            }
        }
    }

    # Route the bias bars
    dict for {port bar} [dict get $bias bars] {
        lassign $bar x lo hi
        set x [expr {$bias_left + $x}]
        set net [lindex $bias_nets [lsearch $ports($bias_cell) $port]]
        if {$net in {VDD VSS}} {
            paint_m3_span $x $bottom [expr {$ring_south($net) - 34}]
            via2_at $x $ring_south($net)
        } elseif {$net in $ports($block)} {
            paint_m3_span $x $bottom 0
            set pin_rect($net) [list m3 [expr {$x - 34}] 0 [expr {$x + 34}] $ring_width]
        } elseif {[dict exists $line_y $net]} {
            set ly [dict get $line_y $net]
            paint_m3_span $x $bias_top [expr {$ly + 41}]
            via2_at $x $ly
            dict lappend line_xs $net $x
        } else {
            error "bias port $port (net $net) has no route"
        }
    }

    # Draw the distribution lines. Metal3 ends of one net closer than the metal3
    # spacing are bridged, because DRC sees them as separate shapes.
    dict for {net xs} $line_xs {
        set ly [dict get $line_y $net]
        set xs [lsort -integer $xs]
        paint_rect m2 [expr {[lindex $xs 0] - 40}] [expr {$ly - 28}] [expr {[lindex $xs end] + 40}] [expr {$ly + 28}]
        foreach xa [lrange $xs 0 end-1] xb [lrange $xs 1 end] {
            if {$xb - $xa < 140} {
                paint_rect m3 [expr {$xa - 34}] [expr {$ly - 41}] [expr {$xb + 34}] [expr {$ly + 41}]
            }
        }
    }

    # Draw the loop wires
    set upper [dict get $pins upper]
    foreach corner {apex right left} {
        set in_pin($corner) [corner_point $corner [dict get $pins in_x] $upper]
        set out_pin($corner) [corner_point $corner [dict get $pins out_x] $upper]
    }
    lassign $out_pin(apex) ax ay
    lassign $in_pin(right) rx ry
    set lengths [dict create]
    dict set lengths [dict get $nets(apex) out] [loop_wire [dict get $nets(apex) out] \
        [list $ax $ay $rx $ay $rx $ry]]
    lassign $out_pin(right) rx ry
    lassign $in_pin(left) lx ly
    dict set lengths [dict get $nets(right) out] [loop_wire [dict get $nets(right) out] \
        [list $rx $ry $rx $low $lx $low $lx $ly]]
    lassign $out_pin(left) lx ly
    lassign $in_pin(apex) ax ay
    dict set lengths [dict get $nets(left) out] [loop_wire [dict get $nets(left) out] \
        [list $lx $ly $lx $ay $ax $ay]]
    lassign $in_pin(right) rx ry
    set triangle [list [expr {$rx - $lx}] [expr {$ay - $ry}]]

    # Label the block ports in order
    foreach port $ports($block) {
        if {![info exists pin_rect($port)]} {
            error "block port $port has no pin"
        }
        lassign $pin_rect($port) layer x1 y1 x2 y2
        box values ${x1}i ${y1}i ${x2}i ${y2}i
        label $port c $layer
        select area label
        port make
        select clear
    }
    save
    return [dict create width $width height $height lengths $lengths triangle $triangle]
}
