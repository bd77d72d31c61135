# Channel routing and cell assembly

# Routing pitches (internal units)
set track_pitch 84
set channel_edge 52
set column_pitch 140
set column_half 34

# Pack devices into rows no wider than the limit
proc pack_rows {cellname specs limit {mode width}} {
    set sized {}
    foreach spec $specs {
        set geometry [device_cell ${cellname}_[dict get $spec name] $spec]
        lassign [dict get $geometry diffusion] dx1
        lassign [lindex [dict get $geometry contacts] end] cx1 cy1 cx2
        lassign [dict get $geometry outline] ox1 oy1 ox2 oy2
        lappend sized [list [expr {($cx1 + $cx2) / 2 - $dx1 + 140}] [expr {$oy2 - $oy1}] $spec]
    }
    set rows {}
    if {$mode eq "height"} {

        # Fill rows tallest first
        set widths {}
        foreach item [lsort -integer -decreasing -index 1 $sized] {
            lassign $item width height spec
            if {[llength $rows] == 0 || [lindex $widths end] + $width > $limit} {
                lappend rows {}
                lappend widths 0
            }
            lset rows end [concat [lindex $rows end] [list $spec]]
            lset widths end [expr {[lindex $widths end] + $width}]
        }
    } else {

        # Fill the narrowest row, widest first
        set total 0
        foreach item $sized {
            incr total [lindex $item 0]
        }
        set count [expr {max(1, int(ceil(double($total) / $limit)))}]
        set rows [lrepeat $count {}]
        set widths [lrepeat $count 0]
        foreach item [lsort -integer -decreasing -index 0 $sized] {
            lassign $item width height spec
            set narrowest 0
            for {set index 1} {$index < $count} {incr index} {
                if {[lindex $widths $index] < [lindex $widths $narrowest]} {
                    set narrowest $index
                }
            }
            lset rows $narrowest [concat [lindex $rows $narrowest] [list $spec]]
            lset widths $narrowest [expr {[lindex $widths $narrowest] + $width}]
        }
    }

    # Keep the sizing order in a row
    set ordered {}
    foreach row $rows {
        set names {}
        foreach spec $row {
            lappend names [dict get $spec name]
        }
        set kept {}
        foreach spec $specs {
            if {[dict get $spec name] in $names} {
                lappend kept $spec
            }
        }
        lappend ordered $kept
    }
    return $ordered
}

# Assign nets to tracks by the left-edge rule
proc assign_tracks {intervals} {
    set ends {}
    set tracks [dict create]
    foreach item [lsort -integer -index 1 $intervals] {
        lassign $item net left right
        set chosen -1
        for {set index 0} {$index < [llength $ends]} {incr index} {
            if {$left >= [lindex $ends $index] + 28} {
                set chosen $index
                break
            }
        }
        if {$chosen < 0} {
            lappend ends $right
            set chosen [expr {[llength $ends] - 1}]
        } else {
            lset ends $chosen $right
        }
        dict set tracks $net $chosen
    }
    return [list [llength $ends] $tracks]
}

# Give each metal3 net its own column
proc assign_columns {wanted left right} {
    global column_pitch
    set slots {}
    for {set x $left} {$x <= $right} {incr x $column_pitch} {
        lappend slots $x
    }
    set columns [dict create]

    foreach item [lsort -real -index 1 $wanted] {
        lassign $item net desired
        if {[llength $slots] == 0} {
            set x [expr {[tcl::mathfunc::max {*}[dict values $columns]] + $column_pitch}]
            dict set columns $net $x
            continue
        }
        set best 0
        for {set index 1} {$index < [llength $slots]} {incr index} {
            if {abs([lindex $slots $index] - $desired) < abs([lindex $slots $best] - $desired)} {
                set best $index
            }
        }
        dict set columns $net [lindex $slots $best]
        set slots [lreplace $slots $best $best]
    }
    return $columns
}

# Via boxes centred on a point
proc via1_at {x y} {
    paint_rect m1 [expr {$x - 26}] [expr {$y - 38}] [expr {$x + 26}] [expr {$y + 38}]
    paint_rect via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
}

proc via2_at {x y} {
    paint_rect via2 [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
}

proc via3_at {x y} {
    paint_rect via3 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
}

# Plan a cell: rows, channels, columns and port bars
proc cell_plan {name specs ports options} {
    global track_pitch channel_edge column_half
    set row_limit [dict get $options row_limit]
    set guard [expr {[dict exists $options guard] ? [dict get $options guard] : ""}]

    # Pack rows, p rows on top
    set pfets {}
    set nfets {}
    foreach spec $specs {
        if {[string index [dict get $spec type] 0] eq "p"} {lappend pfets $spec} else {lappend nfets $spec}
    }
    set rows {}
    foreach group [list $pfets $nfets] polarity {p n} {
        if {[llength $group] == 0} continue
        set mode [expr {[dict exists $options packing] ? [dict get $options packing] : "width"}]
        foreach members [pack_rows $name $group $row_limit $mode] {
            lappend rows [row_plan $name $members]
        }
    }

    # Align rows and find the width
    set x0 53
    set inset [expr {$guard ne "" ? 130 : 0}]
    set x0 [expr {$x0 + $inset}]
    set width 0
    foreach row $rows {
        set width [expr {max($width, $x0 + [lindex [dict get $row ring] 2] + 53)}]
    }
    set width [expr {$width + $inset}]

    # Collect terminals by channel
    set channel_terms [dict create]
    set net_channels [dict create]
    set net_xs [dict create]
    for {set r 0} {$r < [llength $rows]} {incr r} {
        dict set channel_terms "$r up" {}
        dict set channel_terms "$r down" {}
        foreach terminal [dict get [lindex $rows $r] terminals] {
            lassign $terminal net x dir
            dict lappend channel_terms "$r $dir" [lreplace $terminal 1 1 [expr {$x0 + $x}]]
            if {![dict exists $net_channels $net] || "$r $dir" ni [dict get $net_channels $net]} {
                dict lappend net_channels $net "$r $dir"
            }
            dict lappend net_xs $net [expr {$x0 + $x}]
        }
    }

    # Choose metal3 columns
    set wanted {}
    dict for {net chans} $net_channels {
        if {[llength $chans] > 1 || $net in $ports} {
            set xs [lsort -integer [dict get $net_xs $net]]
            lappend wanted [list $net [lindex $xs [expr {[llength $xs] / 2}]]]
        }
    }
    foreach port $ports {
        if {![dict exists $net_channels $port]} {
            error "cell $name: port $port has no terminal"
        }
    }
    set columns [assign_columns $wanted [expr {$x0 + $column_half}] [expr {$width - $column_half}]]
    dict for {net x} $columns {
        set width [expr {max($width, $x + $column_half + 20)}]
    }

    # Assign tracks
    set channel_tracks [dict create]
    dict for {chan terms} $channel_terms {
        set spans [dict create]
        foreach terminal $terms {
            lassign $terminal net x
            if {[dict exists $spans $net]} {
                lassign [dict get $spans $net] lo hi
                dict set spans $net [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
            } else {
                dict set spans $net [list $x $x]
            }
        }
        set intervals {}
        dict for {net span} $spans {
            lassign $span lo hi
            if {[dict exists $columns $net]} {
                set cx [dict get $columns $net]
                set lo [expr {min($lo, $cx)}]
                set hi [expr {max($hi, $cx)}]
            }
            lappend intervals [list $net [expr {$lo - 40}] [expr {$hi + 40}]]
        }
        dict set channel_tracks $chan [list [assign_tracks $intervals] $intervals]
    }

    # Stack channels and rows top down
    set y 0
    set row_y {}
    set track_y [dict create]
    for {set r 0} {$r < [llength $rows]} {incr r} {
        set row [lindex $rows $r]
        foreach side {up down} {
            lassign [dict get $channel_tracks "$r $side"] assignment
            lassign $assignment count tracks
            set height [expr {$count > 0 ? 2 * $channel_edge + ($count - 1) * $track_pitch : 2 * $channel_edge}]
            if {$side eq "down"} {
                set top [expr {$y}]
            } else {
                if {$r == 0} {set y [expr {$y - $inset}]}
                set top $y
            }
            dict for {net index} $tracks {
                if {$side eq "up"} {
                    dict set track_y "$r $side $net" [expr {$top - $height + $channel_edge + $index * $track_pitch}]
                } else {
                    dict set track_y "$r $side $net" [expr {$top - $channel_edge - $index * $track_pitch}]
                }
            }
            set y [expr {$top - $height}]
            if {$side eq "up"} {
                set centre [expr {$y - [dict get $row high]}]
                lappend row_y $centre
                set y [expr {$centre + [dict get $row low]}]
            }
        }
    }
    set bottom [expr {$y - $inset}]

    # Span the columns; port bars run full height unless stubbed
    set spans [dict create]
    set bars [dict create]
    dict for {net x} $columns {
        set ys {}
        dict for {key ty} $track_y {
            if {[lindex $key 2] eq $net} {lappend ys $ty}
        }
        set lo [expr {[tcl::mathfunc::min {*}$ys] - 41}]
        set hi [expr {[tcl::mathfunc::max {*}$ys] + 41}]
        if {$hi - $lo < 360} {
            set mid [expr {($hi + $lo) / 2}]
            set lo [expr {$mid - 180}]
            set hi [expr {$mid + 180}]
        }
        if {$net in $ports} {
            set lo $bottom
            set hi 0
        }
        dict set spans $net [list $x $lo $hi]
        if {$net in $ports} {
            dict set bars $net [list $x $lo $hi]
        }
    }
    return [dict create name $name ports $ports guard $guard rows $rows \
        x0 $x0 width $width bottom $bottom height [expr {-$bottom}] row_y $row_y \
        columns $columns spans $spans bars $bars \
        channel_terms $channel_terms channel_tracks $channel_tracks track_y $track_y]
}

# Draw a planned cell
proc cell_draw {plan} {
    global column_half
    dict with plan {}

    # Report rows and track counts
    for {set r 0} {$r < [llength $rows]} {incr r} {
        set names {}
        foreach device [dict get [lindex $rows $r] devices] {
            lappend names [lindex [split [dict get $device name] _] end]
        }
        set up [lindex [dict get $channel_tracks "$r up"] 0 0]
        set down [lindex [dict get $channel_tracks "$r down"] 0 0]
        puts "ring3: $name row $r ($names), tracks above $up, below $down"
    }

    # Start the cell
    open_cell $name

    # Draw the guard ring first. The ring generator fills its inside with substrate,
    # which would erase n-wells drawn before it.
    set ring_box {}
    if {$guard ne ""} {
        set ring_box [list 60 [expr {$bottom + 60}] [expr {$width - 60}] -60]
        tap_ring {*}$ring_box n 1
    }

    # Draw the rows
    for {set r 0} {$r < [llength $rows]} {incr r} {
        row_draw [lindex $rows $r] $x0 [lindex $row_y $r]
    }

    # Merge n-wells of adjacent p rows
    for {set r 1} {$r < [llength $rows]} {incr r} {
        set upper [lindex $rows [expr {$r - 1}]]
        set lower [lindex $rows $r]
        if {[dict get $upper polarity] eq "p" && [dict get $lower polarity] eq "p"} {
            set yu [expr {[lindex $row_y [expr {$r - 1}]] + [lindex [dict get $upper ring] 1] - 53}]
            set yl [expr {[lindex $row_y $r] + [lindex [dict get $lower ring] 3] + 53}]
            set right [expr {$x0 + min([lindex [dict get $upper ring] 2], [lindex [dict get $lower ring] 2]) + 53}]
            paint_rect nwell [expr {$x0 - 53}] $yl $right $yu
        }
    }

    # Route the channels and tie the rings
    dict for {chan terms} $channel_terms {
        lassign $chan r side
        set row [lindex $rows $r]
        set yc [lindex $row_y $r]
        lassign [dict get $row ring] rx1 ry1 rx2 ry2
        set ring_y [expr {$side eq "up" ? $yc + $ry2 : $yc + $ry1}]
        lassign [dict get $channel_tracks $chan] assignment intervals
        foreach item $intervals {
            lassign $item net lo hi
            set ty [dict get $track_y "$r $side $net"]
            paint_rect m2 $lo [expr {$ty - 28}] $hi [expr {$ty + 28}]
        }
        foreach terminal $terms {
            lassign $terminal net x dir from kind
            set ty [dict get $track_y "$r $side $net"]
            set from [expr {$yc + $from}]
            if {$side eq "up"} {
                paint_rect m1 [expr {$x - 23}] $from [expr {$x + 23}] [expr {$ty + 38}]
            } else {
                paint_rect m1 [expr {$x - 23}] [expr {$ty - 38}] [expr {$x + 23}] $from
            }
            via1_at $x $ty
            if {$net eq [dict get $row ring_net]} {
                paint_rect mcon [expr {$x - 17}] [expr {$ring_y - 17}] [expr {$x + 17}] [expr {$ring_y + 17}]
            }
        }
    }

    # Draw the columns
    dict for {net span} $spans {
        lassign $span x lo hi
        dict for {key ty} $track_y {
            if {[lindex $key 2] eq $net} {via2_at $x $ty}
        }
        paint_rect m3 [expr {$x - $column_half}] $lo [expr {$x + $column_half}] $hi
        if {$net in $ports} {
            box values [expr {$x - $column_half}]i ${lo}i [expr {$x + $column_half}]i ${hi}i
            label $net c m3
        }

        # Tie the guard ring under its net's column
        if {$guard ne "" && $net eq $guard} {
            set gy [lindex $ring_box 1]
            via2_at $x $gy
            via1_at $x $gy
            paint_rect m2 [expr {$x - 40}] [expr {$gy - 28}] [expr {$x + 40}] [expr {$gy + 28}]
        }
    }

    save
    return [dict create name $name bars $bars width $width height [expr {-$bottom}] \
        rows [llength $rows]]
}

