namespace eval escal {
    namespace export rect via1 poly_contact

    # row template
    variable site_width 0.48
    variable row_height 3.78
    variable rail_width 0.44
    variable nwell_bottom 1.75
    variable nwell_top_one_row 4.17
    variable nwell_top_two_rows 5.81
    variable nwell_overhang 0.24
    variable psd_overhang 0.07
    variable psd_rail_half 0.18
    variable psd_band_bottom 1.76
    variable psd_band_top 3.60
    variable rail_tap_half 0.15
    variable tap_pitch 20.0
    variable pin_pitch 0.48

    # second supply
    variable island_bottom 0.90
    variable island_top 6.66
    variable island_side_margin 2.10
    variable island_clearance 1.80
    # a neighbour's N+ Activ may be thick-oxide (NW.d1), and may lie beside
    # the edge below the rows, where the kit's wells never reach
    variable extension_side_margin 0.62
    variable bar_offset 0.48
    variable bar_width 0.20

    # layout rules the procedures draw to (SG13G2 layout rules)
    variable contact 0.16
    variable diff_contact_enclosure 0.07
    variable gate_contact_space 0.11
    variable poly_contact_enclosure 0.07
    variable metal1_end_enclosure 0.05
    variable poly_endcap 0.18
    variable poly_diff_space 0.07
    variable via1_area 0.20
    variable via1_pad 0.30

    variable cell ""
    variable cell_width 0
    variable rows 1
    variable implants {}
    variable islands {}
    variable ports {}
}

proc escal::um {value} {
    return [format %.3fum $value]
}

proc escal::rect {layer x1 y1 x2 y2} {
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "empty $layer rectangle $x1 $y1 $x2 $y2 in $escal::cell"
    }
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc escal::height {} {
    variable rows
    variable row_height
    return [expr {$rows * $row_height}]
}

# cell frame

proc escal::begin {name rows sites ports {class CORE}} {
    variable cell $name
    variable site_width
    set escal::ports $ports
    set escal::rows $rows
    set escal::cell_width [expr {$sites * $site_width}]
    set escal::implants {}
    set escal::islands {}
    cellname create $name
    load $name -silent
    box values 0um 0um [um $escal::cell_width] [um [height]]
    units internal
    property FIXED_BBOX [box values]
    units microns
    property LEFclass $class
    property LEFsite CoreSite
    property LEFsymmetry [expr {$rows == 2 ? "X" : "X Y"}]
}

proc escal::rails {} {
    variable cell_width
    variable rail_width
    variable row_height
    variable rows
    set half [expr {$rail_width / 2.0}]
    for {set edge 0} {$edge <= $rows} {incr edge} {
        set y [expr {$edge * $row_height}]
        set net [expr {$edge % 2 ? "VDD" : "VSS"}]
        rect metal1 0 [expr {$y - $half}] $cell_width [expr {$y + $half}]
        pin $net [expr {$edge % 2 ? "power" : "ground"}] inout metal1 \
            0 [expr {$y - $half}] $cell_width [expr {$y + $half}]
        if {$net eq "VSS"} {
            psd_strip $y
        }
    }
}

# implants

proc escal::implant {x1 y1 x2 y2} {
    variable implants
    lappend implants [list $x1 $y1 $x2 $y2]
}

proc escal::psd_strip {y} {
    variable cell_width
    variable psd_overhang
    variable psd_rail_half
    implant [expr {-$psd_overhang}] [expr {$y - $psd_rail_half}] \
        [expr {$cell_width + $psd_overhang}] [expr {$y + $psd_rail_half}]
}

# pSD over the PMOS of one row, from x1 (or the left overhang) to the right overhang
proc escal::psd_band {row {x1 ""} {x2 ""}} {
    variable cell_width
    variable psd_overhang
    variable psd_band_bottom
    variable psd_band_top
    variable row_height
    if {$x1 eq ""} {set x1 [expr {-$psd_overhang}]}
    if {$x2 eq ""} {set x2 [expr {$cell_width + $psd_overhang}]}
    if {$row % 2 == 0} {
        set y1 [expr {$row * $row_height + $psd_band_bottom}]
        set y2 [expr {$row * $row_height + $psd_band_top}]
    } else {
        set y1 [expr {($row + 1) * $row_height - $psd_band_top}]
        set y2 [expr {($row + 1) * $row_height - $psd_band_bottom}]
    }
    implant $x1 $y1 $x2 $y2
}

# wells

proc escal::nwell_band {{x1 ""} {x2 ""}} {
    variable cell_width
    variable nwell_overhang
    variable nwell_bottom
    variable nwell_top_one_row
    variable nwell_top_two_rows
    variable rows
    if {$x1 eq ""} {set x1 [expr {-$nwell_overhang}]}
    if {$x2 eq ""} {set x2 [expr {$cell_width + $nwell_overhang}]}
    set top [expr {$rows == 2 ? $nwell_top_two_rows : $nwell_top_one_row}]
    rect nwell $x1 $nwell_bottom $x2 $top
    return [list $x1 $nwell_bottom $x2 $top]
}

# a well inside the island window and at least margin from both side edges
proc escal::check_well {what x1 y1 x2 y2 margin} {
    variable cell_width
    variable island_bottom
    variable island_top
    if {$y1 < $island_bottom - 1e-6 || $y2 > $island_top + 1e-6} {
        error "$what $y1..$y2 leaves the window $island_bottom..$island_top"
    }
    if {$x1 < $margin - 1e-6 || $x2 > $cell_width - $margin + 1e-6} {
        error "$what $x1..$x2 is closer than $margin to a side edge"
    }
}

# distance between two rectangles, zero where they touch or overlap
proc escal::spacing {first second} {
    lassign $first ax1 ay1 ax2 ay2
    lassign $second bx1 by1 bx2 by2
    set dx [expr {max($bx1 - $ax2, $ax1 - $bx2, 0.0)}]
    set dy [expr {max($by1 - $ay2, $ay1 - $by2, 0.0)}]
    return [expr {hypot($dx, $dy)}]
}

# the island must keep its margins to both side edges and the VDD band
proc escal::island {x1 y1 x2 y2 band} {
    variable island_side_margin
    variable island_clearance
    check_well island $x1 $y1 $x2 $y2 $island_side_margin
    set gap [spacing [list $x1 $y1 $x2 $y2] $band]
    if {$gap < $island_clearance - 1e-6} {
        error "island is [format %.3f $gap] from the VDD band, under $island_clearance"
    }
    rect nwell $x1 $y1 $x2 $y2
    lappend escal::islands [list $x1 $y1 $x2 $y2]
}

# The VDD band grown up and down past the rows, so that a stack of PMOS can run
# from the VDD rail to within NW.c of the window. It keeps to the island window
# (so it clears an island across a VSS edge as an island does), NW.d1 from
# either side edge, and the island clearance from every island already drawn,
# and it must overlap the band.
proc escal::well_extension {x1 y1 x2 y2 band} {
    variable extension_side_margin
    variable island_clearance
    variable islands
    check_well "well extension" $x1 $y1 $x2 $y2 $extension_side_margin
    lassign $band bx1 by1 bx2 by2
    if {$x2 <= $bx1 || $x1 >= $bx2 || $y2 <= $by1 || $y1 >= $by2} {
        error "well extension does not overlap the VDD band"
    }
    foreach island $islands {
        set gap [spacing [list $x1 $y1 $x2 $y2] $island]
        if {$gap < $island_clearance - 1e-6} {
            error "well extension is [format %.3f $gap] from an island, under $island_clearance"
        }
    }
    rect nwell $x1 $y1 $x2 $y2
}

# contacts

# a column of cuts from y1 to y2 (cut area), Metal1 over it with its end enclosure
proc escal::contact_column {type x y1 y2} {
    variable contact
    variable metal1_end_enclosure
    set half [expr {$contact / 2.0}]
    rect $type [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    rect metal1 [expr {$x - $half}] [expr {$y1 - $metal1_end_enclosure}] \
        [expr {$x + $half}] [expr {$y2 + $metal1_end_enclosure}]
}

# a row of cuts from x1 to x2, Metal1 over it with its end enclosure
proc escal::contact_row {type y x1 x2} {
    variable contact
    variable metal1_end_enclosure
    set half [expr {$contact / 2.0}]
    rect $type $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    rect metal1 [expr {$x1 - $metal1_end_enclosure}] [expr {$y - $half}] \
        [expr {$x2 + $metal1_end_enclosure}] [expr {$y + $half}]
}

# poly contact centred on (x, y) with its poly pad
proc escal::poly_contact {x y} {
    variable contact
    variable poly_contact_enclosure
    variable metal1_end_enclosure
    set half [expr {$contact / 2.0}]
    set pad [expr {$half + $poly_contact_enclosure}]
    rect poly [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect pc [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect metal1 [expr {$x - $half - $metal1_end_enclosure}] [expr {$y - $half}] \
        [expr {$x + $half + $metal1_end_enclosure}] [expr {$y + $half}]
}

# via1 with its Metal1 pad at Metal1's minimum area; the Metal2 pad alone is
# under Metal2's minimum area, so the via must sit on a Metal2 wire
proc escal::via1 {x y} {
    variable via1_area
    variable via1_pad
    set half [expr {$via1_area / 2.0}]
    set pad [expr {$via1_pad / 2.0}]
    rect via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect metal1 [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect metal2 [expr {$x - $half}] [expr {$y - $pad}] [expr {$x + $half}] [expr {$y + $pad}]
}

# transistors

proc escal::device_layers {type} {
    switch -- $type {
        nmos {return {ndiff nfet ndc}}
        pmos {return {pdiff pfet pdc}}
        default {error "unknown device type $type"}
    }
}

# the contact pad, whether the finger is narrower than it, and the contact's
# distance from the gate
proc escal::contact_gap {w} {
    variable contact
    variable diff_contact_enclosure
    variable gate_contact_space
    variable poly_diff_space
    set pad [expr {$contact + 2 * $diff_contact_enclosure}]
    set narrow [expr {$w < $pad - 1e-6}]
    set gap [expr {$narrow ? $poly_diff_space + $diff_contact_enclosure : $gate_contact_space}]
    return [list $pad $narrow $gap]
}

# A MOS with vertical gate fingers. (x, y) is the lower left corner of its
# channel and w the width of one finger. A finger narrower than a contact
# gets dog-bone pads at its columns, set back from the gate so the poly
# keeps Gat.d to them. Where a rail crosses the finger, cuts stop at cut_top
# below it or start at cut_bottom above it.
# Returns a dict with the x of each source/drain column (left to right), the
# x span of each gate, and the channel's extent.
proc escal::mos {type x y w l fingers {cut_top ""} {cut_bottom ""}} {
    variable contact
    variable diff_contact_enclosure
    lassign [device_layers $type] diff fet cut
    lassign [contact_gap $w] pad narrow gap
    set end [expr {$diff_contact_enclosure + $contact + $gap}]
    set inner [expr {$contact + 2 * $gap}]
    set length [expr {2 * $end + $fingers * $l + ($fingers - 1) * $inner}]
    rect $diff $x $y [expr {$x + $length}] [expr {$y + $w}]

    set columns {}
    set gates {}
    set column [expr {$x + $diff_contact_enclosure + $contact / 2.0}]
    set gate [expr {$x + $end}]
    for {set finger 0} {$finger < $fingers} {incr finger} {
        lappend columns $column
        lappend gates [list $gate [expr {$gate + $l}]]
        rect $fet $gate $y [expr {$gate + $l}] [expr {$y + $w}]
        set column [expr {$gate + $l + $gap + $contact / 2.0}]
        set gate [expr {$gate + $l + $inner}]
    }
    lappend columns $column

    if {$narrow} {
        set middle [expr {$y + $w / 2.0}]
        set cuts_bottom [expr {$middle - $contact / 2.0}]
        set cuts_top [expr {$middle + $contact / 2.0}]
        foreach column $columns {
            rect $diff [expr {$column - $pad / 2.0}] [expr {$middle - $pad / 2.0}] \
                [expr {$column + $pad / 2.0}] [expr {$middle + $pad / 2.0}]
        }
    } else {
        set cuts_bottom [expr {$y + $diff_contact_enclosure}]
        set cuts_top [expr {$y + $w - $diff_contact_enclosure}]
    }
    if {$cut_top ne ""} {
        set cuts_top [expr {min($cuts_top, $cut_top)}]
    }
    if {$cut_bottom ne ""} {
        set cuts_bottom [expr {max($cuts_bottom, $cut_bottom)}]
    }
    foreach column $columns {
        contact_column $cut $column $cuts_bottom $cuts_top
    }
    return [dict create columns $columns gates $gates \
        x1 $x y1 $y x2 [expr {$x + $length}] y2 [expr {$y + $w}] \
        cuts [list $cuts_bottom $cuts_top]]
}

# A one-finger MOS with its gate across, so the current runs up the cell:
# (x, y) is the lower left corner of the channel's bottom contact pad. Long
# channels fit this way where they would not fit across a row. Returns a dict
# with the channel's centre x, the y of its bottom and top contacts, and the
# gate's rectangle.
proc escal::mos_across {type x y w l} {
    variable contact
    variable diff_contact_enclosure
    variable poly_endcap
    lassign [device_layers $type] diff fet cut
    lassign [contact_gap $w] pad narrow gap
    set width [expr {max($w, $pad)}]
    set centre [expr {$x + $width / 2.0}]
    set bottom [expr {$y + $diff_contact_enclosure + $contact / 2.0}]
    set gate_bottom [expr {$bottom + $contact / 2.0 + $gap}]
    set gate_top [expr {$gate_bottom + $l}]
    set top [expr {$gate_top + $gap + $contact / 2.0}]
    set y2 [expr {$top + $contact / 2.0 + $diff_contact_enclosure}]

    set left [expr {$centre - $w / 2.0}]
    set right [expr {$centre + $w / 2.0}]
    rect $diff $left $y $right $y2
    rect $fet $left $gate_bottom $right $gate_top
    foreach contact_y [list $bottom $top] {
        rect $diff [expr {$centre - $pad / 2.0}] [expr {$contact_y - $pad / 2.0}] \
            [expr {$centre + $pad / 2.0}] [expr {$contact_y + $pad / 2.0}]
        contact_column $cut $centre [expr {$contact_y - $contact / 2.0}] [expr {$contact_y + $contact / 2.0}]
    }
    set gate [list [expr {$left - $poly_endcap}] $gate_bottom [expr {$right + $poly_endcap}] $gate_top]
    rect poly {*}$gate
    return [dict create x $centre bottom $bottom top $top gate $gate y1 $y y2 $y2]
}

# poly endcaps on the side of the gates that has no bar
proc escal::gate_caps {device side} {
    variable poly_endcap
    foreach gate [dict get $device gates] {
        lassign $gate x1 x2
        if {$side eq "below"} {
            set edge [dict get $device y1]
            rect poly $x1 [expr {$edge - $poly_endcap}] $x2 $edge
        } else {
            set edge [dict get $device y2]
            rect poly $x1 $edge $x2 [expr {$edge + $poly_endcap}]
        }
    }
}

proc escal::tap_layers {type} {
    switch -- $type {
        ntap {return {nsd nsc}}
        ptap {return {psd psc}}
        default {error "unknown tap type $type"}
    }
}

# a well tie of the given span with one row of cuts along it
proc escal::tap {type x1 y1 x2 y2} {
    variable diff_contact_enclosure
    lassign [tap_layers $type] diff cut
    rect $diff $x1 $y1 $x2 $y2
    contact_row $cut [expr {($y1 + $y2) / 2.0}] \
        [expr {$x1 + $diff_contact_enclosure}] [expr {$x2 - $diff_contact_enclosure}]
}

# A well tie under a rail, from x1 to x2. Its cuts sit at 0.24 um past each
# site edge, where cells across the rail put theirs, so that cuts in
# neighbouring rows never come closer than Cnt.b.
proc escal::rail_tap {type edge x1 x2} {
    variable site_width
    variable contact
    variable diff_contact_enclosure
    variable rail_tap_half
    variable row_height
    lassign [tap_layers $type] diff cut
    set y [expr {$edge * $row_height}]
    rect $diff $x1 [expr {$y - $rail_tap_half}] $x2 [expr {$y + $rail_tap_half}]
    set reach [expr {$contact / 2.0 + $diff_contact_enclosure}]
    set half [expr {$contact / 2.0}]
    set first [expr {int(ceil(($x1 + $reach) / $site_width - 0.5 - 1e-9))}]
    for {set site $first} {1} {incr site} {
        set x [expr {($site + 0.5) * $site_width}]
        if {$x + $reach > $x2 + 1e-9} break
        rect $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# second supply on Metal2, over the full height
proc escal::bar {net} {
    variable bar_offset
    variable bar_width
    set x1 [expr {$bar_offset - $bar_width / 2.0}]
    set x2 [expr {$bar_offset + $bar_width / 2.0}]
    rect metal2 $x1 0 $x2 [height]
    pin $net power inout metal2 $x1 0 $x2 [height]
}

# ports, numbered in the schematic's order so that the LEF lists them so too
proc escal::pin {net use direction layer x1 y1 x2 y2} {
    variable ports
    set index [lsearch -exact $ports $net]
    if {$index < 0} {
        error "$net is not a port of $escal::cell"
    }
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $net FreeSans 0.1 0 0 0 center $layer
    port make [expr {$index + 1}]
    port class $direction
    port use $use
}

# a net name for an inner net, so probes and the extracted netlist use it
proc escal::name {net layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $net FreeSans 0.1 0 0 0 center $layer
}

# output

proc escal::finish {} {
    variable cell
    variable implants
    select top cell
    file mkdir build/mag build/gds
    gds write build/gds/$cell.gds
    save [file normalize build/mag/$cell.mag]
    set out [open build/gds/$cell.implant w]
    foreach rectangle $implants {
        puts $out [join $rectangle " "]
    }
    close $out
}
