# Devices, rows and rings

# Internal units per micron (5 nm grid)
set grid [expr {round(1.0 / [cif scale out])}]

proc to_internal {microns} {
    return [expr {round($microns * $::grid)}]
}

proc to_microns {internal} {
    return [format %.3f [expr {double($internal) / $::grid}]]
}

# Open a cell saved under the build folder
proc open_cell {name} {
    if {$name ni [cellname list allcells]} {
        cellname create $name
    }
    load $name -quiet
    cellname filepath $name $::build_mag
}

# Paint a rectangle given in internal units
proc paint_rect {layer x1 y1 x2 y2} {
    box values ${x1}i ${y1}i ${x2}i ${y2}i
    paint $layer
}

# Find internal units per lambda, the default unit of .mag files
box values 0 0 1 1
set lambda [lindex [box values] 2]

# Read the rectangles of a saved .mag file by layer
proc mag_rects {path} {
    set rects [dict create]
    set layer ""
    set scale $::lambda
    set handle [open $path]
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> numerator denominator]} {
            set scale [expr {$::lambda * $numerator / $denominator}]
        }
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend rects $layer [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
                [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        }
    }
    close $handle
    return $rects
}

proc union_rects {rects} {
    lassign [lindex $rects 0] a b c d
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set a [expr {min($a, $x1)}]
        set b [expr {min($b, $y1)}]
        set c [expr {max($c, $x2)}]
        set d [expr {max($d, $y2)}]
    }
    return [list $a $b $c $d]
}

# Merge slices of each contact column
proc merge_columns {rects} {
    set merged [dict create]
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set key "$x1 $x2"
        if {[dict exists $merged $key]} {
            lassign [dict get $merged $key] a b c d
            dict set merged $key [list $x1 [expr {min($b, $y1)}] $x2 [expr {max($d, $y2)}]]
        } else {
            dict set merged $key $rect
        }
    }
    return [lsort -integer -index 0 [dict values $merged]]
}

# Draw one device with the PDK generator in its own cell
proc device_cell {name spec} {
    global build_mag device_cache
    if {[info exists device_cache($name)]} {
        return $device_cache($name)
    }
    set type [dict get $spec type]
    set generator sky130::sky130_fd_pr__$type
    set params [dict merge [${generator}_defaults] [dict create \
        w [dict get $spec w] l [dict get $spec l] nf [dict get $spec fingers] m 1 \
        guard 0 topc 1 botc 1 viagate 0 viasrc 100 viadrn 100]]

    # Draw only the gate contact that is routed
    if {[dict exists $spec pads]} {
        dict set params topc [expr {[dict get $spec pads] eq "top"}]
        dict set params botc [expr {[dict get $spec pads] eq "bottom"}]
    }

    # Keep one mcon at the routed end of each contact. A "+" via sits at the bottom
    # end and a "-" via at the top end, so drain and source metal never run side by side.
    if {[dict exists $spec facing]} {
        lassign [expr {[dict get $spec facing] eq "up" ? {-1 +1} : {+1 -1}}] toward away
        if {[dict exists $spec drains] && [dict get $spec drains] eq "inner"} {
            dict set params viasrc $toward
            dict set params viadrn $away
        } else {
            dict set params viadrn $toward
            dict set params viasrc $away
        }
    }

    # Generate and save the device cell
    open_cell $name
    box values 0 0 0 0
    ${generator}_draw $params
    save

    # Read back contacts, gate pads and outline
    set rects [mag_rects $build_mag/$name.mag]
    set polarity [string index $type 0]
    set contacts [merge_columns [dict get $rects ${polarity}diffc]]
    set top {}
    set bottom {}
    set pads [expr {[dict exists $rects polycont] ? [dict get $rects polycont] : {}}]
    foreach pad $pads {
        if {[lindex $pad 1] > 0} {lappend top $pad} else {lappend bottom $pad}
    }
    set outline {}
    foreach layer [dict keys $rects] {
        if {$layer ni {nwell error_p checkpaint}} {
            lappend outline {*}[dict get $rects $layer]
        }
    }
    set diffusion [union_rects [concat [dict get $rects ${polarity}diff] $contacts]]

    # Check the contact count against the finger count
    if {[llength $contacts] != [dict get $spec fingers] + 1} {
        error "device $name: [llength $contacts] diffusion contacts for [dict get $spec fingers] fingers"
    }
    set device_cache($name) [dict create contacts $contacts top $top bottom $bottom \
        outline [union_rects $outline] diffusion $diffusion]
    return $device_cache($name)
}

# Plan a row of one device type and list its terminals
proc row_plan {cellname specs {facing up}} {
    set polarity [string index [dict get [lindex $specs 0] type] 0]
    set away [expr {$facing eq "up" ? "down" : "up"}]
    set ring_net [dict get [lindex $specs 0] b]
    set placed {}
    set terminals {}
    set cursor 75
    set top 0
    set bottom 0
    foreach spec $specs {
        if {[dict get $spec b] ne $ring_net} {
            error "row of $cellname mixes bodies $ring_net and [dict get $spec b]"
        }
        set name ${cellname}_[dict get $spec name]
        set geometry [device_cell $name $spec]
        set origin [expr {$cursor - [lindex [dict get $geometry diffusion] 0]}]

        # List drains on the facing side and sources away
        set parity [expr {[dict exists $spec drains] && [dict get $spec drains] eq "inner"}]
        set index 0
        foreach contact [dict get $geometry contacts] {
            lassign $contact x1 y1 x2 y2
            set x [expr {$origin + ($x1 + $x2) / 2}]
            set drain [expr {$index % 2 == $parity}]
            set side [expr {$drain ? $facing : $away}]
            set net [dict get $spec [expr {$drain ? "d" : "s"}]]

            set from [expr {$side eq "up" ? $y2 + 12 : $y1 - 12}]
            lappend terminals [list $net $x $side $from stripe]
            incr index
        }

        # Put the gate link right of the last contact, taken out on the facing side
        lassign [lindex [dict get $geometry contacts] end] x1 y1 x2 y2
        set link [expr {$origin + ($x1 + $x2) / 2 + 84}]
        if {$facing eq "up"} {
            set from [expr {[lindex [lindex [dict get $geometry top] 0] 3] + 12}]
        } else {
            set from [expr {[lindex [lindex [dict get $geometry bottom] 0] 1] - 12}]
        }
        lappend terminals [list [dict get $spec g] $link $facing $from gate]

        lassign [dict get $geometry outline] ox1 oy1 ox2 oy2
        set top [expr {max($top, $oy2)}]
        set bottom [expr {min($bottom, $oy1)}]
        lappend placed [dict create name $name origin $origin link $link geometry $geometry]
        set cursor [expr {$link + 56}]
    }
    set right [expr {$cursor - 56 + 72}]
    set clearance [expr {$polarity eq "p" ? 40 : 65}]
    set ring [list 0 [expr {$bottom - $clearance}] $right [expr {$top + $clearance}]]

    # Add a spare tie when no terminal shares the ring net
    set tied 0
    foreach terminal $terminals {
        if {[lindex $terminal 0] eq $ring_net} {set tied 1}
    }
    if {!$tied} {
        lappend terminals [list $ring_net 20 down [expr {[lindex $ring 1] + 29}] tie]
    }

    set margin [expr {$polarity eq "p" ? 17 + 36 : 17}]
    return [dict create polarity $polarity ring_net $ring_net facing $facing devices $placed \
        terminals $terminals ring $ring margin $margin \
        width [expr {$right + 2 * $margin}] \
        low [expr {[lindex $ring 1] - $margin}] high [expr {[lindex $ring 3] + $margin}]]
}

# Draw a tap ring on its contact centre lines with the PDK ring generator
proc tap_ring {x1 y1 x2 y2 polarity {metal 0}} {
    if {$polarity eq "p"} {
        set types {plus_diff_type nsd plus_contact_type nsc sub_type nwell \
            guard_sub_type nwell guard_sub_surround 0.18}
    } else {
        set types {plus_diff_type psd plus_contact_type psc sub_type psub}
    }
    set params [dict merge $sky130::ruleset $types [dict create full_metal 1 \
        rlcov 100 tbcov 100 viagb 0 viagt 0 viagl 0 viagr 0]]
    set cx [expr {($x1 + $x2) / 2}]
    set cy [expr {($y1 + $y2) / 2}]
    box values ${cx}i ${cy}i ${cx}i ${cy}i
    sky130::guard_ring [to_microns [expr {$x2 - $x1}]] [to_microns [expr {$y2 - $y1}]] $params

    # Drop the fixed outline the ring generator sets on the cell
    property FIXED_BBOX {}

    # Cover the ring with metal1
    if {$metal} {
        paint_rect m1 [expr {$x1 - 23}] [expr {$y1 - 23}] [expr {$x2 + 23}] [expr {$y1 + 23}]
        paint_rect m1 [expr {$x1 - 23}] [expr {$y2 - 23}] [expr {$x2 + 23}] [expr {$y2 + 23}]
        paint_rect m1 [expr {$x1 - 23}] [expr {$y1 - 23}] [expr {$x1 + 23}] [expr {$y2 + 23}]
        paint_rect m1 [expr {$x2 - 23}] [expr {$y1 - 23}] [expr {$x2 + 23}] [expr {$y2 + 23}]
    }
}

# Draw a planned row centred on (x0, y0)
proc row_draw {row x0 y0} {
    foreach device [dict get $row devices] {
        set origin [expr {$x0 + [dict get $device origin]}]
        set link [expr {$x0 + [dict get $device link]}]
        set geometry [dict get $device geometry]

        # Place the generated device
        box values ${origin}i ${y0}i ${origin}i ${y0}i
        getcell [dict get $device name] child 0 0 parent ${origin}i ${y0}i

        # Strap the gate pads on li and join them at the link. Short fingers get
        # their poly contacts alternately top and bottom, so both straps are needed.
        set low {}
        set high {}
        foreach side {top bottom} {
            set pads [dict get $geometry $side]
            if {[llength $pads] == 0} continue
            set left [lindex [lindex [lsort -integer -index 0 $pads] 0] 0]
            lassign [lindex $pads 0] px1 py1 px2 py2
            paint_rect li [expr {$origin + $left - 16}] [expr {$y0 + $py1}] \
                [expr {$link + 17}] [expr {$y0 + $py2}]
            lappend low [expr {$y0 + $py1}]
            lappend high [expr {$y0 + $py2}]
        }
        paint_rect li [expr {$link - 17}] [tcl::mathfunc::min {*}$low] \
            [expr {$link + 17}] [tcl::mathfunc::max {*}$high]

        # Drop an mcon for the gate column
        set side [expr {[dict get $row facing] eq "up" ? "top" : "bottom"}]
        lassign [lindex [dict get $geometry $side] 0] px1 py1 px2 py2
        paint_rect mcon [expr {$link - 17}] [expr {$y0 + $py1}] [expr {$link + 17}] [expr {$y0 + $py2}]
        paint_rect m1 [expr {$link - 23}] [expr {$y0 + $py1 - 12}] [expr {$link + 23}] [expr {$y0 + $py2 + 12}]
    }

    # Draw the tap ring and the n-well
    lassign [dict get $row ring] rx1 ry1 rx2 ry2
    tap_ring [expr {$x0 + $rx1}] [expr {$y0 + $ry1}] [expr {$x0 + $rx2}] [expr {$y0 + $ry2}] \
        [dict get $row polarity]
    if {[dict get $row polarity] eq "p"} {
        paint_rect nwell [expr {$x0 + $rx1 - 53}] [expr {$y0 + $ry1 - 53}] \
            [expr {$x0 + $rx2 + 53}] [expr {$y0 + $ry2 + 53}]
    }
}

# List a cell's devices with renamed nets
proc device_specs {cell {rename {}}} {
    global devices device
    set specs {}
    foreach name $devices($cell) {
        set spec [dict create name $name {*}$device($cell,$name)]
        foreach terminal {d g s b} {
            set net [dict get $spec $terminal]
            if {[dict exists $rename $net]} {
                dict set spec $terminal [dict get $rename $net]
            }
        }
        lappend specs $spec
    }
    return $specs
}
