# Magic layout scripts of the cells

package require Tcl 8.6
package require dewgm::util
package require dewgm::netlist
package provide dewgm::magic 0.1

namespace eval ::dewgm::magic {
    namespace export cell head plan arrange frame finger unit_shapes dummy_shapes tap_row

    # Generator geometry of nfet_g5v0d10v5 and pfet_g5v0d10v5 with guard 0
    # in nm, read off sky130:: in Magic 8.3 for nf 1 and 2, W 0.5 to 4 um and
    # L 0.5 to 20 um. Strips are measured from the gate edge, gate contacts
    # from the diffusion edge. Strips are alike for both kinds.
    variable diffusion 290
    variable strip_li {60 230}
    variable strip_metal1 {30 260}
    variable strip_overhang 20
    variable gate_inset 20
    variable endcap 130

    # The pfet's gate contact sits 45 nm further out. With contacts on one
    # side only the generator centres the poly, so the diffusion sits
    # (gate_poly - endcap) / 2 off the origin, rounded up to the 5 nm grid.
    # An nfet block is tapped with p-tap to the substrate, a pfet block with
    # n-tap to the n-well.
    variable kinds {
        nfet {gate_li {190 360} gate_poly 440 tap mvpsubdiff tap_cut mvpsubdiffcont}
        pfet {gate_li {235 405} gate_poly 485 tap mvnsubdiff tap_cut mvnsubdiffcont}
    }

    # Thick-oxide diffusion gaps in nm. Magic grows such diffusion by 530 nm
    # and shrinks it back when it writes the HVI, so gaps under hvi_merge
    # close and a whole block gets one HVI shape. The taps keep the gate
    # contacts 235 nm away from a p-tap (licon.9 with psdm.5a) and 190 nm
    # from an n-tap (licon.14), which gives the same least tap gaps for both
    # kinds.
    variable column_gap 420
    variable stack_gap 470
    variable ring_gap 500
    variable tap_above 600
    variable tap_below 600
    variable hvi_merge 1060
    variable least_gap {column_gap 300 stack_gap 470 ring_gap 370 tap_above 595 tap_below 595}

    # A tap narrower than 470 nm gets an HVI widened to 840 nm in the parent
    # only, and Magic then writes the GDS with parent and child disagreeing.
    variable ring_width 500
    variable ring_contact 165
    variable ring_metal1 60
    variable tap_contact 60
    variable contact 170
    variable li_extension 80
    variable metal1_over 30
    variable switch_gap 1700
    variable minimum_length 600

    # N-well past the n-taps (diff/tap.19) and from the n-well to the p-tap
    # guard ring, which keeps the ring 760 nm from every n-tap and p-diffusion
    # in the well (diff/tap.20)
    variable well_over 330
    variable guard_gap 430

    # Rows, buses and routing in nm. The first bus lies one bus pitch above
    # the bias strap.
    variable bus_pitch 460
    variable bus_clear 180
    variable mcon 85
    variable via1 130
    variable pad_long 160
    variable line_half 150
    variable via2 140
    variable via2_over 85
    variable track_pitch 800
    variable track_width 400
    variable track_over 200
    variable channel_gap 600
    variable band_gap 1000
    variable band_pitch 600
    variable top_margin 1000
    variable pin_height 400
}

proc ::dewgm::magic::Um {nanometres} {
    format %.3f [expr {$nanometres / 1000.0}]
}

proc ::dewgm::magic::Rect {layer x0 y0 x1 y1} {
    return "rect $layer [Um $x0] [Um $y0] [Um $x1] [Um $y1]\n"
}

proc ::dewgm::magic::Shape {shape} {
    lassign $shape layer x0 y0 x1 y1
    Rect $layer $x0 $y0 $x1 $y1
}

proc ::dewgm::magic::Unique {items} {
    set result {}
    foreach item $items {
        if {$item ni $result} {
            lappend result $item
        }
    }
    return $result
}

# Tap contacts and metal 1 of a tap row on the rail, in nm below the
# diffusion bottom of the row above:
# {contact_top contact_bottom metal_top metal_bottom}
proc ::dewgm::magic::tap_row {} {
    variable tap_below
    variable tap_contact
    variable contact
    variable metal1_over
    set top [expr {$tap_below + $tap_contact}]
    set bottom [expr {$top + $contact}]
    list $top $bottom [expr {$top - $metal1_over}] [expr {$bottom + $metal1_over}]
}

# Refuse a unit finger off the 10 nm grid or too short for the gate via
# between the strips
proc ::dewgm::magic::Check {name w l} {
    variable minimum_length
    foreach {key value} [list W $w L $l] {
        if {![string is integer -strict $value] || $value <= 0 || $value % 10} {
            ::dewgm::util::fail "magic: $name bank has W = $w nm, L = $l nm; $key must be a positive multiple of 10 nm"
        }
    }
    if {$l < $minimum_length} {
        ::dewgm::util::fail "magic: $name bank has L = $l nm, below the $minimum_length nm that leaves room for the gate via"
    }
}

# Generator geometry of a device kind, with the strap height over the gate
# contact and the offset of the diffusion centre from the cell origin
proc ::dewgm::magic::Device {kind} {
    variable kinds
    variable endcap
    if {![dict exists $kinds $kind]} {
        ::dewgm::util::fail "magic: device kind '$kind' is not one of [join [dict keys $kinds] {, }]"
    }
    set device [dict get $kinds $kind]
    lassign [dict get $device gate_li] low high
    dict set device strap [expr {($low + $high) / 2}]
    dict set device shift [expr {5 * int(ceil(([dict get $device gate_poly] - $endcap) / 10.0))}]
    return $device
}

# Device kind of a bank or switch
proc ::dewgm::magic::Kind {what item} {
    variable kinds
    if {![dict exists $item kind]} {
        ::dewgm::util::fail "magic: $what has no device kind"
    }
    set kind [dict get $item kind]
    if {![dict exists $kinds $kind]} {
        ::dewgm::util::fail "magic: $what has device kind '$kind', not one of [join [dict keys $kinds] {, }]"
    }
    return $kind
}

# Kind shared by every block of a cell, as one well holds all pfet blocks
# and no nfet may stand in it
proc ::dewgm::magic::Cell_kind {bank} {
    set found {}
    dict for {name array} [dict get $bank banks] {
        dict set found [Kind "$name bank" $array] $name
    }
    foreach switch [dict get $bank switches] {
        dict set found [Kind "switch [dict get $switch name]" $switch] "switch [dict get $switch name]"
    }
    if {![dict size $found]} {
        ::dewgm::util::fail "magic: [dict get $bank cell] has neither banks nor switches"
    }
    if {[dict size $found] != 1} {
        ::dewgm::util::fail "magic: [dict get $bank cell] mixes [join [lmap {kind name} $found {string cat "$kind ($name)"}] { and }] blocks"
    }
    lindex [dict keys $found] 0
}

# Pitches and heights of a bank in nm, from the mirror diffusion bottom of a
# row: the cascode diffusion, the gate and bias straps, the leg buses and
# the band up to the next row. The straps lie on the gate contacts.
proc ::dewgm::magic::frame {w l buses {kind nfet}} {
    variable diffusion
    variable column_gap
    variable stack_gap
    variable bus_pitch
    variable bus_clear
    variable pad_long
    variable hvi_merge
    variable least_gap

    # Thick-oxide gaps between their rules and the HVI merge distance
    dict for {name least} $least_gap {
        variable $name
        set gap [set $name]
        if {$gap < $least || $gap >= $hvi_merge} {
            ::dewgm::util::fail "magic: $name of $gap nm is outside $least to [expr {$hvi_merge - 5}] nm"
        }
    }
    if {![string is integer -strict $buses] || $buses < 1} {
        ::dewgm::util::fail "magic: a bank needs at least one leg bus, not '$buses'"
    }
    set device [Device $kind]
    set strap [dict get $device strap]
    set shift [dict get $device shift]

    set cascode [expr {$w + $stack_gap}]
    set top [expr {$cascode + $w}]
    set bus_y {}
    for {set index 1} {$index <= $buses} {incr index} {
        lappend bus_y [expr {$top + $strap + $index * $bus_pitch}]
    }
    set band [expr {[lindex $bus_y end] + $pad_long + $bus_clear + [lindex [tap_row] 3] - $top}]

    dict create kind $kind w $w l $l pitch_x [expr {$l + 2 * $diffusion + $column_gap}] \
        pitch_y [expr {$top + $band}] cascode $cascode top $top band $band \
        gate_y [expr {-$strap}] bias_y [expr {$top + $strap}] buses $bus_y gate_li [dict get $device gate_li] \
        mirror_origin [expr {$w / 2 - $shift}] cascode_origin [expr {$cascode + $w / 2 + $shift}]
}

# Li and metal 1 of one generated finger as the generator draws them, from
# the diffusion bottom centre: {layer x0 y0 x1 y1 terminal}
proc ::dewgm::magic::finger {w l side {kind nfet}} {
    variable strip_li
    variable strip_metal1
    variable strip_overhang
    set half [expr {$l / 2}]
    lassign $strip_li li_in li_out
    lassign $strip_metal1 metal_in metal_out
    set shapes [list \
        [list locali [expr {-$half - $li_out}] -$strip_overhang [expr {-$half - $li_in}] [expr {$w + $strip_overhang}] left] \
        [list locali [expr {$half + $li_in}] -$strip_overhang [expr {$half + $li_out}] [expr {$w + $strip_overhang}] right] \
        [list metal1 [expr {-$half - $metal_out}] 0 [expr {-$half - $metal_in}] $w left] \
        [list metal1 [expr {$half + $metal_in}] 0 [expr {$half + $metal_out}] $w right]]
    lassign [dict get [Device $kind] gate_li] low high
    if {$side eq "bottom"} {
        lappend shapes [list locali -$half -$high $half -$low gate]
    } else {
        lappend shapes [list locali -$half [expr {$w + $low}] $half [expr {$w + $high}] gate]
    }
    return $shapes
}

# Via from a gate contact centred at height y up to its strap
proc ::dewgm::magic::Gate_via {y role} {
    variable mcon
    variable via1
    variable pad_long
    list [list viali -$mcon [expr {$y - $mcon}] $mcon [expr {$y + $mcon}] $role] \
        [list metal1 -$pad_long [expr {$y - $via1}] $pad_long [expr {$y + $via1}] $role] \
        [list via1 -$via1 [expr {$y - $via1}] $via1 [expr {$y + $via1}] $role]
}

# Shapes of a unit stack whose cascode drain goes to bus index, from the
# stack centre and the mirror diffusion bottom. The mirror has its gate
# contact below and the cascode above. The left strips take the source
# down to the tap row and the drain up to the bus.
proc ::dewgm::magic::unit_shapes {frame index} {
    variable strip_li
    variable strip_metal1
    variable via1
    variable pad_long
    variable diffusion

    set half [expr {[dict get $frame l] / 2}]
    set w [dict get $frame w]
    set cascode [dict get $frame cascode]
    set top [dict get $frame top]
    set bus [lindex [dict get $frame buses] $index]
    set row [lindex [tap_row] 3]
    lassign $strip_li li_in li_out
    lassign $strip_metal1 metal_in metal_out
    set column [expr {$half + $diffusion / 2}]

    set shapes [list \
        [list device mirror 0 [dict get $frame mirror_origin]] \
        [list device cascode 0 [dict get $frame cascode_origin]] \
        [list locali [expr {$half + $li_in}] $w [expr {$half + $li_out}] $cascode middle] \
        [list metal1 [expr {$half + $metal_in}] $w [expr {$half + $metal_out}] $cascode middle] \
        [list metal1 [expr {-$half - $metal_out}] -$row [expr {-$half - $metal_in}] 0 source]]
    lappend shapes {*}[Gate_via [dict get $frame gate_y] gate] {*}[Gate_via [dict get $frame bias_y] bias]
    lappend shapes \
        [list metal1 [expr {-$half - $metal_out}] $top [expr {-$half - $metal_in}] [expr {$bus + $pad_long}] drain] \
        [list metal1 [expr {-$column - $via1}] [expr {$bus - $pad_long}] [expr {-$column + $via1}] [expr {$bus + $pad_long}] drain] \
        [list via1 [expr {-$column - $via1}] [expr {$bus - $via1}] [expr {-$column + $via1}] [expr {$bus + $via1}] drain]
    return $shapes
}

# Shapes of a dummy stack. Li joins every strip of both fingers in the gap
# and ties each gate contact to its left strip, and the mirror source goes
# down to the tap row, so that every terminal is on the rail.
proc ::dewgm::magic::dummy_shapes {frame} {
    variable strip_li
    variable strip_metal1

    set half [expr {[dict get $frame l] / 2}]
    set w [dict get $frame w]
    set cascode [dict get $frame cascode]
    set top [dict get $frame top]
    set row [lindex [tap_row] 3]
    lassign $strip_li li_in li_out
    lassign $strip_metal1 metal_in metal_out
    lassign [dict get $frame gate_li] low high
    set reach [expr {-$half + $li_out - $li_in}]

    list \
        [list device mirror 0 [dict get $frame mirror_origin]] \
        [list device cascode 0 [dict get $frame cascode_origin]] \
        [list locali [expr {-$half - $li_out}] $w [expr {$half + $li_out}] $cascode rail] \
        [list locali [expr {-$half - $li_out}] -$high [expr {-$half - $li_in}] 0 rail] \
        [list locali [expr {-$half - $li_out}] -$high $reach -$low rail] \
        [list locali [expr {-$half - $li_out}] $top [expr {-$half - $li_in}] [expr {$top + $high}] rail] \
        [list locali [expr {-$half - $li_out}] [expr {$top + $low}] $reach [expr {$top + $high}] rail] \
        [list metal1 [expr {-$half - $metal_out}] -$row [expr {-$half - $metal_in}] 0 rail]
}

# Tap ring and tap rows of a block between the outer edges x0 and x1, on
# the block's rail. bases are the diffusion bottoms of the rows and one
# more above the last, tops the diffusion tops of the rows. A contacted tap
# row lies under every base, tap fills the band between the rows, and the
# first and last rows are the ring's bottom and top sides.
proc ::dewgm::magic::Ring {x0 x1 bases tops kind net} {
    variable kinds
    variable ring_width
    variable ring_contact
    variable ring_metal1
    variable tap_below
    variable tap_above
    variable li_extension

    set tap [dict get $kinds $kind tap]
    set cut [dict get $kinds $kind tap_cut]
    lassign [tap_row] contact_top contact_bottom metal_top metal_bottom
    set first [lindex $bases 0]
    set last [lindex $bases end]
    set y0 [expr {$first - $tap_below - $ring_width}]
    set y1 [expr {$last - $tap_below}]
    set shapes {}

    # Tap of the sides and bands
    foreach left [list $x0 [expr {$x1 - $ring_width}]] {
        lappend shapes [list $tap $left $y0 [expr {$left + $ring_width}] $y1 $net]
    }
    lappend shapes [list $tap $x0 $y0 $x1 [expr {$first - $tap_below}] $net]
    foreach base [lrange $bases 1 end] top $tops {
        lappend shapes [list $tap $x0 [expr {$top + $tap_above}] $x1 [expr {$base - $tap_below}] $net]
    }

    # Contacts, li, mcon and metal 1 on the sides and rows
    set low [expr {$first - $contact_bottom}]
    set high [expr {$last - $contact_top}]
    foreach left [list [expr {$x0 + $ring_contact}] [expr {$x1 - $ring_width + $ring_contact}]] {
        set right [expr {$left + $ring_width - 2 * $ring_contact}]
        lappend shapes [list $cut $left $low $right $high $net] \
            [list locali $left [expr {$low - $li_extension}] $right [expr {$high + $li_extension}] $net] \
            [list viali $left $low $right $high $net] \
            [list metal1 [expr {$left - $ring_contact + $ring_metal1}] [expr {$first - $metal_bottom}] \
                [expr {$right + $ring_contact - $ring_metal1}] [expr {$last - $metal_top}] $net]
    }
    foreach base $bases {
        set bottom [expr {$base - $contact_bottom}]
        set top [expr {$base - $contact_top}]
        lappend shapes \
            [list $cut [expr {$x0 + $ring_contact}] $bottom [expr {$x1 - $ring_contact}] $top $net] \
            [list locali [expr {$x0 + $ring_contact - $li_extension}] $bottom \
                [expr {$x1 - $ring_contact + $li_extension}] $top $net] \
            [list viali [expr {$x0 + $ring_contact}] $bottom [expr {$x1 - $ring_contact}] $top $net] \
            [list metal1 [expr {$x0 + $ring_metal1}] [expr {$base - $metal_bottom}] \
                [expr {$x1 - $ring_metal1}] [expr {$base - $metal_top}] $net]
    }
    return $shapes
}

# Rail stub of a block: a via from the ring's top left corner to metal 2
proc ::dewgm::magic::Stub {x0 last net} {
    variable ring_width
    variable via1
    variable pad_long
    lassign [tap_row] contact_top contact_bottom
    set x [expr {$x0 + $ring_width / 2}]
    set y [expr {$last - ($contact_top + $contact_bottom) / 2}]
    dict create x $x y $y net $net shapes [list \
        [list metal1 [expr {$x - $via1}] [expr {$y - $pad_long}] [expr {$x + $via1}] [expr {$y + $pad_long}] $net] \
        [list via1 [expr {$x - $via1}] [expr {$y - $via1}] [expr {$x + $via1}] [expr {$y + $via1}] $net]]
}

# N-well over x0 y0 x1 y1 and a closed p-tap guard ring on VSS around it,
# the only tie of the substrate
proc ::dewgm::magic::Guard {x0 y0 x1 y1} {
    variable kinds
    variable guard_gap
    variable ring_width
    variable ring_contact
    variable ring_metal1
    variable li_extension
    variable via1
    variable pad_long

    set tap [dict get $kinds nfet tap]
    set cut [dict get $kinds nfet tap_cut]
    set left [expr {$x0 - $guard_gap - $ring_width}]
    set bottom [expr {$y0 - $guard_gap - $ring_width}]
    set right [expr {$x1 + $guard_gap + $ring_width}]
    set top [expr {$y1 + $guard_gap + $ring_width}]
    set shapes [list [list nwell $x0 $y0 $x1 $y1 AVDD]]

    # Sides as four overlapping strips
    foreach {ax0 ay0 ax1 ay1} [list \
            $left $bottom $right [expr {$bottom + $ring_width}] \
            $left [expr {$top - $ring_width}] $right $top \
            $left $bottom [expr {$left + $ring_width}] $top \
            [expr {$right - $ring_width}] $bottom $right $top] {
        set cx0 [expr {$ax0 + $ring_contact}]
        set cy0 [expr {$ay0 + $ring_contact}]
        set cx1 [expr {$ax1 - $ring_contact}]
        set cy1 [expr {$ay1 - $ring_contact}]
        if {$ax1 - $ax0 > $ay1 - $ay0} {
            set li [list [expr {$cx0 - $li_extension}] $cy0 [expr {$cx1 + $li_extension}] $cy1]
        } else {
            set li [list $cx0 [expr {$cy0 - $li_extension}] $cx1 [expr {$cy1 + $li_extension}]]
        }
        lappend shapes [list $tap $ax0 $ay0 $ax1 $ay1 VSS] [list $cut $cx0 $cy0 $cx1 $cy1 VSS] \
            [list locali {*}$li VSS] [list viali $cx0 $cy0 $cx1 $cy1 VSS] \
            [list metal1 [expr {$ax0 + $ring_metal1}] [expr {$ay0 + $ring_metal1}] \
                [expr {$ax1 - $ring_metal1}] [expr {$ay1 - $ring_metal1}] VSS]
    }

    set x [expr {$left + $ring_width / 2}]
    set y [expr {$top - $ring_width / 2}]
    dict create x0 $left y0 $bottom x1 $right y1 $top well [list $x0 $y0 $x1 $y1] shapes $shapes \
        stub [dict create x $x y $y net VSS shapes [list \
            [list metal1 [expr {$x - $via1}] [expr {$y - $pad_long}] [expr {$x + $via1}] [expr {$y + $pad_long}] VSS] \
            [list via1 [expr {$x - $via1}] [expr {$y - $via1}] [expr {$x + $via1}] [expr {$y + $via1}] VSS]]]
}

# One bank array with its lower left ring corner at x0 y0
proc ::dewgm::magic::Array {name array x0 y0} {
    variable ring_width
    variable ring_gap
    variable diffusion
    variable tap_below
    variable pad_long

    set kind [Kind "$name bank" $array]
    set body [::dewgm::netlist::body $kind]
    if {![dict exists $array rail] || [dict get $array rail] ne $body} {
        set rail [expr {[dict exists $array rail] ? "on [dict get $array rail]" : "unset"}]
        ::dewgm::util::fail "magic: $name bank of $kind has its rail $rail; its taps need $body"
    }
    set w [dict get $array w]
    set l [dict get $array l]
    Check $name $w $l
    set grid [dict get $array grid]
    set frame [frame $w $l [dict size [dict get $array drains]] $kind]
    set half [expr {$l / 2}]
    set rows [llength $grid]
    set columns [llength [lindex $grid 0]]
    set row 0
    foreach slots $grid {
        if {[llength $slots] != $columns} {
            ::dewgm::util::fail "magic: $name bank grid row $row has [llength $slots] slots, row 0 has $columns"
        }
        incr row
    }

    # Buses upwards from the bias strap, the gate's own net last, so that the
    # reference drain couples to no cascode gate
    set legs {}
    set own {}
    dict for {leg net} [dict get $array drains] {
        if {$net eq [dict get $array gate]} {
            lappend own $leg
        } else {
            lappend legs $leg
        }
    }
    lappend legs {*}$own

    # Stack centres and row bases
    set first [expr {$x0 + $ring_width + $ring_gap + $diffusion + $half}]
    set pitch_x [dict get $frame pitch_x]
    set base0 [expr {$y0 + $tap_below + $ring_width}]
    set bases {}
    set tops {}
    for {set row 0} {$row <= $rows} {incr row} {
        set base [expr {$base0 + $row * [dict get $frame pitch_y]}]
        lappend bases $base
        if {$row < $rows} {
            lappend tops [expr {$base + [dict get $frame top]}]
        }
    }
    set x1 [expr {$first + ($columns + 1) * $pitch_x + $half + $diffusion + $ring_gap + $ring_width}]

    # Stacks in the netlist's order, with the end dummies
    set stacks {}
    foreach stack [::dewgm::netlist::stacks $name $array] {
        lassign $stack stack_name leg row column
        if {$leg eq "dummy"} {
            set template ${name}_dummy
        } elseif {[dict exists $array drains $leg]} {
            set template ${name}_$leg
        } else {
            ::dewgm::util::fail "magic: $name bank grid has slot '$leg' with no drain net"
        }
        lappend stacks [dict create name $stack_name leg $leg row $row column $column \
            x [expr {$first + ($column + 1) * $pitch_x}] y [lindex $bases $row] template $template]
    }

    # Straps and buses of each row, to the channel on the right
    set lines {}
    set column_x [expr {$half + $diffusion / 2}]
    for {set row 0} {$row < $rows} {incr row} {
        set base [lindex $bases $row]
        set units [lmap stack $stacks {
            if {[dict get $stack row] != $row || [dict get $stack leg] eq "dummy"} continue
            set stack
        }]
        if {![llength $units]} {
            continue
        }
        set start [expr {[dict get [lindex $units 0] x] - $pad_long}]
        lappend lines [list [dict get $array gate] [expr {$base + [dict get $frame gate_y]}] $start gate $row] \
            [list [dict get $array bias] [expr {$base + [dict get $frame bias_y]}] $start bias $row]
        foreach leg $legs bus [dict get $frame buses] {
            foreach stack $units {
                if {[dict get $stack leg] eq $leg} {
                    set start [expr {[dict get $stack x] - $column_x - $pad_long}]
                    lappend lines [list [dict get $array drains $leg] [expr {$base + $bus}] $start $leg $row]
                    break
                }
            }
        }
    }

    set templates [dict create ${name}_dummy [dummy_shapes $frame]]
    set index 0
    foreach leg $legs {
        dict set templates ${name}_$leg [unit_shapes $frame $index]
        incr index
    }
    set cell [list w [Um $w] l [Um $l] nf 1]
    set device sky130_fd_pr__${kind}_g5v0d10v5
    dict create name $name kind $kind rail $body frame $frame stacks $stacks lines $lines templates $templates \
        ring [Ring $x0 $x1 $bases $tops $kind $body] bases $bases x0 $x0 y0 $y0 x1 $x1 \
        y1 [expr {[lindex $bases end] - $tap_below}] stub [Stub $x0 [lindex $bases end] $body] \
        nets [Unique [list [dict get $array gate] {*}[dict values [dict get $array drains]] [dict get $array bias]]] \
        devices [dict create mirror [list $device [list {*}$cell topc 0 botc 1 viagate 0]] \
            cascode [list $device [list {*}$cell topc 1 botc 0 viagate 0]]]
}

# Leg switches in one column inside a ring. Each has its outer diffusions
# on bus a, its middle diffusions on bus b and its gate bar on a third line.
proc ::dewgm::magic::Switches {switches x0 y0} {
    variable ring_width
    variable ring_gap
    variable diffusion
    variable switch_gap
    variable tap_below
    variable gate_inset
    variable via1
    variable pad_long
    variable line_half
    variable bus_clear

    set first [lindex $switches 0]
    foreach key {w l nf} {
        set $key [dict get $first $key]
    }
    set kind [Kind "switch [dict get $first name]" $first]
    foreach switch $switches {
        if {[dict get $switch w] != $w || [dict get $switch l] != $l || [dict get $switch nf] != $nf} {
            ::dewgm::util::fail "magic: switch [dict get $switch name] differs in size from [dict get $first name]"
        }
    }
    if {$nf % 2 || $nf < 2} {
        ::dewgm::util::fail "magic: switches need an even finger count to keep b inside, not nf = $nf"
    }
    if {$w < 4 * $line_half + 2 * $bus_clear} {
        ::dewgm::util::fail "magic: switch W = $w nm is too narrow for buses a and b"
    }
    set body [::dewgm::netlist::body $kind]
    set device [Device $kind]
    set strap [dict get $device strap]
    set half [expr {($nf * $l + ($nf + 1) * $diffusion) / 2}]
    set xc [expr {$x0 + $ring_width + $ring_gap + $half}]
    set x1 [expr {$xc + $half + $ring_gap + $ring_width}]
    set base0 [expr {$y0 + $tap_below + $ring_width}]
    set shift [dict get $device shift]
    set reach [expr {$nf * ($l + $diffusion) / 2 - $diffusion / 2 - $gate_inset}]

    set bases {}
    set tops {}
    set placed {}
    set shapes {}
    set lines {}
    set index 0
    foreach switch $switches {
        set base [expr {$base0 + $index * ($w + $switch_gap)}]
        lappend bases $base
        lappend tops [expr {$base + $w}]
        lappend placed [list $xc [expr {$base + $w / 2 + $shift}]]

        # Gate bar over the top contacts, via up to the gate line
        set gate [expr {$base + $w + $strap}]
        set net [dict get $switch g]
        lappend shapes \
            [list metal1 [expr {$xc - $reach}] [expr {$gate - $via1}] [expr {$xc + $reach}] [expr {$gate + $via1}] $net] \
            [list via1 [expr {$xc - $via1}] [expr {$gate - $via1}] [expr {$xc + $via1}] [expr {$gate + $via1}] $net]
        lappend lines [list $net $gate [expr {$xc - $pad_long}] g $index]

        # Vias from the strips to buses a and b
        foreach side {a b} y [list [expr {$base + $w / 4}] [expr {$base + 3 * $w / 4}]] parity {0 1} {
            set net [dict get $switch $side]
            set start {}
            for {set strip $parity} {$strip <= $nf} {incr strip 2} {
                set x [expr {$xc - $half + $diffusion / 2 + $strip * ($l + $diffusion)}]
                lappend shapes \
                    [list metal1 [expr {$x - $via1}] [expr {$y - $pad_long}] [expr {$x + $via1}] [expr {$y + $pad_long}] $net] \
                    [list via1 [expr {$x - $via1}] [expr {$y - $via1}] [expr {$x + $via1}] [expr {$y + $via1}] $net]
                if {$start eq ""} {
                    set start [expr {$x - $pad_long}]
                }
            }
            lappend lines [list $net $y $start $side $index]
        }
        incr index
    }
    lappend bases [expr {$base0 + $index * ($w + $switch_gap)}]

    dict create kind $kind rail $body x0 $x0 y0 $y0 x1 $x1 y1 [expr {[lindex $bases end] - $tap_below}] \
        bases $bases ring [Ring $x0 $x1 $bases $tops $kind $body] shapes $shapes lines $lines placed $placed \
        w $w l $l nf $nf half $half switches $switches \
        device [list sky130_fd_pr__${kind}_g5v0d10v5 [list w [Um $w] l [Um $l] nf $nf topc 1 botc 0]] \
        stub [Stub $x0 [lindex $bases end] $body] \
        nets [Unique [concat {*}[lmap switch $switches {list [dict get $switch a] [dict get $switch b] [dict get $switch g]}]]]
}

# Vertical metal 3 tracks of a channel right of x, one per net
proc ::dewgm::magic::Channel {x nets} {
    variable channel_gap
    variable track_pitch
    variable track_width
    set tracks {}
    set index 0
    foreach net $nets {
        dict set tracks $net [expr {$x + $channel_gap + $track_width / 2 + $index * $track_pitch}]
        incr index
    }
    dict create tracks $tracks right [expr {$x + $channel_gap + $track_width + ($index - 1) * $track_pitch + $channel_gap}]
}

# Set partitions of the indices below count, each part in rising order and
# the parts in the order of their first index
proc ::dewgm::magic::Partitions {count} {
    set result {{}}
    for {set index 0} {$index < $count} {incr index} {
        set next {}
        foreach parts $result {
            set position 0
            foreach part $parts {
                lappend next [lreplace $parts $position $position [list {*}$part $index]]
                incr position
            }
            lappend next [list {*}$parts [list $index]]
        }
        set result $next
    }
    return $result
}

# Columns of blocks of the least cell area. widths and heights are those of
# the blocks and feet their widths with their channels, in nm. A block goes
# on top of the blocks below it only where its foot fits in each of their
# widths, so the widest block of a column is at its bottom, and it shares
# the top ring side of the block below. margin keeps a guard ring around
# the blocks, lines is the band's line count. Returns the area, the columns
# bottom block first and the lower left corner of every block.
proc ::dewgm::magic::arrange {widths heights feet margin lines} {
    variable ring_width
    if {[llength $widths] != [llength $heights] || [llength $widths] != [llength $feet] || ![llength $widths]} {
        ::dewgm::util::fail "magic: no blocks to arrange, or sizes of unequal count"
    }
    foreach width $widths foot $feet {
        if {$foot < $width} {
            ::dewgm::util::fail "magic: a block of width $width nm has a narrower foot of $foot nm"
        }
    }

    set best {}
    foreach parts [Partitions [llength $widths]] {
        set places [lrepeat [llength $widths] {}]
        set columns {}
        set right $margin
        set edge 0
        set top 0
        set fits 1
        foreach part $parts {
            set order [lmap pair [lsort -integer -decreasing -index 0 [lmap index $part {
                list [lindex $widths $index] $index
            }]] {lindex $pair 1}]
            lappend columns $order
            set x $right
            set y $margin
            set below {}
            foreach index $order {
                foreach lower $below {
                    if {[lindex $feet $index] > [lindex $widths $lower]} {
                        set fits 0
                    }
                }
                lset places $index [list $x $y]
                set right [expr {max($right, $x + [lindex $feet $index])}]
                set edge [expr {max($edge, $x + [lindex $widths $index])}]
                set top [expr {max($top, $y + [lindex $heights $index])}]
                set y [expr {$y + [lindex $heights $index] - $ring_width}]
                lappend below $index
            }
        }
        if {!$fits} {
            continue
        }
        set area [expr {wide(max($right, $edge + $margin)) * [Top [expr {$top + $margin}] $lines]}]
        if {![llength $best] || $area < [dict get $best area]} {
            set best [dict create area $area columns $columns places $places]
        }
    }
    return $best
}

# Floor plan of the mirror cell: the banks and the switch column in the
# columns of arrange, each with its channel of tracks on its right. A pfet
# cell has one n-well over all its blocks inside a p-tap guard ring.
proc ::dewgm::magic::plan {bank} {
    variable ring_width
    variable guard_gap
    variable well_over

    set kind [Cell_kind $bank]
    set margin 0
    set rails [list [::dewgm::netlist::body $kind]]
    if {$kind eq "pfet"} {
        set margin [expr {$ring_width + $guard_gap + $well_over}]
        lappend rails VSS
    }

    # Size and channel of every block, drawn once at the origin
    set names [dict keys [dict get $bank banks]]
    set sizes {}
    set nets {}
    foreach name $names {
        set block [Array $name [dict get $bank banks $name] 0 0]
        lappend sizes [dict get $block x1] [dict get $block y1]
        lappend nets [dict get $block nets]
    }
    set switches [dict get $bank switches]
    set block [Switches $switches 0 0]
    lappend sizes [dict get $block x1] [dict get $block y1]
    lappend nets [Unique [list {*}[dict get $block nets] {*}$rails]]
    set widths {}
    set heights {}
    set feet {}
    foreach {width height} $sizes channel_nets $nets {
        lappend widths $width
        lappend heights $height
        lappend feet [dict get [Channel $width $channel_nets] right]
    }
    set lines [llength [Joined $rails [lmap channel_nets $nets {Channel 0 $channel_nets}]]]
    set best [arrange $widths $heights $feet $margin $lines]

    # Blocks at their places; a block under another gives up its stub
    set blocks {}
    set index 0
    foreach name $names {
        lassign [lindex [dict get $best places] $index] x y
        lappend blocks [Array $name [dict get $bank banks $name] $x $y]
        incr index
    }
    lassign [lindex [dict get $best places] $index] x y
    lappend blocks [Switches $switches $x $y]
    foreach column [dict get $best columns] {
        foreach index [lrange $column 0 end-1] {
            lset blocks $index [dict replace [lindex $blocks $index] stub {}]
        }
    }
    set channels {}
    foreach block $blocks channel_nets $nets {
        lappend channels [Channel [dict get $block x1] $channel_nets]
    }

    # Well and guard ring of a pfet cell
    set guard {}
    if {$kind eq "pfet"} {
        set x0 [tcl::mathfunc::min {*}[lmap block $blocks {dict get $block x0}]]
        set y0 [tcl::mathfunc::min {*}[lmap block $blocks {dict get $block y0}]]
        set x1 [tcl::mathfunc::max {*}[lmap block $blocks {dict get $block x1}]]
        set y1 [tcl::mathfunc::max {*}[lmap block $blocks {dict get $block y1}]]
        set guard [Guard [expr {$x0 - $well_over}] [expr {$y0 - $well_over}] \
            [expr {$x1 + $well_over}] [expr {$y1 + $well_over}]]
    }
    dict merge [Assemble $bank $blocks $channels $guard $rails] [dict create columns [dict get $best columns]]
}

# Tracks of every net over all channels
proc ::dewgm::magic::Places {channels} {
    set places {}
    foreach channel $channels {
        dict for {net track} [dict get $channel tracks] {
            dict lappend places $net $track
        }
    }
    return $places
}

# Nets of the band over the blocks: the rails, then every net with tracks
# in two channels
proc ::dewgm::magic::Joined {rails channels} {
    set joined $rails
    dict for {net tracks} [Places $channels] {
        if {[llength $tracks] > 1} {
            lappend joined $net
        }
    }
    Unique $joined
}

# Top edge of a cell whose blocks reach height, with lines in the band
proc ::dewgm::magic::Top {height lines} {
    variable band_gap
    variable band_pitch
    variable line_half
    variable top_margin
    expr {$height + $band_gap + ($lines - 1) * $band_pitch + 2 * $line_half + $top_margin}
}

# Wiring of a floor plan: metal 2 lines from the blocks to their tracks, a
# band of metal 2 over the blocks that joins the rail stubs and every net
# with tracks in two channels, and the tracks themselves
proc ::dewgm::magic::Assemble {bank blocks channels guard rails} {
    variable via2_over
    variable via2
    variable band_gap
    variable band_pitch
    variable line_half
    variable pad_long
    variable track_over

    set ports [dict get $bank ports]
    set wires {}
    set vias {}
    set spans {}
    foreach block $blocks channel $channels {
        foreach line [dict get $block lines] {
            lassign $line net y start
            set track [dict get $channel tracks $net]
            lappend wires [list metal2 $start [expr {$y - $line_half}] [expr {$track + $via2 + $via2_over}] \
                [expr {$y + $line_half}] $net]
            lappend vias [list $track $y $net]
            dict lappend spans $net/$track $y
        }
    }

    # Band: the rails first, then the nets in two channels
    set height 0
    set stubs {}
    foreach block [list {*}$blocks {*}[expr {[llength $guard] ? [list $guard] : {}}]] {
        set height [expr {max($height, [dict get $block y1])}]
        if {[llength [dict get $block stub]]} {
            lappend stubs [dict get $block stub]
        }
    }
    set band [expr {$height + $band_gap}]
    set places [Places $channels]
    set joined [Joined $rails $channels]
    set index 0
    foreach net $joined {
        set y [expr {$band + $line_half + $index * $band_pitch}]
        set xs {}
        if {[dict exists $places $net]} {
            set xs [dict get $places $net]
        }
        foreach stub $stubs {
            if {[dict get $stub net] eq $net} {
                lappend xs [dict get $stub x]
                lappend wires [list metal2 [expr {[dict get $stub x] - $line_half}] \
                    [expr {[dict get $stub y] - $pad_long}] [expr {[dict get $stub x] + $line_half}] \
                    [expr {$y + $line_half}] $net]
            }
        }
        lappend wires [list metal2 [expr {[tcl::mathfunc::min {*}$xs] - $via2 - $via2_over}] \
            [expr {$y - $line_half}] [expr {[tcl::mathfunc::max {*}$xs] + $via2 + $via2_over}] \
            [expr {$y + $line_half}] $net]
        if {[dict exists $places $net]} {
            foreach track [dict get $places $net] {
                lappend vias [list $track $y $net]
                dict lappend spans $net/$track $y
            }
        }
        incr index
    }
    set top [Top $height [llength $joined]]

    # Tracks: ports run to the top edge, other nets span their vias
    set tracks {}
    dict for {key heights} $spans {
        lassign [split $key /] net x
        set low [expr {[tcl::mathfunc::min {*}$heights] - $track_over}]
        if {$net in $ports} {
            set high $top
        } else {
            set high [expr {[tcl::mathfunc::max {*}$heights] + $track_over}]
        }
        lappend tracks [list $net $x $low $high]
    }

    # Pins at the top edge
    set pins {}
    foreach port $ports {
        if {![dict exists $places $port]} {
            ::dewgm::util::fail "magic: port $port has no track"
        }
        lappend pins [list $port [lindex [dict get $places $port] 0]]
    }

    set width 0
    foreach channel $channels {
        set width [expr {max($width, [dict get $channel right])}]
    }
    if {[llength $guard]} {
        set width [expr {max($width, [dict get $guard x1])}]
    }
    dict create cell [dict get $bank cell] blocks $blocks channels $channels guard $guard wires $wires \
        vias $vias tracks $tracks pins $pins width $width height $top area [expr {wide($width) * $top}]
}

# Layout script of the mirror cell
# Title and the drawing procs that every cell script starts with
proc ::dewgm::magic::head {cell source} {
    set text "# $cell: layout script generated by dewgm size from $source, do not edit\n"
    append text [string map [list @CELL@ $cell] {
drc off
snap internal
load @CELL@ -silent
box values 0 0 0 0

proc um {value} {
    format %.3fum $value
}

proc rect {layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc make {key device parameters} {
    global cells
    set cells($key) [magic::gencell_makecell sky130::$device guard 0 {*}$parameters]
}

proc device {key x y} {
    global cells
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cells($key) child 0 0
}

proc pin {name index x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c metal3
    port make $index
}
}]
}

proc ::dewgm::magic::cell {bank source} {
    variable track_width
    variable pin_height

    set plan [plan $bank]
    set cell [dict get $plan cell]
    set blocks [dict get $plan blocks]
    set arrays [lrange $blocks 0 end-1]
    set switches [lindex $blocks end]

    # Script head
    set text [head $cell $source]
    append text {
# Template shapes are relative to the stack centre and mirror diffusion bottom
proc place {name x y} {
    global templates
    foreach shape $templates($name) {
        set values [lassign $shape layer]
        if {$layer eq "device"} {
            lassign $values key dx dy
            device $key [expr {$x + $dx}] [expr {$y + $dy}]
        } else {
            lassign $values x0 y0 x1 y1
            rect $layer [expr {$x + $x0}] [expr {$y + $y0}] [expr {$x + $x1}] [expr {$y + $y1}]
        }
    }
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
}

    # Generated devices
    append text "\n# Devices\n"
    foreach block $arrays {
        dict for {role device} [dict get $block devices] {
            lassign $device name parameters
            append text "make [dict get $block name]_$role $name {$parameters}\n"
        }
    }
    lassign [dict get $switches device] name parameters
    append text "make switch $name {$parameters}\n"

    # Stack templates
    foreach block $arrays {
        set name [dict get $block name]
        dict for {template shapes} [dict get $block templates] {
            append text "\nset templates($template) \{\n"
            foreach shape $shapes {
                lassign $shape layer x0 y0 x1 y1
                if {$layer eq "device"} {
                    append text "    {device ${name}_$x0 [Um $y0] [Um $x1]}\n"
                } else {
                    append text "    {$layer [Um $x0] [Um $y0] [Um $x1] [Um $y1]}\n"
                }
            }
            append text "\}\n"
        }
    }

    # Well and guard ring
    if {[llength [dict get $plan guard]]} {
        append text "\n# N-well and guard ring\n"
        foreach shape [dict get $plan guard shapes] {
            append text [Shape $shape]
        }
    }

    # Banks
    foreach block $arrays {
        set name [dict get $block name]
        append text "\n# Bank $name ring and tap rows\n"
        foreach shape [dict get $block ring] {
            append text [Shape $shape]
        }
        set row -1
        foreach stack [dict get $block stacks] {
            if {[dict get $stack row] != $row} {
                set row [dict get $stack row]
                append text "\n# Bank $name row $row\n"
            }
            append text "place [dict get $stack template] [Um [dict get $stack x]] [Um [dict get $stack y]]\n"
        }
    }

    # Switch column
    append text "\n# Switches\n"
    foreach shape [dict get $switches ring] {
        append text [Shape $shape]
    }
    foreach place [dict get $switches placed] {
        lassign $place x y
        append text "device switch [Um $x] [Um $y]\n"
    }
    foreach shape [dict get $switches shapes] {
        append text [Shape $shape]
    }

    # Lines, rail stubs and vias to the tracks
    append text "\n# Lines to the tracks\n"
    set guard [dict get $plan guard]
    foreach block [list {*}$blocks {*}[expr {[llength $guard] ? [list $guard] : {}}]] {
        if {[llength [dict get $block stub]]} {
            foreach shape [dict get $block stub shapes] {
                append text [Shape $shape]
            }
        }
    }
    foreach wire [dict get $plan wires] {
        append text [Shape $wire]
    }
    foreach via [dict get $plan vias] {
        lassign $via x y
        append text "via2 [Um $x] [Um $y]\n"
    }

    # Tracks
    append text "\n# Tracks\n"
    set half [expr {$track_width / 2}]
    foreach track [dict get $plan tracks] {
        lassign $track net x low high
        append text [Rect metal3 [expr {$x - $half}] $low [expr {$x + $half}] $high]
    }

    # Ports on metal 3 at the top edge
    append text "\n# Ports\n"
    set top [dict get $plan height]
    set index 1
    foreach pin [dict get $plan pins] {
        lassign $pin port x
        append text [format "pin %s %d %s %s %s %s\n" $port $index [Um [expr {$x - $half}]] \
            [Um [expr {$top - $pin_height}]] [Um [expr {$x + $half}]] [Um $top]]
        incr index
    }

    # Write the views
    append text "\n# Write the views\n"
    append text "select top cell\nexpand\n"
    append text "gds write build/gds/$cell.gds\nquit -noprompt\n"
    return $text
}
