# Stage and interface pair cell

# Nets each pair device must have, terminal by terminal
set pair_topology {
    MPS {d x g vbp s VDD b VDD}
    MPC {d out g vbc s x b VDD}
    MD {d out g in s VSS b VSS}
    MCL {d out g out s VSS b VSS}
    MRN {d iface_m g out s VSS b VSS}
    MRC {d iface_r g iface_vcn s iface_m b VSS}
    MRP {d iface_r g vbp s VDD b VDD}
    MON {d iface_out g iface_r s VSS b VSS}
    MOP {d iface_out g iface_r s VDD b VDD}
}

# Nets that change in a stage without the cascode MPC, where MPS drives out itself
set bare_topology {MPS {d out}}

# Contact sides and gate pads: facing is where a device's drain mcons sit
set pair_options {
    MPS {facing down pads top}
    MPC {facing down pads top}
    MD {facing up drains inner}
    MCL {facing up pads top}
    MRN {facing up drains inner}
    MRC {facing up drains inner}
    MRP {facing down drains inner pads top}
    MON {facing up drains inner pads top}
    MOP {facing down drains inner pads none}
}

# Sizes the pair cell draws. Each row is a device (* for every device without a row of its
# own for that size and relation), an optional condition on another device being drawn,
# a size, a relation, a value in um or fingers, and the reason. The sweep script reads this
# table too, so keep one row to a line.
set pair_sizes {
    *               w       grid 0.01  {the device generator rounds a size to 0.01 um, so the drawn device would differ from the schematic}
    *               l       grid 0.01  {the device generator rounds a size to 0.01 um, so the drawn device would differ from the schematic}
    *               w       min  0.42  {0.42 um is the kit's minimum width}
    *               w       max  4     {wider devices were not drawn yet}
    *               l       min  0.15  {0.15 um is the kit's minimum length}
    *               l       max  2     {longer devices were not drawn yet}
    *               fingers max  8     {more fingers were not drawn yet}
    MPS with MPC    fingers is   3     {its stack node joins MPS columns 0 and 2 to MPC columns 1 and 3, and its source drops use columns 1 and 3}
    MPS with MPC    l       min  0.3   {the top gate contacts of neighbouring fingers are closer than the contact spacing below 0.3 um}
    MPS without MPC fingers is   1     {its drain drop to the output bus and its source drop use columns 0 and 1 only}
    MPS             l       max  4     {longer devices were not drawn yet}
    MPC             fingers is   3     {its stack node joins MPC columns 1 and 3 to MPS columns 0 and 2, and its drains drop to the output bus from columns 0 and 2}
    MPC             l       min  0.3   {the top gate contacts of neighbouring fingers are closer than the contact spacing below 0.3 um}
    MRC             fingers is   1     {MRN's drain bus runs at the height of r, so only MRC column 1 can reach r}
    MRP             fingers max  2     {r is wired to MRP column 1 alone, the drain of both fingers}
    MRP             l       min  0.75  {a shorter MRP brings its source drop at column 0 within the metal1 spacing of the vbp via stack}
    MRP             l       max  4     {longer devices were not drawn yet}
    MON             fingers is   1     {MON is wired on columns 0 and 1 only}
    MOP             fingers is   1     {MOP is wired on columns 0 and 1 only}
}

# Words for a size in the refusal messages
set size_words {
    fingers {"has %s" "" more fewer}
    w {"is %s um wide" " um" wider narrower}
    l {"is %s um long" " um" longer shorter}
}

proc fingers_text {count} {
    return [expr {$count == 1 ? "1 finger" : "$count fingers"}]
}

proc pair_refuse {text reason} {
    error "pair cell: $text because $reason"
}

# Rows of the size table as lists of device, condition, size, relation, value and reason
proc size_rows {} {
    global pair_sizes
    set rows {}
    foreach line [split $pair_sizes "\n"] {
        if {[string trim $line] eq ""} continue
        if {[llength $line] == 5} {
            lassign $line name size relation value reason
            set condition {}
        } elseif {[llength $line] == 7 && [lindex $line 1] in {with without}} {
            lassign $line name word other size relation value reason
            set condition [list $word $other]
        } else {
            error "pair cell: size table row not readable: [string trim $line]"
        }
        lappend rows [list $name $condition $size $relation $value $reason]
    }
    return $rows
}

# Check a row's condition against the devices drawn
proc row_holds {condition sizes} {
    if {$condition eq ""} {return 1}
    lassign $condition word other
    return [expr {[dict exists $sizes $other] == ($word eq "with")}]
}

# Refuse every size the pair cell does not draw, before any device is generated
proc pair_check_sizes {specs} {
    global pair_topology size_words
    set sizes [dict create]
    foreach spec $specs {
        set device [dict get $spec name]
        foreach size {fingers w l} {
            if {![dict exists $spec $size]} {
                error "pair cell: $device has no $size"
            }
            set value [dict get $spec $size]
            if {$size eq "fingers"} {
                if {![string is digit -strict $value] || $value < 1} {
                    error "pair cell: $device has '$value' fingers, not a whole number of one or more"
                }
            } elseif {![string is double -strict $value] || $value <= 0} {
                error "pair cell: $device $size is '$value', not a positive number"
            }
            dict set sizes $device $size $value
        }
    }
    foreach device [dict keys $pair_topology] {
        if {![dict exists $sizes $device] && $device ne "MPC"} {
            error "pair cell: $device is missing from the pair's devices"
        }
    }

    # Keep the rows whose condition holds
    set rows {}
    foreach row [size_rows] {
        if {[row_holds [lindex $row 1] $sizes]} {lappend rows $row}
    }

    # Per-device limits, in grid units for w and l
    dict for {device values} $sizes {
        set own [dict create]
        foreach row $rows {
            lassign $row name condition size relation
            if {$name eq $device} {dict set own "$size $relation" 1}
        }
        foreach row $rows {
            lassign $row name condition size relation limit reason
            if {$name ne $device && ($name ne "*" || [dict exists $own "$size $relation"])} continue
            set value [dict get $values $size]
            lassign [dict get $size_words $size] phrase unit more fewer
            set shown [expr {$size eq "fingers" ? [fingers_text $value] : $value}]
            set have "$device [format $phrase $shown]"
            if {$relation eq "grid"} {
                if {abs($value / $limit - round($value / $limit)) > 1e-6} {
                    pair_refuse "$have, the pair draws multiples of $limit um" $reason
                }
                continue
            }
            if {$size eq "fingers"} {
                set have_units $value
                set limit_units $limit
            } else {
                set have_units [to_internal $value]
                set limit_units [to_internal $limit]
            }
            switch $relation {
                is {set refused [expr {$have_units != $limit_units}]; set draws "$limit$unit"}
                min {set refused [expr {$have_units < $limit_units}]; set draws "$limit$unit or $more"}
                max {set refused [expr {$have_units > $limit_units}]; set draws "$limit$unit or $fewer"}
                default {error "pair cell: size table has relation '$relation'"}
            }
            if {$refused} {
                pair_refuse [string trimright "$have, the pair draws $draws [join $condition]"] $reason
            }
        }
    }

    # Joint limits from the placement, in grid units. The generator puts the contact
    # columns of a device l + 0.29 um apart. The MOP and vbp limits keep 0.01 um in hand
    # over the metal spacing.
    dict for {device values} $sizes {
        set pitch($device) [expr {[to_internal [dict get $values l]] + 58}]
    }
    set md_fingers [dict get $sizes MD fingers]
    set mcl_fingers [dict get $sizes MCL fingers]
    set mrn_fingers [dict get $sizes MRN fingers]

    # Without MPC, MPS's drain drops onto the output bus at MD column 1, at least 0.56 um left of
    # the out pin, and MPS's n-well stays inside the cell
    if {[dict exists $sizes MPC]} {

        # MPC's drain drop at column 2 against the out pin's via stack over MCL's drain
        set offset [expr {($md_fingers - 1) * $pitch(MD) + 112 - 2 * $pitch(MPC)}]
        if {$offset < -49 || ($offset > 49 && $offset < 77)} {
            pair_refuse "MD with [fingers_text $md_fingers] of [dict get $sizes MD l] um and MPC\
                [dict get $sizes MPC l] um long put MPC's drain drop at column 2 [to_microns $offset] um\
                left of the out pin, the pair draws offsets of -0.245 to 0.245 um, or of 0.385 um or more" \
                "the drop must join the out pin's via stack on the output bus or clear it by the metal1 spacing"
        }

        # MPS's stack node bar against MPC's column 1
        if {$pitch(MPC) - $pitch(MPS) > 23} {
            pair_refuse "MPS is [dict get $sizes MPS l] um long and MPC [dict get $sizes MPC l] um long,\
                the pair draws MPS at most 0.115 um shorter than MPC" \
                "the stack node bar from MPS column 0 to MPC column 3 must reach MPC column 1"
        }

        # MPS's n-well against the left edge of the cell
        set room [expr {61 + $pitch(MD) + 3 * $pitch(MPC) - 2 * $pitch(MPS)}]
        if {$room < 0} {
            pair_refuse "MPS is [dict get $sizes MPS l] um long with MD at [dict get $sizes MD l] um and MPC at\
                [dict get $sizes MPC l] um, the pair draws MPS up to\
                [to_microns [expr {((61 + $pitch(MD) + 3 * $pitch(MPC)) / 2 - 58) / 2 * 2}]] um long" \
                "MPS's n-well would reach past the left edge of the cell"
        }
        set stage_span [expr {3 * $pitch(MPC) + $pitch(MPS)}]
    } else {
        set stage_span $pitch(MPS)
    }

    # MRP's drain column lines up with MRC's unless MPS pushes MRP further right
    set shift [expr {max(0, $stage_span + $pitch(MRP) + 112 - (($md_fingers - 1) * $pitch(MD) \
        + $mcl_fingers * $pitch(MCL) + $mrn_fingers * $pitch(MRN) + $pitch(MRC) + 392))}]

    # MOP's source drop against MRP's drain drop to r
    set clear [expr {168 + ($pitch(MON) - $pitch(MOP)) / 2 - $shift}]
    if {$clear < 76} {
        pair_refuse "MOP [dict get $sizes MOP l] um long over MON [dict get $sizes MON l] um long puts its source\
            drop [to_microns $clear] um right of MRP's drain drop, which MPS pushes [to_microns $shift] um\
            right of MRC's drain, the pair draws 0.38 um or more" \
            "MOP's source drop must clear r by the metal1 spacing"
    }

    # MRP's vbp via stack against the VDD bar's via stack
    set apart [expr {$shift + $pitch(MRC) - 472}]
    if {abs($apart) < 94} {
        pair_refuse "MRC [dict get $sizes MRC l] um long puts MRP's vbp via stack [to_microns $apart] um from the\
            VDD bar's, after a push of [to_microns $shift] um by MPS, the pair draws 0.47 um or more either side" \
            "the two via stacks must clear each other by the metal2 spacing"
    }
}

# Rule values (internal units)
set pair_rule [dict create diff_space 54 li_space 34 li_half 17 well_ndiff 68 poly_space 42 \
    poly_pad 10 tap_gap 60 bar_pitch 130 bar_half 34]

# Paint in pair coordinates
proc pp {layer x1 y1 x2 y2} {
    global pair_dx pair_dy
    paint_rect $layer [expr {min($x1, $x2) + $pair_dx}] [expr {min($y1, $y2) + $pair_dy}] \
        [expr {max($x1, $x2) + $pair_dx}] [expr {max($y1, $y2) + $pair_dy}]
}

proc pp_mcon {x y} {
    pp mcon [expr {$x - 17}] [expr {$y - 17}] [expr {$x + 17}] [expr {$y + 17}]
    pp m1 [expr {$x - 23}] [expr {$y - 29}] [expr {$x + 23}] [expr {$y + 29}]
}

proc pp_m1 {x1 y1 x2 y2} {
    pp m1 [expr {$x1 - 23}] [expr {$y1 - 23}] [expr {$x2 + 23}] [expr {$y2 + 23}]
}

# Stack from m1 up to m2 or m3 at a point, with via sizes as Magic draws them
proc pp_stack {x y {top m3}} {
    pp via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
    pp m1 [expr {$x - 26}] [expr {$y - 38}] [expr {$x + 26}] [expr {$y + 38}]
    pp m2 [expr {$x - 32}] [expr {$y - 40}] [expr {$x + 32}] [expr {$y + 40}]
    if {$top eq "m2"} return
    pp_via2 $x $y
}

proc pp_via2 {x y} {
    pp m2 [expr {$x - 32}] [expr {$y - 40}] [expr {$x + 32}] [expr {$y + 40}]
    pp via2 [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
    pp m3 [expr {$x - 33}] [expr {$y - 33}] [expr {$x + 33}] [expr {$y + 33}]
}

# Tap strip under a metal1 rail, contacts along its length
proc pp_tap {x1 x2 yc polarity} {
    set contact [expr {$polarity eq "p" ? "psc" : "nsc"}]
    set diffusion [expr {$polarity eq "p" ? "psd" : "nsd"}]
    pp $diffusion $x1 [expr {$yc - 17}] $x2 [expr {$yc + 17}]
    pp $contact [expr {$x1 + 24}] [expr {$yc - 17}] [expr {$x2 - 24}] [expr {$yc + 17}]
    pp li [expr {$x1 + 8}] [expr {$yc - 17}] [expr {$x2 - 8}] [expr {$yc + 17}]
    pp m1 [expr {$x1 + 8}] [expr {$yc - 35}] [expr {$x2 - 8}] [expr {$yc + 35}]
    for {set x [expr {$x1 + 40}]} {$x + 57 <= $x2} {incr x 72} {
        pp mcon $x [expr {$yc - 17}] [expr {$x + 34}] [expr {$yc + 17}]
    }
}

# Generate the pair devices and check their nets against the fixed topology
proc pair_devices {name specs} {
    global pair_topology pair_options bare_topology
    pair_check_sizes $specs
    set names {}
    foreach spec $specs {
        lappend names [dict get $spec name]
    }

    # Take the stage's nets without MPC
    set topology $pair_topology
    if {"MPC" ni $names} {
        set topology [dict remove $topology MPC]
        dict for {device nets} $bare_topology {
            dict set topology $device [dict merge [dict get $topology $device] $nets]
        }
    }

    set found [dict create]
    foreach spec $specs {
        set device [dict get $spec name]
        if {![dict exists $topology $device]} {
            error "pair cell: device $device has no place in the pair"
        }
        dict for {terminal net} [dict get $topology $device] {
            if {[dict get $spec $terminal] ne $net} {
                error "pair cell: $device $terminal is on [dict get $spec $terminal], the pair needs $net"
            }
        }
        set spec [dict merge $spec [dict get $pair_options $device]]
        dict set found $device [dict merge [device_cell ${name}_$device $spec] \
            [dict create cell ${name}_$device spec $spec]]
    }
    if {[dict size $found] != [dict size $topology]} {
        error "pair cell: expected [dict size $topology] devices, found [dict size $found]"
    }
    return $found
}

# Geometry of a placed device in pair coordinates
proc dev_x {dev index} {
    lassign [lindex [dict get $dev contacts] $index] x1 y1 x2 y2
    return [expr {[dict get $dev x] + ($x1 + $x2) / 2}]
}

proc dev_contact {dev index} {
    lassign [lindex [dict get $dev contacts] $index] x1 y1 x2 y2
    set x [dict get $dev x]
    set y [dict get $dev y]
    return [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
}

proc dev_diff {dev} {
    lassign [dict get $dev diffusion] x1 y1 x2 y2
    set x [dict get $dev x]
    set y [dict get $dev y]
    return [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
}

proc dev_pads {dev side} {
    set pads {}
    foreach pad [dict get $dev $side] {
        lassign $pad x1 y1 x2 y2
        lappend pads [list [expr {[dict get $dev x] + $x1}] [expr {[dict get $dev y] + $y1}] \
            [expr {[dict get $dev x] + $x2}] [expr {[dict get $dev y] + $y2}]]
    }
    return [lsort -integer -index 0 $pads]
}

# Even and odd contact columns of a device, counted from the left
proc even_contacts {dev} {
    set indices {}
    for {set index 0} {$index < [llength [dict get $dev contacts]]} {incr index 2} {lappend indices $index}
    return $indices
}

proc odd_contacts {dev} {
    set indices {}
    for {set index 1} {$index < [llength [dict get $dev contacts]]} {incr index 2} {lappend indices $index}
    return $indices
}

# Mcon on the top or bottom end of a contact column, as the generator sets it
proc contact_end {dev index side} {
    lassign [dev_contact $dev $index] x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2}]
    return [list $x [expr {$side eq "top" ? $y2 - 34 : $y1 + 34}]]
}

# Strap the gate pads of one side on li from x_from to x_to
proc pad_strap {dev side x_from x_to} {
    set pads [dev_pads $dev $side]
    lassign [lindex $pads 0] px1 py1 px2 py2
    set left [expr {min($x_from, [lindex $pads 0 0] - 16)}]
    set right [expr {max($x_to, [lindex $pads end 2] + 16)}]
    pp li $left $py1 $right $py2
    return [list $py1 $py2]
}

# Place the devices, wire the pair and return its plan
proc pair_build {name specs ports} {
    global pair_rule pair_dx pair_dy
    dict with pair_rule {}
    set devs [pair_devices $name $specs]
    set cascode [dict exists $devs MPC]
    set pair_dx 0
    set pair_dy 0

    # Place the nfet row, diffusion tops on y = 0
    foreach device {MD MCL MRN MRC MON} {
        lassign [dict get $devs $device diffusion] dx1 dy1 dx2 dy2
        dict set devs $device y [expr {-$dy2}]
    }
    dict set devs MD x [expr {-[lindex [dict get $devs MD diffusion] 0]}]
    lassign [dev_diff [dict merge [dict get $devs MCL] {x 0 y 0}]] mx1
    dict set devs MCL x [expr {[lindex [dev_diff [dict get $devs MD]] 2] + $diff_space - $mx1}]

    # MRN sits right of its gate link, which passes beside MCL
    set mcl_right [lindex [dev_contact [dict get $devs MCL] end] 2]
    set link_x1 [expr {$mcl_right + 16 + $li_space}]
    set link_x2 [expr {$link_x1 + 2 * $li_half}]
    lassign [lindex [dict get $devs MRN contacts] 0] cx1
    dict set devs MRN x [expr {$link_x2 + $li_space + 16 - $cx1}]

    # MRC clears MRN by the diffusion spacing; its gate link lies to its right
    lassign [dict get $devs MRC diffusion] rx1
    dict set devs MRC x [expr {[lindex [dev_diff [dict get $devs MRN]] 2] + $diff_space - $rx1}]
    set vcn_x1 [expr {[lindex [dev_contact [dict get $devs MRC] end] 2] + 16 + $li_space}]
    set vcn_x2 [expr {$vcn_x1 + 2 * $li_half}]
    lassign [lindex [dict get $devs MON contacts] 0] ox1
    dict set devs MON x [expr {$vcn_x2 + $li_space + 16 - $ox1}]

    # Lower pfet level: MPC over MD, MOP over MON. The generator's n-well reaches 0.31 um
    # below a pfet's diffusion, and MPC's gate end (0.13 um, plus the pads' wider poly
    # enclosure) must clear MD's gate pads.
    set md_pad [lindex [dev_pads [dict get $devs MD] top] 0 3]
    set lower [expr {max($well_ndiff + 64, $md_pad + $poly_pad + $poly_space + 32)}]
    foreach device [expr {$cascode ? {MPC MOP} : {MOP}}] {
        dict set devs $device y [expr {$lower - [lindex [dict get $devs $device diffusion] 1]}]
    }
    if {$cascode} {
        dict set devs MPC x [expr {[dev_x [dict get $devs MD] 1] - [dev_x [dict merge [dict get $devs MPC] {x 0}] 0]}]
    }
    dict set devs MOP x [dict get $devs MON x]

    # Upper pfet level: MPS over MPC, x contacts lined up, MRP to its right with its drain
    # no further left than MRC's, so that r clears MRN's drain bus. MPS's gate end clears
    # MPC's gate pads as above, with 0.02 um to spare. Without MPC, the upper level starts
    # where MPC would.
    if {$cascode} {
        set pad_top [lindex [dev_pads [dict get $devs MPC] top] 0 3]
        set upper [expr {$pad_top + $poly_pad + $poly_space + 36}]
    } else {
        set upper $lower
    }

    # Lift the upper level over a wide MOP too, its gate end 0.13 um above its diffusion
    # and the poly spacing to the upper gates' ends
    set upper [expr {max($upper, [lindex [dev_diff [dict get $devs MOP]] 3] + 26 + $poly_space + 26)}]

    # Line up the top gate pads of MPS and MRP on one vbp strap. The narrower device is
    # lifted off the level's bottom.
    set lowest {}
    foreach device {MPS MRP} {
        set dev [dict get $devs $device]
        lappend lowest [expr {$upper - [lindex [dict get $dev diffusion] 1] + [lindex [dict get $dev top] 0 1]}]
    }
    set pad_y [tcl::mathfunc::max {*}$lowest]
    foreach device {MPS MRP} {
        dict set devs $device y [expr {$pad_y - [lindex [dict get $devs $device top] 0 1]}]
    }
    if {$cascode} {
        dict set devs MPS x [expr {[dev_x [dict get $devs MPC] 3] - [dev_x [dict merge [dict get $devs MPS] {x 0}] 2]}]
    } else {
        dict set devs MPS x [expr {[dev_x [dict get $devs MD] 1] - [dev_x [dict merge [dict get $devs MPS] {x 0}] 0]}]
    }
    lassign [dict get $devs MRP diffusion] px1
    set mrp_x [expr {[lindex [dev_diff [dict get $devs MPS]] 2] + $diff_space - $px1}]
    set mrn_last [expr {[llength [dict get $devs MRN contacts]] - 1}]
    set clear_x [expr {[dev_x [dict get $devs MRN] $mrn_last] + 60 - [dev_x [dict merge [dict get $devs MRP] {x 0}] 1]}]
    set align_x [expr {[dev_x [dict get $devs MRC] 1] - [dev_x [dict merge [dict get $devs MRP] {x 0}] 1]}]
    dict set devs MRP x [expr {max($mrp_x, $clear_x, $align_x)}]

    # Find the extents
    set mps_pad [lindex [dev_pads [dict get $devs MPS] top] 0 3]
    set vdd_y [expr {$mps_pad + $poly_pad + $tap_gap + 17}]
    set low 0
    foreach device {MD MCL MRN MRC MON} {
        foreach pad [dev_pads [dict get $devs $device] bottom] {
            set low [expr {min($low, [lindex $pad 1])}]
        }
    }

    # Keep the VSS tap clear of the gate ends of a wide device with no bottom pads. Its
    # poly still reaches 0.13 um below the diffusion.
    foreach device {MCL MON} {
        set low [expr {min($low, [lindex [dev_diff [dict get $devs $device]] 1] - 26)}]
    }
    set vss_y [expr {$low - $poly_pad - $tap_gap - 17}]
    set in_x [expr {[lindex [dev_diff [dict get $devs MD]] 0] - $li_space - 16 - $li_half}]
    set left [expr {$in_x - 90}]
    set bars_x [expr {[lindex [dev_diff [dict get $devs MRN]] 2] + 60}]
    set bar_names {VSS vbc vbp VDD iface_vcn iface_out}
    set right [expr {$bars_x + ([llength $bar_names] - 1) * $bar_pitch + $bar_half + 40}]
    foreach device {MON MOP MRP} {
        set right [expr {max($right, [lindex [dev_diff [dict get $devs $device]] 2] + 80)}]
    }
    set top [expr {$vdd_y + 35 + 40}]
    set bottom [expr {$vss_y - 35 - 40}]

    # Shift so that the cell's top left corner is the origin
    set pair_dx [expr {-$left}]
    set pair_dy [expr {-$top}]
    open_cell $name

    # Place the devices
    dict for {device dev} $devs {
        set x [expr {[dict get $dev x] + $pair_dx}]
        set y [expr {[dict get $dev y] + $pair_dy}]
        box values ${x}i ${y}i ${x}i ${y}i
        getcell [dict get $dev cell] child 0 0 parent ${x}i ${y}i
    }
    foreach device [dict keys $devs] {
        set $device [dict get $devs $device]
    }

    # Rails and taps
    pp_tap [expr {$left + 40}] [expr {$right - 40}] $vss_y p
    set pfet_right [expr {max([lindex [dev_diff $MOP] 2], [lindex [dev_diff $MRP] 2])}]
    pp_tap [expr {[lindex [dev_diff $MPS] 0] - 60}] [expr {$pfet_right + 60}] $vdd_y n
    pp m1 [expr {$left + 40}] [expr {$vdd_y - 35}] [expr {$right - 40}] [expr {$vdd_y + 35}]
    set well_x1 [expr {[lindex [dev_diff $MPS] 0] - 60 - 36}]
    set well_x2 [expr {$pfet_right + 60 + 36}]
    pp nwell $well_x1 $well_ndiff $well_x2 [expr {$vdd_y + 17 + 36}]

    # Source drops to the rails
    set drops [dict create $vss_y {} $vdd_y {}]
    foreach {device contacts side rail} [list MD [even_contacts $MD] bottom $vss_y MCL [odd_contacts $MCL] bottom $vss_y \
        MRN [even_contacts $MRN] bottom $vss_y MON {0} bottom $vss_y MPS [odd_contacts $MPS] top $vdd_y \
        MRP [even_contacts $MRP] top $vdd_y MOP {0} top $vdd_y] {
        foreach index $contacts {
            lassign [contact_end [set $device] $index $side] x y
            pp_m1 $x $y $x $rail
            dict lappend drops $rail $x
        }
    }

    # Output bus over MD's top gate pads. The drain and source mcons of a short contact
    # are too close for a bus at mcon height.
    set drains {}
    foreach index [odd_contacts $MD] {lappend drains [contact_end $MD $index top]}
    foreach index [even_contacts $MCL] {lappend drains [contact_end $MCL $index top]}
    lassign [lindex [dev_pads $MD top] 0] px1 py1 px2 py2
    set bus_y [expr {($py1 + $py2) / 2}]
    pp_m1 [lindex $drains 0 0] $bus_y [lindex $drains end 0] $bus_y
    foreach drain $drains {
        lassign $drain x y
        pp_m1 $x $y $x $bus_y
    }

    # Drop the pfet drains onto the bus
    set pfet_drains [expr {$cascode ? [list MPC 0 MPC 2] : [list MPS 0]}]
    foreach {device index} $pfet_drains {
        lassign [contact_end [set $device] $index bottom] x y
        pp_m1 $x $bus_y $x $y
    }

    # Tie MCL's gate to its drain on li
    lassign [dev_contact $MCL 0] cx1 cy1 cx2 cy2
    lassign [lindex [dev_pads $MCL top] 0] gx1 gy1 gx2 gy2
    pp li [expr {$cx1 - 16}] $cy2 [expr {$cx2 + 16}] $gy2
    pp li [expr {$cx1 - 16}] $gy1 [expr {$gx2 + 16}] $gy2

    # Strap MRN's gate to MCL's pads, round its left side
    lassign [pad_strap $MRN top [expr {$gx1 - 16}] $link_x2] ty1 ty2
    lassign [pad_strap $MRN bottom $link_x1 $link_x2] by1 by2

    # Join MCL's bottom pads, which short fingers have on every other finger, to MRN's link
    if {[llength [dict get $MCL bottom]]} {
        lassign [pad_strap $MCL bottom $link_x2 $link_x2] cy1 cy2
        set by1 [expr {min($by1, $cy1)}]
    }
    pp li $link_x1 $by1 $link_x2 $ty2

    # Strap MD's gate round its left side and take the input pin there
    set md_left [expr {$in_x - $li_half}]
    lassign [pad_strap $MD top $md_left $md_left] ty1 ty2
    lassign [pad_strap $MD bottom $md_left $md_left] by1 by2
    pp li $md_left $by1 [expr {$in_x + $li_half}] $ty2
    set in_y [expr {($ty1 + $by2) / 2}]
    pp_mcon $in_x $in_y
    pp_stack $in_x $in_y

    # Output pin over MCL's first drain
    set out_x [lindex [contact_end $MCL 0 top] 0]
    pp_stack $out_x $bus_y

    # Join the stack node x between MPC and MPS
    if {$cascode} {
        set x_low [lindex [contact_end $MPC 1 top] 1]
        set x_high [lindex [contact_end $MPS 0 bottom] 1]
        set x_mid [expr {($x_low + $x_high) / 2}]
        foreach point [list [contact_end $MPC 1 top] [contact_end $MPC 3 top] \
            [contact_end $MPS 0 bottom] [contact_end $MPS 2 bottom]] {
            lassign $point x y
            pp_m1 $x $y $x $x_mid
        }
        pp_m1 [lindex [contact_end $MPS 0 bottom] 0] $x_mid [lindex [contact_end $MPC 3 top] 0] $x_mid
    }

    # Join MRN's drains over its top gate pads, as for the output bus, and drop onto
    # MRC's source past MRN's last source column
    lassign [lindex [dev_pads $MRN top] 0] px1 py1 px2 py2
    set m_y [expr {($py1 + $py2) / 2}]
    lassign [contact_end $MRC 0 bottom] cx cy
    pp_m1 [dev_x $MRN 1] $m_y $cx $m_y
    foreach index [odd_contacts $MRN] {
        lassign [contact_end $MRN $index top] x y
        pp_m1 $x $y $x $m_y
    }
    pp_m1 $cx $m_y $cx $cy

    # Strap MRC's gate round its right side
    lassign [pad_strap $MRC top $vcn_x1 $vcn_x2] ty1 ty2
    lassign [pad_strap $MRC bottom $vcn_x1 $vcn_x2] by1 by2
    pp li $vcn_x1 $by1 $vcn_x2 $ty2
    set vcn_y [expr {($ty1 + $by2) / 2}]
    pp_mcon [expr {($vcn_x1 + $vcn_x2) / 2}] $vcn_y

    # Restoring node r: MRP drain down to MRC drain and the inverter gate
    lassign [contact_end $MRP 1 bottom] rx ry
    lassign [contact_end $MRC 1 top] sx sy
    lassign [lindex [dev_pads $MON top] 0] mx1 my1 mx2 my2
    set r_y [expr {($my1 + $my2) / 2}]
    set tap_x [dev_x $MON 0]
    pp_m1 $rx $ry $rx $r_y
    pp_m1 $sx $sy $sx $r_y
    pp_m1 [expr {min($rx, $sx)}] $r_y $tap_x $r_y
    pp_mcon $tap_x $r_y
    pp li [expr {$tap_x - 17}] $my1 [expr {$mx2 + 16}] $my2

    # Carry the inverter gate poly up into MOP
    set gate_x [expr {($mx1 + $mx2) / 2}]
    pp poly [expr {$gate_x - 15}] $my2 [expr {$gate_x + 15}] [lindex [dev_diff $MOP] 1]

    # Inverter drains. A longer MON puts its drain right of MOP's, and pp_m1 needs the
    # left end first.
    lassign [contact_end $MON 1 top] ix iy
    lassign [contact_end $MOP 1 bottom] jx jy
    pp_m1 [expr {min($ix, $jx)}] $iy [expr {max($ix, $jx)}] $jy

    # Port bars on metal3, each net taken up at its own point
    set bars [dict create]
    set index 0
    foreach net $bar_names {
        set x [expr {$bars_x + $index * $bar_pitch}]
        pp m3 [expr {$x - $bar_half}] $bottom [expr {$x + $bar_half}] $top
        dict set bars $net [list [expr {$x + $pair_dx}] [expr {$bottom + $pair_dy}] [expr {$top + $pair_dy}]]
        dict set bar_x $net $x
        incr index
    }
    # Tap vbp on MRP's first pad, clear of MOP's source drop past a second finger
    set vbp_pad [lindex [dev_pads $MRP top] 0]
    lassign [pad_strap $MPS top [lindex [dev_pads $MPS top] 0 0] [lindex $vbp_pad 2]] py1 py2
    pad_strap $MRP top [lindex [dev_pads $MPS top] 0 0] [lindex $vbp_pad 2]
    set vbp_at [list [expr {[lindex $vbp_pad 2] - 60}] [expr {($py1 + $py2) / 2}]]
    set taps [list vbp $vbp_at 1]

    # Take vbc from MPC's strap. Without MPC, the vbc bar only passes through.
    if {$cascode} {
        set vbc_x [expr {[dev_x $MPC 3] + 80}]
        lassign [pad_strap $MPC top [lindex [dev_pads $MPC top] 0 0] [expr {$vbc_x + 17}]] cy1 cy2
        lappend taps vbc [list $vbc_x [expr {($cy1 + $cy2) / 2}]] 1
    }
    lappend taps VSS [list [dict get $bar_x VSS] $vss_y] 0 VDD [list [dict get $bar_x VDD] $vdd_y] 0 \
        iface_vcn [list [expr {($vcn_x1 + $vcn_x2) / 2}] $vcn_y] 0 \
        iface_out [list $ix [expr {($iy + $jy) / 2}]] 0
    foreach {net at contact} $taps {
        lassign $at x y
        if {$contact} {pp_mcon $x $y}
        pp_stack $x $y m2

        # Fill the notch between a rail drop and the rail's via stack, whose metal1 stands
        # 0.015 um past the rail, where the gap is under the metal1 spacing
        if {$net in {VSS VDD}} {
            foreach drop [dict get $drops $y] {
                set gap [expr {abs($drop - $x) - 49}]
                if {$gap > 0 && $gap < 28} {
                    pp m1 [expr {min($drop, $x)}] [expr {$y - 38}] [expr {max($drop, $x)}] [expr {$y + 38}]
                }
            }
        }
        set bx [dict get $bar_x $net]
        pp m2 [expr {min($x, $bx) - 32}] [expr {$y - 32}] [expr {max($x, $bx) + 32}] [expr {$y + 32}]
        pp_via2 $bx $y

        # Widen the metal2 run to the via pads' height where the pads nearly meet, which
        # would leave a notch under the metal2 spacing
        set gap [expr {abs($x - $bx) - 64}]
        if {$gap > 0 && $gap < 28} {
            pp m2 [expr {min($x, $bx)}] [expr {$y - 40}] [expr {max($x, $bx)}] [expr {$y + 40}]
        }
    }

    # Label the ports
    foreach net $bar_names {
        lassign [dict get $bars $net] x lo hi
        box values [expr {$x - $bar_half}]i ${lo}i [expr {$x + $bar_half}]i ${hi}i
        label $net c m3
    }
    foreach {net x y} [list in $in_x $in_y out $out_x $bus_y] {
        pp m3 [expr {$x - 33}] [expr {$y - 75}] [expr {$x + 33}] [expr {$y + 75}]
        box values [expr {$x + $pair_dx - 33}]i [expr {$y + $pair_dy - 33}]i \
            [expr {$x + $pair_dx + 33}]i [expr {$y + $pair_dy + 33}]i
        label $net c m3
    }
    save
    set pins [dict create in_x [expr {$in_x + $pair_dx}] in_y [expr {$in_y + $pair_dy}] \
        out_x [expr {$out_x + $pair_dx}] out_y [expr {$bus_y + $pair_dy}]]
    puts "ring3: pair pins in [to_microns [dict get $pins in_x]] [to_microns [dict get $pins in_y]],\
        out [to_microns [dict get $pins out_x]] [to_microns [dict get $pins out_y]] um"
    return [dict create name $name width [expr {$right - $left}] height [expr {$top - $bottom}] \
        bars $bars pins $pins ports $ports]
}
