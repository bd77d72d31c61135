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

# Rings, gaps and distribution rings (internal units)
set ring_width 70
set ring_gap 50
set cell_gap 100
set line_width 56
set line_pitch 150
set core_clearance 100

# Least metal3 and metal4 spacing
set metal_space 60

# Metal4 loop wires
set wire_half 40
set beside_reach 300

# Keep the facing legs of a detour at the metal4 spacing
set leg_least [expr {2 * $wire_half + $metal_space}]

# Map a pair point (top edge at y = 0) through a placement {orient left bottom width height}
proc place_point {place x y} {
    lassign $place orient left bottom width height
    switch $orient {
        upright {return [list [expr {$left + $x}] [expr {$bottom + $height + $y}]]}
        clockwise {return [list [expr {$left + $height + $y}] [expr {$bottom + $width - $x}]]}
        anticlockwise {return [list [expr {$left - $y}] [expr {$bottom + $x}]]}
    }
}

proc place_box {place} {
    lassign $place orient left bottom width height
    if {$orient ne "upright"} {
        lassign [list $height $width] width height
    }
    return [list $left $bottom [expr {$left + $width}] [expr {$bottom + $height}]]
}

proc corner_point {corner x y} {
    global corner_place
    return [place_point $corner_place($corner) $x $y]
}

proc manhattan {a b} {
    lassign $a xa ya
    lassign $b xb yb
    return [expr {abs($xb - $xa) + abs($yb - $ya)}]
}

# Gap between two rectangles; at a corner the larger of the two gaps
proc spacing {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {max($bx1 - $ax2, $ax1 - $bx2, $by1 - $ay2, $ay1 - $by2)}]
}

# Height minimising the larger of c1 + |y - p1| and c2 + |y - p2|
proc balance {c1 p1 c2 p2} {
    set apart [expr {abs($p2 - $p1)}]
    if {$c1 >= $c2 + $apart} {return $p1}
    if {$c2 >= $c1 + $apart} {return $p2}
    set toward [expr {$p2 > $p1 ? 1 : -1}]
    return [expr {$p1 + $toward * (($c2 + $apart - $c1) / 2)}]
}

# Length that a wire of Manhattan length span can take toward the target. A detour adds
# two legs of at least leg_least each, so a smaller shortfall is left as it is.
proc reachable {span target} {
    global leg_least
    set extra [expr {$target - $span}]
    if {$extra < 2 * $leg_least} {
        return $span
    }
    return [expr {$span + $extra / 2 * 2}]
}

# Whether a wire running dx across and dy up can take two bends
proc bendable {dx dy} {
    global leg_least
    return [expr {abs($dx) >= $leg_least && abs($dy) >= $leg_least}]
}

# Place the apex upright, the right pair turned clockwise under it and the left pair
# turned anticlockwise beside both. The left pair's height balances the two wires
# through it, and the right pair takes the shift with the shortest equal wires.
proc cluster_place {width height pins} {
    global cell_gap
    dict with pins {}
    set best {}
    for {set shift 0} {$shift <= max(0, $width - $height)} {incr shift} {
        set places [dict create \
            apex [list upright 0 0 $width $height] \
            right [list clockwise $shift [expr {-$cell_gap - $width}] $width $height] \
            left [list anticlockwise [expr {min(0, $shift) - $cell_gap - $height}] 0 $width $height]]
        dict for {corner place} $places {
            set inputs($corner) [place_point $place $in_x $in_y]
            set outputs($corner) [place_point $place $out_x $out_y]
        }

        # Write the two wires through the left pair as c + |lift - p|
        lassign $outputs(right) right_x right_y
        lassign $inputs(left) left_in_x left_in_y
        lassign $outputs(left) left_out_x left_out_y
        lassign $inputs(apex) apex_x apex_y
        set c1 [expr {abs($right_x - $left_in_x)}]
        set p1 [expr {$right_y - $left_in_y}]
        set c2 [expr {abs($apex_x - $left_out_x)}]
        set p2 [expr {$apex_y - $left_out_y}]
        set middle [balance $c1 $p1 $c2 $p2]

        # Score the longest wire and the spread left after padding. A two-bend wire needs
        # both of its runs at least a leg long, so lifts that leave one shorter are skipped.
        lassign $outputs(apex) apex_out_x apex_out_y
        lassign $inputs(right) right_in_x right_in_y
        if {!([bendable [expr {$right_in_x - $apex_out_x}] [expr {$right_in_y - $apex_out_y}]])} continue
        for {set lift [expr {$middle - 300}]} {$lift <= $middle + 300} {incr lift 5} {
            if {![bendable $c1 [expr {$lift - $p1}]] || ![bendable $c2 [expr {$lift - $p2}]]} continue
            set spans [list [manhattan $outputs(apex) $inputs(right)] \
                [expr {$c1 + abs($lift - $p1)}] [expr {$c2 + abs($lift - $p2)}]]
            set target [tcl::mathfunc::max {*}$spans]
            set lengths {}
            foreach span $spans {
                lappend lengths [reachable $span $target]
            }
            set spread [expr {$target - [tcl::mathfunc::min {*}$lengths]}]
            set score [expr {$target + $spread}]
            if {$best eq "" || $score < [lindex $best 0] ||
                ($score == [lindex $best 0] && $spread < [lindex $best 1])} {
                set best [list $score $spread $target $places $lift]
            }
        }
    }
    lassign $best score spread target places lift
    dict set places left [lreplace [dict get $places left] 2 2 $lift]

    # Find the outline of the three
    set boxes {}
    dict for {corner place} $places {
        lappend boxes [place_box $place]
    }
    set box [list [tcl::mathfunc::min {*}[lmap b $boxes {lindex $b 0}]] \
        [tcl::mathfunc::min {*}[lmap b $boxes {lindex $b 1}]] \
        [tcl::mathfunc::max {*}[lmap b $boxes {lindex $b 2}]] \
        [tcl::mathfunc::max {*}[lmap b $boxes {lindex $b 3}]]]
    return [dict create places $places target $target box $box]
}

# Offset from the block edge of the centre line of each ring, supplies outermost
proc ring_offsets {shared} {
    global ring_width ring_gap line_width line_pitch
    set offsets [dict create VSS [expr {$ring_width / 2}] VDD [expr {$ring_width + $ring_gap + $ring_width / 2}]]
    set offset [expr {2 * ($ring_width + $ring_gap) + $line_width / 2}]
    foreach net $shared {
        dict set offsets $net $offset
        incr offset $line_pitch
    }
    return $offsets
}

# Margin from the block edge to the cells
proc core_margin {line_count} {
    global ring_width ring_gap line_width line_pitch core_clearance
    return [expr {2 * ($ring_width + $ring_gap) + $line_width + ($line_count - 1) * $line_pitch + $core_clearance}]
}

# Size the block with the bias under the pairs. The pairs' bars leave them to the
# north, west and east, so the south side is the one the bias leaves free.
proc block_size {cluster bias_width bias_height line_count} {
    global cell_gap
    lassign [dict get $cluster box] x1 y1 x2 y2
    set margin [core_margin $line_count]
    set inner [expr {max($x2 - $x1, $bias_width)}]
    return [list [expr {$inner + 2 * $margin}] [expr {$y2 - $y1 + $cell_gap + $bias_height + 2 * $margin}]]
}

# Try bias row widths and keep the smallest block
proc bias_choose {cell specs ports cluster line_count} {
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
        lassign [block_size $cluster [dict get $plan width] [dict get $plan height] $line_count] width height
        set area [expr {double($width) * $height}]
        if {$best eq "" || $area < [lindex $best 0]} {
            set best [list $area $plan "$microns um rows packed by $packing"]
        }
    }
    puts "ring3: bias tried [expr {[llength $trials] / 2}] row layouts, kept [lindex $best 2]\
        ([format %.1f [expr {[lindex $best 0] / $::grid / $::grid}]] um2 block)"
    return [lindex $best 1]
}

# Coordinate of a ring centre line, or of the block edge at offset 0
proc side_at {side offset width height} {
    switch $side {
        north {return [expr {$height - $offset}]}
        south {return $offset}
        east {return [expr {$width - $offset}]}
        west {return $offset}
    }
}

proc ring_draw {offset thickness width height} {
    set half [expr {$thickness / 2}]
    set x1 [expr {$offset - $half}]
    set x2 [expr {$width - $offset + $half}]
    set y1 [expr {$offset - $half}]
    set y2 [expr {$height - $offset + $half}]
    paint_rect m2 $x1 $y1 $x2 [expr {$y1 + $thickness}]
    paint_rect m2 $x1 [expr {$y2 - $thickness}] $x2 $y2
    paint_rect m2 $x1 $y1 [expr {$x1 + $thickness}] $y2
    paint_rect m2 [expr {$x2 - $thickness}] $y1 $x2 $y2
    return [list m2 $x1 $y1 $x2 [expr {$y1 + $thickness}]]
}

# Run a bar out of its cell to its ring, or to a pin at the block edge. Only an end on
# the cell's edge with a clear way out is used, the shorter if both are.
proc bar_route {owner net ends offset is_pin footprints width height} {
    global ring_width metal_space
    set own [dict get $footprints $owner]
    set choices {}
    foreach end $ends other [lreverse $ends] {
        lassign $end x y
        lassign $other xo yo
        if {$x == $xo} {
            set side [expr {$y > $yo ? "north" : "south"}]
        } else {
            set side [expr {$x > $xo ? "east" : "west"}]
        }
        set edge [dict get {north 3 south 1 east 2 west 0} $side]
        if {[lindex $end [expr {$edge % 2}]] != [lindex $own $edge]} continue

        set stop [side_at $side $offset $width $height]
        set overrun [expr {$is_pin ? 0 : 34}]
        switch $side {
            north {set rect [list [expr {$x - 34}] $y [expr {$x + 34}] [expr {$stop + $overrun}]]}
            south {set rect [list [expr {$x - 34}] [expr {$stop - $overrun}] [expr {$x + 34}] $y]}
            east {set rect [list $x [expr {$y - 34}] [expr {$stop + $overrun}] [expr {$y + 34}]]}
            west {set rect [list [expr {$stop - $overrun}] [expr {$y - 34}] $x [expr {$y + 34}]]}
        }
        set clear 1
        dict for {name box} $footprints {
            if {$name ne $owner && [spacing $rect $box] < $metal_space} {
                set clear 0
            }
        }
        if {$clear} {
            lassign $rect x1 y1 x2 y2
            lappend choices [list [expr {$x2 - $x1 + $y2 - $y1}] $side $rect]
        }
    }
    if {[llength $choices] == 0} {
        error "$owner: the bar of $net has no clear way to its ring"
    }
    lassign [lindex [lsort -integer -index 0 $choices] 0] length side rect
    paint_rect m3 {*}$rect

    # Tie to the ring, or keep the last ring width at the edge as the pin
    lassign $rect x1 y1 x2 y2
    set pin {}
    if {!$is_pin} {
        set stop [side_at $side $offset $width $height]
        if {$side in {north south}} {
            via2_at [expr {($x1 + $x2) / 2}] $stop
        } else {
            via2_at $stop [expr {($y1 + $y2) / 2}]
        }
    } else {
        switch $side {
            north {set pin [list m3 $x1 [expr {$y2 - $ring_width}] $x2 $y2]}
            south {set pin [list m3 $x1 $y1 $x2 [expr {$y1 + $ring_width}]]}
            east {set pin [list m3 [expr {$x2 - $ring_width}] $y1 $x2 $y2]}
            west {set pin [list m3 $x1 $y1 [expr {$x1 + $ring_width}] $y2]}
        }
    }
    return [list $rect $pin]
}

# Metal4 rectangles of a path
proc path_rects {points} {
    global wire_half
    set rects {}
    foreach {xa ya} [lrange $points 0 end-2] {xb yb} [lrange $points 2 end] {
        lappend rects [list [expr {min($xa, $xb) - $wire_half}] [expr {min($ya, $yb) - $wire_half}] \
            [expr {max($xa, $xb) + $wire_half}] [expr {max($ya, $yb) + $wire_half}]]
    }
    return $rects
}

# Length a path runs beside the legs of other wires, parallel and within beside_reach
proc beside_length {points legs} {
    global beside_reach
    set total 0
    foreach {xa ya} [lrange $points 0 end-2] {xb yb} [lrange $points 2 end] {
        foreach leg $legs {
            lassign $leg xc yc xd yd
            if {$ya == $yb && $yc == $yd && abs($ya - $yc) < $beside_reach} {
                set run [expr {min(max($xa, $xb), max($xc, $xd)) - max(min($xa, $xb), min($xc, $xd))}]
            } elseif {$xa == $xb && $xc == $xd && abs($xa - $xc) < $beside_reach} {
                set run [expr {min(max($ya, $yb), max($yc, $yd)) - max(min($ya, $yb), min($yc, $yd))}]
            } else {
                continue
            }
            incr total [expr {max(0, $run)}]
        }
    }
    return $total
}

# Length of a leg over the cells, and its clearance from the cells' bars that run along it
proc leg_over {leg cells} {
    lassign $leg xa ya xb yb
    set over 0
    set clearance 1000000
    foreach cell $cells {
        lassign $cell box bars
        lassign $box x1 y1 x2 y2
        if {$ya == $yb} {
            set run [expr {min(max($xa, $xb), $x2) - max(min($xa, $xb), $x1)}]
            set inside [expr {$ya > $y1 && $ya < $y2}]
        } else {
            set run [expr {min(max($ya, $yb), $y2) - max(min($ya, $yb), $y1)}]
            set inside [expr {$xa > $x1 && $xa < $x2}]
        }
        if {!$inside || $run <= 0} continue
        incr over $run
        foreach bar $bars {
            lassign $bar xc yc xd yd
            if {$ya == $yb && $yc == $yd &&
                min(max($xa, $xb), max($xc, $xd)) > max(min($xa, $xb), min($xc, $xd))} {
                set clearance [expr {min($clearance, abs($yc - $ya))}]
            } elseif {$xa == $xb && $xc == $xd &&
                min(max($ya, $yb), max($yc, $yd)) > max(min($ya, $yb), min($yc, $yd))} {
                set clearance [expr {min($clearance, abs($xc - $xa))}]
            }
        }
    }
    return [list $over $clearance]
}

# List two-bend metal4 paths of the given length, best of each shape first. A better
# path runs less beside other loop wires, then has its middle leg less over the cells,
# farther from their bars and nearer the middle.
proc loop_paths {from to length blocked legs outline cells} {
    global leg_least metal_space
    lassign $from xa ya
    lassign $to xb yb
    lassign $outline left bottom right top
    set extra [expr {$length - abs($xb - $xa) - abs($yb - $ya)}]
    set candidates {}
    foreach axis {x y} {
        if {$axis eq "x"} {
            lassign [lsort -integer [list $xa $xb]] low high
        } else {
            lassign [lsort -integer [list $ya $yb]] low high
        }

        # List the middle-leg positions: outside the span for a detour, inside for a step
        set middles {}
        if {$extra >= 2 * $leg_least} {
            lappend middles [expr {$high + $extra / 2}] [expr {$low - $extra / 2}]
        } else {
            for {set middle [expr {$low + $leg_least}]} {$middle <= $high - $leg_least} {incr middle 10} {
                lappend middles $middle
            }
        }

        foreach middle $middles {
            set shape $axis[expr {$middle > $high ? "high" : $middle < $low ? "low" : "step"}]
            if {$axis eq "x"} {
                set points [list $xa $ya $middle $ya $middle $yb $xb $yb]
            } else {
                set points [list $xa $ya $xa $middle $xb $middle $xb $yb]
            }

            # Keep every leg long enough to be a bend and the path over the pairs
            set usable 1
            foreach {xc yc} [lrange $points 0 end-2] {xd yd} [lrange $points 2 end] {
                if {abs($xd - $xc) + abs($yd - $yc) < $leg_least} {set usable 0}
            }
            foreach {x y} $points {
                if {$x < $left || $x > $right || $y < $bottom || $y > $top} {set usable 0}
            }
            if {!$usable} continue

            # Keep metal4 spacing to the other pins and wires
            foreach rect [path_rects $points] {
                foreach other $blocked {
                    if {[spacing $rect $other] < $metal_space} {set usable 0}
                }
            }
            if {!$usable} continue
            lassign [leg_over [lrange $points 2 5] $cells] over clearance
            lappend candidates [list [beside_length $points $legs] $over [expr {-$clearance}] \
                [expr {abs(2 * $middle - $low - $high)}] $shape $points]
        }
    }

    # Rank, then keep the best of each shape
    foreach index {3 2 1 0} {
        set candidates [lsort -integer -index $index $candidates]
    }
    set paths {}
    set shapes {}
    foreach candidate $candidates {
        if {[lindex $candidate 4] ni $shapes} {
            lappend shapes [lindex $candidate 4]
            lappend paths [lindex $candidate 5]
        }
    }
    return $paths
}

# Route the loop wires {from to pads} in order, going back to an earlier wire's next
# path when a later wire finds none
proc loop_routes {wires length outline cells {done {}}} {
    if {[llength $done] == [llength $wires]} {
        return $done
    }
    lassign [lindex $wires [llength $done]] from to blocked
    set legs {}
    foreach points $done {
        lappend blocked {*}[path_rects $points]
        foreach {xa ya} [lrange $points 0 end-2] {xb yb} [lrange $points 2 end] {
            lappend legs [list $xa $ya $xb $yb]
        }
    }
    foreach points [loop_paths $from $to $length $blocked $legs $outline $cells] {
        set routes [loop_routes $wires $length $outline $cells [concat $done [list $points]]]
        if {[llength $routes]} {
            return $routes
        }
    }
    return {}
}

# Draw a metal4 loop wire through its corners and return its length
proc loop_wire {net points} {
    via3_at {*}[lrange $points 0 1]
    via3_at {*}[lrange $points end-1 end]
    set length 0
    set longest -1
    foreach {xa ya} [lrange $points 0 end-2] {xb yb} [lrange $points 2 end] rect [path_rects $points] {
        paint_rect m4 {*}$rect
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

# Place the pairs over the bias and wire the block
proc top_build {block pair pins bias_plan pairs rename bias_nets cluster} {
    global ring_width cell_gap line_width wire_half metal_space ports stage_cell iface_cell bias_cell corner_place
    set bars [dict get $pair bars]
    set bias_width [dict get $bias_plan width]
    set bias_height [dict get $bias_plan height]

    # Find the distribution nets
    set shared {}
    foreach port $ports($bias_cell) net $bias_nets {
        if {$net ni {VDD VSS} && $net ni $ports($block)} {
            lappend shared $net
        }
    }
    lassign [block_size $cluster $bias_width $bias_height [llength $shared]] width height
    set margin [core_margin [llength $shared]]
    set offsets [ring_offsets $shared]

    # Draw the bias
    set bias [cell_draw $bias_plan]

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

    # Centre the bias and the pairs above it between the margins
    lassign [dict get $cluster box] x1 y1 x2 y2
    set inner [expr {$width - 2 * $margin}]
    set bias_left [expr {$margin + ($inner - $bias_width) / 2}]
    set bias_top [expr {$margin + $bias_height}]
    set dx [expr {$margin + ($inner - ($x2 - $x1)) / 2 - $x1}]
    set dy [expr {$bias_top + $cell_gap - $y1}]
    set footprints [dict create bias [list $bias_left $margin [expr {$bias_left + $bias_width}] $bias_top]]
    foreach corner {apex right left} {
        lassign [dict get $cluster places $corner] orient left bottom w h
        set corner_place($corner) [list $orient [expr {$left + $dx}] [expr {$bottom + $dy}] $w $h]
        dict set footprints $corner [place_box $corner_place($corner)]
    }
    set outline [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]

    open_cell $block

    # Place the cells
    foreach corner {apex right left} {
        set magic_orient [dict get {upright {} clockwise 90 anticlockwise 270} [lindex $corner_place($corner) 0]]
        lassign [corner_point $corner 0 0] px py
        box values ${px}i ${py}i ${px}i ${py}i
        getcell [dict get $pair name] {*}$magic_orient child 0 0 parent ${px}i ${py}i
        identify x$corner
    }
    box values ${bias_left}i ${bias_top}i ${bias_left}i ${bias_top}i
    getcell $bias_cell child 0 0 parent ${bias_left}i ${bias_top}i
    identify xbias

    # Draw the supply rings and the distribution rings inside them
    dict for {net offset} $offsets {
        set thickness [expr {$net in {VDD VSS} ? $ring_width : $line_width}]
        set ring_pin [ring_draw $offset $thickness $width $height]
        if {$net in $ports($block)} {
            set pin_rect($net) $ring_pin
        }
    }

    # Collect the bars with their nets
    set routes {}
    set cells {}
    foreach corner {apex right left} {
        set lines {}
        dict for {port bar} $bars {
            if {$port in {in out}} continue
            lassign $bar x lo hi
            set ends [list [corner_point $corner $x $hi] [corner_point $corner $x $lo]]
            lappend routes $corner [dict get $nets($corner) $port] $ends
            lappend lines [concat {*}$ends]
        }
        lappend cells [list [dict get $footprints $corner] $lines]
    }
    dict for {port bar} [dict get $bias bars] {
        lassign $bar x lo hi
        set x [expr {$bias_left + $x}]
        lappend routes bias [lindex $bias_nets [lsearch $ports($bias_cell) $port]] \
            [list [list $x [expr {$bias_top + $hi}]] [list $x [expr {$bias_top + $lo}]]]
    }

    # Route every bar out to its ring or the block edge
    set drawn {}
    foreach {owner net ends} $routes {
        if {[dict exists $offsets $net]} {
            set route [bar_route $owner $net $ends [dict get $offsets $net] 0 $footprints $width $height]
        } elseif {$net in $ports($block)} {
            set route [bar_route $owner $net $ends 0 1 $footprints $width $height]
            set pin_rect($net) [lindex $route 1]
        } else {
            error "$owner: net $net has no ring and no pin"
        }
        lappend drawn $net [lindex $route 0]
    }

    # Check metal3 spacing between the routes of different nets
    foreach {net rect} $drawn {
        foreach {other_net other} $drawn {
            if {$net ne $other_net && [spacing $rect $other] < $metal_space} {
                error "the metal3 routes of $net and $other_net come closer than 0.3 um"
            }
        }
    }

    # Find the loop pins in the block
    foreach corner {apex right left} {
        set inputs($corner) [corner_point $corner [dict get $pins in_x] [dict get $pins in_y]]
        set outputs($corner) [corner_point $corner [dict get $pins out_x] [dict get $pins out_y]]
    }

    # Route the loop wires round the ring
    set wires {}
    foreach from {apex right left} to {right left apex} {
        set pads {}
        foreach corner {apex right left} {
            foreach point [list $inputs($corner) $outputs($corner)] {
                if {$point ne $outputs($from) && $point ne $inputs($to)} {
                    lassign $point x y
                    lappend pads [list [expr {$x - $wire_half}] [expr {$y - $wire_half}] \
                        [expr {$x + $wire_half}] [expr {$y + $wire_half}]]
                }
            }
        }
        lappend wires [list $outputs($from) $inputs($to) $pads]
    }
    set target [dict get $cluster target]
    set routes [loop_routes $wires $target $outline $cells]
    if {[llength $routes] == 0} {
        error "no set of two-bend loop wires of [to_microns $target] um fits round the pairs"
    }

    # Draw the loop wires
    set lengths [dict create]
    foreach from {apex right left} points $routes {
        set net [dict get $nets($from) out]
        dict set lengths $net [loop_wire $net $points]
    }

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
    return [dict create width $width height $height lengths $lengths]
}
